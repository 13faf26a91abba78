"""Worst slack and route violations of lna_wake from the OpenROAD flow's reports."""

import json
import math
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
USAGE = "usage: flow_report.py CORNER_SLACK_RPT FINAL_JSON ROUTE_JSON ROUTE_DRC_RPT"


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is not finite: {text!r}")
    return value


def read_json(path):
    try:
        with open(path) as stream:
            return json.load(stream)
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def corner_slack(path):
    """Slack by (corner, check), from lines such as 'slow setup 7.8991 pre'."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    slack = {}
    for fields in lines:
        if len(fields) != 4 or fields[1] not in CHECKS:
            raise ReportError(f"unexpected line in {path}: {' '.join(fields)}")
        corner, check, value, _ = fields
        if (corner, check) in slack:
            raise ReportError(f"{check} slack at corner {corner} given twice in {path}")
        slack[corner, check] = number(value, f"{check} slack at {corner}")
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise ReportError(f"no {check} slack at corner {corner} in {path}")
    return slack


def worst_slack(slack, final_metrics):
    """Worst slack of each check over the corners, which must agree with the flow's own."""
    final = read_json(final_metrics)
    worst = {}
    for check in CHECKS:
        worst[check] = min(value for (_, name), value in slack.items() if name == check)
        key = f"finish__timing__{check}__ws"
        if key not in final:
            raise ReportError(f"{key} is missing from {final_metrics}")
        flow_worst = number(final[key], key)
        if abs(flow_worst - worst[check]) > 1e-3:
            raise ReportError(f"{check} slack {worst[check]} over the corners against {flow_worst} in {key}")
    return worst


def route_violations(route_metrics, drc_report):
    """Violation count of the detailed route, which the route's DRC report must list one by one."""
    route = read_json(route_metrics)
    key = "detailedroute__route__drc_errors"
    if key not in route:
        raise ReportError(f"{key} is missing from {route_metrics}")
    violations = number(route[key], key)
    if violations != int(violations) or violations < 0:
        raise ReportError(f"{key} is not a count: {route[key]!r}")
    try:
        with open(drc_report) as stream:
            listed = sum(line.startswith("violation type:") for line in stream)
    except OSError as error:
        raise ReportError(f"cannot read {drc_report}: {error}") from None
    if listed != violations:
        raise ReportError(f"{drc_report} lists {listed} violations against {int(violations)} in {key}")
    return int(violations)


def report(corner_report, final_metrics, route_metrics, drc_report):
    worst = worst_slack(corner_slack(corner_report), final_metrics)
    violations = route_violations(route_metrics, drc_report)
    return "\n".join([
        f"setup_slack_ns = {worst['setup']:.4f}",
        f"hold_slack_ns = {worst['hold']:.4f}",
        f"route_violations = {violations}",
    ])


def main(argv):
    if len(argv) != 5:
        print(USAGE, file=sys.stderr)
        return 1
    try:
        text = report(*argv[1:])
    except ReportError as error:
        print(f"flow_wake: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
