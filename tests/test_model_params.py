import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_params  # noqa: E402
from measure import MeasureError  # noqa: E402


# TIME CONSTANT

def step_response(tau, final, start=1e-6, delay=20e-9, end=4e-6):
    """A first-order step from zero after a dead time, on an uneven time grid."""
    time = np.unique(np.concatenate((np.linspace(0, end, 400), start + np.geomspace(1e-10, end - start, 300))))
    elapsed = np.clip(time - start - delay, 0, None)
    return time, final * (1 - np.exp(-elapsed / tau))


def test_tau_of_a_known_exponential_either_sign():
    for tau, final in ((0.15e-6, 100e-6), (0.3e-6, -100e-6), (0.075e-6, 40e-6)):
        time, current = step_response(tau, final)
        assert model_params.fit_tau(time, current, 1e-6, 4e-6) == pytest.approx(tau, rel=0.01)


def test_tau_from_the_tail_of_a_two_pole_step():
    # a fast first pole of 30 ns ahead of the 0.2 us one leaves the late decay at 0.2 us
    time = np.linspace(0, 5e-6, 5001)
    elapsed = np.clip(time - 1e-6, 0, None)
    fast, slow = 30e-9, 0.2e-6
    current = 100e-6 * (1 - (slow * np.exp(-elapsed / slow) - fast * np.exp(-elapsed / fast)) / (slow - fast))
    assert model_params.fit_tau(time, current, 1e-6, 5e-6) == pytest.approx(slow, rel=0.05)


def test_tau_of_a_flat_or_short_response_fails():
    time = np.linspace(0, 4e-6, 400)
    with pytest.raises(MeasureError):
        model_params.fit_tau(time, np.full_like(time, 50e-6), 1e-6, 4e-6)
    time, current = step_response(2e-6, 100e-6)
    with pytest.raises(MeasureError):
        model_params.fit_tau(time, current, 1e-6, 4e-6)
    with pytest.raises(MeasureError):
        model_params.fit_tau(time, current, 1e-6, 5e-6)


# OUTPUT CONDUCTANCE

def test_conductance_of_a_known_line_at_either_sign():
    gout, swing = 25e-9, 1.0
    for held in (96e-6, -100e-6):
        low, high = held + gout * swing, held - gout * swing
        assert model_params.conductance(low, high, swing) == pytest.approx(gout)


def test_conductance_with_the_sides_swapped_fails():
    with pytest.raises(MeasureError):
        model_params.conductance(96e-6 - 25e-9, 96e-6 + 25e-9, 1.0)


def table(source=96e-6, source_step=0.3e-6, sink=-100.1e-6, sink_step=0.05e-6, rounding=0.15e-6, gout=(20e-9, 40e-9)):
    """DC currents of a channel whose halves are straight lines in the code and the trim."""
    currents = {}
    for trim, code, rounded, out in model_params.dc_plan():
        if code > 0:
            value = code / 63 * (source + source_step * trim + rounding * rounded) - code / 63 * gout[0] * out
        else:
            value = -code / 63 * (sink + sink_step * trim) + code / 63 * gout[1] * out
        currents[(trim, code, rounded, out)] = value
    return currents


def test_legs_rounding_and_conductance_from_a_known_table():
    params = model_params.dc_parameters(table())
    for bit in range(5):
        assert params[f"leg_{bit}"] == pytest.approx(0.35e-6 * (1 << bit))
    assert params["round_leg"] == pytest.approx(0.15e-6)
    assert params["gout_p63"] == pytest.approx(20e-9)
    assert params["gout_n63"] == pytest.approx(40e-9)
    assert params["iout_t31_p32"] == pytest.approx(32 / 63 * (96e-6 + 31 * 0.3e-6))
    assert params["iout_t0_n8"] == pytest.approx(8 / 63 * -100.1e-6)


def test_a_setting_missing_from_the_table_fails():
    currents = table()
    del currents[(4, -63, False, 0.0)]
    with pytest.raises(MeasureError):
        model_params.dc_parameters(currents)


def test_plan_takes_every_setting_once_in_steps_of_half_the_scale():
    plan = model_params.dc_plan()
    assert len(set(plan)) == len(plan) == 38
    assert max(abs(after[1] - before[1]) for before, after in zip(plan, plan[1:])) <= 32
    segments = model_params.dc_segments(plan)
    assert [entry for _, codes, _ in segments for entry in codes] == [entry[1:3] for entry in plan]
    assert segments[0][0] == ("set", 0)


# INTEGRATOR

def integrator_run(farad=150e-12, injection=(-20e-6, 5e-6), reset_step=50e-6):
    """INT of a plain capacitor fed by the bench current of the session, with steps at the reset's
    release and at the hand-overs of the code-0 window."""
    time = np.linspace(0, model_params.INTEGRATOR_END * 1e-6, 75001)
    current = np.zeros_like(time)
    for start, end, level in model_params.WINDOWS:
        inside = (time > (start + model_params.FEED_MARGIN) * 1e-6) & (time < (end - model_params.FEED_MARGIN) * 1e-6)
        current[inside] = level
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))))
    steps = reset_step * (time > model_params.RESET_OPEN * 1e-6)
    start, end, _ = model_params.WINDOWS[0]
    steps += injection[0] * (time > start * 1e-6) + injection[1] * (time > end * 1e-6)
    vmid = np.full_like(time, 1.65)
    return {"time": time, "v(int)": vmid + charge / farad + steps, "v(vmid)": vmid, "i(vin)": current}


