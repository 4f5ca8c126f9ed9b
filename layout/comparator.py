import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rows
from rows import LANE, TAP, block, block_width, box, draw_device, label, row_levels, tap_strip, via, via_fill

TRUNK_PITCH = 0.88
SUPPLY_WIDTH = 2.0

PORTS = ["INP", "INN", "CLK", "OUT", "AVDD", "DVDD", "VSS"]
NAMED = ["DP", "DN", "OP", "ON"]   # inner nets that the noise bench holds by name
rows.start("comparator", PORTS)


# BLOCKS
# A block is one kit MOS PCell: nets of its contact columns left to right and of its gates. A gate
# of None is an end dummy tied to its outer column, which the match drops. mirror() gives the
# block's image about the centre line, with each net exchanged for its twin.

TWIN = {"DP": "DN", "OP": "ON", "INP": "INN", "SET": "RES", "Q": "QB", "XB1": "XA1"}
TWIN.update({b: a for a, b in list(TWIN.items())})


def mirror(item):
    swap = lambda net: TWIN.get(net, net)
    return dict(item, cols=[swap(n) for n in item["cols"][::-1]], gates=[swap(n) for n in item["gates"][::-1]])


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
    is_p = blocks[0]["kind"] in ("p", "pl")
    well = blocks[0]["well"]
    gap = 1.0 if is_p else 0.6
    levels = row_levels(y0, len(below), len(above), max(item["w"] for item in blocks))
    tap_y, strap, active_y = levels["tap"], levels["strap"], levels["active"]
    levels_below, levels_above = list(zip(below, levels["below"])), list(zip(above, levels["above"]))
    lane_below = {net: y for nets, y in levels_below for net in level(nets) if net != "SH"}
    lane_above = {net: y for nets, y in levels_above for net in level(nets) if net != "SH"}
    for nets, y in levels_below + levels_above:
        if nets == "SH":
            box("m2", -reach, y - LANE / 2, reach, y + LANE / 2)
            via("via2", trunk_x["VSS"], y)
            trunk_y["VSS"].append(y)
    points = {(side, net): [] for side, lanes in (("below", lane_below), ("above", lane_above)) for net in lanes}

    # taps
    tap_strip(is_p, -ROW_SPAN, ROW_SPAN, tap_y, strap)
    xt = trunk_x[well]
    box("m2", -reach, strap[0], reach, strap[1])
    via_fill("via2", xt - 0.6, strap[0] + 0.1, xt + 0.6, strap[1] - 0.1)
    trunk_y[well].append(tap_y + TAP / 2)

    # devices, columns and gate straps
    # A gate riser stands at the middle of its gate run, so the risers of twins are mirror images.
    x = -row_width(blocks, gap, middle) / 2
    for number, item in enumerate(blocks):
        if number == len(blocks) // 2 and len(blocks) % 2 == 0:
            x += middle
        draw_device(item, x, active_y, tap_y, lane_below, lane_above, points, centred_risers=True, joined=INTERNAL)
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

    top_y = levels["top"]
    if is_p:
        well_top = active_y + max(item["w"] for item in blocks) + 0.62
        top_y = max(top_y, well_top + 1.9)
        box("nwell", -ROW_SPAN - 0.62, tap_y - 0.62, ROW_SPAN + 0.62, well_top)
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
frame = rows.cover_thick_oxide()

# DVDD INVERTER
y = max(y, frame.top * rows.layout.dbu) + 2.0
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
rows.write(globals().get("gds", "build/layout/comparator.gds"))
