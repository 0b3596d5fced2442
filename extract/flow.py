"""Slack and routing violations of the sequencer flow"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (\w+)\s*$", re.MULTILINE)
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)\.")
VIOLATION_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTE_DONE = "Complete detail routing."


class ReportError(Exception):
    """A flow report is missing or cannot be read."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None


def worst_slack(path, path_type):
    """Least slack of an OpenSTA report_checks report whose paths are all of path_type."""
    text = read(path)
    types = PATH_TYPE.findall(text)
    slacks = SLACK.findall(text)
    if not types:
        raise ReportError(f"{path}: no timing path found")
    if any(found != path_type for found in types):
        raise ReportError(f"{path}: path type {' '.join(types)}, expected {path_type}")
    if len(slacks) != len(types):
        raise ReportError(f"{path}: {len(types)} paths but {len(slacks)} slack lines")
    for value, state in slacks:
        if (float(value) < 0 and state == "MET") or (float(value) > 0 and state == "VIOLATED"):
            raise ReportError(f"{path}: slack {value} marked {state}")
    return min(float(value) for value, _ in slacks)


def route_violations(log_path, drc_path):
    """Violations left by the detailed router, from its log and its DRC report."""
    log = read(log_path)
    if ROUTE_DONE not in log:
        raise ReportError(f"{log_path}: detailed routing did not complete")
    counts = VIOLATION_COUNT.findall(log)
    if not counts:
        raise ReportError(f"{log_path}: no violation count")
    entries = len(VIOLATION_ENTRY.findall(read(drc_path)))
    return max(int(counts[-1]), entries)


def extract(reports, logs):
    """Worst setup and hold slack over the corners, and the routing violations."""
    reports, logs = Path(reports), Path(logs)
    slack = {}
    for check, path_type in CHECKS.items():
        for corner in CORNERS:
            slack[check, corner] = worst_slack(reports / f"timing_{corner}_{check}.rpt", path_type)
    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    return slack, violations


def report(slack, violations):
    lines = [f"flow: {corner} {check} slack {value:.3f} ns" for (check, corner), value in slack.items()]
    for check in CHECKS:
        worst = min(value for (name, _), value in slack.items() if name == check)
        lines.append(f"{check}_slack_ns = {worst:.3f}")
    lines.append(f"violations = {violations}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m extract.flow",
        description="Worst setup and hold slack over the slow and fast corners, and the "
        "detailed-routing violations, from the sequencer flow's reports and logs",
    )
    parser.add_argument("reports", help="folder with timing_CORNER_CHECK.rpt and 5_route_drc.rpt")
    parser.add_argument("logs", help="folder with 5_2_route.log")
    arguments = parser.parse_args(argv)
    try:
        slack, violations = extract(arguments.reports, arguments.logs)
    except ReportError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    print(report(slack, violations))
    return 0


if __name__ == "__main__":
    sys.exit(main())
