"""Figures of the oscillator benches, printed as 'name = value' for signoff.

Each subcommand reads the waveforms that its deck wrote with wrdata in the run folder
($SIGNOFF_DIR, or --dir) and prints its figures. A figure that cannot be measured is not
printed, and the command exits non-zero.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import (MeasurementError, NotSettled, first_settled_edge, frequency_duty, level_crossing,
                       mean_between, peak_period_deviation, read_wrdata, edges)

SUPPLIES = [1.62, 1.71, 1.80, 1.89, 1.98]
SUPPLY_CODES = [0, 15, 32, 63]


FIGURES = []


def figure(name, value):
    """Hold a figure back until the whole bench has been measured."""
    FIGURES.append((name, value))


def supply_level(wave, column="v(vdd)"):
    """Settled supply at the IP's pin, from the last tenth of the run."""
    values = wave[column]
    return float(np.mean(values[int(0.9 * len(values)):]))


def clock_frequency(path):
    wave = read_wrdata(path)
    vdd = supply_level(wave)
    freq, duty = frequency_duty(wave.time, wave["v(clk)"], vdd)
    return freq, duty, vdd


def osc(run_dir):
    wave = read_wrdata(run_dir / "osc.txt")
    vdd = supply_level(wave)
    clock = wave["v(clk)"]
    freq, duty = frequency_duty(wave.time, clock, vdd)
    rising, _ = edges(wave.time, clock, vdd)
    figure("freq_mhz", freq / 1e6)
    figure("duty_pct", 100 * duty)
    figure("run_ua", -mean_between(wave.time, wave["i(vsupply)"], rising[-9], rising[-1]) * 1e6)


def supply(run_dir):
    worst = None
    for code in SUPPLY_CODES:
        freqs = {}
        for level in SUPPLIES:
            freqs[level] = clock_frequency(run_dir / f"supply_c{code}_v{level:.2f}.txt")[0]
        span = (max(freqs.values()) - min(freqs.values())) / freqs[1.80] * 100
        figure(f"freq_change_c{code}_pct", span)
        worst = span if worst is None else max(worst, span)
    figure("freq_change_pct", worst)


def ripple_deviation(path, ripple_start):
    """Reference period before the ripple, and the peak deviation from it over 40 cycles."""
    return wave_ripple_deviation(read_wrdata(path), ripple_start)


def wave_ripple_deviation(wave, ripple_start):
    """ripple_deviation on a waveform already read."""
    vdd = float(np.mean(wave["v(vdd)"]))
    clock = wave["v(clk)"]
    rising, _ = edges(wave.time, clock, vdd)
    before = rising[rising < ripple_start]
    if len(before) < 9:
        raise MeasurementError(f"{len(before)} rising edges before the ripple, 9 needed")
    reference = (before[-1] - before[-9]) / 8
    return reference, peak_period_deviation(wave.time, clock, vdd, reference, cycles=40, start=ripple_start)


def ripple(run_dir, ripple_start):
    reference, deviation = ripple_deviation(run_dir / "ripple.txt", ripple_start)
    figure("reference_period_ns", reference * 1e9)
    figure("period_dev_pct", 100 * deviation)


def ripple_near(run_dir, ripple_start):
    """The ripple row's figure with the ripple near the clock, and the ratio of the ripple that ran
    to the settled clock, read from the rail's own edges."""
    wave = read_wrdata(run_dir / "ripple_near.txt")
    reference, deviation = wave_ripple_deviation(wave, ripple_start)
    rail = wave["v(vdd)"]
    rail_mid = 0.5 * (float(rail.min()) + float(rail.max()))
    steps = wave.time[1:][(rail[:-1] < rail_mid) & (rail[1:] >= rail_mid)]
    steps = steps[steps > ripple_start]
    if len(steps) < 10:
        raise MeasurementError(f"{len(steps)} ripple edges on the rail, 10 needed")
    ripple_period = (steps[-1] - steps[0]) / (len(steps) - 1)
    figure("reference_period_ns", reference * 1e9)
    figure("ripple_to_clock", reference / ripple_period)
    figure("period_dev_pct", 100 * deviation)


def settled_edge_after(wave, clock, vdd, start):
    """First settled edge after start, or the end of the run when the clock never settles.

    A clock that is stuck or never reaches a steady period has no first edge inside the run, so
    the run's length after start is a lower bound on the figure, and it is printed as such.
    """
    try:
        return first_settled_edge(wave.time, clock, vdd, after=start)
    except NotSettled as error:
        print(f"# no settled edge within the run ({error}): the figure is a lower bound")
        return float(wave.time[-1])


def enable(run_dir):
    wave = read_wrdata(run_dir / "enable.txt")
    vdd = supply_level(wave)
    t_enable = level_crossing(wave.time, wave["v(en)"], vdd / 2, rising=True)
    edge = settled_edge_after(wave, wave["v(clk)"], vdd, t_enable)
    figure("first_edge_us", (edge - t_enable) * 1e6)


def powerup(run_dir):
    wave = read_wrdata(run_dir / "powerup.txt")
    vdd = supply_level(wave)
    t_supply = level_crossing(wave.time, wave["v(vdd)"], 0.9 * vdd, rising=True)
    clock = wave["v(clk)"]
    edge = settled_edge_after(wave, clock, vdd, t_supply)
    figure("first_edge_us", (edge - t_supply) * 1e6)
    rising, _ = edges(wave.time, clock, vdd)
    if len(rising) < 9:
        raise MeasurementError("too few cycles for the settled current")
    figure("run_ua", -mean_between(wave.time, wave["i(vsupply)"], rising[-9], rising[-1]) * 1e6)
    figure("startup_leg_na", abs(float(np.mean(wave["startup"][-50:]))) * 1e9)


def current(run_dir, pdown_from, pdown_to):
    wave = read_wrdata(run_dir / "current.txt")
    vdd = float(np.mean(wave["v(vdd)"][wave.time < pdown_from - 5e-6]))
    rising, _ = edges(wave.time, wave["v(clk)"], vdd)
    running = rising[rising < pdown_from - 5e-6]
    if len(running) < 11:
        raise MeasurementError(f"{len(running)} rising edges while running, 11 needed")
    figure("run_ua", -mean_between(wave.time, wave["i(vsupply)"], running[-11], running[-1]) * 1e6)
    figure("pdown_na", -mean_between(wave.time, wave["i(vsupply)"], pdown_from, pdown_to) * 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["osc", "supply", "ripple", "ripple_near", "enable", "powerup", "current"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--ripple-start", type=float, default=6e-6)
    parser.add_argument("--pdown-from", type=float, default=10.6e-6)
    parser.add_argument("--pdown-to", type=float, default=11.6e-6)
    args = parser.parse_args(argv)
    run_dir = Path(args.dir)
    FIGURES.clear()
    try:
        if args.bench == "ripple":
            ripple(run_dir, args.ripple_start)
        elif args.bench == "ripple_near":
            ripple_near(run_dir, args.ripple_start)
        elif args.bench == "current":
            current(run_dir, args.pdown_from, args.pdown_to)
        else:
            globals()[args.bench](run_dir)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in FIGURES:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
