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


def make_waves(case, code=None, code_hb=None, search_edge=35, done_edge=67, band_lag_ns=251.0,
               pgood_rises_ns=None, pgood_falls_ns=None, strobe_cycles=None):
    """Pins of a run at 0.5 ns steps, as sar_logic drives them 1 ns after each edge.

    The search steps are left out but for STROBE: codes and controls stay at reset until band 1's
    search ends at SEARCH_EDGE, and off_lb follows BAND BAND_LAG_NS late from DONE_EDGE on.
    STROBE is high in STROBE_CYCLES, by default each bit's strobe cycle moved on by the case's
    sleep.
    """
    time_ns = np.arange(0.0, case.stop_ns + 0.25, 0.5)
    clock_phase = np.mod(time_ns - logic.FIRST_EDGE_NS - 0.5, logic.PERIOD_NS)
    clock = (time_ns >= logic.FIRST_EDGE_NS + 0.5) & (clock_phase < logic.PERIOD_NS / 2)
    rises = pgood_rises_ns or case.pgood_rises_ns
    pgood = np.zeros_like(time_ns, dtype=bool)
    for rise in rises:
        pgood |= time_ns >= rise
    if pgood_falls_ns is None:
        pgood_falls_ns = (logic.DROPS_NS[case.drop][0],) if case.drop else ()
    for fall, rise in zip(pgood_falls_ns, rises[1:]):
        pgood &= ~((time_ns >= fall) & (time_ns < rise))

    def toggled(start, changes_ns, times):
        level = np.full(times.shape, start)
        for change in changes_ns:
            level = np.where(times >= change, 1 - level, level)
        return level

    def band_at(times):
        return toggled(case.band, case.band_change_ns, times)

    if strobe_cycles is None:
        band1, total = case.delays
        strobe_cycles = [] if not case.clocked else (
            [logic.step_cycle(1, "strobe", bit) + band1 for bit in range(logic.BITS)]
            + [logic.step_cycle(2, "strobe", bit) + total for bit in range(logic.BITS_HB)])

    def after(edge):
        if edge is None:
            return np.zeros_like(pgood)
        return time_ns >= edge_ns(edge, rises[-1]) + 1.0

    searched, finished = after(search_edge), after(done_edge)
    code = case.expected_code if code is None else code
    code_hb = case.expected_code_hb if code_hb is None else code_hb
    waves = {"time": time_ns * 1e-9, "clk": VDD * clock, "pgood": VDD * pgood,
             "band": VDD * band_at(time_ns), "en": VDD * toggled(case.en, case.en_change_ns, time_ns)}
    for bit in range(logic.BITS):
        waves[f"code{bit}"] = VDD * np.where(searched, (code >> bit) & 1, (logic.RESET_CODE >> bit) & 1)
    for bit in range(logic.BITS_HB):
        waves[f"code_hb{bit}"] = VDD * np.where(finished, (code_hb >> bit) & 1,
                                               (logic.RESET_CODE_HB >> bit) & 1)
    for name, level in logic.RESET_CONTROLS.items():
        waves[name] = VDD * np.where(finished, 0, level)
    strobe = np.zeros_like(pgood)
    for cycle in strobe_cycles:
        strobe |= (time_ns >= edge_ns(cycle - 1, rises[-1]) + 1.0) & (time_ns < edge_ns(cycle, rises[-1]) + 1.0)
    waves["strobe"] = VDD * strobe
    off = band_at(time_ns - band_lag_ns)
    waves["pd"] = VDD * searched
    waves["pd_hb"] = VDD * (~searched | finished)
    waves["off_lb"] = VDD * (finished & (off == 1))
    waves["off_hb"] = VDD * (finished & (off == 0))
    waves["done"] = VDD * finished
    return waves


def judged(case, **changes):
    return logic.judge(case, make_waves(case, **changes), VDD)


# REFERENCE SEARCH
@pytest.mark.parametrize("target, bits, code", [
    (13, 5, 13), (0, 5, 0), (31, 5, 31), (16, 5, 16), (15, 5, 15), (-1, 5, 0), (32, 5, 31),
    (-7, 5, 0), (40, 5, 31), (40, 6, 40), (63, 6, 63), (64, 6, 63), (-1, 6, 0), (31, 6, 31),
])
def test_sar_code_known_answers(target, bits, code):
    assert logic.sar_code(target, bits) == code


