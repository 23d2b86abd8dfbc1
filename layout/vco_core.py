"""VCO core layout: writes build/layout/vco_core.gds from the kit's PCells and plain shapes."""

import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import pya  # noqa: F401,E402  the kit's PCell code needs it loaded
import sg13g2_pycell_lib  # noqa: F401,E402  registers SG13_dev
import klayout.db as db  # noqa: E402

OUT = next((arg for arg in sys.argv[1:] if arg.endswith(".gds")), "build/layout/vco_core.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
    "m1pin": (8, 2), "m3pin": (30, 2),
}

VIA = 0.19
PAD = (0.24, 0.62)    # metal around a via: end caps, and the least area of Metal2 to Metal4
WIRE = 0.22           # vertical connections and tracks
PITCH = 0.52          # track pitch, which leaves 0.22 um between vertical ends on adjacent tracks
GATE_X = -0.35        # gate contact, left of the first source strip
GATE_Y = -0.33        # and below the channel-side edge of the active
RAIL_Y = 2.0          # far-side rail, above the tallest finger (1.5 um)
RAIL_H = 0.6
BUFFER_GAP = 0.6      # keeps each mid drop clear of the next buffer's ring gate
CAP = 3.1             # side of the ring node MIM caps, as in spice/vco_core.spice

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_core")
kitlib = db.Library.library_by_name("SG13_dev")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2, trans=db.DCplxTrans()):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(shape.transformed(trans))


def square(layer, x, y, size, trans=db.DCplxTrans()):
    width, height = size if isinstance(size, tuple) else (size, size)
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, trans)


def stack(x, y, low, high, trans=db.DCplxTrans(), bottom_pad=True):
    """Via stack from metal `low` up to metal `high` (1 to 5), with pads."""
    for level in range(low, high):
        square("v%d" % level, x, y, VIA, trans)
        if level > low or bottom_pad:
            square("m%d" % level, x, y, PAD, trans)
        square("m%d" % (level + 1), x, y, PAD, trans)


def pcell(name, **params):
    declaration = kitlib.layout().pcell_declaration(name)
    return layout.add_pcell_variant(kitlib, declaration.id(), {k: str(v) for k, v in params.items()})


def shapes_of(cell_index, layer):
    boxes = {(b.left, b.bottom, b.right, b.top)
             for b in (s.shape().dbbox().transformed(s.dtrans())
                       for s in layout.cell(cell_index).begin_shapes_rec(index[layer]))}
    return sorted(boxes)


# devices: name, type, total width, length, fingers, drain, gate, source
# The first delay cell, left to right. Its pairs, interdigitated B-A-B-A, and its reset
# devices sit at the right end, next to the buffer inputs and the second cell. The
# drains of each output line up across the channel (xp over nn, xn over np), and each
# PMOS drain meets the gate of the same net on its right. The park device sits over
# the empty end of the NMOS row, where its drain drops to the tail track.
CELL1 = {"p": [("c1.park", "p", 0.3, 0.13, 1, "tail1", "vdd", "vdd"),
               ("c1.c1", "p", 4.5, 0.5, 3, "top1", "pctl", "vdd"),
               ("c1.c2", "p", 4.5, 0.5, 3, "top1", "pctl", "vdd"),
               ("c1.dp1", "p", 0.5, 0.13, 1, "vdd", "vdd", "vdd"),
               ("c1.xn.a", "p", 0.5, 0.13, 1, "ring1n", "ring1p", "top1"),
               ("c1.xp.a", "p", 0.5, 0.13, 1, "ring1p", "ring1n", "top1"),
               ("c1.xn.b", "p", 0.5, 0.13, 1, "ring1n", "ring1p", "top1"),
               ("c1.xp.b", "p", 0.5, 0.13, 1, "ring1p", "ring1n", "top1"),
               ("c1.dp2", "p", 0.5, 0.13, 1, "vdd", "vdd", "vdd"),
               ("c1.rstp", "p", 0.3, 0.13, 1, "ring1n", "holdb", "vdd")],
         "n": [("c1.foot", "n", 2.0, 0.13, 2, "tail1", "holdb", "vss"),
               ("c1.dn1", "n", 0.5, 0.13, 1, "vss", "vss", "vss"),
               ("c1.np.a", "n", 0.5, 0.13, 1, "ring1n", "ring2p", "tail1"),
               ("c1.nn.a", "n", 0.5, 0.13, 1, "ring1p", "ring2n", "tail1"),
               ("c1.np.b", "n", 0.5, 0.13, 1, "ring1n", "ring2p", "tail1"),
               ("c1.nn.b", "n", 0.5, 0.13, 1, "ring1p", "ring2n", "tail1"),
               ("c1.dn2", "n", 0.5, 0.13, 1, "vss", "vss", "vss"),
               ("c1.rstn", "n", 0.3, 0.13, 1, "ring1p", "hold", "vss")]}


