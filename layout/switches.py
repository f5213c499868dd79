"""Layout of the switches block: writes build/layout/switches.gds."""

import itertools
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

CELL = "switches"
PORTS = "VDD VSS PD PDB VBN VBNC VBP VBPC CMP CMPB RAMP VTH PRE".split()

# MOSFETs: model, drain, gate, source, W and L in um, fingers
DEVICES = {
    # feed
    # One finger, as the schematic simulates it: the models are binned by finger width, and four W=2 fingers
    # carried 17% less current than one W=8 device.
    "XMFU": ("nfet_01v8", "xf", "VBN", "VSS", 8, 2, 1),
    "XMFC": ("nfet_01v8", "gp", "VBNC", "xf", 8, 0.5, 4),

    # PMOS mirror
    "XMPDA": ("pfet_01v8", "gp", "gp", "VDD", 14, 17, 1),
    "XMPDB": ("pfet_01v8", "gp", "gp", "VDD", 14, 17, 1),
    "XMPCA": ("pfet_01v8", "yc", "gp", "VDD", 14, 17, 1),
    "XMPCB": ("pfet_01v8", "yc", "gp", "VDD", 14, 17, 1),
    "XMPRA": ("pfet_01v8", "yr", "gp", "VDD", 14, 17, 1),
    "XMPRB": ("pfet_01v8", "yr", "gp", "VDD", 14, 17, 1),

    # NMOS reference
    "XMNRC": ("nfet_01v8", "gu", "gc", "sr", 8, 0.5, 4),
    "XMNRS": ("nfet_01v8", "sr", "VDD", "xr", 1, 0.15, 1),

    # NMOS mirror
    "XMNRA": ("nfet_01v8", "xr", "gu", "VSS", 10.5, 14, 1),
    "XMNRB": ("nfet_01v8", "xr", "gu", "VSS", 10.5, 14, 1),
    "XMNDA": ("nfet_01v8", "xd", "gu", "VSS", 10.5, 14, 1),
    "XMNDB": ("nfet_01v8", "xd", "gu", "VSS", 10.5, 14, 1),
    "XMNHA": ("nfet_01v8", "xh", "gu", "VSS", 10.5, 14, 1),
    "XMNHB": ("nfet_01v8", "xh", "gu", "VSS", 10.5, 14, 1),

    # charge steering
    "XMPS": ("pfet_01v8", "RAMP", "CMP", "yc", 2, 0.15, 1),
    "XMPD": ("pfet_01v8", "VSS", "CMPB", "yc", 2, 0.15, 1),
    "XMPRS": ("pfet_01v8", "gc", "VSS", "yr", 2, 0.15, 1),

    # discharge steering
    "XMDS": ("nfet_01v8", "sdd", "CMP", "xd", 1, 0.15, 1),
    "XMNDC": ("nfet_01v8", "RAMP", "gc", "sdd", 8, 0.5, 4),
    "XMDD": ("nfet_01v8", "sdx", "CMPB", "xd", 1, 0.15, 1),
    "XMDDC": ("nfet_01v8", "VDD", "gc", "sdx", 8, 0.5, 4),

    # hysteresis steering
    "XMHS": ("nfet_01v8", "sh", "CMP", "xh", 1, 0.15, 1),
    "XMHC": ("nfet_01v8", "VTH", "gc", "sh", 8, 0.5, 4),
    "XMHD": ("nfet_01v8", "sd", "CMPB", "xh", 1, 0.15, 1),
    "XMHDC": ("nfet_01v8", "VDD", "gc", "sd", 8, 0.5, 4),

    # mirror line decoupling
    **{f"XCP{k}": ("pfet_01v8", "VDD", "gp", "VDD", 10, 10, 1) for k in range(1, 3)},
    **{f"XCC{k}": ("nfet_01v8", "VSS", "gc", "VSS", 10, 10, 1) for k in range(1, 8)},

    # line precharge
    # XQFU stands for XQFU1 to XQFU16, drawn as one device of sixteen fingers, each of XMFU's width and model
    # bin. The other replicas fold into fingers in the model bin of their whole width.
    "XQIN": ("nfet_01v8", "preb", "PRE", "VSS", 0.42, 0.15, 1),
    "XQIP": ("pfet_01v8", "preb", "PRE", "VDD", 0.84, 0.15, 1),
    "XQPD": ("pfet_01v8", "gpr", "gpr", "VDD", 52.7, 2, 5),
    "XQFS": ("nfet_01v8", "gpr", "PRE", "qf", 8, 0.15, 1),
    "XQFU": ("nfet_01v8", "qf", "VBN", "VSS", 128, 2, 16),
    "XQPC": ("pfet_01v8", "gcr", "gpr", "VDD", 52.7, 2, 5),
    "XQND": ("nfet_01v8", "gur", "gur", "VSS", 66, 2, 6),
    "XQTPN": ("nfet_01v8", "gp", "PRE", "gpr", 4, 0.15, 1),
    "XQTPP": ("pfet_01v8", "gp", "preb", "gpr", 4, 0.15, 1),
    "XQTUN": ("nfet_01v8", "gu", "PRE", "gur", 4, 0.15, 1),
    "XQTUP": ("pfet_01v8", "gu", "preb", "gur", 4, 0.15, 1),
    "XQTCN": ("nfet_01v8", "gc", "PRE", "gcr", 4, 0.15, 1),
    "XQTCP": ("pfet_01v8", "gc", "preb", "gcr", 4, 0.15, 1),

    # power-down
    "XMRS": ("nfet_01v8", "RAMP", "PD", "VSS", 0.5, 1, 1),
    "XMPG": ("pfet_01v8", "gp", "PDB", "VDD", 0.42, 0.5, 1),
    "XMNG": ("nfet_01v8", "gc", "PD", "VSS", 0.42, 0.5, 1),
    "XMNU": ("nfet_01v8", "gu", "PD", "VSS", 0.42, 0.5, 1),
}

