import numpy as np
import pytest

from timebase import (MeasurementError, edges, first_settled_edge, frequency_duty,
                      peak_period_deviation, read_wrdata)
from synthetic import clock, from_periods, square, write_wrdata

VDD = 1.8


def test_frequency_and_duty_known_answer():
    time, value = square(4.72e6, 0.40, cycles=12)
    freq, duty = frequency_duty(time, value, VDD)
    assert freq == pytest.approx(4.72e6, rel=1e-4)
    assert duty == pytest.approx(0.40, abs=1e-3)


def test_duty_is_high_time_not_low_time():
    time, value = square(5e6, 0.30, cycles=12)
    _, duty = frequency_duty(time, value, VDD)
    assert duty == pytest.approx(0.30, abs=1e-3)
    time, value = square(5e6, 0.70, cycles=12)
    _, duty = frequency_duty(time, value, VDD)
    assert duty == pytest.approx(0.70, abs=1e-3)


def test_eight_rising_edges_are_too_few():
    time, value = square(5e6, 0.5, cycles=8)
    assert len(edges(time, value, VDD)[0]) == 8
    with pytest.raises(MeasurementError):
        frequency_duty(time, value, VDD)


def test_nine_rising_edges_are_enough():
    time, value = square(5e6, 0.5, cycles=9)
    freq, _ = frequency_duty(time, value, VDD)
    assert freq == pytest.approx(5e6, rel=1e-4)


def test_runt_pulses_are_not_edges():
    time, value = square(5e6, 0.5, cycles=12)
    runt = (time > 3.0e-6) & (time < 3.02e-6)
    value = np.where(runt & (value < 0.1), 0.6 * VDD, value)
    rising, falling = edges(time, value, VDD)
    assert len(rising) == 12
    assert len(falling) == 12


def test_edge_timed_at_half_supply():
    time, value = clock([200e-9, 300e-9, 400e-9], rise=2e-9, t_end=500e-9)
    rising, falling = edges(time, value, VDD)
    assert rising[0] == pytest.approx(200e-9, abs=1e-12)
    assert falling[0] == pytest.approx(300e-9, abs=1e-12)
    rising_high, _ = edges(time, value, VDD, level=0.9)
    assert rising_high[0] == pytest.approx(200.8e-9, abs=1e-12)


@pytest.mark.parametrize("order", [(1.02, 0.97), (0.97, 1.02)])
def test_peak_deviation_takes_the_worst_in_either_order(order):
    reference = 212e-9
    periods = [reference] * 40
    periods[10] = reference * order[0]
    periods[25] = reference * order[1]
    time, value = from_periods(periods)
    assert peak_period_deviation(time, value, VDD, reference) == pytest.approx(0.03, abs=2e-4)


def test_peak_deviation_counts_a_short_period():
    reference = 212e-9
    periods = [reference] * 40
    periods[5] = reference * 0.985
    time, value = from_periods(periods)
    assert peak_period_deviation(time, value, VDD, reference) == pytest.approx(0.015, abs=2e-4)


def test_peak_deviation_needs_forty_cycles():
    time, value = from_periods([212e-9] * 39)
    with pytest.raises(MeasurementError):
        peak_period_deviation(time, value, VDD, 212e-9, cycles=41)
    with pytest.raises(MeasurementError):
        peak_period_deviation(time, value, VDD, 212e-9, cycles=40, start=1e-6)


def test_first_settled_edge_skips_a_long_first_phase():
    periods = [400e-9] + [212e-9] * 14
    time, value = from_periods(periods, first_rise=900e-9)
    edge = first_settled_edge(time, value, VDD, after=100e-9)
    assert edge == pytest.approx(900e-9 + 400e-9 + 0.4e-9, abs=1e-11)


def test_first_settled_edge_takes_the_first_good_one():
    time, value = from_periods([212e-9] * 14, first_rise=900e-9)
    assert first_settled_edge(time, value, VDD) == pytest.approx(900.4e-9, abs=1e-11)


def test_clock_stuck_high_has_no_settled_edge():
    time = np.arange(0, 5e-6, 0.1e-9)
    value = np.where(time > 0.4e-6, VDD, 0.0)
    with pytest.raises(MeasurementError):
        first_settled_edge(time, value, VDD)


def test_wrdata_round_trip(tmp_path):
    time, value = square(5e6, 0.5, cycles=3)
    write_wrdata(tmp_path / "w.txt", time, {"v(clk)": value, "v(vdd)": np.full_like(time, VDD)})
    wave = read_wrdata(tmp_path / "w.txt")
    assert np.allclose(wave["v(clk)"], value, atol=1e-8)
    with pytest.raises(MeasurementError):
        wave["v(ramp)"]


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "time v(clk)\n0 0\n1e-9 1.8\n2e-9 x\n",
    "time v(clk)\n0 0\n1e-9 1.8 0.3\n2e-9 0\n",
    "0 0\n1e-9 1.8\n2e-9 0\n",
    "time v(clk)\n0 0\n2e-9 1.8\n1e-9 0\n",
    "time v(clk)\n0 0\n1e-9 nan\n2e-9 0\n",
    "time v(clk)\n0 0\n",
])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path)
