#!/usr/bin/env python3
import argparse
import math
import re
import sys

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
VIOLATION = re.compile(r"violation type: \S")
TIMING = re.compile(r"lock_detector timing: corner (\S+) setup (\S+) ns hold (\S+) ns")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path} ({error.strerror})")
    except UnicodeDecodeError:
        raise FigureError(f"{path} is not a text file")


# ROUTING

def route_violations(drc_report, route_log):
    """Violations in the detailed router's report, which must agree with the last count in its log."""
    log = read_text(route_log)
    if ROUTE_DONE not in log:
        raise FigureError(f"{route_log} does not show detailed routing completed")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FigureError(f"{route_log} holds no violation count")

    violations = 0
    for number, line in enumerate(read_text(drc_report).splitlines(), 1):
        if not line.strip() or line[0].isspace():
            continue
        if not VIOLATION.match(line):
            raise FigureError(f"{drc_report} line {number} is not a violation record: {line.strip()}")
        violations += 1

    if violations != int(counts[-1]):
        raise FigureError(f"{drc_report} lists {violations} violations, {route_log} ends on {counts[-1]}")
    return violations


# TIMING

def corner_slacks(path):
    """(corner, setup, hold) in ns from one timing log."""
    found = []
    for line in read_text(path).splitlines():
        if not line.startswith("lock_detector timing:"):
            continue
        match = TIMING.fullmatch(line.strip())
        if not match:
            raise FigureError(f"{path} has an unreadable timing line: {line.strip()}")
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise FigureError(f"{path} has slack that is not a number: {line.strip()}")
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise FigureError(f"{path} has slack that is not finite: {line.strip()}")
        found.append((match.group(1), setup, hold))
    if len(found) != 1:
        raise FigureError(f"{path} holds {len(found)} timing lines, one expected")
    return found[0]


def worst_slacks(paths, corners):
    """Worst setup and hold slack over the logs, which must cover each corner exactly once."""
    results = [corner_slacks(path) for path in paths]
    seen = sorted(corner for corner, _, _ in results)
    if seen != sorted(corners):
        raise FigureError(f"timing logs cover corners {', '.join(seen)}, expected {', '.join(sorted(corners))}")
    return min(setup for _, setup, _ in results), min(hold for _, _, hold in results)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Route and timing figures of the lock detector flow")
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--corner", action="append", required=True, help="a corner that must be timed")
    parser.add_argument("--timing-log", action="append", required=True, help="an OpenSTA log of timing.tcl")
    options = parser.parse_args(arguments)
    try:
        violations = route_violations(options.drc_report, options.route_log)
        setup, hold = worst_slacks(options.timing_log, options.corner)
    except FigureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
