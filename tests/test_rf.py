import importlib.util
import shutil
from pathlib import Path

import pytest

from incalna import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("rf_bench", ROOT / "benches" / "rf.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

HELD = "* HELD CONTROLS\n"


def captured_decks(monkeypatch):
    """Decks as written, each answered with a typed Touchstone or noise table."""
    decks = {}

    def run_deck(work, name, text, timeout=None):
        decks[name] = text
        shutil.copy(CASES / "tee_100ohm.s2p", work / f"{name}.s2p")
        shutil.copy(CASES / "noise_named.txt", work / f"{name}.txt")
        return ""
    monkeypatch.setattr(trim, "run_deck", run_deck)
    return decks


def corner(tmp_path, band):
    return trim.Corner("x", tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 27.0, band=band)


# S-PARAMETERS
def test_band_2_sweep_with_its_own_controls(monkeypatch, tmp_path):
    decks = captured_decks(monkeypatch)
    bench.s_parameters(corner(tmp_path, 2), None, "cal", controls=HELD, stop=30e9)
    deck = decks["cal"]
    assert HELD in deck
    assert "* CONTROL LEVELS" not in deck
    assert "sp lin 599 1e+08 3e+10" in deck
    assert "VP1 RFIN_HB 0 dc 0 ac 1 portnum 1 z0 50" in deck
    assert "VP2 RFOUT_HB 0 dc 0 ac 0 portnum 2 z0 50" in deck


def test_band_1_sweep_by_default(monkeypatch, tmp_path):
    decks = captured_decks(monkeypatch)
    bench.s_parameters(corner(tmp_path, 1), 0b01101, "cal")
    deck = decks["cal"]
    assert "sp lin 399 1e+08 2e+10" in deck
    assert "VP1 RFIN 0 dc 0 ac 1 portnum 1 z0 50" in deck
    assert "V_CODE4 CODE4_DRIVE 0 0\n" in deck
    assert "V_CODE3 CODE3_DRIVE 0 {vdd}\n" in deck
    assert "V_PD PD_DRIVE 0 {vdd}\n" in deck


# NOISE
def test_band_2_noise_on_its_own_ports(monkeypatch, tmp_path):
    decks = captured_decks(monkeypatch)
    frequency, _ = bench.noise(corner(tmp_path, 2), None, controls=HELD, start=6e9, stop=8e9,
                               name="noise_quiet", extra="alter @r.x[noisy] = 0\n")
    deck = decks["noise_quiet"]
    assert HELD in deck
    # the source resistor sits at 290 K, 16.85 C, from a corner at 27 C
    assert "RSRC SOURCE RFIN_HB 50 dtemp=-10.15\n" in deck
    assert "RLOAD RFOUT_HB 0 50 noisy=0\n" in deck
    assert "alter @r.x[noisy] = 0\nnoise v(RFOUT_HB) VSRC lin 41 6e+09 8e+09\n" in deck
    assert "wrdata noise_quiet.txt inoise_spectrum" in deck
    assert list(frequency) == [3e9, 4e9, 5e9]


def test_band_1_noise_by_default(monkeypatch, tmp_path):
    decks = captured_decks(monkeypatch)
    bench.noise(corner(tmp_path, 1), 0b10000)
    deck = decks["noise"]
    assert "RSRC SOURCE RFIN 50 dtemp=-10.15\n" in deck
    assert "noise v(RFOUT) VSRC lin 41 3e+09 5e+09\n" in deck
    assert "V_CODE4 CODE4_DRIVE 0 {vdd}\n" in deck


def test_missing_noise_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(trim, "run_deck", lambda work, name, text, timeout=None: "")
    with pytest.raises(bench.measure.MeasureError, match="not found"):
        bench.noise(corner(tmp_path, 2), None, controls=HELD, start=6e9, stop=8e9)
