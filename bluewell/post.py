"""Figures printed by a bench's post script, as `name = number` lines."""

import os
import sys
from pathlib import Path

from bluewell import junctions as junction_figures
from bluewell.record import Record, RecordError
from bluewell.timeline import read_timeline


def run(bench, figures, timeline_names, junctions=True, folder=None):
    """Prints the bench's figures; with `junctions`, also the forward bias of the junctions that the deck's run read."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = Record.read(folder / f"{bench}.txt")
        timeline = read_timeline(folder / "timeline.txt", timeline_names)
        result = figures(record, timeline)
        if junctions:
            result.update(junction_figures.figures(folder, ["run"]))
            result["edge_step_ps"] = 1e12 * junction_figures.edge_step(record)
    except RecordError as error:
        print(f"{bench} figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
