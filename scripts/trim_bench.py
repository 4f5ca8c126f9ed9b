"""Trim benches: the DAC and CCCS with OUT held at mid-rail, in one ngspice session each.

fullscale and transfer search the trim code as the channel does (five trials, rounding leg off, a
bit kept while the source is weaker than the sink), then measure with the rounding leg on. trim_step
measures the full-scale balance at fixed trim codes. Each setting is one step of a transient, and the
search decides each bit at a stop of that transient before resuming it, so the operating point is
solved once."""

import os
import re
import subprocess
import sys
from pathlib import Path

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE = 63
FULL_SCALE_UA = 100.0
TRIM_BITS = 5

# Each setting is held for a step and its current averaged from a settled time to the end of the
# step. A swing from full sink to full source takes 2 us to settle within 0.01%, a single code 0.5 us.
WIDE = (2.5e-6, 2e-6)
NARROW = (1e-6, 0.6e-6)
EDGE = 2e-9
LINE_OHMS = 500
CODE_LINES = [f"{bank}{bit}" for bank in "pn" for bit in range(6)] + ["rnd"]
TRIM_LINES = [f"t{bit}" for bit in range(TRIM_BITS)]
STOP = re.compile(r"^\d+\s*: condition met: stop\b")
INTERRUPTED = {"tran simulation interrupted", "simulation interrupted",
               "doAnalyses: Too many iterations without convergence"}
HELD_AT_MID = ("Vout out vmid 0",)
# A 200 ns step limit leaves the settled windows as accurate as 50 ns did, with a quarter less CPU
# time; every edge is a breakpoint of its own.
MAX_STEP = "200n"
RELTOL = "1e-4"


def levels(code, rounding):
    """Code line levels for a signed code: positive sources at OUT through the NMOS bank."""
    bank = "n" if code > 0 else "p"
    values = {f"{kind}{bit}": 0 for kind in "pn" for bit in range(6)}
    for bit in range(6):
        values[f"{bank}{bit}"] = (abs(code) >> bit) & 1
    values["rnd"] = int(rounding)
    return values


def trim_levels(trim):
    return {f"t{bit}": (trim >> bit) & 1 for bit in range(TRIM_BITS)}


# SCHEDULE
# A segment holds one trim action, ("set", code), ("trial", bit) or ("keep", None), for a list of
# (code, rounding) settings of one step length. After a trial segment the control script clears the
# bit unless the source was weaker than the sink.

def search_segments():
    # Pairs alternate in order, so each trial starts with a small step of the code already held.
    return [(("trial", bit), [(FULL_SCALE, False), (-FULL_SCALE, False)] if index % 2 == 0
             else [(-FULL_SCALE, False), (FULL_SCALE, False)], WIDE)
            for index, bit in enumerate(reversed(range(TRIM_BITS)))]


def timeline(segments):
    """Start time of each setting, with its code, rounding, trim action and step, in order."""
    settings, now = [], 0.0
    for action, codes, (step, settled) in segments:
        for position, (code, rounding) in enumerate(codes):
            settings.append({"start": now, "code": code, "rounding": rounding, "step": step,
                             "settled": settled, "action": action if position == 0 else None})
            now += step
    return settings, now


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{time:.9g} {level * vdd:.6g}" for time, level in points) + ")"


