#!/usr/bin/env python3
"""Violations and worst slack of the control's ORFS run, from its final reports."""
import json
import math
import pathlib
import sys

STAGE = pathlib.Path("ihp-sg13g2") / "converter_control" / "base"
CORNERS = ("slow", "fast")

# routing DRC, antenna and electrical counts that make up the violations figure
COUNTED = (
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("5_2_route.json", "detailedroute__antenna__violating__pins"),
    ("6_report.json", "finish__timing__drv__max_slew"),
    ("6_report.json", "finish__timing__drv__max_cap"),
    ("6_report.json", "finish__timing__drv__max_fanout"),
)


def number(text, where):
    """A finite float; an unconstrained slack (1e30 in OpenSTA) counts as missing."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) >= 1e6:
        raise ValueError(f"{where}: {text} is no timed slack")
    return value


def read_corners(text):
    """Setup and hold slack of each corner from 6_corners.rpt."""
    slack = {}
    for line in text.splitlines():
        if not line.startswith("corner "):
            continue
        parts = line.split()
        if len(parts) != 4 or parts[2] not in ("setup_slack_ns", "hold_slack_ns"):
            raise ValueError(f"6_corners.rpt: unreadable line '{line}'")
        key = (parts[1], parts[2])
        if key in slack:
            raise ValueError(f"6_corners.rpt: {parts[2]} of {parts[1]} given twice")
        slack[key] = number(parts[3], f"6_corners.rpt {parts[1]} {parts[2]}")
    for corner in CORNERS:
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if (corner, name) not in slack:
                raise ValueError(f"6_corners.rpt: no {name} for corner {corner}")
    return slack


def read_count(metrics, name, where):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{where}: {name} is {value!r}, not a count")
    return value


def summarise(work):
    """Return (violations, setup_slack_ns, hold_slack_ns) of the run in work."""
    work = pathlib.Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    metrics = {}
    violations = 0
    for file, name in COUNTED:
        if file not in metrics:
            try:
                metrics[file] = json.loads((logs / file).read_text())
            except (OSError, json.JSONDecodeError) as error:
                raise ValueError(f"{file}: {error}") from None
        violations += read_count(metrics[file], name, file)

    try:
        slack = read_corners((reports / "6_corners.rpt").read_text())
    except OSError as error:
        raise ValueError(f"6_corners.rpt: {error}") from None
    setup = min(slack[(corner, "setup_slack_ns")] for corner in CORNERS)
    hold = min(slack[(corner, "hold_slack_ns")] for corner in CORNERS)
    return violations, setup, hold


def main(argv):
    if len(argv) != 1:
        print("usage: report.py FLOW_WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        violations, setup, hold = summarise(argv[0])
    except ValueError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
