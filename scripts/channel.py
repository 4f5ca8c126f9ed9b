"""Channel bench: power-up calibration, calibrated pulse train, idle electrode, programmed pulses,
untrimmed pulse in bypass, then the model on block parameters of the same corner for the trim code
agreement.

Run by signoff as a command bench; it writes its deck into $SIGNOFF_DIR around tb/channel.sp."""

import os
import re
import subprocess
import sys
from pathlib import Path

import logic_case
import measure
import model_mc
import model_run
import program
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CLOCK = 1e-6
PHASE_CLOCKS = 20
PULSE_CLOCKS = 48
ELECTRODE_F = 100e-9
FULL_SCALE_PC = 100e-6 * PHASE_CLOCKS * CLOCK * 1e12

# SCHEDULE
# Inputs change on whole microseconds, half a clock away from the rising edges at k + 0.5 us.
RELEASE_US = 10
TRAIN_US = 275
TRAIN_CODES = (63, 32, 16, 8, 1)
IDLE_CLOCKS = 50

# PROGRAM
# A rising ramp from code 1 at the shortest PERIOD, shifted in from the reset synchroniser's release
# through the search and the train; two of its pulses run after the idle window at the searched trim.
PROGRAM_PHASE = 20
PROGRAM_PERIOD = program.shortest_period(PROGRAM_PHASE, 0)
PROGRAM_WORDS = [("AMPLITUDE", 63), ("PHASE", PROGRAM_PHASE), ("PERIOD", PROGRAM_PERIOD), ("RAMP", 1), ("COMMIT", 0)]
PROGRAM_PULSES = 2
WORDS_US = RELEASE_US + 3


def program_section(start):
    """Events of the programmed pulses from start: PROG, then EN, which falls during the last pulse so
    that the program stops at its period's end. The first period starts on the rising edge after EN
    rises, so S_E closes 2.5 us after EN."""
    events = [(start, "prog", 1), (start + 1, "en", 1)]
    pulses = [(code, start + 1 + index * PROGRAM_PERIOD, "programmed")
              for index, code in enumerate(program.ramp_codes(63, 1, PROGRAM_PULSES))]
    end = start + 1 + PROGRAM_PULSES * PROGRAM_PERIOD
    events += [(end - PROGRAM_PERIOD + 10, "en", 0), (end + 2, "prog", 0)]
    return events, pulses, end + 3


def schedule(codes, programmed=False):
    """Input events (time in us, pin, level) and the start of each pulse and of the idle window."""
    events = [(RELEASE_US, "rst_n", 1)]
    pulses, now = [], TRAIN_US
    for code in codes:
        pulses.append((code, now, "calibrated"))
        now += PULSE_CLOCKS + 2
    idle = now
    events += [(idle, "en", 1), (idle + IDLE_CLOCKS, "en", 0)]
    now = idle + IDLE_CLOCKS + 2
    if programmed:
        serial, words_end = program.serial_events(PROGRAM_WORDS, WORDS_US)
        if words_end > now:
            raise MeasureError(f"the program's words end at {words_end} us, after the idle window")
        section, programmed_pulses, now = program_section(now)
        events += serial + section
        pulses += programmed_pulses
    events += [(now, "bypass", 1), (now, "recal", 1), (now + 1, "recal", 0)]
    now += 6
    pulses.append((63, now, "untrimmed"))
    for code, start, kind in pulses:
        if kind == "programmed":
            continue
        events += [(start, "en", 1), (start + 1, "mag", code), (start + 1, "sign", 0),
                   (start + 1 + PHASE_CLOCKS, "sign", 1), (start + 1 + 2 * PHASE_CLOCKS, "mag", 0),
                   (start + PULSE_CLOCKS, "en", 0)]
    return events, pulses, idle, now + PULSE_CLOCKS + 4


def pwl(events, pin, vddl, initial=0):
    """A PWL source for one logic pin with 2 ns edges."""
    points, level = [(0.0, initial)], initial
    for time_us, name, value in sorted(events, key=lambda event: event[0]):
        if name == pin and value != level:
            points += [(time_us * 1e-6, level), (time_us * 1e-6 + 2e-9, value)]
            level = value
    return " ".join(f"{time:.9g} {value * vddl:.6g}" for time, value in points)


def stimulus(events, vddl):
    lines = []
    for pin in ("rst_n", "recal", "bypass", "en", "sign", "prog", "sck", "sdi"):
        lines.append(f"V{pin} {pin} 0 pwl({pwl(events, pin, vddl)})")
    lines.append(f"Vcsn csn 0 pwl({pwl(events, 'csn', vddl, initial=1)})")
    for bit in range(6):
        bit_events = [(time, "bit", (value >> bit) & 1) for time, name, value in events if name == "mag"]
        lines.append(f"Vm{bit} m{bit} 0 pwl({pwl(bit_events, 'bit', vddl)})")
    for bit in range(5):
        lines.append(f"Vti{bit} ti{bit} 0 0")
    return lines