def line_sources(settings, vdd):
    """Code and rounding lines as PWL sources; trim lines as DC sources that the control script sets.

    Each gate is fed through the output resistance of a level shifter, at the AVDD rails that a
    shifter's output holds."""
    lines = []
    steps = [levels(setting["code"], setting["rounding"]) for setting in settings]
    for name in CODE_LINES:
        points = [(0.0, steps[0][name])]
        for index in range(1, len(steps)):
            if steps[index][name] != steps[index - 1][name]:
                start = settings[index]["start"]
                points += [(start, steps[index - 1][name]), (start + EDGE, steps[index][name])]
        inverse = [(time, 1 - level) for time, level in points]
        complement = "rndb" if name == "rnd" else f"{name[0]}b{name[1:]}"
        lines += [f"V{name} d_{name} 0 {pwl(points, vdd)}", f"R{name} d_{name} {name} {LINE_OHMS}",
                  f"V{complement} d_{complement} 0 {pwl(inverse, vdd)}",
                  f"R{complement} d_{complement} {complement} {LINE_OHMS}"]
    # Trim lines change at stops of the run, where the control script rewrites their PWL with an edge
    # just ahead of the stop. A DC source altered at a stop steps with no breakpoint, and that stopped
    # 3 of 30 sampled runs at slow_cold and at fast_hot with a time step too small.
    first = next(setting["action"] for setting in settings if setting["action"])
    initial = trim_levels(first[1] if first[0] == "set" else 1 << first[1] if first[0] == "trial" else 0)
    for name in TRIM_LINES:
        complement = f"{name[0]}b{name[1:]}"
        lines += [f"V{name} d_{name} 0 {pwl([(0.0, initial[name])], vdd)}", f"R{name} d_{name} {name} {LINE_OHMS}",
                  f"V{complement} d_{complement} 0 {pwl([(0.0, 1 - initial[name])], vdd)}",
                  f"R{complement} d_{complement} {complement} {LINE_OHMS}"]
    return lines


def move_line(name, level, vdd):
    """Nutmeg lines that give a trim line an edge to a new level 10 ns after the present stop."""
    return ["let now = time[length(time)-1]",
            "let edge_from = now + 10e-9",
            f"let edge_to = edge_from + {EDGE:g}",
            f"let held = v({name})[length(time)-1]",
            f"alter @v{name}[pwl] = [ 0 $&held $&edge_from $&held $&edge_to {level * vdd:g} ]"]


def set_trim_bit(bit, level, vdd):
    return move_line(f"t{bit}", level, vdd) + move_line(f"tb{bit}", 1 - level, vdd)


def control(settings, stop_time, vdd, max_step=MAX_STEP):
    """The control script: trim actions at the start of each segment, a stop at each segment's end."""
    starts = [setting for setting in settings if setting["action"]]
    ends = [later["start"] for later in starts[1:]]
    script = [f"stop when time = {time:.9g}" for time in ends]
    commands, first = [], True

    for setting in starts:
        kind, value = setting["action"]
        if not first and kind == "set":
            for bit, level in enumerate(trim_levels(value).values()):
                commands += set_trim_bit(bit, level, vdd)
        elif not first and kind == "trial":
            commands += set_trim_bit(value, 1, vdd)
        commands.append(f"tran 10n {stop_time:.9g} 0 {max_step}" if first else "resume")
        first = False
        if kind == "trial":
            # the segment's two settings are the +63 and -63 of this trial in either order
            pair = [later for later in settings if later["start"] >= setting["start"]][:2]
            names = {}
            for later in pair:
                name = f"source{value}" if later["code"] > 0 else f"sink{value}"
                names[later["code"] > 0] = name
                end = later["start"] + later["step"]
                commands.append(f"meas tran {name} avg i(vout) from={later['start'] + later['settled']:.9g} to={end:.9g}")
            commands += [f"if {names[True]} >= -{names[False]}", *["  " + line for line in set_trim_bit(value, 0, vdd)], "end"]
    return script + commands


# CHAIN SESSIONS
# A session that must describe the same chip as the channel deck expands the first blocks of the
# channel's analog chain, up to the last one it needs, as the top level writes them: ngspice draws each
# device's mismatch as it expands the netlist, in order, from the seed, and the chain is the first
# thing that the channel deck expands. The lines are copied with the wire loads of their nets, and
# every bench element is an ideal source or a plain element, which draws nothing. The shifted gate nets
# take the names that the block benches give them (hp0 as p0, hp0b as pb0), so the sessions drive them
# as the trim benches do.
TOP_LEVEL = ROOT / "spice" / "stimcal.spice"
CHAIN = ("comparator", "integrator", "steer", "bias", "dac", "cccs")
SWITCH_LINES = ("se", "sr", "si", "sd", "irst", "cclk")


