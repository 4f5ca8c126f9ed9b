import os
import sys

import pya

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


# KIT AND LAYERS
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cccs")

LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
}.items()}

GRID = 0.005
PITCH_EXTRA = 0.38        # contact column between two gates of a kit MOS PCell
LANE = 0.38               # lane and trunk wire width, under the wide-metal threshold
LANE_PITCH = 0.8
TAP = 0.78


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                             snap(max(x1, x2)), snap(max(y1, y2))))


def via(cut, x, y):
    half = 0.095
    box(cut, x - half, y - half, x + half, y + half)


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
        pcells[key] = layout.create_cell(kind, "SG13_dev", parameters)
        if pcells[key] is None:
            sys.exit(f"cccs: the kit has no PCell {kind}; set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))


def micron(value):
    return f"{snap(value):g}u"


# BLOCKS
# A block is one kit MOS PCell: nets of its contact columns left to right and of its gates.
# A gate of None is an end dummy, tied to its outer column, so source, drain and gate are
# one net and the match drops it.

def block(kind, width, length, columns, gates, well):
    assert len(columns) == len(gates) + 1
    return {"kind": kind, "w": width, "l": length, "cols": columns, "gates": gates, "well": well}


def block_width(item):
    return len(item["gates"]) * (item["l"] + PITCH_EXTRA) + 0.3


# ROWS
# A row holds blocks side by side over one tap strip per well. Source and drain columns drop
# in Metal1 to Metal2 lanes under the row (or to the tap), gate straps rise to lanes above it,
# and lanes of nets shared between rows run left to the Metal3 trunks.

rows = []


def row(blocks, below, above, gaps=None, start=0.0):
    rows.append({"blocks": blocks, "below": below, "above": above, "gaps": gaps or {}, "start": start})


def row_nets(spec):
    # a net with lanes both under and over one row counts twice, so a trunk joins the two
    return (list(spec["below"]) + list(spec["above"])
            + sorted({item["well"] for item in spec["blocks"]} - set(spec["below"])))


def arrange(spec):
    # block positions and one tap group per run of blocks on one well
    is_p = spec["blocks"][0]["kind"] == "p"
    x = spec["start"]
    groups = []
    for index, item in enumerate(spec["blocks"]):
        x += spec["gaps"].get(index, 0.0)
        if not groups or groups[-1]["well"] != item["well"]:
            if groups:
                x += 4.5 if is_p else 1.0
            groups.append({"well": item["well"], "x1": x - 1.0, "x2": x})
        item["x"] = x
        x += block_width(item)
        groups[-1]["x2"] = x
        x += 1.0 if is_p else 0.6
    return groups


def supply_well(spec):
    return spec["blocks"][0]["kind"] == "p" and all(item["well"] == "AVDD" for item in spec["blocks"])


def draw_row(spec, y0, trunk_x, spans, well_continues):
    blocks, below, above = spec["blocks"], spec["below"], spec["above"]
    is_p = blocks[0]["kind"] == "p"
    tap_y = y0 + 0.7
    strap = (tap_y - 0.4, tap_y + 1.1)
    spec["strap"] = strap
    lane_below = {net: strap[1] + 0.5 + LANE / 2 + i * LANE_PITCH for i, net in enumerate(below)}
    active_y = (max(lane_below.values()) if below else strap[1]) + LANE / 2 + 0.6
    tallest = max(item["w"] for item in blocks)
    lane_above = {net: active_y + tallest + 0.62 + 0.5 + LANE / 2 + i * LANE_PITCH
                  for i, net in enumerate(above)}
    lane_points = {(side, net): [] for side, nets in (("below", below), ("above", above)) for net in nets}

    # placement and taps per well
    groups = arrange(spec)
    for group in groups:
        group["top"] = active_y + max(item["w"] for item in blocks
                                      if item["well"] == group["well"] and group["x1"] < item["x"] < group["x2"])
    if supply_well(spec) or not is_p:
        # Rows on the supply well alone share one width, so their wells stack without notches, and
        # NMOS rows share another, so a tap over a tall row reaches the far ends of its fingers.
        groups[0]["x1"], groups[0]["x2"] = spans[is_p]

    for number, group in enumerate(groups):
        length = group["x2"] - group["x1"]
        place("ntap1" if is_p else "ptap1", group["x1"], tap_y, w=micron(length), l=micron(TAP))
        box("m1", group["x1"], tap_y + 0.09, group["x2"], tap_y + TAP - 0.09)
        box("m2", group["x1"], strap[0], group["x2"], strap[1])
        for i in range(int(length // 1.0)):
            via("via1", group["x1"] + 0.5 + i * 1.0, tap_y + TAP / 2)
        if is_p:
            group["nwell"] = [group["x1"] - 0.62, tap_y - 0.62, group["x2"] + 0.62, group["top"] + 0.62]
        if number == 0 and group["well"] in trunk_x:
            # the first tap of a row runs left to its trunk in Metal1 and Metal2
            xt = trunk_x[group["well"]]
            box("m1", xt - 0.5, tap_y + 0.09, group["x1"], tap_y + TAP - 0.09)
            box("m2", xt - 0.5, strap[0], group["x1"], strap[1])
            via_fill("via2", xt - 0.3, strap[0] + 0.1, xt + 0.3, strap[1] - 0.1)
        elif group["well"] in lane_below:
            # a later tap reaches its net through a Metal1 riser to the lane
            xs = group["x1"] + 0.3
            box("m1", xs - 0.15, tap_y + 0.09, xs + 0.15, lane_below[group["well"]] + LANE / 2)
            via("via1", xs, lane_below[group["well"]])
            lane_points["below", group["well"]].append(xs)
        elif not any(group["well"] in item["cols"] for item in blocks):
            sys.exit(f"cccs: tap of {group['well']} has no way to its net")

    # devices, columns and gate straps
    for item in blocks:
        fingers = len(item["gates"])
        pitch = item["l"] + PITCH_EXTRA
        x0, w = item["x"], item["w"]
        place("pmosHV" if item["kind"] == "p" else "nmosHV", x0, active_y,
              w=micron(w * fingers), l=micron(item["l"]), ng=str(fingers))
        column_x = [x0 + 0.15 + k * pitch for k in range(fingers + 1)]
        gate_x = [x0 + 0.34 + k * pitch + item["l"] / 2 for k in range(fingers)]

        for k, net in enumerate(item["cols"]):
            xc = column_x[k]
            bottom = None
            if net in lane_below:
                bottom = lane_below[net] - LANE / 2
                via("via1", xc, lane_below[net])
                lane_points["below", net].append(xc)
            if net == item["well"]:
                bottom = tap_y + 0.09
            if bottom is None:
                sys.exit(f"cccs: column net {net} has no lane in its row")
            box("m1", xc - 0.15, bottom, xc + 0.15, active_y)

        bar_y = active_y + w + 0.18
        line = (bar_y + 0.09, bar_y + 0.39)
        k = 0
        while k < fingers:
            net = item["gates"][k]
            last = k
            while last + 1 < fingers and item["gates"][last + 1] == net:
                last += 1
            x1 = gate_x[k] - item["l"] / 2
            x2 = gate_x[last] + item["l"] / 2
            box("poly", x1, bar_y, x2, bar_y + 0.44)
            for g in range(k, last + 1):
                box("cont", gate_x[g] - 0.08, bar_y + 0.14, gate_x[g] + 0.08, bar_y + 0.30)
            if net is None:
                # end dummies: the strap hooks over to the outer column
                outer = column_x[0] if k == 0 else column_x[fingers]
                box("m1", min(gate_x[k] - 0.15, outer - 0.15), line[0],
                    max(gate_x[last] + 0.15, outer + 0.15), line[1])
                box("m1", outer - 0.15, active_y + w - 0.1, outer + 0.15, line[1])
                k = last + 1
                continue
            box("m1", min(x1, gate_x[k] - 0.15), line[0], max(x2, gate_x[k] + 0.15), line[1])
            xs = gate_x[k]
            if net in lane_above:
                box("m1", xs - 0.15, line[0], xs + 0.15, lane_above[net] + LANE / 2)
                via("via1", xs, lane_above[net])
                lane_points["above", net].append(xs)
            else:
                # a gate that is a port of its own ends in a labelled Metal1 stub
                box("m1", xs - 0.15, line[0], xs + 0.15, line[1] + 1.2)
                label("m1", net, xs - 0.15, line[1] + 0.4, xs + 0.15, line[1] + 1.2)
            k = last + 1

    # lanes
    for (side, net), points in lane_points.items():
        y = lane_below[net] if side == "below" else lane_above[net]
        x1 = min(points) - 0.3 if points else None
        x2 = max(points) + 0.3 if points else None
        if net in trunk_x:
            x1 = min(x1 if x1 is not None else 0.0, trunk_x[net] - 0.3)
            x2 = max(x2 if x2 is not None else 0.0, trunk_x[net] + 0.3)
            via("via2", trunk_x[net], y)
            trunk_y[net].append(y)
        if x1 is None:
            sys.exit(f"cccs: lane {net} connects nothing")
        box("m2", x1, y - LANE / 2, x2, y + LANE / 2)
        if net in PORTS and net not in trunk_x:
            label("m2", net, max(x1, x2 - 1.0), y - LANE / 2, x2, y + LANE / 2)
    if groups[0]["well"] in trunk_x:
        trunk_y[groups[0]["well"]].append(tap_y + TAP / 2)

    top_y = max(lane_above.values()) + LANE / 2 + 0.4 if above else active_y + tallest + 0.8
    if is_p:
        top_y = max(top_y, max(group["top"] for group in groups) + 0.62 + 1.9)
        for group in groups:
            if well_continues:
                # the supply well runs on into the next row, whose tap then serves these tops too
                group["nwell"][3] = top_y + 0.2
            box("nwell", *group["nwell"])
    return top_y


trunk_y = {}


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


def alternating(first, second, fingers):
    return [first if k % 2 == 0 else second for k in range(fingers + 1)]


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
# One vertical Metal3 trunk per net that joins rows, left of the rows.
appearances = {}
for spec in rows:
    for net in row_nets(spec):
        appearances[net] = appearances.get(net, 0) + 1
trunk_nets = ["VSS", "AVDD"] + sorted(net for net, count in appearances.items()
                                      if count > 1 and net not in ("VSS", "AVDD"))
if "Y" not in trunk_nets:
    trunk_nets.append("Y")
TRUNK_WIDTH = {"VSS": 2.0, "AVDD": 2.0}
trunk_x = {}
edge = -3.0
for net in trunk_nets:
    width = TRUNK_WIDTH.get(net, LANE)
    trunk_x[net] = edge - width / 2
    edge -= width + 0.5
    trunk_y[net] = []

spans = {is_p: (-1.0, max(arrange(spec)[-1]["x2"] for spec in rows
                          if (supply_well(spec) if is_p else spec["blocks"][0]["kind"] == "n")))
         for is_p in (False, True)}
y = 0.0
for index, spec in enumerate(rows):
    continues = supply_well(spec) and index + 1 < len(rows) and supply_well(rows[index + 1])
    spec["bottom"] = y
    y = draw_row(spec, y, trunk_x, spans, continues)
    spec["top"] = y

# CAPACITOR
# XCC lies right of the sink cascode, input cell and amplifier rows, between the two mirror arrays
# and over no device, so it sits on neither mirror's centroid. Its bottom plate drops through a
# Metal4 pad onto the VSS tap strap of the amplifier row, and its top plate reaches the Y trunk
# through a TopMetal1 tab and a Metal5 island clear of the plate.
w, l = SIZES["XCC"][1], SIZES["XCC"][2]
window = (rows[len(sink) - 1]["top"], next(spec for spec in rows if source_cascode_out in spec["blocks"])["bottom"])
beside = [spec for spec in rows if window[0] <= spec["bottom"] < window[1]]
left = max(item["x"] + block_width(item) for spec in beside for item in spec["blocks"])
right = top.dbbox().right
cap_x, cap_y = (left + right - w) / 2, (window[0] + window[1] - l) / 2
assert left + 5.0 < cap_x - 0.6 and cap_x + w + 0.6 < right and window[0] < cap_y - 0.6 < cap_y + l + 0.6 < window[1]
place("cmim", cap_x, cap_y, w=micron(w), l=micron(l))

strap = next(spec for spec in rows if amplifier in spec["blocks"])["strap"]
xp = cap_x + 2.0
assert cap_y + 1.0 < strap[0] and strap[1] < cap_y + l - 1.0 and xp + 1.0 < spans[False][1]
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
trunk_y["Y"].append(cap_y + l / 2)

for net in trunk_nets:
    width = TRUNK_WIDTH.get(net, LANE)
    if not trunk_y[net]:
        sys.exit(f"cccs: trunk {net} joins nothing")
    y1, y2 = min(trunk_y[net]) - 1.0, max(trunk_y[net]) + 1.0
    box("m3", trunk_x[net] - width / 2, y1, trunk_x[net] + width / 2, y2)
    if net in PORTS:
        label("m3", net, trunk_x[net] - width / 2, y1, trunk_x[net] + width / 2, y1 + 2.0)

# THICK GATE OXIDE
# Every device is an sg13_hv one, so one ThickGateOx covers all of them and their straps.
devices = pya.Region(top.begin_shapes_rec(LAYER["activ"])) + pya.Region(top.begin_shapes_rec(LAYER["poly"]))
frame = devices.bbox()
top.shapes(LAYER["tgo"]).insert(frame.enlarged(int(0.86 / layout.dbu)))

# WRITE
out = globals().get("gds", "build/layout/cccs.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
area = top.dbbox().width() * top.dbbox().height()
print(f"cccs: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {area:.0f} um2, written to {out}")
