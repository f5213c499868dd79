import re

import numpy as np
import pytest

from timebase import bench
from synthetic import from_periods, square, write_wrdata

VDD = 1.8


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def write_clock(path, time, value, **extra):
    columns = {"v(clk)": value, "v(vdd)": np.full_like(time, VDD)}
    columns.update(extra)
    write_wrdata(path, time, columns)


def test_osc_prints_frequency_and_duty(tmp_path, capsys):
    time, value = square(4.72e6, 0.47, cycles=12, first_rise=900e-9)
    supply = np.where(value > VDD / 2, -70e-6, -50e-6)
    write_clock(tmp_path / "osc.txt", time, value, **{"i(vsupply)": supply})
    assert bench.main(["osc", "--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["freq_mhz"] == pytest.approx(4.72, rel=1e-4)
    assert found["duty_pct"] == pytest.approx(47.0, abs=0.1)
    assert found["run_ua"] == pytest.approx(0.47 * 70 + 0.53 * 50, rel=2e-3)


def test_osc_with_too_few_cycles_prints_nothing(tmp_path, capsys):
    time, value = square(4.72e6, 0.5, cycles=8, first_rise=900e-9)
    write_clock(tmp_path / "osc.txt", time, value, **{"i(vsupply)": np.full_like(time, -60e-6)})
    assert bench.main(["osc", "--dir", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_osc_missing_waveform_fails(tmp_path, capsys):
    assert bench.main(["osc", "--dir", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("worst_code", [0, 63])
def test_supply_reports_the_worst_code(tmp_path, capsys, worst_code):
    for code in bench.SUPPLY_CODES:
        spread = 0.02 if code == worst_code else 0.005
        for level in bench.SUPPLIES:
            freq = 4.7e6 * (1 + spread * (level - 1.80) / 0.36)
            time, value = square(freq, 0.5, cycles=10, first_rise=500e-9, step=0.2e-9)
            write_clock(tmp_path / f"supply_c{code}_v{level:.2f}.txt", time, value)
    assert bench.main(["supply", "--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["freq_change_pct"] == pytest.approx(2.0, rel=1e-3)
    assert found[f"freq_change_c{worst_code}_pct"] == pytest.approx(2.0, rel=1e-3)


def test_ripple_deviation_against_the_quiet_period(tmp_path, capsys):
    reference = 212e-9
    periods = [reference] * 12 + [reference] * 40
    periods[12 + 7] = reference * 1.012
    time, value = from_periods(periods, first_rise=900e-9)
    start = 900e-9 + 12 * reference - 10e-9
    write_clock(tmp_path / "ripple.txt", time, value)
    assert bench.main(["ripple", "--dir", str(tmp_path), "--ripple-start", str(start)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["reference_period_ns"] == pytest.approx(212.0, rel=1e-4)
    assert found["period_dev_pct"] == pytest.approx(1.2, abs=0.02)


def test_ripple_near_the_clock_reads_the_ripple_from_the_rail(tmp_path, capsys):
    reference = 212e-9
    periods = [reference] * 12 + [reference] * 40
    periods[12 + 5] = reference * 0.985
    time, value = from_periods(periods, first_rise=900e-9)
    start = 900e-9 + 12 * reference - 10e-9
    # square ripple of 50 mV at 1.025 times the clock from the start
    ripple_period = reference / 1.025
    phase = np.floor(np.maximum(time - start, 0) / (ripple_period / 2))
    rail = VDD + np.where((time > start) & (phase % 2 == 0), 0.05, 0.0)
    write_wrdata(tmp_path / "ripple_near.txt", time, {"v(clk)": value, "v(vdd)": rail})
    assert bench.main(["ripple_near", "--dir", str(tmp_path), "--ripple-start", str(start)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["reference_period_ns"] == pytest.approx(212.0, rel=1e-4)
    assert found["ripple_to_clock"] == pytest.approx(1.025, rel=2e-3)
    assert found["period_dev_pct"] == pytest.approx(1.5, abs=0.02)


def test_ripple_near_without_ripple_on_the_rail_fails(tmp_path, capsys):
    periods = [212e-9] * 52
    time, value = from_periods(periods, first_rise=900e-9)
    write_clock(tmp_path / "ripple_near.txt", time, value)
    assert bench.main(["ripple_near", "--dir", str(tmp_path), "--ripple-start", "3e-6"]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_enable_time_from_the_enable_crossing(tmp_path, capsys):
    periods = [300e-9] + [212e-9] * 14
    time, value = from_periods(periods, first_rise=1.2e-6)
    enable = np.where(time > 300e-9, VDD, 0.0)
    write_clock(tmp_path / "enable.txt", time, value, **{"v(en)": enable})
    assert bench.main(["enable", "--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["first_edge_us"] == pytest.approx((1.2e-6 + 300e-9 + 0.4e-9 - 300e-9) * 1e6, abs=2e-4)


def test_enable_with_clock_stuck_high_reads_past_the_run(tmp_path, capsys):
    time = np.arange(0, 5e-6, 0.1e-9)
    value = np.where(time > 0.4e-6, VDD, 0.0)
    enable = np.where(time > 300e-9, VDD, 0.0)
    write_clock(tmp_path / "enable.txt", time, value, **{"v(en)": enable})
    assert bench.main(["enable", "--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["first_edge_us"] == pytest.approx(time[-1] * 1e6 - 0.3, abs=1e-3)
    assert found["first_edge_us"] > 2.0


def test_enable_with_a_short_waveform_fails(tmp_path, capsys):
    (tmp_path / "enable.txt").write_text("time v(clk) v(vdd) v(en)\n0 0 1.8 0\n")
    assert bench.main(["enable", "--dir", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_current_running_and_power_down(tmp_path, capsys):
    time, value = square(5e6, 0.5, cycles=24, first_rise=200e-9, t_end=11.7e-6, step=0.2e-9)
    supply = np.where(time < 5.6e-6, -80e-6, -12e-9)
    write_clock(tmp_path / "current.txt", time, value, **{"i(vsupply)": supply})
    assert bench.main(["current", "--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["run_ua"] == pytest.approx(80.0, rel=1e-3)
    assert found["pdown_na"] == pytest.approx(12.0, rel=1e-3)
