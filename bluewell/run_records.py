"""Bench records of a sign-off run, read back for the datasheet."""

import re
from pathlib import Path

import numpy as np

from bluewell import bandwidth_figures
from bluewell.bandwidth import one_pole_bandwidth
from bluewell.record import Record, RecordError
from bluewell.sampling import bottom_falls, need, supply_level
from bluewell.sfdr_figures import RECORD, TONE_BIN, record_samples
from bluewell.spectrum import power_spectrum, sfdr_db, tone_amplitude
from bluewell.timeline import read_timeline

CONFIGURATION = "bluewell_sampler"
EXTRACTED = "* core, extracted by Magic"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
OFFSET_SAMPLES = 30
SFDR_AGREEMENT_DB = 0.01
BANDWIDTH_AGREEMENT = 1e-3  # relative
TRIM_COLUMNS = ["Process", "Run"] + [f"code {code}" for code in range(8)] + ["well at vdd"]


def bench_folder(run, bench, where):
    folder = Path(run) / CONFIGURATION / "spec" / bench / where
    if not folder.is_dir():
        raise RecordError(f"{folder}: no {bench} run at {where}")
    return folder


def printed(folder, log="post.log"):
    """The `name = number` lines that a post script printed."""
    path = Path(folder) / log
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    return found


def figure(folder, name, log="post.log"):
    found = printed(folder, log)
    if name not in found:
        raise RecordError(f"{Path(folder) / log}: no {name}")
    return found[name]


def netlist_source(folder):
    """'extracted core' where the run simulated the core from its layout, else 'schematic'."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise RecordError(f"{path}: no cell netlist, so the source of the figures is unknown")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    if not any(line.lower().startswith(".subckt core ") for line in lines):
        raise RecordError(f"{path}: no core subcircuit")
    return "extracted core" if EXTRACTED in lines else "schematic"


# SPECTRUM

def spectrum(run, corner):
    """Spectrum of the sfdr bench's 128 held samples in dBc, checked against the SFDR that the run printed."""
    folder = bench_folder(run, "sfdr", corner)
    record = Record.read(folder / "sfdr.txt")
    timeline = read_timeline(folder / "timeline.txt", ["period", "t_record"])
    samples = record_samples(record, timeline)
    power = power_spectrum(samples)
    sfdr = sfdr_db(samples, TONE_BIN)
    printed_sfdr = figure(folder, "sfdr_db")
    if abs(sfdr - printed_sfdr) > SFDR_AGREEMENT_DB:
        raise RecordError(f"{folder}: SFDR reads {sfdr:.3f} dB from the record against {printed_sfdr:.3f} dB printed")
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(power / power[TONE_BIN])
    frequency = np.arange(power.size) / (RECORD * timeline["period"])
    return {"frequency": frequency, "level": level, "sfdr": sfdr, "source": netlist_source(folder)}


# TRACKING

def tracking(run, corner):
    """Held amplitudes of both tones for each side at each end, as the bandwidth bench's post reads them."""
    folder = bench_folder(run, "bandwidth", corner)
    record = Record.read(folder / "bandwidth.txt")
    timeline = read_timeline(folder / "timeline.txt", ["period", "t_first", "t_second"])
    supply = supply_level(record)
    low = 1 / (bandwidth_figures.RECORD * timeline["period"])
    high = 77 * low  # 601.5625 MHz, folded to HIGH_BIN
    ready = need(record.crossings("ready", supply / 2, falling=False), 1, "ready")[0]
    found = printed(folder)
    result = {}
    for start, ends in ((timeline["t_first"], {"p": "low", "n": "high"}), (timeline["t_second"], {"p": "high", "n": "low"})):
        falls = need(bottom_falls(record, supply, after=max(ready, start)), bandwidth_figures.RECORD, "samples")
        falls = falls[:bandwidth_figures.RECORD]
        for side, end in ends.items():
            samples = bandwidth_figures.side(record, side, falls)
            amplitude_low = tone_amplitude(samples, bandwidth_figures.LOW_BIN)
            amplitude_high = tone_amplitude(samples, bandwidth_figures.HIGH_BIN)
            bandwidth = one_pole_bandwidth(amplitude_high, amplitude_low, high, low)
            key = f"{side}_{end}"
            name = f"bandwidth_{key}_mhz"
            if name not in found:
                raise RecordError(f"{folder / 'post.log'}: no {name}")
            if abs(bandwidth / 1e6 - found[name]) > BANDWIDTH_AGREEMENT * found[name]:
                raise RecordError(f"{folder}: {key} reads {bandwidth / 1e6:.1f} MHz from the record "
                                  f"against {found[name]:.1f} MHz printed")
            result[key] = {"low": amplitude_low, "high": amplitude_high, "bandwidth": bandwidth}
    return {"sides": result, "low": low, "high": high, "source": netlist_source(folder)}


# OFFSET

def offsets(run, count=OFFSET_SAMPLES):
    """offset_mv of each mismatch sample, in sample order; every sample from 1 to count must be there."""
    spec = Path(run) / CONFIGURATION / "spec" / "offset"
    if not spec.is_dir():
        raise RecordError(f"{spec}: no offset runs")
    numbers = sorted(int(match.group(1)) for path in spec.iterdir()
                     if (match := re.fullmatch(r"tt_sample_(\d+)", path.name)))
    if numbers != list(range(1, count + 1)):
        raise RecordError(f"{spec}: samples {numbers} where 1 to {count} are expected")
    values = [figure(spec / f"tt_sample_{number}", "offset_mv") for number in numbers]
    sources = {netlist_source(spec / f"tt_sample_{number}") for number in numbers}
    if len(sources) != 1:
        raise RecordError(f"{spec}: the samples mix {' and '.join(sorted(sources))}")
    return np.array(values), sources.pop()


# TRIM RECORD

def markdown_table(text, heading, columns):
    """Rows of the first table under a `## heading`, with the header checked against `columns`."""
    lines = text.splitlines()
    try:
        start = lines.index(f"## {heading}")
    except ValueError:
        raise RecordError(f"no section '{heading}'") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif table:
            break
    if len(table) < 3:
        raise RecordError(f"section '{heading}' has no table rows")
    if table[0] != columns:
        raise RecordError(f"section '{heading}' has columns {table[0]} where {columns} are expected")
    rows = table[2:]
    for row in rows:
        if len(row) != len(columns):
            raise RecordError(f"section '{heading}': the row {row} has {len(row)} cells where {len(columns)} are expected")
    return rows


def trim_sfdr(text):
    """(process, run, SFDR of codes 0 to 7 and the well at vdd) from the trim record's SFDR table."""
    runs = []
    for row in markdown_table(text, "SFDR in dB", TRIM_COLUMNS):
        try:
            runs.append((row[0], row[1], [float(cell) for cell in row[2:]]))
        except ValueError:
            raise RecordError(f"section 'SFDR in dB': a cell of {row[1]} is not a number") from None
    return runs


def trim_choice(text):
    """The chosen code of each process from the trim record."""
    columns = ["Process", "Code", "Worst harmonic (dBc)", "Worst harmonic, well at vdd (dBc)", "Worst SFDR (dB)",
               "Worst forward bias (V)"]
    try:
        return {row[0]: int(row[1]) for row in markdown_table(text, "Chosen codes", columns)}
    except ValueError:
        raise RecordError("section 'Chosen codes': a code is not a whole number") from None
