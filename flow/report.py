import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK_REPORT = "reports/ihp-sg13g2/ullage_logic/base/6_corner_slack.rpt"
ROUTE_METRICS = "logs/ihp-sg13g2/ullage_logic/base/5_2_route.json"
SLACK_HEADER = ["corner", "setup_ns", "hold_ns"]


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def corner_slacks(text):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[0] != SLACK_HEADER:
        raise ReportError("slack report does not start with its header")
    slacks = {}
    for fields in rows[1:]:
        if len(fields) != 3:
            raise ReportError(f"slack report line '{' '.join(fields)}' is not a corner and two slacks")
        corner, *values = fields
        if corner in slacks:
            raise ReportError(f"corner {corner} appears twice in the slack report")
        try:
            numbers = tuple(float(value) for value in values)
        except ValueError:
            raise ReportError(f"corner {corner} has no slack: {' '.join(values)}") from None
        if not all(math.isfinite(number) and abs(number) < 1e3 for number in numbers):
            raise ReportError(f"corner {corner} has no timed path: {' '.join(values)}")
        slacks[corner] = numbers
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise ReportError(f"slack report lacks corner {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return setup, hold


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error.msg}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError("route metrics have no count of detailed-route violations")
    return count


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else Path("build/flow")
    try:
        setup, hold = worst_slacks(corner_slacks(read(work / SLACK_REPORT)))
        violations = route_violations(read(work / ROUTE_METRICS))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
