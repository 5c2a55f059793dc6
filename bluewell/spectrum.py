"""Spectrum of a coherently sampled record: tone amplitudes and SFDR."""

import numpy as np

from bluewell.record import RecordError


def power_spectrum(samples):
    """One-sided power per bin, in units of the samples squared (a sine of amplitude A gives A**2 / 2)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise RecordError(f"a spectrum needs at least 8 samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise RecordError("a sample is not finite")
    count = samples.size
    spectrum = np.fft.rfft(samples - samples.mean()) / count
    power = 2 * np.abs(spectrum) ** 2
    power[0] = 0.0
    if count % 2 == 0:
        power[-1] /= 2
    return power


def tone_amplitude(samples, tone_bin):
    power = power_spectrum(samples)
    if not 0 < tone_bin < power.size:
        raise RecordError(f"bin {tone_bin} lies outside the spectrum of {len(samples)} samples")
    return float(np.sqrt(2 * power[tone_bin]))


def sfdr_db(samples, tone_bin):
    """Fundamental against the largest other bin, DC excluded; the record must be coherent."""
    power = power_spectrum(samples)
    if not 0 < tone_bin < power.size:
        raise RecordError(f"bin {tone_bin} lies outside the spectrum of {len(samples)} samples")
    fundamental = power[tone_bin]
    others = power.copy()
    others[tone_bin] = 0.0
    spur = int(np.argmax(others))
    if fundamental <= 0:
        raise RecordError("the fundamental bin is empty")
    if others[spur] >= fundamental:
        raise RecordError(f"bin {spur} is as large as the fundamental in bin {tone_bin}")
    if others[spur] <= 0:
        return float("inf")
    return float(10 * np.log10(fundamental / others[spur]))


def spur_bin(samples, tone_bin):
    power = power_spectrum(samples)
    power[tone_bin] = 0.0
    return int(np.argmax(power))


def sndr_db(samples, tone_bin):
    """Fundamental against the power of every other bin, DC excluded; the record must be coherent."""
    power = power_spectrum(samples)
    if not 0 < tone_bin < power.size:
        raise RecordError(f"bin {tone_bin} lies outside the spectrum of {len(samples)} samples")
    fundamental = power[tone_bin]
    rest = power.sum() - fundamental
    if fundamental <= 0:
        raise RecordError("the fundamental bin is empty")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(fundamental / rest))
