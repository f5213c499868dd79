"""SKY130 layers and rules, a MOSFET drawn as a diffusion strip, and tie strips, for gdstk block scripts.

Geometry is kept in integer nanometres and written in microns. Every coordinate lies on the 5 nm grid.
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

# GDS layers, from the input() lines of the kit's KLayout deck
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "polyres": (66, 13),
}
PIN, LABEL = 16, 5

# Rules in um, named as the kit's KLayout deck names them
RULES = {
    "difftap.1_a": 0.15,
    "difftap.3": 0.27,
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "licon.2": 0.17,
    "licon.3": 0.17,
    "licon.4": 0.09,
    "npc.1": 0.27,
    "npc.2": 0.27,
    "nsdm.1": 0.38,
    "nsdm.2": 0.38,
    "psdm.2": 0.38,
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "lvtn.1a": 0.38,
    "lvtn.2": 0.38,
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    "ct.1_a": 0.17,
    "ct.2": 0.19,
    "791_m1.4": 0.03,
    "m1.5": 0.06,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.6": 0.083,
    "via.1a_a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
}

# Rules that the KLayout deck leaves out and Magic's full deck checks, under Magic's names
RULES |= {
    "poly.4": 0.075,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9+psdm.5a": 0.235,
    "licon.11": 0.055,
    "licon.14": 0.19,
    "diff/tap.2": 0.42,
    "diff/tap.8": 0.18,
    "diff/tap.9": 0.34,
    "diff/tap.10": 0.18,
    "diff/tap.11": 0.13,
    "nsd.5a": 0.125,
    "lvtn.4b": 0.18,
}

# NPC round a poly contact, as Magic grows it when it writes GDS
NPC_ENCLOSURE = 0.10

# res_high_po head and marker sizes, as the kit's Magic generator draws them
RES = {
    "head": 2.08,
    "slot_width": 0.19,
    "slot_length": 2.0,
    "rpm_side": 0.29,
    "rpm_end": 0.20,
    "psdm": 0.11,
    "npc": 0.095,
    "gap": 0.50,
}

GRID = 5


def nm(microns):
    return int(round(microns * 1000))


def snap(value):
    """Down to the 5 nm grid."""
    return value - value % GRID


def up(value):
    return -(-value // GRID) * GRID


R = {name: nm(value) for name, value in RULES.items()}
CONT = R["licon.3"]
CONT_PITCH = CONT + R["licon.2"]
MCON_PITCH = R["ct.1_a"] + R["ct.2"]
VIA = R["via.1a_a"]
WIRE = VIA + 2 * R["via.4a"]
VIA_END = VIA // 2 + R["via.5a"]
TRACK_PITCH = WIRE + 160

# Strip geometry
SD_MIN = CONT + 2 * R["licon.11"]
SD_END = up(R["licon.11"] + CONT + R["licon.5c"] + 5)
GATE_PAD = CONT + 2 * R["licon.8"]
BAR_HEIGHT = CONT + 2 * R["licon.8a"]
# The gate contacts sit 0.25 um off the diffusion, clear of licon.9 + psdm.5a for a PMOS
BAR_GAP = 250 - R["licon.8a"]
# A gate's li pad reaches 30 nm past its poly bar, so bars of two nets keep li.3 between their pads
BAR_TO_BAR = R["li.3"] + 2 * 30
TIE = CONT + 2 * R["licon.5c"]
WELL_MARGIN = 200

MODELS = {
    "nfet_01v8": dict(well=None, doping="nsdm", lvt=False),
    "pfet_01v8": dict(well="nwell", doping="psdm", lvt=False),
    "pfet_01v8_lvt": dict(well="nwell", doping="psdm", lvt=True),
}


@dataclass
class Terminal:
    """A met1 end that a wire leaves from: its net, centre x, the met1 span in y, and the side it leaves by."""
    net: str
    x: int
    y0: int
    y1: int
    role: str


@dataclass
class Shapes:
    """Rectangles by layer name, in nm, with terminals."""
    rects: list = field(default_factory=list)
    terminals: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def extend(self, other):
        self.rects += other.rects
        self.terminals += other.terminals

    def moved(self, dx=0, dy=0, flip=False):
        """A copy mirrored in y about y = 0 if flip, then shifted."""
        sign = -1 if flip else 1
        out = Shapes()
        for layer, x0, y0, x1, y1 in self.rects:
            out.add(layer, x0 + dx, sign * y0 + dy, x1 + dx, sign * y1 + dy)
        for term in self.terminals:
            ys = sorted((sign * term.y0 + dy, sign * term.y1 + dy))
            out.terminals.append(Terminal(term.net, term.x + dx, ys[0], ys[1], term.role))
        return out

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r[0] in layers]
        if not chosen:
            return None
        return (min(r[1] for r in chosen), min(r[2] for r in chosen),
                max(r[3] for r in chosen), max(r[4] for r in chosen))

    def write(self, cell):
        for layer, x0, y0, x1, y1 in self.rects:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))


def row_of(start, stop, size, pitch, inset):
    """Lower edges of as many squares as fit in [start + inset, stop - inset], centred."""
    room = stop - start - 2 * inset
    if room < size:
        raise ValueError(f"no room for a {size} nm cut in {stop - start} nm")
    count = (room - size) // pitch + 1
    first = snap(start + inset + (room - size - (count - 1) * pitch) // 2)
    return [first + k * pitch for k in range(count)]


def strip(model, width, gates, sd_nets):
    """One diffusion strip with its gates, drawn with the gate contacts above and y = 0 at the diffusion's bottom.

    width is the finger width in um, gates a list of (net, length in um), sd_nets the nets between and beside
    them. Neighbouring gates on one net share a contacted poly bar; a gap between bars of two nets is widened
    where the bars need it.
    """
    if len(sd_nets) != len(gates) + 1:
        raise ValueError("a strip has one more source/drain than gates")
    w = nm(width)
    if w < R["diff/tap.2"]:
        raise ValueError(f"finger width {width} um is under the kit's minimum")
    lengths = [nm(length) for _, length in gates]

    runs = []
    for index, (net, _) in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][2] = index
        else:
            runs.append([net, index, index])
    run_of = {index: k for k, (_, first, last) in enumerate(runs) for index in range(first, last + 1)}

    def run_length(k):
        _, first, last = runs[k]
        return sum(lengths[first:last + 1]) + (last - first) * SD_MIN

    widen = [up((GATE_PAD - run_length(k) + 1) // 2) if run_length(k) < GATE_PAD else 0 for k in range(len(runs))]
    gaps = []
    for index in range(len(gates) - 1):
        left, right = run_of[index], run_of[index + 1]
        gaps.append(SD_MIN if left == right else max(SD_MIN, BAR_TO_BAR + widen[left] + widen[right]))

    x, spans = SD_END, []
    for index, length in enumerate(lengths):
        spans.append((x, x + length))
        x += length + (gaps[index] if index < len(gaps) else SD_END)
    total = x

    out = Shapes()
    info = MODELS[model]
    out.add("diff", 0, 0, total, w)
    out.add(info["doping"], -R["nsd.5a"], -R["nsd.5a"], total + R["nsd.5a"], w + R["nsd.5a"])
    if info["well"]:
        out.add("nwell", -WELL_MARGIN, -WELL_MARGIN, total + WELL_MARGIN, w + WELL_MARGIN)
    if info["lvt"]:
        out.add("lvtn", -R["lvtn.4b"], -R["lvtn.4b"], total + R["lvtn.4b"], w + R["lvtn.4b"])

    # gates and their bars
    bar_y0, bar_y1 = w + BAR_GAP, w + BAR_GAP + BAR_HEIGHT
    cut_y0 = bar_y0 + R["licon.8a"]
    for x0, x1 in spans:
        out.add("poly", x0, -R["poly.8"], x1, bar_y0)
    cuts_x = []
    for k, (net, first, last) in enumerate(runs):
        bx0, bx1 = spans[first][0] - widen[k], spans[last][1] + widen[k]
        out.add("poly", bx0, bar_y0, bx1, bar_y1)
        cuts = row_of(bx0, bx1, CONT, CONT_PITCH, R["licon.8"])
        for cx in cuts:
            out.add("licon", cx, cut_y0, cx + CONT, cut_y0 + CONT)
        cuts_x += [cuts[0], cuts[-1] + CONT]
        lx0, lx1 = cuts[0] - R["li.5"], cuts[-1] + CONT + R["li.5"]
        out.add("li1", lx0, cut_y0 - 30, lx1, cut_y0 + CONT + 30)
        vias = row_of(lx0, lx1, CONT, MCON_PITCH, 0)
        for vx in vias:
            out.add("mcon", vx, cut_y0, vx + CONT, cut_y0 + CONT)
        mx0, mx1 = vias[0] - R["m1.5"], vias[-1] + CONT + R["m1.5"]
        centre = snap((bx0 + bx1) // 2)
        mx0, mx1 = min(mx0, centre - WIRE // 2), max(mx1, centre + WIRE // 2)
        out.add("met1", mx0, cut_y0 - R["791_m1.4"], mx1, cut_y0 + CONT + R["791_m1.4"])
        out.terminals.append(Terminal(net, centre, cut_y0 - R["791_m1.4"], cut_y0 + CONT + R["791_m1.4"], "top"))
    out.add("npc", min(cuts_x) - nm(NPC_ENCLOSURE), cut_y0 - nm(NPC_ENCLOSURE),
            max(cuts_x) + nm(NPC_ENCLOSURE), cut_y0 + CONT + nm(NPC_ENCLOSURE))

    # source and drain contacts
    edges = [0] + [edge for span in spans for edge in span] + [total]
    rows_y = row_of(0, w, CONT, CONT_PITCH, R["licon.5c"])
    li_y0, li_y1 = rows_y[0] - R["li.5"], rows_y[-1] + CONT + R["li.5"]
    # a narrow finger's li strip grows toward the source/drain side to 0.4 um, past li.6's least area
    li_y0 = min(li_y0, li_y1 - 400)
    for index, net in enumerate(sd_nets):
        left, right = edges[2 * index], edges[2 * index + 1]
        if index == 0:
            cx = right - R["licon.11"] - CONT
        elif index == len(sd_nets) - 1:
            cx = left + R["licon.11"]
        else:
            cx = snap(left + (right - left - CONT) // 2)
        for cy in rows_y:
            out.add("licon", cx, cy, cx + CONT, cy + CONT)
        out.add("li1", cx, li_y0, cx + CONT, li_y1)
        top = li_y1 - R["m1.5"] - CONT
        cy = top
        while cy >= li_y0:
            out.add("mcon", cx, cy, cx + CONT, cy + CONT)
            cy -= MCON_PITCH
        centre = cx + CONT // 2
        out.add("met1", centre - WIRE // 2, li_y0 - R["m1.5"], centre + WIRE // 2, li_y1)
        out.terminals.append(Terminal(net, centre, li_y0 - R["m1.5"], li_y1, "bottom"))
    return out


def resistor(w, l, segments, first="A", second="B"):
    """res_high_po as horizontal segments stacked upward and joined in series at their heads.

    With an even count both terminals lie at the left: the first on the bottom segment, left by a wire going
    down, and the second on the top segment, left upward.
    """
    if segments % 2:
        raise ValueError("an even number of segments keeps both terminals at the left")
    width, body = nm(w), nm(l) // segments
    if body * segments != nm(l):
        raise ValueError(f"{l} um does not split into {segments} segments on the grid")
    head, pitch = nm(RES["head"]), width + nm(RES["gap"])
    length = body + 2 * head
    slot_w, slot_l, lip = nm(RES["slot_width"]), nm(RES["slot_length"]), R["li.5"]
    half = slot_w // 2 + CONT + R["791_m1.4"]
    out = Shapes()
    heads = []
    for k in range(segments):
        y0 = k * pitch
        centre = y0 + width // 2
        out.add("poly", 0, y0, length, y0 + width)
        out.add("polyres", head, y0, head + body, y0 + width)
        for left in (True, False):
            slot = (head - slot_l, head) if left else (head + body, head + body + slot_l)
            li = (0, head + lip) if left else (head + body - lip, length)
            metal = (li[0] + 30, li[1] - 25) if left else (li[0] + 25, li[1] - 30)
            out.add("licon", slot[0], centre - slot_w // 2, slot[1], centre + slot_w // 2)
            out.add("li1", li[0], y0, li[1], y0 + width)
            for vy in (centre - slot_w // 2 - CONT, centre + slot_w // 2):
                for vx in row_of(*metal, CONT, MCON_PITCH, R["m1.5"]):
                    out.add("mcon", vx, vy, vx + CONT, vy + CONT)
            out.add("met1", metal[0], centre - half, metal[1], centre + half)
            heads.append((k, left, centre, li, metal))

    # series joins, alternating between the two ends
    for k, left, centre, li, metal in heads:
        if k < segments - 1 and (k % 2 == 1) == left:
            out.add("li1", li[0], centre, li[1], centre + pitch)
            out.add("met1", metal[0], centre, metal[1], centre + pitch)
    for k, left, centre, li, metal in heads:
        if left and k in (0, segments - 1):
            x = snap((metal[0] + metal[1]) // 2)
            role, net = ("bottom", first) if k == 0 else ("top", second)
            out.terminals.append(Terminal(net, x, centre - half, centre + half, role))

    box = out.bbox(["poly"])
    out.add("rpm", box[0] - nm(RES["rpm_end"]), box[1] - nm(RES["rpm_side"]),
            box[2] + nm(RES["rpm_end"]), box[3] + nm(RES["rpm_side"]))
    for layer in ("psdm", "npc"):
        grow = nm(RES[layer])
        out.add(layer, box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)
    return out


def mosfet(model, w, l, fingers=1, drain="D", gate="G", source="S"):
    """One device of total width w um as fingers sharing source and drain."""
    gates = [(gate, l)] * fingers
    nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return strip(model, w / fingers, gates, nets)


def tie(kind, x0, y0, x1, y1):
    """A contacted tap rectangle: 'p' to the substrate, 'n' in its own n-well. Cuts run along the long side."""
    out = Shapes()
    out.add("tap", x0, y0, x1, y1)
    doping = "psdm" if kind == "p" else "nsdm"
    out.add(doping, x0 - R["nsd.5a"], y0 - R["nsd.5a"], x1 + R["nsd.5a"], y1 + R["nsd.5a"])
    if kind == "n":
        out.add("nwell", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)
    along_x = (x1 - x0) >= (y1 - y0)
    span = (x0, x1) if along_x else (y0, y1)
    across = snap(((y0 + y1) // 2 if along_x else (x0 + x1) // 2) - CONT // 2)

    def cut(at):
        return (at, across, at + CONT, across + CONT) if along_x else (across, at, across + CONT, at + CONT)

    for at in row_of(*span, CONT, CONT_PITCH, R["licon.7"]):
        out.add("licon", *cut(at))
    for at in row_of(*span, CONT, MCON_PITCH, R["licon.7"] + 30):
        out.add("mcon", *cut(at))
    out.add("li1", x0, y0, x1, y1)
    out.add("met1", x0, y0, x1, y1)
    return out


def strap(x0, y0, x1, y1, pitch=2000):
    """met2 over a met1 strip of the given box, joined to it by a row of vias along its length."""
    out = Shapes()
    out.add("met2", x0, y0, x1, y1)
    along_x = (x1 - x0) >= (y1 - y0)
    span = (x0, x1) if along_x else (y0, y1)
    across = snap(((y0 + y1) // 2 if along_x else (x0 + x1) // 2) - VIA // 2)
    for at in row_of(*span, VIA, max(pitch, VIA + R["via.2"]), R["via.5a"]):
        out.add("via", *((at, across, at + VIA, across + VIA) if along_x else (across, at, across + VIA, at + VIA)))
    return out


def ring(kind, x0, y0, x1, y1, width=TIE + 120):
    """Four tie rectangles round the box, outer edge on the box."""
    out = Shapes()
    out.extend(tie(kind, x0, y0, x1, y0 + width))
    out.extend(tie(kind, x0, y1 - width, x1, y1))
    out.extend(tie(kind, x0, y0 + width, x0 + width, y1 - width))
    out.extend(tie(kind, x1 - width, y0 + width, x1, y1 - width))
    return out


def label(cell, layer, text, x0, y0, x1, y1):
    """A port: pin rectangle and text on one metal."""
    number, _ = LAYERS[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=PIN))
    cell.add(gdstk.Label(text, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=number, texttype=LABEL))


def single(model, w, l, fingers):
    """One device with a tie beside it, for checking the device alone against the deck."""
    device = mosfet(model, w, l, fingers)
    box = device.bbox(["diff"])
    kind = "p" if model.startswith("nfet") else "n"
    gap = 600 if kind == "p" else 0
    tap = tie(kind, box[0], box[1] - gap - TIE - 400, box[2], box[1] - gap - 400)
    out = Shapes()
    out.extend(device)
    out.extend(tap)
    if kind == "n":
        well = out.bbox(["nwell"])
        out.rects = [r for r in out.rects if r[0] != "nwell"]
        out.add("nwell", *well)
    return out


def main(folder):
    """Writes one GDS a device kind: check_nfet_01v8.gds and so on."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawn = {model: single(model, 4, 0.5, 2) for model in ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")}
    drawn["res_high_po"] = resistor(0.69, 20, 2)
    box = drawn["res_high_po"].bbox()
    drawn["res_high_po"].extend(tie("p", box[0], box[1] - 1000 - TIE, box[2], box[1] - 1000))
    for name, shapes in drawn.items():
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        shapes.write(lib.new_cell(f"check_{name}"))
        lib.write_gds(folder / f"check_{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
