import math
import os
from pathlib import Path

import numpy as np

import trim_bench
from measure import MeasureError, first_crossing, load_wrdata, value_at

TABLE_CODES = (-63, -32, -16, -8, -1, 0, 1, 8, 16, 32, 63)
TABLE_TRIMS = (0, 31)
LEGS = 5


def code_name(code):
    return "0" if code == 0 else f"{'p' if code > 0 else 'n'}{abs(code)}"


NAMES = ("avdd", "vmid",
         *[f"iout_t{trim}_{code_name(code)}" for trim in TABLE_TRIMS for code in TABLE_CODES],
         *[f"leg_{bit}" for bit in range(LEGS)], "round_leg",
         "gout_p63", "gout_n63", "tau_p63", "tau_n63", "c_int", "q_int_window", "cmp_offset")


# CHAIN SESSIONS
# Every session expands the channel's analog chain first, as the channel deck does, so that a mismatch
# draw of a session is the draw of the channel of the same corner and seed (trim_bench). The switch
# lines are held as in calibration rest unless a session says otherwise.
REST = {"se": 0, "sr": 1, "si": 0, "sd": 1, "irst": 1, "cclk": 0}
OUT_HELD = {**REST, "sr": 0}
INTO_ELECTRODE = {**REST, "se": 1, "sr": 0, "sd": 0}

# DC SESSION
# Each setting is (trim, code, rounding, OUT less VMID in V). The order keeps every change of code
# within half the full scale, and the trims at each full scale are taken in a row.
SWING = 1.0
OUT_EDGE = 10e-9
# At reltol 1e-3 the session takes two thirds of the CPU time of 1e-4, and every current stays within
# 1 nA of it.
DC_RELTOL = "1e-3"
SESSION_MAX_STEP = "50n"


def dc_plan():
    plan = [(0, code, False, 0.0) for code in (0, 1, 8, 16, 32, 63)]
    plan.append((0, 63, True, 0.0))
    plan += [(trim, 63, False, 0.0) for trim in (1, 2, 4, 8, 16)]
    plan += [(16, 63, True, volts) for volts in (SWING, -SWING)]
    plan += [(31, code, False, 0.0) for code in (63, 32, 16, 8, 1, 0, -1, -8, -16, -32, -63)]
    plan.append((16, -63, False, 0.0))
    plan += [(16, -63, True, volts) for volts in (-SWING, SWING)]
    plan += [(trim, -63, False, 0.0) for trim in (8, 4, 2, 1, 0)]
    plan.append((0, -63, True, 0.0))
    plan += [(0, code, False, 0.0) for code in (-32, -16, -8, -1)]
    return plan


# Step length and the settled time from which the current is averaged, by the code change into the
# setting. A change of trim at the sinking full scale kicks the starved source mirror by 4 uA, and a
# step of OUT disturbs both mirrors; 1 us after either the current is still 15 to 30 nA away.
HOLDS = ((24, (2.0e-6, 1.6e-6)), (12, (1.5e-6, 1.1e-6)), (2, (1.2e-6, 0.8e-6)), (0, (1.0e-6, 0.6e-6)))
TRIM_HOLD = (1.5e-6, 1.1e-6)
OUT_HOLD = (2.0e-6, 1.6e-6)


def hold(before, after):
    change = abs(after[1] - before[1]) if before else 0
    timing = next(timing for least, timing in HOLDS if change >= least)
    if before and before[3] != after[3]:
        timing = max(timing, OUT_HOLD)
    if before and before[0] != after[0]:
        timing = max(timing, TRIM_HOLD)
    return timing


def dc_segments(plan):
    """Trim bench segments for a plan: a new segment wherever the trim or the step length changes."""
    segments, before = [], None
    for entry in plan:
        timing = hold(before, entry)
        if segments and before[0] == entry[0] and segments[-1][2] == timing:
            segments[-1][1].append((entry[1], entry[2]))
        else:
            action = ("set", entry[0]) if not segments or before[0] != entry[0] else ("keep", None)
            segments.append((action, [(entry[1], entry[2])], timing))
        before = entry
    return segments


