import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import balance_budget  # noqa: E402
import model_params  # noqa: E402
from balance_budget import BudgetError  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"


def nominal():
    return model_params.read(NOMINAL)


def run_folder(tmp_path, recorded):
    """A model_mc run folder with one draw a (corner, sample, recorded mismatch), on the design values."""
    folder = tmp_path / "model_mc"
    for corner, sample, value in recorded:
        draw = folder / f"{corner}_sample_{sample}"
        (draw / "model").mkdir(parents=True)
        shutil.copy(NOMINAL, draw / "model" / "model.params")
        (draw / "command.log").write_text(f"trim_code = 16\ncharge_mismatch_pct = {value}\nready_cycles = 249\n")
    return folder


# TERMS

def test_full_scale_balance_of_the_design_values():
    # 4 uA short at trim 0; trim 16 adds 4 uA and the rounding leg 0.125 uA, trim 15 adds 3.75 uA
    params = nominal()
    assert balance_budget.full_scale_balance(params, 0, rounding=False) == pytest.approx(-4e-6, abs=1e-12)
    assert balance_budget.full_scale_balance(params, 16) == pytest.approx(0.125e-6, abs=1e-12)
    assert balance_budget.full_scale_balance(params, 15) == pytest.approx(-0.125e-6, abs=1e-12)
    with pytest.raises(BudgetError):
        balance_budget.full_scale_balance(params, 32)


@pytest.mark.parametrize("code", [15, 16, 3])
def test_on_balance_zeroes_the_balance_and_keeps_the_span(code):
    params = nominal()
    moved = balance_budget.on_balance(params, code)
    assert balance_budget.full_scale_balance(moved, code) == pytest.approx(0, abs=1e-15)
    assert moved["iout_t31_p63"] - moved["iout_t0_p63"] == pytest.approx(
        params["iout_t31_p63"] - params["iout_t0_p63"], abs=1e-15)
    assert moved["iout_t0_n63"] == params["iout_t0_n63"]


def test_design_legs_are_binary_steps_of_a_quarter_percent():
    params = dict(nominal(), leg_0=0.3e-6, leg_4=3.5e-6, round_leg=0.2e-6)
    legs = balance_budget.design_legs(params, 16)
    assert [legs[f"leg_{bit}"] for bit in range(5)] == pytest.approx([0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6])
    assert legs["round_leg"] == pytest.approx(0.125e-6)


def test_all_at_design_sets_every_term():
    params = dict(nominal(), cmp_offset=2e-3, q_int_window=-1e-13, iout_t0_0=1e-8, iout_t31_0=2e-8,
                  gout_p63=1e-7, gout_n63=2e-7, leg_2=1.2e-6, iout_t0_p63=95e-6, tau_p63=1.4e-7, tau_n63=1e-7)
    design = balance_budget.all_at_design(params, 17)
    assert design["tau_p63"] == pytest.approx(1.2e-7) and design["tau_n63"] == pytest.approx(1.2e-7)
    assert design["cmp_offset"] == 0 and design["q_int_window"] == 0
    assert design["iout_t0_0"] == 0 and design["iout_t31_0"] == 0
    assert design["gout_p63"] == 0 and design["gout_n63"] == 0
    assert design["leg_2"] == pytest.approx(1e-6)
    assert balance_budget.full_scale_balance(design, 17) == pytest.approx(0, abs=1e-15)


# RUN FOLDER

@pytest.mark.parametrize("values", [(0.2, 0.4, 0.1, 0.35), (0.35, 0.1, 0.4, 0.2)])
def test_worst_draws_largest_first_in_either_order(values):
    draws = [{"sample": sample, "mismatch": value} for sample, value in enumerate(values, start=1)]
    chosen = balance_budget.worst(draws, 2)
    assert [draw["mismatch"] for draw in chosen] == [0.4, 0.35]


def test_draws_of_a_run_folder(tmp_path):
    folder = run_folder(tmp_path, [("fast_hot", 2, 0.2), ("tt", 10, 0.1), ("tt", 2, 0.3)])
    (folder / "tt").mkdir()
    found = balance_budget.draws(folder)
    assert [(draw["corner"], draw["sample"], draw["recorded"]) for draw in found] == [
        ("tt", 2, 0.3), ("tt", 10, 0.1), ("fast_hot", 2, 0.2)]


