import re
from pathlib import Path

import pytest

from incalna import model, trim


# SEARCH
def corner(band=1, **fields):
    return trim.Corner("x", Path("h"), Path("n"), Path("."), 1.2, 27.0, band=band, **fields)


def fake_comparator(threshold, seen):
    """CMP is high, too much current, whenever the trial code lies above THRESHOLD."""
    def compare(corner, previous_code, trial_code, bit):
        seen.append((previous_code, trial_code, bit))
        return {"high": trial_code > threshold, "rd_lo": 0.8, "rd_hi": 0.8,
                "hold_lo": 0.6, "hold_hi": 0.6, "cmp": 0.0}
    return compare


@pytest.mark.parametrize("threshold, expected", [(13.4, 13), (20.6, 20), (0.2, 0), (40.0, 31)])
def test_search_lands_below_the_threshold(monkeypatch, threshold, expected):
    seen = []
    monkeypatch.setattr(trim, "compare", fake_comparator(threshold, seen))
    code, trials = trim.search(corner())
    assert code == expected
    assert [bit for _, _, bit in seen] == [4, 3, 2, 1, 0]


def test_search_starts_from_the_reset_code(monkeypatch):
    seen = []
    monkeypatch.setattr(trim, "compare", fake_comparator(13.4, seen))
    trim.search(corner())
    # 10000 is too much, so bit 4 clears and 01000 is tried next, from the code of the last strobe
    assert seen[0] == (0b10000, 0b10000, 4)
    assert seen[1] == (0b10000, 0b01000, 3)
    assert seen[2] == (0b01000, 0b01100, 2)


@pytest.mark.parametrize("threshold, expected", [(39.6, 39), (24.2, 24), (0.2, 0), (80.0, 63), (31.5, 31)])
def test_band_2_search_lands_below_the_threshold(monkeypatch, threshold, expected):
    seen = []
    monkeypatch.setattr(trim, "compare", fake_comparator(threshold, seen))
    code, trials = trim.search(corner(band=2))
    assert code == expected
    assert [bit for _, _, bit in seen] == [5, 4, 3, 2, 1, 0]
    assert [bit for bit, _, _ in trials] == [5, 4, 3, 2, 1, 0]


def test_band_2_search_starts_from_its_reset_code(monkeypatch):
    seen = []
    monkeypatch.setattr(trim, "compare", fake_comparator(39.6, seen))
    trim.search(corner(band=2))
    # 100000 is kept, then 110000 is too much and 101000 follows
    assert seen[:3] == [(0b100000, 0b100000, 5), (0b100000, 0b110000, 4), (0b110000, 0b101000, 3)]


# CONTROL WAVES
def pwl_points(text, node):
    lines = [line for line in text.splitlines() if line.startswith(f"V_{node} ")]
    assert len(lines) == 1, f"{node} is driven {len(lines)} times"
    values = re.findall(r"([-0-9.e]+)n ([-0-9.e]+)", lines[0])
    return [(float(t), float(v)) for t, v in values]


def test_trial_controls_follow_the_sequence():
    text = trim.trial_controls(0b10000, 0b01000, vdd=1.2)
    # TRACK_LO falls one cycle after the code changes, SEL_HI one later, then TRACK_HI, then STROBE
    assert pwl_points(text, "TRACK_LO") == [(0, 1.2), (102, 1.2), (103, 0)]
    assert pwl_points(text, "SEL_HI") == [(0, 0), (202, 0), (203, 1.2)]
    assert pwl_points(text, "TRACK_HI") == [(0, 1.2), (302, 1.2), (303, 0)]
    assert pwl_points(text, "STROBE") == [(0, 0), (402, 0), (403, 1.2)]
    assert pwl_points(text, "CODE4") == [(0, 1.2), (2, 1.2), (3, 0)]
    assert pwl_points(text, "CODE3") == [(0, 0), (2, 0), (3, 1.2)]
    assert pwl_points(text, "CODE0") == [(0, 0)]
    assert "R_STROBE STROBE_DRIVE STROBE 200" in text


