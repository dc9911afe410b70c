import math

import numpy as np
import pytest

from incalna import measure
from incalna.measure import MeasureError


# TONES
def uneven_time(span, steps, seed=7):
    generator = np.random.default_rng(seed)
    time = np.sort(generator.uniform(0, span, steps))
    return np.concatenate([[0.0], time, [span]])


def test_tone_amplitude_on_uneven_steps():
    time = uneven_time(10e-9, 20000)
    values = 0.3 * np.sin(2 * np.pi * 4e9 * time + 0.4) + 0.05 * np.sin(2 * np.pi * 8e9 * time) + 0.1
    assert measure.tone_amplitude(time, values, 4e9) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone_amplitude(time, values, 8e9) == pytest.approx(0.05, rel=1e-2)


def test_tone_gain_of_a_known_amplifier():
    time = np.linspace(0, 30e-9, 30001)
    source = 5e-3 * np.sin(2 * np.pi * 4e9 * time)
    # 10 dB of transducer gain: the output is sqrt(10) times half the EMF, inverted
    output = -math.sqrt(10) * 2.5e-3 * np.sin(2 * np.pi * 4e9 * time)
    output[time < 10e-9] = 0.0
    assert measure.tone_gain_db(time, source, output, 4e9, 10e-9) == pytest.approx(10.0, abs=0.01)


def test_tone_gain_without_source_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        measure.tone_gain_db(time, np.zeros_like(time), np.zeros_like(time), 4e9, 5e-9)


def test_short_record_fails():
    time = np.linspace(0, 0.1e-9, 11)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, np.ones_like(time), 4e9)


# INTERCEPT AND SOURCE
def test_iip3_known_answer():
    # fundamental 40 dB above the product at -25 dBm per tone puts IIP3 at -5 dBm
    assert measure.iip3_dbm(-25.0, 1.0, 0.01) == pytest.approx(-5.0, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.iip3_dbm(-25.0, 0.01, 1.0)


def test_emf_of_zero_dbm():
    # 1 mW available from 50 ohm needs 0.632 V peak EMF
    assert measure.emf_amplitude(0.0) == pytest.approx(0.6325, abs=1e-4)
    assert measure.emf_amplitude(-20.0) == pytest.approx(0.06325, abs=1e-5)


# SETTLING COUNT
def test_cycles_between():
    assert measure.cycles_between(400.5e-9, 3850.8e-9, 100e-9) == 35
    assert measure.cycles_between(400.5e-9, 3900.5e-9, 100e-9) == 35
    with pytest.raises(MeasureError):
        measure.cycles_between(3850.8e-9, 400.5e-9, 100e-9)


# LOGS AND TABLES
def test_logged_value_takes_the_last():
    log = "t_done = 1.0e-06\nnoise\nt_done              =  3.850800e-06 at= 1\n"
    assert measure.logged_value(log, "t_done") == pytest.approx(3.8508e-6)


def test_logged_value_missing_or_failed():
    with pytest.raises(MeasureError):
        measure.logged_value("t_pgood = 4e-07\n", "t_done")
    with pytest.raises(MeasureError):
        measure.logged_value("t_done = failed\n", "t_done")


def test_read_columns(tmp_path):
    table = tmp_path / "tone.txt"
    table.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    time, first, second = measure.read_columns(table, 3)
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(second) == [2, 4, 6]


def test_read_columns_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 3)
    table = tmp_path / "garbled.txt"
    table.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3\n")
    with pytest.raises(MeasureError):
        measure.read_columns(table, 3)
