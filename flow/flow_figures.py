#!/usr/bin/env python3
# Flow figures

import argparse
import math
import re
import sys
from pathlib import Path

CLOCKS = ("clk_ref", "fb_clk")
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

# Largest believable slack in ns; OpenSTA prints about 1e30 for a path it does not constrain
SLACK_LIMIT_NS = 1e6


class ReportError(Exception):
    pass


def route_violations(text):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", text, re.MULTILINE)
    if not counts:
        raise ReportError("the router log has no violation count")

    # Take the count of the last pass, which must have finished
    last = text.rfind("Number of violations")
    if "Complete detail routing" not in text[last:]:
        raise ReportError("the router log ends before detailed routing completed")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise ReportError(f"unreadable violation count '{counts[-1]}'")
    return int(counts[-1])


def time_unit_ns(text):
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.MULTILINE)
    if len(units) != 1:
        raise ReportError(f"expected one time unit, found {len(units)}")
    match = re.fullmatch(r"(\d+(?:\.\d+)?)?(fs|ps|ns|us)", units[0])
    if not match:
        raise ReportError(f"unknown time unit '{units[0]}'")
    return float(match.group(1) or 1) * TIME_UNITS_NS[match.group(2)]


def corner_slacks(text, corner):
    """Worst setup and hold slack in ns over every group of both clocks."""
    corners = re.findall(r"^corner (\S+)\s*$", text, re.MULTILINE)
    if corners != [corner]:
        raise ReportError(f"the report is not of corner {corner} alone (found {corners})")
    scale = time_unit_ns(text)

    # Read every slack line, refusing any that does not parse
    worst = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in ("max", "min"):
            raise ReportError(f"unparsed slack line '{line}'")
        try:
            value = float(fields[3]) * scale
        except ValueError:
            raise ReportError(f"no slack in '{line}'") from None
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise ReportError(f"slack out of range in '{line}'")
        key = (fields[1], fields[2])
        worst[key] = min(worst.get(key, value), value)

    # Require both checks of both clocks
    for check in ("max", "min"):
        for clock in CLOCKS:
            if (check, clock) not in worst:
                raise ReportError(f"no {check} slack for {clock} at {corner}")
    setup = min(value for (check, _), value in worst.items() if check == "max")
    hold = min(value for (check, _), value in worst.items() if check == "min")
    return setup, hold


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's figures from its router log and timing reports")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--timing", action="append", default=[], metavar="CORNER=REPORT", required=True)
    arguments = parser.parse_args(argv)
    status = 0

    # Route violations
    try:
        print(f"route_violations = {route_violations(read_text(arguments.route_log))}", flush=True)
    except ReportError as error:
        print(f"flow_figures: {arguments.route_log}: {error}", file=sys.stderr)
        status = 1

    # Slack at each corner
    for item in arguments.timing:
        corner, _, path = item.partition("=")
        try:
            setup, hold = corner_slacks(read_text(path), corner)
        except ReportError as error:
            print(f"flow_figures: {path}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"setup_slack_{corner}_ns = {setup:.6f}")
        print(f"hold_slack_{corner}_ns = {hold:.6f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
