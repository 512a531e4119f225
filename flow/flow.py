#!/usr/bin/env python3
"""dawlatch_logic through the kit's stock OpenROAD flow (ORFS), and its figures.

Runs ORFS on flow/config.mk from empty folders in $SIGNOFF_DIR when set (a sign-off command
bench), else in build/flow, with two threads, and prints from the flow's final reports:

    violations = N        routing DRC and antenna nets (logs/.../5_2_route.json), slew,
                          capacitance and fanout violators and setup and hold endpoints
                          that fail (logs/.../6_report.json)
    setup_slack_ns = X    worst of the slow and fast corners (reports/.../6_corner_slack.rpt)
    hold_slack_ns = X

It exits non-zero if the flow fails or a report is missing or unreadable.
"""
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "dawlatch_logic"
CORNERS = ("slow", "fast")
THREADS = 2
# the flow's metrics that count as violations: (file in logs, key)
VIOLATIONS = [
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("6_report.json", "finish__timing__drv__max_slew"),
    ("6_report.json", "finish__timing__drv__max_cap"),
    ("6_report.json", "finish__timing__drv__max_fanout"),
    ("6_report.json", "finish__timing__drv__setup_violation_count"),
    ("6_report.json", "finish__timing__drv__hold_violation_count"),
]
SLACK_REPORT = "6_corner_slack.rpt"
SLACK_LINE = re.compile(r"^(\w+)\s+(setup|hold)\s+(\S+)\s*$")
# OpenSTA's worst slack where no path is constrained
NO_PATH = 1e6


class ReportError(Exception):
    pass


def folders(work):
    """The flow's logs, reports and results folders of this design under work."""
    return {kind: pathlib.Path(work) / kind / PLATFORM / DESIGN / "base"
            for kind in ("logs", "objects", "reports", "results")}


def metric(path, key):
    """One integer metric of a flow stage's JSON; the last of repeated keys counts."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        raise ReportError(f"{path} can't be read: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{path} holds no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def violations(logs):
    return sum(metric(pathlib.Path(logs) / name, key) for name, key in VIOLATIONS)


def slacks(path):
    """The worst setup and hold slack over CORNERS from the corner slack report, in ns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{path}: unexpected line {line!r}")
        corner, check, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: {corner} {check} slack {text!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise ReportError(f"{path}: no {check} path is constrained at {corner}")
        found[(corner, check)] = value
    missing = [f"{c} {k}" for c in CORNERS for k in ("setup", "hold") if (c, k) not in found]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)} slack")
    return (min(found[(c, "setup")] for c in CORNERS),
            min(found[(c, "hold")] for c in CORNERS))


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")
    work = pathlib.Path(work).resolve()
    for folder in folders(work).values():
        shutil.rmtree(folder, ignore_errors=True)
    home = work / "home"
    home.mkdir(parents=True, exist_ok=True)
    # tools keep their history in HOME: inside the run's folder
    env = dict(os.environ, HOME=str(home))
    log = work / "flow.log"
    start = time.monotonic()
    with open(log, "w") as out:
        status = subprocess.run(
            ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             f"NUM_CORES={THREADS}", "finish"],
            stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    seconds = time.monotonic() - start
    if status:
        raise ReportError(f"the flow exited with {status}, see {log}")
    print(f"flow.py: the flow took {seconds:.0f} s, log {log}", file=sys.stderr)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    try:
        run_flow(work)
        paths = folders(work)
        if not (paths["results"] / "6_final.v").is_file():
            raise ReportError("the flow wrote no 6_final.v")
        count = violations(paths["logs"])
        setup, hold = slacks(paths["reports"] / SLACK_REPORT)
    except ReportError as error:
        sys.exit(f"flow.py: {error}")
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
