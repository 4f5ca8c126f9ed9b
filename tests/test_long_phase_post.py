"""Charge balance of the long-phase bench on capacitor-only waveforms with known answers.

Each pulse is a constant current into the 100 nF for each phase, with the phases' currents chosen
so that the net charge is a known share of 100 uA times the phase length."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import long_phase_post  # noqa: E402
from measure import MeasureError  # noqa: E402

FARAD = 100e-9
VMID = 1.65
DVDD = 1.2
STEP = 50e-9


def level(time, edges):
    """A logic line at DVDD between each pair of (rise, fall) times, with 2 ns edges."""
    line = np.zeros_like(time)
    for rise, fall in edges:
        line += DVDD * np.clip((time - rise) / 2e-9, 0, 1) * np.clip((fall + 2e-9 - time) / 2e-9, 0, 1)
    return line


def bench(balances_pct, phases_us=(20, 100), starts_us=(10, 76)):
    """Waveforms of the bench for pulses that leave the given balances, in % of 100 uA x phase."""
    end = starts_us[-1] + 2 * phases_us[-1] + 10
    time = np.arange(0, end * 1e-6, STEP)
    current = np.zeros_like(time)
    select, sink, source = [], [], []
    for start, phase, balance in zip(starts_us, phases_us, balances_pct):
        t0, t = (start + 1) * 1e-6, phase * 1e-6
        select.append((t0, t0 + 2 * t + 4e-6))
        sink.append((t0, t0 + t))
        source.append((t0 + t, t0 + 2 * t))
        # cathodic phase at -100 uA, anodic phase sized to leave the balance
        current[(time >= t0) & (time < t0 + t)] = -100e-6
        current[(time >= t0 + t) & (time < t0 + 2 * t)] = 100e-6 * (1 + balance / 100)
    charge = np.concatenate([[0], np.cumsum(current[:-1] * np.diff(time))])
    return {"time": time, "v(etop)": VMID + charge / FARAD, "v(vmid)": np.full_like(time, VMID),
            "v(se)": level(time, select), "v(snk)": level(time, sink), "v(src)": level(time, source)}


def test_balances_and_shift_of_known_pulses():
    result = long_phase_post.figures(bench((0.10, 0.35)))
    assert result["balance_20us_pct"] == pytest.approx(0.10, abs=0.003)
    assert result["balance_100us_pct"] == pytest.approx(0.35, abs=0.003)
    assert result["shift_pct"] == pytest.approx(0.25, abs=0.004)


def test_shift_is_absolute_in_either_order():
    result = long_phase_post.figures(bench((0.35, -0.10)))
    assert result["balance_20us_pct"] == pytest.approx(0.35, abs=0.003)
    assert result["balance_100us_pct"] == pytest.approx(-0.10, abs=0.003)
    assert result["shift_pct"] == pytest.approx(0.45, abs=0.004)


def test_pulses_are_told_apart_by_phase_length():
    result = long_phase_post.figures(bench((0.35, 0.10), phases_us=(100, 20), starts_us=(10, 220)))
    assert result["balance_100us_pct"] == pytest.approx(0.35, abs=0.003)
    assert result["balance_20us_pct"] == pytest.approx(0.10, abs=0.003)


def test_one_pulse_only_fails():
    data = bench((0.1, 0.2))
    data["v(se)"] = level(data["time"], [(11e-6, 55e-6)])
    with pytest.raises(MeasureError):
        long_phase_post.figures(data)


def test_unequal_phases_fail():
    data = bench((0.1, 0.2))
    data["v(src)"] = level(data["time"], [(31e-6, 41e-6), (177e-6, 277e-6)])
    with pytest.raises(MeasureError):
        long_phase_post.figures(data)


def test_missing_column_fails(tmp_path):
    (tmp_path / "long_phase.data").write_text("time v(etop) v(vmid)\n0 1.65 1.65\n1e-6 1.65 1.65\n")
    with pytest.raises(MeasureError):
        long_phase_post.measure.load_wrdata(tmp_path / "long_phase.data",
                                            ["v(etop)", "v(vmid)", "v(se)", "v(snk)", "v(src)"])
