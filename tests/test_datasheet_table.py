import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table  # noqa: E402
from datasheet_table import TableError  # noqa: E402

CONFIG = """
[[spec]]
name = "sink_full_scale"
figure = "fullscale.sink_ua"
min = 98
max = 102

[[spec]]
name = "quiescent_current"
figure = "quiescent.supply_ua"
max = 300
"""

ROWS = [("sink_full_scale", "Sinking full scale", "code -63"), ("quiescent_current", "Quiescent", "code 0")]


def run_folder(tmp_path, values, extracted=True):
    spec = tmp_path / "spec"
    for bench, where in (("fullscale", "tt_sample_1"), ("quiescent", "tt")):
        (spec / bench / where).mkdir(parents=True)
        mark = "* cccs, extracted by the project\n" if extracted and bench == "fullscale" else "* cccs\n"
        (spec / bench / where / "cells.spice").write_text(mark)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    return spec, [config]


def test_least_typical_greatest_and_source(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_table, "ROWS", ROWS)
    spec, configs = run_folder(tmp_path, "sink_full_scale,slow_cold sample 1,98.5,uA,schematic\n"
                                         "sink_full_scale,tt sample 1,101.0,uA,schematic\n"
                                         "sink_full_scale,tt sample 2,99.0,uA,schematic\n"
                                         "sink_full_scale,tt sample 3,100.0,uA,schematic\n"
                                         "sink_full_scale,fast_hot sample 1,101.5,uA,schematic\n"
                                         "quiescent_current,tt,228.5,uA,schematic\n")
    lines = datasheet_table.table(spec, "a run", configs).splitlines()
    sink = next(line for line in lines if line.startswith("| Sinking"))
    assert sink == ("| Sinking full scale | code -63 | 98.5 | 100 | 101.5 | uA | at least 98 and at most 102 | "
                    "extracted core, schematic blocks |")
    quiescent = next(line for line in lines if line.startswith("| Quiescent"))
    assert quiescent.endswith("| 228.5 | 228.5 | 228.5 | uA | at most 300 | schematic |")


def test_source_names_every_drawn_block_extracted(tmp_path):
    spec = tmp_path / "spec"
    for where, marks in (("tt", ["comparator", "cccs"]), ("tt_sample_1", ["dac", "cccs"])):
        (spec / "channel" / where).mkdir(parents=True)
        (spec / "channel" / where / "cells.spice").write_text(
            "".join(f"* {cell}, extracted by the project\n* {cell}\n" for cell in marks) + "* bias\n")
    assert datasheet_table.source(spec, "channel") == "extracted core, DAC and comparator, schematic blocks"
    (spec / "settling" / "tt").mkdir(parents=True)
    (spec / "settling" / "tt" / "cells.spice").write_text("* cccs, extracted by the project\n* steer\n")
    assert datasheet_table.source(spec, "settling") == "extracted core, schematic blocks"
    with pytest.raises(TableError):
        datasheet_table.source(spec, "transfer")


def test_worst_in_either_order(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_table, "ROWS", ROWS[:1])
    for order in (("99.0", "101.0"), ("101.0", "99.0")):
        folder = tmp_path / order[0]
        spec, configs = run_folder(folder, f"sink_full_scale,tt sample 1,{order[0]},uA,schematic\n"
                                           f"sink_full_scale,tt sample 2,{order[1]},uA,schematic\n")
        line = datasheet_table.table(spec, "a run", configs).splitlines()[-3]
        assert "| 99 | 100 | 101 |" in line


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_table, "ROWS", ROWS)
    spec, configs = run_folder(tmp_path, "sink_full_scale,tt sample 1,99.0,uA,schematic\n")
    with pytest.raises(TableError, match="quiescent_current"):
        datasheet_table.table(spec, "a run", configs)
    (spec / "values.csv").write_text("row,where,value,unit\nsink_full_scale,tt,high,uA\n")
    with pytest.raises(TableError, match="not a number"):
        datasheet_table.table(spec, "a run", configs)
    (spec / "values.csv").unlink()
    with pytest.raises(TableError, match="no values file"):
        datasheet_table.table(spec, "a run", configs)


def test_markers_are_required_once():
    block = "\n".join([datasheet_table.BEGIN, "new", datasheet_table.END])
    text = "head\n" + datasheet_table.BEGIN + "\nold\n" + datasheet_table.END + "\ntail\n"
    assert datasheet_table.insert(text, block) == "head\n" + block + "\ntail\n"
    with pytest.raises(TableError):
        datasheet_table.insert("head\n", block)
    with pytest.raises(TableError):
        datasheet_table.insert(text + text, block)


def test_parameter_table_per_corner(tmp_path):
    nominal = (Path(__file__).resolve().parent / "cases" / "model_nominal.params").read_text()
    for corner in datasheet_table.CORNERS:
        folder = tmp_path / "model_mc" / corner / "model"
        folder.mkdir(parents=True)
        text = nominal if corner != "fast_hot" else nominal.replace("\ncmp_offset 0\n", "\ncmp_offset 0.002\n")
        (folder / "model.params").write_text(text)
    lines = datasheet_table.parameter_table(tmp_path, "a run").splitlines()
    offset = next(line for line in lines if line.startswith("| Comparator offset"))
    assert offset.endswith("| 0 | 0 | 2 |")
    (tmp_path / "model_mc" / "tt" / "model" / "model.params").write_text("c_int 150e-12\n")
    with pytest.raises(TableError):
        datasheet_table.parameter_table(tmp_path, "a run")
