"""Long programs on the channel model: the codes of a program, the bench's schedule, its output and
figures, the trace for the datasheet, and known answers of the model at both steps."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import program  # noqa: E402
import program_long  # noqa: E402
from measure import MeasureError  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"


def program_set(amplitude=63, phase=20, gap=0, polarity=0, ramp=0, on=0, off=0):
    return {"AMPLITUDE": amplitude, "PHASE": phase, "GAP": gap, "POLARITY": polarity, "RAMP": ramp, "ON": on,
            "OFF": off}


# A ramp to 2 and back at 20 clocks a phase, then a full-scale train at 10 clocks with GAP 63, anodic first
SMALL = [(program_set(amplitude=2, ramp=1, on=1, off=1), 4), (program_set(phase=10, gap=63, polarity=1), 2)]

# both polarities, GAP 0 and 63, a ramp with ON and OFF, a plateau that never ends
SHORT = [(program_set(amplitude=8, phase=10, ramp=1, on=3, off=2), 21),
         (program_set(phase=12, gap=63, polarity=1, on=4, off=1), 10),
         (program_set(phase=20, polarity=0), 6)]


def parameters(tmp_path, **changes):
    """The design values with some parameters changed."""
    lines = []
    for line in NOMINAL.read_text().splitlines():
        name = line.split()[0] if line.strip() and not line.startswith("#") else None
        lines.append(f"{name} {changes.pop(name):.12g}" if name in changes else line)
    assert not changes, f"no parameters {list(changes)} in the design values"
    path = tmp_path / "test.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def output(pulses, trim=16, ready=249, rail=0, current=0.0):
    """Bench lines for pulses given as (code, polarity, charge, voltage)."""
    return [f"ready_cycles = {ready}", f"trim_code = {trim}",
            *[f"pulse = {code} {polarity} {charge:.9e} {voltage:.9e}" for code, polarity, charge, voltage in pulses],
            f"beyond_rail = {rail}", f"code_0_current = {current:.9e}", "end of schedule"]


def small_pulses(charges=(0, 0, 0, 0, 0), voltages=(0, 0, 0, 0, 0)):
    codes = [(1, 0), (2, 0), (1, 0), (63, 1), (63, 1)]
    return [(code, polarity, charge, voltage) for (code, polarity), charge, voltage in zip(codes, charges, voltages)]


def read(lines, sets=SMALL):
    _, segments, _ = program_long.schedule(sets)
    return program_long.read_pulses(lines, segments)


def decoded_words(events):
    """(time of CSN rising, register, value) of every word, read back from SDI at each SCK rise."""
    pins, words, bits = {"csn": 1, "sck": 0, "sdi": 0}, [], []
    names = {address: name for name, address in program.ADDRESSES.items()}
    for time, pin, value in sorted(events, key=lambda event: (event[0], event[1] != "sdi")):
        if pin not in pins:
            continue
        if pin == "sck" and value and not pins["sck"] and not pins["csn"]:
            bits.append(pins["sdi"])
        if pin == "csn" and value and not pins["csn"]:
            assert len(bits) == program.WORD_BITS
            word = int("".join(map(str, bits)), 2)
            words.append((time, names[word >> program.ADDRESS_SHIFT], word & 0xFFFF))
        if pin == "csn" and not value:
            bits = []
        pins[pin] = value
    return words


# CODES OF A PROGRAM

def test_a_burst_rises_holds_falls_and_rests():
    assert program.burst_codes(4, 2, 3, 2, 19) == [1, 1, 2, 2, 3, 3, 4, 4, 4, 3, 3, 2, 2, 1, 1, 0, 0, 1, 1]


def test_empty_stages_are_left_out():
    assert program.burst_codes(5, 0, 2, 1, 7) == [5, 5, 0, 5, 5, 0, 5]            # RAMP 0
    assert program.burst_codes(3, 1, 0, 2, 9) == [1, 2, 2, 1, 0, 0, 1, 2, 2]      # ON 0
    assert program.burst_codes(3, 1, 5, 0, 6) == [1, 2, 3, 3, 3, 3]               # OFF 0 holds the plateau
    assert program.burst_codes(1, 3, 2, 1, 6) == [1, 1, 0, 1, 1, 0]               # AMPLITUDE 1 has no ramp
    with pytest.raises(ValueError):
        program.burst_codes(64, 1, 1, 1, 4)


# SCHEDULE

def test_each_set_runs_its_periods_at_the_shortest_period():
    events, segments, stop_us = program_long.schedule(program_long.SETS)
    en = sorted((time, value) for time, pin, value in events if pin == "en")
    assert [value for _, value in en] == [1, 0] * len(segments)
    for segment, (rise, _), (fall, _) in zip(segments, en[::2], en[1::2]):
        values = segment.values
        assert segment.period == 2 * values["PHASE"] + values["GAP"] + 12
        assert rise == segment.start
        # periods start on the rising edges at start + 0.5 + k PERIOD; EN falls inside the last one
        last = segment.start + 0.5 + (segment.periods - 1) * segment.period
        assert last < fall < last + segment.period
    assert stop_us == segments[-1].end + 2
    assert sum(len(segment.pulses) for segment in segments) > 1500


def test_words_are_staged_during_a_run_and_committed_after_its_stop():
    events, segments, _ = program_long.schedule(program_long.SETS)
    words = decoded_words(events)
    assert len(words) == 9 * len(segments)
    prog = next(time for time, pin, value in events if pin == "prog" and value == 1)
    for index, segment in enumerate(segments):
        group = words[9 * index: 9 * index + 9]
        assert [(name, value) for _, name, value in group] == segment.words() + [("COMMIT", 0)]
        commit = group[-1][0]
        assert commit < segment.start
        if index == 0:
            assert group[-1][0] < prog < segment.start
        else:
            before = segments[index - 1]
            assert before.start < group[0][0] and group[-2][0] < before.end < commit


def test_a_short_run_takes_the_next_words_after_its_stop():
    events, segments, _ = program_long.schedule(SHORT)
    words = decoded_words(events)
    assert all(segments[0].end < time < segments[1].start for time, _, _ in words[9:18])
    assert [name for _, name, _ in words[9:18]] == [*program_long.REGISTERS, "COMMIT"]


def test_a_set_without_pulses_or_registers_is_refused():
    with pytest.raises(MeasureError):
        program_long.schedule([(program_set(ramp=0, on=0, off=3), 3)])
    with pytest.raises(MeasureError):
        program_long.schedule([({"AMPLITUDE": 63, "PHASE": 20}, 3)])
    with pytest.raises(MeasureError):
        program_long.schedule([])


# OUTPUT READING

def test_charge_in_percent_of_full_scale_and_of_the_pulse():
    # 2 pC over a 20-clock phase is 0.1% of 100 uA times 20 us, and 6.3% of one phase at code 1;
    # 1 pC over a 10-clock phase at code 63 is 0.1% both ways
    pulses, values = read(output(small_pulses(charges=(2e-12, 0, 0, 0, -1e-12))))
    assert [len(segment) for segment in pulses] == [3, 2]
    first, last = pulses[0][0], pulses[1][1]
    assert first.full_scale_pct == pytest.approx(0.1, rel=1e-9)
    assert first.own_pct == pytest.approx(6.3, rel=1e-9)
    assert last.full_scale_pct == pytest.approx(-0.1, rel=1e-9)
    assert last.own_pct == pytest.approx(-0.1, rel=1e-9)
    assert values["trim_code"] == 16 and values["ready_cycles"] == 249

    figures = program_long.figures(pulses, values)
    assert figures["worst_own_pct"] == pytest.approx(6.3, rel=1e-9)
    assert figures["worst_own_code"] == 1
    assert figures["pulses"] == 5


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pulse_in_either_order(order):
    # the same phases throughout: -3 pC (0.3% of full scale) is worse than 2 pC and 1 pC
    sets = [(program_set(phase=10), 3)]
    charges = [2e-12, -3e-12, 1e-12][::order]
    pulses, values = read(output([(63, 0, charge, 0) for charge in charges]), sets)
    figures = program_long.figures(pulses, values)
    assert figures["worst_full_scale_pct"] == pytest.approx(0.3, rel=1e-9)
    assert figures["worst_own_pct"] == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_full_scale_and_of_its_own_phase_are_apart(order):
    # 1.5 pC at code 1 over 20 clocks: 0.075% of full scale, 4.725% of its own phase;
    # 1 pC at code 63 over 10 clocks: 0.1% of full scale and of its own phase
    charges = [1.5e-12, 0, 0, 0, -1e-12] if order == 1 else [0, 0, 1.5e-12, -1e-12, 0]
    pulses, values = read(output(small_pulses(charges=charges)))
    figures = program_long.figures(pulses, values)
    assert figures["worst_full_scale_pct"] == pytest.approx(0.1, rel=1e-9)
    assert figures["worst_full_scale_code"] == 63
    assert figures["worst_own_pct"] == pytest.approx(4.725, rel=1e-9)
    assert figures["worst_own_code"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_end_voltage_is_the_largest_at_the_end_of_a_set(order):
    # the sets end at -5 mV and 3 mV (in either order); the 8 mV inside the first set is a peak only
    ends = [-5e-3, 3e-3][::order]
    pulses, values = read(output(small_pulses(voltages=(0, 8e-3, ends[0], 1e-3, ends[1]))))
    figures = program_long.figures(pulses, values)
    assert figures["end_voltage_mv"] == pytest.approx(5, rel=1e-9)
    assert figures["end_voltage_signed_mv"] == pytest.approx(-5, rel=1e-9)
    assert figures["peak_voltage_mv"] == pytest.approx(8, rel=1e-9)


def test_tail_share_of_the_shortest_phase():
    # 0.25 uA over the 8 tail clocks against 100 uA over the 10-clock phase is 0.2%
    pulses, values = read(output(small_pulses(), current=-0.25e-6))
    figures = program_long.figures(pulses, values)
    assert figures["tail_current_ua"] == pytest.approx(-0.25, rel=1e-9)
    assert figures["tail_share_pct"] == pytest.approx(0.2, rel=1e-9)


GOOD = output(small_pulses())


@pytest.mark.parametrize("lines", [
    [],                                                               # nothing printed
    GOOD[:-1],                                                        # schedule not finished
    GOOD[:2] + GOOD[3:],                                              # a pulse missing
    GOOD[:3] + GOOD[2:],                                              # a pulse added
    output(small_pulses())[:2] + ["pulse = 2 0 0 0"] + GOOD[3:],      # a code other than the ramp's
    output(small_pulses())[:5] + ["pulse = 63 0 0 0"] + GOOD[6:],     # the other polarity
    GOOD[:2] + ["pulse = 1 0 1.2.3e-12 0"] + GOOD[3:],                # garbled charge
    GOOD[:2] + ["pulse = 1 0 1e-12"] + GOOD[3:],                      # no voltage
    [line for line in GOOD if not line.startswith("trim")],           # no trim code
    [line for line in GOOD if not line.startswith("code_0")],         # no code-0 current
    [line for line in GOOD if not line.startswith("beyond")],         # no rail flag
    GOOD[:1] + GOOD,                                                  # ready_cycles twice
    output(small_pulses(), trim=40),                                  # not a 5-bit code
    output(small_pulses(), trim="16.5"),
    output(small_pulses(), rail=1),                                   # OUT beyond the rails
    GOOD[:-1] + ["bench still running after 400 clocks"],             # bench stopped by its limit
    GOOD + ["pulse = 63 1 0 0"],                                      # a line after the end
])
def test_unreadable_output_fails(lines):
    with pytest.raises(MeasureError):
        read(lines)


# TRACE

def test_trace_is_read_back(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text("time_us,code,electrode_ua\n100,0,0.000\n103,-1,-1.518\n104,-1,-1.587\n")
    assert program_long.read_trace(path) == ([100, 103, 104], [0, -1, -1], [0.0, -1.518, -1.587])


@pytest.mark.parametrize("text", [
    "",                                                               # empty
    "time,code,current\n100,0,0\n101,1,1\n",                          # another header
    "time_us,code,electrode_ua\n100,0,0.000\n",                       # one sample
    "time_us,code,electrode_ua\n100,0,0.000\n101,x,1.0\n",            # garbled code
    "time_us,code,electrode_ua\n100,0,0.000\n101,1\n",                # field missing
    "time_us,code,electrode_ua\n100,0,0.000\n101,1,1.0,2\n",          # field added
    "time_us,code,electrode_ua\n100,0,0.000\n100,1,1.0\n",            # time not rising
    "time_us,code,electrode_ua\n100,0,0.000\n101,64,1.0\n",           # not a code
])
def test_a_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        program_long.read_trace(path)
    with pytest.raises(MeasureError):
        program_long.read_trace(tmp_path / "missing.csv")


# MODEL RUNS

def strong_source(tmp_path, ratio):
    """Parameters whose sourcing half is ratio times the sinking half at every code at trim 0, with no
    legs, output conductance or code-0 current, so the trim does not matter."""
    changes = {"leg_0": 0, "leg_1": 0, "leg_2": 0, "leg_3": 0, "leg_4": 0, "round_leg": 0, "gout_p63": 0,
               "gout_n63": 0}
    for line in NOMINAL.read_text().splitlines():
        if line.startswith("iout_t0_n"):
            name, value = line.split()
            changes[name.replace("_n", "_p")] = -float(value) * ratio
    return parameters(tmp_path, **changes)


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_known_imbalance_in_every_pulse_of_both_polarities(tmp_path, ratio):
    # a sourcing half 1% strong leaves +1% of each pulse's own phase charge, whichever phase is first
    pulses, _ = program_long.simulate(strong_source(tmp_path, ratio), tmp_path, SHORT)
    every = [pulse for segment in pulses for pulse in segment]
    assert {pulse.polarity for pulse in every} == {0, 1}
    for pulse in every:
        assert pulse.own_pct == pytest.approx((ratio - 1) * 100, abs=1e-5)


def test_known_end_voltage_of_a_full_scale_train(tmp_path):
    # 1% of 100 uA over 10 us is 10 pC a pulse, 0.1 mV on the 100 nF; S_D then shorts the electrode
    # through its 10 kohm for 2 us between pulses at the shortest PERIOD
    count = 30
    pulses, values = program_long.simulate(strong_source(tmp_path, 1.01), tmp_path,
                                           [(program_set(phase=10, polarity=1), count)])
    kept = math.exp(-2e-6 / (10e3 * 100e-9))
    expected = 0.1 * (1 - kept ** count) / (1 - kept)
    figures = program_long.figures(pulses, values)
    assert figures["end_voltage_signed_mv"] == pytest.approx(expected, rel=1e-4)
    assert figures["pulses"] == count


def test_steps_of_10_and_100_ns_agree(tmp_path):
    # unequal halves, time constants and output conductances and a code-0 current, so nothing cancels
    uneven = parameters(tmp_path, tau_p63=1.4e-7, tau_n63=1.1e-7, gout_p63=1.7e-8, gout_n63=4.2e-8,
                        iout_t0_0=-1.5e-7, iout_t31_0=-1.5e-7, iout_t0_p63=9.7e-5)
    runs = {}
    for step in (10, 100):
        runs[step] = program_long.simulate(uneven, tmp_path / f"step_{step}", SHORT, step_ns=step)
    fine, coarse = ([pulse for segment in runs[step][0] for pulse in segment] for step in (10, 100))
    assert runs[10][1]["trim_code"] == runs[100][1]["trim_code"]
    assert len(fine) == len(coarse) == 33
    for a, b in zip(fine, coarse):
        assert abs(a.full_scale_pct - b.full_scale_pct) < 0.001
    assert max(abs(a.full_scale_pct) for a in fine) > 0.01


def test_design_run_traces_its_first_burst(tmp_path):
    pulses, values = program_long.simulate(NOMINAL, tmp_path, SHORT, trace=True)
    times, codes, currents = program_long.read_trace(tmp_path / "program_ramp.csv")
    _, segments, _ = program_long.schedule(SHORT)
    first = segments[0]
    assert times[0] == first.start
    assert times[-1] == first.start + first.burst_clocks() + 1
    # cathodic first: the first phase sinks at code 1, the plateau reaches 8 both ways
    assert codes[next(index for index, code in enumerate(codes) if code)] == -1
    assert min(codes) == -8 and max(codes) == 8
    assert min(currents) == pytest.approx(-8 * 100 / 63, rel=0.01)
    assert max(currents) == pytest.approx(8 * 100 / 63, rel=0.01)
    assert values["trim_code"] in (15, 16)