# POWER-UP PACING
# A bench source with a corner every 10 ns through the power-up puts a time point there, so that the
# supply ramps and the DVDD-good detector's release are taken in steps of at most 10 ns. Without it,
# trtol 2, 3 or 7 stopped the run in the power-up with a time step too small (vmid, or a trim line's
# buffer), and at the 1 that XSPICE sets by itself three of ten slow_cold mismatch draws stopped
# there as well.
PACE_END_US = 7.5
PACE_NS = 10


# The pacing runs on 0.5 us past the end of the body's supply ramps, beyond the detector's release
# (6.73 us at tt, in a 40 us run of the deck with every node saved).
PACE_AFTER_RAMP_US = 0.5
SUPPLY_RAMP = re.compile(r"^[VI](?:avdd|dvdd|vmid|bias)\s+\S+\s+\S+\s+pwl\(([^)]*)\)", re.I | re.M)


def ramps_end_us(body):
    """Last corner of the body's supply and bias ramps, in us."""
    ramps = SUPPLY_RAMP.findall(body)
    if len(ramps) != 4:
        raise MeasureError(f"tb/channel.sp should ramp AVDD, DVDD, VMID and IBIAS by PWL; found {len(ramps)}")
    ends = []
    for points in ramps:
        times = points.split()[0::2]
        if not times or not all(re.fullmatch(r"[0-9.]+(?:e-?[0-9]+)?u?", time) for time in times):
            raise MeasureError(f"unreadable supply ramp times in tb/channel.sp: {points}")
        ends.append(max(float(time.rstrip("u")) * (1 if time.endswith("u") else 1e6) for time in times))
    return max(ends)


def pacing(body):
    if ramps_end_us(body) + PACE_AFTER_RAMP_US > PACE_END_US:
        raise MeasureError(f"the supply ramps of tb/channel.sp end after the pacing's {PACE_END_US} us")
    corners = [(index * PACE_NS * 1e-9, index % 2) for index in range(int(PACE_END_US * 1000 / PACE_NS) + 1)]
    return ["Vpace pace 0 pwl(" + " ".join(f"{time:.9g} {level}" for time, level in corners) + ")",
            "Rpace pace 0 1meg"]


SAVED = ["v(clk)", "v(rst_n)", "v(ready)", "v(se)", "v(etop)", "v(vmid)", "v(elec)",
         "v(tr0)", "v(tr1)", "v(tr2)", "v(tr3)", "v(tr4)"]


def deck(folder, vddl, codes, programmed=False):
    events, pulses, idle, stop_us = schedule(codes, programmed)
    body = (ROOT / "tb" / "channel.sp").read_text()
    if "$ROOT/build/rtl/ctrl.vvp" not in body:
        raise MeasureError("tb/channel.sp no longer names the logic's build")
    (folder / "channel_body.sp").write_text(body.replace("$ROOT/build/rtl/ctrl.vvp", "ctrl.vvp"))
    lines = [
        "stimcal channel bench",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "spice" / "stimcal.spice"}"',
        f'.include "{KIT_CELLS}"',
        ".include channel_body.sp",
        *stimulus(events, vddl),
        *pacing(body),
        # reltol 3e-4: at 1e-3 the run stopped at slow_cold, in all six of the nominal and sampled runs
        # tried, with a time step too small as the DVDD-good detector trips or releases during the DVDD
        # ramp, and at 3e-4 all six passed. At 1e-3 a bypass full-scale pulse had moved by 0.0007% of
        # full scale against 1e-4. XSPICE keeps its own trtol of 1: with the DAC and comparator
        # extracted, trtol 2 stopped the fast_hot search and the run at ff, -20 C, 3.6 V with a time
        # step too small on vmid at a clock edge, and trtol 1 ran both through. KLU took 11% less CPU
        # at tt with the same figures, and 9% less at slow_cold and fast_hot.
        ".option method=gear reltol=3e-4 klu",
        ".save " + " ".join(SAVED),
        ".control",
        f"tran 10n {stop_us}u 0 100n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata channel.data " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    (folder / "channel.cir").write_text("\n".join(lines) + "\n")
    return pulses, idle


def build_rtl(folder):
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "ctrl.vvp"),
                    *map(str, logic_case.RTL), str(ROOT / "rtl" / "stimcal_ctrl_cosim.sv")],
                   check=True)


def simulate(folder):
    done = subprocess.run(["ngspice", "-b", "channel.cir"], cwd=folder, capture_output=True, text=True)
    (folder / "channel.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed (exit {done.returncode}, {errors[:1]}); see {folder / 'channel.log'}")


