import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_parallel  # noqa: E402
from merge_parallel import NetlistError  # noqa: E402

UNITS = """* cccs, extracted by Magic
.subckt cell A B G VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=5p pd=6u as=1p ps=4u w=2u l=1u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
C0 A B 2f
X3 A VSS cap_cmim w=5u l=5u
.ends cell
"""


def devices(lines):
    return [merge_parallel.parse_instance(line) for line in lines if line.startswith("X")]


def test_units_on_the_same_nets_merge_either_way_round():
    merged = merge_parallel.merge(UNITS.splitlines())
    found = {name: (nets, params) for name, nets, model, params in devices(merged)}
    nets, params = found["X0"]
    assert nets == ["A", "G", "B", "VSS"]
    # two 2 um units become one device of two fingers, 4 um in all, with no m
    assert params["ng"] == "2" and "m" not in params
    assert merge_parallel.value(params["w"]) == pytest.approx(4e-6)
    assert merge_parallel.value(params["l"]) == pytest.approx(1e-6)
    # A carries 1p from X0 and 1p from X1, B 3p and 5p, the totals of the two units
    assert merge_parallel.value(params["ad"]) == pytest.approx(2e-12)
    assert merge_parallel.value(params["as"]) == pytest.approx(8e-12)
    # a unit of another width stays apart, and so does every other element
    assert "ng" not in found["X2"][1] and merge_parallel.value(found["X2"][1]["w"]) == pytest.approx(4e-6)
    assert "C0 A B 2f" in merged
    assert "X3 A VSS cap_cmim w=5u l=5u" in merged


def test_merged_count_and_total_junction_hold_in_both_orders():
    forward = merge_parallel.merge(UNITS.splitlines())
    lines = UNITS.splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    backward = merge_parallel.merge(lines)
    for merged in (forward, backward):
        params = {name: params for name, nets, model, params in devices(merged)}
        group = params.get("X0") or params.get("X1")
        assert group["ng"] == "2" and merge_parallel.value(group["w"]) == pytest.approx(4e-6)
        area = merge_parallel.value(group["ad"]) + merge_parallel.value(group["as"])
        assert area == pytest.approx(10e-12)


def test_a_shorted_unit_keeps_its_junctions_on_its_net():
    lines = [".subckt cell A VSS", "X0 A A A VSS sg13_hv_nmos ad=2p as=6p pd=1u ps=3u w=1u l=1u",
             "X1 A A A VSS sg13_hv_nmos ad=4p as=4p pd=2u ps=2u w=1u l=1u", ".ends cell"]
    (name, nets, model, params), = devices(merge_parallel.merge(lines))
    assert params["ng"] == "2"
    assert merge_parallel.value(params["ad"]) + merge_parallel.value(params["as"]) == pytest.approx(16e-12)


def test_copies_and_fingers_of_an_extracted_line_count_alike():
    # m copies of a 1 um device and one device of two 1 um fingers (w is the fingers' total)
    lines = [".subckt cell A B G VSS", "X0 A G B VSS sg13_hv_nmos w=1u l=1u m=3",
             "X1 A G B VSS sg13_hv_nmos w=2u l=1u ng=2", ".ends cell"]
    (name, nets, model, params), = devices(merge_parallel.merge(lines))
    assert params["ng"] == "5" and merge_parallel.value(params["w"]) == pytest.approx(5e-6)


def test_values_with_suffixes():
    assert merge_parallel.value("2.5u") == pytest.approx(2.5e-6)
    assert merge_parallel.value("1.25429n") == pytest.approx(1.25429e-9)
    assert merge_parallel.value("3meg") == pytest.approx(3e6)
    with pytest.raises(NetlistError):
        merge_parallel.value("2x")


@pytest.mark.parametrize("text", [
    ".subckt cell A B\nX0 A B B VSS VSS sg13_hv_nmos w=1u l=1u\n.ends",
    ".subckt cell A B\nX0 A B B VSS sg13_hv_nmos w=1u\n.ends",
    ".subckt cell A B\nX0 A B VSS sg13_hv_nmos w=1u l=1u\n.ends",
    ".subckt cell A B\nX0 A B B VSS sg13_hv_nmos w=1u l=1u\n+ m=2\n.ends",
    ".subckt cell A B\nX0 A B B VSS sg13_hv_nmos w=1u l=one\n.ends",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        merge_parallel.merge(text.splitlines())


def test_command_refuses_a_missing_or_empty_netlist(tmp_path):
    script = ROOT / "scripts" / "merge_parallel.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out.spice"],
                             capture_output=True, text=True)
    assert missing.returncode == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    empty = subprocess.run([sys.executable, script, tmp_path / "empty.spice", tmp_path / "out.spice"],
                           capture_output=True, text=True)
    assert empty.returncode == 1
    assert not (tmp_path / "out.spice").exists()
