"""Fit of the Verilog-A model from block benches at one corner, and its period against the transistors."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .run import ROOT, SimulationError, corner_inputs, frequency, run_deck, set_params

BENCHES = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "timebase.va"
MID_CODE = 32
SUPPLY_RANGE = (1.62, 1.98)

# Both edges are timed at the corner's own ramp slope and at 0.6 of it.
SLOWER = 0.6


def open_top(keep_timing_cap=True):
    """The top level with RAMP and VTH brought out as ports, from spice/timebase.spice."""
    text = (ROOT / "spice" / "timebase.spice").read_text()
    text, count = re.subn(r"(?m)^\.subckt timebase (.*)$", r".subckt timebase_open \1 RAMP VTH", text)
    text, ends = re.subn(r"(?m)^\.ends timebase\b", ".ends timebase_open", text)
    if count != 1 or ends != 1:
        raise SimulationError("spice/timebase.spice: expected one .subckt timebase and its .ends")
    if not keep_timing_cap:
        lines = [line for line in text.splitlines()
                 if not (re.match(r"(?i)^X\S*\s+RAMP\s", line) and "cap_mim" in line)]
        if len(lines) != len(text.splitlines()) - 2:
            raise SimulationError("spice/timebase.spice: expected two MIM capacitors on RAMP")
        text = "\n".join(lines) + "\n"
    return text


def deck(name, header, netlist, params, top):
    """A bench of benches/model with its .param values replaced, on the corner's models and blocks."""
    lines = (BENCHES / name).read_text().splitlines()
    body = set_params("\n".join(lines[1:]), params, name)
    return "\n".join([lines[0], header, f'.include "{netlist}"', top, body]) + "\n"


def figures(folder, names):
    """The 'name = value' lines of a run's log; each name asked for must be there."""
    log = (Path(folder) / "run.log").read_text()
    found = {key.lower(): float(value)
             for key, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{folder}: no {', '.join(missing)} in the log")
    return found


def divider(header, netlist, supply, folder):
    """Open-circuit tap ratio and R_TH at codes 0, 32 and 63."""
    run_deck(deck("divider.sp", header, netlist, {"supply": supply}, ""), folder)
    found = figures(folder, [f"{name}{code}_{unit}" for code in (0, 32, 63)
                             for name, unit in (("tap", "v"), ("rth", "ohm"))])
    return {code: (found[f"tap{code}_v"] / supply, found[f"rth{code}_ohm"]) for code in (0, 32, 63)}


def read_columns(path, count):
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != count:
            raise SimulationError(f"{path}: a line with {len(fields)} fields, expected {count}")
        rows.append([float(field) for field in fields])
    if len(rows) < 100:
        raise SimulationError(f"{path}: only {len(rows)} lines")
    return [list(column) for column in zip(*rows)]


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], end points interpolated."""
    inside = [(t, v) for t, v in zip(time, value) if start < t < stop]
    points = [(start, interpolate(time, value, start))] + inside + [(stop, interpolate(time, value, stop))]
    return sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))


def mean(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def interpolate(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise SimulationError(f"time {at:.4g} outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return value[low]
    return value[low] + (value[high] - value[low]) * (at - time[low]) / (time[high] - time[low])


def crossing(time, value, after, rising):
    """First time after 'after' at which value passes zero in the given direction."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = value[index - 1], value[index]
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            return time[index - 1] + (time[index] - time[index - 1]) * before / (before - now)
    raise SimulationError("no crossing of RAMP and VTH")


STEP = 0.05
STEP_AT = 3.4e-6
EDGE = 20e-9

# the open tap's share of a rail step is read over this window, from the middle of the step's edge
SHARE_WINDOW = (1.5e-9, 7.5e-9)


def fast_share(moved, settled, tau, window=SHARE_WINDOW):
    """The fast division of a one-pole tap (vth_up in the model) whose answer to a rail step,
    settled + (fast - settled) exp(-t / tau), averages to moved over the window."""
    start, stop = window
    if not all(math.isfinite(value) for value in (moved, settled, tau)) or tau <= 0 or not 0 <= start < stop:
        raise SimulationError(f"tap share: bad input (moved {moved}, settled {settled}, tau {tau}, window {window})")
    weight = tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))
    fast = settled + (moved - settled) / weight
    if not 0 <= fast <= 1:
        raise SimulationError(f"tap share: fast division {fast:.3f} outside 0 to 1")
    return fast


