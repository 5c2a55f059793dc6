#!/usr/bin/env python3
import argparse
import importlib.util
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bluewell import model, run_records  # noqa: E402
from bluewell.record import Record, RecordError  # noqa: E402
from bluewell.spectrum import power_spectrum, sfdr_db, sndr_db  # noqa: E402

DOC = ROOT / "doc"
TRIM_LOGS = ROOT / "build" / "trim"
TRIM_RECORD = DOC / "trim_record.md"
SPECTRUM_CORNERS = ("tt", "ss_cold")
BANDWIDTH_CORNERS = ("ss_cold", "ss_hot")
WAKE_CORNER = "tt"
PROCESS_ORDER = ("tt", "ss", "ff", "sf", "fs")
BANDWIDTH_LIMIT_MHZ = 600
OFFSET_LIMIT_MV = 1.5
SIZE = (6.4, 3.4)
DPI = 100
LARGEST_PNG = 120_000


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if path.stat().st_size > LARGEST_PNG:
        raise RecordError(f"{path.relative_to(ROOT)} is {path.stat().st_size} bytes, above {LARGEST_PNG}")
    print(f"plots: {path.relative_to(ROOT)}")


def title(axes, text, source, run_name):
    axes.set_title(f"{text}\n{source}, {run_name}", fontsize=9)


# SPECTRUM

def spectrum(run, corner, run_name):
    data = run_records.spectrum(run, corner)
    figure, axes = plt.subplots(figsize=SIZE)
    frequency, level = data["frequency"][1:] / 1e6, data["level"][1:]
    axes.vlines(frequency, -140, np.maximum(level, -140), linewidth=1)
    axes.plot(frequency, np.maximum(level, -140), ".", markersize=3)
    axes.axhline(-54, color="tab:red", linestyle="--", linewidth=0.8, label="-54 dBc (SFDR limit)")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    title(axes, f"Held samples, 111.3 MHz full scale, 57 cycles in 128, {corner}, SFDR {data['sfdr']:.1f} dB",
          data["source"], run_name)
    save(figure, f"sfdr_spectrum_{corner}.png")


# WAKE-UP

def wake(run, corner, run_name):
    folder = run_records.bench_folder(run, "channel", corner)
    record = Record.read(folder / "channel.txt")
    time = record.time * 1e9
    figure, axes = plt.subplots(figsize=SIZE)
    for name in ("vdd", "pd", "ready", "well", "vcm"):
        axes.plot(time, record[name], label=name, linewidth=1)
    axes.set_xlim(0, 420)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("V")
    axes.legend(fontsize=8, loc="center right")
    axes.grid(alpha=0.3)
    title(axes, f"Supply ramp and wake-up, channel bench, {corner}", run_records.netlist_source(folder), run_name)
    save(figure, f"wake_up_{corner}.png")


# TRACKING

