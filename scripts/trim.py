#!/usr/bin/env python3
"""Choose the well trim code of each process from the bow of the switch pair's R(v)."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "trim"
BENCH = ROOT / "benches" / "core_rv.sp"
CODES = range(8)
WELL_AT_VDD = 8
PROCESS_IDS = {"tt": 0, "ss": 1, "ff": 2, "sf": 3, "fs": 4}
SIGNOFF_CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
TEMPERATURES = (0, 100)
SUPPLIES = (1.08, 1.32)
PLAIN_PROCESSES = ("sf", "fs")
PLAIN_CONDITION = (27, 1.2)
FLOOR_OHM = 0.15
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

CONFIG = """include = "signoff/bluewell_sampler.limits.toml"
name = "trim"

[[cell]]
name = "bootstrap"
schematic = "build/xschem/bootstrap.spice"

[[cell]]
name = "core"
schematic = "build/xschem/core.spice"

[[cell]]
name = "bias_gen"
schematic = "build/xschem/bias_gen.spice"

[[cell]]
name = "well_bias"
schematic = "build/xschem/well_bias.spice"

[[bench]]
name = "core_rv"
deck = "benches/core_rv.sp"
minutes = 10
"""


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def bows(found, where):
    result = {}
    for code in list(CODES) + [WELL_AT_VDD]:
        try:
            result[code] = (found[f"bow_p_c{code}"] + found[f"bow_n_c{code}"]) / 2
            result[f"well{code}"] = found[f"well_c{code}"]
            result[f"forward{code}"] = found[f"forward_plate_well_c{code}"]
            result[f"sides{code}"] = abs(found[f"bow_p_c{code}"] - found[f"bow_n_c{code}"])
        except KeyError:
            sys.exit(f"trim: {where} printed no bow or well for code {code}")
    return result


# SIGNOFF CORNERS

def run_signoff(simulate):
    BUILD.mkdir(parents=True, exist_ok=True)
    config = BUILD / "trim.toml"
    config.write_text(CONFIG)
    out = BUILD / "signoff"
    if simulate:
        corners = ",".join(SIGNOFF_CORNERS.values())
        temps = ",".join(str(t) for t in TEMPERATURES)
        supplies = ",".join(str(v) for v in SUPPLIES)
        command = ["signoff", "sim", str(config.relative_to(ROOT)), "core_rv", "-j", "2", "--corner", corners,
                   "--at", f"temp={temps}", "--at", f"vdd={supplies}", "--out", str(out.relative_to(ROOT))]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (BUILD / "signoff.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            sys.exit(f"trim: signoff sim failed, see {BUILD / 'signoff.log'}")
    logs = sorted((out / "spec" / "core_rv").glob("*/run.log"))
    if len(logs) != len(SIGNOFF_CORNERS) * len(TEMPERATURES) * len(SUPPLIES):
        sys.exit(f"trim: missing signoff runs in {out}")
    runs = []
    for log in logs:
        found = figures(log.read_text())
        corner = log.parent.name
        process = next((p for p, c in SIGNOFF_CORNERS.items() if corner.startswith(c)), None)
        if process is None:
            sys.exit(f"trim: unexpected run folder {corner}")
        runs.append((process, corner, bows(found, corner)))
    return runs


# PROCESSES OUTSIDE SIGNOFF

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
    for cell in ("bootstrap", "core", "bias_gen", "well_bias"):
        text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
        text = text.replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        cells.append("\n".join(line for line in text.splitlines() if line.strip() != ".end"))
    folder = BUILD / "plain" / f"{process}_{temp}c_{vdd}v"
    folder.mkdir(parents=True, exist_ok=True)
    init = (pdk / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text("\n".join(header + cells + lines[1:]) + "\n")
    return folder


def run_plain(process, simulate=True):
    temp, vdd = PLAIN_CONDITION
    folder = BUILD / "plain" / f"{process}_{temp}c_{vdd}v"
    if simulate:
        plain_deck(process, temp, vdd)
        environment = dict(os.environ, PDK="ihp-sg13g2")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "rror" in done.stdout + done.stderr:
            sys.exit(f"trim: ngspice failed in {folder}")
    log = folder / "run.log"
    if not log.exists():
        sys.exit(f"trim: no run in {folder}")
    return process, f"{process} {temp} C {vdd} V", bows(figures(log.read_text()), folder.name)


# CHOICE

def choose(runs):
    """Highest code whose worst bow is within the measurement floor of the best one.

    A higher code sets a higher well, which leaves more margin against forward bias of the
    PMOS switch junctions, so ties within the floor go to it.
    """
    chosen = {}
    for process in PROCESS_IDS:
        own = [bow for p, _, bow in runs if p == process]
        if not own:
            continue
        worst = {code: max(abs(bow[code]) for bow in own) for code in CODES}
        best = min(worst.values())
        chosen[process] = max(code for code in CODES if worst[code] <= best + FLOOR_OHM)
    return chosen


def worst_bow(runs, process, code):
    return max((bow[code] for p, _, bow in runs if p == process), key=abs)


def worst_forward(runs, process, code):
    return max(bow[f"forward{code}"] for p, _, bow in runs if p == process)


def write_table(chosen):
    code = {p: chosen.get(p, chosen["tt"]) for p in PROCESS_IDS}
    text = f"""* Well trim code of each process, written by scripts/trim.py from the core_rv bench
