"""Oscillator runs for the command benches, on signoff's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasurementError, frequency_duty, read_wrdata

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def corner_header(path, temp=None):
    """signoff's model header, with its temperature replaced where asked."""
    text = Path(path).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError(f"{path}: expected one .temp line, found {count}")
    return text


def set_params(text, params, name):
    """Deck text with each named .param value replaced; every name must stand once."""
    for key, value in params.items():
        shown = value if isinstance(value, str) else f"{value:.9g}"
        text, count = re.subn(rf"(?m)^(\.param\s.*\b{key}=)\S+", rf"\g<1>{shown}", text)
        if count != 1:
            raise SimulationError(f"{name}: no single .param {key}=")
    return text


def oscillator_deck(header, netlist, code, supply, stop="5.1u", top=ROOT / "spice" / "timebase.spice"):
    """The harness around the top level; top=None when the netlist holds the timebase itself."""
    return "\n".join([
        f"oscillator at code {code}",
        header,
        f'.include "{netlist}"',
        f'.include "{top}"' if top else "",
        f'.include "{ROOT / "benches" / "harness.inc"}"',
        f".param code={code}",
        f"Vsupply vsrc 0 {supply}",
        f"Ven en_src 0 pwl(0 0 100n 0 105n {supply})",
        f".tran 1n {stop} 0 0.2n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk) v(vdd)",
        "run",
        "wrdata clock.txt v(clk) v(vdd)",
        ".endc",
        ".end",
    ]) + "\n"


def run_deck(deck, folder, osdi=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    if osdi:
        init += f"osdi {osdi}\n"
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or re.search(r"(?mi)^\s*error", proc.stdout + proc.stderr):
        raise SimulationError(f"ngspice failed in {folder}")
    return folder


def frequency(header, netlist, code, supply, folder, osdi=None):
    """Settled frequency at one trim code, in Hz. A model netlist (with its osdi) holds the timebase itself."""
    top = None if osdi else ROOT / "spice" / "timebase.spice"
    run_deck(oscillator_deck(header, netlist, code, supply, top=top), folder, osdi=osdi)
    wave = read_wrdata(Path(folder) / "clock.txt")
    try:
        freq, _ = frequency_duty(wave.time, wave["v(clk)"], supply)
    except MeasurementError as error:
        raise SimulationError(f"code {code}: {error}") from None
    return freq


def corner_inputs():
    """signoff's model header, netlist, supply and run folder for a command bench."""
    env = environment()
    return (corner_header(env["SIGNOFF_HEADER"]), env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]),
            Path(env["SIGNOFF_DIR"]))


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}