def test_band_1_trial_holds_band_2_at_reset():
    text = trim.trial_controls(0b10000, 0b01000, vdd=1.2)
    assert [pwl_points(text, f"CODE_HB{bit}") for bit in range(5, -1, -1)] == [[(0, 1.2)]] + [[(0, 0)]] * 5
    # band 1's replica searched, band 2's down, both cores biased
    assert pwl_points(text, "PD") == [(0, 0)]
    assert pwl_points(text, "PD_HB") == [(0, 1.2)]
    assert pwl_points(text, "OFF_LB") == [(0, 0)]
    assert pwl_points(text, "OFF_HB") == [(0, 0)]


def test_band_2_trial_moves_its_own_code():
    text = trim.trial_controls(0b110000, 0b101000, vdd=1.2, band=2, held_code=0b01101)
    assert pwl_points(text, "CODE_HB5") == [(0, 1.2)]
    assert pwl_points(text, "CODE_HB4") == [(0, 1.2), (2, 1.2), (3, 0)]
    assert pwl_points(text, "CODE_HB3") == [(0, 0), (2, 0), (3, 1.2)]
    assert pwl_points(text, "CODE_HB0") == [(0, 0)]
    # band 1 held at its code, 01101, with no edge
    assert [pwl_points(text, f"CODE{bit}") for bit in range(4, -1, -1)] == [
        [(0, 0)], [(0, 1.2)], [(0, 1.2)], [(0, 0)], [(0, 1.2)]]
    assert pwl_points(text, "PD") == [(0, 1.2)]
    assert pwl_points(text, "PD_HB") == [(0, 0)]
    assert pwl_points(text, "OFF_LB") == [(0, 0)]
    assert pwl_points(text, "OFF_HB") == [(0, 0)]
    assert pwl_points(text, "STROBE") == [(0, 0), (402, 0), (403, 1.2)]


# STATIC LEVELS
def level_nodes(text):
    """Node and level of each static driver, 1 for VDD."""
    found = re.findall(r"(?m)^V_(\w+) \w+_DRIVE 0 (\S+)$", text)
    assert len(found) == len({node for node, _ in found})
    return {node: {"{vdd}": 1, "0": 0}[level] for node, level in found}


@pytest.mark.parametrize("band, off_lb, off_hb", [(1, 0, 1), (2, 1, 0)])
def test_levels_turn_the_other_core_off(band, off_lb, off_hb):
    levels = level_nodes(corner(band).levels(0b01101, pd=1, code_hb=0b100111, pd_hb=0))
    assert (levels["OFF_LB"], levels["OFF_HB"]) == (off_lb, off_hb)
    assert [levels[f"CODE{bit}"] for bit in range(4, -1, -1)] == [0, 1, 1, 0, 1]
    assert [levels[f"CODE_HB{bit}"] for bit in range(5, -1, -1)] == [1, 0, 0, 1, 1, 1]
    assert (levels["PD"], levels["PD_HB"]) == (1, 0)
    assert levels["SEL_HI"] == levels["TRACK_LO"] == levels["TRACK_HI"] == levels["STROBE"] == 0


def test_levels_hold_band_2_at_reset_by_default():
    levels = level_nodes(corner().levels(0b10110, pd=0))
    assert [levels[f"CODE_HB{bit}"] for bit in range(5, -1, -1)] == [1, 0, 0, 0, 0, 0]
    assert (levels["PD"], levels["PD_HB"]) == (0, 1)


# DECK HEAD AND PORTS
def drives(text, node):
    """Names of the deck's elements on NODE, the package aside."""
    lines = text.replace("\n+", " ").splitlines()
    return sorted(line.split()[0] for line in lines
                  if line[:1].isalpha() and node in line.split()[1:] and not line.startswith("XPKG"))


@pytest.mark.parametrize("band, own, other", [(1, ("RFIN", "RFOUT"), ("RFIN_HB", "RFOUT_HB")),
                                              (2, ("RFIN_HB", "RFOUT_HB"), ("RFIN", "RFOUT"))])
