import os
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

# The search as sar_logic runs it: bit 4 is tried at edge 10 and the last decision comes at
# edge 35, with the code ending at 14.
SEARCH = ((15, 8), (20, 12), (25, 14), (30, 15), (35, 14))


def edge(k):
    """Time of the k-th rising clock edge after PGOOD's rise, the middle of cycle k."""
    return T_PGOOD + (k - 0.5) * PERIOD


def cycle_start(k):
    return T_PGOOD + (k - 1) * PERIOD


def write_run(path, changes=SEARCH, offset=lambda time: 0 * time, final_code=None, done_edge=35,
              end=5.52e-6):
    """A cal table on a 1 ns grid with the code changing 1 ns after the edges in CHANGES.

    OFFSET gives M1's current above its final value in steps of the final code.
    """
    time = np.arange(0, end + 0.5e-9, 1e-9)
    pgood = np.interp(time, [0, 400e-9, 401e-9], [0, 0, VDD])
    done = np.zeros_like(time) if done_edge is None else np.where(time >= edge(done_edge) + 1e-9, VDD, 0.0)
    code = np.full(time.shape, 16)
    for at, value in changes:
        code[time >= edge(at) + 1e-9] = value
    if final_code is None:
        final_code = changes[-1][1]
    step = FINAL_MA * 1e-3 / (final_code + settling.OFFSET_UNITS)
    current = FINAL_MA * 1e-3 + step * offset(time)

    columns = [time, pgood, done] + [VDD * ((code >> bit) & 1) for bit in range(4, -1, -1)] + [current]
    header = "time " + " ".join(settling.COLUMNS)
    lines = [" " + header] + [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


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
def post(folder, code):
    levels = [VDD * ((code >> bit) & 1) for bit in range(5)]
    lines = ["idd_a               =  -7.288034e-03 from=  5.300000e-06 to=  5.500000e-06"]
    lines += [f"code{bit}_v             =  {level:.6e}" for bit, level in enumerate(levels)]
    lines += ["Total analysis time (seconds) = 88.1"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    time = np.linspace(5.5e-6, 5.52e-6, 2001)
    tone = np.column_stack([time, 5e-3 * np.sin(2 * np.pi * 4e9 * time), -12.5e-3 * np.sin(2 * np.pi * 4e9 * time)])
    np.savetxt(folder / "tone.txt", tone, header="time v(rf_source) v(rfout)", comments=" ")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cal_post.py")], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_the_run_length_for_a_railed_code(tmp_path):
    write_run(tmp_path / "calibration.txt", changes=((15, 24), (35, 31)))
    result = post(tmp_path, 31)
    assert result.returncode == 0, result.stderr
    assert "settle_cycles = 51\n" in result.stdout
    assert "code = 31\n" in result.stdout
    assert "m1_ma = 6.9\n" in result.stdout
    assert "rail (11111)" in result.stderr


def test_post_fails_when_the_table_and_the_measures_disagree(tmp_path):
    write_run(tmp_path / "calibration.txt")
    result = post(tmp_path, 13)
    assert result.returncode == 1
    assert "settle_cycles" not in result.stdout