@pytest.mark.parametrize("bits", [5, 6])
def test_sar_code_follows_every_target_in_range(bits):
    assert [logic.sar_code(target, bits) for target in range(2 ** bits)] == list(range(2 ** bits))


# SEQUENCE TIMING
@pytest.mark.parametrize("band, step, bit, cycle", [
    (1, "track", 4, 11), (1, "strobe", 4, 15), (1, "strobe", 0, 35), (1, "hold_lo", 2, 22),
    (2, "track", 5, 38), (2, "strobe", 5, 42), (2, "strobe", 0, 67), (2, "hold_lo", 3, 49),
])
def test_step_cycles(band, step, bit, cycle):
    assert logic.step_cycle(band, step, bit) == cycle


def test_cycle_middles():
    assert logic.cycle_middle_ns(2) == 400.0
    assert logic.cycle_middle_ns(36) == 3800.0
    assert logic.cycle_middle_ns(2, logic.DROPS_NS["band2"][1]) == 5500.0
    assert logic.cycle_middle_ns(36) == pytest.approx(0.5 * (edge_ns(35) + edge_ns(36)), abs=1.0)


# CASES
def test_case_list():
    cases = logic.all_cases()
    names = [case.name for case in cases]
    assert len(cases) == 105 and len(set(names)) == 105
    plain = [case for case in cases if case.plain]
    assert sorted(case.target_hb for case in plain) == list(range(-1, 65))
    assert {case.target for case in plain} == set(range(-1, 33))
    assert [case.clock for case in cases if not case.clocked] == ["low", "high", "low", "high"]
    assert sorted(case.drop for case in cases if case.drop) == ["band1", "band2", "band2"]


def test_band_toggles_in_every_step_of_both_searches():
    cases = [case for case in logic.all_cases() if case.name.startswith("band_in_")]
    cycles = sorted(case.band_changes[0] for case in cases)
    settle = [6, 36]
    steps = [logic.step_cycle(band, step, bit) for band, bit in ((1, 2), (2, 3)) for step in logic.STEPS]
    assert cycles == sorted(settle + steps)
    assert {case.band for case in cases} == {0, 1}
    after_done = [case for case in logic.all_cases() if case.name == "band_after_done"][0]
    assert min(after_done.band_changes) > logic.DONE_CYCLE


@pytest.mark.parametrize("case, code, code_hb, done", [
    (logic.Case("lb_13_hb_40", 13, 40), 13, 40, 68),
    (logic.Case("lb_below_hb_above", -1, 64), 0, 63, 68),
    (logic.Case("lb_above_hb_below", 32, -1), 31, 0, 68),
    (logic.Case("pgood_drop_band2", 22, 9, drop="band2"), 22, 9, 68),
    (logic.Case("no_clock_low", 13, 40, clock="low"), 16, 32, None),
])
def test_case_expectations(case, code, code_hb, done):
    assert (case.expected_code, case.expected_code_hb, case.expected_events["done_rise"]) == (code, code_hb, done)


def test_expected_off_lines_follow_band_three_cycles_late_from_done():
    case = logic.Case("band_after_done", 9, 41, band_changes=(72, 78))
    assert [case.expected_off(cycle) for cycle in (60, 67, 68, 74, 75, 80, 81)] == [
        (0, 0), (0, 0), (0, 1), (0, 1), (1, 0), (1, 0), (0, 1)]
    high = logic.Case("band_high", 9, 41, band=1, band_changes=(40,))
    assert [high.expected_off(cycle) for cycle in (30, 68)] == [(0, 0), (0, 1)]
    assert high.expected_final["off_lb"] == 0 and case.expected_final["off_lb"] == 0
    assert logic.Case("no_clock_high", 9, 41, clock="high", band=1).expected_off(70) == (0, 0)