def test_head_terminates_the_other_band_and_ports_sit_on_its_own(band, own, other):
    text = corner(band).head("x") + corner(band).sp_ports("cal", 101, 0.1e9, 5.1e9)
    assert drives(text, other[0]) == ["RSOURCE_IDLE"]
    assert drives(text, other[1]) == ["RLOAD_IDLE"]
    assert f"RSOURCE_IDLE {other[0]} 0 50" in text
    assert f"RLOAD_IDLE {other[1]} 0 50" in text
    assert f"VP1 {own[0]} 0 dc 0 ac 1 portnum 1 z0 50" in text
    assert f"VP2 {own[1]} 0 dc 0 ac 0 portnum 2 z0 50" in text
    assert drives(text, own[0]) == ["VP1"]
    assert drives(text, own[1]) == ["VP2"]
    assert "sp lin 101 1e+08 5.1e+09" in text


def package_line(text):
    match = re.search(r"^XPKG\s((?:.*)(?:\n\+.*)*)", text, re.MULTILINE)
    return match.group(1).replace("\n+", " ").split()


@pytest.mark.parametrize("fields, expected", [
    ({}, {}),
    ({"rf_ground": "0.08n"}, {"lrf": "0.08n"}),
    ({"rf_ground": "0.12n", "vss_wire": "0.09n", "rf_wire": "0.8n"},
     {"lrf": "0.12n", "lvss": "0.09n", "lwire": "0.8n"}),
])
def test_package_line_carries_the_wires(fields, expected):
    words = package_line(corner(2, **fields).head("x"))
    assert words[-len(expected) - 1] == "package"
    assert dict(word.split("=") for word in words if "=" in word) == expected
    # every net on a pin and every parameter known to the package itself
    text = (trim.ROOT / "benches" / "package.spice").read_text()
    nets = [word for word in words if "=" not in word][:-1]
    assert len(nets) == len(model.subcircuit_pins(text, "package"))
    assert set(expected) <= set(model.subcircuit_parameters(text, "package"))


# SIMULATOR LOGS
def test_recovered_gmin_stepping_is_accepted():
    log = "Warning: singular matrix:  check node n.x1#i2\nNote: Dynamic gmin stepping completed\n"
    assert trim.FATAL.search(log) is None


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut.xmirror",
    "Note: Transient op started",
    "Warning: source stepping failed",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "tran simulation(s) aborted",
])
def test_failed_runs_are_refused(line):
    assert trim.FATAL.search(f"Circuit: x\n{line}\n") is not None


def test_missing_figure_fails():
    with pytest.raises(trim.SimulationError):
        trim.figure("rd_lo = 0.8\n", "cmp")
    assert trim.figure("cmp                 =  1.044e+00\n", "cmp") == pytest.approx(1.044)


# TRIAL INTEGRATORS
TRIAL_OUTPUT = "rd_lo = 0.81\nrd_hi = 0.79\nhold_lo = 0.62\nhold_hi = 0.61\ncmp = {cmp}\n"


class ScriptedCorner:
    """A corner whose runs answer from a script: an exception to raise, or the CMP level."""

    vdd = 1.2
    band = 1
    held_code = trim.RESET_CODE_HB

    def __init__(self, answers):
        self.answers = list(answers)
        self.runs = []

    def run(self, name, body):
        self.runs.append((name, body))
        answer = self.answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return TRIAL_OUTPUT.format(cmp=answer)


COLLAPSE = trim.SimulationError("trial3: ngspice failed (doAnalyses: TRAN:  Timestep too small; "
                                "time = 4.2e-09); see trial3.log")


def test_a_collapsed_trial_runs_again_under_the_next_integrator(capsys):
    scripted = ScriptedCorner([COLLAPSE, 1.2])
    levels = trim.compare(scripted, 0b10000, 0b11000, 3)
    assert levels["high"] and levels["hold_lo"] == pytest.approx(0.62)
    assert [name for name, _ in scripted.runs] == ["trial3", "trial3_integrator2"]
    assert "method=trap" in scripted.runs[0][1] and "maxord=1" in scripted.runs[1][1]
    assert "bit 3: the time step collapsed under trapezoidal" in capsys.readouterr().out


