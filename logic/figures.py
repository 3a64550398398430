#!/usr/bin/env python3
"""Figures of the sequencer's bench and flow runs, printed as name = value."""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FigureError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error


def bench_failures(logs):
    """Sum of the failed checks of each view's log; every log must end with its summary."""
    total = 0
    views = []
    for path in logs:
        text = read(path)
        if re.search(r"timed out|error", text, re.I):
            raise FigureError(f"{path}: the bench stopped with an error or a time-out")
        done = re.findall(r"^bench (\w+) done: failures (\d+)$", text, re.M)
        summary = re.findall(r"^(\w+): (\d+) checks, (\d+) failed$", text, re.M)
        if len(done) != 1 or len(summary) != 1:
            raise FigureError(f"{path}: no single summary of a finished bench")
        view, failed = done[0][0], int(done[0][1])
        if summary[0] != (view, summary[0][1], str(failed)):
            raise FigureError(f"{path}: the two summary lines disagree")
        if int(summary[0][1]) == 0:
            raise FigureError(f"{path}: the bench made no check")
        if view in views:
            raise FigureError(f"{path}: view {view} appears twice")
        views.append(view)
        total += failed
    if not views:
        raise FigureError("no bench log given")
    return total, views


def corner_slacks(text):
    """Worst slack of each corner and check from sections headed '== CORNER CHECK'."""
    slacks = {}
    key = None
    for line in text.splitlines():
        line = line.strip()
        header = re.fullmatch(r"== (\w+) (\w+)", line)
        if header:
            key = (header.group(1), header.group(2))
            if key in slacks:
                raise FigureError(f"section {line} appears twice")
            slacks[key] = []
            continue
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise FigureError(f"the timing report has an error: {line}")
        if key is None or not line or line.startswith(("Group", "[INFO", "[WARNING")) or set(line) == {"-"}:
            continue
        row = re.fullmatch(r"(\S+)\s+(-?\d+(?:\.\d+)?(?:e-?\d+)?)", line)
        if not row:
            raise FigureError(f"unread line in the timing report: {line}")
        slacks[key].append(float(row.group(2)))
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slacks.get((corner, check))
            if not values:
                raise FigureError(f"no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(values)
    return worst


def worst_slacks(text):
    worst = corner_slacks(text)
    return tuple(min(worst[(corner, check)] for corner in CORNERS) for check in CHECKS)


def route_violations(drc_report, route_metrics, route_log):
    """Detailed-routing DRC markers, which the report and the metrics must agree on, plus antenna nets."""
    markers = len(re.findall(r"^violation type:", read(drc_report), re.M))
    try:
        metrics = json.loads(read(route_metrics))
        counted = int(metrics["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError) as error:
        raise FigureError(f"{route_metrics}: no DRC count ({error})") from error
    if counted != markers:
        raise FigureError(f"{counted} DRC errors in the metrics against {markers} in {drc_report}")
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", read(route_log))
    if not antennas:
        raise FigureError(f"{route_log}: no antenna check after routing")
    return markers + int(antennas[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench")
    bench.add_argument("logs", nargs="+")
    flow = commands.add_parser("flow")
    flow.add_argument("timing")
    flow.add_argument("drc_report")
    flow.add_argument("route_metrics")
    flow.add_argument("route_log")
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            failures, views = bench_failures(args.logs)
            for path in args.logs:
                print(next(line for line in read(path).splitlines() if " checks, " in line))
            print(f"failures = {failures}")
        else:
            setup, hold = worst_slacks(read(args.timing))
            violations = route_violations(args.drc_report, args.route_metrics, args.route_log)
            print(f"setup_slack_ns = {setup:.4f}")
            print(f"hold_slack_ns = {hold:.4f}")
            print(f"route_violations = {violations}")
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
