import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from incalna import measure
from incalna.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

THIRD_DB = 20 * math.log10(1 / 3)          # -9.542 dB
HALF_POWER_DB = 10 * math.log10(2)         # 3.0103 dB
SOURCE_NOISE = 4 * 1.380649e-23 * 290 * 50  # V^2/Hz of 50 ohm at 290 K


# HELPERS
def make_network(frequency, s11, s21, s22, s12=None):
    s11, s21, s22 = (np.asarray(values, dtype=complex) for values in (s11, s21, s22))
    s12 = s21 if s12 is None else np.asarray(s12, dtype=complex)
    s = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz"),
                        s=s, z0=50)


def run_attenuator(ngspice, directory, temperature):
    text = (CASES / "attenuator_3db.sp").read_text()
    text, count = re.subn(r"(?m)^\.param sim_temp=.*$", f".param sim_temp={temperature}", text)
    assert count == 1
    log = ngspice(text, directory)
    assert f"TEMP = {temperature:.6f}" in log
    return directory / "attenuator.s2p", directory / "attenuator_noise.txt"


# KNOWN LOADS
def test_100_ohm_reflects_one_third():
    figures = measure.band_figures(measure.load_network(CASES / "tee_100ohm.s2p"))
    assert figures["s11_max_db"] == pytest.approx(THIRD_DB, abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(THIRD_DB, abs=1e-3)
    assert figures["s21_min_db"] == pytest.approx(THIRD_DB, abs=1e-3)


@pytest.mark.parametrize("temperature", [27, 85])
def test_attenuator_gain_and_noise_figure(ngspice, tmp_path, temperature):
    touchstone, noise_table = run_attenuator(ngspice, tmp_path, temperature)
    network = measure.load_network(touchstone)
    figures = measure.band_figures(network)
    assert figures["s21_min_db"] == pytest.approx(-HALF_POWER_DB, abs=0.02)
    assert figures["s11_max_db"] < -60
    assert figures["s22_max_db"] < -60
    assert measure.s21_db_at(network, 4e9) == pytest.approx(-HALF_POWER_DB, abs=0.02)
    assert measure.mu_min(network) == pytest.approx(2.0, abs=1e-3)
    assert measure.nf_max_db(*measure.load_noise(noise_table)) == pytest.approx(HALF_POWER_DB, abs=0.02)


def test_command_line(ngspice, tmp_path):
    touchstone, noise_table = run_attenuator(ngspice, tmp_path, 27)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "incalna.measure", "rf", str(touchstone), str(noise_table)],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    assert set(figures) == {"s11_max_db", "s21_min_db", "s22_max_db", "mu_min", "s21_4g_db", "nf_max_db"}
    assert figures["s21_min_db"] == pytest.approx(-HALF_POWER_DB, abs=0.02)
    assert figures["s21_4g_db"] == pytest.approx(-HALF_POWER_DB, abs=0.02)
    assert figures["nf_max_db"] == pytest.approx(HALF_POWER_DB, abs=0.02)
    assert figures["mu_min"] == pytest.approx(2.0, abs=1e-3)


def test_command_line_fails_on_missing_file(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "incalna.measure", "rf", str(tmp_path / "none.s2p"),
                             str(CASES / "noise_named.txt")],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert " = " not in result.stdout


# WORST IN BAND
@pytest.mark.parametrize("order", [1, -1])
def test_band_figures_pick_worst_in_band(order):
    frequency = [2e9, 3e9, 4e9, 5e9, 6e9]
    inside = slice(1, 4)
    s11 = np.array([0.9, 0.2, 0.1, 0.3, 0.9])
    s21 = np.array([0.1, 4.0, 5.0, 3.0, 0.1])
    s22 = np.array([0.8, 0.25, 0.05, 0.15, 0.8])
    for values in (s11, s21, s22):
        values[inside] = values[inside][::order]
    figures = measure.band_figures(make_network(frequency, s11, s21, s22, s12=[0.01] * 5))
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-6)
    # in-band S21 from 3 to 5, so 20 log10(5/3) = 4.437 dB
    assert figures["s21_ripple_db"] == pytest.approx(4.437, abs=1e-3)


def test_band_needs_points_in_band():
    network = make_network([2e9, 6e9], [0.1, 0.1], [2, 2], [0.1, 0.1])
    with pytest.raises(MeasureError, match="no point"):
        measure.band_figures(network)
    short = make_network([3.5e9, 4e9, 5e9], [0.1] * 3, [2] * 3, [0.1] * 3)
    with pytest.raises(MeasureError, match="span"):
        measure.band_figures(short)


