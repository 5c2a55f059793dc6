#!/usr/bin/env python3
import argparse
import os
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossings"
CONFIG = "signoff/bluewell_sampler.toml"
LIMITS = "signoff/bluewell_sampler.limits.toml"
RECORD = ROOT / "doc" / "crossings.md"
START, END = "<!-- crossings: scripts/crossings.py -->", "<!-- end of crossings -->"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
STDCELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PROCESS_IDS = {"tt": 0, "ss": 1, "ff": 2, "sf": 3, "fs": 4}
LEAF_CELLS = ("clock_gen", "bootstrap", "core", "well_bias", "cm_buffer", "bias_gen")
TIMEOUT_MINUTES = 30
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)
ROW = re.compile(r"^row (\w+), (.+?) on the (schematic|layout)\b")
BAD_RUN = re.compile(r"^\s*error\b|\bfailed!|aborted|timestep too small|transient op failed|fatal", re.I)


# CROSSINGS

@dataclass
class Crossing:
    name: str
    mos: str
    passives: str
    vdd: float
    temp: int
    corner: str = ""       # sign-off corner moved by --at, empty for plain ngspice
    compare: str = ""      # a signoff run of the same condition

    @property
    def plain(self):
        return not self.corner


CROSSINGS = [
    Crossing("ss_1v32_0c", "ss", "wcs", 1.32, 0, corner="ss_cold"),
    Crossing("ss_1v32_100c", "ss", "wcs", 1.32, 100, corner="ss_hot"),
    Crossing("ff_1v08_0c", "ff", "bcs", 1.08, 0, corner="ff_hot"),
    Crossing("ff_1v08_100c", "ff", "bcs", 1.08, 100, corner="ff_hot"),
    *[Crossing(f"{mos}_{str(vdd).replace('.', 'v')}_{temp}c", mos, "typ", vdd, temp)
      for mos in ("sf", "fs") for vdd in (1.08, 1.32) for temp in (0, 100)],
    # Fastest gates against the slowest RC and the reverse, at both temperature ends
    *[Crossing(f"ff_wcs_1v32_{temp}c", "ff", "wcs", 1.32, temp) for temp in (0, 100)],
    *[Crossing(f"ss_bcs_1v08_{temp}c", "ss", "bcs", 1.08, temp) for temp in (0, 100)],
    Crossing("plain_ss_1v32_0c", "ss", "wcs", 1.32, 0, compare="ss_1v32_0c"),
]


# BENCHES

@dataclass
class Bench:
    name: str
    blocks: str
    figures: list
    deck: str = ""
    command: str = ""
    config: str = CONFIG
    labels: dict = field(default_factory=dict)


BENCHES = [
    Bench("powerdown", "channel asleep with its sequencer", ["idd_pd_ua", "well_drop_mv"],
          deck="benches/powerdown.sp"),
    Bench("clock_gen", "clock_gen",
          ["nonoverlap_ps", "bottom_lead_ps", "track_ns", "track_b_skew_ps", "gated_delay_ps", "power_uw",
           "idd_pd_ua"],
          deck="benches/clock_gen.sp"),
    Bench("core_rv", "bootstrap and core at the trim code",
          ["r_switch_ohm", "bow_ohm", "r_bottom_ohm", "well_v", "forward_v", "boot_level_v", "gate_fall_ps",
           "gate_off_delay_ps", "boot_charge_pct_3", "boot_power_uw"],
          deck="build/crossings/setup/core_rv_trimmed.sp", config="build/crossings/setup/core_rv.toml"),
    Bench("well_bias", "well_bias and bias_gen",
          ["well_min_v", "well_supply_shift_mv", "well_wake_undershoot_mv", "well_wake_error_150ns_mv",
           "vcm_wake_settle_ns", "vref_cm_v"],
          deck="benches/well_bias.sp"),
    Bench("noise", "noise estimate", ["snr_db", "noise_uv"], deck="benches/noise.sp"),
    Bench("stability", "cm_buffer and the well follower",
          ["cm_buffer_pm_deg", "cm_buffer_ugf_connected_mhz", "well_buffer_pm_deg", "well_buffer_ugf_mhz",
           "well_buffer_dc_gain_db"],
          command="python3 benches/stability.py"),
]

