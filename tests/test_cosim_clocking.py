"""The logic co-simulated through the channel bench's own bridges keeps the RTL's clock count.

A deck of ctrl alone, with the bridge models read out of tb/channel.sp, releases reset at 10 us
with BYPASS, CMP and the serial pins low. The RTL takes 2 clocks to synchronise the release, 1 to start, and
49 clocks a bit step, so the comparator strobe rises every 49 us and READY rises on the 249th
rising edge after release (at 258.5 us with edges at k + 0.5 us)."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INPUTS = "d_clk d_rst_n d_recal d_bypass d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_en d_sign d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_cmp d_prog d_csn d_sck d_sdi"
OUTPUTS = "ready tr4 tr3 tr2 tr1 tr0 rnd p5 p4 p3 p2 p1 p0 n5 n4 n3 n2 n1 n0 se sr si sd irst cclk err"


def bridge_models():
    body = (ROOT / "tb" / "channel.sp").read_text()
    models = [line for line in body.splitlines() if re.match(r"\.model (to_logic|to_analog) ", line)]
    assert len(models) == 2, "tb/channel.sp no longer holds both bridge models"
    return models


def test_cosim_counts_each_clock_once(tmp_path):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "ctrl.vvp"), str(ROOT / "rtl" / "stimcal_registers.sv"),
                    str(ROOT / "rtl" / "stimcal_ctrl.sv"), str(ROOT / "rtl" / "stimcal_ctrl_cosim.sv")], check=True)
    deck = [
        "ctrl alone through the channel bench's bridges",
        ".param vddl=1.2",
        "Vclk clk 0 pulse(0 1.2 0.5u 2n 2n 498n 1u)",
        "Vrst rst_n 0 pwl(0 0 10u 0 10.002u 1.2)",
        "Vlo lo 0 0",
        "Ain [clk rst_n" + " lo" * 20 + f"] [{INPUTS}] to_logic",
        f"Actrl [{INPUTS}] [" + " ".join("q_" + name for name in OUTPUTS.split()) + "] ctrl",
        "Aout [" + " ".join("q_" + name for name in OUTPUTS.split()) + f"] [{OUTPUTS}] to_analog",
        '.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]',
        *bridge_models(),
        ".control",
        "tran 10n 270u",
        "meas tran strobe1 when v(cclk)=0.6 rise=1",
        "meas tran strobe2 when v(cclk)=0.6 rise=2",
        "meas tran strobe5 when v(cclk)=0.6 rise=5",
        "meas tran ready when v(ready)=0.6 rise=1",
        ".endc",
        ".end",
    ]
    (tmp_path / "ctrl.cir").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "ctrl.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^(strobe\d|ready)\s+=\s+(\S+)", done.stdout, re.M))
    assert set(found) == {"strobe1", "strobe2", "strobe5", "ready"}, done.stdout
    times = {name: float(value) * 1e6 for name, value in found.items()}
    assert abs(times["strobe2"] - times["strobe1"] - 49) < 0.1
    assert abs(times["strobe5"] - times["strobe1"] - 4 * 49) < 0.1
    assert abs(times["ready"] - 258.5) < 0.1
