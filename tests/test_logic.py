import importlib.util
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from incalna import logic
from incalna.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
FIRST_EDGE_AFTER_RISE_NS = 350.5     # clock edges cross mid-supply at 50.5 ns + k * 100 ns


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SYNTHETIC RUNS
def edge_ns(count, rise_ns=logic.PGOOD_RISE_NS):
    """Mid-supply time of clock edge COUNT after a PGOOD rise at RISE_NS."""
    first = logic.FIRST_EDGE_NS + 0.5
    first += logic.PERIOD_NS * np.ceil((rise_ns - first) / logic.PERIOD_NS)
    return first + (count - 1) * logic.PERIOD_NS


def make_waves(case, code, done_ns, pd=1, pgood_rises_ns=None, pgood_falls_ns=()):
    """Pins of a run at 0.5 ns steps, every output at reset until DONE rises."""
    time_ns = np.arange(0.0, case.stop_ns + 0.25, 0.5)
    clock_phase = np.mod(time_ns - logic.FIRST_EDGE_NS - 0.5, logic.PERIOD_NS)
    clock = (time_ns >= logic.FIRST_EDGE_NS + 0.5) & (clock_phase < logic.PERIOD_NS / 2)
    pgood = np.zeros_like(time_ns, dtype=bool)
    for rise in pgood_rises_ns or case.pgood_rises_ns:
        pgood |= time_ns >= rise
    for fall in pgood_falls_ns:
        pgood &= ~((time_ns >= fall) & (time_ns < fall + 100.0))
    finished = (time_ns >= done_ns) if done_ns is not None else np.zeros_like(pgood)
    waves = {"time": time_ns * 1e-9, "clk": VDD * clock, "pgood": VDD * pgood}
    for bit in range(logic.BITS):
        final = (code >> bit) & 1
        reset = (logic.RESET_CODE >> bit) & 1
        waves[f"code{bit}"] = VDD * np.where(finished, final, reset)
    for name, level in logic.RESET_CONTROLS.items():
        waves[name] = VDD * np.where(finished, 0, level)
    waves["done"] = VDD * finished
    waves["pd"] = VDD * (finished & bool(pd))
    return waves


# REFERENCE SEARCH
@pytest.mark.parametrize("target, code", [
    (13, 13), (0, 0), (31, 31), (16, 16), (15, 15), (-1, 0), (32, 31), (-7, 0), (40, 31),
])
def test_sar_code_known_answers(target, code):
    assert logic.sar_code(target) == code


def test_sar_code_follows_every_target_in_range():
    assert [logic.sar_code(target) for target in range(32)] == list(range(32))


# CASES
def test_case_list():
    cases = logic.all_cases()
    names = [case.name for case in cases]
    assert len(cases) == 37 and len(set(names)) == 37
    assert {case.target for case in cases if case.clocked and not case.drop} == set(range(-1, 33))
    assert [case.clock for case in cases if not case.clocked] == ["low", "high"]


@pytest.mark.parametrize("case, code, cycle, pd", [
    (logic.Case("target_13", 13), 13, 36, 1),
    (logic.Case("target_below", -1), 0, 36, 1),
    (logic.Case("target_above", 32), 31, 36, 1),
    (logic.Case("pgood_drop", 22, drop=True), 22, 36, 1),
    (logic.Case("no_clock_low", 13, clock="low"), 16, None, 0),
])
def test_case_expectations(case, code, cycle, pd):
    assert (case.expected_code, case.expected_done_cycle, case.expected_pd) == (code, cycle, pd)


def test_drop_case_runs_on_after_its_second_rise():
    case = logic.Case("pgood_drop", 13, drop=True)
    assert case.pgood_rises_ns == (logic.PGOOD_RISE_NS, logic.DROP_RISE_NS)
    assert case.stop_ns > edge_ns(35, logic.DROP_RISE_NS) + 200
    assert logic.DROP_FALL_NS + 30 in case.reset_times_ns()


