#!/usr/bin/env python3
"""Each block's shortest bench, then the oscillator at mid code, at the crossings of the ranges."""

import argparse
import datetime
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
from run_deck import measures, run  # noqa: E402
from timebase.waveform import MeasurementError, frequency_duty, read_wrdata  # noqa: E402

OUT = ROOT / "build" / "crossings"

# process, temperature, supply, passives
CROSSINGS = [
    ("ss", -40, 1.62, "nom"),
    ("ss", 105, 1.62, "high"),
    ("ss", 105, 1.62, "low"),
    ("ss", -40, 1.62, "low"),
    ("ff", 105, 1.62, "low"),
    ("ff", 105, 1.62, "high"),
    ("ff", -40, 1.98, "low"),
    ("ff", -40, 1.98, "high"),
    ("ff", 105, 1.98, "high"),
]

# block, deck, figures kept, limits that a figure must hold
BLOCKS = [
    ("bias", "benches/blocks/bias_tb.sp", ["in2", "ip1"], {}),
    ("divider", "benches/blocks/divider_rth.sp", ["rth_ohm", "tap_ratio"], {}),
    ("comparator", "benches/comparator_decision.sp", ["decision_rise_ns", "decision_fall_ns"],
     {"decision_rise_ns": (None, 4.0), "decision_fall_ns": (None, 4.0)}),
    ("switches", "benches/switches_ratio.sp", ["ratio_pct", "k_pct"],
     {"ratio_pct": (-1.0, 1.0), "k_pct": (-1.0, 1.0)}),
    ("enable", "benches/blocks/buffer_delay.sp", ["rise_ns", "fall_ns"],
     {"rise_ns": (None, 1.0), "fall_ns": (None, 1.0)}),
]

OSC_LIMITS = {"freq_mhz": (3.5, 6.5), "duty_pct": (45.0, 55.0), "supply_change_pct": (-1.0, 1.0)}
SUPPLIES = (1.62, 1.98)


def label(point):
    process, temp, supply, rescap = point
    return f"{process}:{temp}:{supply}:{rescap}"


def folder_name(point):
    return label(point).replace(":", "_").replace("-", "m")


def judge(name, value, limits):
    low, high = limits.get(name, (None, None))
    if low is not None and value < low or high is not None and value > high:
        return f"{value:.4g} MISS"
    return f"{value:.4g}"


def block_job(job):
    block, deck, names, limits, point = job
    where = OUT / folder_name(point) / block
    try:
        found = measures(run(ROOT / deck, label(point), where))
    except RuntimeError as error:
        return block, point, {name: f"failed ({error})" for name in names}
    return block, point, {name: judge(name, found[name], limits) if name in found else "not printed"
                          for name in names}


def oscillate(point, extracted, tag="osc"):
    """Frequency and duty of the oscillator at mid code at one point."""
    where = OUT / folder_name(point) / tag
    run(ROOT / "benches" / "osc.sp", label(point), where, cells=True, extracted=extracted)
    wave = read_wrdata(where / "osc.txt")
    return frequency_duty(wave.time, wave["v(clk)"], point[2])


def osc_job(point, extracted=False):
    """The crossing itself, and the same point at the other end of the supply range for the supply change."""
    other = (point[0], point[1], SUPPLIES[0] if point[2] == SUPPLIES[1] else SUPPLIES[1], point[3])
    try:
        freq, duty = oscillate(point, extracted)
    except (RuntimeError, MeasurementError) as error:
        return "osc", point, {"freq_mhz": f"failed ({error})", "duty_pct": "failed", "supply_change_pct": "failed"}
    figures = {"freq_mhz": judge("freq_mhz", freq / 1e6, OSC_LIMITS),
               "duty_pct": judge("duty_pct", duty * 100, OSC_LIMITS)}
    try:
        other_freq, _ = oscillate(other, extracted, "osc_other_supply")
    except (RuntimeError, MeasurementError) as error:
        figures["supply_change_pct"] = f"failed ({error})"
        return "osc", point, figures
    low, high = (freq, other_freq) if point[2] == SUPPLIES[0] else (other_freq, freq)
    figures["supply_change_pct"] = judge("supply_change_pct", (high - low) / low * 100, OSC_LIMITS)
    return "osc", point, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=4, help="ngspice runs at once, one thread each")
    parser.add_argument("--extracted", action="store_true",
                        help="the oscillator with its drawn blocks from build/extracted")
    args = parser.parse_args()

    jobs = [(block, deck, names, limits, point)
            for point in CROSSINGS for block, deck, names, limits in BLOCKS]
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(block_job, jobs)) + list(pool.map(lambda point: osc_job(point, args.extracted), CROSSINGS))

    columns = [(block, name) for block, _, names, _ in BLOCKS for name in names]
    columns += [("osc", "freq_mhz"), ("osc", "duty_pct"), ("osc", "supply_change_pct")]
    table = {(block, label(point)): figures for block, point, figures in results}
    source = ("the block benches on the schematic, the oscillator with its drawn blocks extracted"
              if args.extracted else "the schematic")
    lines = [f"Crossing runs, {source}, {datetime.date.today().isoformat()} "
             "(generated by tools/crossings.py)", "",
             "| Crossing | " + " | ".join(f"{block} {name}" for block, name in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for point in CROSSINGS:
        cells = [table[(block, label(point))][name] for block, name in columns]
        lines.append(f"| {label(point)} | " + " | ".join(cells) + " |")
    text = "\n".join(lines) + "\n"
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "table.md").write_text(text)
    print(text)
    misses = sum(cell.endswith("MISS") or cell.startswith(("failed", "not printed"))
                 for row in table.values() for cell in row.values())
    print(f"{misses} figures missed or failed")


if __name__ == "__main__":
    main()
