"""Figures of the wake sequencer's OpenROAD flow, read from the flow's own reports."""

import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
CORNER_LINE = re.compile(r"^Corner: (\S+)$")
ENTRY_LINE = re.compile(r"^violation type: \S.*$")
DETAIL_LINE = re.compile(r"^\s+(srcs:.*|bbox = \(.*\) - \(.*\) on Layer \S+)$")

# A slack this large means that no path was constrained at that corner.
UNCONSTRAINED_NS = 1e6

# The corner report rounds to four decimals and the metrics do not.
AGREEMENT_NS = 1e-3


class FlowReportError(ValueError):
    """A flow report that is missing, incomplete or not in the flow's format."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{source}: '{text}' is not finite")
    return value


def route_violations(path):
    """Count of violations in the detailed router's DRC report; an empty report means none."""
    count, details = 0, 0
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        if ENTRY_LINE.match(line):
            if count and not details:
                raise FlowReportError(f"{path}:{line_number}: the violation above has no srcs or bbox")
            count, details = count + 1, 0
        elif DETAIL_LINE.match(line) and count:
            details += 1
        else:
            raise FlowReportError(f"{path}:{line_number}: not a DRC report line: {line.strip()[:60]}")
    if count and not details:
        raise FlowReportError(f"{path}: the last violation has no srcs or bbox")
    return count


def corner_slacks(path):
    """Worst setup (max) and hold (min) slack of each corner, in ns."""
    slacks, corner = {}, None
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        source = f"{path}:{line_number}"
        if found := CORNER_LINE.match(line):
            corner = found[1]
            if corner in slacks:
                raise FlowReportError(f"{source}: corner {corner} appears twice")
            slacks[corner] = {}
        elif found := SLACK_LINE.match(line):
            if corner is None:
                raise FlowReportError(f"{source}: a slack before any corner")
            if found[1] in slacks[corner]:
                raise FlowReportError(f"{source}: {found[1]} slack of corner {corner} appears twice")
            value = number(found[2], source)
            if abs(value) >= UNCONSTRAINED_NS:
                raise FlowReportError(f"{source}: no constrained {found[1]} path at corner {corner}")
            slacks[corner][found[1]] = value
        else:
            raise FlowReportError(f"{source}: not a slack report line: {line[:60]}")
    for corner in CORNERS:
        for kind in ("max", "min"):
            if kind not in slacks.get(corner, {}):
                raise FlowReportError(f"{path}: no {kind} slack for corner {corner}")
    return slacks


def worst_slacks(path):
    """Worst setup and hold slack over the slow and fast corners, in ns."""
    slacks = corner_slacks(path)
    return min(slacks[corner]["max"] for corner in CORNERS), min(slacks[corner]["min"] for corner in CORNERS)


def metrics(path):
    try:
        values = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return values


def metric(values, key, source):
    if key not in values:
        raise FlowReportError(f"{source}: no metric {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{source}: metric {key} is '{value}', not a number")
    return number(str(value), f"{source}: {key}")


def figures(reports, logs):
    """route_violations, setup_slack_ns and hold_slack_ns, worst over the slow and fast corners."""
    reports, logs = Path(reports), Path(logs)

    # ROUTING
    drc_report = reports / "5_route_drc.rpt"
    violations = route_violations(drc_report)
    route_log = logs / "5_2_route.json"
    counted = metric(metrics(route_log), "detailedroute__route__drc_errors", route_log)
    if counted != violations:
        raise FlowReportError(f"{drc_report} lists {violations} violations but {route_log} counts {counted:g}")

    # TIMING
    slack_report = reports / "6_corner_slack.rpt"
    setup, hold = worst_slacks(slack_report)

    # The final metrics hold the worst slack over all corners, so they must agree.
    final_log = logs / "6_report.json"
    final = metrics(final_log)
    for name, value, key in (("setup", setup, "finish__timing__setup__ws"), ("hold", hold, "finish__timing__hold__ws")):
        reported = metric(final, key, final_log)
        if abs(reported - value) > AGREEMENT_NS:
            raise FlowReportError(f"{slack_report} gives worst {name} slack {value:.4f} ns but {final_log} gives {reported:.4f} ns")

    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}