def test_run_lengths():
    plain = logic.Case("lb_13_hb_40", 13, 40)
    assert plain.stop_ns > edge_ns(67) + 500
    late = logic.Case("band_after_done", 9, 41, band_changes=(72, 78, 84))
    assert late.stop_ns >= late.band_change_ns[-1] + 800
    drop = logic.Case("pgood_drop_band2", 13, 40, drop="band2")
    assert drop.pgood_rises_ns == (logic.PGOOD_RISE_NS, logic.DROPS_NS["band2"][1])
    assert drop.stop_ns > edge_ns(67, logic.DROPS_NS["band2"][1]) + 200
    assert logic.DROPS_NS["band2"][0] + 30 in drop.reset_times_ns()


def test_band_two_drop_falls_in_band_two_search():
    fall, rise = logic.DROPS_NS["band2"]
    assert edge_ns(48) < fall < edge_ns(49)
    assert sum(fall < edge_ns(count) < rise for count in range(40, 60)) == 3


# DONE CYCLE
@pytest.mark.parametrize("edge, cycle", [(67, 68), (66, 67), (68, 69), (40, 41)])
def test_done_cycle_counts_edges_after_pgood(edge, cycle):
    case = logic.Case("lb_13_hb_40", 13, 40)
    assert logic.done_cycle(make_waves(case, done_edge=edge), VDD) == cycle


def test_done_cycle_counts_from_the_last_pgood_rise():
    case = logic.Case("pgood_drop_band1", 13, 40, drop="band1")
    early, late = logic.PGOOD_RISE_NS, logic.DROPS_NS["band1"][1]
    waves = make_waves(case, pgood_rises_ns=(early, late), pgood_falls_ns=(late - 100.0,))
    assert logic.done_cycle(waves, VDD) == 68
    waves = make_waves(case, done_edge=20, pgood_rises_ns=(early, late), pgood_falls_ns=(late - 100.0,))
    assert logic.done_cycle(waves, VDD) == 21


def test_done_cycle_takes_the_first_done_rise():
    case = logic.Case("lb_13_hb_40", 13, 40)
    first, second = edge_ns(67) + 1.0, edge_ns(70) + 1.0
    waves = make_waves(case)
    waves["done"] = VDD * ((waves["time"] >= first * 1e-9) & (waves["time"] < (first + 50) * 1e-9)
                           | (waves["time"] >= second * 1e-9))
    assert logic.done_cycle(waves, VDD) == 68


def test_done_cycle_without_done_or_pgood():
    case = logic.Case("lb_13_hb_40", 13, 40)
    assert logic.done_cycle(make_waves(case, done_edge=None), VDD) is None
    waves = make_waves(case)
    waves["pgood"] = np.zeros_like(waves["pgood"])
    with pytest.raises(MeasureError, match="PGOOD never rises"):
        logic.done_cycle(waves, VDD)


# JUDGEMENT
@pytest.mark.parametrize("case", [
    logic.Case("lb_13_hb_40", 13, 40),
    logic.Case("band_in_hold_hi_2", 23, 26, band=1, band_changes=(51,)),
    logic.Case("band_after_done", 9, 41, band_changes=(72, 78, 84)),
    logic.Case("pgood_drop_band2", 22, 9, drop="band2", band=1),
], ids=lambda case: case.name)
def test_judge_passes_a_right_run(case):
    result = judged(case)
    assert not result.failed, result.problems
    assert (result.code, result.code_hb, result.done_cycle) == (case.expected_code, case.expected_code_hb, 68)


@pytest.mark.parametrize("changes, problem", [
    ({"code": 14}, "code 14, expected 13"),
    ({"code": 11}, "code 11, expected 13"),
    ({"code_hb": 41}, "code_hb 41, expected 40"),
    ({"code_hb": 39}, "code_hb 39, expected 40"),
    ({"done_edge": 66}, "done rise in cycle 67, expected 68"),
    ({"done_edge": 68}, "done rise in cycle 69, expected 68"),
    ({"search_edge": 34}, "pd rise in cycle 35, expected 36"),
    ({"search_edge": 36}, "pd hb fall in cycle 37, expected 36"),
])
def test_judge_fails_a_wrong_run(changes, problem):
    result = judged(logic.Case("lb_13_hb_40", 13, 40), **changes)
    assert problem in result.problems, result.problems