# res_high_po: first and second terminal, w and l in um, segments (even)
RESISTORS = {
    "XRNC": ("gu", "gc", 0.69, 87, 4),
    "XQR": ("gur", "gcr", 1.41, 9.1, 2),
}

# Rows from the bottom up: device kind, side of the gate contacts, strips of shared diffusion, and "sd" where
# the strips line up on their source/drain edges, so that a short device beside tall ones still leaves its
# source and drain by short stubs. A dummy ("dummy", L) takes the strip's finger width and ties gate, source
# and drain to the row's rail.
# The mirrors are two-row common centroids: N R D H over H D R, P D C R over R C D. Each mirror row starts with
# the gate capacitors of its line, away from the tracks that run out to the spines.
# The steering row has the cascodes first, then XMRS, whose VSS track lies between their tracks and the unit
# drains', then the switches and the reference leg. The feed sits with its sixteen copies in the N precharge
# row, which keeps VBN and gp out of the steering rows, and the seventh gc capacitor goes there too.
# Every row ends beside the VDD spine, so no N row ends on gu.
ROWS = [
    ("nfet_01v8", "below", [["XCC1", "XCC2", "XCC3"], [("dummy", 2), "XMNRA"], ["XMNDA"], ["XMNHA", ("dummy", 2)]]),
    ("nfet_01v8", "above", [["XCC4", "XCC5", "XCC6"], [("dummy", 2), "XMNHB"], ["XMNDB"], ["XMNRB", ("dummy", 2)]]),
    ("nfet_01v8", "above", [["XMDDC"], ["XMHDC"], ["XMNDC"], ["XMHC"], ["XMRS"], ["XMDS", "XMDD"], ["XMHD", "XMHS"],
                            ["XMNRS"], ["XMNRC"], ["XRNC"], ["XMNU", "XMNG"]], "sd"),
    ("pfet_01v8", "below", [["XCP1"], [("dummy", 2), "XMPDA"], ["XMPCA"], ["XMPRA", ("dummy", 2)], ["XMPS"],
                            ["XMPD"]], "sd"),
    ("pfet_01v8", "above", [["XCP2"], [("dummy", 2), "XMPRB"], ["XMPCB"], ["XMPDB", ("dummy", 2)], ["XMPRS"],
                            ["XMPG"]], "sd"),
    ("pfet_01v8", "below", [["XQPD", "XQPC"], ["XQTCP"], ["XQTUP"], ["XQTPP"], ["XQIP"]], "sd"),
    ("nfet_01v8", "above", [["XQFS", "XQFU"], ["XMFU"], ["XQND"], ["XQR"], ["XQTUN"], ["XQTCN"], ["XCC7"], ["XMFC"],
                            ["XQTPN"], ["XQIN"]], "sd"),
]

