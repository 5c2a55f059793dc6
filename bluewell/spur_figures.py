"""SFDR of each well code's 16 held samples in the sampler_spur bench, with the image, HD3 and the largest harmonic."""

import sys

import numpy as np

from bluewell import post
from bluewell.sampling import bottom_falls, held, need, supply_level
from bluewell.spectrum import power_spectrum, sfdr_db, spur_bin

SAMPLES = 16
TONE_BIN = 7
IMAGE_BIN = 1  # the input mirrored about half the clock rate
HD3_BIN = 5
# HD2 to HD6 alias to bins 2, 5, 4, 3 and 6. Bins 1 and 8 hold the image and an alternating offset,
# which come from the plate level the SAR leaves behind and which the well does not reach.
HARMONIC_BINS = (2, 3, 4, 5, 6)
CODES = range(9)  # in window order; 8 is the well held at vdd


def window_samples(record, timeline, code):
    """The 16 held samples of a code's window, after its settling cycles."""
    period, first, window = timeline["period"], timeline["t_first"], timeline["window"]
    start = first + (code * window + timeline["settle"]) * period
    stop = first + (code + 1) * window * period
    falls = bottom_falls(record, supply_level(record), after=start, before=stop)
    return held(record, need(falls, SAMPLES, f"samples of code {code}")[:SAMPLES])


def relative_db(power, target):
    return float(10 * np.log10(power[target] / power[TONE_BIN])) if power[target] > 0 else float("-inf")


def figures(record, timeline):
    result = {}
    for code in CODES:
        samples = window_samples(record, timeline, code)
        power = power_spectrum(samples)
        result[f"sfdr_c{code}"] = sfdr_db(samples, TONE_BIN)
        result[f"spur_bin_c{code}"] = spur_bin(samples, TONE_BIN)
        result[f"image_dbc_c{code}"] = relative_db(power, IMAGE_BIN)
        result[f"hd3_dbc_c{code}"] = relative_db(power, HD3_BIN)
        result[f"harmonic_dbc_c{code}"] = max(relative_db(power, spur) for spur in HARMONIC_BINS)
    return result


if __name__ == "__main__":
    sys.exit(post.run("spur", figures, ["period", "t_first", "window", "settle"], junctions=False,
                      folder=(sys.argv[1:] or [None])[0]))
