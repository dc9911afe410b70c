import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from incalna import measure, settling
from incalna.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "settling"

VDD = 1.2
PERIOD = 100e-9
T_PGOOD = 400.5e-9
WINDOW_END = 5.5e-6
FINAL_MA = 6.9
FINAL_HB_MA = 2.9

# The search as sar_logic runs it: bit 4 is tried at edge 10 and the last decision comes at
# edge 35, with the code ending at 14.
SEARCH = ((15, 8), (20, 12), (25, 14), (30, 15), (35, 14))

# Band 2's bit 5 is tried at edge 37 and its last decision comes at edge 67, with DONE. This
# search ends at 100111, so that decision keeps the code.
SEARCH_HB = ((42, 48), (47, 40), (52, 36), (57, 38), (62, 39))


def edge(k):
    """Time of the k-th rising clock edge after PGOOD's rise, the middle of cycle k."""
    return T_PGOOD + (k - 0.5) * PERIOD


def cycle_start(k):
    return T_PGOOD + (k - 1) * PERIOD


def after_edge(time, k):
    return time >= edge(k) + 1e-9


def code_wave(time, changes, reset):
    """Code on a time grid, moving 1 ns after the edges in CHANGES."""
    code = np.full(time.shape, reset)
    for at, value in changes:
        code[after_edge(time, at)] = value
    return code


def pin_levels(code, bits):
    return [VDD * ((code >> bit) & 1) for bit in range(bits - 1, -1, -1)]


