"""SKY130 model header for the project's own ngspice runs."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path


def combined_dir():
    """The kit's combined model folder, from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set: point it at the folder that holds sky130A")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise SystemExit(f"no SKY130 models under {folder}")
    return folder


CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="nom"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-40, rescap="high"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=105, rescap="low"),
}

RESCAP_FILE = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
               "low": "res_low__cap_low"}


def header(process="tt", temp=27, rescap="nom", vdd=1.8, mismatch=False):
    """The model includes of one corner, the same files the combined library reads."""
    combined = combined_dir()
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{rescap}.spice",
        f"continuous/parameters_cap_{rescap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{RESCAP_FILE[rescap]}.spice",
        f"rescap/{RESCAP_FILE[rescap]}__lin.spice",
    ]
    lines += [f".include {combined / name}" for name in files]
    # the integration method and seed of signoff's own header, as signoff/timebase.toml sets them
    lines += [f".temp {temp}", f".param vdd={vdd}", ".option seed=1 method=gear"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, workdir=None, timeout=600):
    """Run a deck in batch mode on one thread and return its log text."""
    if shutil.which("ngspice") is None:
        raise FileNotFoundError("ngspice is not on PATH")
    own = workdir is None
    workdir = Path(workdir or tempfile.mkdtemp(prefix="tb_"))
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (workdir / "deck.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True,
                          text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0 or "error" in log.lower() and "no error" not in log.lower():
        raise RuntimeError(f"ngspice failed in {workdir}:\n{log[-3000:]}")
    if own:
        shutil.rmtree(workdir, ignore_errors=True)
    return log
