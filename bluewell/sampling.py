"""Held samples of the channel: one at each fall of the bottom phase."""

import numpy as np

from bluewell.record import RecordError

HOLD_DELAY = 0.4e-9  # held value read this long after the bottom fall, once the switch is open


def bottom_falls(record, supply, after=None, before=None):
    return record.crossings("bottom", supply / 2, falling=True, after=after, before=before)


def held(record, instants):
    """Differential charge held across the arrays: (sample_p - common_p) - (sample_n - common_n)."""
    instants = np.asarray(instants, dtype=float) + HOLD_DELAY
    return (
        record.at("sample_p", instants)
        - record.at("common_p", instants)
        - record.at("sample_n", instants)
        + record.at("common_n", instants)
    )


def source(record, instants):
    return record.at("source_p", instants) - record.at("source_n", instants)


def supply_level(record):
    level = float(np.median(record["vdd"][-100:])) if "vdd" in record.names else None
    if level is None or level <= 0:
        raise RecordError(f"{record.source}: no supply level")
    return level


def need(times, count, what):
    if len(times) < count:
        raise RecordError(f"{what}: {len(times)} found where {count} are needed")
    return times