def out_source(settings, offsets):
    """OUT held at VMID plus each setting's offset, with an edge at the start of the setting."""
    points = [(0.0, offsets[0])]
    for setting, before, after in zip(settings[1:], offsets, offsets[1:]):
        if after != before:
            points += [(setting["start"], before), (setting["start"] + OUT_EDGE, after)]
    return [f"Vout out vmid {trim_bench.pwl(points, 1.0)}"]


def dc_session():
    """Segments, OUT source and deck options of the DC session."""
    plan = dc_plan()
    segments = dc_segments(plan)
    settings, _ = trim_bench.timeline(segments)
    load = out_source(settings, [entry[3] for entry in plan])
    # Some stops of this session fall where no line changes, and ngspice steps over them at the
    # trim benches' 200 ns limit.
    return segments, load, {"max_step": SESSION_MAX_STEP, "reltol": DC_RELTOL, "chain": OUT_HELD}


def dc_currents(folder):
    """Output current in A of every setting of the plan, keyed by the setting."""
    plan = dc_plan()
    segments, load, options = dc_session()
    settings = trim_bench.simulate(folder, "dc", segments, load, **options)
    if len(settings) != len(plan):
        raise MeasureError(f"the DC session ran {len(settings)} settings of {len(plan)}")
    currents = {}
    for entry, setting in zip(plan, settings):
        held = (setting["trim"], setting["code"], setting["rounding"])
        if held != entry[:3]:
            raise MeasureError(f"the DC session held trim, code and rounding {held} where it should hold {entry[:3]}")
        if entry in currents:
            raise MeasureError(f"setting {entry} is taken twice")
        currents[entry] = setting["current_ua"] * 1e-6
    return currents


def conductance(low, high, swing):
    """Output conductance from the currents with OUT swing below and above VMID; positive for a current
    that falls as OUT rises."""
    if swing <= 0:
        raise MeasureError(f"OUT swing of {swing:g} V")
    value = -(high - low) / (2 * swing)
    if not value > 0:
        raise MeasureError(f"output conductance of {value:g} S: the current rises with OUT")
    return value


def dc_parameters(currents):
    def current(trim, code, rounding=False, out=0.0):
        key = (trim, code, rounding, out)
        if key not in currents:
            raise MeasureError(f"no current at trim {trim}, code {code}, rounding {rounding}, OUT {out:+g} V")
        return currents[key]

    def balance(trim, rounding=False):
        return current(trim, 63, rounding) + current(trim, -63, rounding)

    params = {f"iout_t{trim}_{code_name(code)}": current(trim, code) for trim in TABLE_TRIMS for code in TABLE_CODES}
    for bit in range(LEGS):
        params[f"leg_{bit}"] = balance(1 << bit) - balance(0)
    params["round_leg"] = balance(0, True) - balance(0)
    for code, name in ((63, "gout_p63"), (-63, "gout_n63")):
        params[name] = conductance(current(16, code, True, -SWING), current(16, code, True, SWING), SWING)
    return params


# SETTLING SESSION
# The output runs into the electrode through S_E, as in a pulse. The electrode starts discharged, as
# S_D leaves it; the ammeter Vout at the pin carries the output current.
SETTLE_TRIM = 16
SETTLE_STEP = (3e-6, 2.5e-6)
ELECTRODE = ("Vout elec eload 0", "Relec eload etop 10k", "Celec etop vmid 100n", ".ic v(etop)={vdd/2}")
# The time constant is fitted where the step has 20% to 0.2% of its swing left.
FIT_FROM = 0.2
FIT_TO = 0.002


