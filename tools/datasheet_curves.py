#!/usr/bin/env python3
"""Datasheet curves of the oscillator with its drawn blocks extracted: supply, temperature, trim, start-up."""

import argparse
import csv
import datetime
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
from kit import CORNERS, header  # noqa: E402
from run_deck import DRAWN, cell_includes, extracted_netlist, measures, run  # noqa: E402
from trim_sweep import read_sweep, steps, sweep, table  # noqa: E402
from timebase import bench  # noqa: E402
from timebase.run import SimulationError, frequency  # noqa: E402
from timebase.trim import search  # noqa: E402
from timebase.waveform import MeasurementError, level_crossing, read_wrdata  # noqa: E402

OUT = ROOT / "build" / "curves"
PLOTS = ROOT / "doc" / "plots"
SOURCE = "extracted comparator and switches, schematic elsewhere"

SUPPLIES = [1.62, 1.71, 1.80, 1.89, 1.98]
TEMPS = [-40, -10, 27, 60, 105]
MID_CODE = 32
TARGET = 5.0e6
TRIM_TEMP = 27
C_DRAWN = 1.28e-12
JOBS = 2
TRIM_FROM = None

LABELS = {"tt": "tt, 27 C", "ss_cold": "ss, -40 C, R and C high", "ff_hot": "ff, 105 C, R and C low"}
FACTORS = ["rth", "ct", "ratio", "k"]
FACTOR_LABELS = {"rth": "R_TH", "ct": "C_T", "ratio": "1 + I_D/I_C", "k": "k", "d": "D"}


def pool_map(function, items):
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(function, items))


def fields(corner, **changes):
    found = dict(CORNERS[corner])
    found.update(changes)
    return found


def corner_name(found):
    return f"{found['process']}:{found['temp']}:{found['vdd']}:{found['rescap']}"


def oscillator(found, code, folder):
    """Settled frequency in Hz, or None when the run or its measurement failed."""
    netlist = OUT / "cells.spice"
    try:
        return frequency(header(**found), netlist, code, found["vdd"], folder)
    except SimulationError as error:
        print(f"{folder.relative_to(OUT)}: {error}", file=sys.stderr)
        return None


def with_drawn_blocks(deck, name):
    """A block bench with the drawn blocks' schematic includes swapped for their extracted netlists."""
    text = deck if isinstance(deck, str) else Path(deck).read_text()
    for cell in DRAWN:
        text = text.replace(f"spice/{cell}.spice", str(extracted_netlist(cell)))
    path = OUT / "decks" / f"{name}.sp"
    path.write_text(text)
    return path


def divider_at_code(code):
    """The divider's tap bench with its trim pins at a code instead of mid code."""
    text = (ROOT / "benches" / "blocks" / "divider_rth.sp").read_text()
    for bit in range(6):
        level = "{vdd}" if code >> bit & 1 else "0"
        text, count = re.subn(rf"(?m)^(Vt{bit} TRIM{bit} 0) \S+$", rf"\g<1> {level}", text)
        if count != 1:
            raise SystemExit(f"divider_rth.sp: no single source on TRIM{bit}")
    path = OUT / "decks" / f"divider_rth_code{code}.sp"
    path.write_text(text)
    return path


def trim_sources(code):
    return "\n".join(f"Vt{bit} TRIM{bit} 0 {{{code >> bit & 1}*vdd}}" for bit in range(6))


