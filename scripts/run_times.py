#!/usr/bin/env python3
"""CPU minutes of each bench of a sign-off run, from the tables that scripts/cpu_monitor.py writes."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

RUN = re.compile(r"^build/signoff/(?P<config>[^/]+)/(?P<group>[^/]+)/(?P<bench>[^/]+)(?:/(?P<point>[^/]+))?")


def read(path):
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    if not lines or lines[0].split("\t") != ["pid", "command", "folder", "cpu_s"]:
        raise ValueError(f"{path}: not a CPU table")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: {len(fields)} fields where a row has 4")
        rows.append((fields[1], fields[2], float(fields[3])))
    return rows


def runs(rows):
    """CPU seconds of each run: (configuration, group, bench) -> point -> seconds."""
    found = defaultdict(lambda: defaultdict(float))
    for _, folder, seconds in rows:
        match = RUN.match(folder)
        key = (match["config"], match["group"], match["bench"]) if match else ("other", folder, "")
        found[key][match["point"] if match and match["point"] else ""] += seconds
    return found


def table(found):
    lines = ["| Configuration | Check or bench | Runs | CPU minutes, least to most a run | CPU minutes in all |",
             "|---|---|---|---|---|"]
    total = 0.0
    for (config, group, bench), points in sorted(found.items(), key=lambda item: -sum(item[1].values())):
        minutes = sorted(value / 60 for value in points.values())
        total += sum(minutes)
        name = f"{group} {bench}".strip()
        spread = f"{minutes[0]:.1f}" if len(minutes) == 1 else f"{minutes[0]:.1f} to {minutes[-1]:.1f}"
        lines.append(f"| {config} | {name} | {len(minutes)} | {spread} | {sum(minutes):.1f} |")
    lines.append(f"| all | | | | {total:.1f} |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+")
    options = parser.parse_args(arguments)
    try:
        rows = [row for path in options.tables for row in read(path)]
    except ValueError as error:
        print(f"run times: {error}", file=sys.stderr)
        return 1
    print(table(runs(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
