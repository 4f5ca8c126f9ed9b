import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_mc  # noqa: E402
import model_params  # noqa: E402
import same_draw  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """.subckt comparator INP INN CLK OUT AVDD DVDD VSS
XM1 DP INP TAIL VSS sg13_hv_nmos w=24u l=1u ng=4
* XM9 is a comment
XLP OUT OUTI DVDD DVDD sg13_lv_pmos w=1.12u l=0.13u
Cpar OUT VSS 1f
.ends comparator
.subckt integrator INT VMID RST AVDD VSS
XC1 INT VSS cap_cmim w=70.71u l=70.71u
X7 INT RST VMID VSS sg13_hv_nmos l=0.45u w=20u
.ends integrator
"""


def test_kit_transistors_of_a_cell_in_order():
    assert same_draw.block_devices(NETLIST, "comparator") == [("xm1", "sg13_hv_nmos"), ("xlp", "sg13_lv_pmos")]
    assert same_draw.block_devices(NETLIST, "integrator") == [("x7", "sg13_hv_nmos")]
    with pytest.raises(MeasureError):
        same_draw.block_devices(NETLIST, "steer")


def test_probes_name_the_devices_below_the_chain_instances():
    paths = same_draw.probes(NETLIST, ("comparator", "integrator"))
    assert paths == ["xcmp.xm1.nsg13_hv_nmos", "xcmp.xlp.nsg13_lv_pmos", "xint.x7.nsg13_hv_nmos"]
    control = same_draw.probe_control(paths[:1], "xchan.", True)
    assert "let probe_0 = @n.xchan.xcmp.xm1.nsg13_hv_nmos[delvto]" in control
    assert control[1].endswith(" uic")


def test_control_section_is_replaced_and_a_deck_without_one_fails():
    deck = "title\nV1 a 0 1\n.control\ntran 1n 1u\nwrdata x v(a)\n.endc\n.end\n"
    text = same_draw.with_probes(deck, ["xcmp.xm1.nsg13_hv_nmos"])
    assert "wrdata" not in text and "probe_0" in text and text.endswith(".end\n")
    with pytest.raises(MeasureError):
        same_draw.with_probes("title\nV1 a 0 1\n.end\n", [])


def test_probes_read_back_and_a_missing_or_garbled_one_fails():
    log = "probe 1 = -2.5e-03\nnoise\nprobe 0 = 1.25e-03\n"
    assert same_draw.read_probes(log, 2) == [1.25e-3, -2.5e-3]
    with pytest.raises(MeasureError):
        same_draw.read_probes(log, 3)
    for garbled in ("probe 0 = 1.25e-03\nprobe 1 = -nan\n", "probe 0 = 1.25e-03\nprobe 1 = x\n",
                    "probe 0 = 1.25e-03\nprobe 1 = 1\nprobe 1 = 2\n"):
        with pytest.raises(MeasureError):
            same_draw.read_probes(garbled, 2)


def test_difference_is_the_largest_in_either_order():
    reference, values = [1e-3, -2e-3, 0.5e-3], [1e-3, -2e-3, 0.2e-3]
    assert same_draw.differences(reference, values) == pytest.approx(0.3)
    assert same_draw.differences(values, reference) == pytest.approx(0.3)
    assert same_draw.differences([1e-3, 2e-3], [3e-3, 2e-3]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        same_draw.differences(reference, values[:2])


def test_offset_figures_keep_the_sign_and_give_the_magnitude(tmp_path):
    params = {name: 1e-6 for name in model_params.NAMES}
    for offset in (-3.2e-3, 2.1e-3):
        params["cmp_offset"] = offset
        model_params.write(params, tmp_path / "model.params")
        figures = model_mc.offset_figures(tmp_path / "model.params")
        assert figures["cmp_offset_mv"] == pytest.approx(offset * 1e3)
        assert figures["cmp_offset_magnitude_mv"] == pytest.approx(abs(offset) * 1e3)
    with pytest.raises(OSError):
        model_mc.offset_figures(tmp_path / "none.params")
