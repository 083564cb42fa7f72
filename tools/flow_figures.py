#!/usr/bin/env python3
"""Figures of the last phasegen flow run (tools/flow.sh): route violations, and the worse setup and
hold slack of its slow and fast corners. A missing or unreadable report is an error."""
import json
import re
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent.parent / "build" / "flow"
LOGS = FLOW / "logs" / "ihp-sg13g2" / "phasegen" / "base"
RESULTS = FLOW / "results" / "ihp-sg13g2" / "phasegen" / "base"


class FlowError(Exception):
    pass


def route_violations():
    """Detailed-route DRC errors plus antenna violations on the routed block."""
    if not (RESULTS / "6_final.odb").is_file():
        raise FlowError(f"{RESULTS / '6_final.odb'} is missing, the flow did not finish")
    metrics = LOGS / "5_2_route.json"
    try:
        drc = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no route DRC count in {metrics}: {error}")

    log = LOGS / "5_2_route.log"
    antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", log.read_text() if log.is_file() else "")
    if not antenna:
        raise FlowError(f"no antenna check in {log}")
    return int(drc) + int(antenna[-1])


def slack(corner, name):
    path = FLOW / "timing" / f"{corner}.figures"
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    found = re.findall(rf"^{name} (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise FlowError(f"{path} gives {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise FlowError(f"{path}: {name} is {found[0]}, no path was timed")


def main():
    print(f"route_violations = {route_violations()}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = {corner: slack(corner, name) for corner in ("slow", "fast")}
        for corner, value in values.items():
            print(f"{corner} {name} {value:.3f}")
        print(f"{name} = {min(values.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
