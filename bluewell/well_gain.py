"""SFDR of the channel on the converting stand-in SAR: trimmed, with the switch well tied to vdd, and from the model."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bluewell import junctions, model, model_bench, sfdr_figures
from bluewell.decks import CHANNEL, ROOT, laid_in
from bluewell.model_bench import spiceinit
from bluewell.record import Record, RecordError
from bluewell.timeline import read_timeline

STRESS = ROOT / "benches/sfdr.sp"
CONVERTING = ROOT / "benches/sfdr_converting.sp"
TIED_CORNERS = ("tt",)  # corners of a gain row
MODEL_CORNERS = ("tt", "ss_cold")
TIMEOUT = 3600


def tie_well(channel):
    """The channel with the core's well pin on vdd; the well generator stays, unloaded."""
    tied, count = re.subn(r"(?m)^(xcore(?: \S+){9}) well ", r"\1 vdd ", channel)
    if count != 1:
        raise RecordError("the core instance was not found in the channel netlist")
    return tied


def deck(bench, header, netlist, channel):
    """An sfdr deck with the given channel, ahead of the signoff header and cell netlists."""
    title, body = laid_in(bench.read_text(), bench.parent, channel).split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def simulate(folder, bench, text):
    """Runs one sfdr deck in its own folder and returns the figures of its 128 held samples."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / bench.name).write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", bench.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if done.returncode != 0:
        raise RecordError(f"{folder}: ngspice exited with {done.returncode}")
    record = Record.read(folder / f"{bench.stem}.txt")
    result = sfdr_figures.figures(record, read_timeline(folder / "timeline.txt", ["period", "t_record"]))
    result["forward_bias_v"] = junctions.figures(folder, ["run"])["forward_bias_v"]
    return result


def modelled(folder, header, netlist, corner):
    """The model's figures on the converting load, from its block simulations run one at a time."""
    parameters = model_bench.characterise(folder, header, netlist, corner, mismatch=False, jobs=1)
    parameters.write(folder / "model_parameters.json")
    return model.sfdr_figures(model.Parameters.read(folder / "model_parameters.json"), load="converting")


def runs(corner):
    """The runs that a corner needs: the trimmed channel always, the tied one and the model at their corners."""
    return ["trimmed"] + (["tied"] if corner in TIED_CORNERS else []) + (["model"] if corner in MODEL_CORNERS else [])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"well gain: {missing} is not set", file=sys.stderr)
        return 1
    try:
        channel = CHANNEL.read_text()
        work = {
            "trimmed": lambda: simulate(folder / "trimmed", CONVERTING, deck(CONVERTING, header, netlist, channel)),
            "tied": lambda: simulate(folder / "tied", CONVERTING, deck(CONVERTING, header, netlist, tie_well(channel))),
            "model": lambda: modelled(folder / "model", header, netlist, corner),
        }
        # two workers, so that no more than two ngspice processes run at once
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(work[name]) for name in runs(corner)}
            results = {name: future.result() for name, future in futures.items()}
    except (RecordError, model_bench.BenchError, model.ParameterError, OSError, subprocess.TimeoutExpired) as error:
        print(f"well gain: {error}", file=sys.stderr)
        return 1

    trimmed = results["trimmed"]
    figures = {
        "sfdr_converting_db": trimmed["sfdr_db"],
        "converting_spur_bin": trimmed["sfdr_spur_bin"],
        "converting_image_dbc": trimmed["image_dbc"],
        "converting_hd3_dbc": trimmed["hd3_dbc"],
        "conversion_change_mv": trimmed["conversion_change_mv"],
        "converting_read_to_drive_ps": trimmed["read_to_drive_ps"],
        "converting_drive_to_bottom_rise_ps": trimmed["drive_to_bottom_rise_ps"],
        "drive_end_gap_mv": trimmed["drive_end_gap_mv"],
        "converting_forward_bias_v": trimmed["forward_bias_v"],
    }
    if "tied" in results:
        tied = results["tied"]
        figures["sfdr_tied_db"] = tied["sfdr_db"]
        figures["tied_spur_bin"] = tied["sfdr_spur_bin"]
        figures["tied_image_dbc"] = tied["image_dbc"]
        figures["tied_hd3_dbc"] = tied["hd3_dbc"]
        figures["sfdr_gain_db"] = trimmed["sfdr_db"] - tied["sfdr_db"]
    if "model" in results:
        figures["model_sfdr_converting_db"] = results["model"]["sfdr_db"]
        figures["model_converting_spur_bin"] = results["model"]["spur_bin"]
        figures["model_converting_hd3_dbc"] = results["model"]["hd3_dbc"]
        figures["model_error_converting_db"] = results["model"]["sfdr_db"] - trimmed["sfdr_db"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
