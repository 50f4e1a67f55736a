#!/usr/bin/env python3
"""Print the flow's worst slacks over its corners and its routing violations."""

import argparse
import math
import re
import sys

SLACK = re.compile(r"^corner\s+(\S+)\s+(setup|hold)\s+(\S+)\s+ns\s*$", re.M)
VIOLATION = re.compile(r"^\s*violation type:", re.M)
ROUTER_COUNT = re.compile(r"Number of violations\s*=\s*(\d+)")
NO_PATH_NS = 1e6


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError("cannot read %s: %s" % (path, error.strerror))


def corner_slacks(text, corner, path):
    """Return {"setup": ns, "hold": ns} from one corner's OpenSTA report."""
    slacks = {}
    for name, check, value in SLACK.findall(text):
        if name != corner:
            raise ReportError("%s: report of corner %s, expected %s" % (path, name, corner))
        try:
            number = float(value)
        except ValueError:
            raise ReportError("%s: %s slack %r is not a number" % (path, check, value))
        # OpenSTA reports 1e30 s when no path is timed
        if not math.isfinite(number) or abs(number) >= NO_PATH_NS:
            raise ReportError("%s: %s slack %r, no path was timed" % (path, check, value))
        if check in slacks:
            raise ReportError("%s: %s slack given twice" % (path, check))
        slacks[check] = number
    for check in ("setup", "hold"):
        if check not in slacks:
            raise ReportError("%s: no %s slack" % (path, check))
    return slacks


def worst_slacks(reports):
    """reports: [(corner, text, path)]. Return the worst setup and hold over them."""
    if len(reports) < 2:
        raise ReportError("both corners are needed, got %d" % len(reports))
    per_corner = {}
    for corner, text, path in reports:
        if corner in per_corner:
            raise ReportError("corner %s given twice" % corner)
        per_corner[corner] = corner_slacks(text, corner, path)
    worst = {check: min(slacks[check] for slacks in per_corner.values())
             for check in ("setup", "hold")}
    return worst, per_corner


def drc_violations(report_text, log_text):
    """Violations in the router's final report, checked against the count in its log."""
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    listed = len(VIOLATION.findall(report_text))
    if listed == 0 and report_text.strip():
        raise ReportError("the detailed router's report is not empty but lists no violation")
    if listed != int(counts[-1]):
        raise ReportError("the router's report lists %d violations, its log %s"
                          % (listed, counts[-1]))
    return listed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", action="append", default=[], metavar="CORNER=REPORT")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    args = parser.parse_args()

    try:
        reports = []
        for entry in args.sta:
            corner, _, path = entry.partition("=")
            if not path:
                raise ReportError("--sta wants CORNER=REPORT, got %r" % entry)
            reports.append((corner, read(path), path))
        worst, per_corner = worst_slacks(reports)
        violations = drc_violations(read(args.drc), read(args.route_log))
    except ReportError as error:
        sys.exit("flow_figures: %s" % error)

    for corner, slacks in per_corner.items():
        for check in ("setup", "hold"):
            print("%s_slack_%s_ns = %.4f" % (check, corner, slacks[check]))
    print("setup_slack_ns = %.4f" % worst["setup"])
    print("hold_slack_ns = %.4f" % worst["hold"])
    print("drc_violations = %d" % violations)


if __name__ == "__main__":
    main()
