#!/usr/bin/env python3
"""Figures of one run of flow/run_flow.sh, printed as name = number lines."""

import os
import re
import sys

RUN = os.path.join("sky130hd", "eupcram_ctrl", "base")
CORNERS = ("slow", "fast")

DRC_LINE = re.compile(r"^\s*(violation type:|srcs:|bbox|comment:|type:)")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$", re.M)
DERATE = re.compile(r"^derate late (\d+\.\d+) early (\d+\.\d+)$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", re.M)


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def drc_violations(report, log):
    """Violations of the final detailed route, from its DRC report and its log."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if not DRC_LINE.match(line):
            raise ReportError(f"unreadable DRC report line {line.strip()[:60]!r}")
        if line.strip().startswith("violation type:"):
            count += 1
    totals = ROUTE_VIOLATIONS.findall(log)
    if not totals:
        raise ReportError("the route log gives no final violation count")
    if int(totals[-1]) != count:
        raise ReportError(f"the DRC report lists {count} violations and the route log {totals[-1]}")
    return count


def antenna_violations(log):
    """Net and pin violations of the last antenna check of the route."""
    nets = ANTENNA_NETS.findall(log)
    pins = ANTENNA_PINS.findall(log)
    if not nets or not pins:
        raise ReportError("the route log has no antenna check")
    return int(nets[-1]) + int(pins[-1])


def corner_timing(text):
    """Worst setup and hold slack and the applied derate of one corner's report."""
    slacks = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in slacks:
            raise ReportError(f"two worst {kind} slacks in one report")
        slacks[kind] = float(value)
    if set(slacks) != {"max", "min"}:
        raise ReportError("the timing report lacks a worst setup or hold slack")
    derates = DERATE.findall(text)
    if len(derates) != 1:
        raise ReportError("the timing report has no single derate line")
    late, early = (float(value) for value in derates[0])
    derate_pct = round(min(late - 1.0, 1.0 - early) * 100.0, 4)
    return slacks["max"], slacks["min"], derate_pct


def power_uw(report):
    """Total power of each corner from the flow's final report, in microwatts."""
    totals = POWER_TOTAL.findall(report)
    if len(totals) != len(CORNERS):
        raise ReportError(f"expected {len(CORNERS)} power reports, found {len(totals)}")
    powers = []
    for total in totals:
        try:
            powers.append(float(total[3]) * 1e6)
        except ValueError:
            raise ReportError(f"unreadable total power {total[3]!r}") from None
    return dict(zip(CORNERS, powers))


def figures(folder):
    reports = os.path.join(folder, "reports", RUN)
    logs = os.path.join(folder, "logs", RUN)
    route_log = read(os.path.join(logs, "5_2_route.log"))
    values = {
        "violations": drc_violations(read(os.path.join(reports, "5_route_drc.rpt")), route_log)
        + antenna_violations(route_log)
    }
    derates = []
    for corner in CORNERS:
        setup, hold, derate = corner_timing(read(os.path.join(folder, f"timing_{corner}.rpt")))
        values[f"{corner}_setup_ns"] = setup
        values[f"{corner}_hold_ns"] = hold
        derates.append(derate)
    values["derate_pct"] = min(derates)
    for corner, power in power_uw(read(os.path.join(reports, "6_finish.rpt"))).items():
        values[f"{corner}_power_uw"] = power
    return values


def main(arguments):
    if len(arguments) != 1:
        print("usage: figures.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(arguments[0])
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
