"""The model runner: its reading of the bench's output, its schedule, and known answers of the model."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import channel  # noqa: E402
import model_run  # noqa: E402
from model_run import ModelError  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"


def output(charges, trim=16, ready=249):
    return [f"ready_cycles = {ready}", f"trim_code = {trim}",
            *[f"pulse_charge = {charge:.9e}" for charge in charges], "end of schedule"]


def parameters(tmp_path, **changes):
    """The design values with some parameters changed, or left out where the value is None."""
    lines = []
    for line in NOMINAL.read_text().splitlines():
        name = line.split()[0] if line.strip() and not line.startswith("#") else None
        if name in changes:
            if changes[name] is not None:
                lines.append(f"{name} {changes[name]}")
        else:
            lines.append(line)
    path = tmp_path / "test.params"
    path.write_text("\n".join(lines) + "\n")
    return path


# OUTPUT READING

def test_charge_in_percent_of_full_scale_over_the_phase():
    # 2 pC over 20 us at 100 uA full scale is 0.1%, and -10 pC over 100 us is 0.1% too
    figures = model_run.read_output(output([2e-12]), [(63, 20)])
    assert figures["charge_mismatch_pct"] == pytest.approx(0.1, rel=1e-9)
    assert figures["worst_balance_pct"] == pytest.approx(0.1, rel=1e-9)
    assert figures["trim_code"] == 16
    assert figures["ready_cycles"] == 249
    figures = model_run.read_output(output([-10e-12]), [(63, 100)])
    assert figures["charge_mismatch_pct"] == pytest.approx(0.1, rel=1e-9)
    assert figures["worst_balance_pct"] == pytest.approx(-0.1, rel=1e-9)
    assert "train_balance_pct" not in figures


def test_lower_codes_are_a_figure_of_their_own():
    # -10 pC over 100 us at code 32 is 0.1%, kept apart from the 0.05% of the full-scale pulse
    figures = model_run.read_output(output([1e-12, -10e-12]), [(63, 20), (32, 100)])
    assert figures["charge_mismatch_pct"] == pytest.approx(0.05, rel=1e-9)
    assert figures["train_balance_pct"] == pytest.approx(0.1, rel=1e-9)
    assert figures["train_worst_code"] == 32


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pulse_in_either_order(order):
    # 4 pC over 20 us (0.2%) is worse than -5 pC over 100 us (0.05%) and 1 pC over 20 us
    charges = [4e-12, -5e-12, 1e-12][::order]
    pulses = [(63, 20), (63, 100), (8, 20)][::order]
    figures = model_run.read_output(output(charges), pulses)
    assert figures["charge_mismatch_pct"] == pytest.approx(0.2, rel=1e-9)
    assert figures["train_balance_pct"] == pytest.approx(0.05, rel=1e-9)
    assert figures["train_worst_code"] == 8


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pulse_of_either_sign(order):
    charges = [-4e-12, 3e-12][::order]
    figures = model_run.read_output(output(charges), [(63, 20), (16, 20)][::order])
    assert figures["charge_mismatch_pct"] == pytest.approx(0.2, rel=1e-9)
    assert figures["worst_balance_pct"] == pytest.approx(-0.2, rel=1e-9)
    assert figures["train_balance_pct"] == pytest.approx(0.15, rel=1e-9)


@pytest.mark.parametrize("lines", [
    [],                                                                   # nothing printed
    output([2e-12])[:-1],                                                 # schedule not finished
    [line for line in output([2e-12]) if not line.startswith("trim")],    # no trim code
    output([2e-12]) [:2] + output([2e-12]),                               # trim code twice
    output([])[:-1] + ["pulse_charge = 1.2.3e-12", "end of schedule"],    # garbled charge
    output([2e-12])[:-1] + ["bench still running after 400 clocks"],      # bench stopped by its limit
    output([2e-12]) + ["pulse_charge = 1e-12"],                           # a pulse after the end
    output([2e-12], trim=40),                                             # not a 5-bit code
    output([2e-12], trim="16.5"),
])
def test_unreadable_output_fails(lines):
    with pytest.raises(ModelError):
        model_run.read_output(lines, [(63, 20)])


def test_pulse_count_must_match_the_schedule():
    with pytest.raises(ModelError):
        model_run.read_output(output([2e-12]), [(63, 20), (32, 20)])
    with pytest.raises(ModelError):
        model_run.read_output(output([2e-12, 1e-12]), [(63, 20)])
    with pytest.raises(ModelError, match="full-scale"):
        model_run.read_output(output([2e-12]), [(32, 20)])
    with pytest.raises(ModelError):
        model_run.read_output(output([]), [])


# SCHEDULE

def test_channel_schedule_times_the_pulse_as_the_channel_bench():
    events, stop_us = model_run.timing(model_run.SCHEDULES["channel"])
    channel_events, pulses, _, _ = channel.schedule((63,))
    start = pulses[0][1]
    pulse_events = [event for event in channel_events if start <= event[0] < start + channel.PULSE_CLOCKS + 2]
    assert sorted(event for event in events if event[1] != "rst_n") == sorted(pulse_events)
    assert (channel.RELEASE_US, "rst_n", 1) in events
    assert stop_us == start + channel.PULSE_CLOCKS + 2


def test_train_schedule_has_both_phase_lengths():
    assert model_run.SCHEDULES["train"] == [(code, phase) for phase in (20, 100) for code in (63, 32, 16, 8, 1)]
    events, stop_us = model_run.timing([(63, 100)])
    sign_rise = next(time for time, pin, value in events if pin == "sign" and value == 1)
    code_fall = next(time for time, pin, value in events if pin == "mag" and value == 0)
    assert code_fall - sign_rise == 100


# MODEL RUNS

def test_design_values_settle_at_the_balance(tmp_path):
    # The design values balance exactly at trim 16, so the search may keep 15 or 16, and the
    # rounding leg leaves half a step, 0.125% of full scale, of either sign.
    figures = model_run.run(NOMINAL, tmp_path, "channel")
    assert figures["trim_code"] in (15, 16)
    assert figures["ready_cycles"] == 249
    assert figures["charge_mismatch_pct"] == pytest.approx(0.125, abs=0.005)


@pytest.mark.parametrize("source, trim, balance", [(101e-6, 0, 1.0), (99e-6, 31, -1.0)])
def test_known_balance_gives_its_charge_and_search_direction(tmp_path, source, trim, balance):
    # With no legs and no output conductance, a source full scale 1 uA from the sink's gives
    # 1 uA over the 20 us phase, whatever the trim; a strong source drops every trial bit.
    path = parameters(tmp_path, iout_t0_p63=f"{source:g}", leg_0=0, leg_1=0, leg_2=0, leg_3=0, leg_4=0,
                      round_leg=0, gout_p63=0, gout_n63=0)
    figures = model_run.run(path, tmp_path, "channel")
    assert figures["trim_code"] == trim
    assert figures["worst_balance_pct"] == pytest.approx(balance, abs=0.001)


@pytest.mark.parametrize("fast, slow", [("tau_p63", "tau_n63"), ("tau_n63", "tau_p63")])
def test_unequal_time_constants_leave_no_charge(tmp_path, fast, slow):
    # A balanced full scale with one half three times slower than the other: each edge gives back
    # in the tail what its rise took, whichever half is slower, so the pulse stays balanced. A time
    # constant chosen by the code's sign would leave 100 uA times their difference, 0.6% of full scale.
    path = parameters(tmp_path, iout_t0_p63="0.0001", iout_t31_p63="0.00010775", leg_0=0, leg_1=0, leg_2=0,
                      leg_3=0, leg_4=0, round_leg=0, gout_p63=0, gout_n63=0,
                      **{fast: "6e-08", slow: "1.8e-07"})
    figures = model_run.run(path, tmp_path, "channel")
    assert figures["charge_mismatch_pct"] < 0.005


def test_worst_pulse_of_the_train(tmp_path):
    # Code 8 alone sources 1 uA more than its sink, so the worst pulses are the two at code 8,
    # 1 uA over their phases; full scale is balanced.
    path = parameters(tmp_path, iout_t0_p8="1.36984e-05", iout_t31_p8="1.36984e-05",
                      iout_t0_p63="0.0001", iout_t31_p63="0.0001075",
                      iout_t0_p1="1.5873e-06", iout_t0_p16="2.53968e-05", iout_t0_p32="5.07937e-05",
                      iout_t31_p1="1.5873e-06", iout_t31_p16="2.53968e-05", iout_t31_p32="5.07937e-05",
                      leg_0=0, leg_1=0, leg_2=0, leg_3=0, leg_4=0, round_leg=0, gout_p63=0, gout_n63=0)
    figures = model_run.run(path, tmp_path, "train")
    assert figures["train_worst_code"] == 8
    assert figures["train_balance_pct"] == pytest.approx(1.0, abs=0.001)
    assert figures["charge_mismatch_pct"] < 0.001
    assert model_run.run(path, tmp_path, "channel")["charge_mismatch_pct"] < 0.001


@pytest.mark.parametrize("changes, named", [
    ({"c_int": None}, "c_int"),                     # missing
    ({"tau_p63": "1.6e-7us"}, "tau_p63"),           # garbled
    ({"vmid": ""}, "is not one"),                   # no value
    ({"cmp_offset": "0 V"}, "is not one"),          # a unit after the value
])
def test_bad_parameter_file_fails(tmp_path, changes, named):
    with pytest.raises(ModelError, match=named):
        model_run.run(parameters(tmp_path, **changes), tmp_path)


def test_repeated_and_unknown_parameters_fail(tmp_path):
    path = tmp_path / "repeated.params"
    path.write_text(NOMINAL.read_text() + "leg_2 1e-06\n")
    with pytest.raises(ModelError, match="leg_2 repeated"):
        model_run.run(path, tmp_path)
    path.write_text(NOMINAL.read_text() + "leg_5 8e-06\n")
    with pytest.raises(ModelError, match="unknown parameter leg_5"):
        model_run.run(path, tmp_path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model_run.run(tmp_path / "none.params", tmp_path)
