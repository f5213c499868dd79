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
PORTS = "VDD VSS PD PDB VBP VBPC VBN INP INN CMP CMPB".split()
NETLIST = "spice/comparator.spice"

# Fingers where a device is folded; every other device is one finger of its schematic width
FINGERS = {}

# Rows from the bottom up, with tie strips between them. A row is its device kind, the side of its gate
# contacts, its strips of shared diffusion and the net of its well or substrate, and "sd" where its strips
# line up on their source/drain edges rather than their gate edges. In a strip, ("dummy", L) takes the
# strip's finger width, ("dummy", L, W) stands alone, and "tap" is a contacted tap to the row's well net.
ROWS = [
    # input pair, a cross-coupled quad in its own well: 2B 1B over 1A 2A.
    # The quad's outer diffusions are the drains X and D2, so its dummies stand apart on S: a dummy sharing
    # X would add its gate to X, and signoff drops a dummy only when all its terminals are on one net.
    ("pfet_01v8_lvt", "above", [[("dummy", 0.35, 8)], ["XM1A", "XM2A"], [("dummy", 0.35, 8)], ["tap"]], "S"),
    ("pfet_01v8_lvt", "below", [[("dummy", 0.35, 8)], ["XM2B", "XM1B"], [("dummy", 0.35, 8)], ["tap"]], "S"),
    ("tie", "p"),

    # NMOS mirror beside XM6, then the clamps, the parking switches and the first inverter's NMOS.
    # XM3 and XM4 are one finger each, so the mirror is A B between dummies until it has two units a side.
    ("nfet_01v8", "below", [[("dummy", 0.5, 4)], ["XM3", "XM4"], [("dummy", 0.5, 4)], ["XM6"], ["XM6C"],
                            ["XMCN"], ["XMPX"], ["XMPY"], ["XMPS"], ["XMI1N"], ["XMI2N"]], "VSS", "sd"),
    ("tie", "p"),
    ("tie", "n"),

    # tail (T) and load (L) units with their cascodes in one diffusion, T L L T T L L L L T T L, then the
    # inverter and clamp PMOS. Neighbouring units share VDD or their cascodes' output, so no S diffusion faces
    # a Y one. Five and seven units can't share one centroid in a row, as both counts are odd; in this order
    # their centroids lie half a unit apart.
    ("pfet_01v8", "above", [[("dummy", 2, 16)],
                            ["XMTC1", "XMT1", "XML1", "XMLC1", "XMLC2", "XML2", "XMT2", "XMTC2",
                             "XMTC3", "XMT3", "XML3", "XMLC3", "XMLC4", "XML4", "XML5", "XMLC5",
                             "XMLC6", "XML6", "XMT4", "XMTC4", "XMTC5", "XMT5", "XML7", "XMLC7"],
                            [("dummy", 2, 16)],
                            ["XMI1P"], ["XMI2P"], ["XMCP"]], "VDD"),
    ("tie", "n"),
]

# Order of tracks in a channel and of spines, from the rows outward: the first stage's nets at one end, the
# outputs at the other, with the rails and bias lines between them
TRACK_ORDER = "X D2 INP INN S YC VSS VDD PD PDB VBN VBP VBPC Y CMPB CMP".split()

# Nets with an empty pitch on each side of their tracks and spines, and neighbours given an empty pitch
WIDE = {"CMP", "CMPB"}
KEEP_APART = [{"INP", "INN"}, {"X", "D2"}]

MODEL_PREFIX = "sky130_fd_pr__"


def read_devices(path, cell=CELL, fingers=FINGERS):
    """MOSFETs of the subcircuit as name: (model, drain, gate, source, W, L, fingers), with their bodies."""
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
    table, bodies = {}, {}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        name, (drain, gate, source, body), model = words[0], words[1:5], words[5].removeprefix(MODEL_PREFIX)
        size = {key.upper(): float(value) for key, value in re.findall(r"(\w+)=([\d.eE+-]+)", line)}
        table[name] = (model, drain, gate, source, size["W"], size["L"], fingers.get(name, 1))
        bodies[name] = body
    return table, bodies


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


def slots(nets, apart, wide):
    """Track or spine positions in pitches, in TRACK_ORDER, with empty pitches round wide nets and apart pairs."""
    nets = sorted(nets, key=lambda net: TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER))
    at, out = 0, {}
    for index, net in enumerate(nets):
        if index and (net in wide or nets[index - 1] in wide or {nets[index - 1], net} in apart):
            at += 1
        out[net] = at
        at += 1
    return out


def channel(y, nets, apart, wide):
    """Track centres upward from y, and the channel's top."""
    if not nets:
        return {}, y + 2 * scheme.CHANNEL_MARGIN
    first = y + scheme.CHANNEL_MARGIN + dev.WIRE // 2
    tracks = {net: first + at * dev.TRACK_PITCH for net, at in slots(nets, apart, wide).items()}
    return tracks, max(tracks.values()) + dev.WIRE // 2 + scheme.CHANNEL_MARGIN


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
        box = shapes.bbox(["diff"])
        drawn.append((x, shapes, box))
        x += box[2] + scheme.STRIP_GAP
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
    return mos.moved(flip=True) if side == "below" else mos


