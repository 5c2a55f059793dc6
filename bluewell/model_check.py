"""The model's SFDR against the transistors' at the same corner, same input."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from bluewell import model, model_bench, well_gain
from bluewell.decks import CHANNEL
from bluewell.record import RecordError


def main():
    try:
        folder, header, netlist, corner = model_bench.environment()
        with ThreadPoolExecutor(max_workers=1) as pool:
            stress = well_gain.deck(well_gain.STRESS, header, netlist, CHANNEL.read_text())
            transistors = pool.submit(well_gain.simulate, folder / "sfdr", well_gain.STRESS, stress)
            parameters = model_bench.characterise(folder / "model", header, netlist, corner, mismatch=False)
            parameters.write(folder / "model_parameters.json")
            modelled = model.sfdr_figures(model.Parameters.read(folder / "model_parameters.json"))["sfdr_db"]
            simulated = transistors.result()["sfdr_db"]
    except (model_bench.BenchError, RecordError, model.ParameterError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model check: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_transistors_db = {simulated:.6g}")
    print(f"sfdr_model_db = {modelled:.6g}")
    print(f"sfdr_error_db = {abs(modelled - simulated):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
