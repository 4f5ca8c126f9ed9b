"""The channel bench's own input schedule, played into the RTL in Icarus, delivers every pulse.

A pulse is armed only by an EN rise seen while READY is high, so a schedule that raised EN before
READY, or during the restart after RECAL, would leave a pulse of the channel bench without S_E."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import channel  # noqa: E402
import logic_case  # noqa: E402
import model_run  # noqa: E402

# the trial code at which the modelled source stops being weak, as at tt in the channel bench
BALANCED_TRIM = 16
# EN seen half a clock after it rises, the code a clock later, S_E open after the 4-clock tail
CLOSED_AFTER_US = 1.5
OPENED_AFTER_US = 1 + 2 * channel.PHASE_CLOCKS + 4.5


def bench(events, stop_us):
    """An Icarus bench that applies the schedule's events at their times and prints every change
    of READY, S_E and the code."""
    lines = [
        "`timescale 1ns/1ps",
        "module channel_schedule_tb;",
        "  logic clk = 0, rst_n = 0, recal = 0, bypass = 0, en = 0, sign = 0;",
        "  logic [4:0] trim_in = 0, trim;",
        "  logic [5:0] mag = 0, dac_p, dac_n;",
        "  logic prog = 0, csn = 1, sck = 0, sdi = 0, err;",
        "  logic cmp, ready, round_on, sel_e, sel_r, sel_i, sel_d, int_rst, cmp_clk;",
        "  stimcal_ctrl dut (.*);",
        f"  assign cmp = (trim > {BALANCED_TRIM});",
        "  // rising edges at k + 0.5 us, as from the channel bench's clock source",
        "  always #500 clk = !clk;",
        '  always @(ready) $display("ready %0d %b", $time, ready);',
        '  always @(sel_e) $display("sel_e %0d %b", $time, sel_e);',
        '  always @(dac_p or dac_n) $display("code %0d %0d %0d", $time, dac_p, dac_n);',
        "  initial begin",
    ]
    lines += model_run.played(events, stop_us) + ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def play(tmp_path, events, stop_us):
    """Changes printed by the RTL under the schedule, as (name, time in us, values)."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    (tmp_path / "schedule.sv").write_text(bench(events, stop_us))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "schedule.vvp"), *map(str, logic_case.RTL),
                    str(tmp_path / "schedule.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "schedule.vvp")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    changes = []
    for line in done.stdout.splitlines():
        found = re.match(r"^(ready|sel_e|code) (\d+) (.+)$", line)
        if found:
            changes.append((found[1], int(found[2]) / 1000, found[3].split()))
        else:
            assert re.search(r": \$finish called at \d+", line), f"unread line '{line}'"
    return changes


def level(changes, name, time_us):
    """The value of a signal just before a time."""
    values = [values for what, at, values in changes if what == name and at < time_us]
    assert values, f"{name} never changed before {time_us} us"
    return values[-1]


def electrode_switch(changes):
    """Times at which S_E closed and opened, leaving out its first level out of reset."""
    steps = [(at, values) for what, at, values in changes if what == "sel_e"][1:]
    return [at for at, values in steps if values == ["1"]], [at for at, values in steps if values == ["0"]]


def test_every_pulse_of_the_channel_schedule_closes_the_electrode_switch(tmp_path):
    events, pulses, idle, stop_us = channel.schedule(channel.TRAIN_CODES)
    changes = play(tmp_path, events, stop_us)
    closed, opened = electrode_switch(changes)
    assert len(pulses) == len(channel.TRAIN_CODES) + 1
    assert len(closed) == len(pulses), f"S_E closed at {closed} us for pulses at {[start for _, start, _ in pulses]} us"
    assert len(opened) == len(pulses)

    for (code, start, kind), close, open_ in zip(pulses, closed, opened):
        assert level(changes, "ready", start) == ["1"], f"READY low as the {kind} pulse at {start} us starts"
        assert close == start + CLOSED_AFTER_US, f"{kind} pulse at {start} us"
        assert open_ == start + OPENED_AFTER_US, f"{kind} pulse at {start} us"
        # SIGN low in the first phase, so the PMOS bank carries the code, then the NMOS bank
        assert level(changes, "code", start + 10) == [str(code), "0"]
        assert level(changes, "code", start + 10 + channel.PHASE_CLOCKS) == ["0", str(code)]

    # the untrimmed pulse follows RECAL in bypass, READY having dropped and risen again
    recal_us = next(time for time, pin, value in events if pin == "recal" and value == 1)
    assert level(changes, "ready", recal_us + 1) == ["0"]
    # no S_E in the idle window at code 0 with EN high
    assert not [at for at in closed if idle <= at <= idle + channel.IDLE_CLOCKS]


def test_a_pulse_raised_before_ready_is_not_delivered(tmp_path):
    events, pulses, _, _ = channel.schedule(channel.TRAIN_CODES[:1])
    start = pulses[0][1]
    # the first pulse moved 25 us earlier, so EN rises at 250 us and READY at 258.5 us
    early = [(time - 25 if pin in ("en", "mag", "sign") else time, pin, value) for time, pin, value in events
             if pin == "rst_n" or time < start + channel.PULSE_CLOCKS]
    changes = play(tmp_path, early, start + channel.PULSE_CLOCKS)
    assert level(changes, "ready", start - 10) == ["1"]
    assert electrode_switch(changes) == ([], [])


def test_the_programmed_pulses_follow_the_ramp_at_the_searched_trim(tmp_path):
    events, pulses, idle, stop_us = channel.schedule(channel.TRAIN_CODES, programmed=True)
    changes = play(tmp_path, events, stop_us)
    closed, opened = electrode_switch(changes)
    programmed = [pulse for pulse in pulses if pulse[2] == "programmed"]
    assert [code for code, _, _ in programmed] == [1, 2]
    assert len(closed) == len(pulses) == len(channel.TRAIN_CODES) + 3

    # the first period starts on the edge after EN rises: S_D opens a clock later, S_E another
    length = 2 * channel.PROGRAM_PHASE + 2 * 4
    for code, start, _ in programmed:
        close = [at for at in closed if start < at < start + 3]
        assert close == [start + 2.5], f"S_E closed at {close} for the programmed pulse from {start} us"
        assert [at for at in opened if start < at < start + channel.PROGRAM_PERIOD] == [start + 2.5 + length]
        assert level(changes, "code", start + 10) == [str(code), "0"]
        assert level(changes, "code", start + 2.5 + channel.PROGRAM_PHASE + 4 + 10) == ["0", str(code)]

    # the program stops at its second period's end: no third pulse before the bypass section
    recal_us = next(time for time, pin, value in events if pin == "recal" and value == 1)
    last = programmed[-1][1]
    assert not [at for at in closed if last + 3 < at < recal_us]
    assert level(changes, "ready", programmed[0][1]) == ["1"]
