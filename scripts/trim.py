#!/usr/bin/env python3
"""Choose the well trim code of each process from the spurs of the awake sampler at 109.375 MHz."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "trim"
BENCH = ROOT / "benches" / "sampler_spur.sp"
CELLS = ("clock_gen", "bootstrap", "core", "well_bias", "cm_buffer", "bias_gen")
CODES = range(8)
WELL_AT_VDD = 8
PROCESS_IDS = {"tt": 0, "ss": 1, "ff": 2, "sf": 3, "fs": 4}
SIGNOFF_CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
TEMPERATURES = (0, 100)
SUPPLIES = (1.08, 1.32)
PLAIN_PROCESSES = ("sf", "fs")
RESOLUTION_DB = 3.0
FORWARD_LIMIT_V = 0.25
FLOOR_RUN = "ss_cold_temp_0.0_vdd_1.08"
FLOOR_EDITS = (("reltol=1e-4", "reltol=5e-5"),
               ("tran 10p $&t_end 0 25p", "tran 10p $&t_end 0 12.5p"))
SIGNOFF_JOBS = os.environ.get("TRIM_SIGNOFF_JOBS", "4")
PLAIN_JOBS = int(os.environ.get("TRIM_PLAIN_JOBS", "4"))
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|inf)\s*$")

CONFIG = """include = "signoff/bluewell_sampler.limits.toml"
name = "trim"

