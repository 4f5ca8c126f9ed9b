"""Words of the program mode's serial port and their timing on CSN, SCK and SDI."""

ADDRESSES = {"AMPLITUDE": 0, "PHASE": 1, "GAP": 2, "PERIOD": 3, "POLARITY": 4, "RAMP": 5, "ON": 6, "OFF": 7,
             "COMMIT": 8}
WORD_BITS = 24
DATA_BITS = 16
ADDRESS_SHIFT = 19

# SERIAL TIMING
# In clocks, at whole microseconds of the 1 MHz clock: SDI changes as SCK falls, SCK is 2 clocks high
# and 2 low (250 kHz), CSN falls 2 clocks before the first SCK rise, rises 3 after the last and stays
# high 2 clocks between words.
SCK_HALF = 2
LEAD = 2
TRAIL = 1
GAP_BETWEEN_WORDS = 2
WORD_CLOCKS = LEAD + 2 * SCK_HALF * WORD_BITS + TRAIL + GAP_BETWEEN_WORDS

# Clocks of a programmed pulse: S_D opens, both phases with a 4-clock tail each, the gap between
# them, and a clock with S_E open before S_D closes
TAIL_CLOCKS = 4


def word(register, value):
    """The 24-bit word that writes value into register."""
    if register not in ADDRESSES:
        raise ValueError(f"no register {register}")
    if not 0 <= value < 1 << DATA_BITS:
        raise ValueError(f"{value} does not fit the {DATA_BITS} data bits")
    return ADDRESSES[register] << ADDRESS_SHIFT | value


def serial_events(words, start):
    """Pin events (time, pin, level) that shift the words in from start, in clocks, and the time at
    which the next word may start."""
    events, now = [], start
    for register, value in words:
        bits = word(register, value)
        events.append((now, "csn", 0))
        for index in range(WORD_BITS):
            edge = now + LEAD + 2 * SCK_HALF * index
            events.append((edge, "sdi", bits >> (WORD_BITS - 1 - index) & 1))
            events.append((edge + SCK_HALF, "sck", 1))
            events.append((edge + 2 * SCK_HALF, "sck", 0))
        events.append((now + LEAD + 2 * SCK_HALF * WORD_BITS + TRAIL, "csn", 1))
        now += WORD_CLOCKS
    return events, now


def pulse_clocks(phase, gap):
    """Clocks from S_D opening to S_D closing again."""
    return 2 * phase + gap + 2 * TAIL_CLOCKS + 2


def shortest_period(phase, gap):
    """The shortest PERIOD that the logic accepts, with S_D closed 2 clocks between pulses."""
    return pulse_clocks(phase, gap) + 2


def ramp_codes(amplitude, ramp, count):
    """Codes of the first count pulses of a burst that rises by one code every ramp pulses."""
    codes = []
    for code in range(1, amplitude):
        codes += [code] * ramp
    return (codes + [amplitude] * count)[:count]


def burst_codes(amplitude, ramp, on, off, count):
    """Codes of the first count periods of a program from its start, 0 for a silent period: the rise
    from code 1, the plateau, the fall and the silent periods, over and over. OFF 0 holds the plateau
    for good, and RAMP 0 or AMPLITUDE 1 leaves out the rise and the fall."""
    if not 1 <= amplitude < 64:
        raise ValueError(f"AMPLITUDE {amplitude} is not a code from 1 to 63")
    sloped = ramp > 0 and amplitude > 1
    rise = [code for code in range(1, amplitude) for _ in range(ramp)] if sloped else []
    if off == 0:
        return (rise + [amplitude] * count)[:count]
    burst = rise + [amplitude] * on + rise[::-1] + [0] * off
    return (burst * (count // len(burst) + 1))[:count]