def test_a_trial_that_runs_keeps_the_first_integrator():
    scripted = ScriptedCorner([0.0])
    assert not trim.compare(scripted, 0b10000, 0b11000, 3)["high"]
    assert len(scripted.runs) == 1


def test_other_failures_are_not_run_again():
    scripted = ScriptedCorner([trim.SimulationError("trial3: ngspice failed (Error: unknown subckt)"), 1.2])
    with pytest.raises(trim.SimulationError, match="unknown subckt"):
        trim.compare(scripted, 0b10000, 0b11000, 3)
    assert len(scripted.runs) == 1


def test_a_trial_that_collapses_under_every_integrator_fails():
    scripted = ScriptedCorner([COLLAPSE] * len(trim.INTEGRATORS))
    with pytest.raises(trim.SimulationError, match="Timestep too small"):
        trim.compare(scripted, 0b10000, 0b11000, 3)
    assert len(scripted.runs) == len(trim.INTEGRATORS)


# BENCH OUTPUT
def test_report_prints_figures(capsys):
    trim.report("rf", lambda: {"code": 15, "s21_min_db": 11.30331})
    assert capsys.readouterr().out == "code = 15\ns21_min_db = 11.3033\n"


def test_report_fails_on_a_failed_run(capsys):
    def broken():
        raise trim.SimulationError("trial4: ngspice failed")
    with pytest.raises(SystemExit) as stop:
        trim.report("rf", broken)
    assert stop.value.code == 1
    assert "rf: trial4: ngspice failed" in capsys.readouterr().err


# NETLIST INSTANCES
def test_instance_reads_nodes_model_and_parameters(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("* block\nXRCH BIAS_MID G VSS rhigh w=1u l=14.7u\nXLS S VSS_RF coil l=0.26n\n")
    assert trim.instance(netlist, "XRCH") == (["BIAS_MID", "G", "VSS"], "rhigh", "w=1u l=14.7u")
    assert trim.instance(netlist, "XLS") == (["S", "VSS_RF"], "coil", "l=0.26n")
    copied = trim.copy_instance(netlist, "XRCH", {"G": "N0", "VSS": "0"}, label="X0")
    assert copied == "X0 BIAS_MID N0 0 rhigh w=1u l=14.7u"


@pytest.mark.parametrize("text", ["XRCH rhigh\n", "XRCH A w=1u B rhigh\n", "* no such device\n"])
def test_instance_rejects_missing_or_garbled_lines(tmp_path, text):
    netlist = tmp_path / "block.spice"
    netlist.write_text(text)
    with pytest.raises(trim.SimulationError):
        trim.instance(netlist, "XRCH")


# DEVICES BY THEIR NODES
SENSOR_CELLS = """.subckt strongarm INP INN STROBE CMP VDD VSS
X1 dr VSS ds VDD sg13_lv_pmos w=6u l=0.13u
.ends strongarm
.subckt gm_sensor VBP DR VDD VSS
X83 dr VSS ds VDD sg13_lv_pmos w=6u l=0.13u
X120 ds VSS dr VDD sg13_lv_pmos w=6u l=0.13u
X121 ds VBP dm VDD sg13_lv_pmos w=6u l=0.13u
X134 dr bias_hi VSS rppd l=11.65u w=1u b=0
.ends gm_sensor
"""


def test_devices_between_finds_both_orientations_in_their_own_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SENSOR_CELLS)
    assert trim.devices_between(netlist, "gm_sensor", "sg13_lv_pmos", "DR", "DS") == ["x83", "x120"]


@pytest.mark.parametrize("cell, first", [("gm_sensor", "DM"), ("bias_dac", "DR")])
def test_devices_between_fails_when_none_or_no_cell(tmp_path, cell, first):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SENSOR_CELLS)
    with pytest.raises(trim.SimulationError):
        trim.devices_between(netlist, cell, "sg13_lv_pmos", first, "VDD")
