"""Logic bench and reset test around the channel model, through scripts/logic_bench.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402
import logic_case  # noqa: E402
from logic_case import CaseError  # noqa: E402


def test_logic_passes_both_benches(tmp_path):
    assert logic_bench.run(tmp_path) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("patch", [
    "tests/faults/ctrl_round_leg_in_search.patch",   # the sign-off's planted logic fault
    "tests/cases/ctrl_sd_with_se_opening.patch",
    "tests/cases/ctrl_bit_kept_when_strong.patch",
    "tests/cases/ctrl_make_before_break.patch",
    "tests/cases/ctrl_sign_swapped.patch",
    "tests/cases/ctrl_bypass_keeps_trim.patch",
    "tests/cases/ctrl_tail_3_clocks.patch",
    "tests/cases/ctrl_sd_on_en_low.patch",
    "tests/cases/ctrl_recal_cuts_tail.patch",
    "tests/cases/ctrl_en_level_arms.patch",
    "tests/cases/ctrl_recal_start_unheld.patch",
    "tests/cases/ctrl_restart_stale_trial.patch",
    "tests/cases/registers_copy_on_write.patch",        # two words of a change across a boundary
    "tests/cases/ctrl_se_through_gap.patch",
    "tests/cases/registers_refusal_short.patch",        # PERIOD one short of the limit
    "tests/cases/ctrl_pulse_cut_on_en_fall.patch",
    "tests/cases/registers_short_word.patch",           # a word of 23 bits
    "tests/cases/registers_commit_mid_pulse.patch",
    "tests/cases/ctrl_recal_flag_cleared.patch",        # RECAL during a program
])
def test_logic_bench_counts_a_planted_bug(patch, tmp_path):
    assert logic_bench.run(tmp_path, rtl=logic_case.patched_rtl(patch, tmp_path))["failures"] > 0


def test_reset_test_counts_an_unreset_register(tmp_path):
    figures = logic_bench.run(tmp_path, rtl=logic_case.patched_rtl("tests/cases/ctrl_round_unreset.patch", tmp_path))
    assert figures["unknown_outputs"] > 0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(CaseError):
        logic_bench.run(tmp_path, params=tmp_path / "none.params")


def test_model_stopping_on_a_bad_parameter_fails(tmp_path):
    params = tmp_path / "bad.params"
    params.write_text(logic_bench.PARAMS.read_text().replace("c_int 1.5e-10", "c_int 150p"))
    with pytest.raises(CaseError, match="c_int"):
        logic_bench.run(tmp_path, params=params)


@pytest.mark.parametrize("count, lines", [
    ("failures", []),                                                # printed nothing
    ("failures", ["bench still running after 16000 clocks"]),         # stopped by its clock limit
    ("failures", ["FAIL: a", "failures = 0"]),
    ("unknown_outputs", ["failures = 0"]),                           # the other bench's count
    ("unknown_outputs", ["FAIL: ctrl.ready[0] unknown at 1 ns"]),
])
def test_unreadable_bench_output_fails(count, lines):
    with pytest.raises(CaseError):
        logic_case.read_output(lines, count)


def test_bench_output_counts():
    assert logic_case.read_output(["FAIL: a", "FAIL: b", "unknown_outputs = 2"], "unknown_outputs") == 2
    assert logic_case.read_output(["failures = 0"], "failures") == 0
