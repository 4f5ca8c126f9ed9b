"""Long programs of the program mode on the channel model, written through the serial port, with the
worst pulse's net charge and the electrode's voltage at the end of each program."""

import argparse
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import measure
import model_params
import model_run
import program
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
FULL_SCALE = 63
FULL_SCALE_A = 100e-6
CLOCK_S = 1e-6

# The model's step for long programs. Its equations are exact for inputs held over a step and the
# steps stay 50 ns away from every clock edge; against steps of 10 ns a pulse's charge moves by far
# less than 0.001% of full scale.
STEP_NS = 100

# PROGRAMS
# Each set runs for its count of periods at the shortest PERIOD that the logic accepts. EN falls in
# the last period, the program stops at its end, and the next set's COMMIT follows; the next set's
# other words are shifted in while the program runs, into the staged set.
REGISTERS = ("AMPLITUDE", "PHASE", "GAP", "PERIOD", "POLARITY", "RAMP", "ON", "OFF")
SETS = [
    ({"AMPLITUDE": 63, "PHASE": 20, "GAP": 0, "POLARITY": 0, "RAMP": 1, "ON": 40, "OFF": 10}, 348),
    ({"AMPLITUDE": 63, "PHASE": 10, "GAP": 0, "POLARITY": 1, "RAMP": 1, "ON": 20, "OFF": 5}, 447),
    ({"AMPLITUDE": 63, "PHASE": 16, "GAP": 63, "POLARITY": 0, "RAMP": 0, "ON": 30, "OFF": 6}, 180),
    ({"AMPLITUDE": 45, "PHASE": 12, "GAP": 0, "POLARITY": 1, "RAMP": 2, "ON": 0, "OFF": 4}, 356),
    ({"AMPLITUDE": 63, "PHASE": 20, "GAP": 63, "POLARITY": 1, "RAMP": 0, "ON": 0, "OFF": 0}, 120),
    ({"AMPLITUDE": 63, "PHASE": 10, "GAP": 0, "POLARITY": 0, "RAMP": 0, "ON": 0, "OFF": 0}, 400),
]

# SCHEDULE
# In whole microseconds, half a clock away from the rising edges. The first set's words start during
# the power-up search, which ends 249 clocks after the release; PROG rises after them and stays high.
RELEASE_US = 10
WORDS_US = RELEASE_US + 3
READY_US = 265
EN_AFTER_COMMIT = 4
MARGIN_CLOCKS = 20
TRACE_HEADER = "time_us,code,electrode_ua"


class Segment:
    """One set's run: its registers, its count of periods, the periods' codes and the time of EN."""

    def __init__(self, values, periods, start):
        missing = [name for name in REGISTERS if name not in values and name != "PERIOD"]
        if missing:
            raise MeasureError(f"a program set without {', '.join(missing)}")
        self.values = {**values, "PERIOD": program.shortest_period(values["PHASE"], values["GAP"])}
        self.periods = periods
        self.start = start
        self.codes = program.burst_codes(values["AMPLITUDE"], values["RAMP"], values["ON"], values["OFF"], periods)
        if not any(self.codes):
            raise MeasureError(f"the set {values} delivers no pulse in {periods} periods")

    @property
    def period(self):
        return self.values["PERIOD"]

    @property
    def phase(self):
        return self.values["PHASE"]

    @property
    def pulses(self):
        """(code, polarity) of each pulse in order; silent periods carry none."""
        return [(code, self.values["POLARITY"]) for code in self.codes if code]

    @property
    def end(self):
        """The first whole microsecond after the last period, which ends on a rising edge."""
        return self.start + self.periods * self.period + 1

    def words(self):
        return [(name, self.values[name]) for name in REGISTERS]

    def burst_clocks(self):
        """Clocks of the first burst, or of the whole run when the plateau never ends."""
        if self.values["OFF"] == 0:
            return self.periods * self.period
        values = self.values
        sloped = values["RAMP"] if values["AMPLITUDE"] > 1 else 0
        periods = 2 * sloped * (values["AMPLITUDE"] - 1) + values["ON"] + values["OFF"]
        return min(periods, self.periods) * self.period


