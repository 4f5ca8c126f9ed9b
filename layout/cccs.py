import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rows
from rows import alternating, block, block_width, box, micron, place, row, via_fill

# SIZES
# From spice/cccs.spice: type, total width and length in um, fingers as drawn, copies (m).
# Fingers as drawn may differ from the netlist's ng, which the match ignores.
SIZES = {
    "XMN1": ("n", 24, 2, 4, 1),
    "XMN3": ("n", 24, 2, 4, 1),
    "XMP1": ("p", 60, 2, 6, 1),
    "XMP3": ("p", 60, 2, 6, 1),
    "XMNMI": ("n", 6.8, 10, 1, 25),
    "XMNMO": ("n", 6.8, 10, 1, 100),
    "XMNCI": ("n", 180, 2, 9, 1),
    "XMNCO": ("n", 720, 2, 36, 1),
    "XMPMI": ("p", 7, 5, 1, 25),
    "XMPMO": ("p", 7, 5, 1, 97),
    "XMPMF": ("p", 5.2, 5, 1, 1),
    "XMPCI": ("p", 240, 2, 12, 1),
    "XMPCO": ("p", 960, 2, 48, 1),
    "XMPT0": ("p", 1.9, 5, 1, 1),   # each leg device has its twin XMPT0S..XMPTRS above it in series
    "XMPT1": ("p", 1.9, 5, 1, 2),
    "XMPT2": ("p", 1.9, 5, 1, 4),
    "XMPT3": ("p", 1.9, 5, 1, 8),
    "XMPT4": ("p", 1.9, 5, 1, 16),
    "XMPTR": ("p", 0.95, 5, 1, 1),
    "SWITCH": ("p", 1, 0.5, 1, 1),  # each of XMS0..XMS4, XMSR, XMU0..XMU4, XMUR
    "XMBN2": ("n", 26, 2, 4, 1),
    "XMBN1": ("n", 1.2, 3, 1, 1),
    "XMBP2": ("p", 34, 2, 4, 1),
    "XMBP1": ("p", 3, 2, 1, 1),
    "XMOA": ("n", 40, 4, 4, 1),
    "XMOB": ("n", 40, 4, 4, 1),
    "XMLA": ("p", 6, 8, 1, 1),
    "XMLB": ("p", 6, 8, 1, 1),
    "XCC": ("c", 45, 45, 1, 1),
}

PORTS = ("AVDD VSS X VMID OUT AMP Y ISRC ISNK ITAIL ICASN ICASP "
         "T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 RND RNDB").split()


def finger(name):
    kind, width, length, fingers, copies = SIZES[name]
    return width / fingers, length


rows.start("cccs", PORTS)


# MIRROR ARRAYS
# One finger is one unit, and a drain column serves the two fingers beside it, which belong to
# one device. A row of an odd number of units therefore ends on one lone drain, with a dummy
# beyond it shorted to that drain. The rows under the middle one start on a source and are
# listed below; the rows over it are the same rows turned by 180 degrees, so the array is point
# symmetric but for its middle row, whose input units sit about its own centre. Each entry is
# (units, input pairs counted from the source end, whether the lone unit is an input).