[spice]
options = "method=gear reltol=1e-4"
""" + "".join(f"""
[[cell]]
name = "{cell}"
schematic = "build/xschem/{cell}.spice"
""" for cell in CELLS) + """
[[bench]]
name = "sampler_spur"
deck = "benches/sampler_spur.sp"
post = "python3 -m bluewell.spur_figures"
minutes = 45
"""


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def minutes(folder):
    """Wall time of a run from its deck to its last file, close to its CPU time with one run a core."""
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return (max(stamps) - (folder / "run.sp").stat().st_mtime) / 60


def per_code(found, where):
    result = {}
    for code in list(CODES) + [WELL_AT_VDD]:
        try:
            result[code] = {"sfdr": found[f"sfdr_c{code}"], "bin": int(found[f"spur_bin_c{code}"]),
                            "harmonic": found[f"harmonic_dbc_c{code}"], "image": found[f"image_dbc_c{code}"],
                            "well": found[f"well_c{code}"], "forward": found[f"forward_plate_well_c{code}"],
                            "drift": found[f"well_drift_mv_c{code}"]}
        except KeyError:
            sys.exit(f"trim: {where} printed no spur, well or forward bias for code {code}")
    return result


# SIGNOFF CORNERS

def run_signoff(simulate, quick=False):
    BUILD.mkdir(parents=True, exist_ok=True)
    config = BUILD / "trim.toml"
    config.write_text(CONFIG)
    out = BUILD / "signoff"
    if simulate:
        corners = ",".join(SIGNOFF_CORNERS.values())
        temps = ",".join(str(t) for t in TEMPERATURES)
        supplies = ",".join(str(v) for v in SUPPLIES)
        command = ["signoff", "sim", str(config.relative_to(ROOT)), "sampler_spur", "-j", SIGNOFF_JOBS, "--corner", corners,
                   "--out", str(out.relative_to(ROOT))]
        if not quick:
            command[-2:-2] = ["--at", f"temp={temps}", "--at", f"vdd={supplies}"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (BUILD / "signoff.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            sys.exit(f"trim: signoff sim failed, see {BUILD / 'signoff.log'}")
    folders = sorted(path for path in (out / "spec" / "sampler_spur").glob("*") if path.is_dir())
    expected = len(SIGNOFF_CORNERS) * (1 if quick else len(TEMPERATURES) * len(SUPPLIES))
    if len(folders) != expected:
        sys.exit(f"trim: missing signoff runs in {out}")
    runs = []
    for folder in folders:
        text = "".join(log.read_text() for log in (folder / "run.log", folder / "post.log") if log.exists())
        process = next((p for p, c in SIGNOFF_CORNERS.items() if folder.name.startswith(c)), None)
        if process is None:
            sys.exit(f"trim: unexpected run folder {folder.name}")
        runs.append((process, folder.name, per_code(figures(text), folder.name) | {"minutes": minutes(folder)}))
    return runs


# PROCESSES OUTSIDE SIGNOFF

def absolute(line):
    """An .include of the bench with its path made absolute, any other line as it is."""
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include":
        return f".include {(BENCH.parent / words[1]).resolve()}"
    return line


def plain_deck(process, temp, vdd):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lines = BENCH.read_text().splitlines()
    header = [lines[0],
              f".lib cornerMOSlv.lib mos_{process}",
              ".lib cornerRES.lib res_typ",
              ".lib cornerCAP.lib cap_typ",
              f".param vdd={vdd} process_id={PROCESS_IDS[process]}",
              f".temp {temp}"]
    cells = []
    for cell in CELLS:
        text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
        text = text.replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        cells.append("\n".join(line for line in text.splitlines() if line.strip() != ".end"))
    stdcells = pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    body = [absolute(line) for line in lines[1:]]
    folder = BUILD / "plain" / f"{process}_{temp}c_{vdd}v"
    folder.mkdir(parents=True, exist_ok=True)
    init = (pdk / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text("\n".join(header + [f".include {stdcells}"] + cells + body) + "\n")
    return folder


def simulate_and_read(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        sys.exit(f"trim: ngspice failed in {folder}")
    post = subprocess.run([sys.executable, "-m", "bluewell.spur_figures", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        sys.exit(f"trim: no spurs from {folder}, see post.log")


def run_plain(process, temp, vdd, simulate=True):
    folder = BUILD / "plain" / f"{process}_{temp}c_{vdd}v"
    if simulate:
        plain_deck(process, temp, vdd)
        simulate_and_read(folder)
    logs = [folder / "run.log", folder / "post.log"]
    if not all(log.exists() for log in logs):
        sys.exit(f"trim: no run in {folder}")
    text = "".join(log.read_text() for log in logs)
    return process, f"{process}_temp_{temp}_vdd_{vdd}", per_code(figures(text), folder.name) | {"minutes": minutes(folder)}


# NUMERICAL FLOOR

def run_floor():
    """The slow corner's cold, low-supply run again with reltol and the maximum step halved."""
    source = BUILD / "signoff" / "spec" / "sampler_spur" / FLOOR_RUN
    folder = BUILD / "floor"
    if not (source / "run.sp").exists():
        sys.exit(f"trim: no run in {source}; run make trim first")
    deck = (source / "run.sp").read_text()
    for old, new in FLOOR_EDITS:
        if old not in deck:
            sys.exit(f"trim: '{old}' is not in {source / 'run.sp'}")
        deck = deck.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((source / "cells.spice").read_text())
    (folder / "run.sp").write_text(deck.replace(str(source), str(folder)))
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text((pdk / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    simulate_and_read(folder)


# CHOICE

def worst(runs, process, code, key):
    values = [result[code][key] for p, _, result in runs if p == process]
    return min(values) if key == "sfdr" else max(values)


def choose(runs, resolution=RESOLUTION_DB):
    """Highest code whose worst harmonic is within the resolution of the best, among codes clear of forward bias.

    A higher code sets a higher well, which leaves more margin against forward bias of the
    PMOS switch junctions, so ties within the resolution go to it.
    """
    chosen = {}
    for process in PROCESS_IDS:
        if not any(p == process for p, _, _ in runs):
            continue
        allowed = [code for code in CODES if worst(runs, process, code, "forward") <= FORWARD_LIMIT_V]
        if not allowed:
            sys.exit(f"trim: every code of {process} forward-biases a switch junction by more than {FORWARD_LIMIT_V} V")
        best = min(worst(runs, process, code, "harmonic") for code in allowed)
        chosen[process] = max(code for code in allowed if worst(runs, process, code, "harmonic") <= best + resolution)
    return chosen


def write_table(chosen):
    code = {p: chosen.get(p, chosen["tt"]) for p in PROCESS_IDS}
    text = f"""* Well trim code of each process, written by scripts/trim.py from the sampler_spur bench
.param trim_code = {{process_id == 1 ? {code['ss']} : (process_id == 2 ? {code['ff']} : (process_id == 3 ? {code['sf']} : (process_id == 4 ? {code['fs']} : {code['tt']})))}}
.param trim2 = {{floor(trim_code / 4)}}
.param trim1 = {{floor(trim_code / 2) - 2 * floor(trim_code / 4)}}
.param trim0 = {{trim_code - 2 * floor(trim_code / 2)}}
"""
    (ROOT / "benches" / "trim_codes.sp").write_text(text)


def table(runs, key, form):
    header = "| Process | Run | " + " | ".join(f"code {c}" for c in CODES) + " | well at vdd |"
    rule = "|---" * (len(CODES) + 3) + "|"
    rows = [f"| {process} | {where} | " + " | ".join(form(result[c][key]) for c in list(CODES) + [WELL_AT_VDD]) + " |"
            for process, where, result in runs]
    return "\n".join([header, rule] + rows)


def floor_section():
    """The floor run against the same run at standard tolerances, or a line saying it was not run."""
    folder, source = BUILD / "floor", BUILD / "signoff" / "spec" / "sampler_spur" / FLOOR_RUN
    logs = [folder / "run.log", folder / "post.log"]
    if not all(log.exists() for log in logs):
        return "The numerical floor was not run (`make trim-floor`).", None
    halved = per_code(figures("".join(log.read_text() for log in logs)), folder.name)
    standard = per_code(figures("".join((source / name).read_text() for name in ("run.log", "post.log"))), FLOOR_RUN)
    codes = list(CODES) + [WELL_AT_VDD]
    moves = [abs(halved[c]["harmonic"] - standard[c]["harmonic"]) for c in codes]
    rows = [f"| {'well at vdd' if c == WELL_AT_VDD else c} | {standard[c]['harmonic']:.1f} | {halved[c]['harmonic']:.1f} "
            f"| {standard[c]['sfdr']:.1f} | {halved[c]['sfdr']:.1f} |" for c in codes]
    text = "\n".join([
        f"The run {FLOOR_RUN} was repeated with reltol 5e-5 in place of 1e-4 and a maximum step of 12.5 ps in place of",
        f"25 ps ({minutes(folder):.0f} CPU minutes). The harmonic of a code moves by up to {max(moves):.1f} dB.",
        "",
        "| Code | Harmonic (dBc) | Harmonic, halved (dBc) | SFDR (dB) | SFDR, halved (dB) |",
        "|---|---|---|---|---|", *rows])
    return text, max(moves)


def resolution(moved):
    """The record's resolution, widened to the numerical floor's move where that run exists."""
    return RESOLUTION_DB if moved is None else max(RESOLUTION_DB, round(moved + 0.05, 1))


def write_record(runs, chosen, floor_result, quick=False):
    codes = list(CODES) + [WELL_AT_VDD]
    choices = "\n".join(
        f"| {p} | {chosen[p]} | {worst(runs, p, chosen[p], 'harmonic'):.1f} | {worst(runs, p, WELL_AT_VDD, 'harmonic'):.1f} "
        f"| {worst(runs, p, chosen[p], 'sfdr'):.1f} | {worst(runs, p, chosen[p], 'forward'):.3f} |" for p in chosen)
    drift = max(abs(result[c]["drift"]) for _, _, result in runs for c in codes)
    forward = max((result[c]["forward"], c, where) for _, where, result in runs for c in CODES)
    lowest = min((result[c]["well"], c, where) for _, where, result in runs for c in CODES)
    spread = max(max(result[c]["harmonic"] for c in CODES) - min(result[c]["harmonic"] for c in CODES) for _, _, result in runs)
    floor, moved = floor_result
    cpu = "\n".join(f"| {where} | {result['minutes']:.0f} |" for _, where, result in runs)
    missing = [p for p in PROCESS_IDS if p not in chosen]
    widened = resolution(moved)
    resolved = ("The numerical floor was not run, so the resolution stays at its floor of a 16-sample record."
                if moved is None else
                f"The floor run below moves a code's harmonic by up to {moved:.1f} dB, so differences below {widened:.1f} dB "
                "are not read as a preference at any process.")
    text = f"""# Well trim record

Written by scripts/trim.py (`make trim`, then `make trim-floor`) together with benches/trim_codes.sp.

The image of the input about half the clock rate comes from the bootstrap's gate drive following the plate level
that the SAR leaves behind (doc/sfdr_breakdown.md). The well acts on the harmonics of the tracking error through
the PMOS switch's share of the pair's conductance and through its junctions, and does not reach the image. The trim
criterion is therefore the largest harmonic of the held samples of the awake sampler at each code, with the image
left out.

The sampler_spur bench (benches/sampler_spur.sp) runs the channel's analog part with the converting stand-in SAR
(benches/sar_converting.sp), which drives each plate towards the level it converted, and with the sequencer's
clock load. Its input is a full-scale 109.375 MHz sine (7 cycles in 16 samples, close to the
111.3 MHz of the specification, where 128 samples would be needed). The trim word steps through the eight codes and then
holds the well at vdd, 16 samples a code after 16 cycles of settling (bluewell/spur_figures.py). In 16 samples
HD2 to HD6 fall in bins 2, 5, 4, 3 and 6, the image in bin 1 and an alternating offset in bin 8. The harmonic is
the largest of bins 2 to 6 against the fundamental. SFDR takes every bin.

The trim code of each process is the highest code whose worst harmonic over the runs of that process is within
the resolution of the best code's, among the codes whose worst forward bias stays within {FORWARD_LIMIT_V} V. A higher code
sets a higher well and leaves more margin against forward bias, so ties go to it. The resolution is at least
{RESOLUTION_DB} dB, because the codes of one run spread by several dB without a trend. {resolved}
Over the eight codes the harmonic of one run spreads by at most {spread:.1f} dB.

The well moves by at most {drift:.2f} mV within a record. The forward bias is the largest voltage of the inputs and
sample plates over the well while the code is held, mostly a plate driven to the top of its range by the stand-in
SAR and kicked at the bottom phase's rise. Over every code and run it reaches {forward[0]:.3f} V (code {forward[1]}, {forward[2]})
against the specification's 0.3 V, and the lowest well is {lowest[0]:.3f} V (code {lowest[1]}, {lowest[2]}) against its
0.5 V floor.

Every figure comes from the schematic. The tt, ss and ff runs are `signoff sim` of sampler_spur at the
corners tt, ss_cold and ff_hot, moved to 0 and 100 C and to 1.08 and 1.32 V, and the run folder names give
corner, temperature and supply. The sf and fs runs are plain ngspice at the same temperatures and supplies
with typical resistors and capacitors. The last
column holds well_enable low, so that the well is pulled to vdd.

## Chosen codes

| Process | Code | Worst harmonic (dBc) | Worst harmonic, well at vdd (dBc) | Worst SFDR (dB) | Worst forward bias (V) |
|---|---|---|---|---|---|
{choices}

## Largest harmonic in dBc

{table(runs, "harmonic", lambda value: f"{value:.1f}")}

## SFDR in dB

{table(runs, "sfdr", lambda value: f"{value:.1f}")}

## Image in dBc

{table(runs, "image", lambda value: f"{value:.1f}")}

## Well voltage in V

{table(runs, "well", lambda value: f"{value:.3f}")}

## Forward bias in V

{table(runs, "forward", lambda value: f"{value:.3f}")}

## Numerical floor

{floor}

## Run time

Each run is one ngspice process on one thread. Times are wall times from the deck to its last file, with at most
one run a core.

| Run | Minutes |
|---|---|
{cpu}
"""
    if quick:
        text += ("\nThis is a quick search: each sign-off corner ran at its own temperature and supply only, "
                 "so one code per process is not shown to hold over supply and temperature.\n")
    if missing:
        text += f"\nThe processes {', '.join(missing)} were not run and take the tt code.\n"
    (ROOT / "doc").mkdir(exist_ok=True)
    (ROOT / "doc" / "trim_record.md").write_text(text)


def main():
    simulate = "--from-logs" not in sys.argv[1:]
    quick = "--quick" in sys.argv[1:]
    if "--floor" in sys.argv[1:]:
        return run_floor()
    plain = [] if quick else [(process, temp, vdd) for process in PLAIN_PROCESSES for temp in TEMPERATURES for vdd in SUPPLIES]
    plain_only = "--plain-only" in sys.argv[1:]
    with ThreadPoolExecutor(max_workers=8 if plain_only else PLAIN_JOBS) as pool:
        pending = [pool.submit(run_plain, *point, simulate) for point in plain]
        runs = run_signoff(simulate and not plain_only, quick)
        runs += [future.result() for future in pending]
    floor = floor_section()
    chosen = choose(runs, resolution(floor[1]))
    write_table(chosen)
    write_record(runs, chosen, floor, quick)
    for process, code in chosen.items():
        print(f"{process}: code {code}")


if __name__ == "__main__":
    main()
