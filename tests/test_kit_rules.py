import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "kit_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def tie(x=0.0, y=0.0, contact=True, metal=True):
    """A 1 um substrate tie with its lower left corner at (x, y)."""
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contact:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    if metal:
        shapes.append((METAL1, (x + 0.3, y + 0.3, x + 0.7, y + 0.7)))
    return shapes


def nplus(near, far, y=0.0):
    """An N+ area 1 um high, near to far um from the tie; negative distances lie to its left."""
    left, right = (1 + near, 1 + far) if near >= 0 else (far, near)
    return [(ACTIV, (left, y, right, y + 1))]


def lines(layer, width, space, run, count=2, x=0.0):
    """Parallel vertical lines of one width and spacing."""
    return [(layer, (x + step * (width + space), 0, x + step * (width + space) + width, run))
            for step in range(count)]


def write(path, shapes, cell_name="cccs", child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    if child is not None:
        inner = layout.create_cell("inner")
        for (layer, datatype), box in child[0]:
            inner.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        for x, y in child[1]:
            top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run(path, cell_name="cccs"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), cell_name],
                          capture_output=True, text=True)


def figures(tmp_path, shapes, child=None):
    result = run(write(tmp_path / "case.gds", shapes, child=child))
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


# LATCH-UP

def test_nplus_beyond_reach_of_only_tie(tmp_path):
    assert figures(tmp_path, tie() + nplus(25, 27))["lu_b_violations"] == 1
    assert figures(tmp_path, tie() + nplus(15, 17))["lu_b_violations"] == 0


def test_reach_is_20um_along_an_axis_and_a_diagonal(tmp_path):
    assert figures(tmp_path, tie() + nplus(18, 19.9))["lu_b_violations"] == 0
    assert figures(tmp_path, tie() + nplus(18, 20.1))["lu_b_violations"] == 1

    for far, expected in ((19.9, 0), (20.1, 1)):
        corner = 1 + far / math.sqrt(2)
        area = [(ACTIV, (corner - 0.5, corner - 0.5, corner, corner))]
        assert figures(tmp_path, tie() + area)["lu_b_violations"] == expected


def test_two_areas_at_unequal_distances_in_both_orders(tmp_path):
    near, far = nplus(10, 12), nplus(-24, -26)
    for shapes in (tie() + near + far, tie() + far + near):
        values = figures(tmp_path, shapes)
        assert values["nplus_areas"] == 2
        assert values["lu_b_violations"] == 1

    near, far = nplus(-10, -12), nplus(24, 26)
    for shapes in (tie() + near + far, tie() + far + near):
        assert figures(tmp_path, shapes)["lu_b_violations"] == 1

    assert figures(tmp_path, tie() + nplus(24, 26) + nplus(-31, -33))["lu_b_violations"] == 2


def test_far_end_of_a_long_strip_counts(tmp_path):
    assert figures(tmp_path, tie() + nplus(5, 30))["lu_b_violations"] == 1


def test_tie_needs_contact_and_metal(tmp_path):
    for contact, metal in ((False, True), (True, False)):
        values = figures(tmp_path, tie(contact=contact, metal=metal) + nplus(15, 17))
        assert values["substrate_ties"] == 0
        assert values["lu_b_violations"] == 1


def test_nwell_tie_is_not_judged_and_thick_oxide_is(tmp_path):
    well = [(NWELL, (20, -5, 40, 6))]
    assert figures(tmp_path, tie() + nplus(25, 27) + well)["lu_b_violations"] == 0

    oxide = [(THICKGATEOX, (20, -5, 40, 6))]
    assert figures(tmp_path, tie() + nplus(25, 27) + oxide)["lu_b_violations"] == 1


def test_psd_area_is_not_nplus(tmp_path):
    implant = [(PSD, (20, -1, 40, 2))]
    values = figures(tmp_path, tie() + nplus(25, 27) + implant)
    assert values["nplus_areas"] == 0
    assert values["lu_b_violations"] == 0


# WIDE-LINE SPACING

def test_wide_metal1_pair(tmp_path):
    assert figures(tmp_path, lines(METAL1, 0.5, 0.2, 5))["metal1_wide_space_violations"] == 1
    assert figures(tmp_path, lines(METAL1, 0.5, 0.25, 5))["metal1_wide_space_violations"] == 0


