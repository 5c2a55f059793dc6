"""Model bench: block simulations at the corner, the model's parameters from them, and the model's figures."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bluewell import model
from bluewell.decks import ROOT, laid_in
from bluewell.record import Record, RecordError
from bluewell.sampling import HOLD_DELAY, held
from bluewell.timeline import read_timeline

DECKS = ROOT / "benches/model"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
TIMEOUT = 3600
SOURCE_RESISTANCE = 50.0


class BenchError(RuntimeError):
    """A block simulation that failed or wrote what the bench cannot read."""


# SIMULATION

def spiceinit():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {models / name}.osdi" for name in OSDI]) + "\n"


def deck(path, header, netlist, parameters=None, options=None):
    title, body = laid_in(Path(path).read_text(), Path(path).parent).split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"] + ([f".option {options}"] if options else [])
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()))
    return "\n".join(lines + [body])


def simulate(folder, name, text):
    """Runs one deck in its own folder and returns the folder and the log."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}; {errors[:3]}")
    return folder, log


def logged(log, pattern, what):
    found = re.findall(pattern, log, re.MULTILINE)
    if not found:
        raise BenchError(f"no {what} in the log")
    try:
        return [tuple(float(value) for value in (item if isinstance(item, tuple) else (item,))) for item in found]
    except ValueError:
        raise BenchError(f"{what}: a value is not a number") from None


# TRACK PHASE OF THE AWAKE CHANNEL

def track_phases(record, start):
    """(track rise, bottom fall, reference class) of every sample after `start`."""
    supply = float(np.median(record["vdd"]))
    half = supply / 2
    rises = record.crossings("track", half, falling=False)
    falls = record.crossings("bottom", half, falling=True)
    drives = record.crossings("sar", half, falling=False)
    phases = []
    for fall in falls[falls > start]:
        rise, drive = rises[rises < fall], drives[drives < fall]
        if not rise.size or not drive.size or drive[-1] > rise[-1]:
            raise BenchError(f"no track phase or SAR drive before the bottom fall at {fall:.4g} s")
        reference = float(record.at("reference", drive[-1] + 0.2e-9)[0])
        phases.append((rise[-1], fall, 0 if reference < 0.6 else 1))
    if len(phases) < 17:
        raise BenchError(f"{len(phases)} track phases where the staircase has 17")
    return phases


def line_fit(levels, values):
    slope, mid = np.polyfit(np.asarray(levels) - model.COMMON_MODE, values, 1)
    return float(mid), float(slope)


def track_parameters(record, timeline):
    """The last three samples of the warm-up and every sample of the staircase."""
    period = timeline["period"]
    phases = track_phases(record, timeline["t_steps"] - 2 * period)
    track_time = float(np.mean([fall - rise for rise, fall, _ in phases]))
    grid = np.linspace(0, track_time, 240)
    drive_mid, drive_slope, start_mid, start_slope = [], [], [], []
    for previous in (0, 1):
        levels, drives, starts, start_levels = [], [], [], []
        for rise, fall, reference in phases:
            if reference != previous:
                continue
            for side in ("p", "n"):
                level = record.at(f"in_{side}", fall - 30e-12)[0]
                levels.append(level)
                drives.append(record.at(f"gate_{side}", fall - 30e-12)[0] - level)
                starts.append(record.at(f"sample_{side}", rise - 20e-12)[0])
                start_levels.append(record.at(f"source_{side}", fall - period)[0])
        if len(levels) < 8:
            raise BenchError(f"{len(levels)} samples after reference class {previous}")
        mid, slope = line_fit(levels, drives)
        drive_mid.append(mid)
        drive_slope.append(slope)
        mid, slope = line_fit(start_levels, starts)
        start_mid.append(mid)
        start_slope.append(slope)

    # mean rise of the drive, as a share of each phase's final value
    shapes = []
    for rise, fall, _ in phases:
        for side in ("p", "n"):
            drive = record.at(f"gate_{side}", rise + grid) - record.at(f"in_{side}", rise + grid)
            shapes.append(drive / drive[-1])
    shape = np.clip(np.mean(shapes, axis=0), 0, None)

    end = record.time[-1]
    window = record.time > end - 8e-9
    return {
        "track_time": track_time,
        "drive_time": grid.tolist(),
        "drive_shape": shape.tolist(),
        "drive_mid": drive_mid,
        "drive_slope": drive_slope,
        "plate_start_mid": start_mid,
        "plate_start_slope": start_slope,
    }, {
        "well_level": float(np.median(record["well"][window])),
        "vcm_level": float(np.median(record["vcm"][window])),
    }, phases


