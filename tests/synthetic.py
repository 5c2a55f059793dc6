"""Records with known answers, written the way the benches write them."""

import numpy as np

from bluewell.record import Record

PERIOD = 4e-9
SUPPLY = 1.2


def bottom_wave(time, start):
    """Bottom phase: high in the first half of each period from `start`, low before it."""
    phase = np.mod(time - start, PERIOD)
    wave = np.where(phase < PERIOD / 2, SUPPLY, 0.0)
    return np.where(time < start, SUPPLY, wave)


def one_pole(time, tones, corner):
    """Steady-state response of a single pole at `corner` to (amplitude, frequency) tones."""
    response = np.zeros_like(time)
    for amplitude, frequency in tones:
        ratio = frequency / corner
        response += amplitude / np.sqrt(1 + ratio**2) * np.sin(2 * np.pi * frequency * time - np.arctan(ratio))
    return response


def record(time, columns):
    names = ["time", *columns]
    return Record(names, {"time": time, **{name.lower(): np.asarray(value, dtype=float) for name, value in columns.items()}})


def write(path, rec):
    rows = np.column_stack([rec.columns[name] for name in rec.names])
    lines = [" ".join(rec.names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