# DONE CYCLE
@pytest.mark.parametrize("edge, cycle", [(35, 36), (34, 35), (36, 37), (18, 19)])
def test_done_cycle_counts_edges_after_pgood(edge, cycle):
    case = logic.Case("target_13", 13)
    waves = make_waves(case, 13, edge_ns(edge) + 1.0)
    assert logic.done_cycle(waves, VDD) == cycle


def test_done_cycle_counts_from_the_last_pgood_rise():
    case = logic.Case("pgood_drop", 13, drop=True)
    early, late = logic.PGOOD_RISE_NS, logic.DROP_RISE_NS
    waves = make_waves(case, 13, edge_ns(35, late) + 1.0, pgood_rises_ns=(early, late),
                       pgood_falls_ns=(late - 100.0,))
    assert logic.done_cycle(waves, VDD) == 36
    waves = make_waves(case, 13, edge_ns(20, late) + 1.0, pgood_rises_ns=(early, late),
                       pgood_falls_ns=(late - 100.0,))
    assert logic.done_cycle(waves, VDD) == 21


def test_done_cycle_takes_the_first_done_rise():
    case = logic.Case("target_13", 13)
    first, second = edge_ns(35) + 1.0, edge_ns(38) + 1.0
    waves = make_waves(case, 13, first)
    waves["done"] = VDD * ((waves["time"] >= first * 1e-9) & (waves["time"] < (first + 50) * 1e-9)
                           | (waves["time"] >= second * 1e-9))
    assert logic.done_cycle(waves, VDD) == 36


def test_done_cycle_without_done_or_pgood():
    case = logic.Case("target_13", 13)
    assert logic.done_cycle(make_waves(case, 16, None, pd=0), VDD) is None
    waves = make_waves(case, 13, edge_ns(35) + 1.0)
    waves["pgood"] = np.zeros_like(waves["pgood"])
    with pytest.raises(MeasureError, match="PGOOD never rises"):
        logic.done_cycle(waves, VDD)


# JUDGEMENT
def test_judge_passes_a_right_run():
    case = logic.Case("target_13", 13)
    result = logic.judge(case, make_waves(case, 13, edge_ns(35) + 1.0), VDD)
    assert not result.failed, result.problems
    assert (result.code, result.done_cycle, result.pd) == (13, 36, 1)


@pytest.mark.parametrize("code, edge, pd, problem", [
    (14, 35, 1, "code 14, expected 13"),
    (11, 35, 1, "code 11, expected 13"),
    (13, 34, 1, "done in cycle 35, expected 36"),
    (13, 36, 1, "done in cycle 37, expected 36"),
    (13, 35, 0, "pd 0 at the end, expected 1"),
])
def test_judge_fails_a_wrong_run(code, edge, pd, problem):
    case = logic.Case("target_13", 13)
    result = logic.judge(case, make_waves(case, code, edge_ns(edge) + 1.0, pd=pd), VDD)
    assert result.problems == [problem]


def test_judge_no_clock():
    case = logic.Case("no_clock_low", 13, clock="low")
    assert not logic.judge(case, make_waves(case, 16, None, pd=0), VDD).failed
    result = logic.judge(case, make_waves(case, 13, edge_ns(35) + 1.0), VDD)
    assert "done in cycle 36, expected None" in result.problems


def test_judge_reads_a_mid_supply_pin_as_unknown():
    case = logic.Case("no_clock_low", 13, clock="low")
    waves = make_waves(case, 16, None, pd=0)
    waves["code2"] = np.full_like(waves["code2"], VDD / 2)
    result = logic.judge(case, waves, VDD)
    assert result.code is None
    assert result.problems[0] == "code None, expected 16"


def test_judge_refuses_a_short_run():
    case = logic.Case("target_13", 13)
    waves = make_waves(case, 13, edge_ns(35) + 1.0)
    keep = waves["time"] < 3e-6
    with pytest.raises(MeasureError, match="before"):
        logic.judge(case, {name: values[keep] for name, values in waves.items()}, VDD)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_summary_names_the_first_failing_case(order):
    results = [logic.Result(logic.Case("target_3", 3)),
               logic.Result(logic.Case("target_7", 7), problems=["code 6, expected 7"]),
               logic.Result(logic.Case("target_9", 9), problems=["pd 0 at the end, expected 1"])]
    lines = logic.summary([results[index] for index in order])
    assert lines[:2] == ["failures = 2", "cases = 3"]
    first = "target_7" if order[0] == 0 else "target_9"
    assert lines[2].startswith(f"first failing case: {first} ")


