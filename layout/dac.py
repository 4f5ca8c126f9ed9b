import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rows
from rows import alternating, block, box, micron, place, row, via

BITS = 6
PORTS = ["AVDD", "VSS", "IBIAS", "PG", "PC", "X", "VMID"] + [f"{prefix}{bit}" for prefix in ("P", "PB", "N", "NB")
                                                              for bit in range(BITS)]
rows.start("dac", PORTS)

# SIZES
# From spice/dac.spice. The PMOS mirror and its cascodes keep the netlist's 1 um fingers, since the
# bias block's copies of the reference count such fingers: wider ones moved its currents by 5%.
# The NMOS bank and its reference only mirror each other, so their fingers are 2 um (half a unit)
# and their cascodes' 4 um, the reference's cascode 64 fingers of 3.97 um (254.08 um). The match
# ignores the finger count.
P_MIRROR = (1.0, 12.0)
P_CASCODE = (1.0, 1.0)
N_MIRROR = (2.0, 20.0)
N_CASCODE = (4.0, 1.0)
N_REFERENCE_CASCODE = (3.97, 1.0)
SWITCH = (1.0, 0.5)
UNITS = {**{f"b{bit}": 2 ** bit for bit in range(BITS)}, "R": 63.5, "N": 63.5}


# MIRROR ARRAYS
# A slot is one DAC unit: four PMOS fingers on two drain columns, or two NMOS stacks (lower, upper,
# upper, lower) about their drain column. Slots share their source columns, so a row needs no break
# between devices. Each reference of 63.5 units has one half slot: two PMOS fingers (R/2, N/2 in a
# row), or one NMOS stack whose drain column is the row's last, with a dummy beyond it shorted to
# that drain.
# Rows of one reference alternate with bank rows, and the bank rows are point symmetric about the
# array's centre, so each bit's centroid is the array's. The mixed rows by the centre keep the
# references' centroids within a micron or two of it (printed below).

P_DRAIN = {**{f"b{bit}": f"pm{bit}" for bit in range(BITS)}, "R": "ref_mid", "N": "ndac_mid"}
N_NODES = {**{f"b{bit}": (f"nm{bit}", f"nl{bit}") for bit in range(BITS)}, "R": ("NG", "nref_low")}


def bank_row(counts):
    return [name for name, count in counts for _ in range(count)]


def turned(slots):
    return slots[::-1]


def pmos_plan():
    r, n = ["R"] * 9, ["N"] * 9
    top = [bank_row([("b5", 9)]), bank_row([("b5", 5), ("b4", 4)]),
           bank_row([("b4", 3), ("b3", 3), ("b2", 2), ("b1", 1)])]
    middle = ["b5", "b4", "b3", "b5", "b0", "b5", "b3", "b4", "b5"]
    plan = [(r, None, None), (top[0], None, None), (n, None, None),
            (n, None, None), (top[1], None, None), (r, None, None),
            (r, None, None), (top[2], None, None), (n, None, None),
            (["R"] * 4 + ["R/2", "R"] + ["N"] * 4, None, None), (middle, None, None),
            (["N"] * 4 + ["N/2", "N"] + ["R"] * 4, None, None),
            (n, None, None), (turned(top[2]), None, None), (r, None, None),
            (r, None, None), (turned(top[1]), None, None), (n, None, None),
            (n, None, None), (turned(top[0]), None, None), (r, None, None)]
    return plan


def nmos_plan():
    r = ["R"] * 6
    top = [bank_row([("b5", 6)]), bank_row([("b5", 6)]), bank_row([("b5", 3), ("b4", 3)]),
           bank_row([("b4", 5), ("b3", 1)]), bank_row([("b3", 3), ("b2", 2), ("b1", 1)])]
    plan = []
    for index in range(5):
        plan += [(r, None, None), (top[index], None, None)]
    plan.append((["R", "b5", "b0", "R", "b5", "R"], "R", None))
    for index in reversed(range(5)):
        plan += [(turned(top[index]), None, None), (r, None, None)]
    return plan


def pmos_gate(name):
    # the reference's gate is its diode node IBIAS, which XRG ties to PG
    return "IBIAS" if name == "R" else "PG"


