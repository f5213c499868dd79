#!/usr/bin/env python3
"""Runs one block deck at one corner, outside signoff, in its own run folder."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from kit import CORNERS, header  # noqa: E402


def corner_fields(name):
    """A named corner, or PROCESS:TEMP:VDD[:RES]."""
    if name in CORNERS:
        return dict(CORNERS[name])
    fields = name.split(":")
    return dict(process=fields[0], temp=float(fields[1]), vdd=float(fields[2]),
                rescap=fields[3] if len(fields) > 3 else "nom")


CELLS = ["bias", "divider", "comparator", "switches", "enable"]
DRAWN = ["comparator", "switches"]


def extracted_netlist(cell):
    """A drawn block's netlist from signoff extract; a missing one stops the run."""
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise SystemExit(f"no extracted netlist {path}: run make extract first")
    return path


def cell_includes(extracted=False):
    """The blocks for a deck that instantiates them by name, as signoff would supply them."""
    lines = []
    for cell in CELLS:
        path = extracted_netlist(cell) if extracted and cell in DRAWN else ROOT / "spice" / f"{cell}.spice"
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def run(deck, corner, run_dir, params=None, mismatch=False, cells=False, extracted=False):
    """Run a deck file with the corner's models; params replace .param values. Returns the log.

    cells adds the blocks for a signoff deck that does not include them itself.
    """
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:])
    for name, value in (params or {}).items():
        body, count = re.subn(rf"(?m)^(\.param\s.*\b{name}=)\S+", rf"\g<1>{value}", body)
        if count != 1:
            raise ValueError(f"{deck}: no single .param {name}=")
    blocks = cell_includes(extracted) if cells or extracted else ""
    text = "\n".join([lines[0], header(mismatch=mismatch, **corner_fields(corner)), blocks, body]) + "\n"
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (run_dir / "run.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / "run.log").write_text(log)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice failed in {run_dir}")
    return log


def measures(log):
    """The 'name = value' lines of a log."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log):
        found[name.lower()] = float(value)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help="tt, ss_cold, ff_hot, or PROCESS:TEMP:VDD[:RES]")
    parser.add_argument("--dir", required=True, help="run folder, one per worker")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--cells", action="store_true", help="include the blocks, for a signoff deck")
    parser.add_argument("--extracted", action="store_true",
                        help="include the blocks, drawn ones from build/extracted")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.param)
    try:
        print(run(args.deck, args.corner, args.dir, params, args.mismatch, args.cells, args.extracted))
    except RuntimeError as error:
        print(Path(args.dir, "run.log").read_text())
        print(error, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
