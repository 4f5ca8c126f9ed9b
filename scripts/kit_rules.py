import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
# Layer table of the SG13G2 Layout Rules (Rev. 0.4), chapter 2, as the kit's KLayout DRC deck reads it
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

CHECKED = (ACTIV, CONT, NSD, PSD, NWELL, PWELL, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2)

# RULES
# SG13G2 Layout Rules, section 7.2.2 (Additional Rules for Substrate and NWell Ties), LU.b: max.
# space from any portion of N+Activ inside PWell to a pSD-PWell tie, 20.00 um. The kit's deck flags
# only N+ shapes that reach no tie at all. Here every part is judged, so the far end of a long N+
# strip counts too, and a tie counts only with a contact under Metal1.
LU_B_REACH = 20.0

# SG13G2 Layout Rules, section 5.16 (Metal1), M1.e and M1.f; section 5.17 (Metal(n=2-5)), Mn.e and Mn.f; section 5.25
# (TopMetal2), TM2.bR with its note 1 (not checked within IND). Each row is: min. space of lines if
# at least one line is wider than the width and the parallel run is more than the run.
METAL1_RULES = ((0.3, 1.0, 0.22), (10.0, 10.0, 0.60))  # width, run, space
METALN_RULES = ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))
TOPMETAL2_RULES = ((5.0, 50.0, 5.0),)

CIRCLE_POINTS = 256


class RuleError(Exception):
    """A layout that cannot be judged."""


def load(path, cell_name):
    """The layout and its named cell, after checking that there is something to judge."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path} has no cell '{cell_name}'")

    shapes = 0
    for layer, datatype in CHECKED:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            shapes += sum(1 for _ in cell.begin_shapes_rec(index).each())
    if shapes == 0:
        raise RuleError(f"cell '{cell_name}' of {path} holds no shapes on the checked layers")
    return layout, cell


def region(layout, cell, layer):
    """Flat merged shapes of one layer under the cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def units(layout, microns):
    return int(round(microns / layout.dbu))


def circle(radius):
    """A polygon just around a circle, so that everything within the radius is covered."""
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = [
        db.Point(round(outer * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(outer * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def count(markers):
    markers.merge()
    return markers.count()


# LATCH-UP

def latchup(layout, cell):
    """N+ areas in PWell, substrate ties, and the parts of the former out of reach of every tie."""
    layers = {layer: region(layout, cell, layer) for layer in
              (ACTIV, CONT, NSD, NSD_BLOCK, PSD, NWELL, PWELL, PWELL_BLOCK, METAL1)}
    chip = db.Region(cell.bbox().enlarged(units(layout, 1.0), units(layout, 1.0)))

    # derived layers (section 4.2, Special Layer Configuration)
    nsd = (chip - (layers[PSD] + layers[NSD_BLOCK])) + layers[NSD]
    pwell = (chip - (layers[NWELL] + layers[PWELL_BLOCK])) + layers[PWELL]
    nplus = layers[ACTIV] & nsd & pwell
    ptap = layers[ACTIV] & layers[PSD] & pwell

    # ties with a contact under Metal1
    landed = layers[CONT] & ptap & layers[METAL1]
    ties = ptap.interacting(landed)

    reach = ties.minkowski_sum(circle(units(layout, LU_B_REACH)))
    reach.merge()
    far = nplus - reach
    return nplus.count(), ties.count(), count(far)


# WIDE-LINE SPACING

def wide_space_markers(layout, metal, rules, excluded=None):
    """Gaps beside wide lines that break any of the rules, as merged markers."""
    judged = metal - excluded if excluded is not None else metal
    markers = db.Region()
    for width, run, space in rules:
        half = units(layout, width / 2)
        wide = judged.sized(-half).sized(half)
        narrow = metal - wide

        # The kit's deck checks all metal against its own wide part in one step, and there the wide
        # edge lying on the metal edge shields the gap, so two wide lines are never flagged against
        # each other. Wide against wide and narrow against wide are checked apart instead.
        check = {
            "metrics": db.Metrics.Projection,
            "min_projection": units(layout, run) + 1,  # more than the run
            "zero_distance_mode": db.ZeroDistanceMode.NeverIncludeZeroDistance,
        }
        pairs = wide.space_check(units(layout, space), **check)
        pairs += narrow.separation_check(wide, units(layout, space), **check)
        markers += pairs.polygons(1)
    markers.merge()
    return markers


def wide_space(layout, cell):
    metal1 = count(wide_space_markers(layout, region(layout, cell, METAL1), METAL1_RULES))
    metaln = sum(count(wide_space_markers(layout, region(layout, cell, layer), METALN_RULES))
                 for layer in (METAL2, METAL3, METAL4, METAL5))
    topmetal2 = count(wide_space_markers(layout, region(layout, cell, TOPMETAL2), TOPMETAL2_RULES,
                                         region(layout, cell, IND)))
    return metal1, metaln, topmetal2


def main(arguments):
    path = arguments[0] if len(arguments) > 0 else "build/layout/cccs.gds"
    cell_name = arguments[1] if len(arguments) > 1 else "cccs"
    try:
        layout, cell = load(path, cell_name)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    nplus, ties, far = latchup(layout, cell)
    metal1, metaln, topmetal2 = wide_space(layout, cell)
    print(f"nplus_areas = {nplus}")
    print(f"substrate_ties = {ties}")
    print(f"lu_b_violations = {far}")
    print(f"metal1_wide_space_violations = {metal1}")
    print(f"metal2to5_wide_space_violations = {metaln}")
    print(f"topmetal2_wide_space_violations = {topmetal2}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
