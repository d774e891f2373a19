"""Figures of the sequencer's routed layout, read from the ORFS route log and DRC report and from
the OpenSTA reports that flow/sta.tcl writes at each corner."""
import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(ValueError):
    pass


_ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
_DRC_ENTRY = re.compile(r"^\s*violation type:")
_SLACK = re.compile(r"^(worst|enable) slack (max|min) (\S+)$")
_ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
_CORNER = re.compile(r"^corner (\S+)$")


def route_violations(route_log, drc_report):
    """DRC violations left by the detailed router: its last count in the log, which the DRC
    report must agree with (one 'violation type:' entry per violation)."""
    counts = [int(m.group(1)) for m in map(_ROUTE_COUNT.match, route_log.splitlines()) if m]
    if not counts:
        raise ReportError("route log: no DRT-0199 violation count")
    entries = sum(1 for line in drc_report.splitlines() if _DRC_ENTRY.match(line))
    if entries == 0 and drc_report.strip():
        raise ReportError("DRC report: text but no 'violation type:' entry")
    if entries != counts[-1]:
        raise ReportError(f"DRC report lists {entries} violations, the route log {counts[-1]}")
    return counts[-1]


def _one(values, what):
    if len(values) != 1:
        raise ReportError(f"{len(values)} lines of {what}, expected one")
    return values[0]


def antenna_violations(sta_report):
    """Nets that check_antennas flags in the report."""
    found = [int(m.group(1)) for m in map(_ANTENNA.match, sta_report.splitlines()) if m]
    return _one(found, "ANT-0002 net violations")


def worst_slack(sta_report, corner):
    """Worst setup and hold slack (ns) in one corner's report: the design's, and the clock gate's
    enable path that flow/enable.tcl times on its own."""
    lines = sta_report.splitlines()
    named = [m.group(1) for m in map(_CORNER.match, lines) if m]
    if _one(named, "'corner'") != corner:
        raise ReportError(f"report is for corner {named[0]}, expected {corner}")
    slack = {(kind, delay): [] for kind in ("worst", "enable") for delay in ("max", "min")}
    for m in map(_SLACK.match, lines):
        if m:
            kind, delay, text = m.groups()
            try:
                value = float(text)
            except ValueError:
                raise ReportError(f"{kind} slack {delay}: '{text}' is not a number") from None
            if not math.isfinite(value) or abs(value) > 1e6:
                raise ReportError(f"{kind} slack {delay} is {text}: nothing timed")
            slack[kind, delay].append(value)
    return min(_one(values, f"{kind} slack {delay}") for (kind, delay), values in slack.items())


def figures(route_log, drc_report, slow_reports, fast_reports):
    """The three figures; each corner's slack is the worst over its reports (one per Liberty)."""
    if not slow_reports or not fast_reports:
        raise ReportError("a corner has no timing report")
    drc = route_violations(route_log, drc_report)
    antenna = {antenna_violations(text) for text in slow_reports + fast_reports}
    if len(antenna) != 1:
        raise ReportError("the timing reports give different antenna counts")
    return {
        "violations": drc + antenna.pop(),
        "slack_slow_ns": min(worst_slack(text, "slow") for text in slow_reports),
        "slack_fast_ns": min(worst_slack(text, "fast") for text in fast_reports),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--slow", required=True, action="append", help="repeat for each slow Liberty")
    parser.add_argument("--fast", required=True, action="append", help="repeat for each fast Liberty")
    args = parser.parse_args(argv)
    try:
        route_log, drc = (Path(p).read_text() for p in (args.route_log, args.drc))
        slow = [Path(p).read_text() for p in args.slow]
        fast = [Path(p).read_text() for p in args.fast]
        result = figures(route_log, drc, slow, fast)
    except (OSError, ReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"slack_slow_ns = {result['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