def test_judge_fails_pd_hb_that_never_rises():
    case = logic.Case("lb_13_hb_40", 13, 40)
    waves = make_waves(case)
    waves["pd_hb"] = np.where(waves["time"] > edge_ns(35) * 1e-9 + 1e-9, 0.0, waves["pd_hb"])
    result = logic.judge(case, waves, VDD)
    assert "pd hb rise in cycle None, expected 68" in result.problems
    assert "pd_hb 0 at the end, expected 1" in result.problems


@pytest.mark.parametrize("lag_ns, problem", [
    (151.0, "off_lb 1 in cycle 74, expected 0"),
    (351.0, "off_lb 0 in cycle 75, expected 1"),
])
def test_judge_fails_a_wrong_band_lag(lag_ns, problem):
    case = logic.Case("band_after_done", 9, 41, band_changes=(72, 78, 84))
    result = judged(case, band_lag_ns=lag_ns)
    assert problem in result.problems, result.problems


def test_judge_fails_band_acting_during_the_search():
    case = logic.Case("band_in_track_1", 8, 52, band_changes=(21,))
    waves = make_waves(case)
    early = (waves["time"] > edge_ns(22) * 1e-9) & (waves["time"] < edge_ns(67) * 1e-9)
    waves["off_lb"] = np.where(early, VDD, waves["off_lb"])
    result = logic.judge(case, waves, VDD)
    assert result.problems == ["off_lb 1 in cycle 23, expected 0"]


def test_judge_fails_band_two_code_moving_in_band_one_search():
    case = logic.Case("lb_13_hb_40", 13, 40)
    waves = make_waves(case)
    moved = (waves["time"] > edge_ns(20) * 1e-9) & (waves["time"] < edge_ns(67) * 1e-9)
    waves["code_hb0"] = np.where(moved, VDD, waves["code_hb0"])
    assert logic.judge(case, waves, VDD).problems == ["code_hb 33 in cycle 21, expected 32"]


def test_judge_fails_band_one_code_moving_after_its_search():
    case = logic.Case("lb_13_hb_40", 13, 40)
    waves = make_waves(case)
    moved = (waves["time"] > edge_ns(50) * 1e-9) & (waves["time"] < edge_ns(51) * 1e-9)
    waves["code4"] = np.where(moved, VDD, waves["code4"])
    assert logic.judge(case, waves, VDD).problems == ["code 29 in cycle 51, expected 13"]


def test_judge_no_clock():
    case = logic.Case("no_clock_low", 13, 40, clock="low")
    assert not judged(case, search_edge=None, done_edge=None).failed
    result = judged(case)
    assert "done rise in cycle 68, expected None" in result.problems


# SLEEP
@pytest.mark.parametrize("fall, rise, delay", [
    (6, 9, 8),          # band 1's settle, track moves from cycle 11 to 19
    (None, 20, 19),     # EN low at PGOOD's rise
    (2, 2, 1),
    (21, 24, 13),       # band 1's bit 2 track
    (25, 32, 21),       # its strobe, tried again from its track cycle 21
    (35, 36, 15),       # band 1's last strobe
    (36, 38, 10),       # band 2's settle, which then lasts 8 cycles
    (50, 56, 18),       # band 2's bit 3 HI phase
    (67, 68, 15),       # band 2's last strobe, tried again from cycle 63
    (68, 80, 0),        # after DONE
    (-1, 0, 0),         # PGOOD low
    (-1, 1, 0),
])
def test_wake_delay_known_answers(fall, rise, delay):
    assert logic.wake_delay(fall, rise) == delay


def test_sleeps_of_a_case():
    assert logic.Case("a", 1, 2, en=0, en_changes=(20,)).sleeps == [(None, 20)]
    assert logic.Case("a", 1, 2, en_changes=(5, 9, 70)).sleeps == [(5, 9), (70, None)]
    assert logic.Case("a", 1, 2).sleeps == []
    assert logic.Case("a", 1, 2, en=0).sleeps == [(None, None)]