def test_summary_of_a_clean_run():
    assert logic.summary([logic.Result(logic.Case("target_3", 3))]) == ["failures = 0", "cases = 1"]


# WAVEFORM TABLE
def test_read_waves_good_table():
    waves = logic.read_waves(CASES / "logic_waves_good.txt")
    assert list(waves) == list(logic.WAVES)
    assert logic.code_at(waves, 0.0, VDD) == 16
    assert logic.code_at(waves, 2e-9, VDD) == 13
    assert logic.level_at(waves, "done", 2e-9, VDD) == 1


@pytest.mark.parametrize("name, message", [
    ("logic_waves_short_row.txt", "garbled line 3"),
    ("logic_waves_nan.txt", "non-finite"),
    ("logic_waves_swapped_columns.txt", "columns"),
    ("logic_waves_absent.txt", "not found"),
    ("sar_sequence.sp", "columns"),
])
def test_read_waves_refuses_bad_tables(name, message):
    with pytest.raises(MeasureError, match=message):
        logic.read_waves(CASES / name)


# FIGURE LINES
def test_read_figures_good_log():
    text = (CASES / "reset_good.log").read_text()
    assert logic.read_figures(text, ("unknown_outputs", "checks")) == {"unknown_outputs": 66, "checks": 150}


@pytest.mark.parametrize("name, message", [
    ("reset_missing.log", "missing figure lines: checks"),
    ("reset_garbled.log", "not a count"),
])
def test_read_figures_refuses_bad_logs(name, message):
    with pytest.raises(MeasureError, match=message):
        logic.read_figures((CASES / name).read_text(), ("unknown_outputs", "checks"))


def test_read_figures_refuses_a_figure_printed_twice():
    with pytest.raises(MeasureError, match="twice"):
        logic.read_figures("checks = 3\nchecks = 4\nunknown_outputs = 0\n", ("unknown_outputs", "checks"))


# LOGIC BENCH DECKS
def test_comparator_threshold_lies_between_codes():
    bench = load_bench("logic")
    text = bench.deck(logic.Case("target_13", 13), VDD)
    low = float(text.split("in_low=")[2].split()[0])
    high = float(text.split("in_high=")[2].split()[0])
    lsb = VDD / 31
    assert 13 * lsb < low < high < 14 * lsb
    assert str(bench.LIBRARY) in text and "delay=300p" in text


@pytest.mark.parametrize("target, code", [(5, 5), (26, 26), (-1, 0)])
def test_logic_bench_case_in_ngspice(ngspice, tmp_path, target, code):
    bench = load_bench("logic")
    bench.check_library()
    case = logic.Case(f"target_{target}", target)
    ngspice(bench.deck(case, VDD), tmp_path)
    result = logic.judge(case, logic.read_waves(tmp_path / f"{case.name}.txt"), VDD)
    assert not result.failed, result.problems
    assert (result.code, result.done_cycle) == (code, 36)


def test_logic_bench_fails_without_library(monkeypatch, tmp_path, capsys):
    bench = load_bench("logic")
    monkeypatch.setattr(bench, "LIBRARY", tmp_path / "absent.so")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main() == 1
    assert "missing" in capsys.readouterr().err


# RESET TEST
def test_reset_bench_runs_clean(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["build/venv/bin/python", "benches/reset.py"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = logic.read_figures(result.stdout, ("unknown_outputs", "checks", "reset_mismatches"))
    assert figures["unknown_outputs"] == 0 and figures["reset_mismatches"] == 0
    assert figures["checks"] > 100


def test_reset_bench_fails_on_a_compile_error(monkeypatch, tmp_path, capsys):
    bench = load_bench("reset")
    monkeypatch.setattr(bench, "SOURCES", bench.SOURCES + [tmp_path / "absent.sv"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    assert "iverilog failed" in capsys.readouterr().err