def chain_net(net):
    """Session name of a net of the top level: ground for VSS, and block-bench names for the shifted
    code, trim and rounding lines."""
    word = net.lower()
    if word == "vss":
        return "0"
    match = re.fullmatch(r"h([pn]\d|t\d|rnd)(b?)", word)
    if match and match.group(2):
        return "rndb" if match.group(1) == "rnd" else f"{match.group(1)[0]}b{match.group(1)[1:]}"
    if match or re.fullmatch(r"h(se|sr|si|sd|irst|cclk)", word):
        return word[1:]
    return word


def chain_lines(last=CHAIN[-1], top=None):
    """The analog chain's instance lines up to the block last, and the wire loads of their nets, with
    nets renamed by chain_net. The chain must hold the first instances of the top level, in the order
    of CHAIN."""
    if last not in CHAIN:
        raise MeasureError(f"{last} is no block of the analog chain")
    text = TOP_LEVEL.read_text() if top is None else top
    body = text.split(".subckt stimcal", 1)[-1].split(".ends", 1)[0]
    words = [line.split() for line in body.splitlines() if line.split() and not line.lstrip().startswith("*")]
    instances = [line for line in words if line[0][0] in "xX"]
    cells = [line[-1].lower() for line in instances[:len(CHAIN)]]
    if cells != list(CHAIN):
        raise MeasureError(f"the top level's first instances are {cells}, not the analog chain {list(CHAIN)}")
    count = CHAIN.index(last) + 1
    nets = {net.lower() for line in instances[:count] for net in line[1:-1]}
    loads = [line for line in words if line[0].lower().startswith("cw_") and line[1].lower() in nets]
    if not loads:
        raise MeasureError("the top level has no wire loads on the chain")
    return [" ".join([line[0], *map(chain_net, line[1:-1]), line[-1]]) for line in instances[:count]] + \
           [" ".join([line[0], *map(chain_net, line[1:3]), *line[3:]]) for line in loads]


def chain_fixture(held, driven=(), last=CHAIN[-1]):
    """The chain up to the block last, with its switch lines held at the AVDD rails through the
    shifters' output resistance: held gives each switch line of those blocks that driven does not name
    its level."""
    chain = chain_lines(last)
    used = [name for name in SWITCH_LINES if any(name in line.split()[1:-1] for line in chain)]
    if sorted([*held, *driven]) != sorted(used):
        raise MeasureError(f"the switch lines held {sorted(held)} and driven {sorted(driven)} are not {sorted(used)}")
    lines = ["", "* SWITCH LINES HELD"]
    for name in held:
        lines += [f"V{name} d_{name} 0 {{{held[name]}*vdd}}", f"R{name} d_{name} {name} {LINE_OHMS}"]
    return lines + ["", "* ANALOG CHAIN OF THE CHANNEL, EXPANDED FIRST", *chain]


def blocks_fixture():
    return ["",
            "* BIAS, DAC AND CCCS",
            "Xbias avdd 0 pg pc isrc isnk itail icasn icasp bias",
            "Xdac avdd 0 ibias pg pc x vmid p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n0 n1 n2 n3 n4 n5 nb0 nb1 nb2 nb3 nb4 nb5 dac",
            "Xcccs avdd 0 x vmid out y y isrc isnk itail icasn icasp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 rnd rndb cccs",
            "Cw_x x 0 30f",
            "Cw_y y 0 20f"]