def test_s21_interpolates_in_db():
    network = make_network([3e9, 5e9], [0, 0], [2, 4], [0, 0], s12=[0.1, 0.1])
    assert measure.s21_db_at(network, 4e9) == pytest.approx(0.5 * (20 * math.log10(2) + 20 * math.log10(4)))
    with pytest.raises(MeasureError, match="outside"):
        measure.s21_db_at(network, 6e9)


# NODE IMPEDANCE
def test_impedance_into_node_after_branches_are_taken_away():
    # 1 V on a node with 40 - 20j ohm left on it: the two feeds must carry 1 / (40 - 20j) between them
    load = 40 - 20j
    feeds = [0.7 / load, 0.3 / load]
    assert measure.impedance_into(1.0, feeds) == pytest.approx(load)
    # a feed counted with the wrong sign halves what is seen, which the test must catch
    assert measure.impedance_into(1.0, [0.7 / load, -0.3 / load]) != pytest.approx(load, rel=0.1)


def test_branch_current_of_a_series_resistor():
    # 100 ohm between the near node at 2 V and the far node at 0.5 V pushes -15 mA into the near node
    y = 1 / 100
    assert measure.branch_current(y, -y, 2.0, 0.5) == pytest.approx(-0.015)
    assert measure.branch_current(y, -y, 0.5, 2.0) == pytest.approx(0.015)


@pytest.mark.parametrize("voltage, feeds", [(1.0, [0.0]), (1.0, []), (float("nan"), [1e-3])])
def test_impedance_into_rejects_no_current(voltage, feeds):
    with pytest.raises(MeasureError):
        measure.impedance_into(voltage, feeds)


