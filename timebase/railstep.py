"""Rail-step readings: a stepped run differenced against the same deck run without the step."""

import math

import numpy as np

from .waveform import MeasurementError, mean_between

# From 2 ns, once the 1 ns edge has passed, to 8 ns, before VTH's R_TH C_VTH (about 9 ns) has pulled
# much of its step back. The slope change of RAMP adds well under 0.1 mV in that time.
WINDOW = (2e-9, 8e-9)
LEAD = 10e-9
AGREEMENT = 0.02


def _run(run, name):
    time, value = (np.asarray(column, dtype=float) for column in run)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError(f"{name} run: time and value must be 1-D arrays of equal length, two or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError(f"{name} run: non-finite samples")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name} run: time runs backwards")
    return time, value


def _difference(quiet, stepped, start, stop):
    """Stepped less quiet on the union of both time grids over [start, stop]."""
    grid = np.unique(np.concatenate([[start, stop]] + [time[(time > start) & (time < stop)]
                                                       for time, _ in (quiet, stepped)]))
    return grid, np.interp(grid, *stepped) - np.interp(grid, *quiet)


def step_division(quiet, stepped, step_time, step_size, window=WINDOW, agreement=AGREEMENT):
    """A node's share of a rail step: its change against the quiet run, averaged over the window
    after step_time, divided by step_size.

    quiet and stepped are (time, value) pairs, each on its own time grid. Before the step the two
    runs must agree within agreement * |step_size|, or they are taken as misaligned.
    """
    quiet = _run(quiet, "quiet")
    stepped = _run(stepped, "stepped")
    if not (math.isfinite(step_size) and step_size != 0):
        raise MeasurementError(f"step size must be finite and non-zero, got {step_size}")
    if not (math.isfinite(step_time) and 0 <= window[0] < window[1]):
        raise MeasurementError(f"bad step time {step_time} or window {window}")
    start, stop = step_time + window[0], step_time + window[1]
    for (time, _), name in ((quiet, "quiet"), (stepped, "stepped")):
        if step_time - LEAD < time[0] or stop > time[-1]:
            raise MeasurementError(f"{step_time - LEAD:g} to {stop:g} s is outside the {name} run "
                                   f"({time[0]:g} to {time[-1]:g} s)")

    # stop the comparison at the last stepped sample before the step, so no part of it is interpolated in
    time, _ = stepped
    _, before = _difference(quiet, stepped, step_time - LEAD, time[time <= step_time][-1])
    if np.max(np.abs(before)) > agreement * abs(step_size):
        raise MeasurementError(f"runs differ by {np.max(np.abs(before)):.3g} V before the step: "
                               "misaligned or not the same deck")

    grid, after = _difference(quiet, stepped, start, stop)
    return mean_between(grid, after, start, stop) / step_size


def period_change(quiet_rises, stepped_rises, step_time, agreement=1e-3):
    """Fractional change of the clock period that holds step_time, stepped against quiet.

    The period starts at the quiet run's last rising edge before the step. The stepped run's edge
    nearest to it must agree within agreement of a period, and may lie just after the step when the
    step lands on the edge itself.
    """
    quiet_rises = np.asarray(quiet_rises, dtype=float)
    stepped_rises = np.asarray(stepped_rises, dtype=float)
    if not (np.all(np.isfinite(quiet_rises)) and np.all(np.isfinite(stepped_rises))):
        raise MeasurementError("non-finite edge times")
    if np.any(np.diff(quiet_rises) <= 0) or np.any(np.diff(stepped_rises) <= 0):
        raise MeasurementError("edge times out of order")
    index = np.searchsorted(quiet_rises, step_time) - 1
    if index < 0 or index + 1 >= len(quiet_rises):
        raise MeasurementError(f"no full quiet period holds {step_time:g} s")
    quiet_start = quiet_rises[index]
    quiet_period = quiet_rises[index + 1] - quiet_start
    if len(stepped_rises) == 0:
        raise MeasurementError("the stepped run has no rising edge")
    nearest = int(np.argmin(np.abs(stepped_rises - quiet_start)))
    if nearest + 1 >= len(stepped_rises):
        raise MeasurementError(f"no full stepped period holds {step_time:g} s")
    stepped_start = stepped_rises[nearest]
    stepped_period = stepped_rises[nearest + 1] - stepped_start
    if abs(stepped_start - quiet_start) > agreement * quiet_period:
        raise MeasurementError(f"the runs' edges before the step differ by {stepped_start - quiet_start:.3g} s")
    return stepped_period / quiet_period - 1


def worst(changes):
    """The (key, value) of largest magnitude, sign kept."""
    if not changes:
        raise MeasurementError("no values to pick from")
    if not all(math.isfinite(value) for value in changes.values()):
        raise MeasurementError("non-finite value")
    return max(changes.items(), key=lambda item: abs(item[1]))