def fit_tau(time, values, t_step, t_end, fit_from=FIT_FROM, fit_to=FIT_TO):
    """First-order time constant of a step response, by a straight line through the logarithm of the
    part of the swing still to go, over the points where that part lies between fit_from and fit_to.
    The final value is the mean of the last tenth of the window."""
    if not time[0] <= t_step < t_end <= time[-1]:
        raise MeasureError(f"step window {t_step:g} to {t_end:g} s lies outside the run")
    tail = (time >= t_end - (t_end - t_step) / 10) & (time <= t_end)
    final = float(np.mean(values[tail]))
    swing = final - value_at(time, values, t_step)
    if swing == 0:
        raise MeasureError("the step does not move")
    drift = values[tail][-1] - values[tail][0]
    if abs(drift) > fit_to / 10 * abs(swing):
        raise MeasureError(f"the step still moves by {drift / swing:.2%} of its swing over the last tenth")
    inside = (time > t_step) & (time < t_end)
    moment, left = time[inside], (final - values[inside]) / swing
    start = np.nonzero(left < fit_from)[0]
    if not len(start):
        raise MeasureError(f"the step never comes within {fit_from:.0%} of its final value")
    stop = np.nonzero(left[start[0]:] < fit_to)[0]
    if not len(stop):
        raise MeasureError(f"the step never comes within {fit_to:.1%} of its final value")
    window = slice(start[0], start[0] + stop[0])
    if stop[0] < 5:
        raise MeasureError(f"only {stop[0]} points to fit the time constant on")
    slope = np.polyfit(moment[window], np.log(left[window]), 1)[0]
    if not slope < 0:
        raise MeasureError("the fitted step does not decay")
    return -1 / slope


def settling_session():
    """Segments, electrode and deck options of the settling session."""
    segments = [(("set", SETTLE_TRIM), [(0, True)], (0.5e-6, 0.25e-6)),
                (("keep", None), [(63, True), (0, True), (-63, True)], SETTLE_STEP)]
    return segments, ELECTRODE, {"max_step": SESSION_MAX_STEP, "chain": INTO_ELECTRODE}


def settling(folder):
    segments, load, options = settling_session()
    settings = trim_bench.simulate(folder, "settling", segments, load, **options)
    data = load_wrdata(folder / "settling.data", ["i(vout)"])
    taus = {}
    for setting in settings:
        if setting["trim"] != SETTLE_TRIM:
            raise MeasureError(f"the settling session ran at trim {setting['trim']}")
        if setting["code"]:
            name = f"tau_{code_name(setting['code'])}"
            taus[name] = fit_tau(data["time"], data["i(vout)"], setting["start"], setting["start"] + setting["step"])
    if sorted(taus) != ["tau_n63", "tau_p63"]:
        raise MeasureError(f"the settling session fitted {sorted(taus)}")
    return taus


# INTEGRATOR SESSION
# The chain up to the steer, its switch lines at the AVDD rails through 500 ohm, as the trim benches
# drive them. A bench current into OUT stands for the CCCS, with 100 Mohm beside it; Vin measures what
# reaches OUT. Times in us: the reset opens at 1, a window at code 0 runs from 2 to 3, and two windows
# at +100 uA and -100 uA from 4 to 5 and from 6 to 7.
RESET_OPEN = 1.0
WINDOWS = ((2.0, 3.0, 0.0), (4.0, 5.0, 100e-6), (6.0, 7.0, -100e-6))
INTEGRATOR_END = 7.5
# The bench current flows from 0.1 us after S_I closes to 0.1 us before it opens; the charge and the
# change of INT are taken from 0.05 us after it closes to 0.05 us before it opens.
FEED_MARGIN = 0.1
CHARGE_MARGIN = 0.05
# The change of the code-0 window is read 0.1 us before it closes and 0.5 us after it has opened again.
WINDOW_READ = (0.1, 0.5)
GATE_OHMS = 500


RETURN = ("Vvmid vmid_src 0 {vdd/2}", "Rvmid vmid_src vmid 5", "Cvmid vmid 0 100p")


