import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report_corner.tcl"
DESIGN = "stimcal_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"

TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
LIBERTY_VARIABLES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typ": "TYP_LIB_FILES"}
DVDD_V = 1.2
NUM_CORES = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")
ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox|congestion|comment:)")


class FlowError(Exception):
    """A flow that did not run, or a report that is missing or cannot be read."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# REPORT READERS

def read_slacks(text, name="report"):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    found = {}
    for line in text.splitlines():
        if line.startswith("worst slack"):
            match = SLACK.match(line.strip())
            if not match:
                raise FlowError(f"{name}: cannot read '{line.strip()}'")
            kind = match.group(1)
            if kind in found:
                raise FlowError(f"{name}: worst slack {kind} is given twice")
            found[kind] = float(match.group(2))
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{name}: no worst slack {kind}")
    return found["max"], found["min"]


def read_power_w(text, name="report"):
    """Total power (W) of report_power's table."""
    lines = text.splitlines()
    header = ["Group", "Internal", "Switching", "Leakage", "Total"]
    starts = [index for index, line in enumerate(lines) if line.split()[:5] == header]
    if len(starts) != 1:
        raise FlowError(f"{name}: expected one power table, found {len(starts)}")
    for line in lines[starts[0] + 1:]:
        if line.startswith("Total"):
            match = POWER_TOTAL.match(line.strip())
            if not match:
                raise FlowError(f"{name}: cannot read '{line.strip()}'")
            internal, switching, leakage, total = (float(value) for value in match.groups())
            if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
                raise FlowError(f"{name}: power parts do not add up to the total")
            return total
    raise FlowError(f"{name}: power table has no Total row")


def read_route_log(text, name="route log"):
    """Detailed-route DRC count and antenna net count at the end of the route stage's log."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError(f"{name}: detailed routing did not complete")
    drc = nets = pins = None
    for line in text.splitlines():
        line = line.strip()
        if "DRT-0199" in line:
            match = ROUTE_VIOLATIONS.match(line)
            if not match:
                raise FlowError(f"{name}: cannot read '{line}'")
            drc = int(match.group(1))
        elif "ANT-0002" in line:
            match = ANTENNA_NETS.match(line)
            if not match:
                raise FlowError(f"{name}: cannot read '{line}'")
            nets = int(match.group(1))
        elif "ANT-0001" in line:
            match = ANTENNA_PINS.match(line)
            if not match:
                raise FlowError(f"{name}: cannot read '{line}'")
            pins = int(match.group(1))
    if drc is None:
        raise FlowError(f"{name}: no count of route violations")
    if nets is None or pins is None:
        raise FlowError(f"{name}: no antenna check")
    if (nets == 0) != (pins == 0):
        raise FlowError(f"{name}: antenna net and pin counts disagree")
    return drc, nets


def count_drc_report(text, name="DRC report"):
    """Number of markers in detailed_route's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (count and DRC_DETAIL.match(line)):
            raise FlowError(f"{name}: cannot read '{line.strip()}'")
    return count


def worst(values):
    """The smallest slack and the corner that sets it."""
    if not values:
        raise FlowError("no corner to take the worst of")
    corner = min(values, key=values.get)
    return values[corner], corner


# FLOW

def make_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    tools = {}
    for tool in ("openroad", "yosys"):
        tools[tool] = shutil.which(tool)
        if not tools[tool]:
            raise FlowError(f"{tool} is not on PATH")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", f"OPENROAD_EXE={tools['openroad']}",
            f"YOSYS_EXE={tools['yosys']}", *targets]


def flow_environment(out):
    # KLayout keeps its settings under HOME, so HOME points into the run folder
    environment = dict(os.environ)
    home = out / "home"
    home.mkdir(parents=True, exist_ok=True)
    environment["HOME"] = str(home)
    return environment