# Nets with an empty pitch on each side of their tracks and spines, and pairs sent to opposite ends of a channel
WIDE = {"CMP", "CMPB"}
KEEP_APART = [{"CMP", "CMPB"}]

# Nets whose tracks lie next to their rows, the first nearest. The unit drains then have short stubs and
# only VSS and the N lines beside them, and the stubs of CMP and CMPB cross gc's track rather than run along it.
NEAR = ["xh", "xd", "xr", "gc"]

# Spines from the rows outward: the P side's lines, over the n-well, then VSS from ring to ring, which screens
# the unit drains and the N lines from them. The precharge replicas' lines stand between gc and the ring.
SPINE_ORDER = "VDD gp gpr PRE preb yc yr RAMP CMP CMPB VSS xr xd xh gu gc gur gcr".split()

RAIL = {"nfet_01v8": "VSS", "pfet_01v8": "VDD", "pfet_01v8_lvt": "VDD"}
MERGED = ("nsdm", "psdm", "nwell", "lvtn", "npc")
STRIP_GAP = 400
# A res_high_po keeps 0.525 um from N+ diffusion in Magic's rules
RES_GAP = 1000
CHANNEL_MARGIN = 300
SPINE_GAP = 500
RING_GAP = 600
RING_WIDTH = dev.TIE + 120
MIN_TRACK = 1000
TIE_GAP = 300


def chain(names, rail, devices):
    """Finger width, gates and source/drain nets of one strip, each device turned to share diffusion with the last."""
    real = [devices[name] for name in names if isinstance(name, str)]
    widths = {w / fingers for _, _, _, _, w, _, fingers in real}
    if len(widths) != 1:
        raise ValueError(f"{names}: the fingers of one strip need one width")
    units = []
    for name in names:
        if isinstance(name, str):
            _, drain, gate, source, _, length, fingers = devices[name]
            units.append((drain, gate, source, length, fingers))
        else:
            units.append((rail, rail, rail, name[1], 1))

    for turns in itertools.product((False, True), repeat=len(units)):
        gates, nets = [], []
        for (drain, gate, source, length, fingers), turned in zip(units, turns):
            first, second = (drain, source) if turned else (source, drain)
            ends = [first if k % 2 == 0 else second for k in range(fingers + 1)]
            if nets and nets[-1] != ends[0]:
                break
            nets += ends[1:] if nets else ends
            gates += [(gate, length)] * fingers
        else:
            return widths.pop(), gates, nets
    raise ValueError(f"{names}: neighbours share no source or drain")


def merge(shapes, layers):
    """Each named layer becomes the one rectangle round its shapes."""
    for layer in layers:
        box = shapes.bbox([layer])
        if box:
            shapes.rects = [r for r in shapes.rects if r[0] != layer]
            shapes.add(layer, *box)


def place_row(model, side, strips, devices, resistors, flush="gate"):
    """Strips side by side with gate contacts on the given side, their gate-side edges on y = 0, or with flush
    "sd" their source/drain-side edges in line with the deepest strip's."""
    drawn, x = [], 0
    for names in strips:
        if names[0] in resistors:
            first, second, w, l, segments = resistors[names[0]]
            shapes = dev.resistor(w, l, segments, first, second)
            box = shapes.bbox(["poly"])
            x += RES_GAP - STRIP_GAP if x else 0
            drawn.append((x - box[0], shapes, box, False))
            x += box[2] - box[0] + RES_GAP
            continue
        width, gates, nets = chain(names, RAIL[model], devices)
        shapes = dev.strip(model, width, gates, nets)
        box = shapes.bbox(["diff"])
        drawn.append((x, shapes, box, True))
        x += box[2] + STRIP_GAP
    depth = max(box[3] - box[1] for _, _, box, _ in drawn)
    mos, other = dev.Shapes(), dev.Shapes()
    for at, shapes, box, is_mos in drawn:
        (mos if is_mos else other).extend(shapes.moved(dx=at, dy=-box[3] if flush == "gate" else -depth - box[1]))
    # gate contacts at several heights keep an npc each, clear of the other strips' diffusion
    merge(mos, [layer for layer in MERGED if flush == "gate" or layer != "npc"])
    mos.extend(other)
    return mos.moved(flip=True) if side == "below" else mos


