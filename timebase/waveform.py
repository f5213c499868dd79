"""Edges, periods and duty of a clock waveform written by ngspice's wrdata."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9


class MeasurementError(ValueError):
    """The waveform is missing, garbled or holds fewer cycles than the measurement needs."""


class NotSettled(MeasurementError):
    """A valid waveform whose clock never settles within the run."""


@dataclass
class Waveform:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasurementError(f"no column {name!r}; have {sorted(self.columns)}")
        return self.columns[key]


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few lines")
    names = [name.lower() for name in lines[0]]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: no header line (set wr_vecnames)")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return Waveform(time=time, columns={name: data[:, k] for k, name in enumerate(names)})


def _crossing(time, value, index, level):
    """Interpolated time at which value crosses level between samples index-1 and index."""
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, value, vdd, level=0.5):
    """Full-swing rising and falling edges.

    An edge counts only when the signal passes from below 0.1 vdd to above 0.9 vdd (or back),
    so runt pulses are ignored. Each edge is timed where it crosses level * vdd.
    """
    if vdd <= 0:
        raise MeasurementError("supply must be positive")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    low, high, mid = LOW_FRACTION * vdd, HIGH_FRACTION * vdd, level * vdd
    marks = np.where(value >= high, 1, np.where(value <= low, -1, 0))
    marked = np.nonzero(marks)[0]
    states = marks[marked]
    changes = np.nonzero(np.diff(states))[0] + 1
    before, after = value[:-1], value[1:]
    crossing = ((before - mid) * (after - mid) <= 0) & (before != after)
    up = np.nonzero(crossing & (after > before))[0] + 1
    down = np.nonzero(crossing & (after < before))[0] + 1
    rising, falling = [], []
    for position in changes:
        sample = marked[position]
        candidates = up if states[position] == 1 else down
        found = np.searchsorted(candidates, sample, side="right") - 1
        if found < 0 or candidates[found] <= marked[position - 1]:
            continue
        edge = _crossing(time, value, candidates[found], mid)
        (rising if states[position] == 1 else falling).append(edge)
    return np.array(rising), np.array(falling)


def periods(time, value, vdd):
    rising, _ = edges(time, value, vdd)
    return np.diff(rising)


def frequency_duty(time, value, vdd, cycles=8):
    """Frequency and duty cycle over the last full cycles (cycles + 1 rising edges needed)."""
    rising, falling = edges(time, value, vdd)
    if len(rising) < cycles + 1:
        raise MeasurementError(f"{len(rising)} rising edges, {cycles + 1} needed")
    window = rising[-(cycles + 1):]
    span = window[-1] - window[0]
    high_time = 0.0
    for start, stop in zip(window[:-1], window[1:]):
        falls = falling[(falling > start) & (falling < stop)]
        if len(falls) != 1:
            raise MeasurementError(f"cycle at {start:.4g} s has {len(falls)} falling edges")
        high_time += falls[0] - start
    return cycles / span, high_time / span


def peak_period_deviation(time, value, vdd, reference_period, cycles=40, start=0.0):
    """Largest departure of one period from the reference, as a fraction, over the first cycles after start."""
    if not reference_period > 0:
        raise MeasurementError("reference period must be positive")
    rising, _ = edges(time, value, vdd)
    rising = rising[rising >= start]
    if len(rising) < cycles + 1:
        raise MeasurementError(f"{len(rising)} rising edges after {start:g} s, {cycles + 1} needed")
    each = np.diff(rising[:cycles + 1])
    deviation = np.abs(each - reference_period) / reference_period
    return float(deviation.max())


def first_settled_edge(time, value, vdd, after=0.0, tolerance=0.05, following=4, settled_cycles=8):
    """Time of the first rise through 0.9 vdd after `after` that starts `following` periods
    each within tolerance of the settled period (the mean of the last settled_cycles periods)."""
    rising, _ = edges(time, value, vdd, level=HIGH_FRACTION)
    if len(rising) < settled_cycles + 1:
        raise NotSettled(f"{len(rising)} rising edges, {settled_cycles + 1} needed to settle")
    settled = (rising[-1] - rising[-(settled_cycles + 1)]) / settled_cycles
    each = np.diff(rising)
    for index, edge in enumerate(rising):
        if edge < after or index + following > len(each):
            continue
        window = each[index:index + following]
        if np.all(np.abs(window - settled) <= tolerance * settled):
            return float(edge)
    raise NotSettled("no edge starts enough settled periods")


def level_crossing(time, value, level, rising=True, after=0.0):
    """First interpolated crossing of level after a time."""
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        before, now = value[index - 1], value[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return _crossing(time, value, index, level)
    raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def mean_between(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s not inside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start)) if hasattr(np, "trapezoid") \
        else float(np.trapz(samples, grid) / (stop - start))


def finite(number):
    if not math.isfinite(number):
        raise MeasurementError("result is not finite")
    return number