def band_pass(time, response):
    """Least-squares fit of a supply step's response to static (1 - e^-t/slow) + dynamic (e^-t/slow - e^-t/fast).

    The time constants are searched on a grid and the two gains solved for at each point.
    """
    best = None
    for fast in (1e-9, 2e-9, 3e-9, 5e-9, 8e-9, 12e-9, 20e-9, 30e-9):
        for slow in (40e-9, 60e-9, 80e-9, 100e-9, 130e-9, 170e-9, 220e-9, 300e-9, 400e-9, 600e-9):
            if slow <= 2 * fast:
                continue
            a = [1 - math.exp(-t / slow) for t in time]
            b = [math.exp(-t / slow) - math.exp(-t / fast) for t in time]
            aa = sum(x * x for x in a)
            bb = sum(x * x for x in b)
            ab = sum(x * y for x, y in zip(a, b))
            ay = sum(x * y for x, y in zip(a, response))
            by = sum(x * y for x, y in zip(b, response))
            det = aa * bb - ab * ab
            if det <= 0:
                continue
            static = (ay * bb - by * ab) / det
            dynamic = (by * aa - ay * ab) / det
            error = sum((static * x + dynamic * y - r) ** 2 for x, y, r in zip(a, b, response))
            if best is None or error < best[0]:
                best = (error, static, dynamic, fast, slow)
    return best[1:]


