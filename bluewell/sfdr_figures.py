"""SFDR of the sfdr bench's 128 held samples."""

import sys

import numpy as np

from bluewell import post
from bluewell.sampling import bottom_falls, held, need, supply_level
from bluewell.spectrum import sfdr_db, spur_bin

RECORD = 128
TONE_BIN = 57


def record_samples(record, timeline):
    """The 128 held samples of the record, from the first bottom fall after ready and t_record."""
    supply = supply_level(record)
    ready = need(record.crossings("ready", supply / 2, falling=False), 1, "ready")[0]
    falls = bottom_falls(record, supply, after=max(ready, timeline["t_record"]))
    return held(record, need(falls, RECORD, "samples")[:RECORD])


def figures(record, timeline):
    samples = record_samples(record, timeline)
    return {
        "sfdr_db": sfdr_db(samples, TONE_BIN),
        "sfdr_spur_bin": spur_bin(samples, TONE_BIN),
        "held_swing_v": float(np.ptp(samples)),
    }


if __name__ == "__main__":
    sys.exit(post.run("sfdr", figures, ["period", "t_record"], folder=(sys.argv[1:] or [None])[0]))
