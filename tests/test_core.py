import importlib.util
from pathlib import Path

import numpy as np
import pytest

from incalna.measure import MeasureError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "core.py"
spec = importlib.util.spec_from_file_location("core_bench", BENCH)
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


def square_law(start=0.45, stop=0.9, step=0.001, k=0.1, threshold=0.4):
    """Drain current k (V - Vt)^2, whose chord gm is exactly 2 k (V - Vt)."""
    drive = np.arange(start, stop + step / 2, step)
    return drive, k * (drive - threshold) ** 2


# CHORD GM
def test_chord_of_a_square_law_is_its_slope():
    drive, current = square_law()
    gm = core.chord_gm(drive, current, points=5)
    inner = drive[5:-5]
    assert gm == pytest.approx(0.2 * (inner - 0.4), rel=1e-9)
    assert gm[0] == pytest.approx(0.011, rel=1e-6)


def test_chord_of_a_falling_current_is_negative():
    drive, current = square_law()
    assert np.all(core.chord_gm(drive, -current) < 0)


def test_chord_needs_more_points_than_its_span():
    with pytest.raises(MeasureError):
        core.chord_gm([0.6, 0.601, 0.602], [1e-3, 2e-3, 3e-3], points=5)


def test_chord_needs_a_rising_drive():
    drive, current = square_law()
    with pytest.raises(MeasureError):
        core.chord_gm(drive[::-1], current[::-1])


# BIAS SEARCH
def test_crossing_of_the_target():
    drive, current = square_law()
    gm = core.chord_gm(drive, current, points=5)
    # 64 mS on 0.2 S/V above 0.4 V
    assert core.crossing(drive[5:-5], gm, 0.064) == pytest.approx(0.72, abs=1e-6)


def test_crossing_takes_the_first_rise():
    bias = [0.5, 0.6, 0.7, 0.8, 0.9]
    gm = [0.01, 0.05, 0.07, 0.09, 0.06]
    assert core.crossing(bias, gm, 0.064) == pytest.approx(0.67, abs=1e-9)


@pytest.mark.parametrize("target", [0.2, 0.001])
def test_crossing_out_of_range_fails(target):
    drive, current = square_law()
    gm = core.chord_gm(drive, current, points=5)
    with pytest.raises(MeasureError):
        core.crossing(drive[5:-5], gm, target)
