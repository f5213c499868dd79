#!/usr/bin/env python3
"""Peak period deviation of the Verilog-A model under 50 mV square rail ripple, 0.1 to 50 MHz, at each corner."""

import argparse
import datetime
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
from kit import CORNERS, header  # noqa: E402
from railstep_scan import DECK as STEP_DECK, markdown, scan, table  # noqa: E402
from run_deck import cell_includes  # noqa: E402
from timebase import model  # noqa: E402
from timebase.bench import ripple_deviation  # noqa: E402
from timebase.run import SimulationError, frequency, run_deck, set_params  # noqa: E402
from timebase.waveform import MeasurementError, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "ripple.sp"
OUT = ROOT / "build" / "ripple_sweep"
RIPPLE_START = 6e-6
COMPARED_MHZ = 2.9
LIMIT_PCT = 1.5

# 48 frequencies spaced evenly on a log scale, and 12 more near the clock and its harmonics
SPREAD = [0.1 * 500 ** (n / 47) for n in range(48)]
NEAR_CLOCK = [0.5, 0.98, 1.0, 1.02, 1.5, 1.98, 2.0, 2.02, 3.0, 4.0, 5.0, 7.0]


def bench_deck(deck, head, netlist, values, model_top):
    """A signoff bench on the given header and netlist with its .param values replaced; model_top drops
    the transistor top level."""
    lines = deck.read_text().splitlines()
    top = "" if model_top else f'.include "{ROOT / "spice" / "timebase.spice"}"'
    body = "\n".join(lines[1:]).replace(".include spice/timebase.spice", top)
    body = body.replace(".include benches/harness.inc", f'.include "{ROOT / "benches" / "harness.inc"}"')
    return "\n".join([lines[0], head, f'.include "{netlist}"', set_params(body, values, deck)]) + "\n"


def ripple_deck(netlist, head, ripple_mhz, model_top):
    return bench_deck(DECK, head, netlist, {"ripple_mhz": ripple_mhz}, model_top)


def deviation(netlist, params, ripple_mhz, folder, osdi=None):
    run_deck(ripple_deck(netlist, params, ripple_mhz, model_top=osdi is not None), folder, osdi=osdi)
    try:
        _, peak = ripple_deviation(Path(folder) / "ripple.txt", RIPPLE_START)
    except MeasurementError as error:
        raise SimulationError(f"{folder}: {error}") from None
    return 100 * peak


def corner_sweep(name, jobs):
    corner = CORNERS[name]
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    models = header(**corner)
    cells = folder / "cells.spice"
    cells.write_text(cell_includes(extracted=True))

    params, _ = model.fit(models, cells.resolve(), corner["vdd"], folder / "fit")
    osdi = model.compile_model(folder)
    netlist = model.model_netlist(params, folder / "model.spice").resolve()
    plain = f".param vdd={corner['vdd']}\n.temp {corner['temp']}\n"
    clock_mhz = frequency(plain, netlist, model.MID_CODE, corner["vdd"], folder / "clock", osdi=osdi) / 1e6

    freqs = sorted(set(round(f, 4) for f in SPREAD + [clock_mhz * n for n in NEAR_CLOCK] + [COMPARED_MHZ]))
    freqs = [f for f in freqs if 0.1 <= f <= 50]

    def one(ripple_mhz):
        try:
            return deviation(netlist, plain, ripple_mhz, folder / f"model_{ripple_mhz:.4f}", osdi=osdi)
        except SimulationError as error:
            print(f"{name} {ripple_mhz} MHz: {error}", file=sys.stderr)
            return None

    with ThreadPoolExecutor(jobs) as pool:
        swept = dict(zip(freqs, pool.map(one, freqs)))

    def stepped(name, values):
        # the model has no CMP node, so the decisions are CLK's edges
        text = bench_deck(STEP_DECK, plain, netlist, values, model_top=True).replace(" v(xdut.cmp)", "")
        run_deck(text, folder / f"step_{name}", osdi=osdi)
        return read_wrdata(folder / f"step_{name}" / "scan.txt")

    steps = scan(stepped, corner["vdd"], "v(clk)", jobs)

    try:
        transistors = deviation(cells.resolve(), models, COMPARED_MHZ, folder / "transistors")
    except SimulationError as error:
        print(f"{name} transistors: {error}", file=sys.stderr)
        transistors = None
    return {"clock_mhz": clock_mhz, "swept": swept, "transistors": transistors, "steps": steps}


