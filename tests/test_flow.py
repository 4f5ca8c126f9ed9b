import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "flow.py"
STAGE = Path(flow.PLATFORM) / flow.DESIGN / flow.VARIANT


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path, slow="flow_slow.rpt", fast="flow_fast.rpt"):
    """A run folder laid out as the bench leaves it, filled from the report cases."""
    reports = tmp_path / "reports"
    reports.mkdir()
    shutil.copy(CASES / slow, reports / "slow.rpt")
    shutil.copy(CASES / fast, reports / "fast.rpt")
    shutil.copy(CASES / "flow_typ.rpt", reports / "typ.rpt")
    logs = tmp_path / "work" / "logs" / STAGE
    route_reports = tmp_path / "work" / "reports" / STAGE
    logs.mkdir(parents=True)
    route_reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_two_passes.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_route_two_passes_drc.rpt", route_reports / "5_route_drc.rpt")
    return tmp_path


# TIMING REPORTS

def test_slacks_of_the_slow_case():
    assert flow.read_slacks(case("flow_slow.rpt")) == (19.6425, 0.3699)


def test_slacks_of_the_fast_case():
    assert flow.read_slacks(case("flow_fast.rpt")) == (19.8539, 0.1239)


def test_slacks_in_either_line_order():
    assert flow.read_slacks("worst slack min -0.25\nworst slack max 3.5\n") == (3.5, -0.25)


def test_slacks_refuse_a_missing_hold_line():
    text = case("flow_slow.rpt").replace("worst slack min 0.3699\n", "")
    with pytest.raises(FlowError, match="no worst slack min"):
        flow.read_slacks(text)


def test_slacks_refuse_an_unreadable_value():
    text = case("flow_slow.rpt").replace("worst slack max 19.6425", "worst slack max INF")
    with pytest.raises(FlowError, match="cannot read"):
        flow.read_slacks(text)


def test_slacks_refuse_a_repeated_line():
    with pytest.raises(FlowError, match="twice"):
        flow.read_slacks("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n")


# POWER REPORT

def test_power_of_the_typical_case():
    assert flow.read_power_w(case("flow_typ.rpt")) == pytest.approx(4.9746e-6, rel=1e-9)


def test_power_refuses_a_report_without_its_table():
    text = "\n".join(line for line in case("flow_typ.rpt").splitlines() if not line.startswith("Group"))
    with pytest.raises(FlowError, match="one power table"):
        flow.read_power_w(text)


def test_power_refuses_a_garbled_total():
    text = case("flow_typ.rpt").replace("Total                3.8359e-06", "Total                3.8359e-0x")
    with pytest.raises(FlowError, match="cannot read"):
        flow.read_power_w(text)


def test_power_refuses_parts_that_miss_the_total():
    text = case("flow_typ.rpt").replace("4.9746e-06 100.0%", "9.9492e-06 100.0%")
    with pytest.raises(FlowError, match="add up"):
        flow.read_power_w(text)


# ROUTE REPORTS

def test_route_log_gives_the_last_pass():
    assert flow.read_route_log(case("flow_route_two_passes.log")) == (29, 0)


def test_route_log_counts_antenna_nets():
    text = case("flow_route_two_passes.log")
    text = text.replace("Found 0 net violations.", "Found 2 net violations.")
    text = text.replace("Found 0 pin violations.", "Found 3 pin violations.")
    assert flow.read_route_log(text) == (29, 2)


def test_route_log_refuses_an_unfinished_route():
    text = case("flow_route_two_passes.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(FlowError, match="did not complete"):
        flow.read_route_log(text)


def test_route_log_refuses_a_missing_antenna_check():
    text = "\n".join(line for line in case("flow_route_two_passes.log").splitlines() if "ANT-000" not in line)
    with pytest.raises(FlowError, match="no antenna check"):
        flow.read_route_log(text)


def test_route_log_refuses_a_garbled_count():
    text = case("flow_route_two_passes.log").replace("Number of violations = 29.", "Number of violations = many.")
    with pytest.raises(FlowError, match="cannot read"):
        flow.read_route_log(text)


def test_drc_report_counts_its_markers():
    assert flow.count_drc_report(case("flow_route_two_passes_drc.rpt")) == 29


def test_empty_drc_report_has_no_markers():
    assert flow.count_drc_report("") == 0


def test_drc_report_refuses_a_foreign_line():
    with pytest.raises(FlowError, match="cannot read"):
        flow.count_drc_report(case("flow_route_two_passes_drc.rpt") + "Segmentation fault\n")


# WORST CORNER

def test_worst_takes_the_smaller_slack_in_either_order():
    assert flow.worst({"slow": 0.5, "fast": 0.2}) == (0.2, "fast")
    assert flow.worst({"slow": 0.2, "fast": 0.5}) == (0.2, "slow")
    assert flow.worst({"fast": -1.0, "slow": 3.0}) == (-1.0, "fast")


def test_worst_refuses_no_corner():
    with pytest.raises(FlowError):
        flow.worst({})


# WHOLE RUN FOLDER

def test_figures_of_a_run_folder(tmp_path):
    figures = flow.read_figures(run_folder(tmp_path))
    assert figures["setup_slack_ns"] == 19.6425
    assert figures["setup_corner"] == "slow"
    assert figures["hold_slack_ns"] == 0.1239
    assert figures["hold_corner"] == "fast"
    assert figures["violations"] == 29
    assert figures["dvdd_power_uw"] == pytest.approx(4.9746, rel=1e-9)
    assert figures["dvdd_current_ua"] == pytest.approx(4.1455, rel=1e-4)


def test_figures_follow_the_corner_that_is_worse(tmp_path):
    figures = flow.read_figures(run_folder(tmp_path, slow="flow_fast.rpt", fast="flow_slow.rpt"))
    assert (figures["setup_slack_ns"], figures["setup_corner"]) == (19.6425, "fast")
    assert (figures["hold_slack_ns"], figures["hold_corner"]) == (0.1239, "slow")


def test_figures_refuse_a_missing_report(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "reports" / "fast.rpt").unlink()
    with pytest.raises(FlowError, match="fast.rpt"):
        flow.read_figures(folder)


def test_figures_refuse_a_missing_route_log(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "work" / "logs" / STAGE / "5_2_route.log").unlink()
    with pytest.raises(FlowError, match="5_2_route.log"):
        flow.read_figures(folder)


def test_figures_refuse_a_drc_report_that_disagrees_with_the_log(tmp_path):
    folder = run_folder(tmp_path)
    report = folder / "work" / "reports" / STAGE / "5_route_drc.rpt"
    report.write_text("\n".join(report.read_text().splitlines()[3:]) + "\n")
    with pytest.raises(FlowError, match="DRC report 28"):
        flow.read_figures(folder)


def test_figures_refuse_a_garbled_power_report(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "reports" / "typ.rpt").write_text(case("flow_typ.rpt")[:-400])
    with pytest.raises(FlowError):
        flow.read_figures(folder)


# COMMAND

def test_command_fails_without_the_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "absent"))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "run")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "flow:" in result.stderr
    assert "setup_slack_ns" not in result.stdout
