"""Synthetic clock waveforms with known edges."""

import numpy as np


def clock(edge_times, vdd=1.8, t_end=None, rise=1e-9, step=0.05e-9, start_high=False):
    """Trapezoid clock: edge_times alternate rising and falling (falling first if start_high).
    Each edge is timed at its 50% point."""
    t_end = t_end if t_end is not None else edge_times[-1] + 50e-9
    time = np.arange(0.0, t_end, step)
    value = np.full_like(time, vdd if start_high else 0.0)
    level = start_high
    for edge in edge_times:
        level = not level
        ramp = np.clip((time - (edge - rise / 2)) / rise, 0.0, 1.0)
        value = np.where(time >= edge - rise / 2, vdd * ramp if level else vdd * (1 - ramp), value)
    return time, value


def square(freq, duty, cycles, first_rise=100e-9, **kwargs):
    period = 1.0 / freq
    edges = []
    for k in range(cycles):
        rise = first_rise + k * period
        edges += [rise, rise + duty * period]
    return clock(edges, **kwargs)


def from_periods(periods, duty=0.5, first_rise=100e-9, **kwargs):
    edges = []
    rise = first_rise
    for period in periods:
        edges += [rise, rise + duty * period]
        rise += period
    edges.append(rise)
    edges.append(rise + duty * periods[-1])
    return clock(edges, **kwargs)


def write_wrdata(path, time, columns):
    """Write as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        data = np.column_stack([time] + [columns[name] for name in columns])
        for row in data:
            handle.write(" ".join(f"{value: .9e}" for value in row) + "\n")
