import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from incalna import trim

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "margin.py"

spec = importlib.util.spec_from_file_location("margin_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def corner_environment(monkeypatch, work, vref="0.6"):
    monkeypatch.setenv("SIGNOFF_CORNER", "x")
    monkeypatch.setenv("SIGNOFF_HEADER", str(work / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(work / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    if vref is None:
        monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VREF", vref)


def fake_search(codes, seen, bands=None):
    """The code that the search lands on, chosen by the side of VREF the corner stands at."""
    def search(corner):
        seen.append((corner.vref, corner.deck_prefix))
        if bands is not None:
            bands.append(corner.band)
        return codes["low" if corner.vref < 0.6 else "high"], []
    return search


# RAIL MARGIN
@pytest.mark.parametrize("codes, steps", [
    ([29, 27], 2), ([27, 29], 2),
    ([3, 5], 3), ([5, 3], 3),
    ([16, 16], 15), ([31, 12], 0), ([12, 0], 0),
])
def test_rail_margin_takes_the_nearer_rail(codes, steps):
    assert bench.rail_margin(codes) == steps


@pytest.mark.parametrize("codes", [[32, 12], [12, -1], [12.5], []])
def test_rail_margin_refuses_what_is_not_a_code(codes):
    with pytest.raises(trim.SimulationError):
        bench.rail_margin(codes)


@pytest.mark.parametrize("codes, steps", [
    ([61, 59], 2), ([59, 61], 2),
    ([3, 6], 3), ([6, 3], 3),
    ([31, 32], 31), ([32, 31], 31), ([63, 40], 0), ([40, 0], 0),
])
def test_band_2_rail_margin_runs_to_63(codes, steps):
    assert bench.rail_margin(codes, 63) == steps


@pytest.mark.parametrize("codes", [[64, 40], [40, -1], [40.5], []])
def test_band_2_rail_margin_refuses_what_is_not_a_code(codes):
    with pytest.raises(trim.SimulationError):
        bench.rail_margin(codes, 63)


# BOTH RUNS
@pytest.mark.parametrize("codes, steps", [({"low": 29, "high": 26}, 2), ({"low": 20, "high": 30}, 1)])
def test_main_runs_both_ends_of_vref(monkeypatch, tmp_path, codes, steps):
    corner_environment(monkeypatch, tmp_path)
    seen = []
    monkeypatch.setattr(trim, "search", fake_search(codes, seen))
    figures = bench.main()
    assert figures["code_vref_low"] == codes["low"]
    assert figures["code_vref_high"] == codes["high"]
    assert figures["code_margin_steps"] == steps
    assert figures["vref_low_v"] == pytest.approx(0.594, abs=1e-9)
    assert figures["vref_high_v"] == pytest.approx(0.606, abs=1e-9)
    assert [prefix for _, prefix in seen] == ["vref_low_", "vref_high_"]


@pytest.mark.parametrize("band, codes, steps", [
    (1, {"low": 29, "high": 26}, 2),
    (2, {"low": 40, "high": 60}, 3),
    (2, {"low": 60, "high": 40}, 3),
    (2, {"low": 30, "high": 35}, 28),
])
def test_main_searches_the_band_it_is_given(monkeypatch, tmp_path, band, codes, steps):
    corner_environment(monkeypatch, tmp_path)
    seen, bands = [], []
    monkeypatch.setattr(trim, "search", fake_search(codes, seen, bands))
    figures = bench.main(band=band)
    assert bands == [band, band]
    assert figures["code_margin_steps"] == steps
    assert (figures["code_vref_low"], figures["code_vref_high"]) == (codes["low"], codes["high"])
    assert [prefix for _, prefix in seen] == ["vref_low_", "vref_high_"]


def test_main_prints_band_2_trials_on_six_bits(monkeypatch, tmp_path, capsys):
    corner_environment(monkeypatch, tmp_path)
    levels = {"hold_lo": 0.61, "hold_hi": 0.6, "high": True}
    monkeypatch.setattr(trim, "search", lambda corner: (39, [(4, 0b110000, levels)]))
    bench.main(band=2)
    assert "bit 4 trial 110000: hold_lo 0.6100 hold_hi 0.6000 cmp 1" in capsys.readouterr().out


def test_main_scales_the_corner_vref(monkeypatch, tmp_path):
    corner_environment(monkeypatch, tmp_path, vref="0.5")
    seen = []
    monkeypatch.setattr(trim, "search", fake_search({"low": 10, "high": 10}, seen))
    bench.main()
    assert [vref for vref, _ in seen] == pytest.approx([0.495, 0.505], abs=1e-9)


@pytest.mark.parametrize("vref", [None, "0.6V", ""])
def test_missing_or_garbled_vref_fails(monkeypatch, tmp_path, vref):
    corner_environment(monkeypatch, tmp_path, vref=vref)
    monkeypatch.setattr(trim, "search", fake_search({"low": 10, "high": 10}, []))
    with pytest.raises(trim.SimulationError, match="SIGNOFF_VREF"):
        bench.main()


def test_failed_search_exits_non_zero(monkeypatch, tmp_path, capsys):
    corner_environment(monkeypatch, tmp_path)

    def search(corner):
        raise trim.SimulationError("vref_low_trial2: ngspice failed (timestep too small)")
    monkeypatch.setattr(trim, "search", search)
    with pytest.raises(SystemExit) as stop:
        trim.report("margin", bench.main)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert "code_margin_steps" not in captured.out
    assert "vref_low_trial2" in captured.err


@pytest.mark.parametrize("options, bench_name", [([], "margin"), (["--band", "2"], "margin_hb")])
def test_bench_without_vref_names_its_band(tmp_path, options, bench_name):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_CORNER="x", SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n",
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(BENCH), *options], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr.startswith(f"{bench_name}: ")


@pytest.mark.parametrize("band", ["3", "two"])
def test_bench_refuses_an_unknown_band(tmp_path, band):
    result = subprocess.run([sys.executable, str(BENCH), "--band", band], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "code_margin_steps" not in result.stdout


def test_bench_without_vref_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_CORNER="x", SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n",
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_VREF" in result.stderr
    assert "code_margin_steps" not in result.stdout


# DECKS
def captured_deck(monkeypatch, corner):
    decks = {}

    def run_deck(work, name, text, timeout=None):
        decks[name] = text
        return ""
    monkeypatch.setattr(trim, "run_deck", run_deck)
    corner.run("trial4", "* BODY\n")
    return decks


def test_corner_keeps_its_own_vref_and_deck_names(monkeypatch, tmp_path):
    corner = trim.Corner("x", tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 27.0)
    decks = captured_deck(monkeypatch, corner)
    assert list(decks) == ["trial4"]
    assert "VVREF VREF_SOURCE 0 {vref}\n" in decks["trial4"]


def test_corner_with_vref_and_prefix(monkeypatch, tmp_path):
    corner = trim.Corner("x", tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 27.0,
                         vref=0.594, deck_prefix="vref_low_")
    decks = captured_deck(monkeypatch, corner)
    assert list(decks) == ["vref_low_trial4"]
    assert decks["vref_low_trial4"].startswith("incalna vref_low_trial4 at x\n")
    assert "VVREF VREF_SOURCE 0 0.594\n" in decks["vref_low_trial4"]
    assert "{vref}" not in decks["vref_low_trial4"]
