import numpy as np
import pytest

from timebase.railstep import period_change, step_division, worst
from timebase.waveform import MeasurementError

STEP_AT = 500e-9
SLOPE = 2e6


def grid(seed, stop=1e-6):
    """A non-uniform time grid like ngspice's, 0.05 to 0.3 ns a step."""
    steps = np.random.default_rng(seed).uniform(0.05e-9, 0.3e-9, size=int(stop / 0.05e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def node(time, division, step, slope=SLOPE, at=STEP_AT, edge=1e-9):
    """A ramp plus the node's share of a rail step with a linear 1 ns edge."""
    return 0.6 + slope * time + division * step * np.clip((time - at) / edge, 0.0, 1.0)


def runs(division, step=0.05, slope=SLOPE):
    quiet_time, stepped_time = grid(1), grid(2)
    return ((quiet_time, node(quiet_time, division, 0.0, slope)),
            (stepped_time, node(stepped_time, division, step, slope)))


# known answers

def test_ramp_is_removed_by_the_difference():
    quiet, stepped = runs(0.375)
    assert step_division(quiet, stepped, STEP_AT, 0.05) == pytest.approx(0.375, abs=0.002)


@pytest.mark.parametrize("step", [0.05, -0.05])
def test_both_signs_read_the_same_division(step):
    quiet, stepped = runs(0.375, step)
    assert step_division(quiet, stepped, STEP_AT, step) == pytest.approx(0.375, abs=0.002)


def test_falling_ramp_and_a_reversal_in_the_window_are_removed():
    quiet, stepped = runs(0.40, slope=-3e6)
    assert step_division(quiet, stepped, STEP_AT, 0.05) == pytest.approx(0.40, abs=0.002)

    def triangle(time):
        return 0.7 - 2e6 * np.abs(time - STEP_AT - 5e-9)
    quiet = (quiet[0], triangle(quiet[0]))
    stepped = (stepped[0], triangle(stepped[0]) + 0.02 * np.clip((stepped[0] - STEP_AT) / 1e-9, 0, 1))
    assert step_division(quiet, stepped, STEP_AT, 0.05) == pytest.approx(0.40, abs=0.002)


def test_factor_of_two():
    single = step_division(*runs(0.375), STEP_AT, 0.05)
    double = step_division(*runs(0.75), STEP_AT, 0.05)
    assert double == pytest.approx(2 * single, abs=0.002)
    assert step_division(*runs(0.375), STEP_AT, 0.10) == pytest.approx(0.1875, abs=0.002)


@pytest.mark.parametrize("ramp, vth", [(0.40, 0.35), (0.35, 0.40)])
def test_unequal_divisions_in_both_orders(ramp, vth):
    ramp_reading = step_division(*runs(ramp), STEP_AT, 0.05)
    vth_reading = step_division(*runs(vth), STEP_AT, 0.05)
    assert ramp_reading == pytest.approx(ramp, abs=0.002)
    assert vth_reading == pytest.approx(vth, abs=0.002)
    assert ramp_reading - vth_reading == pytest.approx(ramp - vth, abs=0.002)


def test_a_step_that_settles_back_reads_its_window_mean():
    quiet, stepped = runs(0.0)
    time = stepped[0]
    settle = np.where(time > STEP_AT, 0.02 * np.exp(-(time - STEP_AT) / 9e-9), 0.0)
    expected = 0.02 * 9e-9 * (np.exp(-2 / 9) - np.exp(-8 / 9)) / 6e-9 / 0.05
    assert step_division(quiet, (time, stepped[1] + settle), STEP_AT, 0.05) == pytest.approx(expected, abs=0.002)


# inputs that must fail

def test_empty_and_mismatched_arrays_fail():
    quiet, stepped = runs(0.375)
    with pytest.raises(MeasurementError):
        step_division((np.array([]), np.array([])), stepped, STEP_AT, 0.05)
    with pytest.raises(MeasurementError):
        step_division(quiet, (stepped[0], stepped[1][:-5]), STEP_AT, 0.05)


def test_time_running_backwards_fails():
    quiet, stepped = runs(0.375)
    time = stepped[0].copy()
    time[[100, 101]] = time[[101, 100]]
    with pytest.raises(MeasurementError):
        step_division(quiet, (time, stepped[1]), STEP_AT, 0.05)


def test_nan_fails():
    quiet, stepped = runs(0.375)
    value = quiet[1].copy()
    value[3000] = np.nan
    with pytest.raises(MeasurementError):
        step_division((quiet[0], value), stepped, STEP_AT, 0.05)


@pytest.mark.parametrize("step_time", [0.995e-6, 5e-9, -1e-9])
def test_window_outside_both_runs_fails(step_time):
    with pytest.raises(MeasurementError):
        step_division(*runs(0.375), step_time, 0.05)


def test_window_outside_one_run_fails():
    quiet, stepped = runs(0.375)
    short = stepped[0] < STEP_AT + 5e-9
    with pytest.raises(MeasurementError):
        step_division(quiet, (stepped[0][short], stepped[1][short]), STEP_AT, 0.05)
    late = quiet[0] > STEP_AT - 5e-9
    with pytest.raises(MeasurementError):
        step_division((quiet[0][late], quiet[1][late]), stepped, STEP_AT, 0.05)


def test_zero_step_fails():
    with pytest.raises(MeasurementError):
        step_division(*runs(0.375), STEP_AT, 0.0)


def test_misaligned_runs_fail():
    quiet, stepped = runs(0.375)
    with pytest.raises(MeasurementError):
        step_division((quiet[0] + 2e-9, quiet[1]), stepped, STEP_AT, 0.05)
    with pytest.raises(MeasurementError):
        step_division(quiet, stepped, STEP_AT + 5e-9, 0.05)


def test_a_different_node_as_quiet_run_fails():
    quiet, stepped = runs(0.375)
    with pytest.raises(MeasurementError):
        step_division((quiet[0], quiet[1] - 0.005), stepped, STEP_AT, 0.05)


# period change and the worst pick

def rises(periods, first=100e-9):
    return first + np.concatenate(([0.0], np.cumsum(periods)))


@pytest.mark.parametrize("held, expected", [(201e-9, 0.005), (199e-9, -0.005), (202e-9, 0.01)])
def test_period_change_known_answer_and_sign(held, expected):
    quiet = rises([200e-9] * 6)
    stepped = rises([200e-9] * 2 + [held] + [200e-9] * 3)
    assert period_change(quiet, stepped, 100e-9 + 450e-9) == pytest.approx(expected, abs=1e-6)


def test_period_change_needs_a_full_period_and_shared_start():
    quiet = rises([200e-9] * 6)
    with pytest.raises(MeasurementError):
        period_change(quiet, quiet, 50e-9)
    with pytest.raises(MeasurementError):
        period_change(quiet, quiet, 1.5e-6)
    with pytest.raises(MeasurementError):
        period_change(quiet, quiet + 5e-9, 550e-9)
    with pytest.raises(MeasurementError):
        period_change(quiet, np.array([]), 550e-9)


def test_period_change_with_the_step_on_an_edge():
    # the step lands 16 ps after the quiet edge and moves the stepped one 21 ps past it
    quiet = rises([200e-9] * 6)
    step_time = quiet[2] + 16e-12
    stepped = quiet.copy()
    stepped[2] = step_time + 21e-12
    stepped[3:] += 1e-9
    expected = (quiet[3] + 1e-9 - stepped[2]) / 200e-9 - 1
    assert period_change(quiet, stepped, step_time) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("values", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_keeps_sign_in_either_order(values):
    changes = dict(zip(["first", "second"], values))
    key, value = worst(changes)
    assert value == -0.6
    assert changes[key] == -0.6


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({"first": 0.1, "second": float("nan")})
