"""Trim search: the code whose frequency is nearest the target."""


CODES = range(0, 64)


def search(measure, target, first=32, second=48):
    """Return (code, freq, tried) for the code nearest target.

    T is linear in code, so one secant step on the period from two codes lands within
    about one step; its neighbours are then checked. measure(code) gives Hz.
    """
    tried = {}

    def at(code):
        if code not in tried:
            tried[code] = measure(code)
        return tried[code]

    period_first, period_second = 1 / at(first), 1 / at(second)
    slope = (period_second - period_first) / (second - first)
    if slope == 0:
        raise ValueError("the period does not move with the code")
    guess = round(first + (1 / target - period_first) / slope)
    guess = min(max(guess, CODES[0]), CODES[-1])
    best = guess
    while True:
        for code in (best - 1, best, best + 1):
            if code in CODES:
                at(code)
        nearest = min((code for code in tried), key=lambda code: abs(tried[code] - target))
        if nearest == best:
            break
        best = nearest
    return best, tried[best], tried


def main():
    import sys
    from .run import SimulationError, corner_inputs, frequency

    try:
        header, netlist, supply, folder = corner_inputs()
        code, freq, tried = search(
            lambda c: frequency(header, netlist, c, supply, folder / f"code_{c}"), 5.0e6)
    except (SimulationError, ValueError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1
    for each in sorted(tried):
        print(f"# code {each}: {tried[each] / 1e6:.4f} MHz")
    print(f"code = {code}")
    print(f"freq_mhz = {freq / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