def write_table(path, time, columns):
    """A wrdata table with wr_singlescale and wr_vecnames, COLUMNS by name."""
    header = "time " + " ".join(columns)
    lines = [" " + header] + [" " + " ".join(f"{value:.10e}" for value in row)
                              for row in zip(time, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(path, changes=SEARCH, offset=lambda time: 0 * time, final_code=None, done_edge=35,
              end=5.52e-6):
    """A cal table on a 1 ns grid with the code changing 1 ns after the edges in CHANGES.

    OFFSET gives M1's current above its final value in steps of the final code.
    """
    time = np.arange(0, end + 0.5e-9, 1e-9)
    pgood = np.interp(time, [0, 400e-9, 401e-9], [0, 0, VDD])
    done = np.zeros_like(time) if done_edge is None else np.where(after_edge(time, done_edge), VDD, 0.0)
    code = code_wave(time, changes, 16)
    if final_code is None:
        final_code = changes[-1][1]
    step = FINAL_MA * 1e-3 / (final_code + settling.OFFSET_UNITS)
    current = FINAL_MA * 1e-3 + step * offset(time)
    return write_table(path, time, dict(zip(settling.COLUMNS, [pgood, done, *pin_levels(code, 5), current])))


def write_run_hb(path, changes=SEARCH_HB, offset=lambda time: 0 * time, done_edge=67, end=7.2e-6):
    """Band 2's part of a cal table, as write_run, with OFFSET in steps of band 2's final code."""
    time = np.arange(0, end + 0.5e-9, 1e-9)
    pgood = np.interp(time, [0, 400e-9, 401e-9], [0, 0, VDD])
    done = np.where(after_edge(time, done_edge), VDD, 0.0)
    code = code_wave(time, changes, 32)
    step = FINAL_HB_MA * 1e-3 / (changes[-1][1] + settling.OFFSET_STEPS_HB)
    current = FINAL_HB_MA * 1e-3 + step * offset(time)
    return write_table(path, time, dict(zip(settling.COLUMNS_HB, [pgood, done, *pin_levels(code, 6), current])))


def settle(path):
    return settling.settling(settling.read_table(path), VDD, WINDOW_END, PERIOD)


def held_until(cycle, level):
    """An offset of LEVEL steps up to the end of CYCLE, none after."""
    return lambda time: np.where(time < cycle_start(cycle + 1), level, 0.0)


# KNOWN ANSWERS
def test_current_later_than_code(tmp_path):
    # The current enters the band 80 % into cycle 39, so that cycle's average is still 0.68
    # of a step off; a band of a whole step would read 35.
    def offset(time):
        return np.select([time < cycle_start(39) + 0.8 * PERIOD, time < cycle_start(40)], [0.8, 0.2], 0.0)
    result = settle(write_run(tmp_path / "run.txt", offset=offset))
    assert (result.code_cycles, result.current_cycles, result.cycles) == (35, 39, 39)
    assert result.code == 14
    assert result.m1_current == pytest.approx(6.9e-3, rel=1e-9)
    assert result.reason is None


def test_code_later_than_current(tmp_path):
    result = settle(write_run(tmp_path / "run.txt", offset=held_until(32, 0.8)))
    assert (result.code_cycles, result.current_cycles, result.cycles) == (35, 32, 35)


def test_code_read_at_the_cycle_start(tmp_path):
    # A last decision that keeps the code leaves the code final from edge 30
    changes = SEARCH[:-1]
    result = settle(write_run(tmp_path / "run.txt", changes=changes))
    assert (result.code_cycles, result.current_cycles, result.cycles) == (30, 0, 30)


@pytest.mark.parametrize("level, expected", [(0.7, 42), (-0.7, 42), (0.3, 35), (-0.3, 35)])
def test_band_is_half_a_step_of_the_final_code(tmp_path, level, expected):
    # A band that left out the offset units would be almost twice as wide at code 14, and
    # 0.7 of a step would pass.
    result = settle(write_run(tmp_path / "run.txt", offset=held_until(42, level)))
    assert result.cycles == expected


@pytest.mark.parametrize("final_code", [31, 0])
def test_railed_code_reads_the_run_length(tmp_path, final_code):
    changes = ((15, 24 if final_code else 8), (35, final_code))
    result = settle(write_run(tmp_path / "run.txt", changes=changes))
    assert result.run_cycles == 51
    assert result.cycles == 51
    assert result.code_cycles == 35
    assert "rail" in result.reason


def test_no_done_reads_the_run_length(tmp_path):
    result = settle(write_run(tmp_path / "run.txt", done_edge=None))
    assert result.cycles == 51
    assert "DONE" in result.reason


# BAND 2
def settle_hb(path, final_current=FINAL_HB_MA * 1e-3):
    """Band 2 settled up to DONE's rise, as bench cal reads it."""
    table = settling.read_table(path, settling.COLUMNS_HB)
    t_done = settling.rise_time(table["time"], table[settling.DONE], VDD / 2)
    return settling.settling(table, VDD, t_done, PERIOD, settling.BAND_2, final_current)


def test_band_2_code_is_read_on_six_pins(tmp_path):
    result = settle_hb(write_run_hb(tmp_path / "run.txt"))
    # 100111 read in the wrong order would be 111001, and without CODE_HB5 000111
    assert result.code == 0b100111
    assert (result.code_cycles, result.current_cycles, result.cycles) == (62, 0, 62)
    assert result.run_cycles == 67
    assert result.m1_current == pytest.approx(2.9e-3, rel=1e-12)
    assert result.reason is None


@pytest.mark.parametrize("given, current_cycles, cycles, current", [
    (True, 67, 67, 2.9e-3),
    (False, 0, 62, 2.9e-3 * (1 + 0.8 / (39 + settling.OFFSET_STEPS_HB))),
])
def test_band_2_final_current_given(tmp_path, given, current_cycles, cycles, current):
    # Q1 runs 0.8 of a step above the held current through the whole window
    path = write_run_hb(tmp_path / "run.txt", offset=lambda time: 0.8 + 0 * time)
    result = settle_hb(path, FINAL_HB_MA * 1e-3 if given else None)
    assert (result.current_cycles, result.cycles) == (current_cycles, cycles)
    assert result.m1_current == pytest.approx(current, rel=1e-6)
    assert result.reason is None


@pytest.mark.parametrize("level, expected", [(0.55, 64), (-0.55, 64), (0.45, 62), (-0.45, 62)])
def test_band_2_band_is_half_a_step_of_its_final_code(tmp_path, level, expected):
    # A step counted with band 1's 11.5 offset units would be 1.6 times as wide at code 39, and
    # without any offset 2.1 times, so that 0.55 of a step would pass.
    result = settle_hb(write_run_hb(tmp_path / "run.txt", offset=held_until(64, level)))
    assert result.cycles == expected


@pytest.mark.parametrize("changes, rail", [
    (((42, 48), (47, 56), (52, 60), (57, 62), (62, 63)), True),
    (((42, 16), (47, 24), (52, 28), (57, 30), (62, 31)), False),
])
def test_band_2_rail_is_at_63(tmp_path, changes, rail):
    result = settle_hb(write_run_hb(tmp_path / "run.txt", changes=changes))
    assert result.code == changes[-1][1]
    assert result.code_cycles == 62
    if rail:
        assert result.cycles == 67
        assert "rail (111111)" in result.reason
    else:
        assert result.cycles == 62
        assert result.reason is None


def test_band_2_needs_its_own_columns():
    with pytest.raises(MeasureError, match=re.escape("v(CODE_HB5)")):
        settling.read_table(CASES / "missing_column.txt", settling.COLUMNS_HB)


def test_band_2_pin_between_levels_fails(tmp_path):
    table = settling.read_table(write_run_hb(tmp_path / "run.txt"), settling.COLUMNS_HB)
    table["v(CODE_HB5)"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(MeasureError, match=re.escape("v(CODE_HB5) is not a logic level")):
        settling.settling(table, VDD, 7.0e-6, PERIOD, settling.BAND_2, FINAL_HB_MA * 1e-3)


@pytest.mark.parametrize("current", [-2.9e-3, 0.0])
def test_band_2_final_current_that_is_no_bias_fails(tmp_path, current):
    with pytest.raises(MeasureError, match="Q1 ends at .* not a bias current"):
        settle_hb(write_run_hb(tmp_path / "run.txt"), current)


# BROKEN INPUTS
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        settling.read_table(tmp_path / "absent.txt")


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="l.xdut.xls.l1#branch"):
        settling.read_table(CASES / "missing_column.txt")


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="garbled line 4"):
        settling.read_table(CASES / "garbled_line.txt")


def test_short_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="before the window"):
        settle(write_run(tmp_path / "run.txt", end=5.0e-6))