def build(path, netlist=NETLIST, cell=CELL, ports=PORTS, rows=ROWS, apart=KEEP_APART, wide=WIDE):
    """Draws the rows with their channels, spines, ties and ring; returns the width and height in um."""
    devices, bodies = read_devices(netlist, cell)
    placed = [name for entry in rows if entry[0] != "tie" for names in entry[2] for name in names
              if isinstance(name, str) and name != "tap"]
    missing = sorted(set(devices) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    unknown = sorted(set(placed) - set(devices))
    if missing or twice or unknown:
        raise SystemExit(f"{cell}: row table against {netlist}: missing {missing}, twice {twice}, unknown {unknown}")
    for model, _, strips, well, *_ in (entry for entry in rows if entry[0] != "tie"):
        for names in strips:
            for name in names:
                if isinstance(name, str) and name != "tap" and (devices[name][0] != model or bodies[name] != well):
                    raise SystemExit(f"{cell}: {name} is a {devices[name][0]} on body {bodies[name]}, "
                                     f"drawn as {model} in a row on {well}")

    layout = dev.Shapes()
    channels, ties, outside, wells = [], [], [], {}
    table = [entry for entry in rows if entry[0] != "tie"]
    placed_rows = {id(entry): place_row(*entry[:3], devices, *entry[3:]) for entry in table}

    # rows flush right, next to the spines, which keeps the short rows' wires short
    ends = {key: row.bbox(["diff", "poly", "li1", "met1"])[2] for key, row in placed_rows.items()}
    right = max(ends.values())
    placed_rows = {key: row.moved(dx=right - ends[key]) for key, row in placed_rows.items()}
    count = {}
    for row in placed_rows.values():
        for term in row.terminals:
            count[term.net] = count.get(term.net, 0) + 1

    def routed(terminals):
        """A net with one terminal and no port lives in its diffusion and gets no track."""
        return [t for t in terminals if count[t.net] > 1 or t.net in ports]

    # rows, their channels and ties, bottom up; the ring ties the first row's low side
    y = 0
    for entry in rows:
        if entry[0] == "tie":
            y += scheme.TIE_GAP
            ties.append((entry[1], y, y + dev.TIE))
            y += dev.TIE + scheme.TIE_GAP
            continue
        model, side, _, well, *_ = entry
        row = placed_rows[id(entry)]
        low, high = ("top", "bottom") if side == "below" else ("bottom", "top")
        box = row.bbox()
        low_terms = routed([t for t in row.terminals if t.role == low])
        tracks, y = channel(y, scheme.nets_of(low_terms), apart, wide)
        row = row.moved(dy=y - box[1])
        channels.append((tracks, routed([t for t in row.terminals if t.role == low])))
        y = row.bbox()[3]
        if not dev.MODELS[model]["well"]:
            outside.append((row.bbox()[1], y))
        high_terms = routed([t for t in row.terminals if t.role == high])
        tracks, y = channel(y, scheme.nets_of(high_terms), apart, wide)
        channels.append((tracks, high_terms))
        if dev.MODELS[model]["well"]:
            wells.setdefault(well, []).append(row.bbox(["nwell"]))
        row.rects = [r for r in row.rects if r[0] not in ("nwell", "lvtn")]
        layout.extend(row)

    # spines: one met1 column a net that lies in more than one channel, VDD nearest so the n-ties reach it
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
    top = y
    ring_x0 = -scheme.RING_GAP - scheme.RING_WIDTH - dev.WELL_MARGIN
    ring_x1 = last + dev.WIRE // 2 + scheme.RING_GAP + scheme.RING_WIDTH
    ring_y0 = -scheme.RING_GAP - scheme.RING_WIDTH
    ring_y1 = top + scheme.RING_GAP + scheme.RING_WIDTH
    vss_x = ring_x1 - scheme.RING_WIDTH // 2

    # ties: p to the ring on the left, n out to the VDD spine
    spans = {net: [] for net in spine_x}
    for kind, y0, y1 in ties:
        if kind == "p":
            layout.extend(dev.tie("p", ring_x0 + scheme.RING_WIDTH, y0, right, y1))
        else:
            tie = dev.tie("n", 0, y0, spine_x["VDD"] + dev.WIRE // 2, y1)
            wells.setdefault("VDD", []).append(tie.bbox(["nwell"]))
            tie.rects = [r for r in tie.rects if r[0] != "nwell"]
            layout.extend(tie)
            spans["VDD"].append((y0 + y1) // 2)

    # one n-well for each well net, the pair's under lvtn; rows without a well stay clear of them
    boxes = {}
    for net, parts in wells.items():
        box = (min(b[0] for b in parts), min(b[1] for b in parts), max(b[2] for b in parts), max(b[3] for b in parts))
        boxes[net] = box
        layout.add("nwell", *box)
        for y0, y1 in outside:
            if y0 < box[3] + dev.R["diff/tap.9"] and y1 > box[1] - dev.R["diff/tap.9"]:
                raise ValueError(f"a row without a well lies inside the {net} well")
    for net, box in boxes.items():
        for other, second in boxes.items():
            gap = max(second[1] - box[3], box[1] - second[3], second[0] - box[2], box[0] - second[2])
            if net < other and gap < dev.R["nwell.2a"]:
                raise ValueError(f"the {net} and {other} wells are {gap} nm apart")
        if any(devices[name][0] == "pfet_01v8_lvt" and bodies[name] == net for name in devices):
            margin = dev.R["lvtn.4b"]
            layout.add("lvtn", box[0] + dev.WELL_MARGIN - margin, box[1] + dev.WELL_MARGIN - margin,
                       box[2] - dev.WELL_MARGIN + margin, box[3] - dev.WELL_MARGIN + margin)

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
