"""Serial words of the program mode and their pin timing."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import program  # noqa: E402


def test_word_puts_the_address_above_the_reserved_bits():
    assert program.word("PERIOD", 52) == 3 << 19 | 52
    assert program.word("COMMIT", 0) == 8 << 19
    assert program.word("OFF", 0xFFFF) == 7 << 19 | 0xFFFF


@pytest.mark.parametrize("register, value", [("PULSE", 1), ("PHASE", -1), ("PHASE", 1 << 16)])
def test_a_word_that_cannot_be_written_fails(register, value):
    with pytest.raises(ValueError):
        program.word(register, value)


def test_serial_events_shift_msb_first_on_sck_rising():
    events, end = program.serial_events([("PHASE", 0b101)], 10)
    assert end == 10 + program.WORD_CLOCKS
    assert events[0] == (10, "csn", 0) and events[-1] == (10 + 2 + 96 + 1, "csn", 1)
    rises = [time for time, pin, level in events if pin == "sck" and level == 1]
    assert len(rises) == 24 and rises[0] == 14 and rises[1] - rises[0] == 4
    # the level SDI holds at each rise, read back as a word
    bits, level, changes = 0, 0, sorted((t, v) for t, p, v in events if p == "sdi")
    for rise in rises:
        level = [value for time, value in changes if time < rise][-1]
        bits = bits << 1 | level
    assert bits == program.word("PHASE", 0b101)
    # SDI never changes while SCK is high
    highs = [(rise, rise + 2) for rise in rises]
    assert not [t for t, _ in changes if any(low < t < high for low, high in highs)]


def test_shortest_period_holds_two_tails_two_interlocks_and_two_clocks_of_s_d():
    assert program.pulse_clocks(20, 0) == 50
    assert program.shortest_period(20, 0) == 52
    assert program.shortest_period(10, 63) == 95


def test_ramp_codes_rise_by_one_every_ramp_pulses():
    assert program.ramp_codes(63, 1, 2) == [1, 2]
    assert program.ramp_codes(3, 2, 6) == [1, 1, 2, 2, 3, 3]
    assert program.ramp_codes(5, 0, 3) == [5, 5, 5]
