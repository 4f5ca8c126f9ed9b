import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


def line(gain_source=4.0, gain_sink=4.0, offset=0.1):
    return {code: offset + (gain_source if code > 0 else gain_sink) * code * 25 / 63 for code in range(-63, 64)}


def test_straight_transfer_has_no_error_even_with_unequal_halves():
    assert trim_bench.transfer_error_pct(line(4.0, 3.9)) == pytest.approx(0, abs=1e-9)


def test_one_bent_code_is_found_on_either_side():
    for code in (17, -40):
        currents = line()
        full = currents[63 if code > 0 else -63] - currents[0]
        currents[code] += 0.02 * full
        assert trim_bench.transfer_error_pct(currents) == pytest.approx(2.0, rel=1e-6)


def test_larger_of_two_bends_wins_in_both_orders():
    for first, second in ((5, -9), (-9, 5)):
        currents = line()
        currents[first] += 0.01 * (currents[63] - currents[0])
        currents[second] -= 0.03 * (currents[63] - currents[0])
        assert trim_bench.transfer_error_pct(currents) == pytest.approx(3.0, rel=1e-6)


def test_each_code_keeps_the_sign_of_its_error():
    currents = line()
    currents[20] += 0.02 * (currents[63] - currents[0])
    currents[-20] += 0.03 * (currents[-63] - currents[0])
    errors = trim_bench.transfer_errors(currents)
    assert errors[20] == pytest.approx(2.0, rel=1e-6)
    assert errors[-20] == pytest.approx(-3.0, rel=1e-6)
    assert errors[0] == 0 and errors[63] == pytest.approx(0, abs=1e-9) and len(errors) == 127


def test_missing_code_fails():
    currents = line()
    del currents[12]
    with pytest.raises(MeasureError):
        trim_bench.transfer_error_pct(currents)


def test_levels_follow_sign_magnitude():
    sourcing = trim_bench.levels(63, True)
    assert [sourcing[f"n{bit}"] for bit in range(6)] == [1] * 6
    assert [sourcing[f"p{bit}"] for bit in range(6)] == [0] * 6
    assert sourcing["rnd"] == 1
    sinking = trim_bench.levels(-6, False)
    assert [sinking[f"p{bit}"] for bit in range(6)] == [0, 1, 1, 0, 0, 0]
    assert [sinking[f"n{bit}"] for bit in range(6)] == [0] * 6
    assert trim_bench.trim_levels(5) == {"t0": 1, "t1": 0, "t2": 1, "t3": 0, "t4": 0}


def test_balance_steps_from_a_known_balance():
    steps = trim_bench.balance_steps({0: -4.0, 15: -0.3, 16: 0.0, 31: 3.75})
    assert steps["mean_step_pct"] == pytest.approx(0.25)
    assert steps["carry_step_pct"] == pytest.approx(0.3)
    assert steps["untrimmed_low_pct"] == pytest.approx(4.0)
    # a strong untrimmed source reads as a negative shortfall, never as a low one
    assert trim_bench.balance_steps({0: 4.0, 15: 8.0, 16: 8.25, 31: 11.75})["untrimmed_low_pct"] == pytest.approx(-4.0)


def test_balance_steps_needs_every_code():
    with pytest.raises(MeasureError):
        trim_bench.balance_steps({0: -4.0, 16: 0.0, 31: 3.75})


def test_log_check():
    stop = "7 : condition met: stop  when time = 5e-06"
    assert trim_bench.check_log("\n".join([stop, "doAnalyses: Too many iterations without convergence",
                                           "tran simulation interrupted", "12: condition met: stop  when time = 1e-05",
                                           "simulation interrupted"]), 2) == []
    assert trim_bench.check_log(stop, 2)
    assert trim_bench.check_log(stop + "\ndoAnalyses: TRAN:  Timestep too small; time = 1e-05", 1)
    assert trim_bench.check_log(stop + "\nError: no such vector i(vout)", 1)


# STAND-IN CHANNEL
# The sessions run on stand-in blocks with known currents: the DAC sets X to the signed code in
# volts, and the CCCS sources (96 + 0.3 trim) uA at +63 against a 100.1 uA sink at -63, so the source
# is weaker up to trim 13.