def deck(segments, vdd, data, load=HELD_AT_MID, max_step=MAX_STEP, reltol=RELTOL, chain=None):
    """The session's deck. load holds the lines that tie OUT down, by default a source holding it at
    mid-rail, through which i(vout) is the output current. With chain, the levels of the switch lines,
    the session runs on the channel's analog chain in place of bias, DAC and CCCS alone, with KLU and
    1 Tohm from every node to ground. Its operating point converged so at ff, -20 C and 3.6 V, where
    the default solver's gmin and source stepping both failed, and on the tests' stand-in blocks,
    where KLU alone failed."""
    settings, stop_time = timeline(segments)
    supplies = [] if chain is None else ["Vdvdd dvdd 0 {vddl}", "Cvmid vmid 0 100p", "Ccmp cmp 0 10f"]
    lines = [
        "stimcal dac and cccs at mid-rail" if chain is None else "stimcal analog chain, output current",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        "",
        "* SUPPLIES AND BENCH SOURCES",
        "Vavdd avdd 0 {vdd}",
        *supplies,
        "Vvmid vmid_src 0 {vdd/2}",
        "Rvmid vmid_src vmid 5",
        "Ibias ibias 0 25u",
        "Ribias ibias 0 1G",
        *load,
        "",
        "* GATE LINES",
        *line_sources(settings, vdd),
        *(blocks_fixture() if chain is None else chain_fixture(chain)),
        "",
        f".option reltol={reltol}" + (" klu rshunt=1e12" if chain is not None else ""),
        ".save i(vout) " + " ".join(f"v({name}) v({name[0]}b{name[1:]})" for name in TRIM_LINES),
        ".control",
        *control(settings, stop_time, vdd, max_step),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} i(vout) v(t0) v(t1) v(t2) v(t3) v(t4)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", settings


def check_log(text, stops):
    """Errors of an ngspice log. A stop prints an interruption notice, which is expected once a stop."""
    problems, met = [], 0
    for line in text.splitlines():
        stripped = line.strip()
        if STOP.match(stripped):
            met += 1
        elif stripped in INTERRUPTED:
            continue
        elif re.match(r"(?i)^(error|fatal)\b", stripped) or re.search(
                r"(?i)timestep too small|simulation\(s\) aborted|interrupted due to error|no such command|"
                r"too many iterations|unable to open|undefined parameter", stripped):
            problems.append(stripped)
    if met != stops:
        problems.append(f"{met} of the {stops} stops were met")
    return problems


def run_deck(folder, name, text, stops):
    """Run a deck in batch mode in folder; an exit, a log error or a stop not met raises."""
    (folder / f"{name}.cir").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = check_log(log, stops)
    if done.returncode != 0 or problems:
        raise MeasureError(f"ngspice failed in {name} ({problems[:2]}); see {folder / (name + '.log')}")


def simulate(folder, name, segments, load=HELD_AT_MID, max_step=MAX_STEP, reltol=RELTOL, chain=None):
    """Run one session and return its settings with the mean OUT current of each in uA, positive when
    sourced into OUT, and the trim code on the gate lines at the start of each setting."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    text, settings = deck(segments, vdd, f"{name}.data", load, max_step, reltol, chain)
    run_deck(folder, name, text, sum(1 for setting in settings if setting["action"]) - 1)
    return read_settings(folder / f"{name}.data", settings, vdd)


def read_settings(path, settings, vdd):
    """The settings of a finished session with their mean currents and the trim codes held."""
    columns = ["i(vout)"] + [f"v({line})" for line in TRIM_LINES]
    data = measure.load_wrdata(path, columns)
    for setting in settings:
        start, step = setting["start"], setting["step"]
        setting["current_ua"] = 1e6 * measure.step_means(data["time"], data["i(vout)"], step, 1, setting["settled"], offset=start)[0]
        setting["trim"] = measure.decode_bits(data["time"], [data[f"v({line})"] for line in TRIM_LINES],
                                              vdd / 2, start + step / 2)
    return settings


def searched_trim(settings):
    """The trim code that the channel's search keeps on these trials, checked against the gate lines."""
    trials = {}
    for setting in settings:
        if setting["code"] in (FULL_SCALE, -FULL_SCALE) and not setting["rounding"]:
            trials.setdefault(setting["trim"], {})[setting["code"]] = setting["current_ua"]

    def source_weak(trial):
        if trial not in trials or len(trials[trial]) != 2:
            raise MeasureError(f"the session did not run trial {trial}")
        return trials[trial][FULL_SCALE] < -trials[trial][-FULL_SCALE]

    return measure.sar_trim(source_weak, TRIM_BITS)


