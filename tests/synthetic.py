"""Synthetic clock waveforms with known edges."""

import numpy as np


def clock(edge_times, vdd=1.8, t_end=None, rise=1e-9, step=0.05e-9, start_high=False):
    """Trapezoid clock: edge_times alternate rising and falling (falling first if start_high).
    Each edge is timed at its 50% point."""
    t_end = t_end if t_end is not None else edge_times[-1] + 50e-9
    time = np.arange(0.0, t_end, step)
    starts = np.asarray(edge_times) - rise / 2
    count = np.searchsorted(starts, time, side="right")
    high_after = (count % 2 == 1) != start_high
    progress = np.clip((time - starts[np.maximum(count - 1, 0)]) / rise, 0.0, 1.0)
    progress = np.where(count == 0, 1.0, progress)
    fraction = np.where(high_after, progress, 1.0 - progress)
    return time, vdd * fraction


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
    data = np.column_stack([time] + [columns[name] for name in columns])
    np.savetxt(path, data, fmt="% .9e", header=" ".join(names), comments="")