def ramp_sweep_deck(code):
    """Capacitance on RAMP from a transient: RAMP swept up and down between the trip points, CMP held.

    The ramp_cap bench's operating point fails at -40 and -10 C and ngspice falls back to a transient
    operating point, which left the comparator in a state that adds some 35 fF on RAMP. Here the bias
    starts from a power-down pulse as in the part, and the capacitance is the difference between the
    source currents on the rising and falling sweeps, so the switches' steady current drops out.
    """
    text = f"""ramp sweep: capacitance on RAMP between the trip points at the ramp's slope, CMP held
.include spice/bias.spice
.include spice/divider.spice
.include spice/comparator.spice
.include spice/switches.spice

.param state=0 slope=2.5 bottom=0.52 top=0.72
.param span={{(top-bottom)/(slope*1e6)}}

Vsupply VDD 0 {{vdd}}

* power-down released at 200 ns, so the bias starts as it does after enable
Ven en 0 pwl(0 0 200n 0 201n 1)
Bpd pd_drv 0 V = {{vdd}}*(1 - V(en))
Bpdb pdb_drv 0 V = {{vdd}}*V(en)
Rpd pd_drv PD 300
Rpdb pdb_drv PDB 300

* line precharge for the 350 ns after power-down ends, as the enable block drives it
Vpren pren 0 pwl(0 0 200n 0 201n 1 550n 1 551n 0)
Bpre pre_drv 0 V = V(VDD)*V(pren)
Rpre pre_drv PRE 300

* trim code {code}
{trim_sources(code)}

* CMP held through 300 ohm, the comparator's own outputs left free
Vcmp cmpdrv 0 {{state*vdd}}
Vcmpb cmpbdrv 0 {{(1-state)*vdd}}
Rcmp cmpdrv CMP 300
Rcmpb cmpbdrv CMPB 300

Xbias VDD 0 PD PDB VBN VBNC VBP VBPC bias
Xdivider VDD 0 PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VTH divider
Xcomparator VDD 0 PD PDB VBP VBPC VBN VBNC RAMP VTH CMPX CMPBX comparator
Xswitches VDD 0 PD PDB VBN VBNC VBP VBPC CMP CMPB RAMP VTH PRE switches

* timing capacitor as in the top level
XCup RAMP VDD sky130_fd_pr__cap_mim_m3_1 w=12.07 l=20
XCdn RAMP 0 sky130_fd_pr__cap_mim_m3_1 w=18.15 l=20
Cw_ramp RAMP 0 4f

* two triangles from 2 us, the second one measured away from its corners
Vramp ramp_src 0 pwl(0 {{bottom}} 2u {{bottom}} {{2u+span}} {{top}} {{2u+2*span}} {{bottom}}
+ {{2u+3*span}} {{top}} {{2u+4*span}} {{bottom}})
Vmramp ramp_src RAMP 0

.option method=gear
.tran 0.1n {{2.05u+4*span}}
.meas tran i_up avg i(Vmramp) from={{2u+2.1*span}} to={{2u+2.9*span}}
.meas tran i_down avg i(Vmramp) from={{2u+3.1*span}} to={{2u+3.9*span}}
.meas tran c_ramp_pf param='(i_up-i_down)/(2*slope*1e6)*1e12'
.end
"""
    return with_drawn_blocks(text, f"ramp_sweep_code{code}")


def startup_decks():
    """The enable and power-up benches with gear integration, the enable one also keeping RAMP and VTH."""
    enable = (ROOT / "benches" / "enable.sp").read_text()
    for old, new in [("save v(clk) v(vdd) v(en)", "save v(clk) v(vdd) v(en) v(xdut.ramp) v(xdut.vth)"),
                     ("wrdata enable.txt v(clk) v(vdd) v(en)",
                      "wrdata enable.txt v(clk) v(vdd) v(en) v(xdut.ramp) v(xdut.vth)")]:
        if enable.count(old) != 1:
            raise SystemExit(f"enable.sp: no single line {old!r}")
        enable = enable.replace(old, new)
    decks = {}
    for name, text in [("enable", enable), ("powerup", (ROOT / "benches" / "powerup.sp").read_text())]:
        if text.count("\n.tran") != 1:
            raise SystemExit(f"{name}.sp: no single .tran line")
        path = OUT / "decks" / f"{name}.sp"
        path.write_text(text.replace("\n.tran", "\n.option method=gear\n.tran"))
        decks[name] = path
    return decks


def caption(figure):
    figure.text(0.01, 0.01, f"{SOURCE}, run {datetime.date.today().isoformat()}", fontsize=7, color="0.3")