def pmos_row(slots, left_half, right_half):
    columns, gates, lanes = ["AVDD"], [], []
    for name in slots:
        fingers = 2 if name.endswith("/2") else 4
        name = name.removesuffix("/2")
        columns += [P_DRAIN[name], "AVDD"] * (fingers // 2)
        gates += [pmos_gate(name)] * fingers
    if left_half:
        columns, gates = ["AVDD", P_DRAIN[left_half]] + columns, [pmos_gate(left_half)] * 2 + gates
    if right_half:
        columns, gates = columns + [P_DRAIN[right_half], "AVDD"], gates + [pmos_gate(right_half)] * 2
    columns = [columns[0]] + columns + [columns[-1]]
    gates = [None] + gates + [None]
    for net in columns:
        if net != "AVDD" and net not in lanes:
            lanes.append(net)
    return block("p", *P_MIRROR, columns, gates, "AVDD"), lanes, sorted({gate for gate in gates if gate})


def nmos_row(slots, left_half, right_half):
    columns, gates, lanes = ["VSS"], [], []
    for name in slots:
        drain, middle = N_NODES[name]
        columns += [middle, drain, middle, "VSS"]
        gates += ["NG"] * 4
    if left_half:
        drain, middle = N_NODES[left_half]
        columns, gates = [drain, middle] + columns, ["NG", "NG"] + gates
    if right_half:
        drain, middle = N_NODES[right_half]
        columns, gates = columns + [middle, drain], gates + ["NG", "NG"]
    columns = [columns[0]] + columns + [columns[-1]]
    gates = [None] + gates + [None]
    for net in columns:
        if net != "VSS" and net not in lanes:
            lanes.append(net)
    return block("n", *N_MIRROR, columns, gates, "VSS"), lanes


def dummy_row(neighbour):
    fingers = len(neighbour["gates"])
    return block(neighbour["kind"], neighbour["w"], neighbour["l"], [neighbour["well"]] * (fingers + 1),
                 [None] * fingers, neighbour["well"])


def padded(item, fingers):
    extra = fingers - len(item["gates"])
    return block(item["kind"], item["w"], item["l"], item["cols"] + [item["cols"][-1]] * extra,
                 item["gates"] + [None] * extra, item["well"])


def check_counts(plan, names):
    units = {}
    for slots, left_half, right_half in plan:
        for name in slots:
            base = name.removesuffix("/2")
            units[base] = units.get(base, 0) + (0.5 if name.endswith("/2") else 1)
        for name in (left_half, right_half):
            if name:
                units[name] = units.get(name, 0) + 0.5
    assert units == {name: UNITS[name] for name in names}, units


pmos = pmos_plan()
nmos = nmos_plan()
check_counts(pmos, list(UNITS))
check_counts(nmos, [name for name in UNITS if name != "N"])

# ROWS
# From the bottom: NMOS switches, NMOS cascodes, the NMOS array, the PMOS array (each array between
# its rows of dummies), the PMOS bank's cascodes with its switches, and the references' cascodes.
n_switches = block("n", *SWITCH,
                   ["X", "nd0", "VMID", "nd1", "X", "nd2", "VMID", "nd3", "X", "nd4", "VMID", "nd5", "X"],
                   ["N0", "NB0", "NB1", "N1", "N2", "NB2", "NB3", "N3", "N4", "NB4", "NB5", "N5"], "VSS")
row([n_switches], ["X", "VMID"] + [f"nd{bit}" for bit in range(BITS)], [])

n_cascodes = [block("n", *N_REFERENCE_CASCODE, alternating("NG", "NDAC", 64), ["NDAC"] * 64, "VSS")]
n_cascodes += [block("n", *N_CASCODE, alternating(f"nm{bit}", f"nd{bit}", 2 ** bit), ["NDAC"] * 2 ** bit, "VSS")
               for bit in range(BITS)]
row(n_cascodes, ["NG", "NDAC"] + [f"nm{bit}" for bit in range(BITS)] + [f"nd{bit}" for bit in range(BITS)], ["NDAC"])

# Each array lies between two rows of shorted dummies, and its rows are filled out with dummies at
# their right end to the length of its longest row, the one with a reference's half slot. Every unit
# then has a neighbour of its own kind above and below it as well as beside it.
array_rows = {"n": [], "p": []}
n_items = [(*nmos_row(*spec), ["NG"]) for spec in nmos]
p_items = [pmos_row(*spec) for spec in pmos]
for side, items in (("n", n_items), ("p", p_items)):
    fingers = max(len(item["gates"]) for item, _, _ in items)
    items = [(padded(item, fingers), lanes, gate_lanes) for item, lanes, gate_lanes in items]
    row([dummy_row(items[0][0])], [], [])
    for item, lanes, gate_lanes in items:
        row([item], lanes, gate_lanes)
        array_rows[side].append(rows.rows[-1])
    row([dummy_row(items[-1][0])], [], [])

p_cascodes = [block("p", *P_CASCODE, alternating(f"pm{bit}", f"pd{bit}", 4 * 2 ** bit), ["PC"] * 4 * 2 ** bit,
                    "AVDD") for bit in range(BITS)]
p_switches = block("p", *SWITCH,
                   ["X", "pd0", "VMID", "pd1", "X", "pd2", "VMID", "pd3", "X", "pd4", "VMID", "pd5", "X"],
                   ["PB0", "P0", "P1", "PB1", "PB2", "P2", "P3", "PB3", "PB4", "P4", "P5", "PB5"], "AVDD")
row(p_cascodes + [p_switches], [f"pm{bit}" for bit in range(BITS)] + [f"pd{bit}" for bit in range(BITS)]
    + ["X", "VMID"], ["PC"])
row([block("p", *P_CASCODE, alternating("ndac_mid", "NDAC", 254), ["PC"] * 254, "AVDD")],
    ["ndac_mid", "NDAC"], ["PC"])
row([block("p", *P_CASCODE, alternating("ref_mid", "IBIAS", 254), ["PC"] * 254, "AVDD")],
    ["ref_mid", "IBIAS"], ["PC"])

trunk_x, top_y = rows.draw_rows(extra=["IBIAS", "PG"])
rows.cover_thick_oxide()

# GATE RESISTOR
# XRG stands above the rows, clear of the thick oxide, and reaches the IBIAS and PG trunks in Metal2.
resistor_x, resistor_y = 5.0, top_y + 4.0
place("rppd", resistor_x, resistor_y, w=micron(1.0), l=micron(10.0))
for net, y in (("IBIAS", resistor_y - 0.28), ("PG", resistor_y + 10.28)):
    box("m2", trunk_x[net] - 0.3, y - 0.19, resistor_x + 0.9, y + 0.19)
    via("via1", resistor_x + 0.5, y)
    via("via2", trunk_x[net], y)
    rows.trunk_y[net].append(y)
rows.draw_trunks(trunk_x)


# CENTROIDS
# Each array's references and bits against the bank's centroid, from the finger positions as drawn.

def centroids(specs, group_of):
    sums = {}
    for spec in specs:
        item = spec["blocks"][0]
        pitch = item["l"] + rows.PITCH_EXTRA
        y = spec["active_y"] + item["w"] / 2
        for k, gate in enumerate(item["gates"]):
            if gate is None:
                continue
            name = group_of(item["cols"][k], item["cols"][k + 1])
            x = item["x"] + 0.34 + k * pitch + item["l"] / 2
            total = sums.setdefault(name, [0.0, 0.0, 0])
            total[0] += x
            total[1] += y
            total[2] += 1
    return {name: (sx / count, sy / count) for name, (sx, sy, count) in sums.items()}


def group(names):
    def find(first, second):
        for net in (first, second):
            for name, nets in names.items():
                if net in nets:
                    return name
        sys.exit(f"dac: a mirror finger between {first} and {second} belongs to no device")
    return find


p_groups = {name: (net,) for name, net in P_DRAIN.items()}
n_groups = {name: nets for name, nets in N_NODES.items()}
for side, specs, names in (("pmos", array_rows["p"], p_groups), ("nmos", array_rows["n"], n_groups)):
    found = centroids(specs, group(names))
    bank = [found[f"b{bit}"] for bit in range(BITS)]
    weights = [2 ** bit for bit in range(BITS)]
    centre = (sum(w * x for w, (x, _) in zip(weights, bank)) / 63, sum(w * y for w, (_, y) in zip(weights, bank)) / 63)
    offsets = {name: (x - centre[0], y - centre[1]) for name, (x, y) in found.items()}
    worst = max(abs(value) for name, pair in offsets.items() if name in ("R", "N") for value in pair)
    print(f"dac: {side} array, reference centroids within {worst:.2f} um of the bank's")
    assert worst < 3.0, offsets

rows.write(globals().get("gds", "build/layout/dac.gds"))
