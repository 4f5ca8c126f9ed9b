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


def test_missing_code_fails():
    currents = line()
    del currents[12]
    with pytest.raises(MeasureError):
        trim_bench.transfer_error_pct(currents)


def test_levels_follow_sign_magnitude():
    sourcing = trim_bench.levels(63, 5, True)
    assert [sourcing[f"n{bit}"] for bit in range(6)] == [1] * 6
    assert [sourcing[f"p{bit}"] for bit in range(6)] == [0] * 6
    assert [sourcing[f"t{bit}"] for bit in range(5)] == [1, 0, 1, 0, 0]
    assert sourcing["rnd"] == 1
    sinking = trim_bench.levels(-6, 0, False)
    assert [sinking[f"p{bit}"] for bit in range(6)] == [0, 1, 1, 0, 0, 0]
    assert [sinking[f"n{bit}"] for bit in range(6)] == [0] * 6


def test_staircase_steps_each_line_once_per_change():
    body = trim_bench.staircase([(0, 0, False), (63, 16, True), (-1, 16, True)], 1.2, 1e-6)
    lines = {line.split()[0]: line for line in body.splitlines() if line.startswith("V") and "pwl" in line}
    assert len(lines) == 18
    assert lines["Vn5"].endswith("pwl(0 0 1e-06 0 1.002e-06 1.2 2e-06 1.2 2.002e-06 0)")
    assert lines["Vp0"].endswith("pwl(0 0 2e-06 0 2.002e-06 1.2)")
    assert lines["Vt4"].endswith("pwl(0 0 1e-06 0 1.002e-06 1.2)")


def test_search_keeps_a_bit_while_the_source_is_weaker(monkeypatch):
    # The source grows 0.3 uA a trim step from 96 uA against a 100.1 uA sink, so it is weaker up to
    # trim 13 and the search must settle there; the sink and source order of each trial is kept.
    asked = []

    def fake_solve(folder, name, settings):
        asked.append(settings)
        (source_code, trim, source_rnd), (sink_code, sink_trim, sink_rnd) = settings
        assert (source_code, sink_code, sink_trim, source_rnd, sink_rnd) == (63, -63, trim, False, False)
        return [96.0 + 0.3 * trim, -100.1]

    monkeypatch.setattr(trim_bench, "solve", fake_solve)
    assert trim_bench.search(None) == 13
    assert [settings[0][1] for settings in asked] == [16, 8, 12, 14, 13]


def test_search_with_a_strong_source_keeps_no_bit(monkeypatch):
    monkeypatch.setattr(trim_bench, "solve", lambda folder, name, settings: [100.2, -100.1])
    assert trim_bench.search(None) == 0
