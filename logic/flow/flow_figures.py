#!/usr/bin/env python3
"""Slack and route figures of the register's flow, from register_slack.rpt and the route step's metrics."""

import json
import re
import sys

CORNERS = ("slow", "fast")
CORNER_LINE = re.compile(
    r"corner (\S+) setup_slack_ns (-?\d+(?:\.\d+)?) hold_slack_ns (-?\d+(?:\.\d+)?)")
ROUTE_KEY = "detailedroute__route__drc_errors"


class FigureError(Exception):
    pass


def read_slack(text):
    """Setup and hold slack of each corner; every line but comments must be a corner line."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = CORNER_LINE.fullmatch(line)
        if not match:
            raise FigureError(f"slack report line {number} not understood: {line!r}")
        corner = match.group(1)
        if corner in slack:
            raise FigureError(f"corner {corner} twice in the slack report")
        slack[corner] = (float(match.group(2)), float(match.group(3)))
    if sorted(slack) != sorted(CORNERS):
        raise FigureError(f"slack report has corners {sorted(slack)}, wanted {sorted(CORNERS)}")
    return slack


def read_route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FigureError(f"route metrics lack {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{ROUTE_KEY} is {count!r}, not a count")
    return count


def figures(slack_text, route_text):
    slack = read_slack(slack_text)
    return {
        "setup_slack_ns": min(setup for setup, _ in slack.values()),
        "hold_slack_ns": min(hold for _, hold in slack.values()),
        "route_violations": read_route_violations(route_text),
    }, slack


def main(slack_path, route_path):
    try:
        with open(slack_path) as slack_file, open(route_path) as route_file:
            values, slack = figures(slack_file.read(), route_file.read())
    except (OSError, FigureError) as error:
        print(f"register flow figures: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in slack.items():
        print(f"corner {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: flow_figures.py SLACK_REPORT ROUTE_METRICS", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
