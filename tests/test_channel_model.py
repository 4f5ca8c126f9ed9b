import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import channel  # noqa: E402
import model_params  # noqa: E402
from measure import MeasureError  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"


def test_nominal_parameter_file_reads_as_the_benches_write_it():
    assert list(model_params.read(NOMINAL)) == list(model_params.NAMES)


def test_code_error_counts_a_model_code_on_either_side(tmp_path, monkeypatch):
    assert shutil.which("iverilog") and shutil.which("vvp"), "the model runs in Icarus"
    # the design values settle the model at code 16; the transistor codes are made up
    monkeypatch.setattr(model_params, "measure", lambda folder: model_params.read(NOMINAL))
    for transistors, error in ((14, 2), (15, 1), (16, 0), (17, 1), (19, 3)):
        figures = channel.model_agreement(tmp_path / str(transistors), transistors)
        assert figures == {"model_code_error_lsb": error, "model_trim_code": 16}
        assert (tmp_path / str(transistors) / "model" / "model.params").is_file()


def test_agreement_fails_when_the_parameters_cannot_be_measured(tmp_path, monkeypatch):
    def fail(folder):
        raise MeasureError("ngspice failed in dc")
    monkeypatch.setattr(model_params, "measure", fail)
    with pytest.raises(MeasureError):
        channel.model_agreement(tmp_path, 16)
