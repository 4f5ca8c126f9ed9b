import os
import sys

import pya

# KIT AND LAYERS
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")

LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m2pin": (10, 2), "m3pin": (30, 2),
}.items()}

PCELL = {"n": "nmosHV", "p": "pmosHV", "nl": "nmos", "pl": "pmos", "ptap1": "ptap1", "ntap1": "ntap1"}
GRID = 0.005
PITCH_EXTRA = 0.38        # contact column between two gates of a kit MOS PCell
LANE = 0.38
LANE_PITCH = 0.8
TAP = 0.78
TRUNK_PITCH = 0.88
SUPPLY_WIDTH = 2.0

PORTS = ["INP", "INN", "CLK", "OUT", "AVDD", "DVDD", "VSS"]
NAMED = ["DP", "DN", "OP", "ON"]   # inner nets that the noise bench holds by name


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                             snap(max(x1, x2)), snap(max(y1, y2))))


def via(cut, x, y):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_fill(cut, x1, y1, x2, y2):
    # Vias at 0.48 um pitch clear the 0.29 um array spacing of V1.b1 and Vn.b1
    columns = max(1, int((x2 - x1 - 0.29) // 0.48) + 1)
    rows = max(1, int((y2 - y1 - 0.29) // 0.48) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * 0.24
    y0 = (y1 + y2) / 2 - (rows - 1) * 0.24
    for i in range(columns):
        for j in range(rows):
            via(cut, x0 + i * 0.48, y0 + j * 0.48)


def label(layer, text, x1, y1, x2, y2):
    box(layer + "pin", x1, y1, x2, y2)
    top.shapes(LAYER[layer + "pin"]).insert(
        pya.DText(text, pya.DTrans(pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))))


pcells = {}


def place(kind, x, y, **parameters):
    key = (kind, tuple(sorted(parameters.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(PCELL[kind], "SG13_dev", parameters)
        if pcells[key] is None:
            sys.exit(f"comparator: the kit has no PCell {PCELL[kind]}; set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))


def micron(value):
    return f"{snap(value):g}u"


# BLOCKS
# A block is one kit MOS PCell: nets of its contact columns left to right and of its gates. A gate
# of None is an end dummy tied to its outer column, which the match drops. mirror() gives the
# block's image about the centre line, with each net exchanged for its twin.

TWIN = {"DP": "DN", "OP": "ON", "INP": "INN", "SET": "RES", "Q": "QB", "XB1": "XA1"}
TWIN.update({b: a for a, b in list(TWIN.items())})


def block(kind, width, length, columns, gates, well):
    assert len(columns) == len(gates) + 1
    return {"kind": kind, "w": width, "l": length, "cols": columns, "gates": gates, "well": well}


def mirror(item):
    swap = lambda net: TWIN.get(net, net)
    return dict(item, cols=[swap(n) for n in item["cols"][::-1]], gates=[swap(n) for n in item["gates"][::-1]])


def block_width(item):
    return len(item["gates"]) * (item["l"] + PITCH_EXTRA) + 0.3


# ROWS
# Each row is centred on x = 0 over one tap strip. Source and drain columns drop to Metal2 lanes
# under the row, gate straps rise to lanes over it, and a lane runs out to its net's Metal3 trunk.
# A mirrored pair of nets has its trunks at mirrored places, so their lanes are mirror images.

INTERNAL = {"XA1", "XB1"}   # series nodes inside one stack, joined in diffusion
ROW_SPAN = 15.5             # half width of every tap strip

# A lane named SH is a VSS shield across the row, so that each twin's lane has the same neighbours.
# Twins whose lanes run out to opposite sides share one level, as a pair in the list.
# Lanes of the tail and the clock, and the supply straps, reach as far right as left, so that
# they cross or run beside each twin for the same length.
CENTRED = {"TAIL", "CLK"}


def level(nets):
    return nets if isinstance(nets, tuple) else (nets,)


def row_width(blocks, gap, middle):
    return sum(block_width(item) for item in blocks) + gap * (len(blocks) - 1) + middle


def draw_row(blocks, below, above, y0, middle=0.0):
    kind = blocks[0]["kind"]
    is_p = kind in ("p", "pl")
    well = blocks[0]["well"]
    gap = 1.0 if is_p else 0.6
    tap_y = y0 + 0.7
    strap = (tap_y - 0.4, tap_y + 1.1)
    below_y = [strap[1] + 0.5 + LANE / 2 + i * LANE_PITCH for i in range(len(below))]
    active_y = (below_y[-1] if below else strap[1]) + LANE / 2 + 0.6
    tallest = max(item["w"] for item in blocks)
    above_y = [active_y + tallest + 0.62 + 0.5 + LANE / 2 + i * LANE_PITCH for i in range(len(above))]
    lane_below = {net: y for nets, y in zip(below, below_y) for net in level(nets) if net != "SH"}
    lane_above = {net: y for nets, y in zip(above, above_y) for net in level(nets) if net != "SH"}
    for nets, y in list(zip(below, below_y)) + list(zip(above, above_y)):
        if nets == "SH":
            box("m2", -reach, y - LANE / 2, reach, y + LANE / 2)
            via("via2", trunk_x["VSS"], y)
            trunk_y["VSS"].append(y)
    points = {(side, net): [] for side, lanes in (("below", lane_below), ("above", lane_above)) for net in lanes}

    # taps
    x1, x2 = -ROW_SPAN, ROW_SPAN
    place("ntap1" if is_p else "ptap1", x1, tap_y, w=micron(x2 - x1), l=micron(TAP))
    box("m1", x1, tap_y + 0.09, x2, tap_y + TAP - 0.09)
    box("m2", x1, strap[0], x2, strap[1])
    for i in range(int((x2 - x1) // 1.0)):
        via("via1", x1 + 0.5 + i * 1.0, tap_y + TAP / 2)
    xt = trunk_x[well]
    box("m2", -reach, strap[0], reach, strap[1])
    via_fill("via2", xt - 0.6, strap[0] + 0.1, xt + 0.6, strap[1] - 0.1)
    trunk_y[well].append(tap_y + TAP / 2)

    # devices, columns and gate straps
    x = -row_width(blocks, gap, middle) / 2
    for number, item in enumerate(blocks):
        if number == len(blocks) // 2 and len(blocks) % 2 == 0:
            x += middle
        fingers = len(item["gates"])
        pitch = item["l"] + PITCH_EXTRA
        w = item["w"]
        place(item["kind"], x, active_y, w=micron(w * fingers), l=micron(item["l"]), ng=str(fingers))
        column_x = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        gate_x = [x + 0.34 + k * pitch + item["l"] / 2 for k in range(fingers)]
        for k, net in enumerate(item["cols"]):
            if net in INTERNAL:
                continue
            xc = column_x[k]
            if net == item["well"]:
                bottom = tap_y + 0.09
            elif net in lane_below:
                bottom = lane_below[net] - LANE / 2
                via("via1", xc, lane_below[net])
                points["below", net].append(xc)
            else:
                sys.exit(f"comparator: column net {net} has no lane in its row")
            box("m1", xc - 0.15, bottom, xc + 0.15, active_y)

        bar_y = active_y + w + 0.18
        line = (bar_y + 0.09, bar_y + 0.39)
        k = 0
        while k < fingers:
            net = item["gates"][k]
            last = k
            while last + 1 < fingers and item["gates"][last + 1] == net:
                last += 1
            # thin gates get a poly pad wide enough to enclose their contact
            pad = max(0.0, (0.3 - item["l"]) / 2)
            gx1, gx2 = gate_x[k] - item["l"] / 2 - pad, gate_x[last] + item["l"] / 2 + pad
            box("poly", gx1, bar_y, gx2, bar_y + 0.44)
            for g in range(k, last + 1):
                box("cont", gate_x[g] - 0.08, bar_y + 0.14, gate_x[g] + 0.08, bar_y + 0.30)
            if net is None:
                outer = column_x[0] if k == 0 else column_x[fingers]
                box("m1", min(gate_x[k] - 0.15, outer - 0.15), line[0],
                    max(gate_x[last] + 0.15, outer + 0.15), line[1])
                box("m1", outer - 0.15, active_y + w - 0.1, outer + 0.15, line[1])
            elif net in lane_above:
                box("m1", min(gx1, gate_x[k] - 0.15), line[0], max(gx2, gate_x[k] + 0.15), line[1])
                xs = (gate_x[k] + gate_x[last]) / 2
                box("m1", xs - 0.15, line[0], xs + 0.15, lane_above[net] + LANE / 2)
                via("via1", xs, lane_above[net])
                points["above", net].append(xs)
            else:
                sys.exit(f"comparator: gate net {net} has no lane in its row")
            k = last + 1
        x += block_width(item) + gap

    # lanes out to the trunks
    for (side, net), xs in points.items():
        y = lane_below[net] if side == "below" else lane_above[net]
        if not xs:
            sys.exit(f"comparator: lane {net} connects nothing")
        x1, x2 = min(xs) - 0.3, max(xs) + 0.3
        if net in trunk_x:
            x1, x2 = min(x1, trunk_x[net] - 0.3), max(x2, trunk_x[net] + 0.3)
            via("via2", trunk_x[net], y)
            trunk_y[net].append(y)
        if net in CENTRED:
            x1, x2 = -max(-x1, x2), max(-x1, x2)
            via("via2", -trunk_x[net], y)
        box("m2", x1, y - LANE / 2, x2, y + LANE / 2)

    top_y = above_y[-1] + LANE / 2 + 0.4 if above else active_y + tallest + 0.8
    if is_p:
        top_y = max(top_y, active_y + tallest + 0.62 + 1.9)
        box("nwell", -ROW_SPAN - 0.62, tap_y - 0.62, ROW_SPAN + 0.62, active_y + tallest + 0.62)
    return top_y


# TRUNKS
# Twins sit at equal distances either side of the rows, and the tail and the clock have a trunk on
# each side. The supplies are wide and outermost.
LEFT = ["DP", "OP", "INP", "SET", "Q", "TAIL", "CLK", "OUTI"]
RIGHT = ["DN", "ON", "INN", "RES", "QB", None, None, "OUT"]
SUPPLIES = ["VSS", "AVDD", "DVDD"]
trunk_x, trunk_y = {}, {}
for i, (left, right) in enumerate(zip(LEFT, RIGHT)):
    trunk_x[left] = -(ROW_SPAN + 1.5 + i * TRUNK_PITCH)
    if right:
        trunk_x[right] = ROW_SPAN + 1.5 + i * TRUNK_PITCH
edge = -(ROW_SPAN + 1.5 + len(LEFT) * TRUNK_PITCH)
for net in SUPPLIES:
    trunk_x[net] = edge - SUPPLY_WIDTH / 2
    edge -= SUPPLY_WIDTH + 0.6
trunk_y = {net: [] for net in trunk_x}
reach = -edge


# INPUT PAIR
# A cross-coupled quad: XM1 and XM2 each in two halves of four 8 um fingers, XM1 on the left of the
# lower row and the right of the upper one, with a shorted dummy at each end of a row.
quad = block("n", 8.0, 2.0, ["TAIL", "TAIL", "DP", "TAIL", "DP", "TAIL", "DN", "TAIL", "DN", "TAIL", "TAIL"],
             [None] + ["INP"] * 4 + ["INN"] * 4 + [None], "VSS")
y = draw_row([quad], ["SH", "TAIL", ("DP", "DN"), "SH"], ["SH", ("INP", "INN"), "SH"], 0.0)
y = draw_row([mirror(quad)], ["SH", "TAIL", "SH", "DN", "DP", "SH"], ["SH", "INN", "INP", "SH"], y)

# SHIELD
# A VSS band in Metal2 runs across the rows and trunks between the inputs below and the clock above.
shield_y = y + 0.6
box("m2", -reach, shield_y, reach, shield_y + 1.0)
via_fill("via2", trunk_x["VSS"] - 0.6, shield_y + 0.1, trunk_x["VSS"] + 0.6, shield_y + 0.9)
trunk_y["VSS"].append(shield_y + 0.5)
y = shield_y + 1.0

# TAIL AND LATCH
# The tail has a row of its own over the shield. Latch NMOS, latch PMOS and precharge are mirrored
# about the centre line. The clock lane lies under the lanes of OP and ON with a shield between,
# so that it meets each of them only where their gate risers cross it.
tail = block("n", 0.5, 2.0, ["VSS", "TAIL", "VSS"], ["CLK", "CLK"], "VSS")
y = draw_row([tail], ["TAIL"], ["CLK"], y)
latch_n = block("n", 3.0, 1.5, ["DP", "OP", "DP"], ["ON", "ON"], "VSS")
y = draw_row([latch_n, mirror(latch_n)], ["SH", ("DP", "DN"), ("OP", "ON"), "SH"], ["SH", "ON", "OP", "SH"], y)
precharge = block("p", 3.0, 1.5, ["AVDD", "DP", "AVDD"], ["CLK", "CLK"], "AVDD")
latch_p = block("p", 3.0, 1.5, ["AVDD", "OP", "AVDD", "OP", "AVDD"], ["CLK", "CLK", "ON", "ON"], "AVDD")
y = draw_row([precharge, latch_p, mirror(latch_p), mirror(precharge)], ["SH", ("DP", "DN"), ("OP", "ON"), "SH"],
             ["SH", "CLK", "SH", "OP", "ON", "SH"], y)

# BUFFERS, SR LATCH AND DOWN SHIFTER
buffer_n = block("n", 1.0, 0.45, ["SET", "VSS"], ["OP"], "VSS")
nor_n = block("n", 1.0, 0.45, ["VSS", "QB", "VSS"], ["SET", "Q"], "VSS")
down = block("n", 1.0, 0.45, ["VSS", "OUTI", "DVDD"], ["Q", "QB"], "VSS")
y = draw_row([buffer_n, nor_n, down, mirror(nor_n), mirror(buffer_n)],
             ["SET", "QB", "OUTI", "DVDD", "Q", "RES"], ["SH", ("OP", "ON"), ("SET", "RES"), "Q", "QB", "SH"], y)
buffer_p = block("p", 2.0, 0.45, ["SET", "AVDD"], ["OP"], "AVDD")
nor_p = block("p", 2.0, 0.45, ["AVDD", "XB1", "QB"], ["SET", "Q"], "AVDD")
y = draw_row([buffer_p, nor_p, mirror(nor_p), mirror(buffer_p)],
             ["SET", "QB", "Q", "RES"], ["SH", ("OP", "ON"), ("SET", "RES"), "Q", "QB", "SH"], y, middle=1.0)

# THICK GATE OXIDE
# One ThickGateOx covers every sg13_hv device; the DVDD inverter above stays thin.
devices = pya.Region(top.begin_shapes_rec(LAYER["activ"])) + pya.Region(top.begin_shapes_rec(LAYER["poly"]))
frame = devices.bbox().enlarged(int(0.86 / layout.dbu))
top.shapes(LAYER["tgo"]).insert(frame)

# DVDD INVERTER
y = max(y, frame.top * layout.dbu) + 2.0
y = draw_row([block("nl", 0.74, 0.13, ["VSS", "OUT"], ["OUTI"], "VSS")], ["OUT"], ["OUTI"], y)
y = draw_row([block("pl", 1.12, 0.13, ["DVDD", "OUT"], ["OUTI"], "DVDD")], ["OUT"], ["OUTI"], y + 1.0)

# TRUNKS AND LABELS
# twin trunks span the same heights
for net, x in trunk_x.items():
    width = SUPPLY_WIDTH if net in SUPPLIES else LANE
    if not trunk_y[net]:
        sys.exit(f"comparator: trunk {net} joins nothing")
    heights = trunk_y[net] + trunk_y.get(TWIN.get(net), [])
    y1, y2 = min(heights) - 1.0, max(heights) + 1.0
    box("m3", x - width / 2, y1, x + width / 2, y2)
    if net in CENTRED:
        box("m3", -x - width / 2, y1, -x + width / 2, y2)
    if net in PORTS or net in NAMED:
        label("m3", net, x - width / 2, y1, x + width / 2, y1 + 1.0)

# WRITE
out = globals().get("gds", "build/layout/comparator.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
bounds = top.dbbox()
print(f"comparator: {bounds.width():.1f} x {bounds.height():.1f} um, {bounds.width() * bounds.height():.0f} um2, written to {out}")