def slots(nets, apart, wide=frozenset(), near=(), top=True):
    """Track or spine positions in pitches. Nets kept apart go to opposite ends, and wide nets get empty pitches.
    Nets in near go to the top end, or the bottom one, the first of them outermost."""
    ends = [net for net in near if net in nets]
    nets = [net for net in nets if net not in ends]
    for pair in apart:
        if pair <= set(nets) and len(nets) > 2:
            first, second = sorted(pair, key=nets.index)
            nets.remove(second)
            if nets.index(first) < len(nets) / 2:
                nets.append(second)
            else:
                nets.insert(0, second)
    nets = nets + ends[::-1] if top else ends + nets
    at, out = 0, {}
    for index, net in enumerate(nets):
        if index and (net in wide or nets[index - 1] in wide or {nets[index - 1], net} in apart):
            at += 1
        out[net] = at
        at += 1
    return out


def channel(y, nets, apart, wide, near=(), top=True):
    """Track centres upward from y, and the channel's top."""
    if not nets:
        return {}, y + 2 * CHANNEL_MARGIN
    first = y + CHANNEL_MARGIN + dev.WIRE // 2
    tracks = {net: first + at * dev.TRACK_PITCH for net, at in slots(nets, apart, wide, near, top).items()}
    return tracks, max(tracks.values()) + dev.WIRE // 2 + CHANNEL_MARGIN


def nets_of(terminals):
    return list(dict.fromkeys(t.net for t in sorted(terminals, key=lambda t: t.x)))