def charge(header, netlist, supply, tap_open, rth, folder):
    """Currents, capacitance on RAMP and VTH with their shares to VDD, and the currents' supply step response."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "top.spice").write_text(open_top(keep_timing_cap=True))
    params = {"supply": supply, "tap": tap_open, "apart": 0.1, "step": STEP}
    run_deck(deck("charge.sp", header, netlist, params, '.include "top.spice"'), folder)
    names = ["ramp_low_a", "ramp_high_a", "tap_low_a", "tap_high_a", "supply_a", "clk_low_v", "clk_high_v",
             "clk_low_open_v", "clk_high_open_v"]
    names += [f"{node}_{phase}_{way}_a" for node in ("ramp", "tap", "pair") for phase in ("low", "high")
              for way in ("up", "down")]
    found = figures(folder, names)
    if max(found["clk_low_v"], found["clk_low_open_v"]) > 0.1 * supply or \
            min(found["clk_high_v"], found["clk_high_open_v"]) < 0.9 * supply:
        raise SimulationError(f"{folder}: CMP not held in each state")

    rate = STEP / EDGE
    fit = {
        "ic": found["ramp_low_a"],
        "id": -found["ramp_high_a"],
        "ih": found["tap_low_a"] - found["tap_high_a"],
    }
    for node, name in (("ramp", "ct"), ("tap", "cvth"), ("pair", "cpair")):
        for phase in ("low", "high"):
            fit[f"{name}_{phase}"] = (found[f"{node}_{phase}_down_a"] - found[f"{node}_{phase}_up_a"]) / (2 * rate)
    # RAMP's move pushes current into the forced tap through the pair, the other way round
    for phase in ("low", "high"):
        fit[f"cpair_{phase}"] = -fit[f"cpair_{phase}"]

    # Charge that a 1 ns supply step puts into the forced RAMP within 3 ns gives the share of its
    # capacitance that follows VDD.
    time, ramp_low, ramp_high, tap_low, tap_high = read_columns(Path(folder) / "step.txt", 5)
    before = (STEP_AT - 100e-9, STEP_AT)
    window = (STEP_AT - 0.05e-9, STEP_AT + 3e-9)
    for values, name, capacitance in ((ramp_low, "up_low", fit["ct_low"]), (ramp_high, "up_high", fit["ct_high"])):
        base = mean(time, values, *before)
        pushed = integral(time, [v - base for v in values], *window)
        fit[name] = pushed / (STEP * capacitance)

    # VTH's fast division from the open tap's move. A charge read at the forced tap misses the string's
    # own capacitance, which reaches the tap through the resistors over some 10 ns.
    middle = STEP_AT + 0.5e-9
    for values, phase in ((tap_low, "low"), (tap_high, "high")):
        base = mean(time, values, *before)
        moved = (mean(time, values, middle + SHARE_WINDOW[0], middle + SHARE_WINDOW[1]) - base) / STEP
        fit[f"vth_up_{phase}"] = fast_share(moved, tap_open / supply, rth * fit[f"cvth_{phase}"])

    # slow answer of I_C and I_D, from 4 ns after the step
    for values, name, sign in ((ramp_low, "ic", 1), (ramp_high, "id", -1)):
        base = mean(time, values, *before)
        picked = [(t - STEP_AT, sign * (v - base) / (fit[name] * STEP)) for t, v in zip(time, values)
                  if t > STEP_AT + 4e-9]
        static, dynamic, fast, slow = band_pass([t for t, _ in picked], [r for _, r in picked])
        fit[f"{name}_step_static"] = static
        fit[f"{name}_dynamic"] = dynamic
        fit[f"{name}_tau_fast"] = fast
        fit[f"{name}_tau_slow"] = slow

    divider_current = supply * (tap_open / supply) * (1 - tap_open / supply) / rth
    fit["iq"] = (-found["supply_a"] - 2 * divider_current - 2 * fit["ic"]
                 - (1 + fit["ih"] / fit["id"]) * fit["id"]) / 2
    return fit


WINDOW = 45e-9
BEFORE = (40e-9, 5e-9)


def decision(header, netlist, supply, slope, top, bottom, folder):
    """One slow pass up and down through the trip points: the switches' reversal delays, which place
    the turning points of the triangle, and RAMP's own parasitic capacitance."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "top.spice").write_text(open_top(keep_timing_cap=False))
    params = {"supply": supply, "slope": slope / 1e6, "top": top, "bottom": bottom}
    run_deck(deck("decision.sp", header, netlist, params, '.include "top.spice"'), folder)
    time, ramp, vth, current = read_columns(Path(folder) / "decision.txt", 4)
    start = 1.6e-6
    travel = (top - bottom) / slope
    difference = [r - v for r, v in zip(ramp, vth)]
    up = crossing(time, difference, start, rising=True)
    down = crossing(time, difference, start + travel + 100e-9, rising=False)

    # current held at the top against the current while RAMP falls
    held = -mean(time, current, start + travel + 20e-9, start + travel + 95e-9)
    falling = -mean(time, current, down - BEFORE[0], down - BEFORE[1])
    return {"parasitic": (held - falling) / slope,
            "rise_reversal": crossing(time, [-value for value in current], up, rising=True) - up,
            "fall_reversal": crossing(time, current, down, rising=True) - down}


CYCLES = 5
MARGIN = 6e-9


def rhythm(header, netlist, supply, rising, falling, top, bottom, parasitic, folder):
    """Decision delays and ramp currents with the switches toggling at about the clock rate.

    RAMP is forced in a triangle that turns a little after each reversal, as the oscillator's ramp
    does. Over the last full cycle, each phase's current is averaged from WINDOW after its crossing to
    the next crossing, and each decision's delay is that of an ideal switch between those currents
    that would move the same charge in the first WINDOW. The model then gives the same phase times.
    """
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "top.spice").write_text(open_top(keep_timing_cap=False))
    rise, fall = (top - bottom) / rising, (top - bottom) / falling
    params = {"supply": supply, "rise": rise, "fall": fall, "top": top, "bottom": bottom, "cycles": CYCLES}
    run_deck(deck("rhythm.sp", header, netlist, params, '.include "top.spice"'), folder)
    time, ramp, vth, current = read_columns(Path(folder) / "rhythm.txt", 4)

    # switches' current: what the source takes plus what the parasitic capacitance took
    slopes = [(r1 - r0) / (t1 - t0) if t1 > t0 else 0.0
              for (t0, r0), (t1, r1) in zip(zip(time, ramp), zip(time[1:], ramp[1:]))]
    switched = [i + parasitic * s for i, s in zip(current, slopes + slopes[-1:])]

    start = 1.6e-6 + (CYCLES - 2) * (rise + fall)
    difference = [r - v for r, v in zip(ramp, vth)]
    up = crossing(time, difference, start, rising=True)
    down = crossing(time, difference, up, rising=False)
    again = crossing(time, difference, down, rising=True)
    if down - up < 2 * WINDOW or again - down < 2 * WINDOW:
        raise SimulationError(f"{folder}: phases too short for the window")

    discharge = -mean(time, switched, up + WINDOW, down)
    charge_current = mean(time, switched, down + WINDOW, again)
    moved_up = integral(time, switched, up, up + WINDOW)
    moved_down = integral(time, switched, down, down + WINDOW)
    return {"ic": charge_current, "id": discharge,
            "rise": (moved_up + discharge * WINDOW) / (charge_current + discharge),
            "fall": (charge_current * WINDOW - moved_down) / (charge_current + discharge),
            "upper": interpolate(time, vth, up), "lower": interpolate(time, vth, down)}