def test_integrator_capacitance_and_window_charge_of_a_known_capacitor():
    for farad in (150e-12, 75e-12):
        figures = model_params.integrator_figures(integrator_run(farad))
        assert figures["c_int"] == pytest.approx(farad, rel=1e-3)
        assert figures["q_int_window"] == pytest.approx(farad * -15e-6, rel=1e-2)


def test_integrator_with_the_bench_current_reversed_fails():
    data = integrator_run()
    data["i(vin)"] = -data["i(vin)"]
    with pytest.raises(MeasureError):
        model_params.integrator_figures(data)


# COMPARATOR THRESHOLD

def search(threshold):
    """The session's successive approximation against an ideal comparator."""
    low, high, trial, trials = -model_params.CMP_RANGE, model_params.CMP_RANGE, 0.0, []
    for _ in range(model_params.CMP_DECISIONS):
        decision = trial > threshold
        trials.append((trial, decision))
        low, high = (low, trial) if decision else (trial, high)
        trial = (low + high) / 2
    return trials


def test_threshold_found_from_either_side():
    for threshold in (3.21e-3, -7.77e-3, 0.01e-3):
        trials = search(threshold)
        assert model_params.threshold(trials) == pytest.approx(threshold, abs=0.05e-3)
        assert model_params.threshold(list(reversed(trials))) == pytest.approx(threshold, abs=0.05e-3)


def test_threshold_outside_the_range_or_unresolved_fails():
    with pytest.raises(MeasureError):
        model_params.threshold(search(13e-3))
    with pytest.raises(MeasureError):
        model_params.threshold(search(3.21e-3)[:5])
    with pytest.raises(MeasureError):
        model_params.threshold([(1e-3, False), (0.95e-3, True)])


# PARAMETER FILE

def parameters():
    return {name: (index + 1) * 1.2345678901e-7 * (-1) ** index for index, name in enumerate(model_params.NAMES)}


def test_parameter_file_round_trip(tmp_path):
    params = parameters()
    model_params.write(params, tmp_path / "model.params")
    back = model_params.read(tmp_path / "model.params")
    assert list(back) == list(model_params.NAMES)
    for name in model_params.NAMES:
        assert back[name] == pytest.approx(params[name], rel=1e-8)


def test_writer_refuses_a_missing_unknown_or_infinite_parameter(tmp_path):
    for change in ({"c_int": None}, {"c_intx": 1e-12}, {"tau_p63": math.inf}):
        params = parameters()
        for name, value in change.items():
            if value is None:
                del params[name]
            else:
                params[name] = value
        with pytest.raises(MeasureError):
            model_params.write(params, tmp_path / "model.params")


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("leg_3 ")],
    lambda lines: lines + [next(line for line in lines if line.startswith("gout_p63 "))],
    lambda lines: [line.replace("e-", "e_", 1) if line.startswith("c_int ") else line for line in lines],
    lambda lines: [line + " A" if line.startswith("tau_n63 ") else line for line in lines],
    lambda lines: lines + ["cmp_hysteresis 1e-3"],
    lambda lines: [line.replace(line.split()[1], "nan") if line.startswith("vmid ") else line for line in lines],
])
def test_reader_refuses_a_missing_repeated_garbled_or_unknown_parameter(tmp_path, edit):
    model_params.write(parameters(), tmp_path / "model.params")
    lines = (tmp_path / "model.params").read_text().splitlines()
    (tmp_path / "model.params").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasureError):
        model_params.read(tmp_path / "model.params")


# STAND-IN BLOCKS
# The sessions run through ngspice on stand-in blocks with known figures, instantiated by the chain
# lines of the channel's own top level. The DAC sets X to the signed code in volts; the CCCS follows X
# through a 1 kohm and LAG first-order filter and sources (96 + 0.3 trim + 0.15 rounding) uA at +63
# against (100.1 - 0.05 trim) uA sunk at -63, less 20 nS and 40 nS times the code's share of full
# scale times OUT less VMID. The comparator reads 1 above THRESHOLD while its clock is high and holds
# its decision while the clock is low. The steer and integrator are plain switches and 150 pF.