def mirrored(cell, renames):
    """The second delay cell: the first one's devices in reverse order, nets renamed.
    The pairs keep their order, so that each PMOS drain still meets the gate of the
    same net on its right."""
    def rename(device):
        name, kind, w, l, ng, *nets = device
        return (name.replace("c1.", "c2.", 1), kind, w, l, ng, *[renames.get(n, n) for n in nets])
    cell2 = {}
    for row, devices in cell.items():
        order = [rename(d) for d in reversed(devices)]
        pairs = [k for k, d in enumerate(order) if d[0].split(".")[1] in ("xp", "xn", "np", "nn")]
        order[pairs[0]:pairs[-1] + 1] = reversed(order[pairs[0]:pairs[-1] + 1])
        cell2[row] = order
    return cell2


CELL2 = mirrored(CELL1, {"ring1p": "ring2p", "ring1n": "ring2n", "ring2p": "ring1n", "ring2n": "ring1p",
                         "tail1": "tail2", "top1": "top2"})
CELL2["p"] = [d if d[0] != "c2.park" else d[:6] + ("holdb", "vdd") for d in CELL2["p"]]


def buffer_input(tag, net_in):
    return {"p": [("b%s.p1" % tag, "p", 0.6, 0.13, 1, "mid" + tag, net_in, "vdd")],
            "n": [("b%s.n1" % tag, "n", 0.3, 0.13, 1, "mid" + tag, net_in, "vss")]}


def buffer_output(tag, net_out):
    return {"p": [("b%s.p2" % tag, "p", 2.0, 0.13, 2, net_out, "mid" + tag, "vdd")],
            "n": [("b%s.n2" % tag, "n", 1.0, 0.13, 1, net_out, "mid" + tag, "vss")]}


def joined(*groups):
    return {row: [device for group in groups for device in group[row]] for row in ("p", "n")}


HOLD = {"p": [("hold.p", "p", 1.0, 0.13, 1, "holdb", "hold", "vdd")],
        "n": [("hold.n", "n", 0.5, 0.13, 1, "holdb", "hold", "vss")]}

DIV2 = {"p": [("div.a1", "p", 0.6, 0.13, 1, "s1", "half", "vdd"),
              ("div.a2", "p", 0.6, 0.13, 1, "x", "vco_ck", "s1"),
              ("div.clx", "p", 0.3, 0.13, 1, "x", "holdb", "vdd"),
              ("div.b1", "p", 0.6, 0.13, 1, "y", "vco_ck", "vdd"),
              ("div.cly", "p", 0.3, 0.13, 1, "y", "holdb", "vdd"),
              ("div.c1", "p", 1.0, 0.13, 1, "half", "y", "vdd")],
        "n": [("div.a1n", "n", 0.3, 0.13, 1, "x", "half", "vss"),
              ("div.b1n", "n", 0.6, 0.13, 1, "y", "vco_ck", "s2"),
              ("div.b2n", "n", 0.6, 0.13, 1, "s2", "x", "vss"),
              ("div.c1n", "n", 0.6, 0.13, 1, "half", "vco_ck", "s3"),
              ("div.c2n", "n", 0.6, 0.13, 1, "s3", "y", "vss"),
              ("div.clq", "n", 0.3, 0.13, 1, "half", "hold", "vss")]}

DRIVER = {"p": [("drv.p4", "p", 6.0, 0.13, 4, "clk_out", "d3", "vdd"),
                ("drv.p3", "p", 2.8, 0.13, 2, "d3", "d2", "vdd"),
                ("drv.p2", "p", 1.2, 0.13, 1, "d2", "d1", "vdd"),
                ("drv.p1", "p", 0.6, 0.13, 1, "d1", "half", "vdd")],
          "n": [("drv.n4", "n", 3.0, 0.13, 2, "clk_out", "d3", "vss"),
                ("drv.n3", "n", 1.4, 0.13, 1, "d3", "d2", "vss"),
                ("drv.n2", "n", 0.6, 0.13, 1, "d2", "d1", "vss"),
                ("drv.n1", "n", 0.3, 0.13, 1, "d1", "half", "vss")]}