STAND_IN = """.subckt bias AVDD VSS PG PC ISRC ISNK ITAIL ICASN ICASP
.ends bias
.subckt dac AVDD VSS IBIAS PG PC X VMID P0 P1 P2 P3 P4 P5 PB0 PB1 PB2 PB3 PB4 PB5 N0 N1 N2 N3 N4 N5 NB0 NB1 NB2 NB3 NB4 NB5
Bcode X VSS v = (v(N0)+2*v(N1)+4*v(N2)+8*v(N3)+16*v(N4)+32*v(N5)-v(P0)-2*v(P1)-4*v(P2)-8*v(P3)-16*v(P4)-32*v(P5))/v(AVDD)
.ends dac
.subckt cccs AVDD VSS X VMID OUT AMP Y ISRC ISNK ITAIL ICASN ICASP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 RND RNDB
Btrim TRIM VSS v = (v(T0)+2*v(T1)+4*v(T2)+8*v(T3)+16*v(T4))/v(AVDD)
Rtrim TRIM VSS 1Meg
Bout VSS OUT i = v(X) > 0 ? v(X)/63*({source}+{per_step}*v(TRIM))*1e-6 : v(X)/63*100.1e-6
.ends cccs
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    def make(source=96.0, per_step=0.3):
        (tmp_path / "header.spice").write_text(".param vdd=3.3\n")
        (tmp_path / "cells.spice").write_text(STAND_IN.format(source=source, per_step=per_step))
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        monkeypatch.setenv("SIGNOFF_VDD", "3.3")
        return tmp_path
    return make


def test_search_keeps_a_bit_while_the_source_is_weaker(stand_in):
    folder = stand_in()
    figures = trim_bench.fullscale(folder)
    assert figures["trim_code"] == 13
    assert figures["source_ua"] == pytest.approx(96.0 + 0.3 * 13, abs=1e-3)
    assert figures["sink_ua"] == pytest.approx(100.1, abs=1e-3)
    trials = [line.split()[2] for line in (folder / "fullscale.cir").read_text().splitlines() if line.startswith("meas ")]
    assert trials == ["source4", "sink4", "sink3", "source3", "source2", "sink2", "sink1", "source1", "source0", "sink0"]


def test_search_with_a_strong_source_keeps_no_bit(stand_in):
    figures = trim_bench.fullscale(stand_in(source=100.2))
    assert figures["trim_code"] == 0
    assert figures["source_ua"] == pytest.approx(100.2, abs=1e-3)


def test_transfer_of_a_straight_stand_in(stand_in):
    figures = trim_bench.transfer(stand_in(source=99.0, per_step=0.1))
    assert figures["trim_code"] == 10
    assert figures["error_pct"] == pytest.approx(0, abs=1e-4)


def test_trim_step_of_the_stand_in(stand_in):
    figures = trim_bench.trim_step(stand_in())
    # balance at trim t: 96 + 0.3 t - 100.1 in % of 100 uA
    assert figures["mean_step_pct"] == pytest.approx(0.3, abs=1e-4)
    assert figures["carry_step_pct"] == pytest.approx(0.3, abs=1e-4)
    assert figures["untrimmed_low_pct"] == pytest.approx(4.1, abs=1e-4)


def test_missing_netlist_fails(stand_in, monkeypatch):
    folder = stand_in()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "none.spice"))
    with pytest.raises(MeasureError):
        trim_bench.trim_step(folder)


# CHAIN SESSIONS

TOP = """.subckt stimcal AVDD DVDD VSS IBIAS VMID ELEC CMP
* ANALOG CHAIN
Xcmp int VMID hcclk CMP AVDD DVDD VSS comparator
Xint int VMID hirst AVDD VSS integrator
Xsteer AVDD VSS out ELEC VMID int hse hsr hsi hsd steer
Xbias AVDD VSS pg pc isrc isnk itail icasn icasp bias
Xdac AVDD VSS IBIAS pg pc x VMID hp0 hp0b hn5b dac
Xcccs AVDD VSS x VMID out y y isrc ht3 ht3b hrnd hrndb cccs
XBT0 bt0 T0 DVDD VSS sg13g2_buf_1
Cw_x x VSS 30f
Cw_int int VSS 100f
Cw_hold hold VSS 200f
.ends stimcal
"""


def test_chain_nets_take_the_block_bench_names():
    names = [trim_bench.chain_net(net) for net in "VSS hp0 hp0b hn5b ht3b hrnd hrndb hse hcclk x".split()]
    assert names == ["0", "p0", "pb0", "nb5", "tb3", "rnd", "rndb", "se", "cclk", "x"]


def test_chain_stops_at_the_last_block_with_the_loads_of_its_nets():
    lines = trim_bench.chain_lines("integrator", TOP)
    assert lines == ["Xcmp int vmid cclk cmp avdd dvdd 0 comparator", "Xint int vmid irst avdd 0 integrator",
                     "Cw_int int 0 100f"]
    whole = trim_bench.chain_lines(top=TOP)
    assert whole[5] == "Xcccs avdd 0 x vmid out y y isrc t3 tb3 rnd rndb cccs"
    assert "Cw_x x 0 30f" in whole and not any("hold" in line for line in whole)


def test_chain_out_of_order_or_not_first_fails():
    swapped = TOP.replace("Xcmp int VMID hcclk CMP AVDD DVDD VSS comparator\nXint int VMID hirst AVDD VSS integrator",
                          "Xint int VMID hirst AVDD VSS integrator\nXcmp int VMID hcclk CMP AVDD DVDD VSS comparator")
    behind = TOP.replace("* ANALOG CHAIN", "XBT1 bt1 T1 DVDD VSS sg13g2_buf_1")
    for top in (swapped, behind):
        with pytest.raises(MeasureError):
            trim_bench.chain_lines(top=top)
    with pytest.raises(MeasureError):
        trim_bench.chain_lines("level_up", TOP)


def test_chain_fixture_holds_exactly_the_switch_lines_of_its_blocks():
    lines = trim_bench.chain_fixture({"cclk": 0, "irst": 1}, ("sr", "si", "se", "sd"), "steer")
    assert "Virst d_irst 0 {1*vdd}" in lines and "Vcclk d_cclk 0 {0*vdd}" in lines
    assert lines.index("Xcmp int vmid cclk cmp avdd dvdd 0 comparator") > lines.index("Rirst d_irst irst 500")
    with pytest.raises(MeasureError):
        trim_bench.chain_fixture({"cclk": 0}, (), "steer")
    with pytest.raises(MeasureError):
        trim_bench.chain_fixture({"cclk": 0, "irst": 1}, (), "comparator")