def test_metal1_width_and_run_thresholds(tmp_path):
    assert figures(tmp_path, lines(METAL1, 0.25, 0.2, 5))["metal1_wide_space_violations"] == 0
    assert figures(tmp_path, lines(METAL1, 0.5, 0.2, 0.9))["metal1_wide_space_violations"] == 0
    assert figures(tmp_path, lines(METAL1, 0.5, 0.2, 1.1))["metal1_wide_space_violations"] == 1


def test_very_wide_metal1(tmp_path):
    assert figures(tmp_path, lines(METAL1, 11, 0.3, 12))["metal1_wide_space_violations"] == 1
    assert figures(tmp_path, lines(METAL1, 11, 0.7, 12))["metal1_wide_space_violations"] == 0


def test_very_wide_metal2(tmp_path):
    values = figures(tmp_path, lines(METAL2, 11, 0.3, 12))
    assert values["metal2to5_wide_space_violations"] == 1
    assert values["metal1_wide_space_violations"] == 0

    assert figures(tmp_path, lines(METAL2, 11, 0.7, 12))["metal2to5_wide_space_violations"] == 0

    # lines of 20 um, offset so that they run side by side for 12 um and for 9 um
    for overlap, expected in ((12, 1), (9, 0)):
        shapes = [(METAL2, (0, 0, 11, 20)), (METAL2, (11.3, 20 - overlap, 22.3, 40 - overlap))]
        assert figures(tmp_path, shapes)["metal2to5_wide_space_violations"] == expected


def test_narrow_metal2_is_not_judged(tmp_path):
    assert figures(tmp_path, lines(METAL2, 0.3, 0.21, 12))["metal2to5_wide_space_violations"] == 0


def test_wide_metal2_beside_narrow_line(tmp_path):
    shapes = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.7, 0, 0.9, 5))]
    assert figures(tmp_path, shapes)["metal2to5_wide_space_violations"] == 1
    shapes = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.75, 0, 0.95, 5))]
    assert figures(tmp_path, shapes)["metal2to5_wide_space_violations"] == 0


def test_each_upper_metal_counts(tmp_path):
    shapes = lines(METAL3, 0.5, 0.2, 5) + lines(METAL5, 0.5, 0.2, 5)
    assert figures(tmp_path, shapes)["metal2to5_wide_space_violations"] == 2


def test_topmetal2(tmp_path):
    assert figures(tmp_path, lines(TOPMETAL2, 6, 4, 60))["topmetal2_wide_space_violations"] == 1
    assert figures(tmp_path, lines(TOPMETAL2, 6, 6, 60))["topmetal2_wide_space_violations"] == 0
    assert figures(tmp_path, lines(TOPMETAL2, 6, 4, 40))["topmetal2_wide_space_violations"] == 0
    assert figures(tmp_path, lines(TOPMETAL2, 4, 4, 60))["topmetal2_wide_space_violations"] == 0

    inductor = [(IND, (-1, -1, 17, 61))]
    assert figures(tmp_path, lines(TOPMETAL2, 6, 4, 60) + inductor)["topmetal2_wide_space_violations"] == 0


def test_shapes_in_placed_cells_count_once_each(tmp_path):
    child = (lines(METAL1, 0.5, 0.2, 5), [(0, 0), (0, 20)])
    assert figures(tmp_path, [], child=child)["metal1_wide_space_violations"] == 2


# INPUT ERRORS

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no layout file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "case.gds", lines(METAL1, 0.5, 0.2, 5))
    data = path.read_bytes()
    path.write_bytes(data[:40] + bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "violations" not in result.stdout


def test_missing_cell_fails(tmp_path):
    result = run(write(tmp_path / "case.gds", lines(METAL1, 0.5, 0.2, 5)), "core")
    assert result.returncode != 0
    assert "no cell 'core'" in result.stderr


@pytest.mark.parametrize("shapes", [[], [((63, 0), (0, 0, 5, 5))]])
def test_layout_with_nothing_to_check_fails(tmp_path, shapes):
    result = run(write(tmp_path / "case.gds", shapes))
    assert result.returncode != 0
    assert "no shapes" in result.stderr
