import re
from pathlib import Path

import pytest

from incalna import forms, trim

CASES = Path(__file__).resolve().parent / "cases" / "forms"
SCHEMATIC = CASES / "schematic.spice"      # M1 of 3 x 4 um, M2 of 2 x 7 um
EXTRACTED = CASES / "extracted.spice"


def rewritten(form, case=EXTRACTED):
    return forms.rewrite(case.read_text(), form, SCHEMATIC)


def core_lines(text):
    """The core's logical lines, continuations joined, without comments."""
    _, block, _ = forms.core_block(text)
    return [line.text for line in forms.logical_lines(block) if not line.text.startswith("*")]


def devices(text):
    """The core's instances as name -> (nets, parameters)."""
    found = {}
    for line in forms.logical_lines(forms.core_block(text)[1]):
        device = forms.as_device(line)
        if device:
            found[device.name] = (tuple(net.lower() for net in device.nets), device.values)
    return found


def on(nets, gate, channel):
    return nets[1] == gate and {nets[0], nets[2]} == set(channel)


# WHAT THE SCHEMATIC DECLARES
def test_declared_sizes_are_read_from_the_schematic():
    m1 = forms.declared("XM1", SCHEMATIC)
    assert (m1.width, m1.length, m1.fingers) == pytest.approx((12e-6, 0.13e-6, 3))
    assert m1.gate == "g" and m1.channel == {"x", "s"} and m1.bulk == "vss"


def test_the_projects_schematic_declares_both_devices():
    # the bench reads these from netlist/lna_core.spice; here only that it can
    for name in forms.DEVICES:
        device = forms.declared(name)
        assert device.fingers > 1 and device.width > 0


@pytest.mark.parametrize("text, value", [("4u", 4e-6), ("0.22836m", 0.22836e-3), ("2.71e-18", 2.71e-18),
                                         ("1.5meg", 1.5e6), ("256U", 256e-6), ("7", 7.0)])
def test_spice_numbers(text, value):
    assert forms.spice_number(text) == pytest.approx(value)


def test_a_word_that_is_no_number_fails():
    with pytest.raises(trim.SimulationError):
        forms.spice_number("w4u")


# MULTI-FINGER FORM
def test_multi_gives_one_device_of_the_declared_width_and_fingers():
    found = devices(rewritten("multi"))
    m1 = [(nets, values) for nets, values in found.values() if on(nets, "g", ("x", "s"))]
    m2 = [(nets, values) for nets, values in found.values() if on(nets, "cas", ("x", "d"))]
    assert len(m1) == 1 and len(m2) == 1
    for (nets, values), width, fingers, drain, source in ((m1[0], 12e-6, 3, "x", "s"), (m2[0], 14e-6, 2, "d", "x")):
        assert forms.spice_number(values["w"]) == pytest.approx(width)
        assert forms.spice_number(values["l"]) == pytest.approx(0.13e-6)
        assert int(values["ng"]) == fingers
        assert values["pre_layout"] == "0"
        assert "rfmode" not in values
        # oriented as the schematic draws it
        assert (nets[0], nets[2], nets[3]) == (drain, source, "vss")


def test_multi_sums_the_fingers_junctions_onto_their_nets():
    _, values = devices(rewritten("multi"))["XM1"]
    # X0 and X5 have S as drain, X1 has x: S carries 0.76 + 0.76 + 0.76 p, x 0.76 + 0.76 + 1.36 p
    assert forms.spice_number(values["as"]) == pytest.approx(2.28e-12)
    assert forms.spice_number(values["ad"]) == pytest.approx(2.88e-12)
    assert forms.spice_number(values["ps"]) == pytest.approx(13.14e-6)
    assert forms.spice_number(values["pd"]) == pytest.approx(17.44e-6)


