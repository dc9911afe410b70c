import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from incalna import linearity, trim
from incalna.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

TONE_HZ = 4e9
BLOCKER_HZ = 2.4e9
COMMON_PERIOD = 2.5e-9    # holds whole periods of both


# HELPERS
def record(source_amplitude, output_amplitude, stop=20e-9, seed=3):
    """A 4 GHz source and output on uneven time steps, with a blocker, a DC offset and a phase lag."""
    steps = np.random.default_rng(seed).uniform(2e-12, 6e-12, size=int(stop / 2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop - 1e-12], stop * (1 - 1e-12))    # as a simulator prints its stop time
    source = source_amplitude * np.sin(2 * np.pi * TONE_HZ * time) + 0.3 * np.sin(2 * np.pi * BLOCKER_HZ * time)
    output = (0.4 + output_amplitude * np.sin(2 * np.pi * TONE_HZ * time - 1.1)
              + 0.8 * np.sin(2 * np.pi * BLOCKER_HZ * time + 0.5))
    return time, source, output


def line_curve():
    """Gain flat at 14 dB to -40 dBm, then falling 1 dB in every 10 dB: the 1 dB point is -30 dBm."""
    levels = [-50.0, -45.0, -40.0, -35.0, -25.0, -20.0]
    gains = [14.0 - max(0.0, level + 40.0) / 10.0 for level in levels]
    return levels, gains


# GAIN OVER A WINDOW
def test_window_gain_known_answer():
    time, source, output = record(0.2, 0.5)
    gain = linearity.window_gain_db(time, source, output, TONE_HZ, 5e-9, 5e-9 + 4 * COMMON_PERIOD)
    assert gain == pytest.approx(20 * math.log10(5.0), abs=0.01)    # 13.98 dB


def test_window_gain_loss_reads_negative():
    time, source, output = record(0.2, 0.05)
    gain = linearity.window_gain_db(time, source, output, TONE_HZ, 2.5e-9, 12.5e-9)
    assert gain == pytest.approx(20 * math.log10(0.5), abs=0.01)    # -6.02 dB


def test_window_may_end_on_the_last_sample():
    time, source, output = record(0.2, 0.5, stop=7.5e-9)
    gain = linearity.window_gain_db(time, source, output, TONE_HZ, 5e-9, 7.5e-9)
    assert gain == pytest.approx(20 * math.log10(5.0), abs=0.01)


@pytest.mark.parametrize("start, stop", [(5e-9, 5.1e-9 + 4 * COMMON_PERIOD), (5e-9, 5e-9 + 0.125e-9)])
def test_window_of_part_periods_fails(start, stop):
    time, source, output = record(0.2, 0.5)
    with pytest.raises(MeasureError, match="periods"):
        linearity.window_gain_db(time, source, output, TONE_HZ, start, stop)


def test_window_must_hold_whole_blocker_periods():
    time, source, output = record(0.2, 0.5)
    window = (5e-9, 5e-9 + 1e-9)    # 4 periods of the tone, 2.4 of the blocker
    linearity.window_gain_db(time, source, output, TONE_HZ, *window)
    with pytest.raises(MeasureError, match="2.4e"):
        linearity.window_gain_db(time, source, output, TONE_HZ, *window, others=[BLOCKER_HZ])
    gain = linearity.window_gain_db(time, source, output, TONE_HZ, 5e-9, 5e-9 + COMMON_PERIOD, others=[BLOCKER_HZ])
    assert gain == pytest.approx(20 * math.log10(5.0), abs=0.01)


@pytest.mark.parametrize("start, stop", [(-1e-9, 9e-9), (15e-9, 25e-9), (10e-9, 5e-9)])
def test_window_outside_record_fails(start, stop):
    time, source, output = record(0.2, 0.5)
    with pytest.raises(MeasureError):
        linearity.window_gain_db(time, source, output, TONE_HZ, start, stop)


