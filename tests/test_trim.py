import pytest

from timebase.trim import search


def linear_period(code, base=212e-9, step=0.012):
    """Period of a part whose mid code gives 4.72 MHz, 1.2% of period a code."""
    return base * (1 - step * (code - 32))


def test_search_finds_the_nearest_code():
    code, freq, tried = search(lambda c: 1 / linear_period(c), 5.0e6)
    best = min(range(64), key=lambda c: abs(1 / linear_period(c) - 5.0e6))
    assert code == best
    assert freq == pytest.approx(1 / linear_period(best))
    assert len(tried) <= 6


def test_search_walks_when_the_secant_misses():
    bent = lambda c: 1 / (linear_period(c) * (1 + 0.0004 * (c - 32) ** 2 / 10))
    code, _, _ = search(bent, 5.0e6)
    best = min(range(64), key=lambda c: abs(bent(c) - 5.0e6))
    assert code == best


def test_search_clamps_to_the_last_code():
    code, _, _ = search(lambda c: 1 / linear_period(c, base=400e-9), 5.0e6)
    assert code == 63


def test_flat_period_is_an_error():
    with pytest.raises(ValueError):
        search(lambda c: 4.7e6, 5.0e6)
