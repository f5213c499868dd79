"""Layout of the comparator block: writes build/layout/comparator.gds once its tables are filled in.

The tables follow layout/switches.py and its row scheme draws them. The comparator's netlist is being
redesigned, so the tables stay empty until it settles.

Still to add to the scheme before the comparator can be drawn:
- the input pair as a cross-coupled quad of pfet_01v8_lvt in an n-well of its own, tied to the common
  source and at least 1.27 um (nwell.2a) from the other wells; the scheme now puts every PMOS row in one well
- cap_mim_m3_1 on met3 with its top plate (c0) on met4, if the revised netlist keeps its MIM capacitors
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import switches as scheme  # noqa: E402

CELL = "comparator"
PORTS = "VDD VSS PD PDB VBP VBPC VBN INP INN CMP CMPB".split()

# MOSFETs: model, drain, gate, source, W and L in um, fingers
DEVICES = {
    # PMOS tail and load units, one common-centroid array with dummies at its ends

    # input pair, a cross-coupled quad in its own well

    # NMOS mirror, interdigitated

    # second stage and output
}

# res_high_po: first and second terminal, w and l in um, segments (even)
RESISTORS = {}

# Rows from the bottom up: device kind, side of the gate contacts, and strips of shared diffusion
ROWS = []

# Neighbouring tracks and spines that get an empty pitch between them
KEEP_APART = [{"CMP", "CMPB"}, {"INP", "INN"}, {"INP", "CMP"}, {"INN", "CMP"}, {"INP", "CMPB"}, {"INN", "CMPB"}]


def build(path):
    if not ROWS:
        raise SystemExit(f"{CELL}: the device table is empty until the revised netlist settles; nothing drawn")
    return scheme.build(path, CELL, PORTS, DEVICES, RESISTORS, ROWS, KEEP_APART)


if __name__ == "__main__":
    width, height = build(sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{CELL}.gds")
    print(f"{CELL}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
