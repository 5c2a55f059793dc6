import numpy as np
import pytest

from bluewell.record import RecordError
from bluewell.spectrum import sfdr_db, spur_bin, tone_amplitude

COUNT, TONE = 128, 57


def tones(*parts):
    index = np.arange(COUNT)
    return sum(amplitude * np.cos(2 * np.pi * harmonic * TONE * index / COUNT + phase) for harmonic, amplitude, phase in parts)


@pytest.mark.parametrize("level_db", [54.0, 60.0, 72.5])
def test_planted_third_harmonic(level_db):
    samples = tones((1, 0.4, 0.0), (3, 0.4 * 10 ** (-level_db / 20), 0.3))
    assert sfdr_db(samples, TONE) == pytest.approx(level_db, abs=0.01)
    assert spur_bin(samples, TONE) == 3 * TONE - COUNT  # folded third harmonic


def test_largest_of_two_spurs_sets_sfdr_in_either_order():
    second, third = 0.4 * 10 ** (-58 / 20), 0.4 * 10 ** (-65 / 20)
    assert sfdr_db(tones((1, 0.4, 0.0), (2, second, 0.0), (3, third, 0.0)), TONE) == pytest.approx(58, abs=0.01)
    assert sfdr_db(tones((1, 0.4, 0.0), (2, third, 0.0), (3, second, 0.0)), TONE) == pytest.approx(58, abs=0.01)


def test_sign_and_offset_do_not_move_the_figure():
    samples = tones((1, 0.4, 0.0), (3, 0.4e-3, 0.0))
    assert sfdr_db(-samples + 0.25, TONE) == pytest.approx(60, abs=0.01)


def test_tone_amplitude_is_the_sine_amplitude():
    assert tone_amplitude(tones((1, 0.123, 1.0)), TONE) == pytest.approx(0.123, rel=1e-9)


@pytest.mark.parametrize("samples", [[0.1] * 4, [0.1, float("nan")] * 64, np.zeros((2, 64))])
def test_garbled_samples_fail(samples):
    with pytest.raises(RecordError):
        sfdr_db(np.asarray(samples), TONE)


def test_spur_above_fundamental_fails():
    with pytest.raises(RecordError, match="as large as the fundamental"):
        sfdr_db(tones((1, 0.01, 0.0), (3, 0.4, 0.0)), TONE)


def test_bin_outside_spectrum_fails():
    with pytest.raises(RecordError, match="outside"):
        sfdr_db(tones((1, 0.4, 0.0)), COUNT)
