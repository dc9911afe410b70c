import re

import pytest

from incalna import trim


# SEARCH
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
    code, trials = trim.search(corner=None)
    assert code == expected
    assert [bit for _, _, bit in seen] == [4, 3, 2, 1, 0]


def test_search_starts_from_the_reset_code(monkeypatch):
    seen = []
    monkeypatch.setattr(trim, "compare", fake_comparator(13.4, seen))
    trim.search(corner=None)
    # 10000 is too much, so bit 4 clears and 01000 is tried next, from the code of the last strobe
    assert seen[0] == (0b10000, 0b10000, 4)
    assert seen[1] == (0b10000, 0b01000, 3)
    assert seen[2] == (0b01000, 0b01100, 2)


# CONTROL WAVES
def pwl_points(text, node):
    line = next(line for line in text.splitlines() if line.startswith(f"V_{node} "))
    values = re.findall(r"([-0-9.e]+)n ([-0-9.e]+)", line)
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
