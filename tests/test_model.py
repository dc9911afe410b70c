import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from incalna import measure, model
from incalna.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "incalna_lna.va"
OSDI = ROOT / "build" / "model" / "incalna_lna.osdi"
FREQUENCIES = np.arange(1, 11) * 1e9

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def known_core():
    """Core values unlike the fit's start, each scaled by its own factor between 0.6 and 1.7."""
    factors = np.linspace(0.6, 1.7, len(model.CORE_FITTED))
    return {name: model.CORE_START[name] * factor for name, factor in zip(model.CORE_FITTED, factors)}


def known_amplifier():
    values = {
        "lg": 3.65e-9, "rlg": 9.17, "rdamp": 3e3, "cdc": 5.4e-12, "rchoke": 22e3, "cwg": 6e-15,
        "ls": 0.26e-9, "rls": 0.65, "lbond": 0.1e-9, "rbond": 0.05,
        "ccas": 3.8e-12, "rcas": 2.1e3,
        "ld": 4.5e-9, "rld": 11.3, "rdampd": 1.77e3, "cwd": 9.7e-15, "cout": 0.46e-12, "rout": 5.0,
        "rsh": 2.05e3,
    }
    values.update(known_core())
    values.update(gm1=65e-3, gmb1=8e-3, gds1=3.7e-3, cm1=31e-15, cgs=187e-15, cgd1=125e-15,
                  gm2=60e-3, gmb2=3.5e-3, gds2=3.6e-3, cm2=18e-15)
    return values