def test_multi_keeps_the_capacitors_and_the_other_devices():
    before, after = core_lines(EXTRACTED.read_text()), core_lines(rewritten("multi"))
    fingers = {"X0", "X1", "X2", "X5", "X6"}
    kept = [line for line in before if line.split()[0] not in fingers]
    assert [line for line in after if line.split()[0] not in ("XM1", "XM2")] == kept
    assert sum(line.startswith("Cw") for line in after) == 5
    for name in ("X3", "X4", "X7", "X8", "X9", "X10", "X11"):
        assert devices(rewritten("multi"))[name] == devices(EXTRACTED.read_text())[name]


def test_multi_touches_nothing_outside_the_core():
    text = rewritten("multi")
    assert "XCOPY x G S VSS sg13_lv_nmos w=4u l=0.13u\n.ends bias_mirror" in text
    assert text.count(".subckt") == 2 and text.count(".ends") == 2


# RF MODE
def test_rfmode_lands_on_the_fingers_of_m1_and_m2_only():
    found = devices(rewritten("rf"))
    assert set(found) == set(devices(EXTRACTED.read_text()))
    for name, (nets, values) in found.items():
        is_finger = on(nets, "g", ("x", "s")) or on(nets, "cas", ("x", "d"))
        assert (values.get("rfmode") == "1") == is_finger, name
        assert values["pre_layout"] == "0" and values["w"] in ("4u", "7u")
    assert sum(values.get("rfmode") == "1" for _, values in found.values()) == 5
    assert "rfmode" not in rewritten("rf").split(".subckt bias_mirror")[1]


def test_rfmode_goes_on_the_last_line_of_a_continued_finger():
    lines = rewritten("rf").splitlines()
    at = lines.index("X5 S G x VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u")
    assert lines[at + 1] == "+ w=4u l=0.13u pre_layout=0 rfmode=1"


def test_rfmode_already_written_is_set_to_one():
    text = EXTRACTED.read_text().replace("X0 S G x VSS sg13_lv_nmos ad=0.76p", "X0 S G x VSS sg13_lv_nmos rfmode=0 ad=0.76p")
    _, values = devices(forms.rewrite(text, "rf", SCHEMATIC))["X0"]
    assert values["rfmode"] == "1"
    assert forms.rewrite(text, "rf", SCHEMATIC).count("rfmode") == 5


# REFUSALS
@pytest.mark.parametrize("form", forms.FORMS)
@pytest.mark.parametrize("case, words", [
    ("missing_finger.spice", "2 fingers on gate G between X and S, and schematic.spice declares 3"),
    ("wide_fingers.spice", "15 um wide in all, and schematic.spice declares 12 um"),
])
def test_a_wrong_set_of_fingers_fails(form, case, words):
    with pytest.raises(trim.SimulationError, match=f"XM1: .*{re.escape(words)}"):
        rewritten(form, CASES / case)


@pytest.mark.parametrize("change", [
    # a third cascode finger
    lambda text: text.replace("X6 x CAS D", "X6 x CAS D VSS sg13_lv_nmos w=7u l=0.13u\nX12 x CAS D"),
    # one cascode finger at another length
    lambda text: text.replace("X6 x CAS D VSS sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u",
                              "X6 x CAS D VSS sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.15u"),
])
def test_a_wrong_cascode_fails(change):
    text = change(EXTRACTED.read_text())
    assert text != EXTRACTED.read_text()
    with pytest.raises(trim.SimulationError, match="XM2"):
        forms.rewrite(text, "multi", SCHEMATIC)


def test_a_netlist_without_the_core_fails():
    with pytest.raises(trim.SimulationError, match="lna_core"):
        forms.rewrite(".subckt bias_mirror A B\n.ends bias_mirror\n", "multi", SCHEMATIC)


def test_an_unknown_form_fails():
    with pytest.raises(trim.SimulationError, match="no form"):
        rewritten("schematic")


def test_write_form_writes_into_the_folder(tmp_path):
    path = forms.write_form(EXTRACTED, "multi", tmp_path, SCHEMATIC)
    assert path == tmp_path / "cells_multi.spice"
    assert "XM1 x G S VSS sg13_lv_nmos w=12u l=0.13u ng=3" in path.read_text()