def test_garbled_record_fails():
    time, source, output = record(0.2, 0.5)
    window = (5e-9, 15e-9)
    with pytest.raises(MeasureError, match="one length"):
        linearity.window_gain_db(time, source[:-1], output, TONE_HZ, *window)
    spoiled = output.copy()
    spoiled[len(spoiled) // 2] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        linearity.window_gain_db(time, source, spoiled, TONE_HZ, *window)
    with pytest.raises(MeasureError, match="increasing"):
        linearity.window_gain_db(time[::-1], source, output, TONE_HZ, *window)
    with pytest.raises(MeasureError, match="not numbers"):
        linearity.window_gain_db(time, ["x"] * len(time), output, TONE_HZ, *window)


def test_missing_source_tone_fails():
    time, _, output = record(0.2, 0.5)
    with pytest.raises(MeasureError, match="no source tone"):
        linearity.window_gain_db(time, np.zeros_like(time), output, TONE_HZ, 5e-9, 15e-9)
    with pytest.raises(MeasureError, match="no source tone"):
        linearity.window_gain_db(time, 1e-9 * np.sin(2 * np.pi * TONE_HZ * time), output, TONE_HZ, 5e-9, 15e-9)


# 1 DB COMPRESSION
def test_compression_known_answer():
    point, small = linearity.compression_point(*line_curve())
    assert point == pytest.approx(-30.0, abs=1e-9)
    assert small == pytest.approx(14.0, abs=1e-9)


def test_compression_interpolates_between_levels():
    levels = [-30.0, -20.0, -15.0, -12.0, -9.0, -6.0]
    gains = [15.0, 15.0, 14.8, 14.5, 13.6, 12.0]
    point, _ = linearity.compression_point(levels, gains)
    assert point == pytest.approx(-12.0 + 3.0 * 0.5 / 0.9, abs=1e-9)    # -10.33 dBm


def test_compression_other_drop():
    point, _ = linearity.compression_point(*line_curve(), drop_db=1.25)
    assert point == pytest.approx(-27.5, abs=1e-9)


def test_compression_from_lowest_level_after_expansion():
    levels = [-30.0, -20.0, -10.0, 0.0]
    gains = [14.0, 14.5, 13.5, 12.0]
    point, small = linearity.compression_point(levels, gains)
    assert small == 14.0
    assert point == pytest.approx(-10.0 + 10.0 * 0.5 / 1.5, abs=1e-9)    # crosses 13 dB, not 13.5


def test_compression_on_a_level():
    point, _ = linearity.compression_point([-20.0, -10.0, 0.0], [10.0, 9.0, 7.0])
    assert point == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("gains", [[14.0, 14.0, 13.5, 13.2], [14.0, 14.2, 14.6, 15.0]])
def test_no_compression_fails(gains):
    with pytest.raises(MeasureError, match="never by 1 dB"):
        linearity.compression_point([-30.0, -20.0, -10.0, 0.0], gains)


@pytest.mark.parametrize("levels, gains", [
    ([-30.0, -10.0, -20.0, 0.0], [14.0, 13.0, 14.0, 11.0]),     # unsorted
    ([-30.0, -20.0, -20.0, 0.0], [14.0, 14.0, 13.0, 11.0]),     # repeated level
    ([-30.0, -20.0, -10.0], [14.0, 13.0]),                      # lengths differ
    ([-30.0, -20.0, math.nan], [14.0, 14.0, 12.0]),
    ([-30.0, -20.0, -10.0], [14.0, math.inf, 12.0]),
    ([-30.0, -20.0, -10.0], [14.0, "garbled", 12.0]),
    ([-30.0], [14.0]),
    ([], []),
])
def test_garbled_curve_fails(levels, gains):
    with pytest.raises(MeasureError):
        linearity.compression_point(levels, gains)


def test_drop_must_be_positive():
    with pytest.raises(MeasureError, match="not a drop"):
        linearity.compression_point(*line_curve(), drop_db=-1.0)


# BLOCKER
def test_blocker_loss_sign_both_ways():
    assert linearity.blocker_loss_db(14.5, 14.2) == pytest.approx(0.3, abs=1e-12)
    assert linearity.blocker_loss_db(14.2, 14.5) == pytest.approx(-0.3, abs=1e-12)


@pytest.mark.parametrize("alone, blocked", [(math.nan, 14.0), (14.0, math.inf), ("garbled", 14.0), (None, 14.0)])
def test_garbled_blocker_gain_fails(alone, blocked):
    with pytest.raises(MeasureError):
        linearity.blocker_loss_db(alone, blocked)


# SETTLING
@pytest.mark.parametrize("early, late", [(14.00, 14.03), (14.03, 14.00)])
def test_settled_gain_both_ways(early, late):
    gain, change = linearity.settled_gain(early, late, 0.05)
    assert gain == late
    assert change == pytest.approx(late - early, abs=1e-12)


@pytest.mark.parametrize("early, late", [(14.0, 14.1), (14.1, 14.0)])
def test_unsettled_gain_fails_both_ways(early, late):
    with pytest.raises(MeasureError, match="not settled"):
        linearity.settled_gain(early, late, 0.05)


@pytest.mark.parametrize("early, late", [(math.nan, 14.0), (14.0, "garbled")])
def test_garbled_settling_fails(early, late):
    with pytest.raises(MeasureError):
        linearity.settled_gain(early, late, 0.05)


# BENCHES ON A CUBIC AMPLIFIER
# 10 dB of transducer gain, less c v^3, so the gain falls as 1 - beta a^2 for a tone of amplitude
# a at RFIN and as 1 - beta (a^2 + 2 b^2) beside a blocker of amplitude b. beta puts the 1 dB
# point at -10 dBm available, where a^2 = 0.01 V^2.
LINEAR = math.sqrt(10)
BETA = (1 - 10 ** (-1 / 20)) / 0.01


def amplitude_squared(power_dbm):
    return 100 * 1e-3 * 10 ** (power_dbm / 10)    # a = EMF/2 into 50 ohm


def cubic_deck(sign):
    cubic = sign * BETA * 8 * LINEAR / 3
    return f"""* CUBIC AMPLIFIER
RIN RFIN 0 50
BAMP DRIVE 0 V = {2 * LINEAR:.12g} * v(RFIN) - {cubic:.12g} * v(RFIN) * v(RFIN) * v(RFIN)
ROUT DRIVE RFOUT 50
"""


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class CubicCorner:
    def __init__(self, work, sign=1.0):
        self.work = work
        self.sign = sign

    def levels(self, code, pd):
        return ""

    def run(self, name, body):
        return trim.run_deck(self.work, name, f"cubic amplifier\n{cubic_deck(self.sign)}{body}\n.end\n")


@pytest.fixture
def cubic(monkeypatch, tmp_path):
    """Benches p1db and blocker on the cubic amplifier, with the trim search left out."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.syspath_prepend(str(ROOT / "benches"))
    monkeypatch.setattr(trim, "search", lambda corner: (11, []))

    def run(name, sign=1.0):
        monkeypatch.setattr(trim.Corner, "from_environment", classmethod(lambda cls: CubicCorner(tmp_path, sign)))
        return load_bench(name).main()
    return run


def test_p1db_bench_on_a_cubic_amplifier(cubic):
    figures = cubic("p1db")
    bench = load_bench("p1db")
    # at 0 dBm the cubic term outgrows the linear one and the fundamental turns over
    gains = [20 * math.log10(LINEAR * abs(1 - BETA * amplitude_squared(level))) for level in bench.LEVELS_DBM]
    expected, small = linearity.compression_point(bench.LEVELS_DBM, gains)
    assert expected == pytest.approx(-10.222, abs=0.001)    # by hand, between -12 and -9 dBm
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["gain_small_db"] == pytest.approx(small, abs=0.01)
    assert figures["settle_db"] < 0.01


def test_p1db_bench_fails_without_compression(cubic, capsys):
    with pytest.raises(SystemExit) as failure:
        trim.report("p1db", lambda: cubic("p1db", sign=0.0))
    assert failure.value.code == 1
    assert "never by 1 dB" in capsys.readouterr().err


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_blocker_bench_on_a_cubic_amplifier(cubic, sign):
    figures = cubic("blocker", sign)
    bench = load_bench("blocker")
    tone, blocker = amplitude_squared(bench.TONE_DBM), amplitude_squared(bench.BLOCKER_DBM)
    alone = 20 * math.log10(LINEAR * (1 - sign * BETA * tone))
    blocked = 20 * math.log10(LINEAR * (1 - sign * BETA * (tone + 2 * blocker)))
    assert figures["gain_4g_db"] == pytest.approx(alone, abs=0.005)
    assert figures["gain_4g_blocked_db"] == pytest.approx(blocked, abs=0.005)
    assert figures["blocker_loss_db"] == pytest.approx(alone - blocked, abs=0.005)
    assert sign * figures["blocker_loss_db"] == pytest.approx(0.19, abs=0.01)    # a rise reads negative