def save(figure, name):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure)
    path = PLOTS / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    print(f"wrote {path.relative_to(ROOT)} ({size // 1024} kB)")
    if size > 60 * 1024:
        print(f"{path.name} is over 60 kB", file=sys.stderr)


def write_csv(name, header, rows):
    with open(OUT / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def number(value, digits=4):
    return "failed" if value is None else f"{value:.{digits}f}"


# supply

def supply_curve():
    points = [(corner, supply) for corner in CORNERS for supply in SUPPLIES]
    freqs = pool_map(lambda point: oscillator(
        fields(point[0], vdd=point[1]), MID_CODE, OUT / "supply" / f"{point[0]}_{point[1]:.2f}"), points)
    results = {corner: {} for corner in CORNERS}
    for (corner, supply), freq in zip(points, freqs):
        results[corner][supply] = freq
    write_csv("freq_supply.csv", ["corner", "process", "temp_c", "rescap", "supply_v", "code", "freq_hz"],
              [[corner, CORNERS[corner]["process"], CORNERS[corner]["temp"], CORNERS[corner]["rescap"],
                supply, MID_CODE, "" if freq is None else f"{freq:.6e}"]
               for (corner, supply), freq in zip(points, freqs)])

    changes = {}
    for corner, found in results.items():
        values = list(found.values())
        changes[corner] = (100 * (max(values) - min(values)) / found[1.80]
                           if all(values) else None)

    # The corners sit 2 MHz apart, so each line is drawn against its own frequency at 1.80 V.
    figure, axis = plt.subplots(figsize=(5, 3.5))
    for corner, found in results.items():
        middle = found[1.80]
        if not middle:
            continue
        shown = [(supply, 100 * (freq / middle - 1)) for supply, freq in found.items() if freq]
        change = f", span {changes[corner]:.2f}%" if changes[corner] is not None else ""
        axis.plot(*zip(*shown), marker="o", ms=3, lw=1,
                  label=f"{LABELS[corner]}, {middle / 1e6:.3f} MHz at 1.80 V{change}")
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("frequency change from 1.80 V (%)")
    axis.set_title(f"Frequency at code {MID_CODE} against supply", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "freq_supply.png")

    lines = [f"### Frequency at code {MID_CODE} against supply", "",
             "| Corner | " + " | ".join(f"{supply:.2f} V (MHz)" for supply in SUPPLIES) + " | Change (%) |",
             "|---" * (len(SUPPLIES) + 2) + "|"]
    for corner, found in results.items():
        row = " | ".join(number(found[supply] and found[supply] / 1e6) for supply in SUPPLIES)
        lines.append(f"| {LABELS[corner]} | {row} | {number(changes[corner], 2)} |")
    lines += ["", "Change is the greatest less the least frequency over the five supplies, "
                  "in percent of the frequency at 1.80 V."]
    return lines, all(all(found.values()) for found in results.values())


# trim

def trim_curve():
    if TRIM_FROM:
        freqs = read_sweep(TRIM_FROM)
        print(f"trim curve from {TRIM_FROM}")
    else:
        freqs = sweep(CORNERS["tt"], OUT / "trim", extracted=True, jobs=JOBS)
    each = [None] + steps(freqs)
    write_csv("trim_curve.csv", ["code", "freq_hz", "step_pct"],
              [[code, "" if freq is None else f"{freq:.6e}", "" if step is None else f"{step:.4f}"]
               for code, (freq, step) in enumerate(zip(freqs, each))])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.5),
                                         gridspec_kw={"height_ratios": [3, 2]})
    shown = [(code, freq / 1e6) for code, freq in enumerate(freqs) if freq]
    top.plot(*zip(*shown), marker="o", ms=2, lw=1, color="C0")
    top.axhline(TARGET / 1e6, color="0.5", lw=0.8, ls="--")
    top.set_ylabel("frequency (MHz)")
    top.set_title("Frequency and step against trim code, tt, 1.8 V, 27 C", fontsize=9)
    bars = [(code, step) for code, step in enumerate(each) if step is not None]
    bottom.bar(*zip(*bars), width=0.7, color="C1")
    bottom.set_ylabel("step (%)")
    bottom.set_xlabel("trim code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, "trim_curve.png")

    text = table(freqs, "### Trim sweep, tt, 1.8 V, 27 C")
    return text.rstrip("\n").splitlines(), freqs


# temperature

def temperature_terms(code):
    """Block benches at each temperature: R_TH, C_T, I_C, I_D, I_H, then D at the ramp's own slope."""
    divider = divider_at_code(code)
    ramp = ramp_sweep_deck(code)
    currents = with_drawn_blocks(ROOT / "benches" / "switches_ratio.sp", "switches_ratio")
    delay = with_drawn_blocks(ROOT / "benches" / "blocks" / "loop_delay.sp", "loop_delay")

    def at(temp):
        corner = corner_name(fields("tt", temp=temp))
        folder = OUT / "temperature" / f"t{temp}"
        try:
            found = measures(run(divider, corner, folder / "divider"))
            found.update(measures(run(currents, corner, folder / "switches_ratio")))
            terms = dict(rth=found["rth_ohm"], ic=1e-6 * found["ic_ua"], id=1e-6 * found["id_ua"],
                         ih=1e-6 * found["ih_ua"])
            top = found["tap_ratio"] * fields("tt")["vdd"]
            sweep_params = {"top": f"{top:.5f}", "bottom": f"{top - terms['ih'] * terms['rth']:.5f}"}
            for state, current in [(0, terms["ic"]), (1, terms["id"])]:
                sweep_params.update(state=state, slope=f"{current / C_DRAWN / 1e6:.4f}")
                terms[f"c{state}"] = 1e-12 * measures(run(ramp, corner, folder / f"ramp_sweep_{state}",
                                                          sweep_params))["c_ramp_pf"]
            terms["ct"] = (terms["c0"] + terms["c1"]) / 2
            terms["slope"] = (terms["ic"] + terms["id"]) / 2 / terms["ct"] / 1e6
            found = measures(run(delay, corner, folder / "loop_delay",
                                 {"code": code, "slope": f"{terms['slope']:.4f}"}))
            terms["d"] = 1e-9 * found["loop_d_ns"]
        except (RuntimeError, KeyError) as error:
            print(f"block benches at {temp} C failed: {error}", file=sys.stderr)
            return None
        terms["k"] = terms["ih"] / terms["id"]
        terms["ratio"] = 1 + terms["id"] / terms["ic"]
        terms["model"] = terms["k"] * terms["rth"] * terms["ct"] * terms["ratio"] + terms["d"]
        return terms

    return at


def split(terms, periods):
    """Each term's part of the period change from 27 C, in percent of the simulated period at 27 C.

    The ramp part k R_TH C_T (1 + I_D/I_C) is a product, so its change is shared out in proportion
    to each factor's log change, which makes the parts add up to the product's change exactly.
    """
    base, reference = terms[TRIM_TEMP], periods[TRIM_TEMP]
    ramp_base = base["model"] - base["d"]
    parts = {}
    for temp, found in terms.items():
        ramp = found["model"] - found["d"]
        logs = {name: math.log(found[name] / base[name]) for name in FACTORS}
        total = sum(logs.values())
        scale = (ramp / ramp_base - 1) / total if abs(total) > 1e-12 else 1.0
        parts[temp] = {name: 100 * ramp_base * logs[name] * scale / reference for name in FACTORS}
        parts[temp]["d"] = 100 * (found["d"] - base["d"]) / reference
        parts[temp]["sum"] = sum(parts[temp][name] for name in FACTORS + ["d"])
        parts[temp]["simulated"] = 100 * (periods[temp] / reference - 1)
    return parts


def temperature_curve(trim_freqs):
    known = {code: freq for code, freq in enumerate(trim_freqs) if freq}

    def lookup(code):
        if code not in known:
            raise ValueError(f"code {code} failed in the trim sweep")
        return known[code]

    code, trimmed, _ = search(lookup, TARGET)
    print(f"trim at {TRIM_TEMP} C: code {code}, {trimmed / 1e6:.4f} MHz")

    terms_at = temperature_terms(code)

    def job(item):
        kind, temp = item
        if kind == "terms":
            return terms_at(temp)
        return oscillator(fields("tt", temp=temp), code, OUT / "temperature" / f"t{temp}" / "osc")

    done = pool_map(job, [("osc", temp) for temp in TEMPS] + [("terms", temp) for temp in TEMPS])
    freqs = dict(zip(TEMPS, done[:len(TEMPS)]))
    terms = dict(zip(TEMPS, done[len(TEMPS):]))
    complete = all(freqs.values()) and all(terms.values())

    rows = []
    for temp in TEMPS:
        found = terms[temp] or {}
        rows.append([temp, code, "" if freqs[temp] is None else f"{freqs[temp]:.6e}"]
                    + [f"{found[name]:.6e}" if name in found else ""
                       for name in ["rth", "ct", "ic", "id", "ih", "k", "ratio", "slope", "d", "model"]])
    write_csv("freq_temp.csv", ["temp_c", "code", "freq_hz", "rth_ohm", "ct_f", "ic_a", "id_a", "ih_a", "k",
                                "one_plus_id_over_ic", "slope_v_per_us", "d_s", "model_period_s"], rows)

    figure, axis = plt.subplots(figsize=(5, 3.5))
    shown = [(temp, freqs[temp] / 1e6) for temp in TEMPS if freqs[temp]]
    axis.plot(*zip(*shown), marker="o", ms=3, lw=1, color="C0")
    axis.axhline(TARGET / 1e6, color="0.5", lw=0.8, ls="--")
    base = freqs[TRIM_TEMP]
    drifts = [abs(freqs[temp] / base - 1) * 100 for temp in TEMPS if freqs[temp] and base]
    if drifts:
        axis.text(0.03, 0.06, f"greatest change from {TRIM_TEMP} C: {max(drifts):.2f}%", fontsize=8,
                  transform=axis.transAxes)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Frequency after trim against temperature, tt, 1.8 V, code {code}", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, "freq_temp.png")

    lines = ["### Frequency after trim against temperature, tt, 1.8 V", "",
             f"Trimmed at {TRIM_TEMP} C to code {code} ({trimmed / 1e6:.4f} MHz in the trim sweep).", "",
             "| Temperature (C) | Frequency (MHz) | Change (%) | R_TH (kohm) | C_T (pF) | I_C (uA) | I_D (uA) "
             "| k | Slope (V/us) | D (ns) | Model period (ns) | Simulated period (ns) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for temp in TEMPS:
        freq, found = freqs[temp], terms[temp]
        change = number(freq and base and 100 * (freq / base - 1), 2)
        if found:
            measured = (f"{found['rth'] / 1e3:.3f} | {found['ct'] * 1e12:.4f} | {found['ic'] * 1e6:.4f} | "
                        f"{found['id'] * 1e6:.4f} | {found['k']:.4f} | {found['slope']:.3f} | "
                        f"{found['d'] * 1e9:.2f} | {found['model'] * 1e9:.2f}")
        else:
            measured = " | ".join(["failed"] * 8)
        lines.append(f"| {temp} | {number(freq and freq / 1e6)} | {change} | {measured} | "
                     f"{number(freq and 1e9 / freq, 2)} |")
    lines += ["", f"Drift after trim, greatest change from {TRIM_TEMP} C: {max(drifts):.2f}%." if drifts
              else "Drift after trim: failed."]
    if not complete:
        return lines + ["", "The split of the period change was not made: a run failed."], False

    periods = {temp: 1 / freqs[temp] for temp in TEMPS}
    parts = split(terms, periods)
    write_csv("freq_temp_split.csv", ["temp_c"] + [f"{name}_pct" for name in FACTORS + ["d", "sum", "simulated"]],
              [[temp] + [f"{parts[temp][name]:.4f}" for name in FACTORS + ["d", "sum", "simulated"]]
               for temp in TEMPS])

    figure, axis = plt.subplots(figsize=(5, 3.5))
    for name in FACTORS + ["d"]:
        axis.plot(TEMPS, [parts[temp][name] for temp in TEMPS], marker="o", ms=3, lw=1,
                  label=FACTOR_LABELS[name])
    axis.plot(TEMPS, [parts[temp]["sum"] for temp in TEMPS], lw=1.2, ls="--", color="black",
              label="sum of parts")
    axis.plot(TEMPS, [parts[temp]["simulated"] for temp in TEMPS], ls="none", marker="s", ms=5,
              mfc="none", color="black", label="simulated")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel(f"period change from {TRIM_TEMP} C (%)")
    axis.set_title(f"Period change after trim split by term, tt, 1.8 V, code {code}", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    save(figure, "freq_temp_split.png")

    lines += ["", f"### Period change from {TRIM_TEMP} C split by term (% of the {TRIM_TEMP} C period)", "",
              "| Temperature (C) | R_TH | C_T | 1 + I_D/I_C | k | D | Sum of parts | Simulated | Sum less simulated |",
              "|---|---|---|---|---|---|---|---|---|"]
    for temp in TEMPS:
        found = parts[temp]
        lines.append(f"| {temp} | " + " | ".join(f"{found[name]:+.2f}" for name in FACTORS + ["d", "sum", "simulated"])
                     + f" | {found['sum'] - found['simulated']:+.2f} |")
    worst = max(abs(parts[temp]["sum"] - parts[temp]["simulated"]) for temp in TEMPS)
    lines += ["", f"The parts add up to the simulated change within {worst:.2f}% of the period."]
    return lines, True


# start-up

def startup_curve():
    decks = startup_decks()
    names = ["enable", "powerup"]

    def job(name):
        try:
            run(decks[name], "tt", OUT / "startup" / name, extracted=True)
            return True
        except RuntimeError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return False

    ran = dict(zip(names, pool_map(job, names)))
    figures = {}
    for name in names:
        if not ran[name]:
            continue
        bench.FIGURES.clear()
        try:
            getattr(bench, name)(OUT / "startup" / name)
        except MeasurementError as error:
            print(f"{name}: {error}", file=sys.stderr)
            ran[name] = False
            continue
        figures[name] = dict(bench.FIGURES)
    lines = ["### Start-up, tt, 1.8 V, 27 C", "", "| Bench | First settled edge (us) | Running current (uA) |",
             "|---|---|---|"]
    lines.append(f"| EN rises at 300 ns on a settled supply | "
                 f"{number(figures.get('enable', {}).get('first_edge_us'), 3)} | |")
    found = figures.get("powerup", {})
    lines.append(f"| supply ramps over 10 us, EN tied to it | {number(found.get('first_edge_us'), 3)} | "
                 f"{number(found.get('run_ua'), 2)} |")
    lines += ["", "The first settled edge is timed from the EN crossing of VDD/2, and from the supply "
                  "reaching 90%, as the enable and power-up benches time it."]
    if not all(ran.values()):
        return lines, False

    enable = read_wrdata(OUT / "startup" / "enable" / "enable.txt")
    powerup = read_wrdata(OUT / "startup" / "powerup" / "powerup.txt")
    write_csv("startup_enable.csv", ["time_s", "clk_v", "ramp_v", "vth_v", "en_v"],
              [[f"{t:.6e}", f"{clk:.5f}", f"{ramp:.5f}", f"{vth:.5f}", f"{en:.5f}"]
               for t, clk, ramp, vth, en in zip(enable.time, enable["v(clk)"], enable["v(xdut.ramp)"],
                                                enable["v(xdut.vth)"], enable["v(en)"])])
    write_csv("startup_powerup.csv", ["time_s", "clk_v", "vdd_v"],
              [[f"{t:.6e}", f"{clk:.5f}", f"{vdd:.5f}"]
               for t, clk, vdd in zip(powerup.time, powerup["v(clk)"], powerup["v(vdd)"])])

    vdd = CORNERS["tt"]["vdd"]
    enable_at = level_crossing(enable.time, enable["v(en)"], vdd / 2, rising=True)
    supply_at = level_crossing(powerup.time, powerup["v(vdd)"], 0.9 * vdd, rising=True)
    figure, (left, right) = plt.subplots(1, 2, figsize=(5, 3.5))
    keep = (enable.time >= 0.2e-6) & (enable.time <= 1.5e-6)
    time_us = enable.time[keep] * 1e6
    left.plot(time_us, enable["v(en)"][keep], lw=0.8, color="0.6", label="EN")
    left.plot(time_us, enable["v(clk)"][keep], lw=0.8, color="black", label="CLK")
    left.plot(time_us, enable["v(xdut.ramp)"][keep], lw=1, color="C0", label="RAMP")
    left.plot(time_us, enable["v(xdut.vth)"][keep], lw=1, color="C1", label="VTH")
    left.axvline(1e6 * (enable_at + 1e-6 * figures["enable"]["first_edge_us"]), color="C2", lw=0.8, ls=":")
    left.set_title("EN rising", fontsize=9)
    left.set_xlabel("time (us)")
    left.set_ylabel("V")
    left.legend(fontsize=6, loc="upper right", framealpha=0.9)
    keep = (powerup.time >= 6e-6) & (powerup.time <= 11e-6)
    time_us = powerup.time[keep] * 1e6
    right.plot(time_us, powerup["v(vdd)"][keep], lw=1, color="C3", label="VDD")
    right.plot(time_us, powerup["v(clk)"][keep], lw=0.6, color="black", label="CLK")
    right.axvline(1e6 * supply_at, color="C3", lw=0.8, ls=":")
    right.axvline(1e6 * (supply_at + 1e-6 * figures["powerup"]["first_edge_us"]), color="C2", lw=0.8, ls=":")
    right.set_title("Supply ramp over 10 us", fontsize=9)
    right.set_xlabel("time (us)")
    right.legend(fontsize=6, loc="lower right")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    save(figure, "startup.png")
    return lines, True


CURVES = {"supply": supply_curve, "trim": trim_curve, "temperature": temperature_curve,
          "startup": startup_curve}


def main():
    global JOBS, TRIM_FROM
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curves", nargs="+", choices=list(CURVES), default=list(CURVES),
                        help="temperature needs trim")
    parser.add_argument("-j", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    parser.add_argument("--trim-from", type=Path,
                        help="sweep.json of tools/trim_sweep.py at tt, extracted, instead of sweeping again")
    args = parser.parse_args()
    JOBS = args.j
    TRIM_FROM = args.trim_from
    if "temperature" in args.curves and "trim" not in args.curves:
        parser.error("the temperature curve takes its code from the trim sweep")

    started = time.monotonic()
    for folder in ["decks", "supply", "trim", "temperature", "startup"]:
        (OUT / folder).mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)
    (OUT / "cells.spice").write_text(cell_includes(extracted=True))

    sections, passed = [], True
    trim_freqs = None
    for name in CURVES:
        if name not in args.curves:
            continue
        if name == "trim":
            lines, trim_freqs = trim_curve()
            good = all(trim_freqs)
        elif name == "temperature":
            lines, good = temperature_curve(trim_freqs)
        else:
            lines, good = CURVES[name]()
        sections.append("\n".join(lines))
        passed = passed and good

    minutes = (time.monotonic() - started) / 60
    text = "\n\n".join([f"## Datasheet curves, {datetime.date.today().isoformat()}",
                        f"Oscillator runs on the {SOURCE}, at most {JOBS} ngspice runs at once, "
                        f"{minutes:.1f} minutes (generated by tools/datasheet_curves.py)."] + sections) + "\n"
    (OUT / "summary.md").write_text(text)
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
