"""Tracking bandwidth of each side at each end of the input range."""

import sys

from bluewell import post
from bluewell.bandwidth import lowest, one_pole_bandwidth
from bluewell.sampling import HOLD_DELAY, bottom_falls, need, supply_level
from bluewell.spectrum import tone_amplitude

RECORD = 32
LOW_BIN = 1  # 7.8125 MHz
HIGH_BIN = 13  # 601.5625 MHz, folded


def side(record, name, instants):
    instants = instants + HOLD_DELAY
    return record.at(f"sample_{name}", instants) - record.at(f"common_{name}", instants)


def figures(record, timeline):
    supply = supply_level(record)
    frequency = 1 / (RECORD * timeline["period"])
    ready = need(record.crossings("ready", supply / 2, falling=False), 1, "ready")[0]
    bandwidths = {}
    for start, ends in ((timeline["t_first"], {"p": "low", "n": "high"}), (timeline["t_second"], {"p": "high", "n": "low"})):
        falls = need(bottom_falls(record, supply, after=max(ready, start)), RECORD, "samples")[:RECORD]
        for name, end in ends.items():
            samples = side(record, name, falls)
            low, high = tone_amplitude(samples, LOW_BIN), tone_amplitude(samples, HIGH_BIN)
            bandwidths[f"{name}_{end}"] = one_pole_bandwidth(high, low, 77 * frequency, frequency)
    _, value = lowest(bandwidths)
    result = {f"bandwidth_{key}_mhz": bandwidth / 1e6 for key, bandwidth in bandwidths.items()}
    result["bandwidth_mhz"] = value / 1e6
    return result


if __name__ == "__main__":
    sys.exit(post.run("bandwidth", figures, ["period", "t_first", "t_second"], junctions=False, folder=(sys.argv[1:] or [None])[0]))
