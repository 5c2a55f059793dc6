#!/usr/bin/env python3
import argparse
import importlib.util
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bluewell.decks import CHANNEL, laid_in  # noqa: E402

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

BUILD = ROOT / "build" / "power_split"
BENCH = ROOT / "benches" / "power_split.sp"
DATASHEET = ROOT / "doc" / "datasheet.md"
START, END = "<!-- power split: scripts/power_split.py -->", "<!-- end of power split -->"
SOURCES = ("spice", "xschem", "rtl", "benches", "scripts/power_split.py")
SUM_TOLERANCE = 0.002  # of the total, for the sense currents against the supply current

# Instances that draw from vdd, each with its own sense source, in table order
BLOCKS = {
    "xclock": "clock_gen",
    "xboot_p": "bootstrap_p",
    "xboot_n": "bootstrap_n",
    "xcore": "core",
    "xwell": "well_bias",
    "xcm": "cm_buffer",
    "xbias": "bias_gen",
    "xsequencer": "wake_sequencer",
}
HIERARCHY = {"xanalog"}  # passes vdd down to blocks that have their own sense sources

STATES = {
    "awake": crossings.Crossing("awake", "tt", "typ", 1.2, 27),
    "asleep": crossings.Crossing("asleep", "ff", "bcs", 1.32, 100),
}


class SplitError(Exception):
    pass


# SPLIT CHANNEL

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_channel(text):
    """The channel netlist with every block's vdd pin on a 0 V sense source of its own."""
    out, found = [], []
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            out.append(line)
            continue
        name = words[0].lower()
        nodes = [word for word in words[1:] if "=" not in word]
        if name.startswith("x"):
            nodes = nodes[:-1]
        if name in BLOCKS:
            if nodes.count("vdd") != 1:
                raise SplitError(f"{name} has {nodes.count('vdd')} vdd pins where one is expected")
            block = BLOCKS[name]
            out.append(" ".join(f"vdd_{block}" if word == "vdd" else word for word in words))
            out.append(f"vsense_{block} vdd vdd_{block} 0")
            found.append(name)
        elif "vdd" in nodes and name not in HIERARCHY:
            raise SplitError(f"{name} draws from vdd but is not a block with a sense source")
        else:
            out.append(line)
    missing = [name for name in BLOCKS if found.count(name) != 1]
    if missing:
        raise SplitError(f"the channel has no single instance {', '.join(missing)}")
    return "\n".join(out)


def bench_blocks(text):
    return set(re.findall(r"vsense_(\w+)\)", text))


# RUNS

def deck(state):
    condition = STATES[state]
    bench = BENCH.read_text()
    named = bench_blocks(bench)
    if named != set(BLOCKS.values()):
        raise SplitError(f"{BENCH.name} measures {sorted(named)}, the split has {sorted(BLOCKS.values())}")
    lines = laid_in(bench, BENCH.parent, split_channel(CHANNEL.read_text())).splitlines()
    header = crossings.header(condition) + [f".param asleep={int(state == 'asleep')}"]
    return "\n".join([lines[0]] + header + crossings.cells() + lines[1:]) + "\n"


