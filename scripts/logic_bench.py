"""Logic bench and reset test of the control logic around the channel model, run as a command bench.

The model takes the design values of tests/cases/model_nominal.params, not figures of a run."""

import os
import sys
import tempfile
from pathlib import Path

import logic_case
from logic_case import CaseError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "stimcal_model.sv"
PARAMS = ROOT / "tests" / "cases" / "model_nominal.params"
BENCHES = [
    (ROOT / "tb" / "logic_bench.sv", "failures"),
    (ROOT / "tb" / "logic_reset.sv", "unknown_outputs"),
]


def run(folder, rtl=logic_case.RTL, params=PARAMS):
    """Counts of both benches by figure name; either bench failing to run or to finish is an error."""
    if not Path(params).is_file():
        raise CaseError(f"no parameter file {params}")
    sources = [*rtl, MODEL]
    return {count: logic_case.run(bench, folder, rtl=sources, plusargs=[f"+params={params}"], count=count)
            for bench, count in BENCHES}


def main():
    if len(sys.argv) != 1:
        raise CaseError("usage: logic_bench.py")
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")
    for name, value in run(folder).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except CaseError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