def finish(layout, channels, spine_x, spans, vss_x, ring, path, cell, ports):
    """Tracks with their stubs and vias, the spines, the tie ring and the port labels, then the GDS."""
    pins = {}
    for tracks, terminals in channels:
        for net, ty in tracks.items():
            xs = [t.x for t in terminals if t.net == net] or [dev.VIA_END]
            for t in terminals:
                if t.net != net:
                    continue
                layout.add("met1", t.x - dev.WIRE // 2, min(ty - dev.VIA_END, t.y0),
                           t.x + dev.WIRE // 2, max(ty + dev.VIA_END, t.y1))
                layout.add("via", t.x - dev.VIA // 2, ty - dev.VIA // 2, t.x + dev.VIA // 2, ty + dev.VIA // 2)
            ends = [x for x in (spine_x.get(net), vss_x if net == "VSS" else None) if x is not None]
            for x in ends:
                layout.add("via", x - dev.VIA // 2, ty - dev.VIA // 2, x + dev.VIA // 2, ty + dev.VIA // 2)
            if net in spans:
                spans[net].append(ty)
            x0, x1 = min(xs + ends) - dev.VIA_END, max(xs + ends) + dev.VIA_END
            x1 = max(x1, x0 + MIN_TRACK)
            track = (x0, ty - dev.WIRE // 2, x1, ty + dev.WIRE // 2)
            layout.add("met2", *track)
            pins.setdefault(net, ("met2", track))

    for net, x in spine_x.items():
        spine = (x - dev.WIRE // 2, min(spans[net]) - dev.VIA_END, x + dev.WIRE // 2, max(spans[net]) + dev.VIA_END)
        layout.add("met1", *spine)
        pins[net] = ("met1", spine)

    layout.extend(dev.ring("p", *ring, RING_WIDTH))

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top_cell = lib.new_cell(cell)
    layout.write(top_cell)
    for net in ports:
        layer, box = pins[net]
        dev.label(top_cell, layer, net, *box)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)


def build(path, cell=CELL, ports=PORTS, devices=DEVICES, resistors=RESISTORS, rows=ROWS, apart=KEEP_APART,
          wide=WIDE, near=NEAR, spine_order=SPINE_ORDER):
    """Draws the rows with their channels, spines, ties and ring; returns the width and height in um."""
    layout = dev.Shapes()
    channels, ties, outside = [], [], []
    table = rows
    rows = [place_row(*row[:3], devices, resistors, *row[3:]) for row in table]

    # rows flush right against the spines, so the short rows' tracks stay short
    ends = [row.bbox(["diff", "poly", "li1", "met1"])[2] for row in rows]
    right = max(ends)
    rows = [row.moved(dx=right - end) for row, end in zip(rows, ends)]

    used = {t.net for row in rows for t in row.terminals}
    spare = [net for net in ports if net not in used]

    def tie(kind):
        """A tie strip at y, or none where the last one is of this kind and nothing lies between."""
        nonlocal y
        if ties and ties[-1][2] + TIE_GAP == y and ties[-1][0] == kind:
            return
        y += TIE_GAP
        ties.append((kind, y, y + dev.TIE))
        y += dev.TIE + TIE_GAP

    # rows, their channels and ties, bottom up; the ring ties the first row's low side
    y = 0
    for index, ((model, side, *_), row) in enumerate(zip(table, rows)):
        low, high = ("top", "bottom") if side == "below" else ("bottom", "top")
        kind = ("n" if dev.MODELS[model]["well"] else "p") if model in dev.MODELS else None
        if kind and (index > 0 or kind == "n"):
            tie(kind)
        box = row.bbox()
        low_nets = nets_of([t for t in row.terminals if t.role == low]) + (spare if index == 0 else [])
        tracks, y = channel(y, low_nets, apart, wide, near, top=True)
        row = row.moved(dy=y - box[1])
        channels.append((tracks, [t for t in row.terminals if t.role == low]))
        y = row.bbox()[3]
        if kind != "n":
            outside.append((row.bbox()[1], y))
        high_terms = [t for t in row.terminals if t.role == high]
        tracks, y = channel(y, nets_of(high_terms), apart, wide, near, top=False)
        channels.append((tracks, high_terms))
        if kind:
            tie(kind)
        layout.extend(row)

    # spines: one met1 column a net that lies in more than one channel, VDD nearest so the n-ties reach it
    seen = {}
    for index, (tracks, _) in enumerate(channels):
        for net in tracks:
            seen.setdefault(net, []).append(index)
    spine_nets = [net for net, where in seen.items() if len(where) > 1 and net not in ("VSS", "VDD")]
    spine_nets += ["VSS"] if "VSS" in spine_order else []
    spine_nets.sort(key=lambda net: spine_order.index(net) if net in spine_order else len(spine_order))
    if any(kind == "n" for kind, _, _ in ties) or len(seen.get("VDD", [])) > 1:
        spine_nets.insert(0, "VDD")
    order = slots(spine_nets, (), wide)
    spine_x = {net: right + SPINE_GAP + dev.WIRE // 2 + at * dev.TRACK_PITCH for net, at in order.items()}
    last = max(spine_x.values(), default=right + SPINE_GAP)

    # ring box
    top = y
    ring_x0 = -RING_GAP - RING_WIDTH - dev.WELL_MARGIN
    ring_x1 = last + dev.WIRE // 2 + RING_GAP + RING_WIDTH
    ring_y0 = -RING_GAP - RING_WIDTH
    ring_y1 = top + RING_GAP + RING_WIDTH
    vss_x = ring_x1 - RING_WIDTH // 2

    # a VSS spine runs from ring to ring and takes the VSS tracks in place of the ring's far side
    spans = {net: [] for net in spine_x}
    if "VSS" in spine_x:
        spans["VSS"] += [ring_y0 + RING_WIDTH // 2, ring_y1 - RING_WIDTH // 2]
        vss_x = None

    # ties: p to the ring on the left, n in the well out to the VDD spine, each under a met2 strap that screens
    # the tracks of one channel from those of the next
    for kind, y0, y1 in ties:
        if kind == "p":
            x0, x1 = ring_x0 + RING_WIDTH, right
        else:
            x0, x1 = 0, spine_x["VDD"] + dev.WIRE // 2
            spans["VDD"].append((y0 + y1) // 2)
        layout.extend(dev.tie(kind, x0, y0, x1, y1))
        layout.extend(dev.strap(x0, y0, x1, y1))

    # one n-well round the p rows and n-ties, reaching under the spines left of VSS's
    well = layout.bbox(["nwell"])
    under = [x for x in spine_x.values() if x < spine_x.get("VSS", 0)]
    if well and under:
        well = (*well[:2], max(well[2], max(under) + dev.WIRE // 2 + dev.WELL_MARGIN), well[3])
    if well:
        layout.rects = [r for r in layout.rects if r[0] != "nwell"]
        layout.add("nwell", *well)
        for y0, y1 in outside:
            if y0 < well[3] + dev.R["diff/tap.9"] and y1 > well[1] - dev.R["diff/tap.9"]:
                raise ValueError("a row without a well lies between the PMOS rows, which share one n-well")

    finish(layout, channels, spine_x, spans, vss_x, (ring_x0, ring_y0, ring_x1, ring_y1), path, cell, ports)
    return (ring_x1 - ring_x0) / 1000, (ring_y1 - ring_y0) / 1000


if __name__ == "__main__":
    width, height = build(sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{CELL}.gds")
    print(f"{CELL}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