INPUTS = joined(buffer_input("1p", "ring1p"), buffer_input("1n", "ring1n"),
                buffer_input("2n", "ring2n"), buffer_input("2p", "ring2p"))
OUTPUTS = joined(buffer_output("1p", "vco_ck"), buffer_output("1n", "dummy1n"),
                 buffer_output("2n", "dummy2n"), buffer_output("2p", "dummy2p"))

# Two tiers share the vdd rail. The ring tier above it holds the delay cells and the
# buffer inputs, and its channel carries the four ring nets alone: pctl, top, tail,
# hold and holdb run on tracks behind the device rows, on the rail side, and each
# buffer's mid node drops straight down to the logic tier on Metal4. The logic tier
# holds the buffer outputs under their inputs, div2 beside xbuf1p's, the clk_out
# driver and the hold inverter.
# Channel rows count from the PMOS row; nets on one row never overlap. The ring rows
# sit two pitches apart, in the order that loads the four nets most evenly.
RING_ROWS = {"ring1n": 0, "ring2p": 2, "ring1p": 4, "ring2n": 6}
RING_RAIL_ROWS = {"p": {"pctl": 0, "top1": 1, "top2": 1, "holdb": 2},
                  "n": {"tail1": 0, "tail2": 0, "hold": 1, "holdb": 2}}
LOGIC_ROWS = {"s1": 0, "clk_out": 0, "d1": 1, "d2": 2, "hold": 3, "holdb": 4,
              "mid1p": 5, "mid2n": 5, "mid1n": 6, "mid2p": 6, "dummy1n": 7,
              "x": 8, "dummy2n": 8, "y": 9, "dummy2p": 9, "s2": 10, "s3": 11,
              "half": 12, "vco_ck": 13, "d3": 14}
RING = ["ring1p", "ring1n", "ring2p", "ring2n"]
MIDS = ["mid1p", "mid1n", "mid2n", "mid2p"]
PORTS = {"pctl": "ring", "hold": "logic", "vco_ck": "logic", "clk_out": "logic"}


def tier(name, sign, rail_top, rows, rail_rows, groups):
    """One tier: PMOS row behind the shared vdd rail, its channel on the `sign` side,
    then the NMOS row. Rail-side tracks start above the tallest finger of their row."""
    base, rail_y = {}, {}
    for row in ("p", "n"):
        base[row] = max(device[2] / device[4] for group in groups for device in group[row]) + 0.35
        rail_y[row] = base[row] + PITCH * max(rail_rows[row].values()) + 0.45 if rail_rows[row] else RAIL_Y
    p_edge = rail_top + sign * rail_y["p"]
    track = {net: p_edge + sign * (0.3 + PITCH * row) for net, row in rows.items()}
    far = p_edge + sign * (0.6 + PITCH * max(rows.values()))
    return {"name": name, "sign": sign, "p": p_edge, "n": far + sign * 0.7, "rows": rows,
            "track": track, "taps": {net: [] for net in rows}, "groups": groups,
            "rail_rows": rail_rows, "base": base, "rail_y": rail_y,
            "rail_taps": {row: {net: [] for net in rail_rows[row]} for row in ("p", "n")}}


LOGIC = tier("logic", -1, 0.7 + RAIL_Y, LOGIC_ROWS, {"p": {}, "n": {}}, [DRIVER, DIV2, OUTPUTS, HOLD])
RING_TIER = tier("ring", 1, 0.7 + RAIL_Y + RAIL_H, RING_ROWS, RING_RAIL_ROWS, [CELL1, INPUTS, CELL2])
TIERS = [RING_TIER, LOGIC]
verticals = {"m2": [], "m4": [], "m5": []}        # (x, y1, y2, net) for the overlap check
mid_drops = {net: [] for net in MIDS}             # (x, y) of each buffer input drain
last_drain = {}                                   # (tier, row): (x, net) of the last drain placed


def row_trans(frame, row, x=0.0):
    flip = (frame["sign"] > 0) == (row == "p")
    return db.DCplxTrans(1, 0, flip, x, frame[row])


