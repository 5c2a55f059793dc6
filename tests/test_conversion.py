import numpy as np
import pytest

from bluewell import sfdr_figures
from bluewell.record import RecordError
from bluewell.sampling import DRIVE_END_LEAD, HOLD_DELAY, bottom_falls, conversion_change, drive_end_gap, held, stand_in_margins

from synthetic import PERIOD, SUPPLY, record

STEP = 5e-12
BOTTOM_DELAY = 1.0e-9  # clock fall to bottom fall
SAR_START = 2.1e-9  # clock fall to drive start
SAR_WIDTH = 0.5e-9
CYCLES = 8


def square(time, rise, fall):
    phase = np.mod(time, PERIOD)
    return np.where((phase >= rise) & (phase < fall) if rise < fall else (phase >= rise) | (phase < fall), SUPPLY, 0.0)


def converting(samples, changes, late=None):
    """Held differences that take `samples` at each bottom fall and move by `changes` while the SAR drives.

    `late` moves the difference again once the bottom phase has risen, which no read may see.
    """
    time = np.arange(0, (CYCLES + 2) * PERIOD, STEP)
    clock_fall = PERIOD / 2
    bottom_fall = (clock_fall + BOTTOM_DELAY) % PERIOD
    drive = (clock_fall + SAR_START) % PERIOD
    columns = {
        "vdd": np.full_like(time, SUPPLY),
        "bottom": square(time, (bottom_fall + PERIOD / 2) % PERIOD, bottom_fall),
        "sar": square(time, drive, drive + SAR_WIDTH),
    }
    difference = np.zeros_like(time)
    for cycle, (sample, change) in enumerate(zip(samples, changes)):
        fall = cycle * PERIOD + bottom_fall
        start = fall + SAR_START - BOTTOM_DELAY
        rise = fall + PERIOD / 2
        difference[(time >= fall) & (time < start + 0.2e-9)] = sample
        difference[(time >= start + 0.2e-9) & (time < rise)] = sample + change
        if late is not None:
            difference[(time >= rise) & (time < fall + PERIOD)] = sample + change + late
    columns.update({"sample_p": 0.6 + difference / 2, "common_p": np.full_like(time, 0.3),
                    "sample_n": 0.6 - difference / 2, "common_n": np.full_like(time, 0.3)})
    return record(time, columns)


def falls_of(rec):
    return bottom_falls(rec, SUPPLY, before=(CYCLES - 0.5) * PERIOD)


SAMPLES = [0.3, -0.2, 0.1, 0.0, -0.35, 0.25, 0.05, -0.1]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_change_in_either_order(order):
    changes = [0.001, -0.004, 0.002, 0.0, 0.003, -0.001, 0.0, 0.0005][::order]
    rec = converting(SAMPLES, changes)
    falls = falls_of(rec)
    assert held(rec, falls) == pytest.approx(SAMPLES[:len(falls)])
    assert conversion_change(rec, SUPPLY, falls) == pytest.approx(0.004, abs=1e-9)


def test_change_after_the_bottom_rise_is_not_read():
    rec = converting(SAMPLES, [0.002] * CYCLES, late=0.05)
    assert conversion_change(rec, SUPPLY, falls_of(rec)) == pytest.approx(0.002, abs=1e-9)


def test_margins_of_the_converting_drive():
    rec = converting(SAMPLES, [0.0] * CYCLES)
    before, after = stand_in_margins(rec, SUPPLY, falls_of(rec))
    assert before == pytest.approx(SAR_START - BOTTOM_DELAY - HOLD_DELAY, abs=STEP)
    assert after == pytest.approx(BOTTOM_DELAY + PERIOD / 2 - SAR_START - SAR_WIDTH, abs=STEP)


def test_record_without_a_drive_fails():
    rec = converting(SAMPLES, [0.0] * CYCLES)
    del rec.columns["sar"]
    rec.names.remove("sar")
    with pytest.raises(RecordError, match="no vector sar"):
        conversion_change(rec, SUPPLY, falls_of(rec))


@pytest.mark.parametrize("order", [1, -1])
def test_drive_end_gap_takes_the_worst_side(order):
    """Plates that fall short of their references by known amounts at the end of each drive."""
    rec = converting(SAMPLES, [0.0] * CYCLES)
    time = rec["time"]
    gaps_p, gaps_n = (np.array([0.004, 0.012, -0.003, 0.0, 0.006, 0.002, 0.001, 0.0]),
                      np.array([-0.002, 0.001, 0.0, -0.02, 0.003, 0.0, 0.004, 0.0]))[::order]
    reference_p, reference_n = np.full_like(time, 0.6), np.full_like(time, 0.6)
    falls = falls_of(rec)
    for fall, gap_p, gap_n in zip(falls, gaps_p, gaps_n):
        end = fall + SAR_START - BOTTOM_DELAY + SAR_WIDTH - DRIVE_END_LEAD
        # the references hold until the plates are read, and return to 0.6 V after
        window = (time > end - 0.1e-9) & (time < end + 0.1e-9)
        reference_p[window] = rec["sample_p"][window] + gap_p
        reference_n[window] = rec["sample_n"][window] + gap_n
    rec.columns.update({"reference_p": reference_p, "reference_n": reference_n})
    rec.names += ["reference_p", "reference_n"]
    assert drive_end_gap(rec, SUPPLY, falls) == pytest.approx(0.02, abs=1e-9)


def test_drive_end_gap_needs_both_references():
    rec = converting(SAMPLES, [0.0] * CYCLES)
    rec.columns["reference_p"] = np.full_like(rec["time"], 0.6)
    rec.names.append("reference_p")
    with pytest.raises(RecordError, match="no vector reference_n"):
        drive_end_gap(rec, SUPPLY, falls_of(rec))


# SPURS OF THE 128-SAMPLE RECORD

def tone(count=128, cycles=57):
    return 0.4 * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)


def test_image_and_hd3_bins():
    assert (sfdr_figures.IMAGE_BIN, sfdr_figures.HD3_BIN) == (7, 43)


def test_alternating_gain_gives_the_image():
    samples = tone() * (1 + 1e-3 * (-1) ** np.arange(128))
    assert sfdr_figures.relative_dbc(samples, sfdr_figures.IMAGE_BIN) == pytest.approx(-60.0, abs=0.01)
    assert sfdr_figures.relative_dbc(samples, sfdr_figures.HD3_BIN) < -200


def test_cubic_gives_hd3():
    x = tone()
    cubic = 0.05
    samples = x + cubic * x**3

    # a cubic of a sine of amplitude A puts c A^3 / 4 at 3f and adds 3 c A^3 / 4 to the fundamental
    amplitude = 0.4
    expected = 20 * np.log10(cubic * amplitude**3 / 4 / (amplitude + 3 * cubic * amplitude**3 / 4))
    assert sfdr_figures.relative_dbc(samples, sfdr_figures.HD3_BIN) == pytest.approx(expected, abs=0.01)
    assert sfdr_figures.relative_dbc(samples, sfdr_figures.IMAGE_BIN) < -200


def test_garbled_samples_fail():
    samples = tone()
    samples[5] = np.nan
    with pytest.raises(RecordError):
        sfdr_figures.relative_dbc(samples, sfdr_figures.HD3_BIN)
