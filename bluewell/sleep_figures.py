"""Junction forward bias of the channel asleep, from its operating point with the clock held low and high."""

import os
import sys
from pathlib import Path

from bluewell import junctions
from bluewell.record import RecordError

LABELS = ("clock_low", "clock_high")
FALLBACK = "transient op started"


def figures(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise RecordError(f"{log}: no simulator log")
    if FALLBACK in log.read_text(errors="replace").lower():
        raise RecordError("an operating point did not converge and ngspice fell back to a transient, which is no sleep level")
    return junctions.figures(folder, LABELS)


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(folder)
    except RecordError as error:
        print(f"sleep figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main((sys.argv[1:] or [None])[0]))
