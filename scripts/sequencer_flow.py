#!/usr/bin/env python3
"""Runs the wake sequencer through the OpenROAD flow on sg13g2_stdcell and prints its figures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bluewell.flow_reports import FlowReportError, figures  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow/config.mk"
STAGES = "ihp-sg13g2/wake_sequencer/base"
CORES = 2
TIMEOUT = 1800


def flow_environment():
    # Drop the calling make's flags and jobserver, because the flow's make would take them as its own.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["FLOW_HOME"] = str(FLOW_HOME)
    return environment


def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=flow_environment(), timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowReportError(f"the flow ran past {TIMEOUT} s; see {log_path}") from None
    if done.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-15:]
        raise FlowReportError(f"the flow exited with {done.returncode}; see {log_path}\n" + "\n".join(tail))


def main(folder):
    work = Path(folder).resolve() / "orfs"
    try:
        run_flow(work)
        values = figures(work / "reports" / STAGES, work / "logs" / STAGES)
    except FlowReportError as error:
        print(f"sequencer flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1:] or ["build/flow"])[0]))