def simulate(state):
    folder = BUILD / state
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(crossings.spiceinit())
    (folder / "run.sp").write_text(deck(state))
    with open(folder / "run.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    (folder / "cpu_minutes").write_text(f"{minutes:.3f}\n")
    print(f"power split: {state} ran in {minutes:.1f} CPU-min, exit {process.returncode}")
    if process.returncode != 0:
        raise SplitError(f"ngspice exited with {process.returncode} in {folder}")


def read(state):
    condition = STATES[state]
    folder = BUILD / state
    for name in ("run.log", "cpu_minutes"):
        if not (folder / name).exists():
            raise SplitError(f"{folder / name} is missing; run the split without --from-logs")
    log = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in log.splitlines() if crossings.BAD_RUN.search(line)]
    if bad:
        raise SplitError(f"{state}: {bad[0].strip()}")
    found = {}
    for line in log.splitlines():
        match = crossings.FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    needed = ["total_ua", "ready_v"] + [f"{block}_ua" for block in BLOCKS.values()]
    missing = [name for name in needed if name not in found]
    if missing:
        raise SplitError(f"{state}: the run printed no {', '.join(missing)}")

    # ready must be high over the whole awake window and low asleep
    ready = found["ready_v"] / condition.vdd
    if (state == "awake" and ready < 0.99) or (state == "asleep" and ready > 0.01):
        raise SplitError(f"{state}: ready averages {found['ready_v']:.3f} V over the window")

    currents = {block: found[f"{block}_ua"] for block in BLOCKS.values()}
    total = found["total_ua"]
    if abs(sum(currents.values()) - total) > SUM_TOLERANCE * abs(total):
        raise SplitError(f"{state}: the blocks add up to {sum(currents.values()):.4f} uA against {total:.4f} uA")
    return {"currents": currents, "total": total, "vdd": condition.vdd,
            "minutes": float((folder / "cpu_minutes").read_text())}


# RECORD

def revision():
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True,
                             text=True)
    if head.returncode != 0 or changed.returncode != 0:
        raise SplitError("git could not name the commit")
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


def table(results, commit):
    awake, asleep = results["awake"], results["asleep"]
    rows = []
    for block in BLOCKS.values():
        current, sleeping = awake["currents"][block], asleep["currents"][block]
        rows.append(f"| {block} | {current:.2f} | {current * awake['vdd']:.1f} | {100 * current / awake['total']:.1f} "
                    f"| {sleeping:.3f} | {100 * sleeping / asleep['total']:.1f} |")
    rows.append(f"| whole channel | {awake['total']:.2f} | {awake['total'] * awake['vdd']:.1f} | 100 "
                f"| {asleep['total']:.3f} | 100 |")
    return "\n".join([
        f"Written by scripts/power_split.py (`make power-split`) from plain ngspice runs of benches/power_split.sp at "
        f"commit {commit}, every cell on its schematic (core included) and the sequencer from its synthesised "
        f"netlist. CPU time: {awake['minutes']:.1f} min awake and {asleep['minutes']:.1f} min asleep, one thread a run.",
        "",
        "| Block | Awake (uA) | Awake (uW) | Awake share (%) | Asleep (uA) | Asleep share (%) |",
        "|---|---|---|---|---|---|",
        *rows,
    ])


def write_table(block):
    if not DATASHEET.exists():
        raise SplitError(f"{DATASHEET.relative_to(ROOT)} is missing")
    text = DATASHEET.read_text()
    if START not in text or END not in text:
        raise SplitError(f"{DATASHEET.relative_to(ROOT)} has no power split markers")
    DATASHEET.write_text(re.sub(re.escape(START) + r".*?" + re.escape(END), lambda _: f"{START}\n{block}\n{END}", text,
                                flags=re.S))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--from-logs", action="store_true", help="write the table from the last runs")
    arguments = parser.parse_args()
    try:
        if arguments.from_logs:
            if not (BUILD / "revision").exists():
                raise SplitError(f"{BUILD / 'revision'} is missing; run the split without --from-logs")
            commit = (BUILD / "revision").read_text().strip()
        else:
            commit = revision()
            BUILD.mkdir(parents=True, exist_ok=True)
            with ThreadPoolExecutor(max_workers=2) as pool:
                list(pool.map(simulate, STATES))
            (BUILD / "revision").write_text(commit + "\n")
        results = {state: read(state) for state in STATES}
        write_table(table(results, commit))
    except (SplitError, crossings.RunError, OSError) as problem:
        sys.exit(f"power split: {problem}")
    for state, result in results.items():
        print(f"power split: {state} {result['total']:.3f} uA in all, {result['minutes']:.1f} CPU-min")


if __name__ == "__main__":
    main()
