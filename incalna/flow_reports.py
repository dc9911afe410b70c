import json
import math
import re
from pathlib import Path

from incalna.measure import MeasureError

PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
AGREEMENT_NS = 1e-3    # the corner report has four decimals, the metrics full precision

CHECKS = {"max": "setup", "min": "hold"}


class ReportError(MeasureError):
    pass


# FLOW FOLDERS
def stage_folders(work_home):
    """Return the logs and reports folders that the stock flow fills under WORK_HOME."""
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return Path(work_home) / "logs" / tail, Path(work_home) / "reports" / tail


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as failure:
        raise ReportError(f"cannot read {path}: {failure.strerror}") from failure


# CORNER SLACK TABLES
def read_corner_slack(path):
    """Return {(corner, 'max' or 'min'): [slack of each path group, ns]}."""
    tables = {}
    corner = key = None
    for number, raw in enumerate(read_text(path).splitlines(), 1):
        line = raw.strip()
        if not line or set(line) == {"-"}:
            continue

        heading = re.fullmatch(r"Corner: (\S+)", line)
        if heading:
            corner, key = heading[1], None
            continue

        delay = re.fullmatch(r"Path delay: (max|min)", line)
        if delay and corner is not None:
            key = (corner, delay[1])
            if key in tables:
                raise ReportError(f"{path}:{number}: second {delay[1]} table for corner {corner}")
            tables[key] = []
            continue

        if re.fullmatch(r"Group\s+Slack", line) and key is not None:
            continue

        row = re.fullmatch(r"(\S+)\s+(-?\d+\.\d+)", line)
        if row and key is not None:
            tables[key].append(float(row[2]))
            continue

        raise ReportError(f"{path}:{number}: unparsed line: {raw!r}")

    for key, slacks in tables.items():
        if not slacks:
            raise ReportError(f"{path}: no path groups for corner {key[0]}, {key[1]} delay")
    return tables


def worst_slack(tables, corners=CORNERS):
    """Return {'setup': (slack, corner), 'hold': (slack, corner)}, the least over CORNERS."""
    worst = {}
    for delay, check in CHECKS.items():
        candidates = []
        for corner in corners:
            if (corner, delay) not in tables:
                raise ReportError(f"no {check} table for corner {corner}")
            candidates.append((min(tables[corner, delay]), corner))
        worst[check] = min(candidates)
    return worst


# FLOW METRICS
def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as failure:
        raise ReportError(f"{path}: not JSON: {failure}") from failure
    values = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: no number under {key}")
        values[key] = value
    return values


def route_violations(route_json):
    """Violations left by the detailed router after its last iteration."""
    key = "detailedroute__route__drc_errors"
    count = read_metrics(route_json, [key])[key]
    if count < 0 or count != int(count):
        raise ReportError(f"{route_json}: {key} is {count}, not a count")
    return int(count)


def check_agreement(worst, finish_json):
    """The flow's own worst slack over all corners must match the least of the corner tables."""
    keys = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
    metrics = read_metrics(finish_json, keys.values())
    for check, key in keys.items():
        if abs(metrics[key] - worst[check][0]) > AGREEMENT_NS:
            raise ReportError(f"{check} slack {worst[check][0]} ns of the corner tables "
                              f"differs from {key} = {metrics[key]} ns")


def cell_figures(finish_json):
    """Standard cells of the finished block and their area, fill cells left out."""
    count_key = "finish__design__instance__count__stdcell"
    area_key = "finish__design__instance__area__stdcell"
    metrics = read_metrics(finish_json, [count_key, area_key])
    count = metrics[count_key]
    if count <= 0 or count != int(count):
        raise ReportError(f"{finish_json}: {count_key} is {count}, not a count")
    if metrics[area_key] <= 0:
        raise ReportError(f"{finish_json}: {area_key} is {metrics[area_key]}")
    return {"cells": int(count), "cell_area_um2": metrics[area_key]}


# FIGURES
def flow_figures(work_home):
    logs, reports = stage_folders(work_home)
    worst = worst_slack(read_corner_slack(reports / "6_corner_slack.rpt"))
    check_agreement(worst, logs / "6_report.json")
    return {
        "route_violations": route_violations(logs / "5_2_route.json"),
        "setup_slack_ns": worst["setup"][0],
        "hold_slack_ns": worst["hold"][0],
        **cell_figures(logs / "6_report.json"),
    }
