"""SFDR of the sfdr bench's 128 held samples."""

import sys

import numpy as np

from bluewell import post
from bluewell.sampling import bottom_falls, held, need, phase_timing, stand_in_margins, supply_level
from bluewell.spectrum import sfdr_db, spur_bin

RECORD = 128
TONE_BIN = 57


def record_falls(record, timeline):
    """The 128 bottom falls of the record, from the first after ready and t_record."""
    supply = supply_level(record)
    ready = need(record.crossings("ready", supply / 2, falling=False), 1, "ready")[0]
    falls = bottom_falls(record, supply, after=max(ready, timeline["t_record"]))
    return need(falls, RECORD, "samples")[:RECORD]


def record_samples(record, timeline):
    return held(record, record_falls(record, timeline))


def figures(record, timeline):
    falls = record_falls(record, timeline)
    samples = held(record, falls)
    clock_to_bottom, track = phase_timing(record, supply_level(record), falls)
    before_drive, after_drive = stand_in_margins(record, supply_level(record), falls)
    return {
        "sfdr_db": sfdr_db(samples, TONE_BIN),
        "sfdr_spur_bin": spur_bin(samples, TONE_BIN),
        "held_swing_v": float(np.ptp(samples)),
        "clock_to_bottom_ps": 1e12 * clock_to_bottom,
        "track_ns": 1e9 * track,
        "read_to_drive_ps": 1e12 * before_drive,
        "drive_to_bottom_rise_ps": 1e12 * after_drive,
    }


if __name__ == "__main__":
    sys.exit(post.run("sfdr", figures, ["period", "t_record"], folder=(sys.argv[1:] or [None])[0]))
