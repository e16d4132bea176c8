#!/usr/bin/env python3
"""Figures of the routed logic from the flow's reports, printed as name = number."""

import argparse
import math
import re
import sys

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
AREA = re.compile(rf"^Design area ({NUMBER}) um\^2 ", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class ReportError(ValueError):
    pass


def read_slacks(text, where="report"):
    """Worst setup and hold slack (ns) of one corner's report_worst_slack lines."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"{where}: worst slack {kind} given twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise ReportError(f"{where}: worst slack {kind} is {value!r}, not a number")
        found[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{where}: no worst slack {kind} line")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the corners, from {corner: report text}."""
    if not reports:
        raise ReportError("no corner reports")
    slacks = [read_slacks(text, corner) for corner, text in reports.items()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def read_route_violations(text, where="detailed route log"):
    """Violations the detailed router left after its last iteration."""
    if ROUTED not in text:
        raise ReportError(f"{where}: detailed routing did not complete")
    counts = VIOLATIONS.findall(text[: text.index(ROUTED)])
    if not counts:
        raise ReportError(f"{where}: no violation count before the end of routing")
    return int(counts[-1])


def read_area(text, where="report"):
    """Standard-cell area (um2) from report_design_area."""
    areas = AREA.findall(text)
    if len(areas) != 1:
        raise ReportError(f"{where}: expected one design area line, found {len(areas)}")
    return float(areas[0])


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", action="append", required=True, metavar="CORNER=LOG",
                        help="an OpenSTA log of the routed design at one corner")
    parser.add_argument("--route", required=True, metavar="LOG",
                        help="the detailed router's log")
    args = parser.parse_args(argv)

    try:
        reports = {}
        for item in args.sta:
            corner, _, path = item.partition("=")
            if not corner or not path:
                raise ReportError(f"--sta {item!r}: expected CORNER=LOG")
            reports[corner] = read_text(path)
        setup, hold = worst_slacks(reports)
        area = read_area(reports[next(iter(reports))], args.sta[0])
        violations = read_route_violations(read_text(args.route), args.route)
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
