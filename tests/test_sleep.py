import numpy as np
import pytest

from incalna import sleep
from incalna.measure import MeasureError
from incalna.settling import CODE_PINS, CODE_PINS_HB

FREQUENCY = 4e9
STARTS = np.array([0.0, 50e-9, 100e-9, 150e-9, 200e-9, 400e-9, 800e-9])
ORIGIN = 10e-9


def bursts(gains_db):
    """Source and output records of tone bursts, one gain a burst."""
    time = np.concatenate([start + np.linspace(0, 3e-9, 601) for start in STARTS])
    source = 5e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    scale = np.repeat(10 ** (np.asarray(gains_db) / 20) / 2, 601)
    return time, source, scale * source


# SLEEP CURRENT
def test_sleep_current_is_the_larger_draw_in_either_order():
    assert sleep.sleep_current_ua([-0.4e-6, -0.9e-6]) == pytest.approx(0.9)
    assert sleep.sleep_current_ua([-0.9e-6, -0.4e-6]) == pytest.approx(0.9)


def test_sleep_current_is_drawn_current_in_microamps():
    assert sleep.sleep_current_ua([-2e-6]) == pytest.approx(2.0)


@pytest.mark.parametrize("means", [[], [float("nan"), -1e-6]])
def test_missing_sleep_current_fails(means):
    with pytest.raises(MeasureError):
        sleep.sleep_current_ua(means)


# HELD CODES
def table(code, code_hb, times, vdd=1.2):
    columns = {"time": np.asarray(times)}
    for position, name in enumerate(CODE_PINS):
        columns[name] = np.array([vdd * ((c >> (4 - position)) & 1) for c in code])
    for position, name in enumerate(CODE_PINS_HB):
        columns[name] = np.array([vdd * ((c >> (5 - position)) & 1) for c in code_hb])
    return columns


def test_held_codes_read_both_bands():
    record = table([11, 11, 11], [26, 26, 26], [0.0, 1e-6, 2e-6])
    assert sleep.held_codes(record, [0.5e-6, 1.5e-6], 1.2) == (11, 26)


@pytest.mark.parametrize("code, code_hb", [([11, 11, 10], [26, 26, 26]), ([11, 11, 11], [27, 26, 26])])
def test_a_code_that_moves_across_sleep_fails(code, code_hb):
    record = table(code, code_hb, [0.0, 1e-6, 2e-6])
    with pytest.raises(MeasureError):
        sleep.held_codes(record, [0.0, 2e-6], 1.2)


# WAKE TIME
def test_wake_time_is_the_first_burst_that_stays_settled():
    gains = [-30.0, -30.0, 6.0, 11.7, 12.0, 12.0, 12.0]
    delay, gain = sleep.wake_time(*bursts(gains), FREQUENCY, STARTS, ORIGIN, 0.5e-9, 8)
    assert delay == pytest.approx(STARTS[3] - ORIGIN)
    assert gain == pytest.approx(12.0, abs=0.01)


def test_a_gain_that_falls_back_after_wake_counts():
    gains = [-30.0, 12.0, 12.0, 10.0, 12.0, 12.0, 12.0]
    delay, _ = sleep.wake_time(*bursts(gains), FREQUENCY, STARTS, ORIGIN, 0.5e-9, 8)
    assert delay == pytest.approx(STARTS[4] - ORIGIN)


def test_a_gain_still_moving_at_the_end_fails():
    gains = [-30.0, 6.0, 9.0, 10.0, 11.0, 11.5, 12.0]
    with pytest.raises(MeasureError):
        sleep.wake_time(*bursts(gains), FREQUENCY, STARTS, ORIGIN, 0.5e-9, 8)


def test_a_garbled_burst_fails():
    time, source, output = bursts([-30.0, 12.0, 12.0, 12.0, 12.0, 12.0, 12.0])
    output[901] = np.nan
    with pytest.raises(MeasureError):
        sleep.wake_time(time, source, output, FREQUENCY, STARTS, ORIGIN, 0.5e-9, 8)


def test_a_band_that_stays_asleep_fails():
    gains = [-30.0, -30.2, -30.1, -30.0, -30.1, -30.0, -30.0]
    with pytest.raises(MeasureError):
        sleep.wake_time(*bursts(gains), FREQUENCY, STARTS, ORIGIN, 0.5e-9, 8)
