#!/usr/bin/env python3
"""Period change from one 50 mV rail step in the running oscillator, and RAMP's and VTH's share of it."""

import argparse
import datetime
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
from kit import CORNERS  # noqa: E402
from run_deck import run  # noqa: E402
from timebase.railstep import period_change, step_division, worst  # noqa: E402
from timebase.waveform import MeasurementError, NotSettled, edges, first_settled_edge, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "railstep_scan.sp"
OUT = ROOT / "build" / "railstep_scan"
OFFSETS_NS = [60, 40, 30, 20, 16, 12, 8, 6, 4, 2, 0]
STEPS_MV = [50, -50]
SETTLE_US = 4.0
CLEARANCE = 30e-9
NODES = {"RAMP": "v(xdut.ramp)", "VTH": "v(xdut.vth)"}
LIMIT_PCT = 0.5
AGREEMENT = 0.01


def waveform(corner, folder, params, extracted):
    run(DECK, corner, folder, dict(params, inner=1), cells=True, extracted=extracted)
    return read_wrdata(Path(folder) / "scan.txt")


def scan(wave, supply, probe, jobs=3, offsets=OFFSETS_NS, settle=SETTLE_US, nodes=None):
    """Period change for each step, before a falling and a rising decision and in the middle of each
    phase, at each sign; with nodes (name to column), each node's division of the mid-phase steps.

    wave(name, params) runs the deck with the given .param values and returns its waveform; the
    decisions are the edges of probe in the quiet run after settle (in us).
    """
    quiet = wave("quiet", {"step": 0, "settle": f"{settle}u"})
    if first_settled_edge(quiet.time, quiet["v(clk)"], supply) > settle * 1e-6:
        raise NotSettled(f"the quiet run has not settled by {settle} us")
    decision_rise, decision_fall = edges(quiet.time, quiet[probe], supply)
    clock_rise = edges(quiet.time, quiet["v(clk)"], supply)[0]
    try:
        start = decision_rise[decision_rise > settle * 1e-6][0]
        fall = decision_fall[decision_fall > start][0]
        rise = decision_rise[decision_rise > fall][0]
    except IndexError:
        raise MeasurementError(f"no full period after {settle} us in the quiet run") from None
    phases = {"high": (start, fall), "low": (fall, rise)}

    def job(item):
        millivolts, place, offset = item
        if place in phases:
            begin, end = phases[place]
            tstep = float(f"{(begin + end) / 2:.4e}")
            clearance = min(tstep - begin, end - tstep)
            if clearance < CLEARANCE:
                raise MeasurementError(f"{place} phase too short for a step {CLEARANCE * 1e9:.0f} ns from its edges")
        else:
            tstep = float(f"{(fall if place == 'falling' else rise) - offset * 1e-9:.4e}")
        step = millivolts / 1000
        stepped = wave(f"{place}_{offset}_{millivolts:+d}mV",
                       {"step": step, "tstep": f"{tstep:.4e}", "settle": f"{settle}u"})
        change = 100 * period_change(clock_rise, edges(stepped.time, stepped["v(clk)"], supply)[0], tstep)
        if place not in phases:
            return item, change
        divisions = {name: step_division((quiet.time, quiet[column]), (stepped.time, stepped[column]), tstep, step)
                     for name, column in (nodes or {}).items()}
        return item, dict(change=change, clearance=clearance, **divisions)

    items = [(millivolts, edge, offset) for millivolts in STEPS_MV for edge in ("falling", "rising")
             for offset in offsets]
    items += [(millivolts, phase, "mid") for phase in phases for millivolts in STEPS_MV]
    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(job, items))


def verdict(met):
    return "met" if met else "missed"


def markdown(header, rows):
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(row) + " |" for row in rows])


def table(results, title, reference="CMP"):
    before = {key: value for key, value in results.items() if key[2] != "mid"}
    middle = {key: value for key, value in results.items() if key[2] == "mid"}
    columns = [(edge, millivolts) for edge in ("falling", "rising") for millivolts in STEPS_MV]
    offsets = sorted({offset for _, _, offset in before}, reverse=True)
    lines = [title, "", f"Period change against the quiet run, step before the {reference} edge", ""]
    lines += markdown(["Step before edge (ns)"] + [f"{edge.capitalize()}, {millivolts:+d} mV (%)"
                                                   for edge, millivolts in columns],
                      [[str(offset)] + [f"{before[(millivolts, edge, offset)]:+.2f}" for edge, millivolts in columns]
                       for offset in offsets])

    names = [name for name in NODES if all(name in value for value in middle.values())]
    both = names == list(NODES)
    rows = []
    for (millivolts, phase, _), value in middle.items():
        rows.append([f"{reference} {phase}", f"{millivolts:+d}", f"{value['clearance'] * 1e9:.0f}",
                     f"{value['change']:+.2f}"] + [f"{value[name]:.3f}" for name in names]
                    + ([f"{value['RAMP'] - value['VTH']:+.3f}"] if both else []))
    lines += ["", f"Step in the middle of each {reference} phase", ""]
    lines += markdown(["Phase", "Step (mV)", "From nearest edge (ns)", "Period change (%)"]
                      + [f"{name} division" for name in names] + (["RAMP - VTH"] if both else []), rows)

    changes = {**before, **{key: value["change"] for key, value in middle.items()}}
    (millivolts, place, offset), change = worst(changes)
    where = f"in the middle of {reference} {place}" if offset == "mid" else f"{offset} ns before the {place} decision"
    lines += ["", f"Worst single step: {change:+.2f}% for {millivolts:+d} mV {where} "
                  f"(target at most {LIMIT_PCT}%, {verdict(abs(change) <= LIMIT_PCT)})"]
    if both:
        (millivolts, phase, _), gap = worst({key: value["RAMP"] - value["VTH"] for key, value in middle.items()})
        lines.append(f"Widest RAMP - VTH division: {gap:+.3f} at {millivolts:+d} mV, {reference} {phase} "
                     f"(target within {AGREEMENT}, {verdict(abs(gap) <= AGREEMENT)})")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS) + ["all"],
                        help="repeat for several, or all (default tt)")
    parser.add_argument("-j", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--extracted", action="store_true", help="drawn blocks from build/extracted")
    parser.add_argument("--settle", type=float, default=SETTLE_US,
                        help="us from which the oscillator counts as settled; the run ends 1 us later")
    parser.add_argument("--offsets", type=lambda text: [int(value) for value in text.split(",")],
                        default=OFFSETS_NS, help="ns before each CMP edge, comma-separated")
    args = parser.parse_args()
    corners = list(CORNERS) if "all" in (args.corner or []) else args.corner or ["tt"]

    failed = False
    for corner in corners:
        folder = OUT / corner
        try:
            results = scan(lambda name, params: waveform(corner, folder / name, params, args.extracted),
                           CORNERS[corner]["vdd"], "v(xdut.cmp)", args.j, args.offsets, args.settle, NODES)
        except (MeasurementError, RuntimeError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            failed = True
            continue
        source = "drawn blocks extracted" if args.extracted else "schematic"
        text = table(results, f"Rail-step scan at {corner}, {source}, settled from {args.settle:g} us, "
                              f"{datetime.date.today().isoformat()} (generated by tools/railstep_scan.py)")
        (folder / "table.md").write_text(text)
        print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
