import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import ripple_near_sweep as sweep  # noqa: E402
from timebase.run import SimulationError  # noqa: E402


def control(text):
    return text[text.index(".control"):]


# the bench split into its two runs

def test_quiet_run_measures_the_clock_and_runs_no_ripple():
    quiet, _ = sweep.bench_runs(32)
    lines = control(quiet)
    assert "tran 1n 6u 0 0.2n" in lines
    assert 'echo "clock_mhz' in lines
    assert "alterparam ripple_mv = 50" not in lines
    assert "wrdata" not in lines


def test_rippled_run_keeps_only_the_ripple_run():
    _, rippled = sweep.bench_runs(32)
    lines = control(rippled)
    assert "tran 1n 6u" not in lines
    assert "alterparam ripple_mhz = $&rip_mhz" in lines
    assert lines.index("alterparam ripple_mv = 50") < lines.index("tran 1n 17.5u 0 0.2n")
    assert "wrdata ripple_near.txt" in lines


def test_code_reaches_the_harness():
    quiet, rippled = sweep.bench_runs(41)
    for text in (quiet, rippled):
        assert ".param code=41" in text
        assert ".include benches/harness.inc" not in text


# a bench that no longer has the expected lines stops the sweep

def test_missing_control_line_is_an_error():
    body = (ROOT / "benches" / "ripple_near.sp").read_text().replace("reset\n", "")
    with pytest.raises(SimulationError):
        sweep.split_control(body)


def test_doubled_control_line_is_an_error():
    body = (ROOT / "benches" / "ripple_near.sp").read_text().replace("reset\n", "reset\nreset\n")
    with pytest.raises(SimulationError):
        sweep.split_control(body)