# STABILITY
def test_mu_of_potentially_unstable_case():
    # Delta = -0.9, |S22 - Delta conj(S11)| = 0.65, |S12 S21| = 1, so mu = 0.75 / 1.65
    network = make_network([4e9], [0.5], [2.0], [0.2], s12=[0.5])
    assert measure.mu(network)[0] == pytest.approx(0.75 / 1.65, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_picks_least(order):
    s11 = np.array([0.5, 0.0, 0.5])[::order]
    s21 = np.array([2.0, 2 ** -0.5, 2.0])[::order]
    s22 = np.array([0.2, 0.0, 0.2])[::order]
    s12 = np.array([0.5, 2 ** -0.5, 0.1])[::order]
    network = make_network([1e9, 4e9, 8e9], s11, s21, s22, s12=s12)
    # a matched pad (mu = 2), the unstable case and a stable one with a small S12
    assert measure.mu_min(network, 1e9, 8e9) == pytest.approx(0.75 / 1.65, abs=1e-9)


# NOISE FIGURE
def test_noise_figure_known_values():
    assert measure.nf_db(math.sqrt(SOURCE_NOISE)) == pytest.approx(0.0, abs=1e-9)
    assert measure.nf_db(math.sqrt(2 * SOURCE_NOISE)) == pytest.approx(HALF_POWER_DB, abs=1e-9)
    assert measure.nf_db(math.sqrt(4 * SOURCE_NOISE), source_resistance=100) \
        == pytest.approx(HALF_POWER_DB, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_figure_worst_in_band(order):
    frequency = np.array([2e9, 3e9, 4e9, 5e9, 6e9])
    factor = np.array([8.0, 2.0, 1.5, 3.0, 8.0])
    factor[1:4] = factor[1:4][::order]
    inoise = np.sqrt(factor * SOURCE_NOISE)
    assert measure.nf_max_db(frequency, inoise) == pytest.approx(10 * math.log10(3.0), abs=1e-9)


def test_noise_table_by_column_name():
    frequency, inoise = measure.load_noise(CASES / "noise_named.txt")
    assert list(frequency) == [3e9, 4e9, 5e9]
    assert measure.nf_max_db(frequency, inoise) == pytest.approx(HALF_POWER_DB, abs=1e-3)


# CORNER SETS
@pytest.mark.parametrize("values", [[1.5, -2.0, 0.5], [0.5, -2.0, 1.5]])
def test_worst_and_spread_both_orders(values):
    assert measure.worst(values, "max") == 1.5
    assert measure.worst(values, "min") == -2.0
    assert measure.spread(values) == pytest.approx(3.5)


def test_spread_of_negative_values():
    assert measure.spread([-3.0, -1.0]) == pytest.approx(2.0)
    assert measure.spread([-1.0, -3.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("values, sense", [([], "max"), ([1.0, float("nan")], "min"), ([1.0, 2.0], "mean")])
def test_worst_rejects_bad_input(values, sense):
    with pytest.raises(MeasureError):
        measure.worst(values, sense)


# BAD INPUT
@pytest.mark.parametrize("name, message", [
    ("missing.s2p", "not found"),
    ("garbled.s2p", "not a readable"),
    ("load_100ohm.s1p", "2-port"),
])
def test_bad_touchstone_raises(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.load_network(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "not found"),
    ("noise_garbled.txt", "garbled"),
    ("garbled.s2p", "inoise_spectrum"),
])
def test_bad_noise_table_raises(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.load_noise(CASES / name)


# GAIN THROUGH A BAND SWITCH
SWITCH_HZ = 7e9


def switched_tone(gain_db, end=60e-9):
    """A 7 GHz tone of 5 mV EMF on 32 points a period, its output at GAIN_DB(time) and inverted."""
    time = np.arange(round(end * SWITCH_HZ * 32) + 1) / (SWITCH_HZ * 32)
    source = 5e-3 * np.sin(2 * np.pi * SWITCH_HZ * time)
    output = -10 ** (gain_db(time) / 20) * 2.5e-3 * np.sin(2 * np.pi * SWITCH_HZ * time)
    return time, source, output


def step(at, before, after):
    return lambda time: np.where(time < at, before, after)


BURSTS = 10e-9 + 8e-9 * np.arange(6)      # 10, 18, 26, 34, 42 and 50 ns
BURST_SETTLE = 0.45e-9
BURST_WINDOW = 1e-9                       # seven periods


def burst_gains(gain_db, starts=BURSTS):
    time, source, output = switched_tone(gain_db)
    return measure.burst_gains(time, source, output, SWITCH_HZ, starts, BURST_SETTLE, BURST_WINDOW)


def test_burst_gains_of_a_step():
    gains = burst_gains(step(21e-9, 0.0, 10.0))
    assert gains == pytest.approx([0.0, 0.0, 10.0, 10.0, 10.0, 10.0], abs=1e-6)


@pytest.mark.parametrize("before, after", [(0.0, 10.0), (10.0, 0.0), (12.0, 11.0)])
def test_switch_reads_the_first_burst_of_the_settled_run(before, after):
    # the step at 21 ns comes between the bursts at 18 and 26 ns, 11 ns after the origin at 15 ns
    switch, final = measure.burst_settling(BURSTS, burst_gains(step(21e-9, before, after)), 15e-9)
    assert switch == pytest.approx(11e-9, abs=1e-15)
    assert final == pytest.approx(after, abs=1e-6)


def test_switch_within_the_tolerance_from_the_first_burst():
    switch, final = measure.burst_settling(BURSTS, burst_gains(step(21e-9, 10.4, 10.0)), 5e-9)
    assert switch == pytest.approx(5e-9, abs=1e-15)
    assert final == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("gains, switch", [([3, 10, 4, 10, 10, 10], 34e-9), ([3, 4, 10, 10, 10, 10], 26e-9)])
def test_switch_takes_the_last_burst_off(gains, switch):
    assert measure.burst_settling(BURSTS, gains, 0.0)[0] == pytest.approx(switch, abs=1e-15)


def test_gain_still_moving_at_the_last_bursts_fails():
    with pytest.raises(MeasureError, match="not settled"):
        measure.burst_settling(BURSTS, [0, 5, 9, 9.5, 9.8, 9.95], 0.0)


@pytest.mark.parametrize("starts, gains", [
    ([10e-9], [1.0]),
    ([10e-9, 18e-9], [1.0]),
    ([18e-9, 10e-9], [1.0, 1.0]),
    ([10e-9, 18e-9], [1.0, float("nan")]),
])
def test_garbled_bursts_fail(starts, gains):
    with pytest.raises(MeasureError):
        measure.burst_settling(starts, gains, 0.0)


@pytest.mark.parametrize("starts", [[-1e-9], [59e-9], [70e-9]])
def test_burst_outside_the_record_fails(starts):
    with pytest.raises(MeasureError, match="outside"):
        burst_gains(step(21e-9, 0.0, 10.0), starts)


def test_burst_window_of_part_periods_fails():
    time, source, output = switched_tone(step(21e-9, 0.0, 10.0))
    with pytest.raises(MeasureError, match="whole number"):
        measure.burst_gains(time, source, output, SWITCH_HZ, BURSTS, BURST_SETTLE, 0.9e-9)


def test_burst_without_a_source_fails():
    time, source, output = switched_tone(step(21e-9, 0.0, 10.0))
    with pytest.raises(MeasureError, match="no source tone"):
        measure.burst_gains(time, np.where(time < 30e-9, source, 0.0), output, SWITCH_HZ, BURSTS,
                            BURST_SETTLE, BURST_WINDOW)