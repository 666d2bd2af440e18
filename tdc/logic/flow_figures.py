#!/usr/bin/env python3
# ------------------------------------------------------------------
# flow_figures.py   slack and routing figures from the flow
# ------------------------------------------------------------------
"""Print the worst setup and hold slack and the routing violations of a flow run."""

import json
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


def load(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"flow_figures.py: cannot read {path}: {error}")


def figure(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, (int, float)):
        sys.exit(f"flow_figures.py: {key} missing from {path}")
    return value


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: flow_figures.py WORK_HOME")
    logs = Path(sys.argv[1], "logs", "sky130hd", "sequencer", "base")

    # OpenSTA reports the worst path over every corner that was read, so
    # both corners must appear in the final report's own log.
    report_log = logs / "6_report.log"
    try:
        text = report_log.read_text()
    except OSError as error:
        sys.exit(f"flow_figures.py: cannot read {report_log}: {error}")
    for corner in CORNERS:
        if f"-corner {corner}" not in text:
            sys.exit(f"flow_figures.py: corner {corner} not read in {report_log}")

    report = load(logs / "6_report.json")
    route = load(logs / "5_2_route.json")
    setup = figure(report, "finish__timing__setup__ws", logs / "6_report.json")
    hold = figure(report, "finish__timing__hold__ws", logs / "6_report.json")
    violations = figure(route, "detailedroute__route__drc_errors", logs / "5_2_route.json")

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {int(violations)}")


if __name__ == "__main__":
    main()
