import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import channel_mc_table  # noqa: E402
from channel_mc_table import TableError  # noqa: E402


def draw(folder, name, text):
    (folder / name).mkdir(parents=True)
    (folder / name / "command.log").write_text(text)


def test_draws_are_read_and_a_stopped_draw_is_a_miss(tmp_path):
    draw(tmp_path / "channel", "slow_cold_sample_1", "ready_cycles = 249\ntrim_code = 15\ncharge_mismatch_pct = 0.21\n"
                                                     "untrimmed_charge_mismatch_pct = 4.2\nmodel_code_error_lsb = 1\n"
                                                     "model_trim_code = 16\n")
    draw(tmp_path / "channel", "slow_cold_sample_2", "trim_code = 17\ncharge_mismatch_pct = 0.61\n"
                                                     "model_code_error_lsb = 2\nmodel_trim_code = 15\n")
    draw(tmp_path / "channel", "slow_cold_sample_3", "channel bench failed: ngspice failed (exit 1)\n")
    draw(tmp_path / "same", "slow_cold_sample_1", "devices = 223\ndifference_mv = 0\n")
    draw(tmp_path / "same", "slow_cold_sample_2", "difference_mv = 0.25\n")
    text = channel_mc_table.table(tmp_path / "channel", tmp_path / "same", ["slow_cold"], 4, "a run")
    rows = [line for line in text.splitlines() if line.startswith("| slow_cold")]
    assert rows[0].endswith("| 15 | 16 | 1 | 0.21 | 4.2 | 0 | met |")
    assert rows[1].endswith("| 17 | 15 | 2 | 0.61 | no value | 0.25 | missed, model off by more than 1 LSB |")
    assert "| no value | no value | no value | no value | no value | no value | missed (stopped: channel bench failed" in rows[2]
    assert rows[3].endswith("| missed (no log), no model code |")
    assert "3 of 4 draws miss" in text
    assert "In 3 of them the model's trim code" in text


def test_missing_or_garbled_runs_fail(tmp_path):
    (tmp_path / "same").mkdir()
    with pytest.raises(TableError):
        channel_mc_table.table(tmp_path / "none", tmp_path / "same", ["slow_cold"], 1, "a run")
    draw(tmp_path, "slow_cold_sample_1", "channel bench failed\n")
    with pytest.raises(TableError):
        channel_mc_table.table(tmp_path, tmp_path / "none", ["slow_cold"], 1, "a run")
    with pytest.raises(TableError):
        channel_mc_table.table(tmp_path, tmp_path / "same", ["slow_cold"], 1, "a run")
    draw(tmp_path, "slow_cold_sample_2", "charge_mismatch_pct = high\n")
    with pytest.raises(TableError):
        channel_mc_table.table(tmp_path, tmp_path / "same", ["slow_cold"], 2, "a run")