def fit_edges(runs, supply):
    """Overdrive and lag of each edge from the runs at two slopes, and the lag's and currents' change with supply."""
    (fast_slope, fast), (slow_slope, slow) = runs["fast"], runs["slow"]
    fit = {}
    for edge in ("rise", "fall"):
        overdrive = (fast[edge] - slow[edge]) / (1 / fast_slope - 1 / slow_slope)
        fit[f"v{edge}"] = overdrive
        fit[f"t{edge}"] = fast[edge] - overdrive / fast_slope
    by_supply = sorted(runs["supply"].items())
    for edge in ("rise", "fall"):
        fit[f"t{edge}_supply"] = line_slope([(v, run[edge]) for v, run in by_supply])
    for name in ("ic", "id"):
        fit[f"{name}_static"] = line_slope([(v, run[name]) for v, run in by_supply]) / fast[name]
    return fit


def line_slope(points):
    count = len(points)
    if count < 2:
        raise SimulationError("a supply coefficient needs two supplies")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    return (sum((x - mean_x) * (y - mean_y) for x, y in points)
            / sum((x - mean_x) ** 2 for x, _ in points))


def model_netlist(params, path):
    """The timebase subcircuit around the compiled model, with the fitted parameters."""
    values = " ".join(f"{name}={value:.7g}" for name, value in params.items())
    Path(path).write_text("\n".join([
        "* timebase as its Verilog-A model, parameters fitted from block benches (generated by timebase/model.py)",
        ".subckt timebase VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK",
        "Nmodel VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK timebase_fit",
        ".ends timebase",
        f".model timebase_fit timebase_model {values}",
    ]) + "\n")
    return Path(path).resolve()


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise SimulationError("openvaf is not on PATH")
    target = Path(folder) / "timebase.osdi"
    proc = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if proc.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed: {proc.stdout}{proc.stderr}")
    return target.resolve()