def mirror_rows(table, middle, slots, gate, source, input_drain, output_drain, kind, name):
    width, length = finger(name)
    turned = [(units, {(units - 3) // 2 - k for k in pairs}, single, False)
              for units, pairs, single in reversed(table)]
    plan = [(units, set(pairs), single, True) for units, pairs, single in table + [middle]] + turned
    blocks, places = [], {input_drain: [], output_drain: []}
    for number, (units, pairs, single_in, from_source) in enumerate(plan):
        assert units % 2 == 1 and units <= slots
        columns, offset = [], (slots - units) // 2
        for c in range(units + 1):
            if (c % 2 == 0) == from_source:
                columns.append(source)
                continue
            lone = c == (units if from_source else 0)
            pair = (c - 1) // 2 if from_source else c // 2 - 1
            drain = input_drain if (single_in if lone else pair in pairs) else output_drain
            columns.append(drain)
            for unit in ((c - 1,) if from_source else (0,)) if lone else (c - 1, c):
                places[drain].append((offset + unit, number))
        pad = offset + 1
        blocks.append(block(kind, width, length, [columns[0]] * pad + columns + [columns[-1]] * pad,
                            [None] * pad + [gate] * units + [None] * pad, source))
    return blocks, places


def centroid(points):
    return (sum(x for x, y in points) / len(points), sum(y for x, y in points) / len(points))


def check_mirror(places, input_name, output_name, input_drain, output_drain):
    assert len(places[input_drain]) == SIZES[input_name][4], input_name
    assert len(places[output_drain]) == SIZES[output_name][4], output_name
    first, second = centroid(places[input_drain]), centroid(places[output_drain])
    assert abs(first[0] - second[0]) < 1e-9 and abs(first[1] - second[1]) < 1e-9, (first, second)


# SINK MIRROR 25 : 100
# Nine rows of 13 or 15 units, the shorter rows padded with dummies to 15
SINK_TABLE = [(13, (1,), False), (15, (4,), True), (13, (4,), False), (15, (2,), True)]
SINK_MIDDLE = (13, (1, 3), True)
sink, sink_places = mirror_rows(SINK_TABLE, SINK_MIDDLE, 15, "NIN", "VSS", "NA", "NB", "n", "XMNMI")
check_mirror(sink_places, "XMNMI", "XMNMO", "NA", "NB")
for item in sink:
    row([item], ["NA", "NB"], ["NIN"])


# SINK CASCODES
w, l = finger("XMNCO")
cascode_out = block("n", w, l, alternating("NB", "OUT", 36), ["ICASN"] * 36, "VSS")
w, l = finger("XMNCI")
cascode_in = block("n", w, l, alternating("NA", "NIN", 9), ["ICASN"] * 9, "VSS")
row([cascode_in, cascode_out], ["NA", "NIN", "NB", "OUT"], ["ICASN"])

# NMOS INPUT PAIR, LOOP AMPLIFIER INPUTS, NMOS CASCODE BIAS
# MN1 in two halves either side of MN3; the amplifier's inputs as MOA MOB MOB MOA by pairs
w, l = finger("XMN1")
mn1_left = block("n", w, l, ["X", "X", "PIN", "X"], [None, "ISRC", "ISRC"], "VSS")
mn3 = block("n", w, l, alternating("Y", "ISRC", 4), ["ISRC"] * 4, "VSS")
mn1_right = block("n", w, l, ["X", "PIN", "X", "X"], ["ISRC", "ISRC", None], "VSS")
w, l = finger("XMOA")
amplifier = block("n", w, l,
                  ["ITAIL", "ITAIL", "OA", "ITAIL", "AMP", "ITAIL", "AMP", "ITAIL", "OA", "ITAIL", "ITAIL"],
                  [None, "VMID", "VMID", "X", "X", "X", "X", "VMID", "VMID", None], "VSS")
w, l = finger("XMBN2")
bias_n2 = block("n", w, l, alternating("NBN", "ICASN", 4), ["ICASN"] * 4, "VSS")
w, l = finger("XMBN1")
bias_n1 = block("n", w, l, ["NBN", "VSS"], ["ICASN"], "VSS")
row([mn1_left, mn3, mn1_right, amplifier, bias_n2, bias_n1],
    ["X", "PIN", "Y", "ISRC", "ITAIL", "OA", "AMP", "NBN", "ICASN"],
    ["ISRC", "VMID", "X", "ICASN"], gaps={3: 4.0})

# PMOS INPUT PAIR IN OWN WELLS, AMPLIFIER LOADS
w, l = finger("XMP1")
mp1_left = block("p", w, l, ["X", "X", "NIN", "X", "NIN"], [None, "ISNK", "ISNK", "ISNK"], "X")
mp3 = block("p", w, l, alternating("Y", "ISNK", 6), ["ISNK"] * 6, "Y")
mp1_right = block("p", w, l, ["NIN", "X", "NIN", "X", "X"], ["ISNK", "ISNK", "ISNK", None], "X")
w, l = finger("XMLA")
loads = block("p", w, l, ["OA", "AVDD", "AMP"], ["OA", "OA"], "AVDD")
w, l = finger("XMBP2")
bias_p2 = block("p", w, l, alternating("NBP", "ICASP", 4), ["ICASP"] * 4, "AVDD")
w, l = finger("XMBP1")
bias_p1 = block("p", w, l, ["NBP", "AVDD"], ["ICASP"], "AVDD")
row([mp1_left, mp3, mp1_right, loads, bias_p2, bias_p1],
    ["X", "NIN", "Y", "ISNK", "OA", "AMP", "AVDD", "NBP", "ICASP"], ["ISNK", "OA", "ICASP"])

# SOURCE CASCODES AND TRIM GATE SWITCHES
w, l = finger("XMPCO")
source_cascode_out = block("p", w, l, alternating("PB", "OUT", 48), ["ICASP"] * 48, "AVDD")
w, l = finger("XMPCI")
source_cascode_in = block("p", w, l, alternating("PA", "PIN", 12), ["ICASP"] * 12, "AVDD")
w, l = finger("SWITCH")
switches = block("p", w, l,
                 ["PIN", "G0", "AVDD", "G1", "PIN", "G2", "AVDD", "G3", "PIN", "G4", "AVDD", "GR", "PIN"],
                 ["TB0", "T0", "T1", "TB1", "TB2", "T2", "T3", "TB3", "TB4", "T4", "RND", "RNDB"], "AVDD")
row([source_cascode_in, source_cascode_out, switches],
    ["PA", "PIN", "PB", "OUT", "G0", "G1", "G2", "G3", "G4", "GR"], ["ICASP"])

# SOURCE MIRROR 25 : 97.74 WITH TRIM LEGS
# Five mirror rows of 25 or 21 units hold the input and 96 units of the main device. The rest of
# the main device (one unit and XMPMF) and every trim leg are split into two halves: one in the
# leg row under the middle mirror row, the other turned by 180 degrees in the leg row over it, so
# all of them share the mirror's centroid. An LSB of leg is a stack of two devices whose middle
# column is the leg's series node; the stacks of one leg are tied on that node, as in the netlist.
SOURCE_TABLE = [(25, (3, 8), True), (25, (1, 6), True)]
SOURCE_MIDDLE = (21, (2, 5), True)
SOURCE_ARRAY_OUTPUT = 96
source, source_places = mirror_rows(SOURCE_TABLE, SOURCE_MIDDLE, 25, "PIN", "AVDD", "PA", "PB", "p", "XMPMI")
assert len(source_places["PA"]) == SIZES["XMPMI"][4]
assert len(source_places["PB"]) == SOURCE_ARRAY_OUTPUT
assert centroid(source_places["PA"]) == centroid(source_places["PB"])

# stacks of the binary legs in each leg row, interleaved about the row's centre
LEG_ORDER = ["G4", "G3", "G4", "G2", "G4", "G3", "G4", "G1", "G4", "G3", "G4", "G2", "G4", "G3", "G4"]
LEGS = {"G0": "XMPT0", "G1": "XMPT1", "G2": "XMPT2", "G3": "XMPT3", "G4": "XMPT4", "GR": "XMPTR"}
for gate in ("G1", "G2", "G3", "G4"):
    assert 2 * LEG_ORDER.count(gate) == SIZES[LEGS[gate]][4], gate
    assert SIZES[LEGS[gate]][1] == SIZES["XMPT1"][1], gate


def series_node(gate):
    return "T" + gate[1:] + "S"


def leg_row_blocks():
    length = SIZES["XMPMO"][2]
    rest = (SIZES["XMPMO"][4] - SOURCE_ARRAY_OUTPUT) * SIZES["XMPMO"][1] + SIZES["XMPMF"][1]
    blocks = [block("p", rest / 2, length, ["AVDD", "PB"], ["PIN"], "AVDD")]
    for gate in ("G0", "GR"):
        width = SIZES[LEGS[gate]][1] / 2
        blocks.append(block("p", width, length, ["PB", series_node(gate), "AVDD"], [gate, gate], "AVDD"))
    columns, gates = ["PB"], []
    for stack, gate in enumerate(LEG_ORDER):
        columns += [series_node(gate), "AVDD" if stack % 2 == 0 else "PB"]
        gates += [gate, gate]
    blocks.insert(2, block("p", SIZES["XMPT1"][1], length, columns, gates, "AVDD"))
    return blocks


def leg_row(turned):
    blocks = leg_row_blocks()
    if turned:
        blocks = [dict(item, cols=item["cols"][::-1], gates=item["gates"][::-1]) for item in blocks[::-1]]
    first, last = blocks[0], blocks[-1]
    first["cols"], first["gates"] = [first["cols"][0]] + first["cols"], [None] + first["gates"]
    last["cols"], last["gates"] = last["cols"] + [last["cols"][-1]], last["gates"] + [None]
    return blocks


# every row of the array is centred on one vertical axis
legs = [leg_row(False), leg_row(True)]
leg_span = sum(block_width(item) for item in legs[0]) + 1.0 * (len(legs[0]) - 1)
axis = max(leg_span, block_width(source[0])) / 2
middle = len(source) // 2
for index, item in enumerate(source):
    if index == middle:
        row(legs[0], ["PB"] + [series_node(gate) for gate in LEGS], ["PIN"] + list(LEGS), start=axis - leg_span / 2)
    row([item], ["PA", "PB"], ["PIN"], start=axis - block_width(item) / 2)
    if index == middle:
        row(legs[1], ["PB"] + [series_node(gate) for gate in LEGS], ["PIN"] + list(LEGS), start=axis - leg_span / 2)


# TRUNKS
# One vertical Metal3 trunk per net that joins rows, left of the rows, and one for Y, which the
# capacitor's top plate reaches.
trunk_x, _ = rows.draw_rows(extra=["Y"])

# CAPACITOR
# XCC lies right of the sink cascode, input cell and amplifier rows, between the two mirror arrays
# and over no device, so it sits on neither mirror's centroid. Its bottom plate drops through a
# Metal4 pad onto the VSS tap strap of the amplifier row, and its top plate reaches the Y trunk
# through a TopMetal1 tab and a Metal5 island clear of the plate.
w, l = SIZES["XCC"][1], SIZES["XCC"][2]
window = (rows.rows[len(sink) - 1]["top"],
          next(spec for spec in rows.rows if source_cascode_out in spec["blocks"])["bottom"])
beside = [spec for spec in rows.rows if window[0] <= spec["bottom"] < window[1]]
left = max(item["x"] + block_width(item) for spec in beside for item in spec["blocks"])
right = rows.top.dbbox().right
cap_x, cap_y = (left + right - w) / 2, (window[0] + window[1] - l) / 2
assert left + 5.0 < cap_x - 0.6 and cap_x + w + 0.6 < right and window[0] < cap_y - 0.6 < cap_y + l + 0.6 < window[1]
place("cmim", cap_x, cap_y, w=micron(w), l=micron(l))

strap = next(spec for spec in rows.rows if amplifier in spec["blocks"])["strap"]
xp = cap_x + 2.0
assert cap_y + 1.0 < strap[0] and strap[1] < cap_y + l - 1.0 and xp + 1.0 < rows.spans[False][1]
box("m4", xp - 0.8, strap[0], xp + 0.8, strap[1])
via_fill("via4", xp - 0.8, strap[0], xp + 0.8, strap[1])
via_fill("via3", xp - 0.8, strap[0], xp + 0.8, strap[1])
box("m3", xp - 0.8, strap[0], xp + 0.8, strap[1])
via_fill("via2", xp - 0.8, strap[0] + 0.1, xp + 0.8, strap[1] - 0.1)

xy = trunk_x["Y"]
tab = (cap_y + l / 2 - 1.5, cap_y + l / 2 + 1.5)
box("topmetal1", xy - 1.5, tab[0], cap_x + 2.0, tab[1])
box("m5", xy - 1.0, tab[0] + 0.25, xy + 1.0, tab[1] - 0.25)
box("topvia1", xy - 0.21, cap_y + l / 2 - 0.21, xy + 0.21, cap_y + l / 2 + 0.21)
box("m4", xy - 0.5, tab[0] + 0.25, xy + 0.5, tab[1] - 0.25)
via_fill("via4", xy - 0.5, tab[0] + 0.25, xy + 0.5, tab[1] - 0.25)
via_fill("via3", xy - 0.3, cap_y + l / 2 - 0.5, xy + 0.3, cap_y + l / 2 + 0.5)
rows.trunk_y["Y"].append(cap_y + l / 2)
rows.draw_trunks(trunk_x)

# THICK GATE OXIDE AND OUTPUT
rows.cover_thick_oxide()
rows.write(globals().get("gds", "build/layout/cccs.gds"))
