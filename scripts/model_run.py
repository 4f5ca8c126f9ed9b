"""Real-number model of the channel in Icarus over a pulse schedule, with its figures read back."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "stimcal_registers.sv", ROOT / "rtl" / "stimcal_ctrl.sv", ROOT / "model" / "stimcal_model.sv"]
FULL_SCALE = 63
FULL_SCALE_A = 100e-6
CLOCK_S = 1e-6

# SCHEDULE
# The channel bench's timing: inputs change on whole microseconds, half a clock away from the
# rising edges at k + 0.5 us; EN rises, the code follows a microsecond later, SIGN low for the
# first phase, and EN falls 7 us after the code has returned to 0.
RELEASE_US = 10
TRAIN_US = 275
TRAIN_CODES = (63, 32, 16, 8, 1)
SCHEDULES = {
    "channel": [(63, 20)],
    "train": [(code, 20) for code in TRAIN_CODES] + [(code, 100) for code in TRAIN_CODES],
}
# the bench stops itself this many clocks after the schedule's end
MARGIN_CLOCKS = 20


class ModelError(Exception):
    """A model run that could not be made or whose output cannot be read."""


def timing(pulses):
    """Input events (time in us, pin, level), the pulses as (code, phase clocks) and the end in us."""
    events = [(RELEASE_US, "rst_n", 1)]
    now = TRAIN_US
    for code, phase in pulses:
        events += [(now, "en", 1), (now + 1, "mag", code), (now + 1, "sign", 0),
                   (now + 1 + phase, "sign", 1), (now + 1 + 2 * phase, "mag", 0),
                   (now + 2 * phase + 8, "en", 0)]
        now += 2 * phase + 10
    return events, now


def played(events, stop_us):
    """Lines of an initial block that set each pin at its time in us and wait out the schedule."""
    lines, now = [], 0
    for time_us, pin, value in sorted(events, key=lambda event: event[0]):
        at = round(time_us * 1000)
        lines.append(f"    #{at - now} {pin} = {value};")
        now = at
    return lines + [f"    #{round(stop_us * 1000) - now};"]


# The model's pins at their levels out of reset, and the clock counts that the benches keep
PINS = [
    "  logic clk = 0, rst_n = 0, recal = 0, bypass = 0, en = 0, sign = 0;",
    "  logic [4:0] trim_in = 0, trim;",
    "  logic [5:0] mag = 0;",
    "  logic prog = 0, csn = 1, sck = 0, sdi = 0, err;",
    "  logic ready;",
    "  int clocks = 0, released_at = 0;",
]


def watchdog(limit):
    """Lines that stop a bench at a count of clocks, with a line that no reader takes for a result."""
    return ["  initial begin",
            f"    repeat ({limit}) @(posedge clk);",
            f'    $display("bench still running after {limit} clocks");',
            "    $finish;",
            "  end"]


# The search's length and its trim code, printed as READY rises
READY_LINES = [
    "  always @(posedge rst_n) released_at = clocks;",
    "",
    "  always @(posedge ready) begin",
    '    $display("ready_cycles = %0d", clocks - released_at);',
    "    #500;",
    '    $display("trim_code = %0d", trim);',
    "  end",
]


def bench(events, stop_us):
    """An Icarus bench that plays the events into the model and prints the settled trim code and
    the net electrode charge of every pulse, counted from one clock before S_E closes to half a
    clock after it opens."""
    limit = stop_us + MARGIN_CLOCKS
    lines = [
        "`timescale 1ns/1ps",
        "module model_run_tb;",
        *PINS,
        "  real q_edge = 0, q_edge_before = 0, q_start = 0;",
        "  bit closed = 0;",
        "",
        "  stimcal_model dut (.*);",
        "",
        "  always #500 clk = !clk;",
        "",
        "  always @(posedge clk) begin",
        "    clocks++;",
        "    q_edge_before = q_edge;",
        "    q_edge = dut.q_electrode;",
        "  end",
        "",
        *READY_LINES,
        "",
        "  // S_E closes on a rising edge, after this clock's charge sample",
        "  always @(posedge dut.s_e) begin",
        "    q_start = q_edge_before;",
        "    closed = 1;",
        "  end",
        "",
        "  always @(negedge dut.s_e)",
        "    if (closed) begin",
        "      closed = 0;",
        "      #500;",
        '      $display("pulse_charge = %.9e", dut.q_electrode - q_start);',
        "    end",
        "",
        *watchdog(limit),
        "",
        "  initial begin",
    ]
    lines += played(events, stop_us)
    lines += ['    $display("end of schedule");', "    $finish;", "  end", "", "endmodule"]
    return "\n".join(lines) + "\n"


# OUTPUT
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(ready_cycles|trim_code|pulse_charge) = ({NUMBER})$")


def read_output(lines, pulses):
    """Figures of a model run from the bench's lines; pulses are (code, phase clocks) in order."""
    if not pulses:
        raise ModelError("a schedule with no pulses has no charge mismatch")
    found = {"ready_cycles": [], "trim_code": [], "pulse_charge": []}
    ended = False
    for line in lines:
        match = LINE.match(line.strip())
        if match:
            if ended:
                raise ModelError(f"line after the end of the schedule: '{line}'")
            found[match[1]].append(float(match[2]))
        elif line.strip() == "end of schedule":
            ended = True
        elif line.strip():
            raise ModelError(f"unread line from the model bench: '{line}'")
    if not ended:
        raise ModelError("the model bench did not reach the end of its schedule")
    for name in ("ready_cycles", "trim_code"):
        if len(found[name]) != 1:
            raise ModelError(f"the model bench printed {name} {len(found[name])} times, not once")
    if len(found["pulse_charge"]) != len(pulses):
        raise ModelError(f"{len(found['pulse_charge'])} pulse charges for the {len(pulses)} pulses of the schedule")
    if not 0 <= found["trim_code"][0] <= 31 or found["trim_code"][0] != int(found["trim_code"][0]):
        raise ModelError(f"trim code {found['trim_code'][0]} is not a 5-bit code")

    # net charge in % of 100 uA over the pulse's phase, positive when the anodic phase gave more
    balance = [charge / (FULL_SCALE_A * phase * CLOCK_S) * 100
               for charge, (code, phase) in zip(found["pulse_charge"], pulses)]
    full = [index for index, (code, _) in enumerate(pulses) if code == FULL_SCALE]
    lower = [index for index, (code, _) in enumerate(pulses) if code != FULL_SCALE]
    if not full:
        raise ModelError("the schedule has no full-scale pulse")
    worst = max(full, key=lambda index: abs(balance[index]))
    figures = {
        "trim_code": int(found["trim_code"][0]),
        "charge_mismatch_pct": abs(balance[worst]),
        "worst_balance_pct": balance[worst],
        "ready_cycles": int(found["ready_cycles"][0]),
    }

    # the lower codes of the train, apart from the full-scale row
    if lower:
        worst = max(lower, key=lambda index: abs(balance[index]))
        figures["train_balance_pct"] = abs(balance[worst])
        figures["train_worst_code"] = pulses[worst][0]
    return figures


