#!/usr/bin/env python3
"""Runs one block deck at one corner, outside signoff, in its own run folder."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from kit import CORNERS, header  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help="tt, ss_cold, ff_hot, or PROCESS:TEMP:VDD[:RES]")
    parser.add_argument("--dir", required=True, help="run folder, one per worker")
    parser.add_argument("--mismatch", action="store_true")
    args = parser.parse_args()

    if args.corner in CORNERS:
        corner = dict(CORNERS[args.corner])
    else:
        fields = args.corner.split(":")
        corner = dict(process=fields[0], temp=float(fields[1]), vdd=float(fields[2]),
                      rescap=fields[3] if len(fields) > 3 else "nom")
    deck_lines = Path(args.deck).read_text().splitlines()
    text = "\n".join([deck_lines[0], header(mismatch=args.mismatch, **corner)] + deck_lines[1:]) + "\n"

    import subprocess
    run_dir = Path(args.dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (run_dir / "run.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "run.log").write_text(proc.stdout + proc.stderr)
    print(proc.stdout + proc.stderr)
    sys.exit(proc.returncode)


if __name__ == "__main__":
    main()
