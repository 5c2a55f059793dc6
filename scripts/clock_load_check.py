#!/usr/bin/env python3
"""Clock-to-bottom delay and track length of the channel bench against its twin with the sequencer's outputs driven."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bluewell.decks import ROOT, laid_in  # noqa: E402

BUILD = ROOT / "build" / "clock_load"
CORNERS = ("tt", "ss_hot")
FIGURES = ("clock_to_bottom_ps", "track_ns")
LIMIT_PS = 10
BENCHES = ("channel_sequencer", "channel_driven")
CELLS = ["clock_gen", "bootstrap", "core", "well_bias", "cm_buffer", "bias_gen"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def decks():
    """The channel deck and its driven twin, both at the reltol of the other benches.

    The twin has the sequencer replaced by the awake fixture's driven outputs and clock load. Both
    run at reltol 1e-4 because at the channel bench's own 1e-3 its edge times move by up to 25 ps.
    """
    bench = ROOT / "benches" / "channel.sp"
    text, options = re.subn(r"(?m)^\.option method=gear reltol=1e-3$", ".option method=gear reltol=1e-4", bench.read_text())
    twin, fixtures = re.subn(r"(?m)^\.include channel_fixture\.sp$", ".include awake_fixture.sp", text)
    twin, duts = re.subn(r"(?m)^xdut .* bluewell_sampler\n", "", twin)
    if options != 1 or fixtures != 1 or duts != 1:
        sys.exit("clock load check: the channel bench no longer has one reltol option, one fixture include and one channel instance")
    sequencer = laid_in(text, bench.parent) + "\n"
    title, body = laid_in(twin, bench.parent).split("\n", 1)
    title = title.replace("bluewell_sampler channel:", "bluewell_sampler channel, sequencer outputs driven by the bench:")
    return {"channel_sequencer": sequencer, "channel_driven": title + "\n" + body.replace("xdut.xanalog.", "xdut.") + "\n"}


def config():
    cells = "".join(f'\n[[cell]]\nname = "{cell}"\nschematic = "build/xschem/{cell}.spice"\n' for cell in CELLS)
    return f"""include = "signoff/bluewell_sampler.limits.toml"
name = "clock_load"
{cells}
[[cell]]
name = "wake_sequencer"
schematic = "build/rtl/wake_sequencer.spice"

[[bench]]
name = "channel_sequencer"
deck = "{(BUILD / 'channel_sequencer.sp').relative_to(ROOT)}"
post = "python3 -m bluewell.channel_figures"
minutes = 120

[[bench]]
name = "channel_driven"
deck = "{(BUILD / 'channel_driven.sp').relative_to(ROOT)}"
post = "python3 -m bluewell.channel_figures"
minutes = 120
"""


def figures(folder):
    """Figures that a run printed, from the deck's log and the post script's."""
    logs = [folder / "run.log", folder / "post.log"]
    if not all(log.is_file() for log in logs):
        sys.exit(f"clock load check: {folder} lacks a run or post log")
    found = {}
    for line in "\n".join(log.read_text(errors="replace") for log in logs).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        sys.exit(f"clock load check: {folder} printed no {' '.join(missing)}")
    return found


def simulate(bench):
    """One bench at both corners, in a folder of its own, so that either can be run again alone."""
    command = ["signoff", "sim", str((BUILD / "check.toml").relative_to(ROOT)), bench, "-j", "2",
               "--corner", ",".join(CORNERS), "--out", str((BUILD / bench).relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (BUILD / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"clock load check: signoff sim of {bench} failed, see {BUILD / f'{bench}.log'}")


def main():
    benches = [name for name in BENCHES if name in sys.argv[1:]] or list(BENCHES)
    if "--from-logs" not in sys.argv[1:]:
        BUILD.mkdir(parents=True, exist_ok=True)
        for name, text in decks().items():
            (BUILD / f"{name}.sp").write_text(text)
        (BUILD / "check.toml").write_text(config())
        with ThreadPoolExecutor(max_workers=len(benches)) as pool:
            list(pool.map(simulate, benches))
    worst = 0.0
    print("| Corner | Bench | clock to bottom fall (ps) | track (ns) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        found = {bench: figures(BUILD / bench / "spec" / bench / corner) for bench in BENCHES}
        for bench, values in found.items():
            print(f"| {corner} | {bench} | {values['clock_to_bottom_ps']:.1f} | {values['track_ns']:.4f} |")
        real, driven = found["channel_sequencer"], found["channel_driven"]
        worst = max(worst, abs(real["clock_to_bottom_ps"] - driven["clock_to_bottom_ps"]),
                    1e3 * abs(real["track_ns"] - driven["track_ns"]))
    print(f"largest difference = {worst:.1f} ps (at most {LIMIT_PS} ps)")
    return 0 if worst <= LIMIT_PS else 1


if __name__ == "__main__":
    sys.exit(main())