def liberty_files(out, environment):
    """Liberty files of each corner, as the flow's own variables name them."""
    targets = [f"print-{variable}" for variable in LIBERTY_VARIABLES.values()]
    result = subprocess.run(make_command(out / "work", *targets), cwd=out, env=environment,
                            capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        variable, _, files = line.partition(": ")
        values[variable] = files.split()
    files = {}
    for corner, variable in LIBERTY_VARIABLES.items():
        if not values.get(variable):
            raise FlowError(f"the flow names no {variable}")
        files[corner] = values[variable]
    return files


def run_flow(out, environment):
    log = out / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(make_command(out / "work"), cwd=out, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def report_corner(out, environment, corner, liberty):
    results = out / "work" / "results" / PLATFORM / DESIGN / VARIANT
    report = out / "reports" / f"{corner}.rpt"
    report.parent.mkdir(parents=True, exist_ok=True)
    session = dict(environment, STIMCAL_RESULTS=str(results), STIMCAL_REPORT=str(report),
                   STIMCAL_CORNER=corner, STIMCAL_LIBERTY=" ".join(liberty))
    log = out / "reports" / f"{corner}.log"
    with log.open("w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(REPORT_SCRIPT)], cwd=out, env=session,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the {corner} timing session failed, see {log}")


def run(out):
    """The flow and one timing session for each corner, into the run folder."""
    # make does not see a change of flow/config.mk, so every run starts afresh
    for folder in ("work", "reports"):
        shutil.rmtree(out / folder, ignore_errors=True)

    environment = flow_environment(out)
    liberty = liberty_files(out, environment)
    run_flow(out, environment)
    for corner in (*TIMING_CORNERS, POWER_CORNER):
        report_corner(out, environment, corner, liberty[corner])


def read_figures(out):
    """The bench's figures, read back from the reports in the run folder."""
    figures = {}
    setup, hold = {}, {}
    for corner in TIMING_CORNERS:
        text = read_text(out / "reports" / f"{corner}.rpt")
        setup[corner], hold[corner] = read_slacks(text, f"{corner}.rpt")
        figures[f"setup_{corner}"], figures[f"hold_{corner}"] = setup[corner], hold[corner]
    power_w = read_power_w(read_text(out / "reports" / f"{POWER_CORNER}.rpt"), f"{POWER_CORNER}.rpt")

    stage = Path(PLATFORM) / DESIGN / VARIANT
    drc, antennas = read_route_log(read_text(out / "work" / "logs" / stage / "5_2_route.log"))
    markers = count_drc_report(read_text(out / "work" / "reports" / stage / "5_route_drc.rpt"))
    if markers != drc:
        raise FlowError(f"the route log counts {drc} violations, its DRC report {markers}")

    figures["setup_slack_ns"], figures["setup_corner"] = worst(setup)
    figures["hold_slack_ns"], figures["hold_corner"] = worst(hold)
    figures["drc"], figures["antennas"] = drc, antennas
    figures["violations"] = drc + antennas
    figures["dvdd_power_uw"] = power_w * 1e6
    figures["dvdd_current_ua"] = power_w / DVDD_V * 1e6
    return figures


def main():
    parser = argparse.ArgumentParser(description="OpenROAD flow bench of the control logic")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("give --out or run under signoff, which sets SIGNOFF_DIR")
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)

    run(out)
    figures = read_figures(out)

    for corner in TIMING_CORNERS:
        print(f"{corner}: setup slack {figures[f'setup_{corner}']:.4f} ns, "
              f"hold slack {figures[f'hold_{corner}']:.4f} ns")
    print(f"worst setup at {figures['setup_corner']}, worst hold at {figures['hold_corner']}; "
          f"{figures['drc']} route DRC and {figures['antennas']} antenna violations; "
          f"power at the {POWER_CORNER} Liberty")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"dvdd_power_uw = {figures['dvdd_power_uw']:.3f}")
    print(f"dvdd_current_ua = {figures['dvdd_current_ua']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