def test_delays_split_between_the_bands():
    assert logic.Case("a", 1, 2, en_changes=(25, 32)).delays == (21, 21)
    assert logic.Case("a", 1, 2, en_changes=(50, 56)).delays == (0, 18)
    assert logic.Case("a", 1, 2, en_changes=(72, 80)).delays == (0, 0)
    assert logic.Case("a", 1, 2, clock="low", en_changes=(5, 20)).delays == (0, 0)
    case = logic.Case("a", 1, 2, en_changes=(25, 32))
    assert (case.search_end_cycle, case.finish_cycle) == (57, 89)
    assert case.expected_events["pd_hb_fall"] == 57 and case.expected_events["done_rise"] == 89
    assert case.stop_ns == logic.PGOOD_RISE_NS + logic.RUN_AFTER_RISE_NS + 2100.0


@pytest.mark.parametrize("changes", [(6, 9, 40, 45), (None,)])
def test_delays_refuse_sleeps_that_cannot_be_judged(changes):
    case = (logic.Case("a", 1, 2, en=0) if changes == (None,)
            else logic.Case("a", 1, 2, en_changes=changes))
    with pytest.raises(ValueError):
        case.delays


@pytest.mark.parametrize("changes, strobes", [
    ((25, 32), 12), ((24, 30), 11), ((67, 68), 12), ((36, 38), 11), ((72, 80), 11), ((), 11),
])
def test_expected_strobes(changes, strobes):
    assert logic.Case("a", 1, 2, en_changes=changes).expected_strobes == strobes
    assert logic.Case("a", 1, 2, clock="low", en_changes=changes).expected_strobes == 0


def test_sleep_cases_cover_every_step_of_both_searches():
    cases = [case for case in logic.all_cases() if case.name.startswith("sleep_in_")]
    falls = sorted(case.en_changes[0] for case in cases)
    steps = [logic.step_cycle(band, step, bit) for band, bit in ((1, 2), (2, 3)) for step in logic.STEPS]
    assert falls == sorted([6, 36] + steps)
    assert len({case.en_changes[1] - case.en_changes[0] for case in cases}) == 6
    assert all(case.delays[1] > 0 for case in cases)


def test_judge_passes_a_run_that_waits_for_en():
    case = logic.Case("en_low_at_pgood", 10, 29, en=0, en_changes=(20,))
    result = judged(case, search_edge=35 + 19, done_edge=67 + 19)
    assert not result.failed, result.problems
    assert result.done_cycle == 87


def test_judge_fails_a_run_that_does_not_wait_for_en():
    case = logic.Case("en_low_at_pgood", 10, 29, en=0, en_changes=(20,))
    problems = judged(case, strobe_cycles=list(range(15, 36, 5)) + list(range(42, 68, 5))).problems
    assert "done rise in cycle 68, expected 87" in problems
    assert "pd rise in cycle 36, expected 55" in problems
    assert any(problem.startswith("asleep in cycle 15: strobe 1") for problem in problems), problems


def test_judge_passes_a_sleep_after_done():
    case = logic.Case("sleep_after_done_1", 6, 47, en_changes=(72, 80))
    assert not judged(case).failed


def test_judge_fails_codes_that_move_asleep():
    case = logic.Case("sleep_after_done_1", 6, 47, en_changes=(72, 80))
    waves = make_waves(case)
    asleep = (waves["time"] > edge_ns(75) * 1e-9) & (waves["time"] < edge_ns(76) * 1e-9)
    waves["code_hb0"] = np.where(asleep, VDD - waves["code_hb0"], waves["code_hb0"])
    problems = logic.judge(case, waves, VDD).problems
    assert "asleep in cycle 76: code_hb 46" in problems, problems


@pytest.mark.parametrize("strobe_cycles, problem", [
    (list(range(15, 36, 5)) + list(range(42, 68, 5)) + [70], "12 strobes, expected 11"),
    (list(range(15, 36, 5)) + list(range(42, 63, 5)), "10 strobes, expected 11"),
])
def test_judge_counts_strobes(strobe_cycles, problem):
    result = judged(logic.Case("lb_13_hb_40", 13, 40), strobe_cycles=strobe_cycles)
    assert problem in result.problems, result.problems


def stopped_clock_waves(case, freeze_off=True):
    waves = make_waves(case)
    stopped = waves["time"] > (edge_ns(case.clock_stop) + 10.0) * 1e-9
    waves["clk"] = np.where(stopped, 0.0, waves["clk"])
    if freeze_off:
        for name in ("off_lb", "off_hb"):
            held = np.interp((edge_ns(case.clock_stop) + 10.0) * 1e-9, waves["time"], waves[name])
            waves[name] = np.where(stopped, held, waves[name])
    return waves


