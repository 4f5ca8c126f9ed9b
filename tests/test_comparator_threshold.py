import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "comparator_threshold.sp"

# STAND-IN CELLS
# The deck runs as written, with its model and cell lines replaced by ideal cells. The comparator
# reads 1 above THRESHOLD while its clock is high, through RON into 1 pF, and holds while it is low.

STAND_IN = """.subckt comparator INP INN CLK OUT AVDD DVDD VSS
Bdecide D VSS v = v(DVDD)*(0.5 + 0.5*tanh({sign}1e6*(v(INP) - v(INN) - {threshold})))
Strack D OUT CLK VSS track
.model track sw vt=1.65 vh=0.01 ron={ron} roff=1e15
Chold OUT VSS 1p
.ends comparator
.subckt level_up IN OUT OUTB HOLD_LOW HOLD_HIGH HOLDB AVDD DVDD VSS
Bout OUT VSS v = v(AVDD)*(0.5 + 0.5*tanh(40*(v(IN) - v(DVDD)/2)))
Bback OUTB VSS v = v(AVDD) - v(OUT)
.ends level_up
.subckt sg13g2_buf_1 X A VDD VSS
Bout X VSS v = v(VDD)*(0.5 + 0.5*tanh(40*(v(A) - v(VDD)/2)))
.ends sg13g2_buf_1
"""


def run(tmp_path, threshold, ron=1e3, sign=""):
    lines = [line for line in DECK.read_text().splitlines() if not line.startswith((".lib", ".include"))]
    cells = STAND_IN.format(threshold=f"{threshold:g}", ron=f"{ron:g}", sign=sign)
    (tmp_path / "deck.sp").write_text("\n".join(lines[:1] + [cells] + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(offset_mv|decision_ns) = (\S+)$", done.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


def test_threshold_of_a_known_offset_either_sign(tmp_path):
    # thresholds off the search's binary grid, where the stand-in would read half DVDD
    for threshold in (1.234e-3, -2.47e-3, 0.0107e-3):
        figures = run(tmp_path, threshold)
        assert figures["offset_mv"] == pytest.approx(1e3 * threshold, abs=0.02)


def test_decision_time_of_a_known_lag(tmp_path):
    # 10 kohm into 1 pF reaches half DVDD 6.9 ns after the switch closes
    figures = run(tmp_path, 0.53e-3, ron=10e3)
    assert figures["decision_ns"] == pytest.approx(6.9, rel=0.15)
    assert run(tmp_path, 0.53e-3, ron=1e3)["decision_ns"] < 2.0


def test_threshold_outside_the_search_fails(tmp_path):
    assert "offset_mv" not in run(tmp_path, 20e-3)
    assert "offset_mv" not in run(tmp_path, -20e-3)


def test_decisions_against_the_input_fail(tmp_path):
    figures = run(tmp_path, 1e-3, sign="-")
    assert "offset_mv" not in figures
    assert "decision_ns" not in figures
