"""Behavioural model of one channel: held samples from the tracking equation of the switch pair."""

import json
import math
from dataclasses import asdict, dataclass, fields
from functools import cached_property
from pathlib import Path

import numpy as np

from bluewell.spectrum import power_spectrum, sfdr_db, sndr_db, spur_bin

COMMON_MODE = 0.6
AMPLITUDE = 0.2  # per side, so 0.8 V peak to peak differential
STEP = 5e-12  # RK4 step over the track phase; 2 ps moves SFDR by less than 1e-5 dB
REFERENCES = (0.4, 0.8)  # V, the stress stand-in's plate levels, classes 0 and 1
SAR_STEPS = (0.1, 0.05, 0.025)  # V per side, the converting stand-in's successive approximation
LOADS = ("stress", "converting")


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


@dataclass
class Parameters:
    corner: str
    period: float  # s
    track_time: float  # s, track phase rise to bottom fall
    source_resistance: float  # ohm, each side
    levels: list  # V, input levels of the resistance table
    drives: list  # V, gate drives (gate - input) of the resistance table
    resistance: list  # ohm, switch pair, [level][drive]
    plate_levels: list  # V
    plate_capacitance: list  # F, at each plate level, switches open
    drive_time: list  # s from the track phase's rise
    drive_shape: list  # gate drive over the track phase, as a share of its final value
    drive_mid: list  # V, final gate drive at 0.6 V input, after a 0.4 V and after a 0.8 V reference
    drive_slope: list  # V/V, its change with the input level, same order
    plate_start_mid: list  # V, plate level as the track phase starts, after a 0.6 V sample, same order
    plate_start_slope: list  # V/V
    held_error: list  # V, polynomial in the differential input, lowest power first
    noise_rms: float  # V, differential held noise (kT/C estimate from .noise)
    jitter_rms: float  # s, sampling clock jitter (estimate from .noise)
    channel_gain: list  # four channels
    channel_offset: list  # V, four channels

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no parameter file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path}: not a table of parameters")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in data]
        unknown = [name for name in data if name not in names]
        if missing or unknown:
            raise ParameterError(f"{path}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
        parameters = cls(**data)
        parameters.check(str(path))
        return parameters

    def write(self, path):
        self.check(str(path))
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    def check(self, source="parameters"):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ParameterError(f"{source}: corner is not a name")
                continue
            try:
                array = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise ParameterError(f"{source}: {field.name} is not numeric") from None
            if not np.all(np.isfinite(array)):
                raise ParameterError(f"{source}: {field.name} is not finite")
        table = np.asarray(self.resistance, dtype=float)
        if table.shape != (len(self.levels), len(self.drives)) or np.any(table <= 0):
            raise ParameterError(f"{source}: resistance is not a positive table of levels by drives")
        for name, size in (("drive_mid", 2), ("drive_slope", 2), ("plate_start_mid", 2), ("plate_start_slope", 2),
                           ("channel_gain", 4), ("channel_offset", 4)):
            if len(getattr(self, name)) != size:
                raise ParameterError(f"{source}: {name} needs {size} values")
        if len(self.plate_levels) != len(self.plate_capacitance) or min(self.plate_capacitance) <= 0:
            raise ParameterError(f"{source}: plate capacitance is not one positive value a level")
        if len(self.drive_time) != len(self.drive_shape) or np.any(np.diff(self.drive_time) <= 0):
            raise ParameterError(f"{source}: drive shape is not a rising time series")
        for name in ("period", "track_time", "source_resistance"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{source}: {name} must be positive")
        if self.track_time >= self.period or self.noise_rms < 0 or self.jitter_rms < 0:
            raise ParameterError(f"{source}: track time, noise or jitter out of range")

    @cached_property
    def arrays(self):
        """The tables as arrays, made once; the parameters must not change after the first use."""
        arrays = {field.name: np.asarray(getattr(self, field.name), dtype=float) for field in fields(self) if field.name != "corner"}
        arrays["conductance"] = 1 / arrays["resistance"]
        return arrays


# PHYSICS

def switch_resistance(parameters, level, drive):
    """R(v, Vgs) of the NMOS and PMOS in parallel, interpolated in the pair's DC table."""
    levels, drives, g = (parameters.arrays[name] for name in ("levels", "drives", "conductance"))
    x = np.clip((level - levels[0]) / (levels[1] - levels[0]), 0, len(levels) - 1.000001)
    y = np.clip((drive - drives[0]) / (drives[1] - drives[0]), 0, len(drives) - 1.000001)
    i, j = x.astype(int), y.astype(int)
    u, w = x - i, y - j

    # interpolate the conductance, which is smooth where the NMOS turns on
    return 1 / ((1 - u) * (1 - w) * g[i, j] + u * (1 - w) * g[i + 1, j] + (1 - u) * w * g[i, j + 1] + u * w * g[i + 1, j + 1])


def plate_capacitance(parameters, level):
    return np.interp(level, parameters.arrays["plate_levels"], parameters.arrays["plate_capacitance"])


def between(pair, weight):
    return (1 - weight) * pair[0] + weight * pair[1]


def reference_weight(level):
    """Where a plate level lies between the stress stand-in's two references: 0 at 0.4 V, 1 at 0.8 V."""
    return (np.asarray(level, dtype=float) - REFERENCES[0]) / (REFERENCES[1] - REFERENCES[0])


def gate_drive(parameters, elapsed, level, weight):
    """Bootstrapped Vgs: its rise over the track phase times a final value that depends on the input
    and on the level the SAR left on the plate, as a weight between the two reference classes.

    The two classes' final drives are measured with the plate starting at two levels for the same
    input, so a level in between takes the drive in between, linearly in the plate's starting level."""
    shape = np.interp(elapsed, parameters.arrays["drive_time"], parameters.arrays["drive_shape"])
    mid, slope = between(parameters.arrays["drive_mid"], weight), between(parameters.arrays["drive_slope"], weight)
    return shape * (mid + slope * (level - COMMON_MODE))


def plate_start(parameters, level, weight):
    mid, slope = between(parameters.arrays["plate_start_mid"], weight), between(parameters.arrays["plate_start_slope"], weight)
    return mid + slope * (level - COMMON_MODE)


def track(parameters, source, sample_times, weight):
    """Plate voltage at each sampling instant.

    Over the track phase before each instant, C(v) dv/dt = (vs(t) - v) / (Rs + R(v, Vgs(t))),
    from the plate level that the SAR left behind after the previous sample, which `weight` places
    between the two reference classes. `source(t)` gives the source voltage of one side.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    steps = int(math.ceil(parameters.track_time / STEP))
    step = parameters.track_time / steps
    start = sample_times - parameters.track_time
    plate = plate_start(parameters, source(sample_times - parameters.period), weight)

    def slope(elapsed, plate):
        drive = gate_drive(parameters, elapsed, plate, weight)
        current = (source(start + elapsed) - plate) / (parameters.source_resistance + switch_resistance(parameters, plate, drive))
        return current / plate_capacitance(parameters, plate)

    for n in range(steps):
        elapsed = n * step
        k1 = slope(elapsed, plate)
        k2 = slope(elapsed + step / 2, plate + step / 2 * k1)
        k3 = slope(elapsed + step / 2, plate + step / 2 * k2)
        k4 = slope(elapsed + step, plate + step * k3)
        plate = plate + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return plate


def held_error(parameters, differential):
    """Static error of the held difference (charge injection, bottom-plate sharing), from a DC step."""
    return np.polynomial.polynomial.polyval(differential, parameters.held_error)


def converted(differential):
    """Level of the P plate above 0.6 V (the N plate's below it) that the converting SAR leaves
    after converting a held difference: three steps, each towards the held level."""
    half = np.asarray(differential, dtype=float) / 2
    level = np.zeros_like(half)
    for step in SAR_STEPS:
        level = level + step * np.sign(half - level)
    return level


def sampling_jitter(parameters, count, generator):
    return parameters.jitter_rms * generator.standard_normal(count)


def ktc_noise(parameters, count, generator):
    return parameters.noise_rms * generator.standard_normal(count)


# RECORDS

def alias_bin(frequency_bin, count):
    folded = frequency_bin % count
    return folded if folded <= count // 2 else count - folded


def coherent_frequency(cycles, count, period):
    return cycles / (count * period)


def held_samples(parameters, frequency, count, amplitude=AMPLITUDE, gain=1.0, offset=0.0, noise=False,
                 generator=None, first=0, stride=1, phase=0.0, load="stress"):
    """Differential held samples of one channel, sampling every `stride` periods of the aggregate
    clock from sample `first`.

    On the stress load the SAR leaves both plates at 0.4 V and 0.8 V in turn. On the converting
    load it leaves each plate at the level it converted from the sample before.
    """
    if load not in LOADS:
        raise ValueError(f"no SAR load {load!r}; the loads are {', '.join(LOADS)}")
    instants = (first + stride * np.arange(count)) * parameters.period / stride
    if noise:
        instants = instants + sampling_jitter(parameters, count, generator)

    def side(sign):
        return lambda t: COMMON_MODE + sign * amplitude * np.sin(2 * np.pi * frequency * t + phase)

    def held_with(weight_p, weight_n):
        differential = track(parameters, side(+1), instants, weight_p) - track(parameters, side(-1), instants, weight_n)
        return differential + held_error(parameters, differential)

    if load == "stress":
        alternation = np.arange(count) % 2
        held = held_with(alternation, alternation)
    else:
        # The first pass converts the source's difference at the sample before, and each later pass
        # the held samples of the pass before. A sample depends only on the one before it, so every
        # pass fixes at least one more sample, and the codes usually stop changing after two.
        previous = side(+1)(instants - parameters.period) - side(-1)(instants - parameters.period)
        levels = converted(previous)
        for _ in range(count + 1):
            held = held_with(reference_weight(COMMON_MODE + levels), reference_weight(COMMON_MODE - levels))
            update = converted(np.concatenate([previous[:1], held[:-1]]))
            if np.array_equal(update, levels):
                break
            levels = update
    held = gain * held + offset
    if noise:
        held = held + ktc_noise(parameters, count, generator)
    return held


def interleaved_samples(parameters, frequency, count, noise=True, generator=None):
    """Four channels in turn on one input, each with its own gain and offset and no skew.

    Each channel samples every fourth instant of the aggregate clock (four times the channel rate)."""
    per_channel = count // 4
    record = np.empty(4 * per_channel)
    for channel in range(4):
        record[channel::4] = held_samples(parameters, frequency, per_channel, gain=parameters.channel_gain[channel],
                                          offset=parameters.channel_offset[channel], noise=noise, generator=generator,
                                          first=channel, stride=4)
    return record


# FIGURES

SFDR_CYCLES, SFDR_COUNT = 57, 128
SNDR_CYCLES, SNDR_COUNT = 3649, 8192
INTERLEAVED_CYCLES, INTERLEAVED_COUNT = 911, 8192
SEED = 20261223


def sfdr_figures(parameters, load="stress"):
    """The single tone of the sfdr bench, without noise or jitter, as the transistors are simulated."""
    tone = coherent_frequency(SFDR_CYCLES, SFDR_COUNT, parameters.period)
    samples = held_samples(parameters, tone, SFDR_COUNT, load=load)
    power = power_spectrum(samples)
    return {
        "sfdr_db": sfdr_db(samples, SFDR_CYCLES),
        "spur_bin": spur_bin(samples, SFDR_CYCLES),
        "image_dbc": 10 * math.log10(max(power[SFDR_COUNT // 2 - SFDR_CYCLES], 1e-30) / power[SFDR_CYCLES]),
        "hd3_dbc": 10 * math.log10(max(power[alias_bin(3 * SFDR_CYCLES, SFDR_COUNT)], 1e-30) / power[SFDR_CYCLES]),
    }


def figures(parameters):
    generator = np.random.default_rng(SEED)
    long_tone = coherent_frequency(SNDR_CYCLES, SNDR_COUNT, parameters.period)
    long_record = held_samples(parameters, long_tone, SNDR_COUNT, noise=True, generator=generator)

    aggregate = coherent_frequency(INTERLEAVED_CYCLES, INTERLEAVED_COUNT, parameters.period / 4)
    interleaved = interleaved_samples(parameters, aggregate, INTERLEAVED_COUNT, generator=generator)
    return {
        **sfdr_figures(parameters),
        "sndr_single_db": sndr_db(long_record, SNDR_CYCLES),
        "sndr_interleaved_db": sndr_db(interleaved, INTERLEAVED_CYCLES),
    }