def pulse_figures(data, vddl, start_us, second=PHASE_CLOCKS):
    """Net charge and the two phase currents of one biphasic pulse whose second phase starts second
    clocks after the first."""
    time = data["time"]
    closed = measure.first_crossing(time, data["v(se)"], vddl / 2, True, after=start_us * 1e-6, before=(start_us + 3) * 1e-6)
    opened = measure.first_crossing(time, data["v(se)"], vddl / 2, False, after=closed)
    args = (time, data["v(etop)"], data["v(vmid)"], ELECTRODE_F)
    charge = measure.net_charge_pc(*args, closed - CLOCK, opened + CLOCK / 2)
    cathodic = measure.mean_current_ua(*args, closed + 10 * CLOCK, closed + (PHASE_CLOCKS - 0.2) * CLOCK)
    anodic = measure.mean_current_ua(*args, closed + (second + 10) * CLOCK, closed + (second + PHASE_CLOCKS - 0.2) * CLOCK)
    return charge, cathodic, anodic


def programmed_figures(data, vddl, pulses):
    """Worst net charge of the programmed pulses in % of full scale over their phase, and the count of
    pulses whose phase currents, read as codes of 100 uA / 63, are not the ramp's code."""
    worst, errors = 0.0, 0
    full_scale_pc = 100e-6 * PROGRAM_PHASE * CLOCK * 1e12
    for code, start, _ in pulses:
        charge, cathodic, anodic = pulse_figures(data, vddl, start, PROGRAM_PHASE + program.TAIL_CLOCKS)
        worst = max(worst, abs(charge) / full_scale_pc * 100)
        read = [round(-cathodic / (100 / 63)), round(anodic / (100 / 63))]
        if read != [code, code]:
            print(f"programmed pulse at {start} us reads codes {read}, the ramp's is {code}", file=sys.stderr)
            errors += 1
    return {"programmed_charge_pct": worst, "programmed_code_errors": errors}


def figures(data, vddl, pulses, idle):
    time = data["time"]
    release = RELEASE_US * 1e-6
    ready_at = measure.first_crossing(time, data["v(ready)"], vddl / 2, True, after=release)
    result = {"ready_cycles": measure.count_edges(time, data["v(clk)"], vddl / 2, release, ready_at)}
    bits = [data[f"v(tr{bit})"] for bit in range(5)]
    result["trim_code"] = measure.decode_bits(time, bits, vddl / 2, ready_at + CLOCK / 2)

    train, lower = [], []
    programmed = [pulse for pulse in pulses if pulse[2] == "programmed"]
    if programmed:
        result.update(programmed_figures(data, vddl, programmed))
    for code, start, kind in pulses:
        if kind == "programmed":
            continue
        charge, cathodic, anodic = pulse_figures(data, vddl, start)
        mismatch = abs(charge) / FULL_SCALE_PC * 100
        if kind == "untrimmed":
            result["untrimmed_charge_mismatch_pct"] = mismatch
            continue
        train.append(mismatch)
        if code != 63:
            lower.append(mismatch)
        if code == 63:
            result["charge_mismatch_pct"] = mismatch
            result["cathodic_ua"] = -cathodic
            result["anodic_ua"] = anodic
            result["amplitude_error_pct"] = max(abs(-cathodic - 100), abs(anodic - 100))
    if len(train) > 1:
        result["train_balance_pct"] = max(train)
        result["lower_codes_balance_pct"] = max(lower)
    result["idle_charge_pc"] = abs(measure.net_charge_pc(time, data["v(etop)"], data["v(vmid)"], ELECTRODE_F,
                                                         idle * 1e-6, (idle + IDLE_CLOCKS) * 1e-6))
    return result


def model_agreement(folder, trim_code):
    """The model on this corner's block parameters, measured into folder/model, against the code that
    the transistors settled; the error is a magnitude, so a model code on either side counts."""
    model = model_mc.run_model(folder / "model", "channel")
    return {"model_code_error_lsb": abs(model["trim_code"] - trim_code), "model_trim_code": model["trim_code"]}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    # The train at lower codes and the programmed pulses are the typical corner's record alone.
    typical = os.environ.get("SIGNOFF_CORNER") == "tt"
    codes = TRAIN_CODES if typical else TRAIN_CODES[:1]
    build_rtl(folder)
    pulses, idle = deck(folder, vddl, codes, programmed=typical)
    simulate(folder)
    data = measure.load_wrdata(folder / "channel.data", SAVED)
    result = figures(data, vddl, pulses, idle)
    print("\n".join(measure.figure_lines(result)), flush=True)
    print("\n".join(measure.figure_lines(model_agreement(folder, result["trim_code"]))))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model_run.ModelError, subprocess.CalledProcessError, KeyError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
