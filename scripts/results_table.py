#!/usr/bin/env python3
"""Writes the README's results table from a sign-off run's spec/values.csv and report.json."""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
STRETCH = re.compile(r"stretch row (\S+), (.+?): ")
# Benches whose decks hold the core, which the models configuration simulates from its extracted layout
CORE_BENCHES = {"channel", "sfdr", "well_gain", "bandwidth", "offset", "noise", "stability", "powerdown"}
START, END = "<!-- results: scripts/results_table.py -->", "<!-- end of results -->"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "none"


def rows():
    specs = []
    for path in ("signoff/bluewell_sampler.limits.toml", "signoff/bluewell_sampler.toml"):
        specs += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return specs


def table(run, label):
    values = {}
    with open(run / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            corner = next((c for c in CORNERS if entry["where"].startswith(c)), entry["where"])
            values.setdefault(entry["row"], {}).setdefault(corner, []).append((float(entry["value"]), entry["netlist"]))
    report = json.loads((run / "report.json").read_text())
    status = {}
    for item in report["checks"]["spec"]["items"]:
        status[item["name"]] = item["status"]
    stretch = dict(STRETCH.match(note).groups() for note in report["checks"]["spec"]["notes"] if STRETCH.match(note))
    lines = [f"Figures from {label}. Each corner shows the worst value over its conditions and samples.", "",
             "| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Result | From |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows():
        name = row["name"]
        found = values.get(name, {})
        cells, sources = [], set()
        for corner in CORNERS:
            entries = found.get(corner, [])
            bench = row["figure"].split(".")[0]
            sources |= {"RTL" if bench == "sequencer" else
                        "routed layout (OpenROAD flow)" if bench == "sequencer_flow" else
                        "extracted core, schematic elsewhere" if bench in CORE_BENCHES and source == "schematic" else source
                        for _, source in entries}
            if not entries:
                cells.append("")
                continue
            numbers = [value for value, _ in entries]
            worst = min(numbers) if "min" in row and "max" not in row else max(numbers)
            cells.append(f"{worst:.4g}")
        result = {"pass": "met", "fail": "not met"}.get(status.get(name), "")
        if row.get("stretch"):
            result = f"{stretch.get(name, 'no verdict in the report')} (stretch)"
        elif not found:
            result = "not measured"
        lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {result} | {', '.join(sorted(sources)) or 'not run'} |")
    return "\n".join(lines)


def main(run="build/signoff/bluewell_sampler", label="the last sign-off run"):
    readme = ROOT / "README.md"
    text = readme.read_text()
    block = f"{START}\n{table(ROOT / run, label)}\n{END}"
    if START not in text:
        sys.exit("results table: README has no results marker")
    readme.write_text(re.sub(re.escape(START) + r".*?" + re.escape(END), lambda _: block, text, flags=re.S))


if __name__ == "__main__":
    main(*sys.argv[1:])