# Figures with no row of their own, listed beside the limit that they serve.
BESIDE = {
    "core_rv.forward_v": "≤ 0.3 (forward bias, specification)",
    "core_rv.r_switch_ohm": "≤ 65 (budget of the bandwidth row)",
    "core_rv.r_bottom_ohm": "≤ 35 (budget of the bandwidth row)",
    "core_rv.well_v": "≥ 0.5 (well floor, specification)",
    "powerdown.well_drop_mv": "≤ 5 (well_in_powerdown row)",
    "clock_gen.idd_pd_ua": "≤ 5 (power-down current, whole channel)",
}

CORE_CONFIG = """include = "signoff/bluewell_sampler.limits.toml"
name = "crossings_core"

[spice]
options = "{options}"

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
deck = "build/crossings/setup/core_rv_trimmed.sp"
minutes = 20
"""


class RunError(Exception):
    pass


def spice_options():
    return tomllib.loads((ROOT / CONFIG).read_text())["spice"]["options"]


def rows():
    found = []
    for path in (LIMITS, CONFIG):
        found += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


# CORE BENCH AT THE TRIM CODE

def write_core_bench():
    """core_rv at the trim code of the run's process only, from the committed trim table."""
    text = (ROOT / "benches" / "core_rv.sp").read_text()
    table = (ROOT / "benches" / "trim_codes.sp").read_text()
    replacements = [
        ("foreach code 0 1 2 3 4 5 6 7 8", "foreach code $&chosen_code"),
        ("  if $code = 0\n", "  if 1 = 1\n"),
        (".param well_code = 0\n", f".param well_code = 0\n{table}.csparam chosen_code = {{trim_code}}\n"),
    ]
    for old, new in replacements:
        if text.count(old) != 1:
            raise RunError(f"benches/core_rv.sp no longer holds '{old.strip()}' exactly once")
        text = text.replace(old, new)
    setup = BUILD / "setup"
    setup.mkdir(parents=True, exist_ok=True)
    (setup / "core_rv_trimmed.sp").write_text(text)
    (setup / "core_rv.toml").write_text(CORE_CONFIG.format(options=spice_options()))


def core_figures(found):
    codes = {int(m.group(1)) for name in found if (m := re.match(r"bow_p_c(\d)$", name))}
    if len(codes) != 1:
        raise RunError(f"core_rv printed {len(codes)} trim codes, expected one")
    code = codes.pop()
    try:
        resistance = [found[f"r_{side}_c{code}_v{k}"] for side in "pn" for k in range(9)]
        forward = [found[f"forward_plate_well_c{code}"], found["forward_gate_top_v"], found["forward_supply_top_v"],
                   found["forward_bottom_plate_v"], found["forward_boost_v"]]
        return {
            "trim_code": code,
            "r_switch_ohm": max(resistance),
            "bow_ohm": (found[f"bow_p_c{code}"] + found[f"bow_n_c{code}"]) / 2,
            "r_bottom_ohm": found["r_bottom_ohm"],
            "well_v": found[f"well_c{code}"],
            "forward_v": max(forward),
            "boot_level_v": min(found["boot_level_p_v"], found["boot_level_n_v"]),
            "gate_fall_ps": found["gate_fall_ps"],
            "gate_off_delay_ps": found["gate_off_delay_ps"],
            "boot_charge_pct_3": found["boot_charge_pct_3"],
            "boot_power_uw": found["boot_power_uw"],
        }
    except KeyError as missing:
        raise RunError(f"core_rv printed no {missing}")


# PLAIN NGSPICE DECKS

def header(crossing):
    diode = crossing.mos if crossing.mos in ("ss", "ff") else "tt"   # the kit has no sf or fs diode corner
    return [
        f"* plain ngspice at {crossing.mos}, {crossing.vdd} V, {crossing.temp} C, res and cap {crossing.passives}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{crossing.mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{crossing.mos}",
        f".lib {MODELS}/cornerRES.lib res_{crossing.passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{crossing.passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_{crossing.passives}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed=1 {spice_options()}",
        f".temp {crossing.temp}",
        f".param vdd={crossing.vdd}",
        f".param process_id={PROCESS_IDS[crossing.mos]}",
    ]


