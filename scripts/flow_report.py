#!/usr/bin/env python3
"""Routing violations and corner slacks of the conversion control's flow."""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build/flow"
STEM = "sky130hd/scira_ctrl/base"
DRC_METRIC = "detailedroute__route__drc_errors"
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def route_violations(path):
    """Detailed-route DRC count from the routing step's metrics."""
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"missing routing metrics {path}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable routing metrics {path}: {error}") from None
    if DRC_METRIC not in metrics:
        raise ReportError(f"{path} has no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: {DRC_METRIC} is {count!r}")
    return count


def section(text, name, path):
    """Lines of one '== name' section of a corner report."""
    lines = None
    for line in text.splitlines():
        if line.startswith("== "):
            if lines is not None:
                break
            if line[3:].strip() == name:
                lines = []
        elif lines is not None:
            lines.append(line)
    if lines is None:
        raise ReportError(f"{path} has no {name} section")
    return lines


def worst_slack(path, corner, check):
    """Worst slack over the paths of one check in one corner's report."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReportError(f"missing timing report {path}") from None
    if not re.search(rf"^corner {corner}\s*$", text, re.M):
        raise ReportError(f"{path} is not the {corner} corner's report")
    slacks = []
    for line in section(text, check, path):
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{path}: unreadable slack line '{line.strip()}'")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{path}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{path}: the {check} section holds no path")
    return min(slacks)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow", type=Path, default=FLOW, help="the flow's work folder")
    args = parser.parse_args(argv)
    reports = args.flow / "reports" / STEM
    try:
        print(f"flow_report: reading {args.flow}")
        figures = {
            "route_violations": route_violations(args.flow / "logs" / STEM / "5_2_route.json"),
            "setup_slack_ns": worst_slack(reports / "scira_slow.rpt", "slow", "setup"),
            "hold_slack_ns": worst_slack(reports / "scira_fast.rpt", "fast", "hold"),
        }
    except (ReportError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