def rail_track(frame, row, net):
    """Global y of a rail-side track."""
    local = frame["base"][row] + PITCH * frame["rail_rows"][row][net]
    return row_trans(frame, row).trans(db.DPoint(0, local)).y


def to_track(x, y_local, net, row, trans, frame):
    """Vertical from a device terminal at local (x, y_local) to its channel track."""
    track = frame["track"][net]
    y = trans.trans(db.DPoint(x, y_local)).y
    gx = trans.trans(db.DPoint(x, 0)).x
    layer = "m2" if row == "p" else "m4"
    if row == "p":
        square("v1", x, y_local, VIA, trans)
        square("m1", x, y_local, PAD, trans)
        square("v2", gx, track, VIA)
    else:
        stack(x, y_local, 1, 4, trans)
        square("v3", gx, track, VIA)
    end = track + (-0.15 if y > track else 0.15)
    start = y + (0.15 if y > track else -0.15)
    box(layer, gx - WIRE / 2, start, gx + WIRE / 2, end)
    if abs(end - start) < 0.66:
        square(layer, gx, (start + end) / 2, PAD)
    verticals[layer].append((gx, min(start, end), max(start, end), net))
    frame["taps"][net].append(gx)


def to_rail_track(x, y_local, net, row, trans, frame):
    """Metal2 from a terminal back over its own row to a rail-side track."""
    local = frame["base"][row] + PITCH * frame["rail_rows"][row][net]
    square("v1", x, y_local, VIA, trans)
    square("m1", x, y_local, PAD, trans)
    box("m2", x - WIRE / 2, y_local - 0.15, x + WIRE / 2, local + 0.15, trans)
    square("v2", x, local, VIA, trans)
    ends = [trans.trans(db.DPoint(x, y)) for y in (y_local - 0.15, local + 0.15)]
    verticals["m2"].append((ends[0].x, min(p.y for p in ends), max(p.y for p in ends), net))
    frame["rail_taps"][row][net].append(ends[0].x)


def connect(x, y_local, net, row, trans, frame):
    if net in frame["rows"]:
        to_track(x, y_local, net, row, trans, frame)
    elif net in frame["rail_rows"][row]:
        to_rail_track(x, y_local, net, row, trans, frame)
    elif row == "p" and net in frame["rail_rows"]["n"]:
        # the park drain crosses the channel and the empty end of the NMOS row
        point = trans.trans(db.DPoint(x, y_local))
        track = rail_track(frame, "n", net)
        square("v1", x, y_local, VIA, trans)
        square("m1", x, y_local, PAD, trans)
        box("m2", point.x - WIRE / 2, min(point.y, track) - 0.15, point.x + WIRE / 2, max(point.y, track) + 0.15)
        square("v2", point.x, track, VIA)
        verticals["m2"].append((point.x, min(point.y, track) - 0.15, max(point.y, track) + 0.15, net))
        frame["rail_taps"]["n"][net].append(point.x)
    elif net in MIDS:
        stack(x, y_local, 1, 4, trans)
        point = trans.trans(db.DPoint(x, y_local))
        mid_drops[net].append((point.x, point.y))
    else:
        sys.exit("no route for %s in the %s tier" % (net, frame["name"]))


