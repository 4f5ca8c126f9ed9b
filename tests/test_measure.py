import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_wrdata(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


# WAVEFORM FILES

def test_load_reads_named_columns(tmp_path):
    write_wrdata(tmp_path / "w.data", {"time": [0, 1e-6, 2e-6], "v(a)": [0.0, 1.0, 2.0], "v(b)": [5.0, 4.0, 3.0]})
    data = measure.load_wrdata(tmp_path / "w.data", ["v(b)", "v(a)"])
    assert list(data["v(b)"]) == [5.0, 4.0, 3.0]
    assert list(data["v(a)"]) == [0.0, 1.0, 2.0]


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "absent.data", ["v(a)"])


def test_load_refuses_garbled_line(tmp_path):
    (tmp_path / "w.data").write_text("time v(a)\n0 1\n1e-6 abc\n2e-6 3\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "w.data", ["v(a)"])


def test_load_refuses_short_line_and_missing_column(tmp_path):
    (tmp_path / "w.data").write_text("time v(a)\n0 1\n1e-6\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "w.data", ["v(a)"])
    write_wrdata(tmp_path / "x.data", {"time": [0, 1], "v(a)": [0, 1]})
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "x.data", ["v(b)"])


def test_load_refuses_a_repeated_column(tmp_path):
    (tmp_path / "w.data").write_text("time i(vout) i(vout)\n0 1 1\n1e-6 2 2\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "w.data", ["i(vout)"])


# ELECTRODE CHARGE

def capacitor_only(current, start, stop, farad=100e-9, vmid=1.65):
    """A capacitor charged by a constant current between two instants, sampled every 0.1 us."""
    time = np.arange(0, 60e-6, 1e-7)
    charge = current * np.clip(time - start, 0, stop - start)
    return time, vmid + charge / farad, np.full_like(time, vmid)


def test_charge_of_capacitor_only_case():
    time, v_cap, v_ref = capacitor_only(100e-6, 10e-6, 30e-6)
    assert measure.net_charge_pc(time, v_cap, v_ref, 100e-9, 9e-6, 35e-6) == pytest.approx(2000, rel=1e-6)


def test_charge_sign_follows_the_current():
    time, v_cap, v_ref = capacitor_only(-100e-6, 10e-6, 30e-6)
    assert measure.net_charge_pc(time, v_cap, v_ref, 100e-9, 9e-6, 35e-6) == pytest.approx(-2000, rel=1e-6)


def test_charge_of_balanced_biphasic_pulse_is_zero_and_mismatch_is_seen():
    time = np.arange(0, 60e-6, 1e-7)
    current = np.where((time >= 10e-6) & (time < 30e-6), -100e-6, 0) + np.where((time >= 30e-6) & (time < 50e-6), 101e-6, 0)
    v_cap = 1.65 + np.concatenate([[0], np.cumsum(current[:-1] * 1e-7)]) / 100e-9
    v_ref = np.full_like(time, 1.65)
    assert measure.net_charge_pc(time, v_cap, v_ref, 100e-9, 9e-6, 55e-6) == pytest.approx(20, rel=1e-3)


def test_charge_window_must_lie_in_the_run_and_run_forwards():
    time, v_cap, v_ref = capacitor_only(100e-6, 10e-6, 30e-6)
    with pytest.raises(MeasureError):
        measure.net_charge_pc(time, v_cap, v_ref, 100e-9, 9e-6, 90e-6)
    with pytest.raises(MeasureError):
        measure.net_charge_pc(time, v_cap, v_ref, 100e-9, 35e-6, 9e-6)


def test_mean_current():
    time, v_cap, v_ref = capacitor_only(100e-6, 10e-6, 30e-6)
    assert measure.mean_current_ua(time, v_cap, v_ref, 100e-9, 15e-6, 25e-6) == pytest.approx(100, rel=1e-6)


# EDGES AND CODES

def clock(period=1e-6, cycles=10, offset=0.5e-6):
    time = np.arange(0, cycles * period, period / 100)
    return time, np.where(((time - offset) % period) < period / 2, 1.2, 0.0) * (time >= offset)


def test_rising_and_falling_crossings_differ():
    time = np.linspace(0, 3e-6, 301)
    wave = np.interp(time, [0, 1e-6, 2e-6, 3e-6], [0, 1.2, 1.2, 0])
    assert measure.first_crossing(time, wave, 0.6, rising=True) == pytest.approx(0.5e-6, rel=1e-6)
    assert measure.first_crossing(time, wave, 0.6, rising=False) == pytest.approx(2.5e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, wave, 0.6, rising=True, after=1e-6)


def test_count_edges_of_a_clock():
    time, clk = clock()
    assert measure.count_edges(time, clk, 0.6, 0, 10e-6) == 10
    assert measure.count_edges(time, clk, 0.6, 2e-6, 5.6e-6) == 4


def test_decode_bits_least_significant_first():
    time = np.array([0.0, 1.0])
    high, low = np.array([1.2, 1.2]), np.array([0.0, 0.0])
    assert measure.decode_bits(time, [high, low, low, high, low], 0.6, 0.5) == 9
    assert measure.decode_bits(time, [low, high, high, low, high], 0.6, 0.5) == 22
    with pytest.raises(MeasureError):
        measure.decode_bits(time, [], 0.6, 0.5)


def test_step_means_of_a_staircase():
    time = np.linspace(0, 9e-6, 9001)
    values = np.where(time < 3e-6, 1.0, np.where(time < 6e-6, -2.0, 5.0)) + np.exp(-(time % 3e-6) / 0.1e-6)
    assert measure.step_means(time, values, 3e-6, 3, 2.5e-6) == pytest.approx([1.0, -2.0, 5.0], abs=1e-6)
    with pytest.raises(MeasureError):
        measure.step_means(time, values, 3e-6, 4, 2.5e-6)
    with pytest.raises(MeasureError):
        measure.step_means(time, values, 3e-6, 2, 3.5e-6)


def test_step_means_from_an_offset():
    time = np.linspace(0, 9e-6, 9001)
    values = np.where(time < 3e-6, 1.0, np.where(time < 6e-6, -2.0, 5.0))
    assert measure.step_means(time, values, 3e-6, 2, 2e-6, offset=3e-6) == pytest.approx([-2.0, 5.0], abs=1e-9)
    with pytest.raises(MeasureError):
        measure.step_means(time, values, 3e-6, 1, 2e-6, offset=7e-6)


# SETTLING

def test_settling_error_of_a_known_exponential():
    time = np.linspace(0, 10e-6, 10001)
    tau = 0.2e-6
    wave = 100 * (1 - np.exp(-time / tau))
    assert measure.settling_error_pct(time, wave, 0, 1e-6) == pytest.approx(100 * math.exp(-5), rel=1e-3)
    assert measure.settling_error_pct(time, wave, 0, 2e-6) == pytest.approx(100 * math.exp(-10), rel=1e-2)
    assert measure.settling_error_pct(time, -wave, 0, 1e-6) == pytest.approx(100 * math.exp(-5), rel=1e-3)


def test_settling_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.settling_error_pct(time, time, 0, 2e-6)


# TRIM SEARCH

def test_sar_keeps_largest_weak_code():
    assert measure.sar_trim(lambda code: code <= 12) == 12
    assert measure.sar_trim(lambda code: code <= 19) == 19
    assert measure.sar_trim(lambda code: False) == 0
    assert measure.sar_trim(lambda code: True) == 31


def test_sar_asks_five_codes_from_the_top():
    asked = []
    measure.sar_trim(lambda code: asked.append(code) or code <= 12)
    assert asked == [16, 8, 12, 14, 13]


# FIGURES

def test_figure_lines_refuse_missing_values():
    assert measure.figure_lines({"sink_ua": 100.25}) == ["sink_ua = 100.25"]
    with pytest.raises(MeasureError):
        measure.figure_lines({"sink_ua": float("nan")})
    with pytest.raises(MeasureError):
        measure.figure_lines({"sink_ua": None})
