"""The channel bench's power-up pacing: a corner every 10 ns until 0.5 us after the supply ramps."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import channel  # noqa: E402
from measure import MeasureError  # noqa: E402

BODY = """Vavdd avdd 0 pwl(0 0 5u {vdd})
Vdvdd dvdd 0 pwl(0 0 5u 0 7u {vddl})
Vvmid vmid_src 0 pwl(0 0 5u {vdd/2})
Ibias ibias 0 pwl(0 0 5u 25u)
"""


def corners(line):
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [float(time) for time in values[0::2]], [int(level) for level in values[1::2]]


def test_ramps_end_at_the_latest_corner():
    assert channel.ramps_end_us(BODY) == pytest.approx(7.0)
    # the latest ramp may be any of the four, and a time in seconds reads as such
    later = BODY.replace("pwl(0 0 5u 25u)", "pwl(0 0 7.2e-6 25u)")
    assert channel.ramps_end_us(later) == pytest.approx(7.2)


def test_the_project_body_is_paced():
    body = (ROOT / "tb" / "channel.sp").read_text()
    times, levels = corners(channel.pacing(body)[0])
    assert times[0] == 0 and times[-1] == pytest.approx(7.5e-6)
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    assert min(steps) == pytest.approx(10e-9) and max(steps) == pytest.approx(10e-9)
    assert set(levels) == {0, 1}


def test_a_ramp_past_the_pacing_fails():
    with pytest.raises(MeasureError):
        channel.pacing(BODY.replace("7u {vddl}", "7.2u {vddl}"))


def test_a_missing_or_garbled_ramp_fails():
    with pytest.raises(MeasureError):
        channel.ramps_end_us(BODY.replace("Vdvdd dvdd 0 pwl(0 0 5u 0 7u {vddl})", "Vdvdd dvdd 0 1.2"))
    with pytest.raises(MeasureError):
        channel.ramps_end_us(BODY.replace("5u 0 7u", "5u 0 7ms"))