def place(device, x0, row, frame):
    name, kind, w, l, ng, drain, gate, source = device
    cell_index = pcell("nmos" if kind == "n" else "pmos", w="%gu" % w, l="%gu" % l, ng=ng)
    trans = row_trans(frame, row, x0)
    top.insert(db.DCellInstArray(cell_index, trans))
    rail = "vdd" if row == "p" else "vss"
    rail_y = frame["rail_y"][row]
    strips = shapes_of(cell_index, "m1")
    finger_w = w / ng

    # gate: poly bar under the fingers out to a contact left of the device
    fingers = shapes_of(cell_index, "poly")
    box("poly", GATE_X - 0.15, GATE_Y - 0.15, fingers[-1][2], -0.16, trans)
    square("cont", GATE_X, GATE_Y, 0.16, trans)
    previous = last_drain.get((frame["name"], row))
    if gate == rail:
        # dummies tie their gate to the first source strip in Metal1, off the channel
        strip_x = (strips[0][0] + strips[0][2]) / 2
        box("m1", GATE_X - 0.13, GATE_Y - 0.08, strip_x + 0.08, GATE_Y + 0.08, trans)
        box("m1", strip_x - 0.08, GATE_Y - 0.08, strip_x + 0.08, 0.05, trans)
    elif previous and previous[1] == gate and abs(x0 + GATE_X - previous[0] - 0.5) < 0.01:
        # the cross-coupled gate joins the neighbouring drain of the same net
        square("v1", GATE_X, GATE_Y, VIA, trans)
        square("m1", GATE_X, GATE_Y, PAD, trans)
        square("m2", GATE_X, GATE_Y, PAD, trans)
        box("m2", previous[0] - x0 - WIRE / 2, GATE_Y - WIRE / 2, GATE_X, GATE_Y + WIRE / 2, trans)
    else:
        connect(GATE_X, GATE_Y, gate, row, trans, frame)

    # source and drain strips, alternating from the left
    last_drain.pop((frame["name"], row), None)
    for k, strip in enumerate(strips):
        net = source if k % 2 == 0 else drain
        cx = (strip[0] + strip[2]) / 2
        if net == rail:
            box("m1", cx - 0.08, finger_w - 0.05, cx + 0.08, rail_y + 0.05, trans)
        elif net in frame["rows"]:
            connect(cx, 0.15, net, row, trans, frame)
            if k == len(strips) - 1:
                last_drain[(frame["name"], row)] = (x0 + cx, net)
        elif net in MIDS and row == "p":
            # at the rail-side end of the strip, where the Metal3 pad clears the ring tracks
            connect(cx, finger_w - 0.15, net, row, trans, frame)
        elif net in MIDS:
            connect(cx, 0.15, net, row, trans, frame)
        else:
            connect(cx, max(0.15, finger_w - 0.15), net, row, trans, frame)
    return max(b[2] for b in shapes_of(cell_index, "activ"))


def pitch_of(device, gap=0.0):
    name, kind, w, l, ng = device[:5]
    cell_index = pcell("nmos" if kind == "n" else "pmos", w="%gu" % w, l="%gu" % l, ng=ng)
    return max(b[2] for b in shapes_of(cell_index, "activ")) + 0.7 + gap


def width_of(group, gap=0.0):
    return max(sum(pitch_of(device, gap) for device in group[row]) for row in ("p", "n"))


# line the buffer outputs up under the buffer inputs; the left column stays free for
# the vss strap and the hold and holdb links
ring_centre = width_of(CELL1) + 0.4 + width_of(INPUTS, BUFFER_GAP) / 2
logic_centre = width_of(DRIVER) + 0.4 + width_of(DIV2) + 0.4 + width_of(OUTPUTS) / 2
LEFT = 2.0
RING_TIER["start"] = LEFT + max(0.0, logic_centre - ring_centre)
LOGIC["start"] = LEFT + max(0.0, ring_centre - logic_centre)

spans = {}
row_right = 0.0
for frame in TIERS:
    cursor = frame["start"]
    for group in frame["groups"]:
        gap = BUFFER_GAP if group is INPUTS else 0.0
        ends = []
        start = cursor
        for row in ("p", "n"):
            x = cursor
            if group is CELL1 and row == "n":
                x = ends[0] - sum(pitch_of(device, gap) for device in group["n"])
            for device in group[row]:
                x0 = x + 0.45
                x = x0 + place(device, x0, row, frame) + 0.25 + gap
            ends.append(x)
        spans[id(group)] = (start, max(ends))
        cursor = max(ends) + 0.4
    row_right = max(row_right, cursor + 1.0)
row_left = 0.0

# rails with substrate and well ties; the vdd rail is one for both tiers
for frame in TIERS:
    for row in ("p", "n"):
        trans = row_trans(frame, row)
        rail_y = frame["rail_y"][row]
        box("m1", row_left, rail_y, row_right, rail_y + RAIL_H, trans)
        box("activ", row_left + 0.2, rail_y + 0.12, row_right - 0.2, rail_y + 0.48, trans)
        x = row_left + 0.3
        while x + 0.16 < row_right - 0.27:
            box("cont", x, rail_y + 0.22, x + 0.16, rail_y + 0.38, trans)
            x += 0.36
        if row == "p":
            box("nwell", row_left - 0.4, -0.31, row_right + 0.4, rail_y + 0.9, trans)
        else:
            box("psd", row_left + 0.1, rail_y + 0.02, row_right - 0.1, rail_y + 0.58, trans)

