"""Drift after trim: trim at 27 C, then the largest change at -40 and 105 C."""

import sys
from pathlib import Path

from .run import SimulationError, corner_header, environment, frequency
from .trim import search

TRIM_TEMP = 27
ENDS = (-40, 105)


def main():
    try:
        env = environment()
        supply = float(env["SIGNOFF_VDD"])
        folder = Path(env["SIGNOFF_DIR"])
        netlist = env["SIGNOFF_NETLIST"]

        def at(temp, code):
            header = corner_header(env["SIGNOFF_HEADER"], temp=temp)
            return frequency(header, netlist, code, supply, folder / f"t{temp}_code_{code}")

        code, trimmed, _ = search(lambda c: at(TRIM_TEMP, c), 5.0e6)
        ends = {temp: at(temp, code) for temp in ENDS}
    except (SimulationError, ValueError) as error:
        print(f"drift run failed: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"freq_27c_mhz = {trimmed / 1e6:.6g}")
    for temp, freq in ends.items():
        print(f"freq_{'m' if temp < 0 else ''}{abs(temp)}c_mhz = {freq / 1e6:.6g}")
    drift = max(abs(freq - trimmed) / trimmed for freq in ends.values()) * 100
    print(f"freq_drift_pct = {drift:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
