import shutil
from pathlib import Path

import pytest

from incalna import crossings

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def cells(table, label):
    """The cells of the row whose figure is LABEL, split on the table's column rule."""
    lines = table.splitlines()
    rule = lines[0]
    starts = [index for index, character in enumerate(rule) if character == "=" and (index == 0 or rule[index - 1] == " ")]
    ends = starts[1:] + [None]
    for line in lines:
        if line.startswith(label + " "):
            return [line[start:end].strip() for start, end in zip(starts, ends)]
    raise AssertionError(f"no row {label}")


# KNOWN ANSWER
def test_figures_are_read_with_their_sign():
    text = (CASES / "rf_good.log").read_text()
    run = crossings.Run("rf", "good", text)
    assert run.fault is None
    assert run.figures["s11_max_db"] == pytest.approx(-7.8926)
    assert run.figures["r_in_eq_ohm"] == pytest.approx(45.864)
    assert run.figures["gm_error_pct"] == pytest.approx(-1.4082)
    assert run.figures["code"] == 17


def test_known_answer():
    table, misses, failures = crossings.tabulate(CASES, ["good"])
    assert misses == [] and failures == []
    assert cells(table, "Code (rf)")[3] == "17 (10001)"
    assert cells(table, "NF worst")[2:] == ["≤ 5", "1.662"]
    assert cells(table, "S11 worst")[2:] == ["≤ -7", "-7.893"]
    assert cells(table, "S21 worst")[2:] == ["≥ 10", "11.12"]
    assert cells(table, "mu least")[3] == "1.046"
    assert cells(table, "Gate input resistance")[2:] == ["≤ 50", "45.86"]
    assert cells(table, "Settling")[3] == "7"
    assert cells(table, "IDD")[2:] == ["≤ 9 (tt)", "8.413"]
    assert cells(table, "Tone gain at 4 GHz")[3] == "12.32"
    assert cells(table, "gm error")[2:] == ["≥ -2 ≤ 2", "-1.41"]
    assert cells(table, "Code, VREF 1 % low")[3] == "27 (11011)"
    assert cells(table, "Code, VREF 1 % high")[3] == "25 (11001)"
    assert cells(table, "Code margin")[1:] == ["steps", "≥ 2", "4"]


def test_main_writes_the_table_and_passes(tmp_path, capsys):
    for log in CASES.glob("*_good.log"):
        shutil.copy(log, tmp_path)
    assert crossings.main([str(tmp_path), "good", "--commit", "abc1234"]) == 0
    written = (tmp_path / "crossings.rst").read_text()
    assert written.startswith("Run at commit abc1234.")
    assert written in capsys.readouterr().out


# MISSES
@pytest.mark.parametrize("corners", [["good", "poor"], ["poor", "good"]])
def test_misses_are_marked_in_their_own_column(corners):
    table, misses, failures = crossings.tabulate(CASES, corners)
    assert failures == []
    poor = 3 + corners.index("poor")
    good = 3 + corners.index("good")
    for label in ("gm error", "NF worst", "S21 worst", "mu least", "Gate input resistance", "Settling",
                  "Tone gain at 4 GHz", "Code margin"):
        assert cells(table, label)[poor].endswith("MISS"), label
        assert not cells(table, label)[good].endswith("MISS"), label
    assert cells(table, "mu least")[poor] == "0.9987 MISS"
    assert cells(table, "gm error")[poor] == "-3.57 MISS"
    assert cells(table, "Code margin")[poor] == "1 MISS"
    assert sorted(misses) == sorted(f"{figure} at poor" for figure in (
        "rf.gm_error_pct", "rf.nf_max_db", "rf.s21_min_db", "rf.mu_min", "rf.r_in_eq_ohm",
        "cal.settle_cycles", "cal.tran_gain_db", "margin.code_margin_steps"))


def test_typical_only_row_is_printed_not_judged():
    table, misses, _ = crossings.tabulate(CASES, ["poor"])
    assert cells(table, "IDD")[3] == "9.8"
    assert not any("idd" in miss for miss in misses)


def test_code_at_a_rail_is_shown_in_binary():
    table, _, _ = crossings.tabulate(CASES, ["poor"])
    assert cells(table, "Code (cal)")[3] == "31 (11111)"


@pytest.mark.parametrize("figure, value, miss", [
    ("s11_max_db", -7.1, False), ("s11_max_db", -6.9, True), ("s11_max_db", 7.5, True),
    ("s21_min_db", 10.2, False), ("s21_min_db", 9.8, True), ("s21_min_db", -12.0, True),
    ("gm_error_pct", -1.9, False), ("gm_error_pct", -2.1, True),
    ("gm_error_pct", 1.9, False), ("gm_error_pct", 2.1, True),
    ("code_margin_steps", 2, False), ("code_margin_steps", 1, True), ("code_margin_steps", 0, True),
])
def test_limit_sides(figure, value, miss):
    row = next(row for row in crossings.ROWS if row.figure == figure)
    run = crossings.Run(row.bench, "x", f"{row.bench} x: {figure}={value}\nsignoff sim exit status 0\n")
    text, missed, failed = crossings.judge(row, run)
    assert (missed, failed) == (miss, False)


