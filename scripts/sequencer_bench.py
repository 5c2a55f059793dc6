#!/usr/bin/env python3
"""Runs the wake_sequencer testbench in Icarus and in Verilator and prints its figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/wake_sequencer.sv", ROOT / "tests/sequencer/tb_wake_sequencer.sv"]
TOP = "tb_wake_sequencer"
TIMEOUT = 600


def run(command, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    return done.returncode, done.stdout + done.stderr


def icarus(folder):
    code, log = run(["iverilog", "-g2012", "-o", "tb.vvp", *map(str, SOURCES)], folder)
    if code:
        return None, log
    return run(["vvp", "-n", "tb.vvp"], folder)[1], log


def verilator(folder):
    code, log = run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", TOP, "-Mdir", "obj", "-o", "tb", *map(str, SOURCES)], folder)
    if code:
        return None, log
    return run([str(folder / "obj/tb")], folder)[1], log


def counts(output):
    match = re.search(r"^(\d+) passed, (\d+) failed$", output or "", re.M)
    return (int(match[1]), int(match[2])) if match else None


def main(folder):
    folder = Path(folder).resolve()
    failures, unknowns = 0, None
    for name, simulate in (("icarus", icarus), ("verilator", verilator)):
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        output, log = simulate(place)
        (place / "run.log").write_text(log + (output or ""))
        result = counts(output)
        if result is None:
            print(f"sequencer bench: {name} gave no result; see {place / 'run.log'}", file=sys.stderr)
            return 1
        failures += result[1]
        if name == "icarus":
            found = re.search(r"^reset_unknowns = (\d+)$", output, re.M)
            if not found:
                print("sequencer bench: icarus printed no reset_unknowns", file=sys.stderr)
                return 1
            unknowns = int(found[1])
        print(f"checks_{name} = {result[0] + result[1]}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1:] or ["build/rtl/sequencer_bench"])[0]))