def tracking(run, run_name):
    figure, (response_axes, bar_axes) = plt.subplots(1, 2, figsize=(7.2, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    frequency = np.logspace(8, np.log10(2e9), 200)
    limit = BANDWIDTH_LIMIT_MHZ * 1e6
    sources, bandwidths = set(), {}
    for index, corner in enumerate(BANDWIDTH_CORNERS):
        data = run_records.tracking(run, corner)
        sources.add(data["source"])
        color = f"C{index}"
        for key, side in data["sides"].items():
            gain = 20 * np.log10(side["high"] / side["low"])
            response_axes.plot(data["high"] / 1e6, gain, "o" if key.endswith("low") else "s", color=color,
                               markersize=4, fillstyle="none")
            bandwidths.setdefault(key, {})[corner] = side["bandwidth"] / 1e6
        key, worst = min(data["sides"].items(), key=lambda item: item[1]["bandwidth"])
        response_axes.plot(frequency / 1e6, one_pole_db(frequency, worst["bandwidth"], data["low"]), color=color,
                           linewidth=1, label=f"{corner}, {worst['bandwidth'] / 1e6:.0f} MHz")
    if len(sources) != 1:
        raise RecordError(f"the bandwidth runs mix {' and '.join(sorted(sources))}")
    response_axes.plot(frequency / 1e6, one_pole_db(frequency, limit, data["low"]), "--", color="tab:red",
                       linewidth=0.8, label="600 MHz limit")
    response_axes.set_xscale("log")
    response_axes.set_ylim(-6, 0.5)
    response_axes.set_xlabel("Frequency (MHz)")
    response_axes.set_ylabel("Held tone against 7.8 MHz (dB)")
    response_axes.legend(fontsize=7, loc="lower left", title="lowest side and end", title_fontsize=7)
    response_axes.grid(alpha=0.3, which="both")

    keys = sorted(bandwidths)
    width = 0.38
    for index, corner in enumerate(BANDWIDTH_CORNERS):
        bar_axes.bar(np.arange(len(keys)) + (index - 0.5) * width, [bandwidths[key][corner] for key in keys], width,
                     color=f"C{index}", label=corner)
    bar_axes.axhline(BANDWIDTH_LIMIT_MHZ, color="tab:red", linestyle="--", linewidth=0.8)
    bar_axes.set_xticks(np.arange(len(keys)), [key.replace("_", "\n") for key in keys], fontsize=8)
    bar_axes.set_ylabel("-3 dB bandwidth (MHz)")
    bar_axes.set_ylim(0, 1000)
    bar_axes.legend(fontsize=7, loc="upper left", ncol=2)
    bar_axes.grid(alpha=0.3, axis="y")
    figure.suptitle(f"Tracking, 601.6 MHz tone held at each end (circles 0.4 V, squares 0.8 V), 1.08 V\n"
                    f"{sources.pop()}, {run_name}", fontsize=9)
    save(figure, "tracking.png")


def one_pole_db(frequency, corner, reference):
    """Gain of a single pole at `corner`, against its gain at the reference frequency."""
    return -10 * np.log10((1 + (frequency / corner) ** 2) / (1 + (reference / corner) ** 2))


# TRIM

def trim_runs():
    """SFDR of every trim run, from the trim search's logs where they exist, else from the committed record."""
    if TRIM_LOGS.exists():
        spec = importlib.util.spec_from_file_location("trim", ROOT / "scripts" / "trim.py")
        trim = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(trim)
        try:
            runs = trim.run_signoff(False)
            runs += [trim.run_plain(process, temp, vdd, False) for process in trim.PLAIN_PROCESSES
                     for temp in trim.TEMPERATURES for vdd in trim.SUPPLIES]
            chosen = trim.choose(runs, trim.resolution(trim.floor_section()[1]))
        except SystemExit as stop:
            raise RecordError(f"the trim logs in {TRIM_LOGS.relative_to(ROOT)} cannot be read: {stop}") from None
        codes = list(trim.CODES) + [trim.WELL_AT_VDD]
        table = [(process, where, [result[code]["sfdr"] for code in codes]) for process, where, result in runs]
        return table, chosen, f"trim search logs in {TRIM_LOGS.relative_to(ROOT)}"
    if not TRIM_RECORD.exists():
        raise RecordError(f"neither {TRIM_LOGS.relative_to(ROOT)} nor {TRIM_RECORD.relative_to(ROOT)} exists")
    text = TRIM_RECORD.read_text()
    try:
        table, chosen = run_records.trim_sfdr(text), run_records.trim_choice(text)
    except RecordError as error:
        raise RecordError(f"{TRIM_RECORD.relative_to(ROOT)}: {error}") from None
    return table, chosen, f"{TRIM_RECORD.relative_to(ROOT)} at {record_commit()}"


def record_commit():
    path = str(TRIM_RECORD.relative_to(ROOT))
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", path], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", path], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise RecordError(f"git names no commit of {path}")
    return f"commit {done.stdout.strip()}" + (" with local changes" if changed.stdout.strip() else "")


def trim():
    table, chosen, source = trim_runs()
    processes = sorted({process for process, _, _ in table},
                       key=lambda process: PROCESS_ORDER.index(process) if process in PROCESS_ORDER else len(PROCESS_ORDER))
    if set(chosen) != set(processes):
        raise RecordError(f"the trim record chooses codes for {sorted(chosen)} but runs {sorted(processes)}")
    figure, axes = plt.subplots(figsize=SIZE)
    positions = np.arange(9)
    for index, process in enumerate(processes):
        values = np.array([sfdr for name, _, sfdr in table if name == process])
        color = f"C{index}"
        offset = (index - 2) * 0.06
        axes.plot(positions + offset, values.T, ".", color=color, markersize=3, alpha=0.5)
        axes.plot(positions + offset, values.min(axis=0), "-", color=color, linewidth=1.2,
                  label=f"{process}, worst of {len(values)} runs, code {chosen[process]} chosen")
    axes.axhline(54, color="tab:red", linestyle="--", linewidth=0.8, label="54 dB (the sfdr row's limit)")
    axes.set_ylim(45, 95)
    axes.set_xticks(positions, [str(code) for code in range(8)] + ["vdd"])
    axes.set_xlabel("Trim code (vdd: well held at vdd)")
    axes.set_ylabel("SFDR (dB), 16 samples")
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    axes.grid(alpha=0.3)
    axes.set_title(f"SFDR against trim code, sampler_spur bench at 109.4 MHz, 0/100 C and 1.08/1.32 V, schematic\n"
                   f"{source}", fontsize=8)
    save(figure, "sfdr_trim_codes.png")


# OFFSET

def offset(run, run_name):
    values, source = run_records.offsets(run)
    sigma = float(np.std(values, ddof=1))
    figure, axes = plt.subplots(figsize=SIZE)
    reach = max(300, 50 * np.ceil(np.abs(values).max() * 1e3 / 50))
    axes.hist(values * 1e3, bins=np.arange(-reach, reach + 1, 25), edgecolor="white")
    axes.set_xlabel("Differential offset (uV)")
    axes.set_ylabel("Samples")
    axes.text(0.02, 0.95, f"{values.size} samples, mean {1e3 * values.mean():.1f} uV, sigma {1e3 * sigma:.1f} uV\n"
              f"limit on sigma {OFFSET_LIMIT_MV} mV", transform=axes.transAxes, fontsize=8, va="top")
    axes.grid(alpha=0.3)
    title(axes, "Offset, untrimmed, fixed-seed mismatch run at tt", source, run_name)
    save(figure, "offset_histogram.png")


# MODEL

MODEL_SOURCE = "model, parameters from block runs of the extracted core"
SWEEP_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def model_parameters(run, where):
    path = Path(run) / run_records.CONFIGURATION / "spec" / "model" / where / "model_parameters.json"
    try:
        return model.Parameters.read(path)
    except model.ParameterError as error:
        raise RecordError(str(error)) from None


def model_sweep(run, run_name):
    """SFDR (128 samples, no noise) and SNDR (1024 samples, kT/C and jitter) against input frequency."""
    parameters = model_parameters(run, "tt")
    sfdr_cycles = np.arange(1, 64, 2)
    sfdr = [sfdr_db(model.held_samples(parameters, model.coherent_frequency(c, 128, parameters.period), 128), c)
            for c in sfdr_cycles]
    sndr_cycles = np.arange(9, 512, 32)
    generator = np.random.default_rng(model.SEED)
    sndr = [sndr_db(model.held_samples(parameters, model.coherent_frequency(c, 1024, parameters.period), 1024,
                                       noise=True, generator=generator), c) for c in sndr_cycles]
    tone = model.coherent_frequency(model.SFDR_CYCLES, model.SFDR_COUNT, parameters.period) / 1e6

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(sfdr_cycles / (128 * parameters.period) / 1e6, sfdr, label="SFDR, model, tt")
    axes.plot(sndr_cycles / (1024 * parameters.period) / 1e6, sndr, label="SNDR, model, tt")
    for marker, corner in zip("os^v", SWEEP_CORNERS):
        transistors = run_records.spectrum(run, corner)["sfdr"]
        axes.plot(tone, transistors, marker, color="black", markerfacecolor="none", label=f"SFDR, transistors, {corner}")
        axes.plot(tone, model.sfdr_figures(model_parameters(run, corner))["sfdr_db"], marker, color="tab:red",
                  markersize=4, label=f"SFDR, model, {corner}")
    axes.axhline(54, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 125)
    axes.set_xlabel("Input frequency (MHz), 0.8 Vpp differential")
    axes.set_ylabel("dB")
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    axes.grid(alpha=0.3)
    title(axes, "SFDR and SNDR against input frequency; transistors: sfdr bench, extracted core",
          MODEL_SOURCE, run_name)
    save(figure, "model_sweep.png")


def interleaved(run, run_name, sample="tt_sample_1"):
    parameters = model_parameters(run, sample)
    frequency = model.coherent_frequency(model.INTERLEAVED_CYCLES, model.INTERLEAVED_COUNT, parameters.period / 4)
    samples = model.interleaved_samples(parameters, frequency, model.INTERLEAVED_COUNT,
                                        generator=np.random.default_rng(model.SEED))
    power = power_spectrum(samples)
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[model.INTERLEAVED_CYCLES])
    bins = np.arange(power.size) / (model.INTERLEAVED_COUNT * parameters.period / 4) / 1e6

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(bins[1:], level[1:], linewidth=0.6)
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, bins[-1])
    axes.set_xlabel("Frequency (MHz), four channels at 1 GS/s")
    axes.set_ylabel("dBc")
    axes.grid(alpha=0.3)
    title(axes, f"Four channels interleaved, {frequency / 1e6:.1f} MHz, zero skew, mismatch {sample}: "
          f"SNDR {sndr_db(samples, model.INTERLEAVED_CYCLES):.1f} dB", MODEL_SOURCE, run_name)
    save(figure, "interleaved_spectrum.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default="build/signoff", help="sign-off run folder, holding bluewell_sampler/")
    parser.add_argument("--name", required=True, help="the run's name for the titles, e.g. 'CI run of commit 3f2ea4f'")
    arguments = parser.parse_args()
    run = Path(arguments.run)
    run = run if run.is_absolute() else ROOT / run
    try:
        if not (run / run_records.CONFIGURATION).is_dir():
            raise RecordError(f"{run}: no {run_records.CONFIGURATION} run")
        for corner in SPECTRUM_CORNERS:
            spectrum(run, corner, arguments.name)
        wake(run, WAKE_CORNER, arguments.name)
        tracking(run, arguments.name)
        offset(run, arguments.name)
        trim()
        model_sweep(run, arguments.name)
        interleaved(run, arguments.name)
    except RecordError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
