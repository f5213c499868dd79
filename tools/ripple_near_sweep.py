#!/usr/bin/env python3
"""The ripple-near-the-clock bench swept over the ripple's ratio to the clock, at given corners and codes,
on the drawn blocks' extracted netlists and the others' schematics. The bench's quiet run, which
measures f0, runs once for each corner and code."""

import argparse
import datetime
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
from kit import CORNERS, header  # noqa: E402
from railstep_scan import markdown  # noqa: E402
from run_deck import cell_includes  # noqa: E402
from timebase.bench import wave_ripple_deviation  # noqa: E402
from timebase.run import SimulationError, run_deck, set_params  # noqa: E402
from timebase.waveform import MeasurementError, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "ripple_near.sp"
HARNESS = ROOT / "benches" / "harness.inc"
OUT = ROOT / "build" / "ripple_near_sweep"
RIPPLE_START = 6e-6
LIMIT_PCT = 1.5
# 0.94 to 1.06 in steps of 0.005
RATIOS = [round(0.94 + 0.005 * n, 3) for n in range(25)]


def split_control(body):
    """The deck's two runs apart: the quiet run that measures f0, and the run with the ripple."""
    first = ["tran 1n 6u 0 0.2n", "let half_vdd = v(level)[0]", "meas tran clk_a", "meas tran clk_b",
             "let f0_mhz", "let rip_mhz", 'echo "clock_mhz', 'echo "ripple_mhz']
    second = ["alterparam ripple_mhz = $&rip_mhz", "alterparam ripple_mv = 50", "reset", "tran 1n 17.5u 0 0.2n",
              "wrdata ripple_near.txt"]
    lines = body.splitlines()
    for item in first + second:
        if sum(line.startswith(item) for line in lines) != 1:
            raise SimulationError(f"{DECK.name}: no single control line {item}")
    quiet = [line for line in lines if not any(line.startswith(item) for item in second)]
    rippled = [line for line in lines if not any(line.startswith(item) for item in first)]
    return "\n".join(quiet), "\n".join(rippled)


def bench_runs(code):
    """benches/ripple_near.sp's body with the harness written in, at one code, as its quiet run and its rippled
    run."""
    body = "\n".join(DECK.read_text().splitlines()[1:])
    harness = set_params(HARNESS.read_text(), {"code": str(code)}, HARNESS.name)
    for line, text in ((".include spice/timebase.spice", f'.include "{ROOT / "spice" / "timebase.spice"}"'),
                       (".include benches/harness.inc", harness)):
        if line not in body:
            raise SimulationError(f"{DECK.name}: no line {line}")
        body = body.replace(line, text)
    return split_control(body)


def deck(corner, code):
    """Both runs as whole decks, on the corner's models and the drawn blocks' extracted netlists."""
    head = "\n".join([DECK.read_text().splitlines()[0], header(**CORNERS[corner]), cell_includes(extracted=True)])
    return tuple(head + "\n" + run + "\n" for run in bench_runs(code))


def clock_mhz(corner, code, reuse=False):
    """The settled clock of the deck's quiet run; it does not depend on the ratio, so it runs once."""
    folder = OUT / f"{corner}_{code}_quiet"
    if not (reuse and (folder / "run.log").is_file()):
        run_deck(deck(corner, code)[0], folder)
    found = re.search(r"(?m)^clock_mhz = ([-+0-9.eE]+)", (folder / "run.log").read_text())
    if not found:
        raise SimulationError(f"{folder}: no clock_mhz in the log")
    return float(found.group(1))


def one(point, clocks, reuse=False):
    corner, code, ratio = point
    folder = OUT / f"{corner}_{code}_{ratio:.4f}"
    try:
        if not (reuse and (folder / "ripple_near.txt").is_file()):
            ripple = clocks[(corner, code)] * ratio
            text = deck(corner, code)[1].replace("alterparam ripple_mhz = $&rip_mhz",
                                                 f"alterparam ripple_mhz = {ripple:.9g}")
            run_deck(text, folder)
        reference, peak = wave_ripple_deviation(read_wrdata(folder / "ripple_near.txt"), RIPPLE_START)
    except (SimulationError, MeasurementError) as error:
        print(f"{corner} code {code} ratio {ratio}: {error}", file=sys.stderr)
        return None
    return {"reference_ns": reference * 1e9, "deviation_pct": 100 * peak}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--point", action="append", required=True,
                        help="CORNER:CODE, for instance ss_cold:32; give it once for each")
    parser.add_argument("--ratio", action="append", type=float, help="ripple ratios (default 0.94 to 1.06)")
    parser.add_argument("-j", type=int, default=4, help="ngspice runs at once, one thread each")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already finished in the run folder rather than running them again")
    parser.add_argument("--label", default="", help="what the netlists are, for the table's title")
    args = parser.parse_args()
    columns = []
    for item in args.point:
        corner, code = item.split(":")
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner {corner}")
        columns.append((corner, int(code)))
    ratios = args.ratio or RATIOS
    points = [(corner, code, ratio) for corner, code in columns for ratio in ratios]
    with ThreadPoolExecutor(args.j) as pool:
        clocks = dict(zip(columns, pool.map(lambda column: clock_mhz(*column, args.reuse), columns)))
        results = dict(zip(points, pool.map(lambda point: one(point, clocks, args.reuse), points)))

    stamp = datetime.date.today().isoformat()
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps(
        {"date": stamp, "label": args.label,
         "results": [dict(corner=c, code=k, ratio=r, **(v or {"failed": True})) for (c, k, r), v in results.items()]},
        indent=1))
    rows = []
    for ratio in ratios:
        cells = []
        for corner, code in columns:
            value = results[(corner, code, ratio)]
            cells.append("failed" if value is None else f"{value['deviation_pct']:.2f}")
        rows.append([f"{ratio:.3f}"] + cells)
    title = (f"Ripple near the clock swept over the ripple's ratio to the clock, 50 mV square ripple through "
             f"1 ohm, comparator and switches extracted{', ' + args.label if args.label else ''}, {stamp} "
             "(generated by tools/ripple_near_sweep.py)")
    lines = [title, "", "Peak period deviation over 40 cycles (%)", ""]
    lines += markdown(["Ripple / clock"] + [f"{corner}, code {code}" for corner, code in columns], rows)
    lines.append("")
    for corner, code in columns:
        found = {r: results[(corner, code, r)] for r in ratios if results[(corner, code, r)] is not None}
        if not found:
            lines.append(f"{corner}, code {code}: every run failed")
            continue
        worst = max(found, key=lambda r: found[r]["deviation_pct"])
        over = [r for r in found if found[r]["deviation_pct"] > LIMIT_PCT]
        lines.append(f"{corner}, code {code}: clock {clocks[(corner, code)]:.4f} MHz, worst {found[worst]['deviation_pct']:.2f}% "
                     f"at {worst:.3f} f0, {len(over)} of {len(found)} ratios over {LIMIT_PCT}%"
                     + (f", {len(ratios) - len(found)} runs failed" if len(found) < len(ratios) else ""))
    text = "\n".join(lines) + "\n"
    (OUT / "table.md").write_text(text)
    print(text)
    return 1 if any(value is None for value in results.values()) else 0


if __name__ == "__main__":
    raise SystemExit(main())
