#!/usr/bin/env python3
"""Stock ORFS flow of the calibration logic, with its worst slacks and violations."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"


def stop(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_metrics(path):
    if not path.exists():
        stop(f"{path} is missing")
    return json.loads(path.read_text())


def metric(report, key):
    value = report.get(key)
    if value in (None, "N/A", "ERR"):
        stop(f"no metric {key} in the flow's reports")
    return float(value)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        stop("FLOW_HOME does not hold the ORFS flow")
    if shutil.which("make") is None:
        stop("make is not on the PATH")

    # a fresh work folder each run, since make would otherwise keep stale results
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"

    with log.open("w") as output:
        result = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"],
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        stop(f"the flow failed with exit code {result.returncode}; see {log}")

    # worst over both Liberty corners, with the SDC's derate
    logs = work / "logs" / "ihp-sg13g2" / "calib" / "base"
    finish = read_metrics(logs / "6_report.json")
    routed = read_metrics(logs / "5_2_route.json")

    setup = metric(finish, "finish__timing__setup__ws")
    hold = metric(finish, "finish__timing__hold__ws")
    violations = (metric(routed, "detailedroute__route__drc_errors")
                  + metric(routed, "detailedroute__antenna__violating__nets")
                  + metric(finish, "finish__timing__drv__setup_violation_count")
                  + metric(finish, "finish__timing__drv__hold_violation_count"))

    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    print(f"violations = {int(violations)}")


if __name__ == "__main__":
    main()