# FAILURES
@pytest.mark.parametrize("corner, bench, cell", [
    ("missing", "rf", "NO FIGURE"),
    ("garbled", "rf", "GARBLED LINE"),
    ("garbled", "cal", "GARBLED LINE"),
    ("failed", "rf", "RUN FAILED"),
    ("crashed", "rf", "RUN FAILED (2)"),
    ("failed", "cal", "RUN UNFINISHED"),
    ("absent", "rf", "NO LOG"),
    ("missing", "margin", "NO FIGURE"),
    ("garbled", "margin", "GARBLED LINE"),
    ("failed", "margin", "RUN FAILED"),
    ("absent", "margin", "NO LOG"),
])
def test_failures_fail(corner, bench, cell):
    table, _, failures = crossings.tabulate(CASES, ["good", corner])
    label = {"rf": "Gate input resistance", "cal": "Settling", "margin": "Code margin"}[bench]
    assert cells(table, label)[4] == cell
    assert cells(table, label)[3] not in ("NO FIGURE", "GARBLED LINE")
    assert any(failure.startswith(bench) and f"at {corner}:" in failure for failure in failures)
    assert not any("at good:" in failure for failure in failures)


def test_missed_rows_explain_a_non_zero_exit():
    run = crossings.Run("cal", "poor", (CASES / "cal_poor.log").read_text())
    assert run.fault is None
    assert run.figures["settle_cycles"] == 52


def test_failed_run_keeps_the_message():
    run = crossings.Run("rf", "failed", (CASES / "rf_failed.log").read_text())
    assert run.fault == "run failed"
    assert "exited with 1" in run.detail


def test_missing_figure_fails_only_that_cell():
    table, _, failures = crossings.tabulate(CASES, ["missing"])
    assert failures == ["rf.r_in_eq_ohm at missing: no figure",
                        "margin.code_margin_steps at missing: no figure"]
    assert cells(table, "S21 worst")[3] == "11.12"
    assert cells(table, "Code, VREF 1 % high")[3] == "25 (11001)"


def test_figures_printed_twice_fail():
    text = "rf x: s21_min_db=11\nrf x: s21_min_db=9\nsignoff sim exit status 0\n"
    assert crossings.Run("rf", "x", text).fault == "figures printed twice"


def test_other_corner_line_is_not_taken():
    text = "rf tt: s21_min_db=11\nsignoff sim exit status 0\n"
    row = next(row for row in crossings.ROWS if row.figure == "s21_min_db")
    assert crossings.judge(row, crossings.Run("rf", "x", text))[0] == "NO FIGURE"


def test_main_fails_after_writing_the_table(tmp_path, capsys):
    for log in CASES.glob("*_good.log"):
        shutil.copy(log, tmp_path)
    shutil.copy(CASES / "rf_garbled.log", tmp_path)
    assert crossings.main([str(tmp_path), "good", "garbled"]) == 1
    assert "GARBLED LINE" in (tmp_path / "crossings.rst").read_text()
    assert "failed: rf at garbled: garbled line: s11_max_db=-7.89 26" in capsys.readouterr().out


@pytest.mark.parametrize("broken, line", [
    ("absent", "failed: margin at good: no log"),
    ("garbled", "failed: margin at good: garbled line: code_margin_steps="),
])
def test_broken_margin_log_fails_main(tmp_path, capsys, broken, line):
    for log in CASES.glob("*_good.log"):
        shutil.copy(log, tmp_path)
    (tmp_path / "margin_good.log").unlink()
    if broken == "garbled":
        text = (CASES / "margin_garbled.log").read_text().replace("garbled", "good")
        (tmp_path / "margin_good.log").write_text(text)
    assert crossings.main([str(tmp_path), "good"]) == 1
    assert line in capsys.readouterr().out
    assert cells((tmp_path / "crossings.rst").read_text(), "Code margin")[3] in ("NO LOG", "GARBLED LINE")


def test_misses_alone_pass(tmp_path, capsys):
    for log in CASES.glob("*_poor.log"):
        shutil.copy(log, tmp_path)
    assert crossings.main([str(tmp_path), "poor"]) == 0
    output = capsys.readouterr().out
    assert "missed: rf.s21_min_db at poor" in output
    assert "missed: margin.code_margin_steps at poor" in output