def test_code_between_levels_fails(tmp_path):
    path = write_run(tmp_path / "run.txt")
    table = settling.read_table(path)
    table["v(CODE2)"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(MeasureError, match="not a logic level"):
        settling.settling(table, VDD, WINDOW_END, PERIOD)


def test_current_of_the_wrong_sign_fails(tmp_path):
    table = settling.read_table(write_run(tmp_path / "run.txt"))
    table[settling.M1_CURRENT] = -table[settling.M1_CURRENT]
    with pytest.raises(MeasureError, match="not a bias current"):
        settling.settling(table, VDD, WINDOW_END, PERIOD)


# MEASURES IN THE LOG
def test_failed_measure_is_not_read_from_an_earlier_run():
    log = ("idd_a               =  -7.288034e-03 from=  5.300000e-06 to=  5.500000e-06\n"
           "Error: measure  idd_a  avg(AVG) : out of interval\n"
           " .meas tran idd_a avg i(VBOARD) from=5.3u to=5.5u failed!\n")
    with pytest.raises(MeasureError, match="idd_a failed"):
        measure.measured_value(log, "idd_a")
    assert measure.measured_value("code4_v             =  1.200002e+00\n", "code4_v") == pytest.approx(1.200002)


# POST SCRIPT
# As benches/cal.sp runs: DONE at edge 67, band 1's tone from 7.6 us, BAND up at 7.645 us and the
# run's end at 8.02 us. Band 2's gain comes within its tolerance 41 ns after BAND's rise, between
# the bursts at 7645 and 7745 ns, so the switch reads 99.5 ns.
RUN_END = 8.02e-6
T_BAND = 7645.5e-9
SWITCH_STEP = T_BAND + 41e-9


def write_cal(path, changes=SEARCH, changes_hb=SEARCH_HB, band_rises=True):
    time = np.arange(0, RUN_END + 0.5e-9, 1e-9)
    pgood = np.interp(time, [0, 400e-9, 401e-9], [0, 0, VDD])
    done = np.where(after_edge(time, 67), VDD, 0.0)
    band = np.interp(time, [0, 7645e-9, 7646e-9], [0, 0, VDD if band_rises else 0.0])
    code = code_wave(time, changes, 16)
    code_hb = code_wave(time, changes_hb, 32)

    # M1 biased until BAND's rise, Q1 until DONE and again from BAND's rise
    m1 = np.where(time < T_BAND, FINAL_MA, 0.0) * 1e-3
    q1 = np.where(after_edge(time, 67) & (time < T_BAND), 0.0, FINAL_HB_MA) * 1e-3

    columns = dict(zip((settling.PGOOD, settling.DONE, "v(BAND_PIN)"), (pgood, done, band)))
    columns.update(zip(settling.CODE_PINS, pin_levels(code, 5)))
    columns.update(zip(settling.CODE_PINS_HB, pin_levels(code_hb, 6)))
    columns.update({settling.M1_CURRENT: m1, settling.Q1_CURRENT: q1})
    return write_table(path, time, columns)


def write_tone(path, start, end, frequency, source_start, gain_db):
    """A tone record on 32 points a period: 5 mV EMF from SOURCE_START, the output inverted."""
    time = start + np.arange(round((end - start) * frequency * 32) + 1) / (frequency * 32)
    phase = 2 * np.pi * frequency * (time - source_start)
    source = np.where(time >= source_start, 5e-3 * np.sin(phase), 0.0)
    output = np.where(time >= source_start, -10 ** (gain_db(time) / 20) * 2.5e-3 * np.sin(phase), 0.0)
    np.savetxt(path, np.column_stack([time, source, output]), header="time v(rf_source) v(rfout)", comments=" ")


def band_2_gain(time):
    return np.where(time < SWITCH_STEP, -20.0, 13.0)


def post(folder, code=14, code_hb=0b100111, log_lines=(), gain_hb=band_2_gain, tone_hb=True):
    lines = ["idd_a               =  -7.288034e-03 from=  7.400000e-06 to=  7.600000e-06",
             "idd_hb_a            =  -3.410000e-03 from=  8.000000e-06 to=  8.040000e-06"]
    lines += [f"code{bit}_v             =  {VDD * ((code >> bit) & 1):.6e}" for bit in range(5)]
    lines += [f"code_hb{bit}_v          =  {VDD * ((code_hb >> bit) & 1):.6e}" for bit in range(6)]
    lines += [*log_lines, "Total analysis time (seconds) = 88.1"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")

    # band 1's output falls away at BAND's rise, after its read window
    write_tone(folder / "tone.txt", 7590e-9, 7700e-9, 4e9, 7600e-9,
               lambda time: np.where(time < T_BAND, 14.0, -300.0))
    if tone_hb:
        write_tone(folder / "tone_hb.txt", 7600e-9, 8020e-9, 7e9, 7645e-9, gain_hb)

    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cal_post.py")], env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}


def test_post_prints_both_bands(tmp_path):
    write_cal(tmp_path / "calibration.txt")
    figures = printed(post(tmp_path))
    assert list(figures) == ["settle_cycles", "settle_hb_cycles", "band_switch_ns", "idd_ma", "idd_hb_ma",
                             "tran_gain_db", "tran_gain_hb_db", "code", "code_hb", "m1_ma", "q1_ma", "cpu_s"]
    assert figures == pytest.approx({
        "settle_cycles": 35, "settle_hb_cycles": 62, "band_switch_ns": 99.5, "idd_ma": 7.28803,
        "idd_hb_ma": 3.41, "tran_gain_db": 14.0, "tran_gain_hb_db": 13.0, "code": 14, "code_hb": 39,
        "m1_ma": 6.9, "q1_ma": 2.9, "cpu_s": 88.1,
    }, abs=1e-3)


def test_post_prints_the_run_length_for_a_railed_code(tmp_path):
    write_cal(tmp_path / "calibration.txt", changes=((15, 24), (35, 31)))
    result = post(tmp_path, 31)
    figures = printed(result)
    assert figures["settle_cycles"] == 72
    assert figures["code"] == 31
    assert figures["m1_ma"] == 6.9
    assert figures["settle_hb_cycles"] == 62
    assert "rail (11111)" in result.stderr


def test_post_prints_the_run_length_for_band_2_on_its_rail(tmp_path):
    write_cal(tmp_path / "calibration.txt", changes_hb=((42, 48), (47, 56), (52, 60), (57, 62), (62, 63)))
    result = post(tmp_path, code_hb=63)
    figures = printed(result)
    assert (figures["settle_hb_cycles"], figures["code_hb"], figures["settle_cycles"]) == (67, 63, 35)
    assert "settle_hb_cycles is the run's length of 67 cycles" in result.stderr
    assert "rail (111111)" in result.stderr


def test_post_reads_band_2_when_its_last_decision_clears_bit_0(tmp_path):
    write_cal(tmp_path / "calibration.txt", changes_hb=SEARCH_HB + ((67, 38),))
    figures = printed(post(tmp_path, code_hb=38))
    assert (figures["settle_hb_cycles"], figures["code_hb"]) == (67, 38)


def test_post_fails_when_the_table_and_the_measures_disagree(tmp_path):
    write_cal(tmp_path / "calibration.txt")
    result = post(tmp_path, 13)
    assert result.returncode == 1
    assert "code 14 at the tone's start but 13 at the end" in result.stderr
    assert "settle_cycles" not in result.stdout


@pytest.mark.parametrize("options, message", [
    ({"code_hb": 0b100110}, "band 2's code 39 at DONE but 38 at the end"),
    ({"log_lines": ["Error: measure  idd_hb_a  avg(AVG) : out of interval"]}, "measure idd_hb_a failed"),
    ({"tone_hb": False}, "tone_hb.txt: table not found"),
    ({"gain_hb": lambda time: 13.0 + 2e8 * (time - 7600e-9)}, "not settled"),
])
def test_post_fails_on_a_broken_band_2(tmp_path, options, message):
    write_cal(tmp_path / "calibration.txt")
    result = post(tmp_path, **options)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_post_fails_when_band_never_rises(tmp_path):
    write_cal(tmp_path / "calibration.txt", band_rises=False)
    result = post(tmp_path)
    assert result.returncode == 1
    assert "BAND does not rise" in result.stderr
    assert result.stdout == ""


def test_post_fails_without_the_band_columns(tmp_path):
    write_run(tmp_path / "calibration.txt", end=RUN_END)
    result = post(tmp_path)
    assert result.returncode == 1
    assert "no column" in result.stderr and "v(CODE_HB5)" in result.stderr
