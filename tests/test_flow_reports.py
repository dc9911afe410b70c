import json
import shutil
from pathlib import Path

import pytest

from incalna import flow_reports
from incalna.flow_reports import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# HELPERS
def swap_corners(text):
    return text.replace("slow", "@").replace("fast", "slow").replace("@", "fast")


def fast_tables_first(text):
    blocks = text.split("\nCorner: ")
    head, tables = blocks[0], blocks[1:]
    fast = [block for block in tables if block.startswith("fast")]
    slow = [block for block in tables if block.startswith("slow")]
    return head + "".join("\nCorner: " + block for block in fast + slow)


def work_home(tmp_path, slack_text=None):
    logs, reports = flow_reports.stage_folders(tmp_path)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "5_2_route.json", logs)
    shutil.copy(CASES / "6_report.json", logs)
    text = (CASES / "corner_slack.rpt").read_text() if slack_text is None else slack_text
    (reports / "6_corner_slack.rpt").write_text(text)
    return tmp_path


# KNOWN ANSWER
def test_case_figures(tmp_path):
    figures = flow_reports.flow_figures(work_home(tmp_path))
    assert figures == {"route_violations": 3, "setup_slack_ns": 49.0139, "hold_slack_ns": -0.0350,
                       "cells": 188, "cell_area_um2": 3296.76}


def test_tables_read_per_corner():
    tables = flow_reports.read_corner_slack(CASES / "corner_slack.rpt")
    assert tables == {
        ("slow", "max"): [98.6201, 49.0139],
        ("slow", "min"): [0.2921, 0.5657],
        ("fast", "max"): [99.4652, 49.5995],
        ("fast", "min"): [0.2207, -0.0350],
    }


# WORST OF TWO CORNERS
@pytest.mark.parametrize("reorder", [lambda text: text, fast_tables_first], ids=["slow_first", "fast_first"])
def test_worst_corner_in_both_orders(tmp_path, reorder):
    text = (CASES / "corner_slack.rpt").read_text()
    for swapped, setup_corner, hold_corner in ((False, "slow", "fast"), (True, "fast", "slow")):
        path = tmp_path / f"swapped_{swapped}.rpt"
        path.write_text(reorder(swap_corners(text) if swapped else text))
        worst = flow_reports.worst_slack(flow_reports.read_corner_slack(path))
        assert worst == {"setup": (49.0139, setup_corner), "hold": (-0.0350, hold_corner)}


# MISSING OR GARBLED REPORTS
def test_garbled_line_fails():
    with pytest.raises(ReportError, match="unparsed line"):
        flow_reports.read_corner_slack(CASES / "corner_slack_garbled.rpt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        flow_reports.read_corner_slack(tmp_path / "6_corner_slack.rpt")


def test_missing_corner_fails(tmp_path):
    text = (CASES / "corner_slack.rpt").read_text()
    slow_only = text[:text.index("Corner: fast")]
    with pytest.raises(ReportError, match="corner fast"):
        flow_reports.flow_figures(work_home(tmp_path, slow_only))


def test_table_without_paths_fails(tmp_path):
    text = (CASES / "corner_slack.rpt").read_text()
    empty = text.replace("asynchronous                            0.2207\n", "").replace(
        "clk                                    -0.0350\n", "No paths found.\n")
    with pytest.raises(ReportError, match="unparsed line"):
        flow_reports.flow_figures(work_home(tmp_path, empty))


def test_missing_route_metrics_fail(tmp_path):
    home = work_home(tmp_path)
    logs, _ = flow_reports.stage_folders(home)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(ReportError, match="cannot read"):
        flow_reports.flow_figures(home)


def test_violation_count_must_be_a_number():
    with pytest.raises(ReportError, match="no number"):
        flow_reports.route_violations(CASES / "route_not_a_count.json")


def test_truncated_metrics_fail(tmp_path):
    home = work_home(tmp_path)
    logs, _ = flow_reports.stage_folders(home)
    text = (logs / "6_report.json").read_text()
    (logs / "6_report.json").write_text(text[: len(text) // 2])
    with pytest.raises(ReportError, match="not JSON"):
        flow_reports.flow_figures(home)


def test_disagreement_with_flow_metrics_fails(tmp_path):
    home = work_home(tmp_path)
    logs, _ = flow_reports.stage_folders(home)
    metrics = json.loads((logs / "6_report.json").read_text())
    metrics["finish__timing__hold__ws"] = 0.0350
    (logs / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(ReportError, match="hold slack"):
        flow_reports.flow_figures(home)


@pytest.mark.parametrize("key, value, message", [
    ("finish__design__instance__count__stdcell", None, "no number"),
    ("finish__design__instance__count__stdcell", 18.5, "not a count"),
    ("finish__design__instance__count__stdcell", 0, "not a count"),
    ("finish__design__instance__area__stdcell", None, "no number"),
    ("finish__design__instance__area__stdcell", "N/A", "no number"),
])
def test_cell_metrics_must_be_present_and_sound(tmp_path, key, value, message):
    home = work_home(tmp_path)
    logs, _ = flow_reports.stage_folders(home)
    metrics = json.loads((logs / "6_report.json").read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    (logs / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(ReportError, match=message):
        flow_reports.flow_figures(home)
