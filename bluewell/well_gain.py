"""SFDR of the trimmed channel against the same channel with the switch well tied to vdd."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bluewell import sfdr_figures
from bluewell.decks import CHANNEL, ROOT, laid_in
from bluewell.record import Record, RecordError
from bluewell.timeline import read_timeline

OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
TIMEOUT = 3600


def spiceinit():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {models / name}.osdi" for name in OSDI]) + "\n"


def tie_well(channel):
    """The channel with the core's well pin on vdd; the well generator stays, unloaded."""
    tied, count = re.subn(r"(?m)^(xcore(?: \S+){9}) well ", r"\1 vdd ", channel)
    if count != 1:
        raise RecordError("the core instance was not found in the channel netlist")
    return tied


def deck(header, netlist, channel):
    """The sfdr bench with the given channel, ahead of the signoff header and cell netlists."""
    bench = ROOT / "benches/sfdr.sp"
    title, body = laid_in(bench.read_text(), bench.parent, channel).split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "sfdr.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "sfdr.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if done.returncode != 0:
        raise RecordError(f"{folder}: ngspice exited with {done.returncode}")
    record = Record.read(folder / "sfdr.txt")
    return sfdr_figures.figures(record, read_timeline(folder / "timeline.txt", ["period", "t_record"]))["sfdr_db"]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"well gain: {missing} is not set", file=sys.stderr)
        return 1
    try:
        channel = CHANNEL.read_text()
        variants = {"trimmed": channel, "tied": tie_well(channel)}
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(simulate, folder / name, deck(header, netlist, text)) for name, text in variants.items()}
            sfdr = {name: future.result() for name, future in futures.items()}
    except (RecordError, subprocess.TimeoutExpired) as error:
        print(f"well gain: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_trimmed_db = {sfdr['trimmed']:.6g}")
    print(f"sfdr_tied_db = {sfdr['tied']:.6g}")
    print(f"sfdr_gain_db = {sfdr['trimmed'] - sfdr['tied']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