def schedule(sets):
    """Input events (time in us, pin, level), the segments in order and the end of the schedule."""
    if not sets:
        raise MeasureError("a schedule of no program sets")
    first, words_end = program.serial_events(Segment(*sets[0], 0).words() + [("COMMIT", 0)], WORDS_US)
    prog_at = max(words_end, READY_US)
    events = [(RELEASE_US, "rst_n", 1), (prog_at, "prog", 1)] + first
    segments = [Segment(*sets[0], prog_at + EN_AFTER_COMMIT)]
    for index, segment in enumerate(segments):
        period = segment.period
        events += [(segment.start, "en", 1),
                   (segment.start + (segment.periods - 1) * period + period // 2, "en", 0)]
        if index + 1 == len(sets):
            break

        # the next set's words go to the staged set during this run, or after it when it is too
        # short to hold them; its COMMIT waits for the stop
        upcoming = Segment(*sets[index + 1], 0)
        staged, staged_end = program.serial_events(upcoming.words(), segment.start + 2)
        if staged_end > segment.end:
            staged, staged_end = program.serial_events(upcoming.words(), segment.end)
        commit, next_start = program.serial_events([("COMMIT", 0)], max(staged_end, segment.end))
        upcoming.start = next_start + EN_AFTER_COMMIT
        events += staged + commit
        segments.append(upcoming)
    return events, segments, segments[-1].end + 2


def bench(events, stop_us, step_ns=STEP_NS, trace=None):
    """An Icarus bench that plays the events into the model and prints every programmed pulse: its
    code, the polarity of its first phase, its net charge on the 100 nF while S_D is open, and the
    100 nF's voltage against VMID as S_D closes. trace is (path, from us, to us): the code and the
    electrode current at each clock of that window, a row whenever either moves."""
    limit = stop_us + MARGIN_CLOCKS
    lines = [
        "`timescale 1ns/1ps",
        "module program_long_tb;",
        *model_run.PINS,
        "  int code = 0, polarity = -1;",
        "  real q_open = 0;",
        "  bit open = 0;",
        "",
        f"  stimcal_model #(.STEP_NS({step_ns})) dut (.*);",
        "",
        "  always #500 clk = !clk;",
        "",
        "  always @(posedge clk) clocks++;",
        "",
        *model_run.READY_LINES,
        "",
        "  // PULSES",
        "  always @(negedge dut.s_d)",
        "    if (clocks > 0) begin",
        "      open = 1;",
        "      q_open = dut.q_electrode;",
        "      code = 0;",
        "      polarity = -1;",
        "    end",
        "",
        "  // the bank of the first phase gives the polarity: 0 when it sinks",
        "  always @(posedge clk)",
        "    if (open && (dut.dac_p | dut.dac_n) != 0) begin",
        "      if (polarity < 0) polarity = dut.dac_n != 0;",
        "      if (dut.dac_p > code) code = dut.dac_p;",
        "      if (dut.dac_n > code) code = dut.dac_n;",
        "    end",
        "",
        "  always @(posedge dut.s_d)",
        "    if (open) begin",
        "      open = 0;",
        '      $display("pulse = %0d %0d %.9e %.9e", code, polarity, dut.q_electrode - q_open, dut.v_cap - dut.vmid);',
        "    end",
        "",
    ]
    if trace:
        path, trace_from, trace_to = trace
        lines += [
            "  // TRACE",
            "  int trace, traced_code = 1000, code_now;",
            "  real traced_current = 1e9, current_now;",
            "",
            f'  initial trace = $fopen("{path}", "w");',
            "",
            "  always @(negedge clk)",
            f"    if ($realtime >= {trace_from * 1000} && $realtime <= {trace_to * 1000}) begin",
            "      code_now = int'(dut.dac_n) - int'(dut.dac_p);",
            "      current_now = dut.s_e ? dut.i_out * 1e6 : 0.0;",
            f'      if (traced_code == 1000) $fdisplay(trace, "{TRACE_HEADER}");',
            "      if (code_now != traced_code || current_now - traced_current >= 0.01",
            f"          || traced_current - current_now >= 0.01 || $realtime + 1000 > {trace_to * 1000}) begin",
            '        $fdisplay(trace, "%0d,%0d,%.3f", $rtoi($realtime / 1000), code_now, current_now);',
            "        traced_code = code_now;",
            "        traced_current = current_now;",
            "      end",
            "    end",
            "",
        ]
    lines += [*model_run.watchdog(limit), "", "  initial begin"]
    lines += model_run.played(events, stop_us)
    lines += ['    $display("beyond_rail = %0d", dut.beyond_rail);',
              '    $display("code_0_current = %.9e", dut.i_static);', '    $display("end of schedule");',
              "    $finish;", "  end", "", "endmodule"]
    return "\n".join(lines) + "\n"


# OUTPUT
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^(ready_cycles|trim_code|beyond_rail|code_0_current) = ({NUMBER})$")
PULSE_LINE = re.compile(rf"^pulse = (\d+) (-?\d+) ({NUMBER}) ({NUMBER})$")
COUNTS = ("ready_cycles", "trim_code", "beyond_rail")
TAIL_CLOCKS = 2 * program.TAIL_CLOCKS


class Pulse:
    def __init__(self, code, polarity, phase, charge, voltage):
        self.code, self.polarity, self.phase = code, polarity, phase
        self.charge, self.voltage = charge, voltage

    @property
    def full_scale_pct(self):
        """Net charge in % of 100 uA over the phase, positive when the sourcing phase gave more."""
        return self.charge / (FULL_SCALE_A * self.phase * CLOCK_S) * 100

    @property
    def own_pct(self):
        """Net charge in % of the charge of one phase at the pulse's code."""
        return self.full_scale_pct * FULL_SCALE / self.code


def read_pulses(lines, segments):
    """The pulses of each segment and the bench's values from its lines. A line out of place, a value
    missing or printed twice, a pulse missing, added or of another code or polarity than the
    program's, OUT beyond the rails or an unfinished bench raises."""
    values, found, ended = {}, [], False
    for line in lines:
        text = line.strip()
        if not text:
            continue
        if ended:
            raise MeasureError(f"line after the end of the schedule: '{line}'")
        value = VALUE_LINE.match(text)
        pulse = PULSE_LINE.match(text)
        if value:
            if value[1] in values:
                raise MeasureError(f"the bench printed {value[1]} twice")
            values[value[1]] = float(value[2])
        elif pulse:
            found.append((int(pulse[1]), int(pulse[2]), float(pulse[3]), float(pulse[4])))
        elif text == "end of schedule":
            ended = True
        else:
            raise MeasureError(f"unread line from the program bench: '{line}'")
    if not ended:
        raise MeasureError("the program bench did not reach the end of its schedule")
    for name in (*COUNTS, "code_0_current"):
        if name not in values:
            raise MeasureError(f"the program bench printed no {name}")
    for name in COUNTS:
        if values[name] != int(values[name]):
            raise MeasureError(f"{name} {values[name]} is not a count")
        values[name] = int(values[name])
    if not 0 <= values["trim_code"] <= 31:
        raise MeasureError(f"trim code {values['trim_code']} is not a 5-bit code")
    if values["beyond_rail"]:
        raise MeasureError("OUT left the rails, where the model's equations no longer hold")

    expected = [(code, polarity, index) for index, segment in enumerate(segments) for code, polarity in segment.pulses]
    if len(found) != len(expected):
        raise MeasureError(f"{len(found)} pulses for the {len(expected)} of the program")
    pulses = [[] for _ in segments]
    for number, (seen, wanted) in enumerate(zip(found, expected), start=1):
        code, polarity, charge, voltage = seen
        if (code, polarity) != wanted[:2]:
            raise MeasureError(f"pulse {number} has code {code} and polarity {polarity}, "
                               f"the program's are {wanted[0]} and {wanted[1]}")
        pulses[wanted[2]].append(Pulse(code, polarity, segments[wanted[2]].phase, charge, voltage))
    return pulses, values


def figures(pulses, values):
    """The worst pulse in % of full scale over its phase and in % of its own phase charge, each with
    its code; the largest magnitude of the electrode's voltage at the end of a set's run, in mV; and
    the code-0 current of the searched trim with the share of full scale that it adds over the eight
    tail clocks of a pulse at the shortest phase."""
    every = [pulse for segment in pulses for pulse in segment]
    if not every or not all(pulses):
        raise MeasureError("a program set without pulses has no figures")
    worst = max(every, key=lambda pulse: abs(pulse.full_scale_pct))
    worst_own = max(every, key=lambda pulse: abs(pulse.own_pct))
    end = max((segment[-1].voltage for segment in pulses), key=abs)
    shortest = min(pulse.phase for pulse in every)
    return {
        "worst_full_scale_pct": abs(worst.full_scale_pct),
        "worst_full_scale_code": worst.code,
        "worst_own_pct": abs(worst_own.own_pct),
        "worst_own_code": worst_own.code,
        "end_voltage_mv": abs(end) * 1e3,
        "end_voltage_signed_mv": end * 1e3,
        "peak_voltage_mv": max(abs(pulse.voltage) for pulse in every) * 1e3,
        "tail_current_ua": values["code_0_current"] * 1e6,
        "tail_share_pct": abs(values["code_0_current"]) * TAIL_CLOCKS / (FULL_SCALE_A * shortest) * 100,
        "pulses": len(every),
        "trim_code": values["trim_code"],
        "ready_cycles": values["ready_cycles"],
    }


# TRACE

def read_trace(path):
    """Times in us, signed codes and electrode currents in uA of a traced window, in rising time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no trace {path}")
    rows = path.read_text().splitlines()
    if not rows or rows[0].strip() != TRACE_HEADER:
        raise MeasureError(f"{path} does not begin with '{TRACE_HEADER}'")
    times, codes, currents = [], [], []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split(",")
        try:
            time, code, current = int(fields[0]), int(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: '{row}' is not a time, a code and a current") from None
        if len(fields) != 3 or not -FULL_SCALE <= code <= FULL_SCALE or (times and time <= times[-1]):
            raise MeasureError(f"{path}:{number}: '{row}' is out of place")
        times.append(time)
        codes.append(code)
        currents.append(current)
    if len(times) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    return times, codes, currents


def simulate(params_path, folder, sets=SETS, step_ns=STEP_NS, trace=False):
    """Builds and runs the bench in folder; returns the pulses of each set and the bench's values.
    With trace, the first burst of the first set goes to program_ramp.csv in folder."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise MeasureError(f"{tool} is not on PATH")
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise MeasureError(f"no parameter file {params_path}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    events, segments, stop_us = schedule(sets)
    window = None
    if trace:
        first = segments[0]
        window = (folder / "program_ramp.csv", first.start, first.start + first.burst_clocks() + 1)
    source = folder / "program_long.sv"
    image = folder / "program_long.vvp"
    source.write_text(bench(events, stop_us, step_ns, window))
    try:
        lines = model_run.simulate(source, image, params_path, folder / "program_long.log")
    except model_run.ModelError as error:
        raise MeasureError(str(error)) from None
    return read_pulses(lines, segments)


def main():
    parser = argparse.ArgumentParser(description="Run long programs on the channel model.")
    parser.add_argument("--design", action="store_true",
                        help="the model on its design values, with the first burst traced for the datasheet")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="program_long_"))
    if arguments.design:
        params = NOMINAL
    else:
        params = folder / "model" / "model.params"
        model_params.write(model_params.measure(folder / "model"), params)
    pulses, values = simulate(params, folder, trace=arguments.design)
    print("\n".join(measure.figure_lines(figures(pulses, values))))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"program bench failed: {error}", file=sys.stderr)
        sys.exit(1)
