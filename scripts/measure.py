"""Waveform measurements of the stimcal benches."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the data given."""


# WAVEFORM FILES

def load_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name.

    The first column is the scale (time, or the swept value of a DC run) and is returned under scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    data = np.array(rows)
    found = {scale: data[:, 0]}
    for name in names:
        matches = [index for index, word in enumerate(header) if word.lower() == name.lower() and index > 0]
        if not matches:
            raise MeasureError(f"{path} has no column {name}")
        if len(matches) > 1:
            raise MeasureError(f"{path} has column {name} {len(matches)} times")
        found[name] = data[:, matches[0]]
    if np.any(np.diff(found[scale]) < 0):
        raise MeasureError(f"{path}: the scale runs backwards")
    return found


# POINTS AND EDGES

def value_at(time, values, when):
    """Linear interpolation of a waveform at one instant inside the run."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def crossings(time, values, level, rising=True):
    """Times at which a waveform crosses a level in one direction."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return list(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def first_crossing(time, values, level, rising=True, after=-math.inf, before=math.inf):
    """The first crossing inside a window; no crossing is an error."""
    for moment in crossings(time, values, level, rising):
        if after < moment < before:
            return moment
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:g} between {after:g} and {before:g} s")


def count_edges(time, values, level, after, until):
    """Rising crossings in (after, until]."""
    return sum(1 for moment in crossings(time, values, level, True) if after < moment <= until)


def decode_bits(time, bits, level, when):
    """An unsigned code from waveforms given least significant bit first."""
    if not bits:
        raise MeasureError("no bits to decode")
    return sum((value_at(time, bit, when) > level) << index for index, bit in enumerate(bits))


# ELECTRODE CHARGE

def net_charge_pc(time, v_cap, v_ref, farad, t_from, t_to):
    """Charge added to the electrode capacitor between two instants, in pC."""
    if t_to <= t_from:
        raise MeasureError(f"charge window ends at {t_to:g} s, before it starts at {t_from:g} s")
    before = value_at(time, v_cap, t_from) - value_at(time, v_ref, t_from)
    after = value_at(time, v_cap, t_to) - value_at(time, v_ref, t_to)
    return farad * (after - before) * 1e12


def mean_current_ua(time, v_cap, v_ref, farad, t_from, t_to):
    """Mean current into the electrode capacitor over a window, in uA."""
    return net_charge_pc(time, v_cap, v_ref, farad, t_from, t_to) * 1e-12 / (t_to - t_from) * 1e6


def step_means(time, values, step, count, settled, offset=0.0):
    """Mean of a staircase response over the settled end [offset + k*step + settled, offset + (k+1)*step]
    of each step."""
    if not 0 <= settled < step:
        raise MeasureError(f"settled time {settled:g} s does not lie inside a {step:g} s step")
    means = []
    for index in range(count):
        start, end = offset + index * step + settled, offset + (index + 1) * step
        if end > time[-1] * (1 + 1e-9):
            raise MeasureError(f"step {index} ends at {end:g} s, after the run")
        # the last tenth of the window is left out, so the next step's edge never enters it
        grid = np.linspace(start, end - (end - start) / 10, 101)
        means.append(float(np.mean(np.interp(grid, time, values))))
    return means


# STEP RESPONSE

def settling_error_pct(time, values, t_step, delay, t_end=None):
    """Largest deviation from the final value, from t_step + delay on, in percent of that value.

    The final value is the mean of the last tenth of the window."""
    t_end = time[-1] if t_end is None else t_end
    if not time[0] <= t_step + delay < t_end <= time[-1]:
        raise MeasureError(f"settling window {t_step + delay:g} to {t_end:g} s lies outside the run")
    tail = (time >= t_end - (t_end - t_step) / 10) & (time <= t_end)
    final = float(np.mean(values[tail]))
    if final == 0:
        raise MeasureError("the step settles to zero, so no relative error can be given")
    inside = (time >= t_step + delay) & (time <= t_end)
    points = np.append(values[inside], [value_at(time, values, t_step + delay)])
    return float(np.max(np.abs(points - final)) / abs(final) * 100)


# TRIM SEARCH

def sar_trim(source_weak, bits=5):
    """Successive approximation as the channel runs it: keep a trial bit while the source is still weak.

    source_weak(code) answers for one trial code; the result is the largest code whose source is weak,
    or 0 when every code is strong."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if source_weak(trial):
            code = trial
    return code


# FIGURES

def figure_lines(figures):
    """'name = value' lines, refusing a value that is not a finite number."""
    lines = []
    for name, value in figures.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise MeasureError(f"bad figure name {name!r}")
        if value is None or not math.isfinite(float(value)):
            raise MeasureError(f"figure {name} has no finite value")
        lines.append(f"{name} = {float(value):.6g}")
    return lines
