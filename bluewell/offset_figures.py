"""Differential offset: the mean held sample with both inputs at the common mode."""

import sys

import numpy as np

from bluewell import post
from bluewell.sampling import bottom_falls, held, need, supply_level

SAMPLES = 4


def figures(record, timeline):
    falls = bottom_falls(record, supply_level(record), after=timeline["t_record"])
    return {"offset_mv": 1e3 * float(np.mean(held(record, need(falls, SAMPLES, "samples")[:SAMPLES])))}


if __name__ == "__main__":
    sys.exit(post.run("offset", figures, ["period", "t_record"], junctions=False, folder=(sys.argv[1:] or [None])[0]))