def cells():
    lines = [f".include {STDCELLS}"]
    for cell in LEAF_CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.exists():
            raise RunError(f"{path.relative_to(ROOT)} is missing, run make netlist")
        for line in path.read_text().splitlines():
            line = re.sub(r"^\*\*\.(subckt|ends)", r".\1", line)
            if line.strip().lower() != ".end":
                lines.append(line)
    sequencer = ROOT / "build" / "rtl" / "wake_sequencer.spice"
    if not sequencer.exists():
        raise RunError("build/rtl/wake_sequencer.spice is missing, run make rtl")
    lines += sequencer.read_text().splitlines()
    return lines


def inline(path, top=True):
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\s\"]+)\"?", line, re.I)
        if match:
            lines += inline(path.parent / match.group(1), top=False)
        elif top or line.strip().lower() != ".end":
            lines.append(line)
    return lines


def spiceinit():
    kit = (PDK / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    kit = kit.replace("$PDK_ROOT/$PDK", str(PDK)).replace("$PDK_ROOT/ihp-sg13g2", str(PDK))
    return kit + "\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def plain_setup(crossing, bench, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    if bench.command:
        (folder / "header.spice").write_text("\n".join(header(crossing)) + "\n")
        (folder / "cells.spice").write_text("\n".join(cells()) + "\n")
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                           SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=crossing.name,
                           SIGNOFF_PROCESS=crossing.mos, SIGNOFF_VDD=str(crossing.vdd),
                           SIGNOFF_TEMP=str(crossing.temp), SIGNOFF_SEED="1",
                           SIGNOFF_PROCESS_ID=str(PROCESS_IDS[crossing.mos]))
        return ["bash", "-e", "-o", "pipefail", "-c", bench.command], ROOT, environment
    deck = inline(ROOT / bench.deck)
    text = [deck[0]] + header(crossing) + cells() + deck[1:]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    return ["ngspice", "-b", "run.sp"], folder, dict(os.environ)


# RUNS

@dataclass
class Result:
    crossing: Crossing
    bench: Bench
    command: str = ""
    figures: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    cpu_min: float = 0.0
    error: str = ""