def plot(results, path, stamp):
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, result in results.items():
        points = sorted((f, d) for f, d in result["swept"].items() if d is not None)
        line, = axes.loglog([f for f, _ in points], [max(d, 1e-3) for _, d in points], marker=".", label=name)
        if result["transistors"] is not None:
            axes.plot([COMPARED_MHZ], [result["transistors"]], marker="x", markersize=9, linestyle="none",
                      color=line.get_color())
    axes.axhline(LIMIT_PCT, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("ripple frequency (MHz)")
    axes.set_ylabel("peak period deviation (%)")
    axes.set_title(f"50 mV square ripple, model (dots), transistors at 2.9 MHz (x), {stamp}", fontsize=8)
    axes.yaxis.set_major_locator(matplotlib.ticker.FixedLocator([0.1, 0.2, 0.5, 1, 2, 5, 10]))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corners to sweep (default: all three)")
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at once within a corner")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "ripple_sweep.png"))
    parser.add_argument("--replot", action="store_true", help="plot the last run's results again")
    args = parser.parse_args()
    corners = args.corner or ["tt", "ss_cold", "ff_hot"]

    saved = OUT / "results.json"
    if args.replot:
        stored = json.loads(saved.read_text())
        results = {name: dict(result, swept={float(f): d for f, d in result["swept"].items()})
                   for name, result in stored["results"].items()}
        plot(results, args.plot, stored["date"])
        return 0

    with ThreadPoolExecutor(len(corners)) as pool:
        results = dict(zip(corners, pool.map(lambda name: corner_sweep(name, args.j), corners)))

    stamp = datetime.date.today().isoformat()
    OUT.mkdir(parents=True, exist_ok=True)
    saved.write_text(json.dumps({"date": stamp, "results": {
        name: {"clock_mhz": result["clock_mhz"], "transistors": result["transistors"],
               "swept": {str(f): d for f, d in result["swept"].items()}}
        for name, result in results.items()}}))
    lines = [f"Model ripple sweep, 50 mV square ripple through 1 ohm, mid code, {stamp}, model fitted on the "
             "extracted comparator and switches (generated by tools/ripple_sweep.py)", ""]
    for name, result in results.items():
        swept = {f: d for f, d in result["swept"].items() if d is not None}
        failed = [f for f, d in result["swept"].items() if d is None]
        worst = max(swept, key=swept.get)
        misses = [f for f, d in swept.items() if d > LIMIT_PCT]
        lines += [f"{name}: model clock {result['clock_mhz']:.4f} MHz, worst {swept[worst]:.3f}% at "
                  f"{worst:.4g} MHz, {len(misses)} of {len(swept)} frequencies over {LIMIT_PCT}%"
                  + (f", {len(failed)} runs failed" if failed else ""),
                  f"{name}: at {COMPARED_MHZ} MHz the model gives {result['swept'].get(COMPARED_MHZ, math.nan):.3f}% "
                  f"and the transistors {result['transistors'] if result['transistors'] is not None else math.nan:.3f}%",
                  ""]
    for name, result in results.items():
        lines += [table(result["steps"], f"One 50 mV, 1 ns rail step on the model at {name}", reference="CLK"), ""]
    every = sorted(set(f for result in results.values() for f in result["swept"]))
    rows = []
    for f in every:
        cells = []
        for result in results.values():
            value = result["swept"].get(f)
            cells.append("" if f not in result["swept"] else ("failed" if value is None else f"{value:.3f}"))
        rows.append([f"{f:.4g}"] + cells)
    lines += markdown(["Ripple (MHz)"] + [f"{name} (%)" for name in results], rows)
    text = "\n".join(lines) + "\n"
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "table.md").write_text(text)
    print(text)
    plot(results, args.plot, stamp)
    failed = any(d is None for result in results.values() for d in result["swept"].values())
    return 1 if failed or any(result["transistors"] is None for result in results.values()) else 0


if __name__ == "__main__":
    raise SystemExit(main())
