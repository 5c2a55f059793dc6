"""Held samples of the channel: one at each fall of the bottom phase."""

import numpy as np

from bluewell.record import RecordError

HOLD_DELAY = 0.4e-9  # held value read this long after the bottom fall, once the switch is open
DRIVE_END_LEAD = 30e-12  # half the stand-in's 60 ps edge, where its switches begin to open


def bottom_falls(record, supply, after=None, before=None):
    return record.crossings("bottom", supply / 2, falling=True, after=after, before=before)


def difference(record, instants):
    """Differential charge across the arrays: (sample_p - common_p) - (sample_n - common_n)."""
    return (
        record.at("sample_p", instants)
        - record.at("common_p", instants)
        - record.at("sample_n", instants)
        + record.at("common_n", instants)
    )


def held(record, instants):
    return difference(record, np.asarray(instants, dtype=float) + HOLD_DELAY)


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


def phase_timing(record, supply, falls):
    """Mean delay from the clock's falling edge to each bottom fall, and mean length of the track phases that end there."""
    half = supply / 2
    clock_falls = record.crossings("clk", half, falling=True)
    track_rises = record.crossings("track", half, falling=False)
    track_falls = record.crossings("track", half, falling=True)
    delays, lengths = [], []
    for fall in np.atleast_1d(falls):
        clock, rise, end = clock_falls[clock_falls <= fall], track_rises[track_rises < fall], track_falls[track_falls > fall]
        if not (clock.size and rise.size and end.size):
            raise RecordError(f"no clock edge or track phase around the bottom fall at {fall:.4g} s")
        delays.append(fall - clock[-1])
        lengths.append(end[0] - rise[-1])
    if not delays:
        raise RecordError("no bottom fall to time")
    return float(np.mean(delays)), float(np.mean(lengths))


def stand_in_drives(record, supply, falls):
    """Start and end of the stand-in SAR's drive after each bottom fall, and the bottom rise that follows it."""
    half = supply / 2
    drive_starts = record.crossings("sar", half, falling=False)
    drive_ends = record.crossings("sar", half, falling=True)
    bottom_rises = record.crossings("bottom", half, falling=False)
    drives = []
    for fall in np.atleast_1d(falls):
        start = drive_starts[drive_starts > fall]
        if not start.size:
            raise RecordError(f"no stand-in drive after the bottom fall at {fall:.4g} s")
        end = drive_ends[drive_ends > start[0]]
        rise = bottom_rises[bottom_rises > end[0]] if end.size else end
        if not rise.size:
            raise RecordError(f"no end of the stand-in drive or bottom rise after {start[0]:.4g} s")
        drives.append((start[0], end[0], rise[0]))
    if not drives:
        raise RecordError("no bottom fall to time")
    return np.array(drives)


def stand_in_margins(record, supply, falls):
    """Least time from each held read to the stand-in SAR's drive, and from the drive's end to the next bottom rise.

    The stand-in drives the plates while `sar` is high; a sample read after it starts, or a drive that
    still runs when the bottom phase rises, would put the SAR's levels into the record.
    """
    drives = stand_in_drives(record, supply, falls)
    reads = np.atleast_1d(np.asarray(falls, dtype=float)) + HOLD_DELAY
    return float(np.min(drives[:, 0] - reads)), float(np.min(drives[:, 2] - drives[:, 1]))


def conversion_change(record, supply, falls):
    """Largest change of the held difference from its read after the bottom fall to the end of the conversion.

    The second read lies midway between the end of the stand-in's drive and the next bottom rise,
    once the SAR's switches are open and before the bottom switches close.
    """
    drives = stand_in_drives(record, supply, falls)
    ends = (drives[:, 1] + drives[:, 2]) / 2
    return float(np.max(np.abs(difference(record, ends) - held(record, falls))))


def drive_end_gap(record, supply, falls):
    """Largest distance of either plate from its reference as the converting stand-in's drive ends."""
    ends = stand_in_drives(record, supply, falls)[:, 1] - DRIVE_END_LEAD
    return float(max(np.max(np.abs(record.at(f"sample_{side}", ends) - record.at(f"reference_{side}", ends))) for side in "pn"))