def fullscale(folder):
    segments = search_segments() + [(("keep", None), [(FULL_SCALE, True)], WIDE),
                                    (("set", 0), [(-FULL_SCALE, True)], WIDE)]
    settings = simulate(folder, "fullscale", segments)
    trim = searched_trim(settings)
    source, sink = [setting for setting in settings if setting["rounding"]]
    if source["trim"] != trim or sink["trim"] != 0:
        raise MeasureError(f"full scale measured at trims {source['trim']} and {sink['trim']}, not {trim} and 0")
    return {"sink_ua": -sink["current_ua"], "source_ua": source["current_ua"], "trim_code": trim}


def transfer_errors(currents):
    """Deviation of each code from the line through code 0 and the full scale of the same sign, in
    percent of full scale. currents maps every code from -63 to 63 to its output current."""
    if sorted(currents) != list(range(-FULL_SCALE, FULL_SCALE + 1)):
        raise MeasureError("the transfer needs every code from -63 to 63")
    zero, errors = currents[0], {0: 0.0}
    for sign in (1, -1):
        full = currents[sign * FULL_SCALE]
        if full == zero:
            raise MeasureError("the full scale equals the zero-code current")
        for magnitude in range(1, FULL_SCALE + 1):
            ideal = zero + (full - zero) * magnitude / FULL_SCALE
            errors[sign * magnitude] = (currents[sign * magnitude] - ideal) / abs(full - zero) * 100
    return errors


def transfer_error_pct(currents):
    """Largest deviation of transfer_errors over all codes."""
    return max(abs(error) for error in transfer_errors(currents).values())


def transfer_segments():
    codes = list(range(-FULL_SCALE, FULL_SCALE + 1))
    return search_segments() + [(("keep", None), [(code, True) for code in codes], NARROW)]


def transfer(folder):
    codes = list(range(-FULL_SCALE, FULL_SCALE + 1))
    settings = simulate(folder, "transfer", transfer_segments())
    trim = searched_trim(settings)
    staircase = [setting for setting in settings if setting["rounding"]]
    if [setting["code"] for setting in staircase] != codes:
        raise MeasureError("the staircase did not run every code once")
    if any(setting["trim"] != trim for setting in staircase):
        raise MeasureError(f"the staircase ran off the searched trim code {trim}")
    currents = {setting["code"]: setting["current_ua"] for setting in staircase}
    return {"error_pct": transfer_error_pct(currents), "trim_code": trim}


def balance_steps(balance):
    """Mean step, carry step and untrimmed shortfall from the full-scale balance, in % of full scale,
    at trim codes 0, 15, 16 and 31."""
    if sorted(balance) != [0, 15, 16, 31]:
        raise MeasureError("the trim step needs the balance at codes 0, 15, 16 and 31")
    return {"mean_step_pct": (balance[31] - balance[0]) / 31,
            "carry_step_pct": balance[16] - balance[15],
            "untrimmed_low_pct": -balance[0]}


def trim_step(folder):
    order = [0, 15, 16, 31]
    segments = [(("set", trim), [(FULL_SCALE, False), (-FULL_SCALE, False)] if index % 2 == 0
                 else [(-FULL_SCALE, False), (FULL_SCALE, False)], WIDE) for index, trim in enumerate(order)]
    settings = simulate(folder, "trim_step", segments)
    balance = {}
    for trim in order:
        held = {setting["code"]: setting["current_ua"] for setting in settings if setting["trim"] == trim}
        if sorted(held) != [-FULL_SCALE, FULL_SCALE]:
            raise MeasureError(f"trim {trim} was not held for both full scales")
        balance[trim] = (held[FULL_SCALE] + held[-FULL_SCALE]) / FULL_SCALE_UA * 100
    return balance_steps(balance)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = {"fullscale": fullscale, "transfer": transfer, "trim_step": trim_step}[sys.argv[1]]
    print("\n".join(measure.figure_lines(bench(folder))))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, IndexError) as error:
        print(f"trim bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
