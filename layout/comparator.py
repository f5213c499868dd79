"""Layout of the comparator block: writes build/layout/comparator.gds, or the path given, from the netlist named
with --netlist (spice/comparator.spice by default).

Sizes and nets come from the netlist, so a resized device needs no edit here. The row table places each device
by name, and the build stops if a device of the netlist is missing from it or placed twice.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dev  # noqa: E402
import switches as scheme  # noqa: E402

CELL = "comparator"
PORTS = "VDD VSS PD PDB VBP VBPC VBN VBNC INP INN CMP CMPB".split()
NETLIST = "spice/comparator.spice"

# Fingers where a device is folded; every other device is one finger of its schematic width
FINGERS = {}

# Rows from the bottom up. A row is its device kind, the side of its gate contacts, its strips of shared
# diffusion and the net of its well or substrate, and "sd" where its strips line up on their source/drain edges
# rather than their gate edges. In a strip, ("dummy", L) takes the strip's finger width, ("dummy", L, W) stands
# alone, and "tap" is a contacted tap to the row's well net. Rows in a list stand side by side, and each band
# of rows shares the channel it faces with the band below.
ROWS = [
    # P cascodes, sinks and N cascodes, then the low clamp, the high clamp and the Y units, and Y's other devices
    # next to the spines. The sinks are P P N N N N P P between dummies, on one centroid. The Y units keep their
    # cascodes in their diffusion.
    ("nfet_01v8", "below", [["tap"], ["XMCP1", "XMCP2", "XMCP3"],
                            [("dummy", 2), "XMSP1", "XMSP2", "XMSN1", "XMSN2", "XMSN3", "XMSN4", "XMSP3", "XMSP4",
                             ("dummy", 2)], ["tap"],
                            ["XMFC"], ["XMCN1", "XMCN2", "XMCN3"], ["XMCL"], ["XMCH"],
                            ["XMYC1", "XMY1", "XMY2", "XMYC2", "XMYC3", "XMY3", ("dummy", 2)], ["tap"],
                            ["XMPY"], ["XM3A", "XM3B", "XM3C"], ["XM3K"], ["tap"]], "VSS", "sd"),

    # input pair beside the first-stage mirror and its cascodes, with XM2 over the clamps.
    # The pair is A B B A in its own well, with its sources shared. Its outer diffusions are the drains FP, so
    # its dummies stand apart on S: a dummy sharing FP would add its gate to FP, and signoff drops a dummy only
    # when all its terminals are on one net.
    [("pfet_01v8_lvt", "above", [["tap"], [("dummy", 0.35, 8)], ["XM1A", "XM2A", "XM2B", "XM1B"],
                                 [("dummy", 0.35, 8)]], "S"),
     ("pfet_01v8", "above", [["tap"], ["XMPD"], ["XMLDC"], [("dummy", 0.15, 4)], ["XMLD", "XMLX"],
                             [("dummy", 0.15, 4)], ["XMLXC"], ["XMPX"], ["XM2"]], "VDD", "sd")],

    # tail (T), clamp reference (R) and third-stage load (Z) units in the order T Z Z R | Z T, each with its
    # cascode but the Z units, which share one; beside them the bias replica, the parking switches and the
    # inverters' NMOS
    [("pfet_01v8", "below", [["tap"], [("dummy", 0.5, 16)], ["XMTC1", "XMT1", "XMZ1", "XMZ2", "XMRU", "XMRUC"],
                             ["XMZC", "XMZ3", "XMT2", "XMTC2"], [("dummy", 0.5, 16)], ["XMI1P"], ["XMI2P"],
                             ["tap"]], "VDD"),
     ("nfet_01v8", "below", [["tap"], ["XMI2N"], ["XMI1N"], ["XMPZ"], ["XMPS"], ["XMPC"], ["XMR3"],
                             ["XMRC1", "XMRC2"]], "VSS", "sd")],
]

# Gates that leave on the source/drain side by a met1 run beside their strip, which keeps the net in one
# channel. Each must be the last gate bar of its strip, and the strip after it stands JOG_GAP further off.
JOGS = {"X", "Y", "D", "VREF", "FN"}
JOG_GAP = 200

# MIM capacitors: met3 round capm, and met3 islands clear of the plate
MIM_RULES = {"plate": 200, "capm.3": 140, "capm.2b_a": 1200}

# Between rows side by side: n-wells of two nets keep nwell.2a apart
BAND_GAP = 1400

# Source/drain contacts whose met1 keeps only its two cuts nearest the channel, the li strap carrying the rest.
# This takes the long met1 stubs and their coupling off the high-impedance nodes.
SHORT = {"X", "Y"}

# Order of tracks in a channel and of spines, from the rows outward
TRACK_ORDER = "VSS ZC Z ZM VCL VREF CMP CMPB Y X D FN FP S INP INN DM XM VDD PD PDB VBN VBNC VBP VBPC".split()

# Nets with an empty pitch on each side of their tracks and spines, and neighbours given an empty pitch
WIDE = {"CMP", "CMPB", "X", "Y"}
KEEP_APART = [{"INP", "INN"}, {"FP", "FN"}]

MODEL_PREFIX = "sky130_fd_pr__"

# How far a band may slide sideways to clear the stubs of the band below in a shared channel
SLIDE = 40000
SLIDE_STEP = 10


def read_devices(path, cell=CELL, fingers=FINGERS):
    """MOSFETs of the subcircuit as name: (model, drain, gate, source, W, L, fingers), with their bodies, and
    MIM capacitors as name: (top plate, bottom plate, w, l)."""
    text = Path(path).read_text()
    lines, inside = [], False
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.lower().startswith(".subckt") and line.split()[1] == cell:
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    table, bodies, capacitors = {}, {}, {}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        if "cap_mim" in words[3]:
            size = {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([\d.eE+-]+)", line)}
            capacitors[words[0]] = (words[1], words[2], size["w"], size["l"])
            continue
        name, (drain, gate, source, body), model = words[0], words[1:5], words[5].removeprefix(MODEL_PREFIX)
        size = {key.upper(): float(value) for key, value in re.findall(r"(\w+)=([\d.eE+-]+)", line)}
        table[name] = (model, drain, gate, source, size["W"], size["L"], fingers.get(name, 1))
        bodies[name] = body
    return table, bodies, capacitors


def chain(names, rail, devices):
    """Finger width, gates and source/drain nets of one strip, each device turned to share diffusion with the
    last. A dummy takes the strip's finger width, or its own in a strip of dummies alone."""
    real = [devices[name] for name in names if isinstance(name, str)]
    widths = {w / fingers for _, _, _, _, w, _, fingers in real} or {names[0][2]}
    if len(widths) != 1:
        raise ValueError(f"{names}: the fingers of one strip need one width")
    units = []
    for name in names:
        if isinstance(name, str):
            _, drain, gate, source, _, length, fingers = devices[name]
            units.append((drain, gate, source, length, fingers))
        else:
            units.append((rail, rail, rail, name[1], 1))

    for turn_first in (False, True):
        gates, nets = [], []
        for drain, gate, source, length, fingers in units:
            first, second = (drain, source) if (turn_first if not nets else nets[-1] == drain) else (source, drain)
            ends = [first if k % 2 == 0 else second for k in range(fingers + 1)]
            if nets and nets[-1] != ends[0]:
                break
            nets += ends[1:] if nets else ends
            gates += [(gate, length)] * fingers
        else:
            return widths.pop(), gates, nets
    raise ValueError(f"{names}: neighbours share no source or drain")


