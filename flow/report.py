import json
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "hr_counter" / "base"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}

SECTION = re.compile(r"^=== (\S+) (\S+)$", re.M)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


class ReportError(Exception):
    pass


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route log is not JSON: {error}")
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"route log has no usable drc_errors count: {count!r}")
    return count


def path_slack(block, corner, delay):
    # Every path must come from the corner and analysis its section is named after.
    corners = re.findall(r"^Corner: (\S+)$", block, re.M)
    types = re.findall(r"^Path Type: (\S+)$", block, re.M)
    slacks = SLACK.findall(block)
    if not slacks:
        raise ReportError(f"no slack line for {corner} {delay}")
    if len(corners) != len(slacks) or len(types) != len(slacks):
        raise ReportError(f"{corner} {delay}: {len(slacks)} slacks, {len(corners)} corners, {len(types)} path types")
    if set(corners) != {corner} or set(types) != {delay}:
        raise ReportError(f"section {corner} {delay} holds paths of {sorted(set(corners))} {sorted(set(types))}")
    values = []
    for number, state in slacks:
        try:
            value = float(number)
        except ValueError:
            raise ReportError(f"unreadable slack {number!r} for {corner} {delay}")
        if (value < 0) != (state == "VIOLATED"):
            raise ReportError(f"slack {number} marked {state} for {corner} {delay}")
        values.append(value)
    return min(values)


def corner_slacks(text):
    parts = SECTION.split(text)
    if parts[0].strip():
        raise ReportError("text before the first section")
    slacks = {}
    for corner, check, block in zip(parts[1::3], parts[2::3], parts[3::3]):
        if check not in CHECKS or (corner, check) in slacks:
            raise ReportError(f"unexpected section {corner} {check}")
        slacks[(corner, check)] = path_slack(block, corner, CHECKS[check])
    wanted = {(corner, check) for corner in CORNERS for check in CHECKS}
    if set(slacks) != wanted:
        raise ReportError(f"sections {sorted(slacks)} instead of {sorted(wanted)}")
    return slacks


def figures(work):
    logs = Path(work) / "logs" / STAGE
    reports = Path(work) / "reports" / STAGE
    found = {"route_violations": route_violations((logs / "5_2_route.json").read_text())}
    slacks = corner_slacks((reports / "6_final_slack.rpt").read_text())
    for check in CHECKS:
        found[f"{check}_slack_ns"] = min(slacks[(corner, check)] for corner in CORNERS)
    for (corner, check), value in sorted(slacks.items()):
        found[f"{check}_slack_{corner}_ns"] = value
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: report.py WORK_HOME")
    try:
        found = figures(sys.argv[1])
    except (OSError, ReportError) as error:
        sys.exit(f"flow report: {error}")
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