def run(params_path, folder, schedule="channel"):
    """Builds the model in folder, runs it over the schedule and returns its figures."""
    if schedule not in SCHEDULES:
        raise ModelError(f"no schedule {schedule}; there are {', '.join(SCHEDULES)}")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not on PATH")
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise ModelError(f"no parameter file {params_path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    pulses = SCHEDULES[schedule]
    events, stop_us = timing(pulses)
    source = folder / f"model_{schedule}.sv"
    image = folder / f"model_{schedule}.vvp"
    source.write_text(bench(events, stop_us))
    return read_output(simulate(source, image, params_path, folder / f"model_{schedule}.log"), pulses)


def simulate(source, image, params_path, log):
    """Builds a model bench and runs it on a parameter file; the bench's own lines, vvp's notice of
    $finish left out."""
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES), str(source)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise ModelError(f"iverilog failed: {built.stderr.strip()}")

    # the bench bounds itself by a count of clocks
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params_path}"], capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        message = [line for line in (done.stdout + done.stderr).splitlines() if "stimcal_model" in line]
        raise ModelError(f"vvp exited {done.returncode}: {' '.join(message) or done.stderr.strip()}")
    return [line for line in done.stdout.splitlines() if not re.search(r": \$finish called at \d+", line)]


def main():
    parser = argparse.ArgumentParser(description="Run the channel model over a pulse schedule.")
    parser.add_argument("params")
    parser.add_argument("folder")
    parser.add_argument("--schedule", choices=sorted(SCHEDULES), default="channel")
    arguments = parser.parse_args()
    figures = run(arguments.params, arguments.folder, arguments.schedule)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model run failed: {error}", file=sys.stderr)
        sys.exit(1)
