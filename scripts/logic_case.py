"""Directed Icarus bench of the control logic, run as a command bench.

The bench prints one FAIL line for each broken expectation and, as its last line,
'sequence_errors = N'. This script builds it with the RTL, runs it and prints that count once
it has checked that every line is one of those two kinds and that the count agrees with the
FAIL lines."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "stimcal_registers.sv", ROOT / "rtl" / "stimcal_ctrl.sv"]


class CaseError(Exception):
    """A logic bench that could not be run or whose output cannot be read."""


def patched_rtl(patch, folder):
    """The logic's sources copied into folder with one deliberate test bug applied."""
    if not shutil.which("patch"):
        raise CaseError("patch is not on PATH")
    copy = Path(folder) / "copy"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    done = subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(ROOT / patch)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CaseError(f"{patch} does not apply: {(done.stdout + done.stderr).strip()}")
    return [copy / "rtl" / path.name for path in RTL]


def read_output(lines, count="sequence_errors"):
    """The error count of a bench's output; any other line, or a count that disagrees, is an error."""
    pattern = re.compile(rf"^{re.escape(count)} = (\d+)$")
    fails, counts = 0, []
    for line in lines:
        if line.startswith("FAIL: "):
            fails += 1
        elif pattern.match(line):
            counts.append(int(pattern.match(line).group(1)))
        elif line.strip():
            raise CaseError(f"unread line from the bench: '{line}'")
    if len(counts) != 1:
        raise CaseError(f"the bench printed {len(counts)} error counts, not one (did it finish?)")
    if counts[0] != fails:
        raise CaseError(f"the bench counts {counts[0]} errors but printed {fails} FAIL lines")
    return counts[0]


def run(bench, folder, rtl=RTL, plusargs=(), count="sequence_errors"):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise CaseError(f"{tool} is not on PATH")
    bench = Path(bench)
    if not bench.is_file():
        raise CaseError(f"no bench {bench}")
    image = Path(folder) / (bench.stem + ".vvp")
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, rtl), str(bench)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise CaseError(f"iverilog failed: {built.stderr.strip()}")
    # the bench bounds itself by a count of clocks, not the runner by seconds
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    if done.returncode != 0:
        raise CaseError(f"vvp exited {done.returncode}: {(done.stdout + done.stderr).strip()[-2000:]}")
    # vvp's own notice of $finish is the only line that is not the bench's
    lines = [line for line in done.stdout.splitlines() if not re.search(r": \$finish called at \d+", line)]
    for line in lines:
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return read_output(lines, count)


def main():
    if len(sys.argv) != 2:
        raise CaseError("usage: logic_case.py BENCH.sv")
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_case_")
    print(f"sequence_errors = {run(sys.argv[1], folder)}")


if __name__ == "__main__":
    try:
        main()
    except CaseError as error:
        print(f"logic case failed: {error}", file=sys.stderr)
        sys.exit(1)
