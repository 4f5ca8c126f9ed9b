"""The settling-time measurement of tb/startup.sp, run by ngspice on currents with known answers.

The deck's own control block is read out of tb/startup.sp and run on a circuit of current sources,
each behind an ammeter of the same name as in the deck, with AVDD ramped to 3.3 V in 10 us, so
AVDD reaches 90% at 9 us."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
AMMETERS = ("visrc", "visnk", "vitail", "vicasn", "vicasp", "vdac_supply", "vdac_ground")
FINALS = {"vdac_ground": 75e-6, "visrc": 20e-6, "visnk": -20e-6, "vitail": -10e-6, "vicasn": 5e-6,
          "vicasp": -5e-6, "vdac_supply": 75e-6}
RUN_US = 80


def control_block():
    deck = (ROOT / "tb" / "startup.sp").read_text()
    match = re.search(r"^\.control$.*?^\.endc$", deck, re.M | re.S)
    assert match, "tb/startup.sp holds no control block"
    assert re.search(r"^run$", match.group(0), re.M), "the control block no longer runs the deck's .tran"
    return match.group(0)


def step_current(final, outside_until_us, offset=0.02):
    """A current `offset` away from its final value until a given time, then exactly at it."""
    t = outside_until_us * 1e-6
    return f"pwl(0 {final * (1 - offset):.6g} {t:.6g} {final * (1 - offset):.6g} {t + 1e-9:.6g} {final:.6g})"


def run_deck(tmp_path, currents, ammeters=AMMETERS):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = ["startup measurement on known currents", "Vavdd avdd 0 pwl(0 0 10u 3.3)", "Ravdd avdd 0 1k"]
    for name in ammeters:
        node = name[1:]
        lines += [f"{name} {node} 0 0", f"I{node} 0 {node} {currents[name]}"]
    lines += [f".tran 10n {RUN_US}u 0 10n", control_block(), ".end"]
    (tmp_path / "startup.cir").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "startup.cir"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"^settle_us = (\S+)$", done.stdout, re.M)
    return (float(found[0]) if found else None), done.stdout + done.stderr


def settled():
    """Every current 2% off its final value until 12 us."""
    return {name: step_current(FINALS[name], 12) for name in AMMETERS}


def test_last_current_to_settle_sets_the_time(tmp_path):
    currents = settled()
    currents["visnk"] = step_current(FINALS["visnk"], 21)
    currents["vdac_ground"] = step_current(FINALS["vdac_ground"], 15)
    value, log = run_deck(tmp_path, currents)
    assert value == pytest.approx(21 - 9, abs=0.05), log


def test_either_order_gives_the_later_time(tmp_path):
    currents = settled()
    currents["visnk"] = step_current(FINALS["visnk"], 15)
    currents["vdac_ground"] = step_current(FINALS["vdac_ground"], 21)
    value, log = run_deck(tmp_path, currents)
    assert value == pytest.approx(21 - 9, abs=0.05), log


def test_late_excursion_counts_after_the_current_was_inside(tmp_path):
    currents = settled()
    final = FINALS["vicasp"]
    currents["vicasp"] = (f"pwl(0 {final * 0.9:.6g} 12u {final * 0.9:.6g} 12.001u {final:.6g} 30u {final:.6g} "
                          f"30.001u {final * 1.015:.6g} 31u {final * 1.015:.6g} 31.001u {final:.6g})")
    value, log = run_deck(tmp_path, currents)
    assert value == pytest.approx(31 - 9, abs=0.05), log


def test_band_is_one_percent_of_the_final_value(tmp_path):
    currents = settled()
    currents["vitail"] = step_current(FINALS["vitail"], 25, offset=0.008)
    currents["visrc"] = step_current(FINALS["visrc"], 20, offset=0.012)
    value, log = run_deck(tmp_path, currents)
    assert value == pytest.approx(20 - 9, abs=0.05), log


def test_settled_before_avdd_reaches_90_percent_gives_zero(tmp_path):
    currents = {name: step_current(FINALS[name], 6) for name in AMMETERS}
    value, log = run_deck(tmp_path, currents)
    assert value == 0, log


def test_missing_ammeter_prints_no_figure(tmp_path):
    currents = settled()
    value, log = run_deck(tmp_path, currents, ammeters=AMMETERS[:-1])
    assert value is None, log


def test_current_that_ends_at_zero_prints_no_figure(tmp_path):
    currents = settled()
    currents["vicasn"] = "pwl(0 5u 12u 5u 12.001u 0)"
    value, log = run_deck(tmp_path, currents)
    assert value is None, log
    assert "no final current through vicasn" in log
