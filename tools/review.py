#!/usr/bin/env python3
"""Runs the design review's cases outside CI and prints their figures (make review)."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from run_deck import measures, run  # noqa: E402
from timebase.waveform import edges, read_wrdata  # noqa: E402

OUT = ROOT / "build" / "review"
BLOCKS = ROOT / "benches" / "blocks"
LOOP_POINTS = [("tt", "tt:27:{v}"), ("ss_cold", "ss:-40:{v}:high"), ("ff_hot", "ff:105:{v}:low")]
WORKERS = 4


def comparator_range():
    log = run(BLOCKS / "comparator_dc.sp", "ss_cold", OUT / "comparator_dc")
    lines = [line for line in log.splitlines()
             if line.startswith(("lowest tail", "offset at", "INN capacitance at"))]
    return ["comparator DC, ss -40 C 1.62 V, common mode 0.3 to 0.85 V:"] + ["  " + line for line in lines]


def loop_delay():
    jobs = [(name, corner.format(v=vdd), vdd, slope) for name, corner in LOOP_POINTS
            for vdd in (1.62, 1.98) for slope in (2.0, 1.2)]

    def one(job):
        name, corner, vdd, slope = job
        folder = OUT / "loop" / f"{name}_{vdd}_{slope}"
        return (name, vdd, slope), measures(run(BLOCKS / "loop_delay.sp", corner, folder, {"slope": slope}))

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(one, jobs))
    lines = ["loop delay (ns), RAMP forced at the slope, real bias, divider, comparator and switches:",
             "  corner   slope  vdd   t_rise  t_fall  D      D change 1.62 to 1.98 V"]
    for name, _ in LOOP_POINTS:
        for slope in (2.0, 1.2):
            low = results[(name, 1.62, slope)]
            high = results[(name, 1.98, slope)]
            for vdd, got in ((1.62, low), (1.98, high)):
                change = f"{high['loop_d_ns'] - low['loop_d_ns']:+.2f}" if vdd == 1.98 else ""
                lines.append(f"  {name:8s} {slope:4.1f}  {vdd:.2f}  {got['delay_rise_ns']:6.2f}  "
                             f"{got['delay_fall_ns']:6.2f}  {got['loop_d_ns']:6.2f} {change}")
    return lines


def tap_and_period():
    cap = run(BLOCKS / "ramp_cap.sp", "tt", OUT / "ramp_cap")
    c_ramp = [float(value) for value in re.findall(r"c_ramp_pf = (\S+)", cap)]
    r_th = measures(run(BLOCKS / "divider_rth.sp", "tt", OUT / "divider_rth"))["rth_ohm"]
    subprocess.run(["signoff", "sim", "signoff/timebase.toml", "osc", "--corner", "tt", "--samples", "0"],
                   cwd=ROOT, check=True, capture_output=True)
    wave = read_wrdata(ROOT / "build/signoff/timebase.sim.osc/spec/osc/tt/osc.txt")
    rising, _ = edges(wave.time, wave["v(clk)"], 1.8)
    period = (rising[-1] - rising[-9]) / 8
    vth = wave["v(xdut.vth)"]
    start = rising[-2] - 10e-9
    window = (wave.time > start) & (wave.time < start + 70e-9)
    drop = vth[window][0] - vth[window]
    settled = drop[-1]
    times = wave.time[window]
    tau = (np.interp(0.9 * settled, drop, times) - np.interp(0.1 * settled, drop, times)) / np.log(9)
    c_t = float(np.mean(c_ramp)) * 1e-12
    return ["tap and period at tt, mid code:",
            f"  R_TH {r_th / 1e3:.2f} kohm, C_T {c_t * 1e12:.4f} pF (CMP low/high {c_ramp[0]:.4f}/{c_ramp[1]:.4f})",
            f"  2 R_TH C_T {2 * r_th * c_t * 1e9:.1f} ns, osc period {period * 1e9:.1f} ns, "
            f"ratio {period / (2 * r_th * c_t):.3f}",
            f"  VTH step {settled * 1e3:.1f} mV, time constant {tau * 1e9:.2f} ns from its 10-90% time, "
            f"C_VTH about {tau / r_th * 1e15:.0f} fF"]


def rail_step(corner):
    quiet = OUT / f"railstep_{corner}_find"
    run(BLOCKS / "railstep.sp", corner, quiet, {"step": 0})
    wave = read_wrdata(quiet / "quiet.txt")
    supply = float(np.mean(wave["v(vdd)"]))
    rising, falling = edges(wave.time, wave["v(xdut.cmp)"], supply)
    charge_start = falling[falling > 2.2e-6][0]
    discharge_start = rising[rising > charge_start][0]
    lines = [f"rail step 50 mV, 1 ns, {corner}: RAMP minus VTH change against a quiet run (mV)"]
    for phase, start, stop in (("charge", charge_start, discharge_start),
                               ("discharge", discharge_start, falling[falling > discharge_start][0])):
        t_step = start + 10e-9
        folder = OUT / f"railstep_{corner}_{phase}"
        run(BLOCKS / "railstep.sp", corner, folder, {"tstep": f"{t_step:.4e}"})
        stepped, still = read_wrdata(folder / "step.txt"), read_wrdata(folder / "quiet.txt")
        values = []
        for delay in (20e-9, 50e-9, 100e-9):
            if t_step + delay > stop - 2e-9:
                values.append(f"{delay * 1e9:.0f} ns: past the crossing")
                continue
            at = lambda w, n: np.interp(t_step + delay, w.time, w[n])
            diff = (at(stepped, "v(xdut.ramp)") - at(still, "v(xdut.ramp)")
                    - at(stepped, "v(xdut.vth)") + at(still, "v(xdut.vth)"))
            values.append(f"{delay * 1e9:.0f} ns: {diff * 1e3:+.2f}")
        lines.append(f"  {phase:9s} " + ", ".join(values))
    return lines


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    sections = [comparator_range(), loop_delay(), tap_and_period(), rail_step("tt"), rail_step("ss_cold")]
    text = "\n".join(line for section in sections for line in section + [""])
    (OUT / "review.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
