"""Directed Icarus benches of the control logic, through scripts/logic_case.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_case  # noqa: E402
from logic_case import CaseError  # noqa: E402

EN_FALL = ROOT / "tb" / "ctrl_en_fall.sv"
MODE_CHANGE = ROOT / "tb" / "ctrl_mode_change.sv"


def test_en_falling_keeps_the_tail_then_shorts_the_electrode(tmp_path):
    assert logic_case.run(EN_FALL, tmp_path) == 0


@pytest.mark.parametrize("patch", ["ctrl_tail_3_clocks.patch", "ctrl_sd_on_en_low.patch"])
def test_en_falling_bench_counts_a_planted_bug(patch, tmp_path):
    assert logic_case.run(EN_FALL, tmp_path, rtl=logic_case.patched_rtl(f"tests/cases/{patch}", tmp_path)) > 0


def test_recal_and_ready_keep_the_pulse_rules(tmp_path):
    assert logic_case.run(MODE_CHANGE, tmp_path) == 0


@pytest.mark.parametrize("patch", [
    "ctrl_recal_cuts_tail.patch",          # RECAL during a full-scale phase
    "ctrl_en_level_arms.patch",            # READY rising while EN is high
    "ctrl_recal_start_unheld.patch",       # RECAL held high for several clocks
    "ctrl_restart_stale_trial.patch",      # RECAL during the search
])
def test_mode_change_bench_counts_a_planted_bug(patch, tmp_path):
    assert logic_case.run(MODE_CHANGE, tmp_path, rtl=logic_case.patched_rtl(f"tests/cases/{patch}", tmp_path)) > 0


def test_output_reading():
    assert logic_case.read_output(["sequence_errors = 0"]) == 0
    assert logic_case.read_output(["FAIL: a", "", "FAIL: b", "sequence_errors = 2"]) == 2


@pytest.mark.parametrize("lines", [
    [],                                          # the bench never finished
    ["FAIL: a"],                                 # no count
    ["FAIL: a", "sequence_errors = 0"],          # count disagrees with the FAIL lines
    ["sequence_errors = 0", "sequence_errors = 0"],
    ["sequence_errors = 0", "S_E stuck"],        # a line of neither kind
    ["sequence_errors = two"],
])
def test_unreadable_output_fails(lines):
    with pytest.raises(CaseError):
        logic_case.read_output(lines)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(CaseError):
        logic_case.run(tmp_path / "none.sv", tmp_path)
