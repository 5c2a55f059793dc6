#!/usr/bin/env python3
"""Datasheet plots from a sign-off run: the sfdr bench's spectrum and the channel's wake-up."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bluewell.record import Record  # noqa: E402
from bluewell.sfdr_figures import RECORD, TONE_BIN, record_samples  # noqa: E402
from bluewell.spectrum import power_spectrum, sfdr_db  # noqa: E402
from bluewell.timeline import read_timeline  # noqa: E402


def spectrum(folder, corner, out):
    record = Record.read(folder / "sfdr.txt")
    timeline = read_timeline(folder / "timeline.txt", ["t_record"])
    samples = record_samples(record, timeline)
    power = power_spectrum(samples)
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[TONE_BIN])
    frequency = np.arange(power.size) * 250 / RECORD

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.stem(frequency[1:], level[1:], basefmt=" ", markerfmt=".")
    axes.set_ylim(-120, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"Held samples, 111.328 MHz full scale, {corner}, schematic: SFDR {sfdr_db(samples, TONE_BIN):.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def wake(folder, corner, out):
    record = Record.read(folder / "channel.txt")
    time = record.time * 1e9
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for name in ("well", "vcm", "ready", "pd"):
        axes.plot(time, record[name], label=name, linewidth=1)
    axes.set_xlim(0, 420)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Supply ramp and wake-up, channel bench, {corner}, schematic", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main(run="build/signoff/bluewell_sampler/spec", corner="tt"):
    run = ROOT / run
    spectrum(run / "sfdr" / corner, corner, ROOT / "doc" / f"sfdr_spectrum_{corner}.png")
    wake(run / "channel" / corner, corner, ROOT / "doc" / f"wake_up_{corner}.png")


if __name__ == "__main__":
    main(*sys.argv[1:])