def run_process(command, cwd, environment, log):
    """Run one job in its own process group and return its exit code and CPU time with its children."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        expired = threading.Event()

        def expire():
            expired.set()
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(TIMEOUT_MINUTES * 60, expire)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise RunError(f"timed out after {TIMEOUT_MINUTES} minutes")
    return process.returncode, (usage.ru_utime + usage.ru_stime) / 60


def signoff_command(crossing, bench, folder):
    return ["signoff", "sim", bench.config, bench.name, "--corner", crossing.corner,
            "--at", f"vdd={crossing.vdd}", "--at", f"temp={crossing.temp}", "-j", "1",
            "--out", str(folder.relative_to(ROOT))]


def logs(crossing, bench, folder):
    if crossing.plain:
        return [folder / ("command.log" if bench.command else "run.log")]
    runs = sorted((folder / "spec" / bench.name).glob("*"))
    if len(runs) != 1:
        raise RunError(f"signoff left {len(runs)} run folders for {bench.name}, expected one")
    return [runs[0] / ("command.log" if bench.command else "run.log")]


def read_figures(crossing, bench, folder):
    found = {}
    for log in logs(crossing, bench, folder):
        if not log.exists():
            raise RunError(f"no log {log.relative_to(ROOT)}")
        text = log.read_text()
        if crossing.plain and not bench.command:
            bad = [line for line in text.splitlines() if BAD_RUN.search(line)]
            if bad:
                raise RunError(f"ngspice reported '{bad[0].strip()}'")
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    if bench.name == "core_rv":
        found = core_figures(found)
    missing = [name for name in bench.figures if name not in found]
    if missing:
        raise RunError(f"no figure {', '.join(missing)}")
    return found


def read_verdicts(bench, output):
    verdicts = {}
    for line in output.splitlines():
        match = ROW.match(line.strip())
        if match:
            verdicts[match.group(1)] = match.group(2)
    judged = [row["name"] for row in rows() if row["figure"].split(".")[0] == bench.name]
    missing = [name for name in judged if name not in verdicts]
    if missing:
        raise RunError(f"signoff printed no verdict for {', '.join(missing)}")
    return verdicts


def run(crossing, bench, simulate):
    folder = BUILD / "runs" / crossing.name / bench.name
    result = Result(crossing, bench)
    if not crossing.plain:
        log = folder.parent / f"{bench.name}.out"
    else:
        log = folder / ("command.log" if bench.command else "run.log")
    try:
        if crossing.plain:
            command, cwd, environment = plain_setup(crossing, bench, folder) if simulate else ([], ROOT, {})
            result.command = f"{' '.join(command) if command else 'ngspice -b run.sp'}" \
                             f" in build/crossings/runs/{crossing.name}/{bench.name}"
            if bench.command:
                result.command = f"{bench.command} with its header and cells in build/crossings/runs/" \
                                 f"{crossing.name}/{bench.name}"
        else:
            command, cwd, environment = signoff_command(crossing, bench, folder), ROOT, dict(os.environ)
            result.command = " ".join(command)
        if simulate:
            folder.parent.mkdir(parents=True, exist_ok=True)
            started = time.monotonic()
            code, result.cpu_min = run_process(command, cwd, environment, log)
            (folder.parent / f"{bench.name}.cpu").write_text(f"{result.cpu_min:.4f}\n")
            print(f"crossings: {crossing.name} {bench.name} exit {code}, {result.cpu_min:.2f} CPU-min, "
                  f"{(time.monotonic() - started) / 60:.2f} min", flush=True)
        else:
            cpu = folder.parent / f"{bench.name}.cpu"
            if not cpu.exists():
                raise RunError("not run")
            result.cpu_min = float(cpu.read_text())
            code = int((folder.parent / f"{bench.name}.exit").read_text())
        (folder.parent / f"{bench.name}.exit").write_text(f"{code}\n")
        output = log.read_text() if log.exists() else ""
        result.figures = read_figures(crossing, bench, folder)
        if crossing.plain:
            if code != 0:
                raise RunError(f"exit status {code}")
        else:
            result.verdicts = read_verdicts(bench, output)
            if code != 0 and all(v != "missed" for v in result.verdicts.values()):
                raise RunError(f"signoff exit status {code} with no row missed")
    except (RunError, OSError, ValueError) as problem:
        result.error = str(problem)
    return result


# RECORD

def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True,
                          text=True)
    return done.stdout.strip() or "unknown"


def number(value):
    return f"{value:.4g}"


def bench_table(bench, results, limits):
    columns = ["trim_code"] + bench.figures if bench.name == "core_rv" else bench.figures
    head = "| Run | " + " | ".join(columns) + " | Rows judged by signoff | CPU (min) |"
    rule = "|---" * (len(columns) + 3) + "|"
    limit_cells = [limits.get(f"{bench.name}.{name}", BESIDE.get(f"{bench.name}.{name}", "")) for name in columns]
    lines = [head, rule, "| limit | " + " | ".join(limit_cells) + " | | |"]
    for result in results:
        if result.error:
            cells = [""] * len(columns)
            judged = f"**did not run: {result.error}**"
        else:
            cells = [number(result.figures[name]) for name in columns]
            if result.crossing.plain:
                judged = "none, plain ngspice"
            else:
                judged = ", ".join(f"{name} {'**missed**' if verdict == 'missed' else verdict}"
                                   for name, verdict in sorted(result.verdicts.items())) or "none"
        lines.append(f"| {result.crossing.name} | " + " | ".join(cells) + f" | {judged} | {result.cpu_min:.2f} |")
    return "\n".join(lines)


def record(results, revision):
    limits = {}
    for row in rows():
        text = limit_text(row)
        if text:
            limits.setdefault(row["figure"], f"{text} ({row['name']})")
    runs = ["| Run | MOS | R and C | vdd (V) | temp (C) | Simulated by |", "|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        how = f"signoff sim, corner {crossing.corner} moved by --at" if crossing.corner else "plain ngspice"
        if crossing.compare:
            how += f", to compare with {crossing.compare}"
        runs.append(f"| {crossing.name} | {crossing.mos} | {crossing.passives} | {crossing.vdd} | {crossing.temp} "
                    f"| {how} |")
    sections = []
    for bench in BENCHES:
        own = [result for result in results if result.bench is bench]
        sections.append(f"### {bench.name} ({bench.blocks})\n\n{bench_table(bench, own, limits)}")
    failed = [result for result in results if result.error]
    cpu = ["| Bench | Runs | CPU per run (min) | Total (min) |", "|---|---|---|---|"]
    for bench in BENCHES:
        times = [result.cpu_min for result in results if result.bench is bench]
        cpu.append(f"| {bench.name} | {len(times)} | {min(times):.2f} to {max(times):.2f} | {sum(times):.1f} |")
    total = sum(result.cpu_min for result in results)
    text = [
        START,
        f"Generated by scripts/crossings.py (`make crossings`) from the runs of commit {revision}. "
        "Every figure is from the schematic.",
        "",
        "\n".join(runs),
        "",
        "Each run was made by one of these commands, with RUN and BENCH as named in the tables below:",
        "",
        "- sign-off corners: `signoff sim CONFIG BENCH --corner CORNER --at vdd=VDD --at temp=TEMP -j 1 "
        "--out build/crossings/runs/RUN/BENCH`, where CONFIG is signoff/bluewell_sampler.toml, or "
        "build/crossings/setup/core_rv.toml for core_rv",
        "- plain decks: `ngspice -b run.sp` in build/crossings/runs/RUN/BENCH, where run.sp is the bench "
        "with the run's corner libraries, parameters and cells in place of those that signoff supplies",
        "- plain stability: `python3 benches/stability.py` with SIGNOFF_HEADER and SIGNOFF_NETLIST "
        "pointing at the same header and cells in build/crossings/runs/RUN/stability",
        "",
        "\n\n".join(sections),
        "",
        "### CPU time",
        "",
        "\n".join(cpu),
        "",
        f"The {len(results)} runs took {total:.1f} CPU-minutes in all. "
        + (f"{len(failed)} runs did not run." if failed else "Every run ran."),
        END,
    ]
    return "\n".join(text)


def check_record():
    if not RECORD.exists():
        raise SystemExit("crossings: doc/crossings.md is missing")
    text = RECORD.read_text()
    if START not in text or END not in text:
        raise SystemExit("crossings: doc/crossings.md has no crossings marker")
    return text


def write_record(block):
    text = check_record()
    RECORD.write_text(re.sub(re.escape(START) + r".*?" + re.escape(END), lambda _: block, text, flags=re.S))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--from-logs", action="store_true", help="write the record from the last runs")
    parser.add_argument("--only", nargs="*", default=[], help="runs or benches to simulate, record untouched")
    arguments = parser.parse_args()
    simulate = not arguments.from_logs
    revision = commit()
    check_record()

    if simulate:
        try:
            write_core_bench()
        except RunError as problem:
            sys.exit(f"crossings: {problem}")
    jobs = [(crossing, bench) for bench in BENCHES for crossing in CROSSINGS
            if not arguments.only or crossing.name in arguments.only or bench.name in arguments.only]
    if arguments.only and not jobs:
        sys.exit("crossings: --only matched no run or bench")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], simulate), jobs))

    for result in results:
        if result.error:
            print(f"crossings: {result.crossing.name} {result.bench.name} did not run: {result.error}",
                  file=sys.stderr)
    if not arguments.only:
        if simulate:
            (BUILD / "revision").write_text(revision + "\n")
        elif (BUILD / "revision").exists():
            revision = (BUILD / "revision").read_text().strip()
        write_record(record(results, revision))
    print(f"crossings: {len(results)} runs, {sum(r.cpu_min for r in results):.1f} CPU-min")
    if any(result.error for result in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