def chain_head(title, mid_rail=RETURN):
    """Title, models and cells, and the supplies of a chain session that ends before the bias."""
    kit_cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return [
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{kit_cells}"',
        "",
        "* SUPPLIES AND BENCH SOURCES",
        "Vavdd avdd 0 {vdd}",
        "Vdvdd dvdd 0 {vddl}",
        *mid_rail,
        "Ccmp cmp 0 10f",
    ]


def gate_line(name, points, vdd):
    return [f"V{name} d_{name} 0 {trim_bench.pwl(points, vdd)}", f"R{name} d_{name} {name} {GATE_OHMS}"]


def edges(levels):
    """PWL points of a logic line from (time in us, level) changes, with the trim benches' edge."""
    points = [(0.0, levels[0][1])]
    for (_, before), (moment, after) in zip(levels, levels[1:]):
        points += [(moment * 1e-6, before), (moment * 1e-6 + trim_bench.EDGE, after)]
    return points


def integrator_deck(vdd):
    integrating = [(0.0, 0)] + [level for start, end, _ in WINDOWS for level in ((start, 1), (end, 0))]
    resting = [(moment, 1 - level) for moment, level in integrating]
    feed = [(0.0, 0.0)]
    for start, end, current in WINDOWS:
        if current:
            feed += [((start + FEED_MARGIN) * 1e-6, 0.0), ((start + FEED_MARGIN) * 1e-6 + OUT_EDGE, current),
                     ((end - FEED_MARGIN) * 1e-6, current), ((end - FEED_MARGIN) * 1e-6 + OUT_EDGE, 0.0)]
    lines = [
        *chain_head("stimcal analog chain, charge into INT"),
        f"Iin vmid feed {trim_bench.pwl(feed, 1.0)}",
        "Rfeed feed vmid 100Meg",
        "Vin feed out 0",
        "",
        "* GATE LINES",
        *gate_line("irst", edges([(0.0, 1), (RESET_OPEN, 0)]), vdd),
        *gate_line("sr", edges(resting), vdd),
        *gate_line("si", edges(integrating), vdd),
        *trim_bench.chain_fixture({"se": 0, "sd": 1, "cclk": 0}, ("irst", "sr", "si"), "steer"),
        "",
        ".option reltol=1e-4 klu rshunt=1e12",
        ".save v(int) v(vmid) i(vin)",
        ".control",
        f"tran 1n {INTEGRATOR_END}u 0 20n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata integrator.data v(int) v(vmid) i(vin)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def charge(time, current, t_from, t_to):
    """Integral of a waveform between two instants, by the trapezoidal rule over its own points."""
    if not time[0] <= t_from < t_to <= time[-1]:
        raise MeasureError(f"charge window {t_from:g} to {t_to:g} s lies outside the run")
    inside = (time > t_from) & (time < t_to)
    moments = np.concatenate(([t_from], time[inside], [t_to]))
    values = np.interp(moments, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(moments)))


def integrator_figures(data):
    """Capacitance at INT through S_I, as the chord over the two charged windows, and the charge of the
    code-0 window."""
    time = data["time"]
    across = data["v(int)"] - data["v(vmid)"]
    charges, changes = [], []
    for start, end, current in WINDOWS:
        if not current:
            continue
        t_from, t_to = (start + CHARGE_MARGIN) * 1e-6, (end - CHARGE_MARGIN) * 1e-6
        charges.append(charge(time, data["i(vin)"], t_from, t_to))
        changes.append(value_at(time, across, t_to) - value_at(time, across, t_from))
    if len(charges) != 2 or not charges[0] > 0 > charges[1]:
        raise MeasureError(f"the charged windows carried {charges} C, not one of each sign")
    if not changes[0] > 0 > changes[1]:
        raise MeasureError(f"INT moved by {changes} V in the charged windows, not up and then down")
    c_int = (charges[0] - charges[1]) / (changes[0] - changes[1])
    start, end, _ = WINDOWS[0]
    before = value_at(time, across, (start - WINDOW_READ[0]) * 1e-6)
    after = value_at(time, across, (end + WINDOW_READ[1]) * 1e-6)
    return {"c_int": c_int, "q_int_window": c_int * (after - before)}


