import math

import pytest

from timebase import model
from timebase.run import SimulationError


def test_band_pass_recovers_a_known_answer():
    times = [n * 2e-9 for n in range(2, 300)]
    static, dynamic, fast, slow = 0.03, 0.25, 8e-9, 130e-9
    response = [static * (1 - math.exp(-t / slow)) + dynamic * (math.exp(-t / slow) - math.exp(-t / fast))
                for t in times]
    found = model.band_pass(times, response)
    assert found[0] == pytest.approx(static, rel=1e-6)
    assert found[1] == pytest.approx(dynamic, rel=1e-6)
    assert found[2:] == (fast, slow)


def test_integral_mean_and_crossing_of_a_ramp():
    time = [n * 1e-9 for n in range(101)]
    ramp = [t * 1e6 - 50e-3 for t in time]
    assert model.integral(time, [1.0] * 101, 10.5e-9, 20.5e-9) == pytest.approx(10e-9)
    assert model.mean(time, ramp, 0.0, 100e-9) == pytest.approx(0.0, abs=1e-12)
    assert model.crossing(time, ramp, 0.0, rising=True) == pytest.approx(50e-9)
    with pytest.raises(SimulationError):
        model.crossing(time, ramp, 0.0, rising=False)


def test_fast_share_inverts_a_one_pole_tap():
    fast, settled, tau = 0.46, 0.40, 8e-9
    start, stop = model.SHARE_WINDOW
    times = [start + (stop - start) * n / 2000 for n in range(2001)]
    answer = [settled + (fast - settled) * math.exp(-t / tau) for t in times]
    moved = model.mean(times, answer, start, stop)
    assert model.fast_share(moved, settled, tau) == pytest.approx(fast, rel=1e-5)
    # a tap that dips under its division reads a fast share below it
    below = model.fast_share(settled - 0.01, settled, tau)
    assert below < settled - 0.01
    assert model.fast_share(settled, settled, tau) == pytest.approx(settled)


@pytest.mark.parametrize("moved, settled, tau, window", [
    (float("nan"), 0.4, 8e-9, model.SHARE_WINDOW),
    (0.41, 0.4, 0.0, model.SHARE_WINDOW),
    (0.41, 0.4, 8e-9, (7.5e-9, 1.5e-9)),
    (0.9, 0.4, 8e-9, model.SHARE_WINDOW),
])
def test_fast_share_refuses_garbled_input(moved, settled, tau, window):
    with pytest.raises(SimulationError):
        model.fast_share(moved, settled, tau, window)


def test_edges_from_two_slopes():
    # a decision that takes 6 mV of overdrive and then 9 ns
    rising_delay = lambda slope: 6e-3 / slope + 9e-9
    falling_delay = lambda slope: 4e-3 / slope + 5e-9
    run = lambda slope: {"rise": rising_delay(slope), "fall": falling_delay(slope), "ic": 3e-6, "id": 3e-6}
    fast, slow = 2.4e6, 1.44e6
    runs = {"fast": (fast, run(fast)), "slow": (slow, run(slow)),
            "supply": {1.62: dict(run(fast), ic=2.9e-6), 1.8: run(fast), 1.98: dict(run(fast), ic=3.1e-6)}}
    found = model.fit_edges(runs, 1.8)
    assert found["vrise"] == pytest.approx(6e-3)
    assert found["trise"] == pytest.approx(9e-9)
    assert found["vfall"] == pytest.approx(4e-3)
    assert found["tfall"] == pytest.approx(5e-9)
    assert found["trise_supply"] == pytest.approx(0.0, abs=1e-15)
    assert found["ic_static"] == pytest.approx(0.2e-6 / 0.36 / 3e-6)


def test_open_top_brings_out_ramp_and_vth():
    text = model.open_top()
    assert ".subckt timebase_open VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK RAMP VTH" in text
    assert ".ends timebase_open" in text
    assert "cap_mim" in text
    bare = model.open_top(keep_timing_cap=False)
    assert not any(line.startswith("XC") and "RAMP" in line for line in bare.splitlines())
