import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import channel_mc_table  # noqa: E402
from channel_mc_table import TableError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_draws_are_read_and_a_missing_figure_is_a_miss(tmp_path):
    path = write(tmp_path, "channel_mc_trim_code,slow_cold sample 1,15,code,extracted\n"
                           "channel_mc_charge_mismatch,slow_cold sample 1,0.21,% of full scale,extracted\n"
                           "channel_mc_untrimmed,slow_cold sample 1,4.2,% of full scale,extracted\n"
                           "channel_mc_charge_mismatch,slow_cold sample 2,0.61,% of full scale,extracted\n"
                           "sink_full_scale,tt sample 1,100,uA,extracted\n")
    draws = channel_mc_table.read_values(path)
    assert draws[("slow_cold", 1)]["channel_mc_charge_mismatch"] == pytest.approx(0.21)
    text = channel_mc_table.table(draws, ["slow_cold"], 3, "a run")
    rows = [line for line in text.splitlines() if line.startswith("| slow_cold")]
    assert rows[0].endswith("| 15 | 0.21 | 4.2 | met |")
    assert rows[1].endswith("| no value | 0.61 | no value | missed |")
    assert rows[2].endswith("| no value | no value | no value | missed |")
    assert "2 of 3 draws miss" in text


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(TableError):
        channel_mc_table.read_values(tmp_path / "none.csv")
    with pytest.raises(TableError):
        channel_mc_table.read_values(write(tmp_path, "channel_mc_trim_code,slow_cold sample 1,fifteen,code,x\n"))
    with pytest.raises(TableError):
        channel_mc_table.read_values(write(tmp_path, "channel_mc_trim_code,slow_cold,15,code,x\n"))
    (tmp_path / "bad.csv").write_text("a,b\n1,2\n")
    with pytest.raises(TableError):
        channel_mc_table.read_values(tmp_path / "bad.csv")
    with pytest.raises(TableError):
        channel_mc_table.table({}, ["slow_cold"], 1, "a run")
