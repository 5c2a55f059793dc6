#!/usr/bin/env python3
"""Writes the README's results table from a sign-off run's spec/values.csv and report.json."""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = "signoff/bluewell_sampler.limits.toml"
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
    for path in (LIMITS, "signoff/bluewell_sampler.toml"):
        specs += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return specs


def least_margin(row, numbers):
    """The value nearest its limit, or furthest past it; on a two-sided row either side can be the worst."""
    def margin(value):
        sides = [value - row["min"]] if "min" in row else []
        sides += [row["max"] - value] if "max" in row else []
        return min(sides) if sides else -value
    return min(numbers, key=margin)


def measured(run):
    """Each row with its worst value at every corner, its result and where its figures come from."""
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
    found_rows = []
    for row in rows():
        name = row["name"]
        found = values.get(name, {})
        cells, sources = [], set()
        for corner in CORNERS:
            entries = found.get(corner, [])
            bench = row["figure"].split(".")[0]
            sources |= {"RTL" if bench == "sequencer" else
                        "routed layout (OpenROAD flow)" if bench == "sequencer_flow" else
                        "model, parameters from the extracted core" if bench == "model" else
                        "model against the extracted core" if bench == "model_check" else
                        "extracted core, schematic elsewhere" if bench in CORE_BENCHES and source == "schematic" else source
                        for _, source in entries}
            if not entries:
                cells.append("")
                continue
            numbers = [value for value, _ in entries]
            worst = least_margin(row, numbers)
            cells.append(f"{worst:.4g}")
        result = {"pass": "met", "fail": "not met"}.get(status.get(name), "")
        if row.get("stretch"):
            result = f"{stretch.get(name, 'no verdict in the report')} (stretch)"
        elif not found:
            result = "not measured"
        found_rows.append((row, cells, result, ", ".join(sorted(sources)) or "not run"))
    return found_rows


def table(run, label, datasheet=False):
    """Every row with what its figure is; the datasheet keeps the specification's rows and adds the bench."""
    specified = {row["name"] for row in tomllib.loads((ROOT / LIMITS).read_text()).get("spec", [])}
    columns = ["Row", "Figure", "Limit", "Unit"] + CORNERS + ["Result"] + (["Bench"] if datasheet else []) + ["From"]
    lines = [f"Figures from {label}. Each corner shows the worst value over its conditions and samples.", "",
             "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for row, cells, result, source in measured(run):
        if datasheet and row["name"] not in specified:
            continue
        bench = [row["figure"].split(".")[0]] if datasheet else []
        lines.append("| " + " | ".join([row["name"], row.get("about", ""), limit(row), row.get("unit", "")] + cells
                                       + [result] + bench + [source]) + " |")
    return "\n".join(lines)


def write_block(path, block):
    text = path.read_text()
    if START not in text or END not in text:
        sys.exit(f"results table: {path.relative_to(ROOT)} has no results marker")
    path.write_text(re.sub(re.escape(START) + r".*?" + re.escape(END), lambda _: f"{START}\n{block}\n{END}", text,
                           flags=re.S))


def main():
    arguments = sys.argv[1:]
    datasheet = "--datasheet" in arguments
    run, label = ([word for word in arguments if word != "--datasheet"] + [None, None])[:2]
    run = ROOT / (run or "build/signoff/bluewell_sampler")
    label = label or "the last sign-off run"
    write_block(ROOT / "doc" / "datasheet.md" if datasheet else ROOT / "README.md", table(run, label, datasheet))


if __name__ == "__main__":
    main()