def test_judge_passes_outputs_held_without_a_clock():
    case = logic.Case("wake_clock_stopped", 20, 44, band=1, clock_stop=72, en_changes=(74, 78),
                      band_changes=(76,))
    result = logic.judge(case, stopped_clock_waves(case), VDD)
    assert not result.failed, result.problems
    assert (result.final["off_lb"], result.final["off_hb"]) == (1, 0)


def test_judge_fails_outputs_that_move_without_a_clock():
    case = logic.Case("wake_clock_stopped", 20, 44, band=1, clock_stop=72, en_changes=(74, 78),
                      band_changes=(76,))
    problems = logic.judge(case, stopped_clock_waves(case, freeze_off=False), VDD).problems
    assert any("off_lb, off_hb moved without a clock" in problem for problem in problems), problems
    problems = logic.judge(case, make_waves(case), VDD).problems
    assert any(problem.endswith("clock edges, expected 72") for problem in problems), problems


def test_judge_fails_a_wrong_reset_level():
    case = logic.Case("no_clock_high", 13, 40, clock="high", band=1)
    waves = make_waves(case, search_edge=None, done_edge=None)
    waves["off_lb"] = np.full_like(waves["off_lb"], VDD)
    problems = logic.judge(case, waves, VDD).problems
    assert "off_lb 1 at the end, expected 0" in problems
    assert "off_lb off reset at 5 ns" in problems


def test_judge_reads_a_mid_supply_pin_as_unknown():
    case = logic.Case("no_clock_low", 13, 40, clock="low")
    waves = make_waves(case, search_edge=None, done_edge=None)
    waves["code_hb2"] = np.full_like(waves["code_hb2"], VDD / 2)
    result = logic.judge(case, waves, VDD)
    assert result.code_hb is None
    assert result.problems[0] == "code_hb None, expected 32"


def test_judge_refuses_a_short_run():
    case = logic.Case("lb_13_hb_40", 13, 40)
    waves = make_waves(case)
    keep = waves["time"] < 6e-6
    with pytest.raises(MeasureError, match="before"):
        logic.judge(case, {name: values[keep] for name, values in waves.items()}, VDD)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_summary_names_the_first_failing_case(order):
    results = [logic.Result(logic.Case("lb_3_hb_5", 3, 5)),
               logic.Result(logic.Case("lb_7_hb_9", 7, 9), problems=["code 6, expected 7"]),
               logic.Result(logic.Case("lb_9_hb_2", 9, 2), problems=["pd 0 at the end, expected 1"])]
    lines = logic.summary([results[index] for index in order])
    assert lines[:2] == ["failures = 2", "cases = 3"]
    first = "lb_7_hb_9" if order[0] == 0 else "lb_9_hb_2"
    assert lines[2].startswith(f"first failing case: {first} ")


def test_summary_of_a_clean_run():
    assert logic.summary([logic.Result(logic.Case("lb_3_hb_5", 3, 5))]) == ["failures = 0", "cases = 1"]


# WAVEFORM TABLE
def test_read_waves_good_table():
    waves = logic.read_waves(CASES / "logic_waves_good.txt")
    assert list(waves) == list(logic.WAVES)
    assert (logic.code_at(waves, 0.0, VDD), logic.code_hb_at(waves, 0.0, VDD)) == (16, 32)
    assert (logic.code_at(waves, 2e-9, VDD), logic.code_hb_at(waves, 2e-9, VDD)) == (13, 41)
    assert [logic.level_at(waves, name, 2e-9, VDD) for name in ("done", "off_lb", "off_hb")] == [1, 1, 0]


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
def test_comparator_thresholds_lie_between_codes():
    bench = load_bench("logic")
    text = bench.deck(logic.Case("lb_13_hb_40", 13, 40), VDD)
    for name, code, full_scale in (("sense_lb", 13, 31), ("sense_hb", 40, 63)):
        line = [line for line in text.splitlines() if line.startswith(f".model {name} ")][0]
        low = float(line.split("in_low=")[1].split()[0])
        high = float(line.split("in_high=")[1].split()[0])
        lsb = VDD / full_scale
        assert code * lsb < low < high < (code + 1) * lsb
    assert str(bench.LIBRARY) in text and "delay=300p" in text


