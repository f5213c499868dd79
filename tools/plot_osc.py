#!/usr/bin/env python3
"""Plots CLK, RAMP and VTH from the osc bench's waveform (make sim)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from timebase.waveform import read_wrdata  # noqa: E402


def main(source, target, window=1.0e-6):
    wave = read_wrdata(source)
    stop = wave.time[-1]
    keep = wave.time >= stop - window
    time_us = wave.time[keep] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(time_us, wave["v(clk)"][keep], color="black", lw=1)
    top.set_ylabel("CLK (V)")
    bottom.plot(time_us, wave["v(xdut.ramp)"][keep], label="RAMP", lw=1)
    bottom.plot(time_us, wave["v(xdut.vth)"][keep], label="VTH", lw=1)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.suptitle("osc bench, tt 1.8 V 27 C, mid code, comparator and switches extracted", fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
