"""Settling figures of tb/settling.sp: the electrode current after each step, from its waveform."""

import os
import sys
from pathlib import Path

import measure
from measure import MeasureError

STEPS = ((20e-6, 40e-6), (60e-6, 80e-6))  # source step, sink step: start and end of each window
ELECTRODE_OHM = 10e3


def figures(data):
    time = data["time"]
    current = (data["v(elec)"] - data["v(etop)"]) / ELECTRODE_OHM
    one, two = [], []
    for start, end in STEPS:
        one.append(measure.settling_error_pct(time, current, start, 1e-6, end))
        two.append(measure.settling_error_pct(time, current, start, 2e-6, end))
    return {"error_1us_pct": max(one), "error_2us_pct": max(two)}


if __name__ == "__main__":
    try:
        data = measure.load_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "settling.data", ["v(elec)", "v(etop)"])
        print("\n".join(measure.figure_lines(figures(data))))
    except (MeasureError, KeyError) as error:
        print(f"settling figures failed: {error}", file=sys.stderr)
        sys.exit(1)
