"""The channel bench's figures on a synthetic run: pulses of known net charge at known codes."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import channel  # noqa: E402

VDDL = 1.2
CODES = (63, 32, 16)


def run(imbalance_by_code):
    """Waveforms of a channel run whose pulse at each code leaves the given net charge, in % of full
    scale, on the electrode; each phase carries code/63 of 100 uA."""
    _, pulses, idle, stop_us = channel.schedule(CODES)
    time = np.arange(0, stop_us * 1e-6, 0.05e-6)
    se = np.zeros_like(time)
    current = np.zeros_like(time)
    for code, start, kind in pulses:
        closed, opened = (start + 1.5) * 1e-6, (start + 45.5) * 1e-6
        se[(time >= closed) & (time < opened)] = VDDL
        amplitude = 100e-6 * code / 63
        extra = imbalance_by_code.get((code, kind), 0.0) / 100 * channel.FULL_SCALE_PC * 1e-12 / 20e-6
        first = (time >= closed + 0.5e-6) & (time < closed + 20.5e-6)
        second = (time >= closed + 20.5e-6) & (time < closed + 40.5e-6)
        current[first] = -amplitude
        current[second] = amplitude + extra
    etop = 1.65 + np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time)))) / channel.ELECTRODE_F
    release = channel.RELEASE_US * 1e-6
    data = {"time": time, "v(se)": se, "v(etop)": etop, "v(vmid)": np.full_like(time, 1.65),
            "v(clk)": VDDL * ((time % 1e-6) >= 0.5e-6),
            "v(ready)": VDDL * (time >= release + 249e-6 + 0.2e-6)}
    for bit in range(5):
        data[f"v(tr{bit})"] = np.full_like(time, VDDL * ((16 >> bit) & 1))
    return data, pulses, idle


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.3)])
def test_lower_codes_leave_out_the_full_scale_pulse(first, second):
    data, pulses, idle = run({(63, "calibrated"): 0.25, (32, "calibrated"): first, (16, "calibrated"): second,
                              (63, "untrimmed"): 4.0})
    figures = channel.figures(data, VDDL, pulses, idle)
    assert figures["charge_mismatch_pct"] == pytest.approx(0.25, abs=0.01)
    assert figures["train_balance_pct"] == pytest.approx(max(0.25, first, second), abs=0.01)
    assert figures["lower_codes_balance_pct"] == pytest.approx(max(first, second), abs=0.01)
    assert figures["untrimmed_charge_mismatch_pct"] == pytest.approx(4.0, abs=0.01)
    assert figures["trim_code"] == 16
    assert figures["ready_cycles"] == 249


def programmed_run(pulses, charges_pct, codes):
    """Waveforms of programmed pulses: S_E closed 2.5 us after each start for both phases and their
    tails, each phase at its code, the second phase's tail end leaving the given net charge."""
    stop_us = pulses[-1][1] + channel.PROGRAM_PERIOD + 5
    time = np.arange(0, stop_us * 1e-6, 0.05e-6)
    se = np.zeros_like(time)
    current = np.zeros_like(time)
    phase = channel.PROGRAM_PHASE * 1e-6
    for (_, start, _), charge, code in zip(pulses, charges_pct, codes):
        closed = (start + 2.5) * 1e-6
        se[(time >= closed) & (time < closed + 2 * phase + 8e-6)] = VDDL
        amplitude = 100e-6 * code / 63
        extra = charge / 100 * 100e-6 * channel.PROGRAM_PHASE / 4
        current[(time >= closed) & (time < closed + phase)] = -amplitude
        current[(time >= closed + phase + 4e-6) & (time < closed + 2 * phase + 4e-6)] = amplitude
        current[(time >= closed + 2 * phase + 4e-6) & (time < closed + 2 * phase + 8e-6)] = extra
    etop = 1.65 + np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time)))) / channel.ELECTRODE_F
    return {"time": time, "v(se)": se, "v(etop)": etop, "v(vmid)": np.full_like(time, 1.65)}


def programmed_pulses():
    _, pulses, _, _ = channel.schedule(channel.TRAIN_CODES, programmed=True)
    return [pulse for pulse in pulses if pulse[2] == "programmed"]


@pytest.mark.parametrize("charges", [(0.3, -0.1), (0.1, -0.3)])
def test_programmed_pulses_give_the_worst_charge_either_order(charges):
    pulses = programmed_pulses()
    figures = channel.programmed_figures(programmed_run(pulses, charges, [1, 2]), VDDL, pulses)
    assert figures["programmed_charge_pct"] == pytest.approx(0.3, abs=0.01)
    assert figures["programmed_code_errors"] == 0


@pytest.mark.parametrize("codes, errors", [([2, 1], 2), ([1, 4], 1), ([1, 2], 0)])
def test_programmed_codes_out_of_ramp_order_count(codes, errors):
    pulses = programmed_pulses()
    figures = channel.programmed_figures(programmed_run(pulses, [0.0, 0.0], codes), VDDL, pulses)
    assert figures["programmed_code_errors"] == errors


def test_a_programmed_pulse_that_never_closes_the_switch_fails():
    pulses = programmed_pulses()
    data = programmed_run(pulses[:1], [0.0], [1])
    with pytest.raises(channel.MeasureError):
        channel.programmed_figures(data, VDDL, pulses)