CHANNEL = """.subckt bias AVDD VSS PG PC ISRC ISNK ITAIL ICASN ICASP
Rpg PG VSS 1Meg
Rpc PC VSS 1Meg
Risrc ISRC VSS 1Meg
Risnk ISNK VSS 1Meg
Ritail ITAIL VSS 1Meg
Ricasn ICASN VSS 1Meg
Ricasp ICASP VSS 1Meg
.ends bias
.subckt dac AVDD VSS IBIAS PG PC X VMID P0 P1 P2 P3 P4 P5 PB0 PB1 PB2 PB3 PB4 PB5 N0 N1 N2 N3 N4 N5 NB0 NB1 NB2 NB3 NB4 NB5
Rreference AVDD IBIAS 40k
Bcode X VSS v = (v(N0)+2*v(N1)+4*v(N2)+8*v(N3)+16*v(N4)+32*v(N5)-v(P0)-2*v(P1)-4*v(P2)-8*v(P3)-16*v(P4)-32*v(P5))/v(AVDD)
.ends dac
.subckt cccs AVDD VSS X VMID OUT AMP Y ISRC ISNK ITAIL ICASN ICASP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 RND RNDB
Btrim TRIM VSS v = (v(T0)+2*v(T1)+4*v(T2)+8*v(T3)+16*v(T4))/v(AVDD)
Rtrim TRIM VSS 1Meg
Bround ROUND VSS v = v(RND)/v(AVDD)
Rround ROUND VSS 1Meg
Bfollow FOLLOW VSS v = v(X)
Rlag FOLLOW LAG 1k
Clag LAG VSS {lag}
Bout VSS OUT i = v(LAG) > 0 ? v(LAG)/63*((96+0.3*v(TRIM)+0.15*v(ROUND))*1e-6 - 20e-9*(v(OUT)-v(VMID))) : -v(LAG)/63*((-100.1+0.05*v(TRIM))*1e-6 - 40e-9*(v(OUT)-v(VMID)))
.ends cccs
.subckt level_up IN OUT OUTB HOLD_LOW HOLD_HIGH HOLDB AVDD DVDD VSS
Bout OUT VSS v = v(AVDD)*(0.5 + 0.5*tanh(40*(v(IN) - v(DVDD)/2)))
Bback OUTB VSS v = v(AVDD) - v(OUT)
.ends level_up
.subckt comparator INP INN CLK OUT AVDD DVDD VSS
Bdecide D VSS v = v(DVDD)*(0.5 + 0.5*tanh(1e6*(v(INP) - v(INN) - {threshold})))
Strack D OUT CLK VSS track
.model track sw vt=1.65 vh=0.1 ron=1k roff=1e15
Chold OUT VSS 1p
.ends comparator
.subckt steer AVDD VSS OUT ELEC VMID INT SE SR SI SD
Se OUT ELEC SE VSS gate
Sr OUT VMID SR VSS gate
Si OUT INT SI VSS gate
Sd ELEC VMID SD VSS gate
.model gate sw vt=1.65 vh=0.1 ron=10 roff=1e15
.ends steer
.subckt integrator INT VMID RST AVDD VSS
Cint INT VSS 150p
Sreset INT VMID RST VSS reset
.model reset sw vt=1.65 vh=0.1 ron=100 roff=1e15
.ends integrator
"""

KIT_BUFFER = """.subckt sg13g2_buf_1 X A VDD VSS
Bout X VSS v = v(VDD)*(0.5 + 0.5*tanh(40*(v(A) - v(VDD)/2)))
.ends sg13g2_buf_1
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    def make(lag=20e-12, threshold=0.0):
        (tmp_path / "header.spice").write_text(".param vdd=3.3 vddl=1.2\n")
        (tmp_path / "cells.spice").write_text(CHANNEL.replace("{lag}", f"{lag:g}").replace("{threshold}", f"{threshold:g}"))
        kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
        kit.mkdir(parents=True, exist_ok=True)
        (kit / "sg13g2_stdcell.spice").write_text(KIT_BUFFER)
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        monkeypatch.setenv("SIGNOFF_VDD", "3.3")
        monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
        return tmp_path
    return make


def test_dc_session_on_the_stand_in(stand_in):
    params = model_params.dc_parameters(model_params.dc_currents(stand_in()))
    assert params["iout_t0_p63"] == pytest.approx(96e-6, abs=1e-10)
    assert params["iout_t31_n16"] == pytest.approx(16 / 63 * (-100.1e-6 + 31 * 0.05e-6), abs=1e-10)
    assert params["iout_t0_0"] == pytest.approx(0, abs=1e-10)
    for bit in range(5):
        assert params[f"leg_{bit}"] == pytest.approx(0.35e-6 * (1 << bit), abs=1e-10)
    assert params["round_leg"] == pytest.approx(0.15e-6, abs=1e-10)
    assert params["gout_p63"] == pytest.approx(20e-9, rel=1e-3)
    assert params["gout_n63"] == pytest.approx(40e-9, rel=1e-3)


def test_settling_session_on_the_stand_in(stand_in):
    taus = model_params.settling(stand_in(lag=150e-12))
    assert taus["tau_p63"] == pytest.approx(150e-9, rel=0.02)
    assert taus["tau_n63"] == pytest.approx(150e-9, rel=0.02)


@pytest.mark.parametrize("threshold", [3.21e-3, -7.77e-3])
def test_comparator_search_on_the_stand_in(stand_in, threshold):
    assert model_params.comparator_offset(stand_in(threshold=threshold)) == pytest.approx(threshold, abs=0.05e-3)


def test_comparator_threshold_out_of_range_fails(stand_in):
    with pytest.raises(MeasureError):
        model_params.comparator_offset(stand_in(threshold=20e-3))
