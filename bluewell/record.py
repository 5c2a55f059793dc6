"""Waveform records written by ngspice's wrdata with wr_vecnames and wr_singlescale set."""

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, empty or not what a bench writes."""


class Record:
    def __init__(self, names, columns, source="record"):
        self.source = source
        self.names = [name.lower() for name in names]
        self.columns = columns

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise RecordError(f"{path}: no such record")
        lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
        if len(lines) < 3:
            raise RecordError(f"{path}: fewer than two data lines")
        names, rows = lines[0], lines[1:]
        for number, row in enumerate(rows, start=2):
            if len(row) != len(names):
                raise RecordError(f"{path}:{number}: {len(row)} fields where the header names {len(names)}")
        try:
            data = np.array(rows, dtype=float)
        except ValueError as error:
            raise RecordError(f"{path}: a field is not a number ({error})") from None
        if not np.all(np.isfinite(data)):
            raise RecordError(f"{path}: a value is not finite")
        if np.any(np.diff(data[:, 0]) < 0):
            raise RecordError(f"{path}: time runs backwards")
        return cls(names, {name.lower(): data[:, index] for index, name in enumerate(names)}, str(path))

    @property
    def time(self):
        return self.columns[self.names[0]]

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise RecordError(f"{self.source}: no vector {name}; it has {' '.join(self.names)}") from None

    def at(self, name, instants):
        instants = np.atleast_1d(np.asarray(instants, dtype=float))
        if instants.size and (instants.min() < self.time[0] or instants.max() > self.time[-1]):
            raise RecordError(f"{self.source}: an instant lies outside the record")
        return np.interp(instants, self.time, self[name])

    def crossings(self, name, level, falling=True, after=None, before=None):
        """Times at which a vector crosses a level, by linear interpolation."""
        value = self[name] - level
        above = value > 0
        edges = np.flatnonzero(above[:-1] & ~above[1:]) if falling else np.flatnonzero(~above[:-1] & above[1:])
        first, second = value[edges], value[edges + 1]
        times = self.time[edges] + (self.time[edges + 1] - self.time[edges]) * first / (first - second)
        if after is not None:
            times = times[times > after]
        if before is not None:
            times = times[times < before]
        return times
