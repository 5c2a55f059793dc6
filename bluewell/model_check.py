"""The model's SFDR against the transistors' at the same corner, same input."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from bluewell import model, model_bench, well_gain
from bluewell.decks import CHANNEL
from bluewell.record import RecordError

# The transistors' HD3 at tt lies near -90 dBc, under the floor that reltol 1e-4 leaves in the
# sfdr deck (spurs near -85 dBc in several bins), so this run tightens it tenfold.
SOLVER = (r"(?m)^\.option method=gear reltol=1e-4$", ".option method=gear reltol=1e-5")


def tightened(deck):
    text, count = re.subn(*SOLVER, deck)
    if count != 1:
        raise model_bench.BenchError(f"the sfdr deck has {count} solver option lines where one is expected")
    return text


def main():
    try:
        folder, header, netlist, corner = model_bench.environment()
        with ThreadPoolExecutor(max_workers=1) as pool:
            stress = tightened(well_gain.deck(well_gain.STRESS, header, netlist, CHANNEL.read_text()))
            transistors = pool.submit(well_gain.simulate, folder / "sfdr", well_gain.STRESS, stress)
            parameters = model_bench.characterise(folder / "model", header, netlist, corner, mismatch=False)
            parameters.write(folder / "model_parameters.json")
            modelled = model.sfdr_figures(model.Parameters.read(folder / "model_parameters.json"))
            simulated = transistors.result()
    except (model_bench.BenchError, RecordError, model.ParameterError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model check: {error}", file=sys.stderr)
        return 1
    for name in ("sfdr_db", "hd3_dbc", "image_dbc"):
        print(f"{name.replace('_d', '_transistors_d', 1)} = {simulated[name]:.6g}")
        print(f"{name.replace('_d', '_model_d', 1)} = {modelled[name]:.6g}")
    print(f"sfdr_error_db = {abs(modelled['sfdr_db'] - simulated['sfdr_db']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
