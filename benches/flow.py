import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
FOLDER = Path("sky130hd") / "column_logic" / "base"
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
ELECTRICAL = ("slew", "fanout", "cap")


class ReportError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"missing report {path}: {error}") from error


# ROUTING DRC
# The detailed router writes three lines for each violation and nothing when it is clean.
def route_violations(text):
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type: "):
            count += 1
        elif re.match(r"\s+(srcs: |bbox = )", line) and count:
            continue
        elif line.strip():
            raise ReportError(f"unreadable line {number} of the routing DRC report: {line!r}")
    return count


# ELECTRICAL RULES
def electrical_violations(text):
    counts = {}
    for kind in ELECTRICAL:
        lines = [line for line in text.splitlines()
                 if line.startswith(f"max {kind} violation count")]
        if len(lines) != 1:
            raise ReportError(f"the final report has {len(lines)} max {kind} violation counts")
        found = re.fullmatch(rf"max {kind} violation count (\d+)", lines[0].strip())
        if not found:
            raise ReportError(f"unreadable max {kind} violation count: {lines[0]!r}")
        counts[kind] = int(found.group(1))
    return counts


# SLACK AT EACH CORNER
# Sections are "corner NAME max|min", each followed by OpenSTA's slack_only table.
def corner_slacks(text):
    tables = {}
    table = None
    header = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        heading = re.fullmatch(r"corner (\w+) (max|min)", stripped)
        if heading:
            key = (heading.group(1), heading.group(2))
            if key in tables:
                raise ReportError(f"corner {key[0]} {key[1]} appears twice")
            table = tables[key] = []
            header = False
        elif not stripped:
            continue
        elif table is None:
            raise ReportError(f"line {number} comes before any corner: {line!r}")
        elif re.fullmatch(r"Group\s+Slack", stripped) and not header:
            header = True
        elif re.fullmatch(r"-+", stripped) and header:
            continue
        else:
            row = re.fullmatch(r"(\S.*?)\s+(-?\d+(?:\.\d+)?)", stripped)
            if not (header and row):
                raise ReportError(f"unreadable line {number} of the corner report: {line!r}")
            table.append(float(row.group(2)))

    slacks = {}
    for corner in CORNERS:
        worst = []
        for side in ("max", "min"):
            groups = tables.get((corner, side))
            if not groups:
                raise ReportError(f"no {'setup' if side == 'max' else 'hold'} slack at {corner}")
            worst.append(min(groups))
        slacks[corner] = min(worst)
    return slacks


def check_derates(sdc):
    for line in DERATES:
        if line not in sdc.splitlines():
            raise ReportError(f"the final SDC lacks '{line}'")


def metric(metrics, name):
    if name not in metrics:
        raise ReportError(f"the flow's metrics lack {name}")
    value = metrics[name]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"{name} is not a number: {value!r}")
    return value


def read_metrics(path):
    try:
        return json.loads(read_report(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable metrics {path}: {error}") from error


def figures(work):
    reports = work / "reports" / FOLDER
    logs = work / "logs" / FOLDER
    results = work / "results" / FOLDER

    route = route_violations(read_report(reports / "5_route_drc.rpt"))
    routed = read_metrics(logs / "5_2_route.json")
    if route != metric(routed, "detailedroute__route__drc_errors"):
        raise ReportError(f"the routing DRC report lists {route} violations, its metric "
                          f"{routed['detailedroute__route__drc_errors']}")
    antenna = metric(routed, "detailedroute__antenna__violating__nets")
    antenna_report = read_report(reports / "drt_antennas.log")
    if antenna == 0 and antenna_report.strip():
        raise ReportError("the antenna report lists violations that its metric does not count")
    electrical = electrical_violations(read_report(reports / "6_finish.rpt"))

    check_derates(read_report(results / "6_final.sdc"))
    slacks = corner_slacks(read_report(reports / "6_finish_corners.rpt"))

    final = read_metrics(logs / "6_report.json")
    return {
        "violations": route + antenna + sum(electrical.values()),
        "route_drc": route,
        "antenna_nets": antenna,
        "electrical": sum(electrical.values()),
        "slack_slow_ns": slacks["slow"],
        "slack_fast_ns": slacks["fast"],
        "cells": metric(final, "finish__design__instance__count__stdcell"),
        "area_um2": metric(final, "finish__design__instance__area__stdcell"),
        "die_area_um2": metric(final, "finish__design__die__area"),
    }


def run_flow(work):
    log = work / "flow.log"
    started = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run([str(RUN_SCRIPT), str(work / "orfs")], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"the flow stopped with status {status}, see {log}")
    return (time.monotonic() - started) / 60


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ReportError("SIGNOFF_DIR is not set")
        work = Path(folder).resolve()
        minutes = run_flow(work)
        results = figures(work / "orfs")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    results["run_minutes"] = minutes
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