def integrator(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    trim_bench.run_deck(folder, "integrator", integrator_deck(vdd), 0)
    data = load_wrdata(folder / "integrator.data", ["v(int)", "v(vmid)", "i(vin)"])
    return integrator_figures(data)


# COMPARATOR SESSION
# The chain's first block, the comparator, reads INT against VMID, clocked as in its block bench through
# a kit buffer and a level shifter, whose hold lines sit at the levels that the DVDD-good detector
# drives with DVDD up, through 500 ohm. INT and VMID each reach it through 100 ohm into 150 pF from the
# bench's mid-rail. With VMID straight from the 5 ohm return, one fast_hot draw stopped with a time
# step too small on VMID as the latch fired.
# INT steps by successive approximation: after each decision the control script halves the interval
# that holds the threshold and moves INT to its middle, about 60 ns after the clock has fallen.
COMPARATOR_RETURN = ("Vvmid vmid_src 0 {vdd/2}", "Rvmid vmid_src vref 10", "Cvref vref 0 100p",
                     "Rn vref vmid 100", "Cn vmid 0 150p")
CMP_RANGE = 12.8e-3
CMP_DECISIONS = 9
CMP_RESOLUTION = 0.1e-3
CLOCK = 1e-6
CLOCK_RISE = 0.5e-6
CMP_STOP = 1.05e-6
CMP_READ = 1.04e-6
CMP_SAVED = ("v(cclk)", "v(int)", "v(vmid)", "v(cmp)", "v(avdd)")


def comparator_control(vddl):
    script = [f"stop when time = {(cycle * CLOCK + CMP_STOP):.9g}" for cycle in range(CMP_DECISIONS - 1)]
    script += [f"tran 1n {(CMP_DECISIONS - 1) * CLOCK + CMP_STOP:.9g} 0 20n"]
    for cycle in range(CMP_DECISIONS - 1):
        if cycle == 0:
            script += [f"let floor_v = {-CMP_RANGE:g}", f"let ceiling_v = {CMP_RANGE:g}", "let trial_v = 0"]
        script += [
            "let now = time[length(time)-1]",
            f"if v(cmp)[length(time)-1] > {vddl / 2:g}",
            "  let ceiling_v = trial_v",
            "else",
            "  let floor_v = trial_v",
            "end",
            "let next_v = (floor_v + ceiling_v) / 2",
            "let edge_from = now + 10e-9",
            f"let edge_to = edge_from + {trim_bench.EDGE:g}",
            "alter @vd[pwl] = [ 0 $&trial_v $&edge_from $&trial_v $&edge_to $&next_v ]",
            "let trial_v = next_v",
            "resume",
        ]
    return script


def comparator_deck(vdd, vddl):
    lines = [
        *chain_head("stimcal analog chain, comparator threshold by successive approximation", COMPARATOR_RETURN),
        *trim_bench.chain_fixture({}, ("cclk",), "comparator"),
        "",
        "* CLOCK, RISING AT 0.5 US IN EVERY 1 US PERIOD",
        "Vck dck 0 pulse(0 {vddl} 500n 2n 2n 500n 1u)",
        "Xbck lck dck dvdd 0 sg13g2_buf_1",
        *gate_line("hold", [(0.0, 0)], vdd),
        *gate_line("holdb", [(0.0, 1)], vdd),
        "Xuck lck cclk cclkb hold 0 holdb avdd dvdd 0 level_up",
        "",
        "* INPUTS",
        "Vd dint vref pwl(0 0)",
        "Rd dint int 100",
        "Cd int 0 150p",
        "",
        # At reltol 1e-3 the pair's difference current lies under the tolerance: at tt the search
        # settled 6.4 mV away from the 1e-4 threshold. With the default gmin of 1e-12 one draw in 90
        # stopped with a time step too small as the latch fired; at 1e-11 all ran, with the same
        # thresholds.
        ".option reltol=1e-4 gmin=1e-11 klu rshunt=1e12",
        ".save " + " ".join(CMP_SAVED),
        ".control",
        *comparator_control(vddl),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata comparator.data " + " ".join(CMP_SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def threshold(trials, resolution=CMP_RESOLUTION):
    """Input at which the decision flips from 0 to 1, from (input, decision) pairs: midway between the
    highest input read as 0 and the lowest read as 1, which must lie within the resolution."""
    zeros = [level for level, decision in trials if not decision]
    ones = [level for level, decision in trials if decision]
    if not zeros or not ones:
        raise MeasureError(f"every decision was {int(bool(ones))}: the threshold lies outside the inputs tried")
    top, bottom = max(zeros), min(ones)
    if top >= bottom:
        raise MeasureError(f"read 0 at {top:g} V and 1 at {bottom:g} V: the decisions do not follow the input")
    if bottom - top > resolution:
        raise MeasureError(f"the threshold lies somewhere in {bottom - top:g} V, wider than {resolution:g} V")
    return (top + bottom) / 2


def comparator_trials(data, vddl):
    """(INP less INN before each clock edge, decision) for each clock period of the run."""
    time = data["time"]
    clock_level = float(np.mean(data["v(avdd)"])) / 2
    across = data["v(int)"] - data["v(vmid)"]
    trials = []
    for cycle in range(CMP_DECISIONS):
        start = cycle * CLOCK
        edge = first_crossing(time, data["v(cclk)"], clock_level, True, after=start + CLOCK_RISE - 0.1e-6,
                              before=start + CLOCK_RISE + 0.1e-6)
        out = value_at(time, data["v(cmp)"], start + CMP_READ)
        if 0.2 * vddl < out < 0.8 * vddl:
            raise MeasureError(f"no decision by {start + CMP_READ:g} s: OUT at {out:g} V")
        trials.append((value_at(time, across, edge - 10e-9), out > vddl / 2))
    return trials


def comparator_offset(folder):
    vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    trim_bench.run_deck(folder, "comparator", comparator_deck(vdd, vddl), CMP_DECISIONS - 1)
    data = load_wrdata(folder / "comparator.data", list(CMP_SAVED))
    return threshold(comparator_trials(data, vddl))


# PARAMETERS

def measure(folder):
    """Every parameter of the model at the corner and mismatch draw of the environment, from ngspice
    sessions written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    params = {"avdd": vdd, "vmid": vdd / 2}
    params.update(dc_parameters(dc_currents(folder)))
    params.update(settling(folder))
    params.update(integrator(folder))
    params["cmp_offset"] = comparator_offset(folder)
    check(params)
    return {name: float(params[name]) for name in NAMES}


def check(params):
    missing = [name for name in NAMES if name not in params]
    unknown = [name for name in params if name not in NAMES]
    if missing or unknown:
        raise MeasureError(f"parameters missing {missing}, unknown {unknown}")
    for name in NAMES:
        if not isinstance(params[name], (int, float)) or not math.isfinite(params[name]):
            raise MeasureError(f"parameter {name} is {params[name]!r}, not a finite number")


def write(params, path):
    """The parameter file: one 'name value' line a parameter, in SI units."""
    check(params)
    lines = ["# stimcal model parameters, SI units"] + [f"{name} {params[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Parameters from a parameter file; a missing, repeated, unknown or unreadable one raises."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: '{line.strip()}' is not one name and one value")
        name, text = words
        if name not in NAMES:
            raise MeasureError(f"{path}:{number}: unknown parameter {name}")
        if name in params:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        try:
            params[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} has no number in '{text}'") from None
    check(params)
    return params
