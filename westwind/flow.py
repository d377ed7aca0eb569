import argparse
import math
import re
import sys
from pathlib import Path

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", re.M)
MARKER = re.compile(r"^\s*violation type:", re.M)
SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)\s*$", re.M)

# OpenSTA reports a worst slack of 1e30 when no path is constrained
LARGEST_SLACK = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text(errors="replace")


def routing_violations(drc_report, route_log):
    log = read_text(route_log)
    counts = list(ROUTE_COUNT.finditer(log))
    if not counts:
        raise FlowError(f"{route_log}: no final count of routing violations")
    final = counts[-1]
    logged = int(final.group(1))

    # an empty report is what the router writes for a clean design
    listed = len(MARKER.findall(read_text(drc_report)))
    if listed != logged:
        raise FlowError(f"{drc_report}: {listed} violations listed, but the route log counts {logged}")

    antenna = ANTENNA_NETS.findall(log, final.end())
    if not antenna:
        raise FlowError(f"{route_log}: no antenna check after detailed routing")
    return logged + int(antenna[-1])


def worst_slack(sta_log):
    text = read_text(sta_log)
    found = {}
    for match in SLACK.finditer(text):
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"{sta_log}: {kind} slack printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"{sta_log}: {kind} slack '{value}' is not a number") from None
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"{sta_log}: no {kind} slack")
        if not math.isfinite(found[kind]) or abs(found[kind]) >= LARGEST_SLACK:
            raise FlowError(f"{sta_log}: {kind} slack {found[kind]} means no constrained path")
    return min(found["setup"], found["hold"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m westwind.flow")
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
    args = parser.parse_args(argv)

    try:
        figures = {
            "violations": routing_violations(args.drc_report, args.route_log),
            "slack_slow_ns": worst_slack(args.slow),
            "slack_fast_ns": worst_slack(args.fast),
        }
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