def jog(shapes, names):
    """Brings the strip's gate terminals on JOGS nets round its right end to the source/drain side."""
    gate_terms = [t for t in shapes.terminals if t.role == "top"]
    moved = [t for t in gate_terms if t.net in JOGS]
    if not moved:
        return 0
    if len(moved) > 1 or moved[0] is not max(gate_terms, key=lambda t: t.x):
        raise ValueError(f"{names}: a jogged gate must be the strip's last bar")
    term = moved[0]
    top = shapes.bbox(["diff"])[3]
    stubs = max(r[3] for r in shapes.rects if r[0] == "met1" and r[2] < top)
    x = stubs + dev.R["m1.2"] + dev.WIRE // 2
    shapes.add("met1", term.x - dev.WIRE // 2, term.y0, x + dev.WIRE // 2, term.y1)
    shapes.terminals.remove(term)
    shapes.terminals.append(dev.Terminal(term.net, x, term.y0, term.y1, "bottom"))
    return JOG_GAP


def shorten(shapes):
    """Cuts the met1 of source/drain contacts on SHORT nets back to the two mcons nearest their terminal."""
    for term in [t for t in shapes.terminals if t.role == "bottom" and t.net in SHORT]:
        cuts = sorted((r for r in shapes.rects if r[0] == "mcon" and r[1] <= term.x <= r[3]
                       and term.y0 <= r[2] and r[4] <= term.y1), key=lambda r: r[2])
        if len(cuts) <= 2:
            continue
        top = cuts[1][4] + dev.R["m1.5"]
        shapes.rects = [r for r in shapes.rects if r not in cuts[2:]]
        for index, (layer, x0, y0, x1, y1) in enumerate(shapes.rects):
            if layer == "met1" and (x0 + x1) // 2 == term.x and (y0, y1) == (term.y0, term.y1):
                shapes.rects[index] = (layer, x0, y0, x1, top)
        term.y1 = top


def mim(name, top, bottom, width, length, channels):
    """A MIM capacitor over the channel that holds both its nets: the bottom plate reaches down to its net's
    track, and the top plate leaves by met4 for a met3 island on its own net's track."""
    where = [(tracks, terms) for tracks, terms in channels if top in tracks and bottom in tracks]
    if not where:
        raise ValueError(f"{name}: no channel holds both {top} and {bottom}")
    tracks, terms = where[0]
    w, l = dev.nm(width), dev.nm(length)
    island, pad, cut = 500, 300, 200
    # the island keeps capm.2b_a from the plate, counted from capm grown by capm.3
    reach = MIM_RULES["capm.3"] + MIM_RULES["capm.2b_a"] + island // 2 + 100
    tab = w // 2

    def extension(net, x):
        xs = [t.x for t in terms if t.net == net]
        return 0 if min(xs) <= x <= max(xs) else min(abs(x - k) for k in xs)

    xs = [t.x + reach for t in terms if t.net == top] + [t.x - tab for t in terms if t.net == bottom]
    x0 = min(xs, key=lambda x: (extension(top, x - reach) + extension(bottom, x + tab), x))
    y0 = max(tracks[top], tracks[bottom]) + 1000

    out = dev.Shapes()
    out.add("capm", x0, y0, x0 + w, y0 + l)
    out.add("met3", x0 - MIM_RULES["plate"], y0 - MIM_RULES["plate"], x0 + w + MIM_RULES["plate"],
            y0 + l + MIM_RULES["plate"])
    centre = (dev.snap(x0 + w // 2), dev.snap(y0 + l // 2))
    for dx in (-cut, cut):
        for dy in (-cut, cut):
            out.add("via3", centre[0] + dx - cut // 2, centre[1] + dy - cut // 2, centre[0] + dx + cut // 2,
                    centre[1] + dy + cut // 2)
    out.add("met4", centre[0] - 2 * cut, centre[1] - 2 * cut, centre[0] + 2 * cut, centre[1] + 2 * cut)

    # bottom plate down to its track
    bottom_x = x0 + tab
    out.add("met3", bottom_x - pad // 2 - 50, tracks[bottom] - pad // 2 - 50, bottom_x + pad // 2 + 50, y0)

    # top plate over to the island
    top_x = x0 - reach
    out.add("met4", top_x - cut, tracks[top] - cut, top_x + cut, centre[1] + cut)
    out.add("met4", top_x - cut, centre[1] - cut, centre[0], centre[1] + cut)
    out.add("met3", top_x - island // 2, tracks[top] - island // 2, top_x + island // 2, tracks[top] + island // 2)
    out.add("via3", top_x - cut // 2, tracks[top] - cut // 2, top_x + cut // 2, tracks[top] + cut // 2)

    # via2 on each track, with the track carried out to it where needed
    for net, x in ((top, top_x), (bottom, bottom_x)):
        y = tracks[net]
        out.add("via2", x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2)
        # via2.4a wants 85 nm of met2 on two opposite sides, which the pad gives along its track
        out.add("met2", x - pad // 2 - 50, y - pad // 2, x + pad // 2 + 50, y + pad // 2)
        near = min((t.x for t in terms if t.net == net), key=lambda k: abs(k - x))
        out.add("met2", min(x, near), y - dev.WIRE // 2, max(x, near), y + dev.WIRE // 2)
    return out


def band_order(nets, lower, upper):
    """Tracks of a shared channel: nets of the band below first, then those of both bands, then the band
    above's."""
    rank = {net: (0 if net not in upper else 2 if net not in lower else 1) for net in nets}
    return sorted(nets, key=lambda net: (rank[net], TRACK_ORDER.index(net) if net in TRACK_ORDER else 99))


def slots(nets, apart, wide, ordered=False):
    """Track or spine positions in pitches, in TRACK_ORDER, with empty pitches round wide nets and apart pairs."""
    if not ordered:
        nets = sorted(nets, key=lambda net: TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER))
    at, out = 0, {}
    for index, net in enumerate(nets):
        if index and (net in wide or nets[index - 1] in wide or {nets[index - 1], net} in apart):
            at += 1
        out[net] = at
        at += 1
    return out


def channel(y, nets, apart, wide, ordered=False):
    """Track centres upward from y, and the channel's top."""
    if not nets:
        return {}, y + 2 * scheme.CHANNEL_MARGIN
    first = y + scheme.CHANNEL_MARGIN + dev.WIRE // 2
    tracks = {net: first + at * dev.TRACK_PITCH for net, at in slots(nets, apart, wide, ordered).items()}
    return tracks, max(tracks.values()) + dev.WIRE // 2 + scheme.CHANNEL_MARGIN


def clashes(tracks, below, above, shift):
    """Pairs of stubs, one from each side of a shared channel, whose met1 would meet or come too close. Stubs
    of one net meet at their track, so they either line up or keep met1 spacing."""
    reach = dev.WIRE + dev.R["m1.2"]
    height = 2 * dev.VIA_END + dev.R["m1.2"]
    count = 0
    for low in below:
        for high in above:
            apart = abs(high.x + shift - low.x)
            if apart >= reach:
                continue
            if low.net == high.net and apart or low.net != high.net and tracks[high.net] - tracks[low.net] < height:
                count += 1
    return count


def place_row(model, side, strips, devices, well, flush="gate"):
    """Strips side by side with gate contacts on the given side, their gate-side or source/drain-side edges in
    line (flush), and the gate-side edge of the deepest on y = 0. A tap spans the row's depth."""
    drawn, taps, x = [], [], 0
    for names in strips:
        if names == ["tap"]:
            taps.append(x)
            x += dev.TIE + scheme.STRIP_GAP
            continue
        width, gates, nets = chain(names, well, devices)
        shapes = dev.strip(model, width, gates, nets)
        shorten(shapes)
        extra = jog(shapes, names)
        box = shapes.bbox(["diff"])
        drawn.append((x, shapes, box))
        x += box[2] + scheme.STRIP_GAP + extra
    depth = max(box[3] - box[1] for _, _, box in drawn)
    mos = dev.Shapes()
    for at, shapes, box in drawn:
        mos.extend(shapes.moved(dx=at, dy=-box[3] if flush == "gate" else -depth - box[1]))
    # gate contacts at one height share one npc; at several, each keeps its own clear of the others' diffusion
    scheme.merge(mos, [layer for layer in scheme.MERGED if flush == "gate" or layer != "npc"])

    # taps span the row's deepest strip and leave downward, on the source/drain side
    kind = "n" if dev.MODELS[model]["well"] else "p"
    for at in taps:
        tap = dev.tie(kind, at, -depth, at + dev.TIE, 0)
        mos.extend(tap)
        mos.terminals.append(dev.Terminal(well, at + dev.TIE // 2, -depth, 0, "bottom"))
    scheme.merge(mos, ["nwell"])

    # a merged implant stops short of each tap's own
    doping = dev.MODELS[model]["doping"]
    for at in taps:
        pieces = []
        for layer, x0, y0, x1, y1 in [r for r in mos.rects if r[0] == doping]:
            edge0, edge1 = at - dev.R["nsd.5a"], at + dev.TIE + dev.R["nsd.5a"]
            if x0 < edge1 and x1 > edge0:
                pieces += [(layer, x0, y0, edge0, y1)] * (x0 < edge0) + [(layer, edge1, y0, x1, y1)] * (x1 > edge1)
            else:
                pieces.append((layer, x0, y0, x1, y1))
        mos.rects = [r for r in mos.rects if r[0] != doping] + pieces
    return mos.moved(flip=True) if side == "below" else mos


def place_band(entries, devices):
    """Rows side by side, left to right, on one lower edge. Each row's n-well is kept as a box of its well net
    ("well:NET"), and a row without a well as an "open" box round its diffusion, for the checks at the end."""
    band, x = dev.Shapes(), 0
    for model, side, strips, well, *flush in entries:
        row = place_row(model, side, strips, devices, well, *flush)
        box = row.bbox()
        row = row.moved(dx=x - box[0], dy=-row.bbox(["diff"])[1])
        if dev.MODELS[model]["well"]:
            row.rects = [(f"well:{well}" if r[0] == "nwell" else r[0], *r[1:]) for r in row.rects if r[0] != "lvtn"]
        else:
            row.add("open", *row.bbox(["diff", "tap"]))
        band.extend(row)
        x = row.bbox()[2] + BAND_GAP
    return band


def build(path, netlist=NETLIST, cell=CELL, ports=PORTS, rows=ROWS, apart=KEEP_APART, wide=WIDE):
    """Draws the rows with their channels, spines and ring; returns the width and height in um."""
    devices, bodies, capacitors = read_devices(netlist, cell)
    bands = [entry if isinstance(entry, list) else [entry] for entry in rows]
    entries = [entry for band in bands for entry in band]
    placed = [name for entry in entries for names in entry[2] for name in names
              if isinstance(name, str) and name != "tap"]
    missing = sorted(set(devices) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    unknown = sorted(set(placed) - set(devices))
    if missing or twice or unknown:
        raise SystemExit(f"{cell}: row table against {netlist}: missing {missing}, twice {twice}, unknown {unknown}")
    for model, _, strips, well, *_ in entries:
        for names in strips:
            for name in names:
                if isinstance(name, str) and name != "tap" and (devices[name][0] != model or bodies[name] != well):
                    raise SystemExit(f"{cell}: {name} is a {devices[name][0]} on body {bodies[name]}, "
                                     f"drawn as {model} in a row on {well}")
    for band in bands:
        if len({entry[1] for entry in band}) > 1:
            raise SystemExit(f"{cell}: rows side by side need their gates on one side")

    layout = dev.Shapes()
    channels = []
    placed_bands = [place_band(band, devices) for band in bands]

    # bands flush right, next to the spines, which keeps the short bands' wires short
    ends = [band.bbox(["diff", "poly", "li1", "met1"])[2] for band in placed_bands]
    right = max(ends)
    placed_bands = [band.moved(dx=right - end) for band, end in zip(placed_bands, ends)]
    count = {}
    for band in placed_bands:
        for term in band.terminals:
            count[term.net] = count.get(term.net, 0) + 1

    def routed(terminals):
        """A net with one terminal and no port lives in its diffusion and gets no track."""
        return [t for t in terminals if count[t.net] > 1 or t.net in ports]

    def slide(tracks, below, above, band):
        """The sideways move of the band above that clears the band below, widens the block least, and then
        gives the nets of both bands the shortest tracks."""
        shared = {t.net for t in below} & {t.net for t in above}
        x0, x1 = band.bbox(["diff", "tap"])[::2]
        best = None
        for step in range(-SLIDE // SLIDE_STEP, SLIDE // SLIDE_STEP + 1):
            shift = step * SLIDE_STEP
            wider = max(0, x1 + shift - right) + max(0, -(x0 + shift))
            if best is not None and wider > best[0][0] or clashes(tracks, below, above, shift):
                continue
            length = 0
            for net in shared:
                xs = [t.x for t in below if t.net == net] + [t.x + shift for t in above if t.net == net]
                length += max(xs) - min(xs)
            if best is None or (wider, length, abs(shift)) < best[0]:
                best = ((wider, length, abs(shift)), shift)
        if best is None:
            raise ValueError("no sideways move clears the shared channel")
        return best[1]

    # bands and their channels, bottom up, each sharing the channel between it and the band below
    y, waiting = 0, None
    for entries_of_band, band in zip(bands, placed_bands):
        side = entries_of_band[0][1]
        low, high = ("top", "bottom") if side == "below" else ("bottom", "top")
        low_terms = routed([t for t in band.terminals if t.role == low])
        if waiting is None:
            tracks, y = channel(y, scheme.nets_of(low_terms), apart, wide)
        else:
            lower, upper = {t.net for t in waiting}, {t.net for t in low_terms}
            order = band_order(scheme.nets_of(waiting + low_terms), lower, upper)
            tracks, y = channel(y, order, apart, wide, ordered=True)
            band = band.moved(dx=slide(tracks, waiting, low_terms, band))
        band = band.moved(dy=y - band.bbox()[1])
        channels.append((tracks, (waiting or []) + routed([t for t in band.terminals if t.role == low])))
        y = band.bbox()[3]
        waiting = routed([t for t in band.terminals if t.role == high])
        layout.extend(band)
    tracks, y = channel(y, scheme.nets_of(waiting), apart, wide)
    channels.append((tracks, waiting))
    drawn = ["diff", "poly", "li1", "met1", "tap"]
    right = max(right, layout.bbox(drawn)[2])
    left = min(0, layout.bbox(drawn)[0])

    # spines: one met1 column a net that lies in more than one channel, VDD nearest
    seen = {}
    for index, (tracks, _) in enumerate(channels):
        for net in tracks:
            seen.setdefault(net, []).append(index)
    spine_nets = ["VDD"] + [net for net, where in seen.items() if len(where) > 1 and net not in ("VSS", "VDD")]
    # spines run long side by side, so each gets an empty pitch on both sides
    order = {"VDD": 0} | {net: at + 2 for net, at in slots(spine_nets[1:], apart, set(spine_nets)).items()}
    spine_x = {net: right + scheme.SPINE_GAP + dev.WIRE // 2 + at * dev.TRACK_PITCH for net, at in order.items()}
    last = max(spine_x.values())

    # ring box
    ring_x0 = left - scheme.RING_GAP - scheme.RING_WIDTH - dev.WELL_MARGIN
    ring_x1 = last + dev.WIRE // 2 + scheme.RING_GAP + scheme.RING_WIDTH
    ring_y0 = -scheme.RING_GAP - scheme.RING_WIDTH
    ring_y1 = y + scheme.RING_GAP + scheme.RING_WIDTH
    vss_x = ring_x1 - scheme.RING_WIDTH // 2
    spans = {net: [] for net in spine_x}

    # n-wells: rows of one well net that face each other across a channel share one well over their overlap
    wells = {}
    for layer, *box in layout.rects:
        if layer.startswith("well:"):
            wells.setdefault(layer[5:], []).append(tuple(box))
    opens = [tuple(box) for layer, *box in layout.rects if layer == "open"]
    layout.rects = [r for r in layout.rects if not r[0].startswith("well:") and r[0] != "open"]
    for net, boxes in wells.items():
        boxes.sort(key=lambda b: b[1])
        fills = []
        for first, second in zip(boxes, boxes[1:]):
            x0, x1 = max(first[0], second[0]), min(first[2], second[2])
            if x1 > x0 and second[1] > first[3]:
                fills.append((x0, first[3], x1, second[1]))
        boxes += fills
        for box in boxes:
            layout.add("nwell", *box)
        if any(devices[name][0] == "pfet_01v8_lvt" and bodies[name] == net for name in devices):
            margin = dev.R["lvtn.4b"] - dev.WELL_MARGIN
            for box in boxes:
                layout.add("lvtn", box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)

    def gap(a, b):
        return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])

    for net, boxes in wells.items():
        for box in boxes:
            if any(gap(box, other) < dev.R["diff/tap.9"] for other in opens):
                raise ValueError(f"a row without a well lies within {dev.R['diff/tap.9']} nm of the {net} well")
            for other_net, others in wells.items():
                if other_net != net and any(gap(box, other) < dev.R["nwell.2a"] for other in others):
                    raise ValueError(f"the {net} and {other_net} wells lie closer than {dev.R['nwell.2a']} nm")

    for name, (top, bottom, width, length) in capacitors.items():
        layout.extend(mim(name, top, bottom, width, length, channels))

    scheme.finish(layout, channels, spine_x, spans, vss_x, (ring_x0, ring_y0, ring_x1, ring_y1), path, cell,
                  ports)
    return (ring_x1 - ring_x0) / 1000, (ring_y1 - ring_y0) / 1000


if __name__ == "__main__":
    arguments = sys.argv[1:]
    netlist = NETLIST
    if "--netlist" in arguments:
        at = arguments.index("--netlist")
        netlist = arguments[at + 1]
        del arguments[at:at + 2]
    width, height = build(arguments[0] if arguments else f"build/layout/{CELL}.gds", netlist)
    print(f"{CELL}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