def test_a_missing_or_garbled_run_folder_fails(tmp_path):
    with pytest.raises(BudgetError):
        balance_budget.draws(tmp_path / "none")
    with pytest.raises(BudgetError):
        balance_budget.draws(tmp_path)
    folder = run_folder(tmp_path, [("tt", 1, 0.1)])
    (folder / "tt_sample_1" / "command.log").write_text("charge_mismatch_pct = lots\n")
    with pytest.raises(BudgetError):
        balance_budget.draws(folder)
    (folder / "tt_sample_1" / "command.log").write_text("charge_mismatch_pct = 0.1\n")
    (folder / "tt_sample_1" / "model" / "model.params").unlink()
    with pytest.raises(BudgetError):
        balance_budget.draws(folder)


# MODEL RUNS

def test_pulse_balances_in_percent_with_sign():
    # 2 pC over 20 us at 100 uA is 0.1%, -10 pC over 100 us is -0.1%; the lower codes are left out
    charges = [2e-12, 1e-12, 1e-12, 1e-12, 1e-12, -10e-12, 1e-12, 1e-12, 1e-12, 1e-12]
    text = "\n".join(f"pulse_charge = {charge:.9e}" for charge in charges)
    balances = balance_budget.pulse_balances(text)
    assert balances == {20: pytest.approx(0.1), 100: pytest.approx(-0.1)}
    with pytest.raises(BudgetError):
        balance_budget.pulse_balances("\n".join(text.splitlines()[:-1]))


needs_icarus = pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus Verilog is not on PATH")


@needs_icarus
def test_split_of_the_design_values(tmp_path):
    # The design values settle at trim 16 with the rounding leg 0.125% of full scale high, which the
    # quantisation term takes; the comparator and window terms are already at design.
    folder = run_folder(tmp_path, [("tt", 1, 0)])
    draw = balance_budget.draws(folder)[0]
    draw["recorded"] = balance_budget.run_model(nominal(), tmp_path / "reference")["mismatch"]
    draw = balance_budget.split(balance_budget.baseline(draw, tmp_path / "work"), tmp_path / "work")
    assert draw["code"] == 16
    assert draw["shares"]["quantisation"][0] == pytest.approx(0.125, abs=0.01)
    assert draw["shares"]["comparator"][0] == pytest.approx(0, abs=1e-9)
    assert draw["shares"]["window"][0] == pytest.approx(0, abs=1e-9)


@needs_icarus
def test_a_draw_that_the_model_no_longer_reproduces_fails(tmp_path):
    folder = run_folder(tmp_path, [("tt", 1, 0.5)])
    with pytest.raises(BudgetError):
        balance_budget.baseline(balance_budget.draws(folder)[0], tmp_path / "work")


def test_table_markers(tmp_path):
    with pytest.raises(BudgetError):
        balance_budget.insert("no markers here", "block")
    text = f"head\n{balance_budget.BEGIN}\nold\n{balance_budget.END}\ntail\n"
    assert balance_budget.insert(text, "new") == "head\nnew\ntail\n"


def test_table_counts_the_draws_that_meet_the_stretch_figure():
    # 0.3% meets the stretch figure and 0.31% does not, at either place in the list
    def draw(corner, sample, value):
        return {"corner": corner, "sample": sample, "mismatch": value, "code": 16, "pulse": 20,
                "balances": {20: -value, 100: 0.0}, "left": (0.0, 16),
                "shares": {name: (0.0, 16) for name, _, _ in balance_budget.TERMS}}
    draws = [draw("tt", 1, 0.31), draw("tt", 2, 0.3), draw("tt", 3, 0.1), draw("fast_hot", 1, 0.05),
             draw("fast_hot", 2, 0.4)]
    for listed in (draws, draws[::-1]):
        text = balance_budget.table(listed, [draws[0]], "signoff sim", "abc1234")
        assert "| tt | 3 | 2 | 0.310 | 0.300 |" in text
        assert "| fast_hot | 2 | 1 | 0.400 | 0.225 |" in text
        assert text.index("| tt |") < text.index("| fast_hot |")
        assert "| tt | 1 | 16 | 20 us | -0.310 |" in text
        assert "at commit abc1234" in text
