#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# seq_figures.py  slack and routing figures of the sequencer flow
# -----------------------------------------------------------------------------
"""Usage: seq_figures.py --slow LOG --fast LOG --route-report RPT --route-log LOG

Any missing file, garbled line or disagreement raises FigureError and exits
non-zero before a figure is printed.
"""

import argparse
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")

SLACK = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$")
TIME_UNIT = re.compile(r"^\s*time\s+(\S+)\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")

# Lines of one violation in the detailed router's report
VIOLATION_START = re.compile(r"^violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"^\s+(srcs:.*|comment:.*|bbox = \(.*\) - \(.*\) on Layer \S+)\s*$")


class FigureError(Exception):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    return path, path.read_text()


# -----------------------------------------------------------------------------
# OpenSTA log
# -----------------------------------------------------------------------------

def read_slack(path):
    """Worst setup and hold slack in ns from one corner's OpenSTA log."""
    path, text = read_text(path)
    slack = {}
    units = []
    for line in text.splitlines():
        if line.startswith("worst slack"):
            match = SLACK.match(line)
            if not match:
                raise FigureError(f"{path}: unparsed line '{line}'")
            try:
                value = float(match.group(2))
            except ValueError:
                raise FigureError(f"{path}: unparsed slack '{line}'") from None
            if not math.isfinite(value):
                raise FigureError(f"{path}: slack that is not finite '{line}'")
            if match.group(1) in slack:
                raise FigureError(f"{path}: second worst slack {match.group(1)}")
            slack[match.group(1)] = value
        match = TIME_UNIT.match(line)
        if match:
            units.append(match.group(1))

    # report_units must have put time in ns, the unit of the figures
    if units != ["1ns"]:
        raise FigureError(f"{path}: time unit {units or 'missing'}, 1ns expected")
    for kind in ("max", "min"):
        if kind not in slack:
            raise FigureError(f"{path}: no worst slack {kind}")
    return slack["max"], slack["min"]


# -----------------------------------------------------------------------------
# Detailed router
# -----------------------------------------------------------------------------

def count_violations(report, log):
    """Violations in the router's report, checked against its last count."""
    report, text = read_text(report)
    count = 0
    inside = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if VIOLATION_START.match(line):
            count += 1
            inside = True
        elif inside and VIOLATION_DETAIL.match(line):
            continue
        else:
            raise FigureError(f"{report}: unparsed line '{line}'")

    # An empty report also follows a router that stopped early, so the
    # router's own last count must agree.
    log, text = read_text(log)
    counts = [int(match.group(1)) for match in map(ROUTER_COUNT.search, text.splitlines()) if match]
    if not counts:
        raise FigureError(f"{log}: no violation count of the detailed router")
    if counts[-1] != count:
        raise FigureError(f"{report}: {count} violations, but the router's last count is {counts[-1]}")
    return count


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(slow, fast, route_report, route_log):
    values = {}
    for corner, path in zip(CORNERS, (slow, fast)):
        setup, hold = read_slack(path)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    values["route_violations"] = count_violations(route_report, route_log)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and routing figures of the sequencer flow")
    parser.add_argument("--slow", required=True, help="OpenSTA log at the slow Liberty corner")
    parser.add_argument("--fast", required=True, help="OpenSTA log at the fast Liberty corner")
    parser.add_argument("--route-report", required=True, help="detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.slow, arguments.fast, arguments.route_report, arguments.route_log)
    except FigureError as error:
        print(f"seq_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