def fit(header, netlist, supply, folder):
    """Every model parameter at this corner, from the block benches."""
    folder = Path(folder)
    taps = divider(header, netlist, supply, folder / "divider")
    tap, rth = taps[MID_CODE]
    charged = charge(header, netlist, supply, tap * supply, rth, folder / "charge")

    rising = charged["ic"] / charged["ct_low"]
    falling = charged["id"] / charged["ct_high"]
    swing = charged["ih"] * rth
    first = decision(header, netlist, supply, rising, tap * supply + 0.2, tap * supply - swing - 0.2,
                     folder / "decision")

    def toggled(at, factor, name):
        upper = tap * at
        top = upper + factor * rising * (first["rise_reversal"] + MARGIN)
        bottom = upper - swing - factor * falling * (first["fall_reversal"] + MARGIN)
        return rhythm(header, netlist, at, factor * rising, factor * falling, top, bottom,
                      first["parasitic"], folder / name)

    runs = {"fast": (rising, toggled(supply, 1.0, "rhythm")),
            "slow": (SLOWER * rising, toggled(supply, SLOWER, "rhythm_slow"))}
    runs["supply"] = {supply: runs["fast"][1]}
    for other in SUPPLY_RANGE:
        if abs(other - supply) > 1e-3:
            runs["supply"][other] = toggled(other, 1.0, f"rhythm_{other:.2f}")
    edges = fit_edges(runs, supply)
    nominal = runs["fast"][1]

    params = {
        "vfit": supply,
        "ct_low": charged["ct_low"], "ct_high": charged["ct_high"],
        "up_low": charged["up_low"], "up_high": charged["up_high"],
        "tap0": taps[0][0], "tap32": taps[32][0], "tap63": taps[63][0],
        "rth0": taps[0][1], "rth32": taps[32][1], "rth63": taps[63][1],
        "cvth_low": charged["cvth_low"], "cvth_high": charged["cvth_high"],
        "vth_up_low": charged["vth_up_low"], "vth_up_high": charged["vth_up_high"],
        "cpair_low": max(charged["cpair_low"], 0.0), "cpair_high": max(charged["cpair_high"], 0.0),
        "ic": nominal["ic"], "id": nominal["id"], "k": charged["ih"] / charged["id"],
        "ic_static": edges["ic_static"], "id_static": edges["id_static"],
        "ic_dynamic": charged["ic_dynamic"], "id_dynamic": charged["id_dynamic"],
        "ic_tau_fast": charged["ic_tau_fast"], "ic_tau_slow": charged["ic_tau_slow"],
        "id_tau_fast": charged["id_tau_fast"], "id_tau_slow": charged["id_tau_slow"],
        "vrise": edges["vrise"], "vfall": edges["vfall"],
        "trise": edges["trise"], "tfall": edges["tfall"],
        "trise_supply": edges["trise_supply"], "tfall_supply": edges["tfall_supply"],
        "iq": max(charged["iq"], 0.0),
    }
    notes = {"rise": nominal["rise"], "fall": nominal["fall"], "slope": rising,
             "ic_held": charged["ic"], "id_held": charged["id"], "parasitic": first["parasitic"]}
    return params, notes


def main():
    try:
        header, cells, supply, folder = corner_inputs()
        params, notes = fit(header, cells, supply, folder)
        osdi = compile_model(folder)
        netlist = model_netlist(params, folder / "model.spice")
        modelled = frequency(header, netlist, MID_CODE, supply, folder / "oscillator_model", osdi=osdi)
        simulated = frequency(header, cells, MID_CODE, supply, folder / "oscillator")
    except SimulationError as error:
        print(f"model run failed: {error}", file=sys.stderr)
        return 1

    error = 100 * abs(simulated / modelled - 1)
    print(f"period_error_pct = {error:.4g}")
    print(f"period_transistors_ns = {1e9 / simulated:.5g}")
    print(f"period_model_ns = {1e9 / modelled:.5g}")
    print(f"rth_kohm = {params['rth32'] / 1e3:.5g}")
    print(f"tap_ratio = {params['tap32']:.5g}")
    print(f"ct_pf = {params['ct_low'] * 1e12:.5g}")
    print(f"ct_up_share = {params['up_low']:.4g}")
    print(f"cvth_ff = {params['cvth_low'] * 1e15:.4g}")
    print(f"ic_ua = {params['ic'] * 1e6:.5g}")
    print(f"id_ua = {params['id'] * 1e6:.5g}")
    print(f"k = {params['k']:.5g}")
    print(f"ic_held_ua = {notes['ic_held'] * 1e6:.5g}")
    print(f"id_held_ua = {notes['id_held'] * 1e6:.5g}")
    print(f"slope_v_per_us = {notes['slope'] / 1e6:.4g}")
    print(f"rise_ns = {notes['rise'] * 1e9:.4g}")
    print(f"fall_ns = {notes['fall'] * 1e9:.4g}")
    print(f"rise_overdrive_mv = {params['vrise'] * 1e3:.4g}")
    print(f"fall_overdrive_mv = {params['vfall'] * 1e3:.4g}")
    print(f"rise_lag_ns = {params['trise'] * 1e9:.4g}")
    print(f"fall_lag_ns = {params['tfall'] * 1e9:.4g}")
    for name, value in params.items():
        print(f"# {name}: {value:.7g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