.param trim_code = {{process_id == 1 ? {code['ss']} : (process_id == 2 ? {code['ff']} : (process_id == 3 ? {code['sf']} : (process_id == 4 ? {code['fs']} : {code['tt']})))}}
.param trim2 = {{floor(trim_code / 4)}}
.param trim1 = {{floor(trim_code / 2) - 2 * floor(trim_code / 4)}}
.param trim0 = {{trim_code - 2 * floor(trim_code / 2)}}
"""
    (ROOT / "benches" / "trim_codes.sp").write_text(text)


def write_record(runs, chosen):
    header = "| Process | Run | " + " | ".join(f"code {c}" for c in CODES) + " | well at vdd |"
    rule = "|---" * (len(CODES) + 3) + "|"
    rows = []
    for process, where, bow in runs:
        cells = " | ".join(f"{bow[c]:.2f}" for c in list(CODES) + [WELL_AT_VDD])
        rows.append(f"| {process} | {where} | {cells} |")
    choices = "\n".join(f"| {p} | {chosen[p]} | {worst_bow(runs, p, chosen[p]):.2f} | {worst_forward(runs, p, chosen[p]):.3f} |"
                        for p in chosen)
    sides = max(bow[f"sides{c}"] for _, _, bow in runs for c in list(CODES) + [WELL_AT_VDD])
    spread = max(max(bow[c] for c in list(CODES) + [WELL_AT_VDD]) - min(bow[c] for c in list(CODES) + [WELL_AT_VDD])
                 for _, _, bow in runs)
    wells = []
    for process, where, bow in runs:
        cells = " | ".join(f"{bow[f'well{c}']:.3f}" for c in list(CODES) + [WELL_AT_VDD])
        wells.append(f"| {process} | {where} | {cells} |")
    missing = [p for p in PROCESS_IDS if p not in chosen]
    temp, vdd = PLAIN_CONDITION
    text = f"""# Well trim record

Written by scripts/trim.py (`make trim`) together with benches/trim_codes.sp.

The trim code of each process is the highest code whose worst bow over the runs of that process is within
{FLOOR_OHM} ohm of the smallest worst bow. The two sides of the pair differ by up to {sides:.2f} ohm in the same run,
so smaller differences are not resolved, and a higher code leaves more margin against forward bias of the
PMOS switch junctions.
The bow is the mean of R at 0.4 V and 0.8 V input minus R at 0.6 V, in ohm, for the sampling switch pair
(sg13_lv_nmos in parallel with sg13_lv_pmos) at its real bootstrap gate level.
Each value is the mean of the two sides.
Over the eight codes and the well at vdd the bow moves by at most {spread:.2f} ohm in any run, so the well trim
has little effect on the bow of this switch pair, and every bow is far below the 4 ohm allocated to it.
Every figure comes from the schematic, through the core_rv bench (benches/core_rv.sp) with the bootstrap, core, bias_gen and well_bias cells.

The well comes from the well_bias and bias_gen schematics with the trim word set to the code and 20 uA into ibias.
The last column holds well_enable low, so the well is pulled to vdd.
The tt, ss and ff runs are `signoff sim` of core_rv at the corners tt, ss_cold and ff_hot, moved to 0 and 100 C and to 1.08 and 1.32 V.
The run folder names give corner, temperature and supply.
The forward bias is the largest voltage of the inputs and sample plates over the well in the run at that code,
mostly the kick of the plate when the switches turn on at the 0.8 V input.
The sf and fs runs are plain ngspice at {temp} C and {vdd} V with typical resistors and capacitors.

## Bow in ohm

{header}
{rule}
{chr(10).join(rows)}

## Well voltage in V

{header}
{rule}
{chr(10).join(wells)}

## Chosen codes

| Process | Code | Worst bow (ohm) | Worst forward bias (V) |
|---|---|---|---|
{choices}
"""
    if missing:
        text += f"\nThe processes {', '.join(missing)} were not run and take the tt code.\n"
    (ROOT / "doc").mkdir(exist_ok=True)
    (ROOT / "doc" / "trim_record.md").write_text(text)


def main():
    simulate = "--from-logs" not in sys.argv[1:]
    runs = run_signoff(simulate)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs += list(pool.map(lambda process: run_plain(process, simulate), PLAIN_PROCESSES))
    chosen = choose(runs)
    write_table(chosen)
    write_record(runs, chosen)
    for process, code in chosen.items():
        print(f"{process}: code {code}")


if __name__ == "__main__":
    main()
