"""SFDR of the sfdr bench's 128 held samples."""

import sys

import numpy as np

from bluewell import post
from bluewell.sampling import (bottom_falls, conversion_change, drive_end_gap, held, need, phase_timing, stand_in_margins,
                               supply_level)
from bluewell.spectrum import power_spectrum, sfdr_db, spur_bin

RECORD = 128
TONE_BIN = 57
IMAGE_BIN = RECORD // 2 - TONE_BIN  # the input mirrored about half the clock rate
HD3_BIN = min(3 * TONE_BIN % RECORD, RECORD - 3 * TONE_BIN % RECORD)


def record_falls(record, timeline):
    """The 128 bottom falls of the record, from the first after ready and t_record."""
    supply = supply_level(record)
    ready = need(record.crossings("ready", supply / 2, falling=False), 1, "ready")[0]
    falls = bottom_falls(record, supply, after=max(ready, timeline["t_record"]))
    return need(falls, RECORD, "samples")[:RECORD]


def record_samples(record, timeline):
    return held(record, record_falls(record, timeline))


def relative_dbc(samples, spur):
    power = power_spectrum(samples)
    return float(10 * np.log10(power[spur] / power[TONE_BIN])) if power[spur] > 0 else float("-inf")


def figures(record, timeline):
    supply = supply_level(record)
    falls = record_falls(record, timeline)
    samples = held(record, falls)
    clock_to_bottom, track = phase_timing(record, supply, falls)
    before_drive, after_drive = stand_in_margins(record, supply, falls)
    result = {
        "sfdr_db": sfdr_db(samples, TONE_BIN),
        "sfdr_spur_bin": spur_bin(samples, TONE_BIN),
        "image_dbc": relative_dbc(samples, IMAGE_BIN),
        "hd3_dbc": relative_dbc(samples, HD3_BIN),
        "held_swing_v": float(np.ptp(samples)),
        "clock_to_bottom_ps": 1e12 * clock_to_bottom,
        "track_ns": 1e9 * track,
        "read_to_drive_ps": 1e12 * before_drive,
        "drive_to_bottom_rise_ps": 1e12 * after_drive,
        "conversion_change_mv": 1e3 * conversion_change(record, supply, falls),
    }
    # the converting stand-in has a reference of its own on each side
    if "reference_p" in record.names:
        result["drive_end_gap_mv"] = 1e3 * drive_end_gap(record, supply, falls)
    return result


if __name__ == "__main__":
    sys.exit(post.run("sfdr", figures, ["period", "t_record"], folder=(sys.argv[1:] or [None])[0]))
