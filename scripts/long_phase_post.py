"""Charge balance of tb/long_phase.sp: one full-scale pulse of 20 us phases and one of 100 us phases."""

import os
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

ELECTRODE_F = 100e-9
FULL_SCALE_A = 100e-6
MARGIN = 1e-6  # the window opens 1 us before S_E closes and ends 1 us after it opens
NAMES = {20: "balance_20us_pct", 100: "balance_100us_pct"}


def pulse_windows(time, select):
    """Closing and opening times of S_E, from its logic pin, one pair per pulse."""
    level = 0.5 * float(np.max(select))
    closes = measure.crossings(time, select, level, rising=True)
    opens = measure.crossings(time, select, level, rising=False)
    if len(closes) != len(opens) or any(o <= c for c, o in zip(closes, opens)):
        raise MeasureError(f"S_E closes {len(closes)} and opens {len(opens)} times out of order")
    return list(zip(closes, opens))


def phase_length(time, code_line, closed, opened):
    """Time one bank's lines stay high inside a pulse."""
    level = 0.5 * float(np.max(code_line))
    rise = measure.first_crossing(time, code_line, level, True, closed - MARGIN, opened)
    fall = measure.first_crossing(time, code_line, level, False, rise, opened)
    return fall - rise


def figures(data):
    time = data["time"]
    windows = pulse_windows(time, data["v(se)"])
    if len(windows) != 2:
        raise MeasureError(f"{len(windows)} pulses, the bench gives 2")
    result = {}
    for closed, opened in windows:
        cathodic = phase_length(time, data["v(snk)"], closed, opened)
        anodic = phase_length(time, data["v(src)"], closed, opened)
        if abs(cathodic - anodic) > 0.01 * cathodic:
            raise MeasureError(f"phases of {cathodic * 1e6:.3f} and {anodic * 1e6:.3f} us differ")
        phase_us = round(cathodic * 1e6)
        if phase_us not in NAMES or NAMES[phase_us] in result:
            raise MeasureError(f"a pulse of {cathodic * 1e6:.3f} us phases, the bench gives 20 and 100 us")
        charge = measure.net_charge_pc(time, data["v(etop)"], data["v(vmid)"], ELECTRODE_F,
                                       closed - MARGIN, opened + MARGIN)
        result[NAMES[phase_us]] = charge * 1e-12 / (FULL_SCALE_A * cathodic) * 100
    result["shift_pct"] = abs(result["balance_100us_pct"] - result["balance_20us_pct"])
    return result


if __name__ == "__main__":
    try:
        data = measure.load_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "long_phase.data",
                                   ["v(etop)", "v(vmid)", "v(se)", "v(snk)", "v(src)"])
        print("\n".join(measure.figure_lines(figures(data))))
    except (MeasureError, KeyError) as error:
        print(f"long phase figures failed: {error}", file=sys.stderr)
        sys.exit(1)
