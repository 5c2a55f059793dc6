import numpy as np
import pytest

from bluewell.record import RecordError
from bluewell.sampling import HOLD_DELAY, bottom_falls, phase_timing, stand_in_margins

from synthetic import PERIOD, SUPPLY, record

STEP = 5e-12
BOTTOM_DELAY = 900e-12  # clock fall to bottom fall
TRACK_RISE = 940e-12  # clock rise to track rise
TRACK_LEAD = 118e-12  # bottom fall to track fall


def square(time, rise, fall):
    """High from `rise` to `fall` within each period."""
    phase = np.mod(time, PERIOD)
    return np.where((phase >= rise) & (phase < fall) if rise < fall else (phase >= rise) | (phase < fall), SUPPLY, 0.0)


def phases(bottom_delay=BOTTOM_DELAY):
    time = np.arange(0, 12 * PERIOD, STEP)
    clock_fall = PERIOD / 2
    bottom_fall = clock_fall + bottom_delay
    columns = {
        "clk": square(time, 0.0, clock_fall),
        "bottom": square(time, clock_fall + bottom_delay - PERIOD / 2, bottom_fall),
        "track": square(time, TRACK_RISE, bottom_fall + TRACK_LEAD),
    }
    return record(time, columns)


def test_known_delay_and_track_length():
    rec = phases()
    falls = bottom_falls(rec, SUPPLY, after=2 * PERIOD, before=10 * PERIOD)
    delay, length = phase_timing(rec, SUPPLY, falls)
    assert delay == pytest.approx(BOTTOM_DELAY, abs=STEP)
    assert length == pytest.approx(PERIOD / 2 + BOTTOM_DELAY + TRACK_LEAD - TRACK_RISE, abs=STEP)


@pytest.mark.parametrize("delay", [700e-12, 1100e-12])
def test_delay_follows_the_bottom_edge(delay):
    rec = phases(delay)
    falls = bottom_falls(rec, SUPPLY, after=2 * PERIOD, before=10 * PERIOD)
    assert phase_timing(rec, SUPPLY, falls)[0] == pytest.approx(delay, abs=STEP)


def test_no_fall_fails():
    with pytest.raises(RecordError):
        phase_timing(phases(), SUPPLY, [])


SAR_START = 2.1e-9  # after the clock's fall
SAR_WIDTH = 0.5e-9


def with_stand_in(bottom_delay=BOTTOM_DELAY, start=SAR_START, width=SAR_WIDTH):
    rec = phases(bottom_delay)
    rise = (PERIOD / 2 + start) % PERIOD
    rec.columns["sar"] = square(rec["time"], rise, (rise + width) % PERIOD)
    rec.names.append("sar")
    return rec


@pytest.mark.parametrize("bottom_delay, start", [(900e-12, 2.1e-9), (1.6e-9, 2.1e-9), (900e-12, 1.5e-9)])
def test_stand_in_margins(bottom_delay, start):
    rec = with_stand_in(bottom_delay, start)
    falls = bottom_falls(rec, SUPPLY, after=2 * PERIOD, before=10 * PERIOD)
    before, after = stand_in_margins(rec, SUPPLY, falls)
    assert before == pytest.approx(start - bottom_delay - HOLD_DELAY, abs=STEP)
    # the bottom phase rises half a period after its fall, which is after the clock's rise
    assert after == pytest.approx(bottom_delay + PERIOD / 2 - start - SAR_WIDTH, abs=STEP)


def test_drive_before_the_read_gives_a_negative_margin():
    rec = with_stand_in(1.9e-9, 2.1e-9)
    falls = bottom_falls(rec, SUPPLY, after=2 * PERIOD, before=10 * PERIOD)
    assert stand_in_margins(rec, SUPPLY, falls)[0] < 0


def test_missing_stand_in_fails():
    rec = phases()
    falls = bottom_falls(rec, SUPPLY, after=2 * PERIOD, before=10 * PERIOD)
    with pytest.raises(RecordError):
        stand_in_margins(rec, SUPPLY, falls)
