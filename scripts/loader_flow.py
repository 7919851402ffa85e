#!/usr/bin/env python3
# ==================================================================================================
# loader_flow.py  slack and routing figures of the loader's flow
# ==================================================================================================
import argparse
import json
import math
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
STAGE = os.path.join("ihp-sg13g2", "mul_loader", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    """A report of the flow is missing, unreadable or lacks a figure."""


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: not a finite slack: {text!r}")
    return value


def corner_slacks(path):
    """{(corner, check): ns} from the final report's table of each corner (flow/corner_slack.tcl)."""
    lines = [line.split() for line in read(path).splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "check", "slack_ns"]:
        raise ReportError(f"{path}: no 'corner check slack_ns' heading")
    slacks = {}
    for words in lines[1:]:
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise ReportError(f"{path}: unreadable line: {' '.join(words)}")
        key = (words[0], words[1])
        if key in slacks:
            raise ReportError(f"{path}: {words[0]} {words[1]} given twice")
        slacks[key] = number(words[2], path)
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: lacks {', '.join(missing)}")
    return slacks


def metric(path, key):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{path}: lacks {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is not a number: {value!r}")
    return value


def check_worst(slacks, path):
    """The flow's own worst slack over both corners must be the worst of the table, or one is stale."""
    for check, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        worst = min(slacks[(corner, check)] for corner in CORNERS)
        flow = metric(path, key)
        if abs(flow - worst) > 1e-3 + 1e-5 * abs(worst):
            raise ReportError(f"{path}: {key} = {flow} but the corners' worst {check} slack is {worst}")


def route_violations(drc_path, json_path):
    """Violations left by the detailed router: its DRC report, which must agree with its metric."""
    listed = len(re.findall(r"(?m)^violation type:", read(drc_path)))
    counted = metric(json_path, "detailedroute__route__drc_errors")
    if counted != int(counted) or counted < 0:
        raise ReportError(f"{json_path}: detailedroute__route__drc_errors is not a count: {counted}")
    if listed != counted:
        raise ReportError(f"{drc_path} lists {listed} violations, {json_path} counts {int(counted)}")
    return listed


def figures(work):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)

    # each check at both corners: the final report's table of each corner (6_corner_slack.rpt),
    # checked against the flow's worst over both (6_report.json)
    slacks = corner_slacks(os.path.join(reports, "6_corner_slack.rpt"))
    check_worst(slacks, os.path.join(logs, "6_report.json"))

    # after detailed routing: 5_route_drc.rpt against 5_2_route.json
    violations = route_violations(os.path.join(reports, "5_route_drc.rpt"), os.path.join(logs, "5_2_route.json"))

    return slacks, violations


def main():
    parser = argparse.ArgumentParser(description="Slack and routing figures of the loader's ORFS run.")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "loader"), help="the flow's WORK_HOME")
    args = parser.parse_args()
    try:
        slacks, violations = figures(args.work)
    except ReportError as error:
        sys.exit(f"loader_flow: {error}")
    for check in CHECKS:
        print(f"{check}_slack_ns = {min(slacks[(corner, check)] for corner in CORNERS):.4f}")
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"route_violations = {violations}")

if __name__ == "__main__":
    main()
