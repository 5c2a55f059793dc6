"""Tracking bandwidth from the held amplitudes of two coherent tones."""

import math

from bluewell.record import RecordError


def one_pole_bandwidth(amplitude_high, amplitude_low, frequency_high, frequency_low):
    """-3 dB frequency of a single pole that attenuates the high tone against the low one by the ratio seen."""
    if amplitude_low <= 0 or amplitude_high <= 0:
        raise RecordError("a tone amplitude is not positive")
    if frequency_high <= frequency_low:
        raise RecordError("the high tone is not above the low tone")
    ratio = (amplitude_high / amplitude_low) ** 2
    if ratio >= 1:
        raise RecordError(f"the high tone is not attenuated (ratio {math.sqrt(ratio):.4f}); no single pole fits")
    return math.sqrt((ratio * frequency_high**2 - frequency_low**2) / (1 - ratio))


def lowest(bandwidths):
    """The lowest of a mapping of named bandwidths, with its name."""
    if not bandwidths:
        raise RecordError("no bandwidth was measured")
    name = min(bandwidths, key=bandwidths.get)
    return name, bandwidths[name]
