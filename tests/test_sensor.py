import importlib.util
import math
from pathlib import Path

import pytest

from incalna.measure import MeasureError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "sensor.py"
spec = importlib.util.spec_from_file_location("sensor_bench", BENCH)
sensor = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sensor)


# HELD DIFFERENCE PER PER CENT
def test_gain_of_a_line_is_its_slope():
    # 2.9 mV per per cent with a 0.5 mV offset
    differences = [0.5e-3 + 2.9e-3 * error for error in (-1.0, 0.0, 1.0)]
    assert sensor.hold_gain((-1.0, 0.0, 1.0), differences) == pytest.approx(2.9e-3, rel=1e-9)


def test_gain_keeps_its_sign():
    assert sensor.hold_gain((-1.0, 1.0), [2.9e-3, -2.9e-3]) == pytest.approx(-2.9e-3, rel=1e-9)


def test_gain_does_not_depend_on_the_order_of_the_runs():
    errors, differences = (1.0, -1.0, 0.0), [3.1e-3, -2.7e-3, 0.2e-3]
    forward = sensor.hold_gain(errors, differences)
    backward = sensor.hold_gain(errors[::-1], differences[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx(2.9e-3, rel=1e-9)


@pytest.mark.parametrize("differences", [[1e-3, math.nan, 2e-3], [1e-3, 2e-3]])
def test_gain_refuses_garbled_levels(differences):
    with pytest.raises(MeasureError):
        sensor.hold_gain((-1.0, 0.0, 1.0), differences)


def test_gain_needs_two_distinct_errors():
    with pytest.raises(MeasureError):
        sensor.hold_gain((1.0, 1.0), [1e-3, 2e-3])


# REPLICA CURRENTS
def test_currents_at_the_target_and_one_per_cent_off():
    low, high = sensor.replica_currents(64e-6, 0.0)
    assert low == pytest.approx(128e-6)
    assert high - low == pytest.approx(128e-6)
    _, above = sensor.replica_currents(64e-6, 1.0)
    _, below = sensor.replica_currents(64e-6, -1.0)
    assert above - high == pytest.approx(1.28e-6)
    assert high - below == pytest.approx(1.28e-6)


@pytest.mark.parametrize("i_delta", [-64e-6, 0.0, math.nan])
def test_currents_refuse_a_reversed_or_missing_i_delta(i_delta):
    with pytest.raises(MeasureError):
        sensor.replica_currents(i_delta, 1.0)