vdd_rail = LOGIC["p"] + RAIL_Y + RAIL_H / 2
vss_rail = LOGIC["n"] - RAIL_Y - RAIL_H / 2
ring_vss_rail = RING_TIER["n"] + RING_TIER["rail_y"]["n"] + RAIL_H / 2

# the ring tier's vss rail joins the logic tier's along the left edge
strap_x = 0.4
for y in (vss_rail, ring_vss_rail):
    square("v1", strap_x, y, VIA)
box("m2", strap_x - WIRE / 2, vss_rail - 0.15, strap_x + WIRE / 2, ring_vss_rail + 0.15)
verticals["m2"].append((strap_x, vss_rail - 0.15, ring_vss_rail + 0.15, "vss"))


def clear_x(x, y_low, y_high, reach):
    """Nearest x within reach, on a 0.05 um step, where a Metal4 vertical from y_low to
    y_high touches no other Metal4 vertical."""
    for step in range(int(reach / 0.05) + 1):
        for candidate in (x + 0.05 * step, x - 0.05 * step):
            if all(abs(candidate - other) >= 0.45 or not (low - 0.55 < y_high and y_low < high + 0.55)
                   for other, low, high, _ in verticals["m4"]):
                return candidate
    return None


def vertical_m4(x, low, high, net):
    box("m4", x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
    verticals["m4"].append((x, low - 0.15, high + 0.15, net))


# hold and holdb climb from the logic channel to the ring tier's rail-side tracks in
# the left column
for net, x in (("hold", 1.0), ("holdb", 1.5)):
    low = LOGIC["track"][net]
    ends = [(row, rail_track(RING_TIER, row, net)) for row in ("p", "n") if net in RING_RAIL_ROWS[row]]
    if clear_x(x, low, max(y for _, y in ends), 0) is None:
        sys.exit("no room for the %s link" % net)
    vertical_m4(x, low, max(y for _, y in ends), net)
    square("v3", x, low, VIA)
    LOGIC["taps"][net].append(x)
    for row, y in ends:
        square("v3", x, y, VIA)
        RING_TIER["rail_taps"][row][net].append(x)

# each mid node: one Metal4 line through both buffer input drains, a Metal3 jog over
# the vdd rail where the logic channel needs it, then down to the logic track
mid_jogs = []
for net, drops in mid_drops.items():
    xs = {round(x, 3) for x, _ in drops}
    if len(xs) != 1:
        sys.exit("the drains of %s do not line up" % net)
    x, low = xs.pop(), LOGIC["track"][net]
    x_low = clear_x(x, low, vdd_rail, 2.0)
    if x_low is None:
        sys.exit("no room for the %s drop" % net)
    for left, right in mid_jogs:
        if left - 0.6 < max(x, x_low) and min(x, x_low) < right + 0.6:
            sys.exit("the jogs of the mid nodes meet at %s" % net)
    mid_jogs.append((min(x, x_low), max(x, x_low)))
    if x_low == x:
        vertical_m4(x, low, max(y for _, y in drops), net)
    else:
        vertical_m4(x, vdd_rail, max(y for _, y in drops), net)
        vertical_m4(x_low, low, vdd_rail, net)
        for point in (x, x_low):
            square("v3", point, vdd_rail, VIA)
            square("m3", point, vdd_rail, PAD[::-1])
        box("m3", min(x, x_low), vdd_rail - WIRE / 2, max(x, x_low), vdd_rail + WIRE / 2)
    square("v3", x_low, low, VIA)
    LOGIC["taps"][net].append(x_low)


def cap_drop(x, y_from, net):
    """Metal5 from a cap down to its ring track, along it to a free spot, then Via4
    and Via3 onto it."""
    y = RING_TIER["track"][net]
    x_via = clear_x(x, y, y, 3.0)
    if x_via is None:
        sys.exit("no room for the via onto the %s track" % net)
    left, right = min(x, x_via), max(x, x_via)
    for other_x, low, high, _ in verticals["m5"]:
        if left - 0.45 < other_x < right + 0.45 and low - 0.45 < y < high + 0.45:
            sys.exit("the Metal5 drop onto %s crosses another" % net)
    for other_left, other_right, other_y in jogs:
        if other_left - 0.45 < x < other_right + 0.45 and y - 0.45 < other_y < y_from + 0.45:
            sys.exit("the Metal5 drop onto %s crosses another" % net)
    jogs.append((left, right, y))
    box("m5", x - WIRE / 2, y - 0.15, x + WIRE / 2, y_from)
    box("m5", left - 0.15, y - WIRE / 2, right + 0.15, y + WIRE / 2)
    square("v4", x_via, y, VIA)
    square("m4", x_via, y, PAD)
    square("v3", x_via, y, VIA)
    verticals["m5"].append((x, y - 0.15, y_from, net))
    RING_TIER["taps"][net].append(x_via)


# output caps over the ring tier's NMOS row, symmetric about the axis between the
# delay cells, their top plate islands just over the channel; each bottom plate sits
# on the vss rail through a via stack
jogs = []
cap_index = pcell("cmim", w="%gu" % CAP, l="%gu" % CAP)
cap_y = max(RING_TIER["track"].values()) + 1.14
axis = sum(spans[id(INPUTS)]) / 2
cap_pitch = CAP + 1.8
for net, offset in zip(["ring1p", "ring1n", "ring2n", "ring2p"], (-1.5, -0.5, 0.5, 1.5)):
    x = axis + offset * cap_pitch - CAP / 2
    top.insert(db.DCellInstArray(cap_index, db.DCplxTrans(1, 0, False, x, cap_y)))
    stack(x + CAP - 0.25, ring_vss_rail, 1, 5, bottom_pad=False)

    # top plate out to a Metal5 island below the cap
    island_x, island_y = x + CAP / 2, cap_y - 1.14
    box("tm1", island_x - 0.82, island_y - 0.63, island_x + 0.82, cap_y + 1.0)
    square("tv1", island_x, island_y, 0.42)
    square("m5", island_x, island_y, 0.62)
    cap_drop(island_x, island_y, net)


def draw_tracks(name, taps, track_y, rows, stretch=()):
    """Metal3 tracks over the span of their taps; nets on one row must not meet."""
    extent = {net: [min(x), max(x)] for net, x in taps.items() if x}
    if stretch:
        length = max(extent[n][1] - extent[n][0] for n in stretch)
        for net in stretch:
            extent[net][1] = extent[net][0] + length
    for net, (left, right) in extent.items():
        right = max(right, left + 0.5)
        box("m3", left - 0.15, track_y[net] - WIRE / 2, right + 0.15, track_y[net] + WIRE / 2)
    for net, (left, right) in extent.items():
        for other, (other_left, other_right) in extent.items():
            if net < other and rows[net] == rows[other] and left < other_right + 0.6 and other_left < right + 0.6:
                sys.exit("%s tracks of %s and %s overlap on row %d" % (name, net, other, rows[net]))


# tracks, the four ring nets stretched to one length so that they load alike
for frame in TIERS:
    draw_tracks(frame["name"], frame["taps"], frame["track"], frame["rows"], RING if frame is RING_TIER else ())
    for row in ("p", "n"):
        rows = frame["rail_rows"][row]
        track_y = {net: rail_track(frame, row, net) for net in rows}
        draw_tracks(frame["name"] + " rail-side", frame["rail_taps"][row], track_y, rows)

# ports
for net, name in PORTS.items():
    frame = RING_TIER if name == "ring" else LOGIC
    if net in frame["rows"]:
        x, y = min(frame["taps"][net]), frame["track"][net]
    else:
        x, y = min(frame["rail_taps"]["p"][net]), rail_track(frame, "p", net)
    box("m3pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(index["m3pin"]).insert(db.DText(net, db.DTrans(x, y)))
for net, y in (("vdd", vdd_rail), ("vss", vss_rail)):
    box("m1pin", row_left + 1.0, y - 0.2, row_left + 1.4, y + 0.2)
    top.shapes(index["m1pin"]).insert(db.DText(net, db.DTrans(row_left + 1.2, y)))

# verticals of different nets on one layer must never cross
for layer, lines in verticals.items():
    for i, (x, y1, y2, net) in enumerate(lines):
        for x_other, o1, o2, other in lines[i + 1:]:
            if net != other and abs(x - x_other) < 0.45 and y1 < o2 + 0.21 and o1 < y2 + 0.21:
                sys.exit("%s verticals of %s and %s overlap at x = %.2f" % (layer, net, other, x))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(OUT, options)
print("%s: %.1f x %.1f um" % (OUT, top.dbbox().width(), top.dbbox().height()))
