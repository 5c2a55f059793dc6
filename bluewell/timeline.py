"""Named instants that a bench writes as `name value` lines."""

from pathlib import Path

from bluewell.record import RecordError


def read_timeline(path, names):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such timeline")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RecordError(f"{path}:{number}: expected `name value`, got {line!r}")
        try:
            found[words[0].lower()] = float(words[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: {words[1]!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {' '.join(missing)}")
    return found
