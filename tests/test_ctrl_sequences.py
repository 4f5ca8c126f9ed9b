"""Directed Icarus runs of the control logic."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_icarus(bench, tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "stimcal_ctrl.sv"),
                    str(ROOT / "tests" / "cases" / bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout.splitlines()


def test_en_falling_keeps_the_tail_then_shorts_the_electrode(tmp_path):
    code, lines = run_icarus("en_fall_tb.sv", tmp_path)
    assert code == 0
    assert not [line for line in lines if line.startswith("FAIL")], lines
    assert "PASS" in lines
