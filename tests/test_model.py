import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from incalna import measure, model, trim
from incalna.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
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


# The parts that a netlist may leave out, as the model's zero values
ABSENT = {"lp": 0.0, "glp": 0.0, "cp": 0.0, "gdamp": 0.0, "gdampd": 0.0, "gsh": 0.0, "lop": 0.0, "glop": 0.0}


def known_amplifier():
    values = {
        "lvdd": 1.05e-9, "rvdd": 0.52, "lvss": 0.11e-9, "rvss": 0.06, "cdec": 14.1e-12, "rdmp": 16.3,
        "cdmp": 16.8e-12,
        "lwire_in": 0.95e-9, "rwire_in": 0.48, "cpad_in": 103e-15, "gpad_in": 6.1e-6,
        "lwire_out": 1.02e-9, "rwire_out": 0.53, "cpad_out": 106e-15, "gpad_out": 6.6e-6,
        "lp": 2.3e-9, "glp": 0.17, "cp": 0.98e-12,
        "lg": 3.7e-9, "rlg": 9.3, "gdamp": 0.31e-3, "cdc": 5.5e-12, "rchoke": 4.9e3, "cwg": 6e-15,
        "ls": 0.16e-9, "rls": 0.4, "lbond": 0.1e-9, "rbond": 0.05,
        "ccas": 3.8e-12, "rcas": 2.1e3,
        "ld": 2.6e-9, "rld": 6.5, "gdampd": 0.56e-3, "cwd": 23e-15, "cout": 0.52e-12, "rout": 30.0,
        "gsh": 0.15e-3, "lop": 29e-9, "glop": 13.5e-3,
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


@pytest.mark.parametrize("text, expected", [
    ("{0.5*lwire/1n}", 0.4), ("{lwire}", 0.8e-9), ("{LWIRE*1.25}", 1e-9), ("{-(2+1)*3m}", -9e-3),
    ("{1e-3/2}", 5e-4), ("0.05", 0.05), ("1n", 1e-9),
])
def test_spice_values(text, expected):
    assert model.spice_value(text, {"lwire": 0.8e-9}) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["{2*lvss}", "{lwire**2}", "{__import__('os')}", "{1/0}", "{lwire/}",
                                  "{lwire;1}", "{}", "{[1]}"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(MeasureError):
        model.spice_value(text, {"lwire": 0.8e-9})


def test_subcircuit_line():
    text = (CASES / "package.spice").read_text()
    assert model.subcircuit_parameters(text, "package") == pytest.approx(
        {"lvss": 0.12e-9, "lrf": 0.09e-9, "lwire": 0.8e-9})
    assert model.subcircuit_pins(text, "package") == [
        "BOARD_VDD", "VDD", "VSS", "VSS_RF", "BOARD_RFIN", "RFIN", "BOARD_RFOUT", "RFOUT"]
    with pytest.raises(MeasureError):
        model.subcircuit_pins(text, "incalna")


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


def test_coil_with_a_loss_conductance():
    element = [("l_open", "a", model.GROUND, "l", "g")]
    y = model.admittance_matrix(element, {"l": 1e-9, "g": 0.5}, 1e9, ("a",))
    assert y[0, 0] == pytest.approx(1 / (2.0 + 2j * np.pi * 1e9 * 1e-9))
    assert model.admittance_matrix(element, {"l": 0.0, "g": 0.0}, 1e9, ("a",))[0, 0] == 0


def test_absent_parts_leave_the_network():
    # zero values must give the network with those elements taken out
    values = dict(known_amplifier(), **ABSENT)
    kept = tuple(element for element in model.AMPLIFIER if not set(element[3:]) & set(ABSENT))
    frequencies = [3e9, 4e9, 5e9]
    expected = model.two_port_s(kept, values, frequencies, ("rfin", "rfout"))
    assert model.amplifier_s(values, frequencies) == pytest.approx(expected, abs=1e-12)
    assert len(kept) == len(model.AMPLIFIER) - 6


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


SHUNT_HZ = np.linspace(3e9, 5e9, 21)


def test_shunt_from_a_capacitance_and_a_conductance():
    admittance = 6e-6 + 2j * np.pi * SHUNT_HZ * 105e-15
    capacitance, conductance, error = model.shunt(SHUNT_HZ, admittance, 4e9)
    assert capacitance == pytest.approx(105e-15, rel=1e-9)
    assert conductance == pytest.approx(6e-6, rel=1e-9)
    assert error < 1e-9


def test_shunt_error_of_a_junction_with_series_loss():
    # 30 fF behind 10 ohm: the conductance grows with the square of frequency
    omega = 2 * np.pi * SHUNT_HZ
    admittance = 2j * np.pi * SHUNT_HZ * 50e-15 + 1 / (10 + 1 / (1j * omega * 30e-15))
    capacitance, conductance, error = model.shunt(SHUNT_HZ, admittance, 4e9)
    at = 10
    assert capacitance == pytest.approx(admittance[at].imag / omega[at], rel=1e-12)
    assert conductance == pytest.approx((omega[at] * 30e-15) ** 2 * 10, rel=1e-3)
    edge = conductance + 1j * omega[0] * capacitance - admittance[0]
    assert error == pytest.approx(abs(edge) / abs(admittance[0]), rel=1e-9)


@pytest.mark.parametrize("order", [(0.004, 0.002), (0.002, 0.004)])
def test_shunt_error_is_the_worst_point(order):
    admittance = 6e-6 + 2j * np.pi * SHUNT_HZ * 105e-15
    admittance[0] *= 1 + order[0]
    admittance[-1] *= 1 + order[1]
    assert model.shunt(SHUNT_HZ, admittance, 4e9)[2] == pytest.approx(0.004 / 1.004, rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "shape", "inductive", "negative", "off_grid", "spread"])
def test_shunt_refuses_garbled_data(damage):
    frequencies = SHUNT_HZ
    admittance = 6e-6 + 2j * np.pi * SHUNT_HZ * 105e-15
    if damage == "nan":
        admittance[4] = np.nan
    elif damage == "shape":
        admittance = admittance[:-1]
    elif damage == "inductive":
        admittance = admittance.conj()
    elif damage == "negative":
        admittance = -admittance.conj()
    elif damage == "off_grid":
        frequencies = SHUNT_HZ + 10e6
    else:
        admittance = admittance * np.linspace(1, 1.05, SHUNT_HZ.size)
    with pytest.raises(MeasureError):
        model.shunt(frequencies, admittance, 4e9)


def test_passives_refuse_the_wrong_kind():
    with pytest.raises(MeasureError):
        model.capacitor(1 / 1000, -1 / 1000, 4e9)
    with pytest.raises(MeasureError):
        model.resistor(0j, 0j, 4e9)


# NETLIST VALUES
CASE_FILES = {"top": CASES / "top.spice", "mirror": CASES / "mirror.spice"}


def case_files(top):
    return dict(CASE_FILES, top=CASES / top)


def coil_loss(inductance):
    return 2 * np.pi * 4e9 * inductance / 10


def test_values_read_from_the_netlists():
    values = bench.netlist_values(CASE_FILES, package=CASES / "package.spice")
    assert values["lp"] == pytest.approx(2.2e-9)
    assert values["glp"] == pytest.approx(1 / coil_loss(2.2e-9), rel=1e-6)
    assert values["lg"] == pytest.approx(3.3e-9)
    assert values["rlg"] == pytest.approx(coil_loss(3.3e-9), rel=1e-6)
    assert values["ls"] == pytest.approx(0.2e-9)
    assert values["ld"] == pytest.approx(2.7e-9)
    assert values["lop"] == pytest.approx(25e-9)
    assert values["glop"] == pytest.approx(1 / coil_loss(25e-9), rel=1e-6)
    assert values["cwg"] == pytest.approx(6e-15)
    assert values["cwd"] == pytest.approx(9e-15)


def test_wires_read_from_the_package():
    values = bench.wire_values(CASES / "package.spice")
    assert values == pytest.approx({
        "lwire_in": 0.8e-9, "rwire_in": 0.4, "lwire_out": 1e-9, "rwire_out": 0.56,
        "lbond": 0.09e-9, "rbond": 0.03, "lvdd": 1.1e-9, "rvdd": 0.6, "lvss": 0.12e-9, "rvss": 0.04,
    }, rel=1e-9)


def test_wire_on_the_wrong_nets_fails():
    with pytest.raises(MeasureError):
        bench.wire_values(CASES / "package_wrong_nets.spice")


def test_project_netlists_read():
    values = bench.netlist_values()
    for key in ("lg", "rlg", "ls", "rls", "ld", "rld", "lwire_in", "rwire_in", "lwire_out", "rwire_out",
                "lbond", "rbond", "lvdd", "rvdd", "lvss", "rvss"):
        assert values[key] > 0, key


def test_absent_coils_are_open():
    values = bench.netlist_values(case_files("top_without_options.spice"), package=CASES / "package.spice")
    assert values["lp"] == values["glp"] == values["lop"] == values["glop"] == 0
    assert values["lg"] == pytest.approx(3.3e-9)


def test_part_on_the_wrong_nets_fails():
    with pytest.raises(MeasureError):
        bench.netlist_values(case_files("top_wrong_nets.spice"), package=CASES / "package.spice")


def test_optional_parts_are_zero_in_the_model():
    # each part that may be missing must be a value that the model takes down to zero
    source = SOURCE.read_text()
    keys = [key for _, name, _, *parameters in bench.COILS + bench.RESISTORS + bench.CAPACITORS
            if name in bench.OPTIONAL for key in parameters]
    assert len(keys) == 8
    for key in keys:
        assert re.search(rf"parameter real {key} = \S+ from \[0:inf\)", source), key
        assert model.PARAMETERS[key] in ("S", "F") or key in ("lp", "lop"), key


def test_model_parameters_match_the_source():
    source = SOURCE.read_text()
    assert set(re.findall(r"parameter real (\w+)", source)) == set(model.PARAMETERS)


KNOWN_PARTS = {
    # resistance or capacitance, and a resistor's bulk capacitance at its near end
    "XRLG": (3000, 0), "XRCH": (4900, 5e-15), "XRCAS": (2100, 0), "XRLD": (1800, 10e-15),
    "XROUT": (30, 0), "XRSH": (6700, 0), "XRDMP": (16.5, 0),
    "XCP": 1e-12, "XCDC": 5.5e-12, "XCOUT": 0.52e-12, "XCC": 3.8e-12, "XCDEC1": 7e-12,
    "XCDEC2": 7.5e-12, "XCDMP1": 8e-12, "XCDMP2": 8.5e-12,
}


def fake_part_admittances(asked):
    def part_admittances(corner, name, parts, frequency):
        omega = 2 * np.pi * frequency
        result = []
        for _, label, near in parts:
            asked.append(label)
            assert near == 0
            if isinstance(KNOWN_PARTS[label], tuple):
                resistance, bulk = KNOWN_PARTS[label]
                result.append((1 / resistance + 1j * omega * bulk, -1 / resistance + 0j))
            else:
                y = 1j * omega * KNOWN_PARTS[label]
                result.append((y, -y))
        return result
    return part_admittances


def test_passives_from_their_admittances(monkeypatch):
    asked = []
    monkeypatch.setattr(bench.trim, "part_admittances", fake_part_admittances(asked))
    values, bulk = bench.passive_values(None, CASE_FILES)
    assert values == pytest.approx({
        "gdamp": 1 / 3000, "rchoke": 4900, "rcas": 2100, "gdampd": 1 / 1800, "rout": 30, "gsh": 1 / 6700,
        "rdmp": 16.5, "cp": 1e-12, "cdc": 5.5e-12, "cout": 0.52e-12, "ccas": 3.8e-12, "cdec": 14.5e-12,
        "cdmp": 16.5e-12,
    }, rel=1e-9)
    assert bulk == pytest.approx({"g": 5e-15, "d": 10e-15}, rel=1e-9)
    assert sorted(asked) == sorted(KNOWN_PARTS)


def test_absent_passives_are_zero(monkeypatch):
    asked = []
    monkeypatch.setattr(bench.trim, "part_admittances", fake_part_admittances(asked))
    values, bulk = bench.passive_values(None, case_files("top_without_options.spice"))
    assert values["gdamp"] == values["gdampd"] == values["gsh"] == values["cp"] == 0
    assert values["rout"] == pytest.approx(30)
    assert bulk == pytest.approx({"g": 5e-15, "d": 0.0}, abs=1e-21)
    assert not {"XRLG", "XRLD", "XRSH", "XCP"} & set(asked)


# PADS
def junction(omega, capacitance, reverse):
    """Stand-in pad diode of tests/cases/model/pad.spice: 30 fF at 0 V, grading 0.5, 10 ohm."""
    return 1 / (10 + 1 / (1j * omega * capacitance / np.sqrt(1 + reverse / 0.7)))


def test_pads_measured_at_their_bias(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    block = bench.BlockCorner("tt", CASES / "header.spice", CASES / "pad.spice", tmp_path, 1.2, 27.0)
    # the output pad is held 0.3 V up, so a swapped pad or rail shows
    frequencies, admittances = bench.pad_admittances(block, {"RFIN": 0.0, "RFOUT": 0.3}, CASE_FILES)
    omega = 2 * np.pi * frequencies
    for level, admittance in zip((0.0, 0.3), admittances):
        expected = 1j * omega * 50e-15 + junction(omega, 30e-15, 1.2 - level) + junction(omega, 30e-15, level)
        assert admittance == pytest.approx(expected, rel=1e-3)
    values, error = bench.pad_values(frequencies, admittances)
    # 98.21 fF at 0 V and 94.94 fF at 0.3 V from the junction law
    assert values["cpad_in"] == pytest.approx(98.21e-15, rel=2e-3)
    assert values["cpad_out"] == pytest.approx(94.94e-15, rel=2e-3)
    assert values["gpad_in"] == pytest.approx(7.8e-6, rel=0.03)
    assert 0 < error < 0.005


@pytest.mark.parametrize("order", [(1.004, 1.002), (1.002, 1.004)])
def test_pad_error_is_the_worse_pad(order):
    admittance = 6e-6 + 2j * np.pi * SHUNT_HZ * 105e-15
    pads = [admittance.copy(), admittance.copy()]
    pads[0][0] *= order[0]
    pads[1][-1] *= order[1]
    values, error = bench.pad_values(SHUNT_HZ, pads)
    assert error == pytest.approx(0.004 / 1.004, rel=1e-6)
    assert values["cpad_in"] == values["cpad_out"] == pytest.approx(105e-15, rel=1e-9)


def test_pad_nets_in_the_whole_circuit_deck(tmp_path):
    corner = trim.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 27.0)
    nets = bench.top_nets(corner, CASES / "top.spice")
    assert [nets[pin] for pin in ("RFIN", "RFOUT", "VSS", "VSS_RF")] == ["PAD_RFIN", "PAD_RFOUT", "VSS", "VSS_RF"]
    assert [nets[pin] for pin in ("RFIN_HB", "RFOUT_HB", "CODE_HB5", "CODE_HB0", "PD_HB", "OFF_LB", "OFF_HB")] \
        == ["PAD_RFIN_HB", "PAD_RFOUT_HB", "CODE_HB5", "CODE_HB0", "PD_HB", "OFF_LB", "OFF_HB"]
    with pytest.raises(MeasureError):
        bench.top_nets(corner, CASES / "mirror.spice")


def test_whole_circuit_deck_fits_the_top_level(tmp_path):
    # every pin of the project's own top level on the net of its own name, the RF pins on their pads
    for band in (1, 2):
        corner = trim.Corner("tt", tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 27.0, band=band)
        nets = bench.top_nets(corner)
        assert len(nets) == 29
        for pin, net in nets.items():
            assert net == ("PAD_" + pin if pin.startswith(("RFIN", "RFOUT")) else pin)


def test_missing_pad_fails(tmp_path):
    block = bench.BlockCorner("tt", CASES / "header.spice", CASES / "pad.spice", tmp_path, 1.2, 27.0)
    with pytest.raises(trim.SimulationError):
        bench.pad_admittances(block, {"RFIN": 0.0, "RFOUT": 0.0}, case_files("top_without_pad.spice"))
    with pytest.raises(MeasureError):
        bench.pad_admittances(block, {"RFIN": 0.0, "RFOUT": 0.0}, case_files("top_wrong_pad.spice"))


def test_printed_names_carry_units():
    figures = model.printed(known_amplifier())
    assert figures["gm1_ms"] == pytest.approx(65.0)
    assert figures["cgs_ff"] == pytest.approx(187.0)
    assert figures["gds2_us"] == pytest.approx(3600.0)
    assert figures["lg_nh"] == pytest.approx(3.7)
    assert figures["cpad_in_ff"] == pytest.approx(103.0)
    assert figures["gpad_out_us"] == pytest.approx(6.6)
    assert figures["gsh_ms"] == pytest.approx(0.15)


# COMPILED MODEL
# S21 at 4 GHz from the equations, so that a gain off by 2 or a wrong sign of gm shows
@pytest.mark.parametrize("absent, s21_4g_db", [(False, 11.971), (True, 13.305)])
def test_compiled_model_follows_its_equations(tmp_path, absent, s21_4g_db):
    assert shutil.which("openvaf"), "openvaf is not on the path"
    assert OSDI.is_file(), f"{OSDI} is missing; run make model"
    assert OSDI.stat().st_mtime >= SOURCE.stat().st_mtime, f"{OSDI} is older than its source"

    values = dict(known_amplifier(), **(ABSENT if absent else {}))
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
    assert measure.s21_db_at(network, 4e9) == pytest.approx(s21_4g_db, abs=0.01)