def held_points(record, phases, period):
    """Differential source at each DC sample and at the one before, the held difference and the reference class."""
    falls = np.array([fall for _, fall, _ in phases])
    source = record.at("source_p", falls) - record.at("source_n", falls)
    before = record.at("source_p", falls - period) - record.at("source_n", falls - period)
    return source, before, held(record, falls), np.array([previous for _, _, previous in phases])


# SWITCH PAIR

def conductance_table(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: not a table of level, drive and resistance")
    levels, drives = np.unique(np.round(data[:, 1], 9)), np.unique(np.round(data[:, 2], 9))
    if levels.size * drives.size != data.shape[0] or levels.size < 4 or drives.size < 4:
        raise BenchError(f"{path}: {data.shape[0]} rows do not fill {levels.size} levels by {drives.size} drives")
    # the inner sweep is the level
    table = data[:, 3].reshape(drives.size, levels.size).T
    if np.any(table <= 0):
        raise BenchError(f"{path}: a resistance is not positive")
    return levels.tolist(), drives.tolist(), table.tolist()


# CLOCK PATH

def clock_jitter(folder, log):
    """Each node's noise over its slew where it switches on the way to the bottom fall, in quadrature."""
    noise = dict(re.findall(r"^node_noise (\S+) (\S+)$", log, re.MULTILINE))
    record = Record.read(folder / "clock_path.txt")
    names = ["clock", "clock_gated", "delayed_0", "delayed_1", "delayed", "late", "early", "pre_0", "pre_1", "pre_2", "pre", "bottom_phase"]
    nodes = ["clk", "clk_gated", "xclock.clk_delayed_0", "xclock.clk_delayed_1", "xclock.clk_delayed", "xclock.clk_late",
             "xclock.bottom_early", "xclock.bottom_pre_0", "xclock.bottom_pre_1", "xclock.bottom_pre_2", "xclock.bottom_pre", "bottom"]
    if sorted(noise) != sorted(nodes):
        raise BenchError(f"clock path noise for {sorted(noise)}, not for every node")
    supply = float(record["clock"][0])
    fall = record.crossings("bottom_phase", supply / 2, falling=True)
    if not fall.size:
        raise BenchError("the bottom phase does not fall in the clock path run")
    total = 0.0
    for name, node in zip(names, nodes):
        crossings = np.sort(np.concatenate([record.crossings(name, supply / 2, falling=True, before=fall[0] + 1e-12),
                                            record.crossings(name, supply / 2, falling=False, before=fall[0] + 1e-12)]))
        if not crossings.size:
            raise BenchError(f"{node} does not switch before the bottom fall")
        slew = abs(np.interp(crossings[-1], record.time, np.gradient(record[name], record.time)))
        total += (float(noise[node]) / slew) ** 2
    return float(np.sqrt(total))


# FOUR CHANNELS

def channel_spread(record, timeline):
    """Gain and offset of each channel against the four's mean, from the two DC steps."""
    step = timeline["t_step"]
    supply = float(np.median(record["vdd"]))
    gains, offsets = [], []
    for channel in range(4):
        falls = record.crossings(f"bottom{channel}", supply / 2, falling=True)
        # the last two samples at each level
        before, after = falls[falls < step][-2:], falls[falls > step + 1e-9][-2:]
        if falls[falls < step].size < 4 or after.size < 2:
            raise BenchError(f"channel {channel}: {before.size} and {after.size} samples at the two levels")

        def held_at(instants):
            instants = instants + HOLD_DELAY
            return (record.at(f"sample_p{channel}", instants) - record.at(f"common_p{channel}", instants)
                    - record.at(f"sample_n{channel}", instants) + record.at(f"common_n{channel}", instants)).mean()

        def source_at(instants):
            return (record.at("source_p", instants) - record.at("source_n", instants)).mean()

        high, low = held_at(before), held_at(after)
        gain = (high - low) / (source_at(before) - source_at(after))
        gains.append(gain)
        offsets.append(high - gain * source_at(before))
    gains, offsets = np.array(gains), np.array(offsets)
    return (gains / gains.mean()).tolist(), (offsets - offsets.mean()).tolist()


# PARAMETERS

def fit_held_error(parameters, source, before, held_value, previous):
    """Held error at DC less the tracking model's own, as a cubic in the differential input.

    The tracking model starts each sample from the plate left after the one before, so the first
    sample of each DC level carries the settling that the transistors show."""
    start = -parameters.track_time
    instants = np.zeros(len(source))

    def side(sign):
        return lambda t: model.COMMON_MODE + sign * np.where(t < start, np.asarray(before), np.asarray(source)) / 2

    modelled = model.track(parameters, side(+1), instants, previous) - model.track(parameters, side(-1), instants, previous)
    return np.polynomial.polynomial.polyfit(source, held_value - modelled, 3).tolist()


def characterise(folder, header, netlist, corner, mismatch, jobs=2):
    """Runs the block simulations, `jobs` of them at once where there are that many, and returns the model's parameters."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(jobs, 1)) as pool:
        track_run = pool.submit(simulate, folder, "track", deck(DECKS / "track.sp", header, netlist))
        channels_run = pool.submit(simulate, folder, "channels", deck(DECKS / "channels.sp", header, netlist)) if mismatch else None
        if jobs < 2:
            for run in (track_run, channels_run):
                if run:
                    run.result()
        # The noise deck's operating point fails at 27 C without a shunt. 1 Tohm on every node
        # left its figure at 100 C unchanged (100.726 uV at tt).
        noise_folder, noise_log = simulate(folder, "noise", deck(ROOT / "benches/noise.sp", header, netlist, options="rshunt=1e12"))
        clock_folder, clock_log = simulate(folder, "clock_noise", deck(DECKS / "clock_noise.sp", header, netlist))
        track_folder, _ = track_run.result()
        record = Record.read(track_folder / "track.txt")
        timeline = read_timeline(track_folder / "timeline.txt", ["period", "t_steps"])
        shape, levels, phases = track_parameters(record, timeline)
        switch_folder, switch_log = simulate(folder, "switch", deck(DECKS / "switch.sp", header, netlist, levels))
        spread = channels_run.result() if channels_run else None

    table_levels, drives, resistance = conductance_table(switch_folder / "conductance.txt")
    plate = logged(switch_log, r"^plate_capacitance (\S+) (\S+)$", "plate capacitance")
    noise_uv = logged(noise_log, r"^noise_uv = (\S+)$", "held noise")[0][0]
    if spread:
        channels_folder, _ = spread
        gains, offsets = channel_spread(Record.read(channels_folder / "channels.txt"),
                                        read_timeline(channels_folder / "timeline.txt", ["period", "t_step"]))
    else:
        gains, offsets = [1.0] * 4, [0.0] * 4

    parameters = model.Parameters(
        corner=corner, period=timeline["period"], source_resistance=SOURCE_RESISTANCE,
        levels=table_levels, drives=drives, resistance=resistance,
        plate_levels=[level for level, _ in plate], plate_capacitance=[value for _, value in plate],
        held_error=[0.0], noise_rms=noise_uv * 1e-6, jitter_rms=clock_jitter(clock_folder, clock_log),
        channel_gain=gains, channel_offset=offsets, **shape)
    parameters.check()
    parameters.held_error = fit_held_error(parameters, *held_points(record, phases, timeline["period"]))
    return parameters


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_CORNER", "tt")
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None


def main():
    try:
        folder, header, netlist, corner = environment()
        mismatch = "_mismatch" in Path(header).read_text()
        parameters = characterise(folder, header, netlist, corner, mismatch)
        parameters.write(folder / "model_parameters.json")
        results = model.figures(model.Parameters.read(folder / "model_parameters.json"))
    except (BenchError, RecordError, model.ParameterError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    drive_mid = parameters.drive_mid
    print(f"gate_alternation_mv = {1e3 * (drive_mid[0] - drive_mid[1]) / 2:.6g}")
    print(f"noise_uv = {1e6 * parameters.noise_rms:.6g}")
    print(f"jitter_fs = {1e15 * parameters.jitter_rms:.6g}")
    print(f"gain_spread_pct = {100 * np.std(parameters.channel_gain):.6g}")
    print(f"offset_spread_mv = {1e3 * np.std(parameters.channel_offset):.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
