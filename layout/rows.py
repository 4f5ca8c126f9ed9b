import os
import sys

import pya

# KIT AND LAYERS
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = None
PORTS = []


def start(name, ports):
    global top, PORTS
    top = layout.create_cell(name)
    PORTS = list(ports)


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
            sys.exit(f"{top.name}: the kit has no PCell {kind}; set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))


def micron(value):
    return f"{snap(value):g}u"


def alternating(first, second, fingers):
    return [first if k % 2 == 0 else second for k in range(fingers + 1)]


# BLOCKS
# A block is one kit MOS PCell: nets of its contact columns left to right and of its gates.
# A gate of None is an end dummy, tied to its outer column, so source, drain and gate are
# one net and the match drops it.

PCELL = {"n": "nmosHV", "p": "pmosHV", "nl": "nmos", "pl": "pmos"}


def block(kind, width, length, columns, gates, well):
    assert len(columns) == len(gates) + 1
    return {"kind": kind, "w": width, "l": length, "cols": columns, "gates": gates, "well": well}


def block_width(item):
    return len(item["gates"]) * (item["l"] + PITCH_EXTRA) + 0.3


def row_levels(y0, below, above, tallest):
    # heights of a row from its bottom y0: tap, strap, lanes under the devices, devices, lanes
    # over them and the row's top
    tap_y = y0 + 0.7
    strap = (tap_y - 0.4, tap_y + 1.1)
    below_y = [strap[1] + 0.5 + LANE / 2 + i * LANE_PITCH for i in range(below)]
    active_y = (below_y[-1] if below_y else strap[1]) + LANE / 2 + 0.6
    above_y = [active_y + tallest + 0.62 + 0.5 + LANE / 2 + i * LANE_PITCH for i in range(above)]
    top_y = above_y[-1] + LANE / 2 + 0.4 if above_y else active_y + tallest + 0.8
    return {"tap": tap_y, "strap": strap, "below": below_y, "active": active_y, "above": above_y, "top": top_y}


def tap_strip(is_p, x1, x2, tap_y, strap):
    length = x2 - x1
    place("ntap1" if is_p else "ptap1", x1, tap_y, w=micron(length), l=micron(TAP))
    box("m1", x1, tap_y + 0.09, x2, tap_y + TAP - 0.09)
    box("m2", x1, strap[0], x2, strap[1])
    for i in range(int(length // 1.0)):
        via("via1", x1 + 0.5 + i * 1.0, tap_y + TAP / 2)


def draw_device(item, x0, active_y, tap_y, lane_below, lane_above, lane_points, centred_risers=False, joined=()):
    # Columns drop to their lanes under the row or to the tap, gate straps rise to lanes over it,
    # and a gate that is a port with no lane ends in a labelled stub. Nets in joined are joined in
    # diffusion and get no column. Returns the top of the highest stub.
    fingers = len(item["gates"])
    pitch = item["l"] + PITCH_EXTRA
    w = item["w"]
    place(PCELL[item["kind"]], x0, active_y, w=micron(w * fingers), l=micron(item["l"]), ng=str(fingers))
    column_x = [x0 + 0.15 + k * pitch for k in range(fingers + 1)]
    gate_x = [x0 + 0.34 + k * pitch + item["l"] / 2 for k in range(fingers)]

    for k, net in enumerate(item["cols"]):
        if net in joined:
            continue
        xc = column_x[k]
        bottom = None
        if net in lane_below:
            bottom = lane_below[net] - LANE / 2
            via("via1", xc, lane_below[net])
            lane_points["below", net].append(xc)
        if net == item["well"]:
            bottom = tap_y + 0.09
        if bottom is None:
            sys.exit(f"{top.name}: column net {net} has no lane in its row")
        box("m1", xc - 0.15, bottom, xc + 0.15, active_y)

    bar_y = active_y + w + 0.18
    line = (bar_y + 0.09, bar_y + 0.39)
    # thin gates get a poly pad wide enough to enclose their contact
    pad = max(0.0, (0.3 - item["l"]) / 2)
    stub_top = active_y
    k = 0
    while k < fingers:
        net = item["gates"][k]
        last = k
        while last + 1 < fingers and item["gates"][last + 1] == net:
            last += 1
        x1 = gate_x[k] - item["l"] / 2 - pad
        x2 = gate_x[last] + item["l"] / 2 + pad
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
        if net not in lane_above and net not in PORTS:
            sys.exit(f"{top.name}: gate net {net} has no lane in its row")
        box("m1", min(x1, gate_x[k] - 0.15), line[0], max(x2, gate_x[k] + 0.15), line[1])
        xs = (gate_x[k] + gate_x[last]) / 2 if centred_risers else gate_x[k]
        if net in lane_above:
            box("m1", xs - 0.15, line[0], xs + 0.15, lane_above[net] + LANE / 2)
            via("via1", xs, lane_above[net])
            lane_points["above", net].append(xs)
        else:
            box("m1", xs - 0.15, line[0], xs + 0.15, line[1] + 1.2)
            label("m1", net, xs - 0.15, line[1] + 0.4, xs + 0.15, line[1] + 1.2)
            stub_top = max(stub_top, line[1] + 1.2)
        k = last + 1
    return stub_top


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
    tallest = max(item["w"] for item in blocks)
    levels = row_levels(y0, len(below), len(above), tallest)
    tap_y, strap, active_y = levels["tap"], levels["strap"], levels["active"]
    lane_below = dict(zip(below, levels["below"]))
    lane_above = dict(zip(above, levels["above"]))
    lane_points = {(side, net): [] for side, nets in (("below", below), ("above", above)) for net in nets}
    spec["active_y"] = active_y
    spec["strap"] = strap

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
        tap_strip(is_p, group["x1"], group["x2"], tap_y, strap)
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
            sys.exit(f"{top.name}: tap of {group['well']} has no way to its net")

    # devices, columns and gate straps
    stub_top = max(draw_device(item, item["x"], active_y, tap_y, lane_below, lane_above, lane_points)
                   for item in blocks)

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
            sys.exit(f"{top.name}: lane {net} connects nothing")
        box("m2", x1, y - LANE / 2, x2, y + LANE / 2)
        if net in PORTS and net not in trunk_x:
            label("m2", net, max(x1, x2 - 1.0), y - LANE / 2, x2, y + LANE / 2)
    if groups[0]["well"] in trunk_x:
        trunk_y[groups[0]["well"]].append(tap_y + TAP / 2)

    top_y = levels["top"]
    # a labelled gate stub keeps clear of the next row's tap
    top_y = max(top_y, stub_top + 1.0)
    if is_p:
        top_y = max(top_y, max(group["top"] for group in groups) + 0.62 + 1.9)
        for group in groups:
            if well_continues:
                # the supply well runs on into the next row, whose tap then serves these tops too
                group["nwell"][3] = top_y + 0.2
            box("nwell", *group["nwell"])
    return top_y


trunk_y = {}
spans = {}


# TRUNKS
# One vertical Metal3 trunk per net that joins rows, left of the rows, and one for each net in
# extra. Rows are drawn upwards from y = 0.

def draw_rows(extra=()):
    appearances = {}
    for spec in rows:
        for net in row_nets(spec):
            appearances[net] = appearances.get(net, 0) + 1
    supplies = [net for net in ("VSS", "AVDD") if net in appearances]
    trunk_nets = supplies + sorted(net for net, count in appearances.items()
                                   if count > 1 and net not in ("VSS", "AVDD"))
    trunk_nets += [net for net in extra if net not in trunk_nets]
    trunk_x = {}
    edge = -3.0
    for net in trunk_nets:
        width = TRUNK_WIDTH.get(net, LANE)
        trunk_x[net] = edge - width / 2
        edge -= width + 0.5
        trunk_y[net] = []

    for is_p in (False, True):
        ends = [arrange(spec)[-1]["x2"] for spec in rows
                if (supply_well(spec) if is_p else spec["blocks"][0]["kind"] == "n")]
        spans[is_p] = (-1.0, max(ends, default=0.0))
    y = 0.0
    for index, spec in enumerate(rows):
        continues = supply_well(spec) and index + 1 < len(rows) and supply_well(rows[index + 1])
        spec["bottom"] = y
        y = draw_row(spec, y, trunk_x, spans, continues)
        spec["top"] = y
    return trunk_x, y


def draw_trunks(trunk_x):
    for net, x in trunk_x.items():
        width = TRUNK_WIDTH.get(net, LANE)
        if not trunk_y[net]:
            sys.exit(f"{top.name}: trunk {net} joins nothing")
        y1, y2 = min(trunk_y[net]) - 1.0, max(trunk_y[net]) + 1.0
        box("m3", x - width / 2, y1, x + width / 2, y2)
        if net in PORTS:
            label("m3", net, x - width / 2, y1, x + width / 2, y1 + 2.0)


TRUNK_WIDTH = {"VSS": 2.0, "AVDD": 2.0}


# THICK GATE OXIDE AND OUTPUT
# Every device is an sg13_hv one, so one ThickGateOx covers all of them and their straps.

def cover_thick_oxide():
    # covers what is drawn so far and returns the cover
    devices = pya.Region(top.begin_shapes_rec(LAYER["activ"])) + pya.Region(top.begin_shapes_rec(LAYER["poly"]))
    frame = devices.bbox().enlarged(int(0.86 / layout.dbu))
    top.shapes(LAYER["tgo"]).insert(frame)
    return frame


def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    size = top.dbbox()
    print(f"{top.name}: {size.width():.1f} x {size.height():.1f} um, {size.width() * size.height():.0f} um2, written to {path}")
