import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATES = {"-early": 0.95, "-late": 1.05}


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


# ROUTING
# The router's own count closes its log, and the report lists each violation.
# Both are read, and they must agree.

def route_violations(reports, logs):
    log = read(logs / "5_2_route.log")
    if "DRT-0198" not in log:
        raise ReportError("detailed routing did not complete (no DRT-0198 in 5_2_route.log)")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("no violation count in 5_2_route.log")
    logged = int(counts[-1])

    report = read(reports / "5_route_drc.rpt")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed == 0 and report.strip():
        raise ReportError("5_route_drc.rpt has content but no violation could be parsed")
    if listed != logged:
        raise ReportError(f"5_route_drc.rpt lists {listed} violations, the log counts {logged}")
    return logged


# TIMING

def worst_slack(path, corner):
    text = read(path)
    paths = text.split("Startpoint:")[1:]
    if not paths:
        raise ReportError(f"no timing path in {path}")
    slacks = []
    for block in paths:
        named = re.search(r"^Corner: (\S+)", block, re.MULTILINE)
        if not named or named.group(1) != corner:
            raise ReportError(f"a path in {path} is not at corner {corner}")
        found = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", block, re.MULTILINE)
        if not found:
            raise ReportError(f"a path in {path} has no slack line")
        slacks.append(float(found.group(1)))
    return min(slacks)


def check_constraints(reports):
    sdc = read(reports / "timing_read.sdc")
    for option, value in DERATES.items():
        found = re.search(rf"^set_timing_derate {option} (\d+(?:\.\d+)?)\s*$", sdc, re.MULTILINE)
        if not found or abs(float(found.group(1)) - value) > 1e-6:
            raise ReportError(f"the timer did not hold set_timing_derate {option} {value}")

    # check_setup prints nothing when every endpoint is constrained.
    unchecked = read(reports / "timing_check.rpt").strip()
    if unchecked:
        raise ReportError("check_setup found unconstrained or broken timing:\n" + unchecked)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports", type=Path, required=True)
    parser.add_argument("--logs", type=Path, required=True)
    args = parser.parse_args()

    try:
        violations = route_violations(args.reports, args.logs)
        check_constraints(args.reports)
        setup = min(worst_slack(args.reports / f"timing_setup_{corner}.rpt", corner) for corner in CORNERS)
        hold = min(worst_slack(args.reports / f"timing_hold_{corner}.rpt", corner) for corner in CORNERS)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
