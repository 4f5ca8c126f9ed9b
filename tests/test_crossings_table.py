import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_table  # noqa: E402
from crossings_table import TableError  # noqa: E402

ROWS = [{"name": "margin", "figure": "loop.margin", "min": 45},
        {"name": "droop", "figure": "hold.droop", "max": 0.3}]


def test_cells_are_judged_against_their_row():
    values = {("margin", "hot code=-63"): "52.1", ("margin", "hot code=63"): "44.0",
              ("margin", "cold code=-63"): "61", ("droop", "hot"): "0.31", ("droop", "cold"): "0.02"}
    text = crossings_table.table(ROWS, ["hot", "cold"], values, "a run")
    assert "| margin (code=-63) | at least 45 | 52.1 | 61 |" in text
    assert "| margin (code=63) | at least 45 | 44 (missed) | no value |" in text
    assert "| droop | at most 0.3 | 0.31 (missed) | 0.02 |" in text
    assert "3 cells are missed" in text


def test_a_row_of_named_crossings_leaves_the_others_out():
    rows = [{"name": "charge", "figure": "channel.charge", "max": 0.5, "corners": ["cold"]}]
    text = crossings_table.table(rows, ["hot", "cold"], {("charge", "cold"): "0.7"}, "a run")
    assert "| charge | at most 0.5 | not run | 0.7 (missed) |" in text
    assert "1 cells are missed" in text
    text = crossings_table.table(rows, ["hot", "cold"], {("charge", "hot"): "0.1"}, "a run")
    assert "| charge | at most 0.5 | not run | no value |" in text


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(TableError):
        crossings_table.read_values(tmp_path / "none.csv")
    (tmp_path / "bad.csv").write_text("a,b\n1,2\n")
    with pytest.raises(TableError):
        crossings_table.read_values(tmp_path / "bad.csv")
    with pytest.raises(TableError):
        crossings_table.read_rows(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("kind = \n")
    with pytest.raises(TableError):
        crossings_table.read_rows(tmp_path / "bad.toml")
    with pytest.raises(TableError):
        crossings_table.table(ROWS, ["hot"], {}, "a run")