def test_comparator_reads_the_band_whose_replica_is_up():
    text = load_bench("logic").deck(logic.Case("lb_13_hb_40", 13, 40), VDD)
    assert "[above_lb ~pd_sense]" in text and "[above_hb ~pd_hb_sense]" in text


def test_deck_drives_en_first_in_the_input_vector():
    text = load_bench("logic").deck(logic.Case("lb_13_hb_40", 13, 40), VDD)
    assert "AINPUT [en_pin band_pin cmp_pin pgood_pin clk_pin] [en band cmp pgood clk]" in text
    assert "ALOGIC [en band cmp pgood clk] [" in text
    assert "VEN en_source 0 PWL(0 {vdd})" in text


def test_en_source_toggles_at_cycle_middles():
    bench = load_bench("logic")
    case = logic.Case("en_low_at_pgood", 10, 29, en=0, en_changes=(20, 30))
    assert bench.en_source(case) == "PWL(0 0 2200n 0 2201n {vdd} 3200n {vdd} 3201n 0)"


def test_clock_source_stops_after_the_last_edge():
    bench = load_bench("logic")
    running = bench.clock_source(logic.Case("lb_13_hb_40", 13, 40))
    assert running == "PULSE(0 {vdd} 50n 1n 1n 49n 100n)"
    # three pulses lie before PGOOD's rise at 320 ns
    stopped = bench.clock_source(logic.Case("wake_clock_stopped", 20, 44, clock_stop=72))
    assert stopped == "PULSE(0 {vdd} 50n 1n 1n 49n 100n 75)"
    assert bench.clock_source(logic.Case("no_clock_high", 13, 40, clock="high")) == "DC {vdd}"


def test_band_source_toggles_at_cycle_middles():
    bench = load_bench("logic")
    case = logic.Case("band_in_settle_2", 3, 62, band=1, band_changes=(36, 40))
    assert bench.band_source(case) == "PWL(0 {vdd} 3800n {vdd} 3801n 0 4200n 0 4201n {vdd})"


@pytest.mark.parametrize("case, done", [
    (logic.Case("lb_5_hb_50", 5, 50), 68),
    (logic.Case("lb_26_hb_below", 26, -1), 68),
    (logic.Case("band_in_strobe_2", 28, 17, band=1, band_changes=(52,)), 68),
    (logic.Case("band_after_done", 9, 41, band_changes=(72, 78, 84)), 68),
    (logic.Case("sleep_in_strobe_1", 4, 56, en_changes=(25, 32)), 89),
    (logic.Case("sleep_in_settle_2", 27, 7, band=1, en_changes=(36, 38)), 78),
    (logic.Case("en_low_at_pgood", 10, 29, en=0, en_changes=(20,)), 87),
    (logic.Case("wake_clock_stopped", 20, 44, band=1, clock_stop=72, en_changes=(74, 78),
                band_changes=(76,)), 68),
], ids=lambda value: getattr(value, "name", str(value)))
def test_logic_bench_case_in_ngspice(ngspice, tmp_path, case, done):
    bench = load_bench("logic")
    bench.check_library()
    ngspice(bench.deck(case, VDD), tmp_path)
    result = logic.judge(case, logic.read_waves(tmp_path / f"{case.name}.txt"), VDD)
    assert not result.failed, result.problems
    assert (result.code, result.code_hb, result.done_cycle) == (case.expected_code, case.expected_code_hb, done)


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
    figures.update(logic.read_figures(result.stdout, ("sync_mismatches",)))
    assert figures["unknown_outputs"] == 0 and figures["reset_mismatches"] == 0
    assert figures["sync_mismatches"] == 0
    assert figures["checks"] > 200
    assert "ends with" not in result.stdout


def test_reset_bench_fails_on_a_compile_error(monkeypatch, tmp_path, capsys):
    bench = load_bench("reset")
    monkeypatch.setattr(bench, "SOURCES", bench.SOURCES + [tmp_path / "absent.sv"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    assert "iverilog failed" in capsys.readouterr().err
