"""Stock flow figures"""
import argparse
import json
import re
import sys
from pathlib import Path

from jalcmx import measure

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}") from error


def drc_violations(report_path, metrics_path):
    report = read_text(report_path)
    lines = report.splitlines()

    # count the router's violations and their boxes
    violations = sum(1 for line in lines if line.startswith("violation type:"))
    boxes = sum(1 for line in lines if line.strip().startswith("bbox ="))
    if boxes != violations:
        raise measure.MeasureError(f"{report_path} has {violations} violations and {boxes} boxes")
    if violations == 0 and report.strip():
        raise measure.MeasureError(f"{report_path} holds text but no violation")

    # check the count against the router's own metric
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"{metrics_path} is not JSON: {error}") from error
    counted = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(counted, int):
        raise measure.MeasureError(f"{metrics_path} has no detailedroute__route__drc_errors count")
    if counted != violations:
        raise measure.MeasureError(f"the router counts {counted} violations, its report {violations}")
    return violations


def worst_slack(report_path, delay):
    lines = read_text(report_path).splitlines()

    # refuse a report with open constraints
    warnings = [line for line in lines if line.startswith("Warning")]
    if warnings:
        raise measure.MeasureError(f"{report_path}: {warnings[0]}")
    if any(line.strip() == "No paths found." for line in lines):
        raise measure.MeasureError(f"{report_path} has no paths")

    # take the worst of the paths, each of the expected type
    types = [match.group(1) for match in map(PATH_TYPE.match, lines) if match]
    slacks = [float(match.group(1)) for match in map(SLACK.match, lines) if match]
    if not slacks:
        raise measure.MeasureError(f"{report_path} has no slack")
    if len(types) != len(slacks) or set(types) != {delay}:
        raise measure.MeasureError(f"{report_path} has {len(slacks)} slacks on path types {types}, "
                                   f"expected {delay} paths only")
    return min(slacks)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed router's violation report")
    parser.add_argument("--route-metrics", required=True, help="detailed router's metrics")
    parser.add_argument("--setup", required=True, help="max-delay report at the slow corner")
    parser.add_argument("--hold", required=True, help="min-delay report at the fast corner")
    options = parser.parse_args(argv)
    return measure.print_figures("flow", lambda: {
        "drc_violations": drc_violations(options.drc, options.route_metrics),
        "setup_slack_ns": worst_slack(options.setup, "max"),
        "hold_slack_ns": worst_slack(options.hold, "min"),
    })


if __name__ == "__main__":
    sys.exit(main())
