import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from incalna import decision
from incalna.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "decision_post.py"
CASES = ROOT / "tests" / "cases" / "decision"
VDD = 1.2


# RESOLVE TIME
def edges(t_strobe, t_output, rises, stop=30e-9):
    """A 100 ps strobe edge from t_strobe and a 200 ps output edge from t_output."""
    time = np.array([0, t_strobe, t_strobe + 0.1e-9, t_output, t_output + 0.2e-9, stop])
    strobe = np.array([0, 0, VDD, VDD, VDD, VDD])
    start, end = (0.0, VDD) if rises else (VDD, 0.0)
    output = np.array([start, start, start, start, end, end])
    return time, strobe, output


@pytest.mark.parametrize("rises", [True, False])
def test_resolve_time_known_answer(rises):
    # mid-supply is crossed at 2.05 ns by STROBE and at 7.1 ns by CMP
    time, strobe, output = edges(2e-9, 7e-9, rises)
    assert decision.resolve_time(time, strobe, output, VDD, rises) == pytest.approx(5.05e-9, abs=1e-12)


@pytest.mark.parametrize("rises", [True, False])
def test_wrong_decision_fails(rises):
    time, strobe, output = edges(2e-9, 7e-9, not rises)
    with pytest.raises(MeasureError, match="wrong decision"):
        decision.resolve_time(time, strobe, output, VDD, rises)


def test_output_left_at_mid_supply_fails():
    time, strobe, output = edges(2e-9, 7e-9, True)
    output[-2:] = VDD / 2
    with pytest.raises(MeasureError, match="wrong decision"):
        decision.resolve_time(time, strobe, output, VDD, True)


def test_output_that_never_switches_fails():
    # already on the right rail before the strobe, so the latch did not start on the other side
    time, strobe, output = edges(2e-9, 1e-9, True)
    with pytest.raises(MeasureError, match="does not switch"):
        decision.resolve_time(time, strobe, output, VDD, True)


def test_strobe_that_never_rises_fails():
    time, strobe, output = edges(2e-9, 7e-9, True)
    strobe[:] = 0
    with pytest.raises(MeasureError, match="STROBE"):
        decision.resolve_time(time, strobe, output, VDD, True)


@pytest.mark.parametrize("slower", ["pos", "neg"])
def test_worst_sign_is_taken_in_either_order(slower):
    times = {"pos": 5e-9, "neg": 5e-9}
    times[slower] = 9e-9
    time = np.array([0, 2e-9, 2.1e-9, 5e-9, 5.2e-9, 9e-9, 9.2e-9, 30e-9])
    table = {"time": time, "v(strobe_pos)": np.interp(time, [0, 2e-9, 2.1e-9, 30e-9], [0, 0, VDD, VDD])}
    table["v(strobe_neg)"] = table["v(strobe_pos)"]
    for name, rises in (("pos", True), ("neg", False)):
        start, end = (0.0, VDD) if rises else (VDD, 0.0)
        table[f"v(cmp_{name})"] = np.interp(time, [0, times[name], times[name] + 0.2e-9, 30e-9], [start, start, end, end])
    found = decision.figures(table, VDD)
    assert found["resolve_ns"] == pytest.approx(9.1 - 2.05, abs=1e-6)
    assert found[f"resolve_{slower}_ns"] == found["resolve_ns"]


# BENCH TABLES
def post(tmp_path, case):
    if case:
        (tmp_path / "decision.txt").write_text((CASES / case).read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          timeout=60, env=environment, cwd=ROOT)


def test_post_prints_both_signs_and_the_worse(tmp_path):
    result = post(tmp_path, "good.txt")
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    # STROBE crosses mid-supply at 2.05 ns, CMP_POS at 5.1 ns and CMP_NEG at 6.1 ns
    assert found["resolve_pos_ns"] == pytest.approx(3.05, abs=1e-3)
    assert found["resolve_neg_ns"] == pytest.approx(4.05, abs=1e-3)
    assert found["resolve_ns"] == pytest.approx(4.05, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("wrong_negative.txt", "negative input: wrong decision"),
    ("garbled.txt", "garbled line"),
    ("no_negative_column.txt", "no column v\\(cmp_neg\\)"),
    (None, "not found"),
])
def test_post_fails_on_a_bad_table(tmp_path, case, message):
    result = post(tmp_path, case)
    assert result.returncode == 1
    assert "resolve_ns" not in result.stdout
    assert re.search(message, result.stderr)