# SPICE NUMBERS
@pytest.mark.parametrize("text, expected", [
    ("3.65n", 3.65e-9), ("1meg", 1e6), ("5f", 5e-15), ("0.05", 0.05), ("1m", 1e-3), ("2k", 2e3),
    ("17.5u", 17.5e-6), ("1e-3", 1e-3), ("10pF", 10e-12),
])
def test_spice_numbers(text, expected):
    assert model.spice_number(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "3..5n", "{l}", "abc"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(MeasureError):
        model.spice_number(text)


def test_parameter_from_an_instance():
    assert model.parameter("w=1u l=11.4u b=0", "l") == pytest.approx(11.4e-6)
    with pytest.raises(MeasureError):
        model.parameter("w=1u b=0", "l")


# NODAL ANALYSIS
def test_series_resistor_two_port():
    y = model.admittance_matrix([("r", "a", "b", "r")], {"r": 100.0}, 1e9, ("a", "b"))
    assert y == pytest.approx(np.array([[0.01, -0.01], [-0.01, 0.01]]))
    s = model.two_port_s([("r", "a", "b", "r")], {"r": 50.0}, [1e9], ("a", "b"))[0]
    assert s[1, 0] == pytest.approx(2 / 3)
    assert s[0, 0] == pytest.approx(1 / 3)


def test_coil_to_ground():
    values = {"l": 1e-9, "r": 2.0}
    y = model.admittance_matrix([("l", "a", model.GROUND, "l", "r")], values, 1e9, ("a",))
    assert y[0, 0] == pytest.approx(1 / (2.0 + 2j * np.pi * 1e9 * 1e-9))


def test_transconductance_direction():
    # Only gm1 and Cgs, with X tied to D: the drain draws gm1 from its port, S gives it back
    values = {name: 0.0 for name in model.CORE_FITTED}
    values.update(gm1=0.06, cgs=300e-15, gds2=1.0)
    y = model.core_y(values, [1e9])[0]
    jwc = 2j * np.pi * 1e9 * 300e-15
    assert y[0, 0] == pytest.approx(jwc)
    assert y[2, 0] == pytest.approx(0.06)
    assert y[1, 0] == pytest.approx(-0.06 - jwc)


def test_transcapacitance_makes_the_drain_lag():
    values = {name: 0.0 for name in model.CORE_FITTED}
    values.update(gm1=0.06, cm1=30e-15, gds2=1.0)
    y = model.core_y(values, [4e9])[0]
    assert y[2, 0] == pytest.approx(0.06 - 2j * np.pi * 4e9 * 30e-15)


# CORE FIT
def test_fit_recovers_known_core():
    known = known_core()
    values, error = model.fit_core(FREQUENCIES, model.core_y(known, FREQUENCIES))
    assert error < 1e-6
    for name in model.CORE_FITTED:
        assert values[name] == pytest.approx(known[name], rel=1e-4), name


def test_fit_tells_doubled_gm_apart():
    known = known_core()
    doubled = dict(known, gm1=2 * known["gm1"])
    values, _ = model.fit_core(FREQUENCIES, model.core_y(doubled, FREQUENCIES))
    assert values["gm1"] == pytest.approx(2 * known["gm1"], rel=1e-4)


def test_fit_refuses_a_negative_transconductance():
    # A swapped sign cannot be met with non-negative values, so the fit must fail
    known = known_core()
    measured = model.core_y(dict(known, gm1=-known["gm1"]), FREQUENCIES)
    with pytest.raises(MeasureError):
        model.fit_core(FREQUENCIES, measured)


def test_fit_refuses_a_large_residual():
    measured = model.core_y(known_core(), FREQUENCIES)
    measured[:, 2, 0] *= np.exp(1j * np.linspace(0, 1, FREQUENCIES.size))
    with pytest.raises(MeasureError):
        model.fit_core(FREQUENCIES, measured)


@pytest.mark.parametrize("damage", ["nan", "shape", "few"])
def test_fit_refuses_garbled_data(damage):
    frequencies = FREQUENCIES
    measured = model.core_y(known_core(), frequencies)
    if damage == "nan":
        measured[3, 1, 1] = np.nan
    elif damage == "shape":
        measured = measured[:, :3, :3]
    else:
        frequencies, measured = frequencies[:2], measured[:2]
    with pytest.raises(MeasureError):
        model.fit_core(frequencies, measured)


def test_fit_needs_every_value():
    with pytest.raises(MeasureError):
        model.core_y({"gm1": 0.06}, FREQUENCIES)


@pytest.mark.parametrize("order", [(0.05, 0.01), (0.01, 0.05)])
def test_fit_error_is_the_worst_entry(order):
    measured = model.core_y(known_core(), FREQUENCIES)
    modelled = measured.copy()
    modelled[2, 2, 0] *= 1 + order[0]
    modelled[7, 1, 0] *= 1 + order[1]
    assert model.fit_error(measured, modelled) == pytest.approx(0.05, rel=1e-9)


# PASSIVES
def test_resistor_and_its_bulk():
    omega = 2 * np.pi * 4e9
    y_near = 1 / 1000 + 1j * omega * 2e-15
    resistance, bulk = model.resistor(y_near, -1 / 1000 + 0j, 4e9)
    assert resistance == pytest.approx(1000)
    assert bulk == pytest.approx(2e-15)


def test_capacitor_with_series_loss():
    omega = 2 * np.pi * 4e9
    series = 1 / (0.055 + 1 / (1j * omega * 1e-12))
    assert model.capacitor(series, -series, 4e9) == pytest.approx(1e-12, rel=1e-9)


def test_passives_refuse_the_wrong_kind():
    with pytest.raises(MeasureError):
        model.capacitor(1 / 1000, -1 / 1000, 4e9)
    with pytest.raises(MeasureError):
        model.resistor(0j, 0j, 4e9)


# NETLIST VALUES
def test_values_read_from_the_netlists():
    values = bench.netlist_values()
    assert values["lg"] == pytest.approx(3.65e-9)
    assert values["rlg"] == pytest.approx(2 * np.pi * 4e9 * 3.65e-9 / 10, rel=1e-6)
    assert values["ls"] == pytest.approx(0.26e-9)
    assert values["ld"] == pytest.approx(4.5e-9)
    assert values["lbond"] == pytest.approx(0.1e-9)
    assert values["rbond"] == pytest.approx(0.05)
    assert values["cwg"] == pytest.approx(5e-15)
    assert values["cwd"] == pytest.approx(8e-15)


def test_printed_names_carry_units():
    figures = model.printed(known_amplifier())
    assert figures["gm1_ms"] == pytest.approx(65.0)
    assert figures["cgs_ff"] == pytest.approx(187.0)
    assert figures["gds2_us"] == pytest.approx(3600.0)
    assert figures["lg_nh"] == pytest.approx(3.65)


# COMPILED MODEL
def test_compiled_model_follows_its_equations(tmp_path):
    assert shutil.which("openvaf"), "openvaf is not on the path"
    assert OSDI.is_file(), f"{OSDI} is missing; run make model"
    assert OSDI.stat().st_mtime >= SOURCE.stat().st_mtime, f"{OSDI} is older than its source"

    values = known_amplifier()
    deck = "\n".join([
        "incalna_lna against its equations",
        model.model_card("lna", values),
        "NLNA RFIN RFOUT lna",
        "VP1 RFIN 0 dc 0 ac 1 portnum 1 z0 50",
        "VP2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50",
        ".control",
        "sp lin 5 3e9 5e9",
        "let Rbase = 50",
        "wrs2p model.s2p",
        ".endc",
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log

    network = measure.load_network(tmp_path / "model.s2p")
    expected = model.amplifier_s(values, network.f)
    assert network.s == pytest.approx(expected, abs=1e-5)
    # 13.25 dB at 4 GHz from the equations, so a gain off by 2 or of the wrong sign of gm shows
    assert measure.s21_db_at(network, 4e9) == pytest.approx(13.255, abs=0.01)
