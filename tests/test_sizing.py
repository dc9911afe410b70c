import math

import numpy as np
import pytest

from incalna import sizing

OMEGA_39 = 2 * math.pi * 3.9e9
OMEGA_387 = 2 * math.pi * 3.87e9


# BOUNDS

def test_width_bound():
    # 2*sqrt(10) * 2.4504e10 * 50 * 0.13e-6 * 0.0154 = 15513, and 3 / 15513 = 193.4 um
    width = sizing.width_min(OMEGA_39, 50.0, 0.13e-6, 15.4e-3)
    assert width == pytest.approx(193.4e-6, rel=2e-3)


def test_veff_bound_low_field():
    # 2*50*(0.13e-6)^2 = 1.69e-12 and 3*0.4e-9*456e-4 = 5.472e-11, so 30.9 mV
    veff = sizing.veff_max(50.0, 0.13e-6, 0.4e-9, 456e-4)
    assert veff == pytest.approx(30.88e-3, rel=2e-3)


def test_effective_mobility():
    # 2*(0.13e-6)^2 * 2e11 / (3*0.15) = 6.76e-3 / 0.45 = 150 cm2/Vs
    mobility = sizing.effective_mobility(2e11, 0.13e-6, 0.15)
    assert mobility == pytest.approx(150.2e-4, rel=2e-3)


def test_veff_bound_meets_veff_where_r_in_equals_rs():
    # with the mobility that gives omega_T, Veff_max is reached at Ls = Rs / omega_T
    omega_t, veff = 1.9e11, 0.16
    mobility = sizing.effective_mobility(omega_t, 0.13e-6, veff)
    limit = sizing.veff_max(50.0, 0.13e-6, 50.0 / omega_t, mobility)
    assert limit == pytest.approx(veff, rel=1e-9)


def test_ls_bound():
    # 2*pi*2e9 / (sqrt2 * (2*pi*3.87e9)^2 * 0.06) = 1.25664e10 / 5.01704e19 = 0.2505 nH
    ls = sizing.ls_min(2 * math.pi * 2e9, OMEGA_387, 0.06)
    assert ls == pytest.approx(0.2505e-9, rel=2e-3)


def test_r_in_eq():
    # 0.06 * 0.31e-9 / 313.6e-15 = 59.31 ohm
    assert sizing.r_in_eq(0.06, 0.31e-9, 313.6e-15) == pytest.approx(59.31, rel=2e-3)


def test_r_opt_simplified():
    # sqrt10 * 2.45044e10 * 300e-15 = 0.0232467, so 43.02 ohm
    assert sizing.r_opt_simplified(OMEGA_39, 300e-15) == pytest.approx(43.02, rel=2e-3)


def test_r_in_over_r_opt_at_bandwidth_bound():
    # R_in_eq / R_opt = sqrt10*omega*gm*Ls, and at the Ls bound with omega = omega_c it is
    # sqrt5 * BW / omega_c = 2.23607 * 2 / 3.9 = 1.147
    gm, cgs = 0.06, 300e-15
    ls = sizing.ls_min(2 * math.pi * 2e9, OMEGA_39, gm)
    ratio = sizing.r_in_eq(gm, ls, cgs) / sizing.r_opt_simplified(OMEGA_39, cgs)
    assert ratio == pytest.approx(1.147, rel=2e-3)


@pytest.mark.parametrize("sopt, expected", [
    (0.0, 50.0),
    (1 / 3, 100.0),
    (-1 / 3, 25.0),
    # 50 * (1.681 + 0.548j) / (0.319 - 0.548j) = 29.3 + 136j ohm
    (0.681 + 0.548j, 29.3),
])
def test_r_opt_from_sopt(sopt, expected):
    assert sizing.r_opt_from_sopt(sopt) == pytest.approx(expected, rel=3e-3)


# INPUT NETWORK

def test_series_capacitance():
    # 540 * 5400 / 5940 = 490.9 fF
    assert sizing.series_capacitance(540e-15, 5.4e-12) == pytest.approx(490.9e-15, rel=1e-3)


def test_loaded_q_at_slow_corner():
    # Cgs 0.96 * 540 = 518.4 fF and Cdc 1.1 * 5.4 = 5.94 pF in series give 476.8 fF, and
    # 1 / (2*pi*3.87e9 * 476.8e-15 * 100) = 0.8625
    slow = sizing.series_capacitance(0.96 * 540e-15, 1.10 * 5.4e-12)
    assert slow == pytest.approx(476.8e-15, rel=1e-3)
    assert sizing.loaded_q(OMEGA_387, slow, 100.0) == pytest.approx(0.8625, rel=2e-3)


def test_loaded_q_falls_with_capacitance():
    small = sizing.loaded_q(OMEGA_387, 300e-15, 100.0)
    large = sizing.loaded_q(OMEGA_387, 600e-15, 100.0)
    assert small == pytest.approx(2 * large, rel=1e-9)


def test_resonant_inductance():
    # 1 / ((2*pi*3.87e9)^2 * 476.8e-15) = 1 / 2.8191e8 = 3.547 nH
    assert sizing.resonant_inductance(OMEGA_387, 476.8e-15) == pytest.approx(3.547e-9, rel=2e-3)


def test_miller_input_capacitance():
    # 200 + 100 * (1 + 1.5) = 450 fF
    assert sizing.miller_input_capacitance(200e-15, 100e-15, 1.5) == pytest.approx(450e-15)


def test_coil_resistance():
    # 2*pi*4e9 * 1e-9 / 10 = 2.513 ohm
    assert sizing.coil_resistance(1e-9) == pytest.approx(2.513, rel=1e-3)


# REPORT

def kit_point():
    return dict(vgs=0.5995, vth=0.4391, gm=0.060, id=6.065e-3, vx=0.551, cgg=313.6e-15,
                cgd=106.2e-15, cin=429.1e-15, gainx=1.14, toxo=2.2404e-9,
                cox=sizing.EPSILON_OX / 2.2404e-9, sopt=0.681 + 0.548j, nfmin=0.18)


def test_bounds_margins():
    rows = {name: (value, limit, margin) for name, value, limit, margin in
            sizing.bounds(kit_point(), ls_total=0.31e-9)}
    # Cox = 3.453e-11 / 2.2404e-9 = 15.41 fF/um2, so W >= 193.2 um and 256 um meets it
    value, limit, margin = rows["W >= 3/(2 sqrt10 w Rs L Cox), m"]
    assert limit == pytest.approx(193.2e-6, rel=3e-3)
    assert margin == pytest.approx(62.8e-6, rel=1e-2)
    # 0.06 * 0.31e-9 / 313.6e-15 = 59.3 ohm exceeds Rs by 9.3 ohm
    value, limit, margin = rows["R_in_eq <= Rs (on Cgs), ohm"]
    assert margin == pytest.approx(-9.32, rel=1e-2)
    # 0.96 * 429.1 = 411.9 fF in series with 5.94 pF is 385.2 fF, and at the centre
    # sqrt(3e9 * 5e9) = 3.873 GHz, Q = 1 / (2.4335e10 * 385.2e-15 * 100) = 1.067
    value, limit, margin = rows["loaded Q (slow C) <= 0.95"]
    assert value == pytest.approx(1.067, rel=3e-3)
    assert margin < 0


def test_coils():
    # 429.1 fF in series with 5.4 pF is 397.5 fF, resonant at 3.87 GHz with 4.255 nH total
    sizes = sizing.coils(kit_point(), ls_total=0.31e-9)
    assert sizes["lg"] == pytest.approx(4.255e-9 - 0.31e-9, rel=3e-3)
    assert sizes["ls_coil"] == pytest.approx(0.21e-9, rel=1e-6)


# NGSPICE OUTPUT

def test_parse_values():
    text = "junk\nOP vgs 0.5 gm 0.01 id 1e-3 vth 0.4 vx 0.6\nOP vgs 0.6 gm 0.06 id 6e-3 vth 0.4 vx 0.55\n"
    rows = sizing.parse_values(text, "OP", ["vgs", "gm", "id", "vth", "vx"])
    assert rows.shape == (2, 5)
    assert rows[1, 1] == pytest.approx(0.06)


@pytest.mark.parametrize("text", [
    "",
    "Error: no such parameter gm\n",
    "OP vgs 0.5 gm  id 1e-3 vth 0.4 vx 0.6\n",
    "OP vgs 0.5 gm nan? id 1e-3 vth 0.4 vx 0.6\n",
    "OP vgs 0.5 id 0.01 gm 1e-3 vth 0.4 vx 0.6\n",
])
def test_parse_values_rejects_missing_or_garbled(text):
    with pytest.raises(RuntimeError):
        sizing.parse_values(text, "OP", ["vgs", "gm", "id", "vth", "vx"])


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError):
        sizing.kit_paths()


# DERIVATION

@pytest.mark.parametrize("width, fingers", [
    (193.2e-6, 50),  # 48.3 fingers, so 49, and 50 to make the count even
    (200e-6, 50),  # exactly 50
    (201e-6, 52),  # 50.25, so 51, then 52
    (250e-6, 64),  # 62.5, so 63, then 64
    (256e-6, 64),
])
def test_even_fingers(width, fingers):
    assert sizing.even_fingers(width) == fingers


def test_pick_fingers_narrowest_within_current():
    # ID = 0.4 A / fingers: 8.0 mA at 50, 7.14 mA at 56, 6.90 mA at 58, so 58 fingers (232 um)
    fingers, tried = sizing.pick_fingers(193.2e-6, 6.9e-3, lambda count: 0.4 / count)
    assert fingers == 58
    assert [count for count, _ in tried] == [50, 52, 54, 56, 58]
    assert tried[0][1] == pytest.approx(8.0e-3)


def test_pick_fingers_width_bound_binds():
    # 8.0 mA at 50 fingers already fits 9 mA, so the width bound alone sets 200 um
    fingers, tried = sizing.pick_fingers(193.2e-6, 9e-3, lambda count: 0.4 / count)
    assert fingers == 50
    assert len(tried) == 1


def test_pick_fingers_out_of_reach_fails():
    # 0.4 / 80 = 5 mA at the widest allowed, still above 1 mA
    with pytest.raises(RuntimeError, match="no even count"):
        sizing.pick_fingers(193.2e-6, 1e-3, lambda count: 0.4 / count, most=80)


def test_source_inductance_known_answer():
    # bound: 2*pi*2e9 / (sqrt2 * (2*pi*3.873e9)^2 * 0.064) = 1.25664e10 / 5.35979e19 = 0.2345 nH
    # limit: 50 * 434e-15 / (1.12108 * 0.064) = 2.17e-11 / 0.071749 = 0.3024 nH
    # coil 0.2024 nH rounded down to 0.20 nH, so 0.30 nH with the 0.1 nH downbond
    sized = sizing.source_inductance(0.064, 434e-15, 2 * math.pi * sizing.CENTRE,
                                     2 * math.pi * 2e9)
    assert sized["ls_min"] == pytest.approx(0.2345e-9, rel=2e-3)
    assert sized["ls_max"] == pytest.approx(0.3024e-9, rel=2e-3)
    assert sized["ls_coil"] == pytest.approx(0.20e-9, rel=1e-6)
    assert sized["ls_total"] == pytest.approx(0.30e-9, rel=1e-6)
    assert sized["conflict"] is None


def test_source_inductance_centre_choice():
    # the arithmetic centre lowers the bound by (3.873 / 4)^2 = 0.9375
    geometric = sizing.ls_min(2 * math.pi * 2e9, 2 * math.pi * sizing.CENTRE, 0.064)
    arithmetic = sizing.ls_min(2 * math.pi * 2e9, 2 * math.pi * sizing.ARITHMETIC_CENTRE, 0.064)
    assert arithmetic / geometric == pytest.approx(0.9375, rel=1e-4)


def test_source_inductance_conflict_is_reported():
    # limit 50 * 200e-15 / 0.071749 = 0.1394 nH lies under the 0.2345 nH bound
    sized = sizing.source_inductance(0.064, 200e-15, 2 * math.pi * sizing.CENTRE,
                                     2 * math.pi * 2e9)
    assert "no Ls meets both" in sized["conflict"]
    assert sized["ls_total"] <= sized["ls_max"]


def test_source_inductance_wide_band_conflicts():
    # 2 to 6 GHz at 4 GHz: 2*pi*4e9 / (sqrt2 * (2*pi*4e9)^2 * 0.064) = 0.4397 nH, over 0.3024 nH
    sized = sizing.source_inductance(0.064, 434e-15, 2 * math.pi * 4e9, 2 * math.pi * 4e9)
    assert sized["ls_min"] == pytest.approx(0.4397e-9, rel=2e-3)
    assert sized["conflict"] is not None


def test_source_inductance_below_downbond_is_reported():
    # limit 50 * 100e-15 / 0.071749 = 0.0697 nH, less than the downbond itself
    sized = sizing.source_inductance(0.064, 100e-15, 2 * math.pi * sizing.CENTRE,
                                     2 * math.pi * 2e9)
    assert "downbond" in sized["conflict"]


def test_gate_inductance():
    # 434 fF in series with 5.4 pF is 401.7 fF, and 1 / ((2*pi*3.873e9)^2 * 401.7e-15)
    # = 1 / 2.3789e8 = 4.2036 nH, less 0.30 nH of Ls
    lg = sizing.gate_inductance(2 * math.pi * sizing.CENTRE, 434e-15, 5.4e-12, 0.30e-9)
    assert lg == pytest.approx(3.9036e-9, rel=2e-3)


def test_gate_inductance_negative_fails():
    with pytest.raises(RuntimeError):
        sizing.gate_inductance(2 * math.pi * sizing.CENTRE, 434e-15, 5.4e-12, 5e-9)


def test_bias_at_target_stays_below_gm_peak():
    # gm rises to 80 mS at 0.7 V and falls after it, so 70 mS is read at 0.65 V
    sweep = np.array([[0.5, 0.02, 2e-3, 0.44, 0.6],
                      [0.6, 0.06, 6e-3, 0.44, 0.55],
                      [0.7, 0.08, 10e-3, 0.44, 0.5],
                      [0.8, 0.07, 14e-3, 0.44, 0.45]])
    point = sizing.bias_at_target(sweep, 0.07)
    assert point["vgs"] == pytest.approx(0.65)
    assert point["id"] == pytest.approx(8e-3)


@pytest.mark.parametrize("target", [0.01, 0.09])
def test_bias_at_target_out_of_range_fails(target):
    sweep = np.array([[0.5, 0.02, 2e-3, 0.44, 0.6], [0.6, 0.06, 6e-3, 0.44, 0.55]])
    with pytest.raises(RuntimeError):
        sizing.bias_at_target(sweep, target)


# REPORT WITHOUT THE KIT

def fake_point(cin_per_finger):
    def point(gm_target=sizing.GM_TARGET, fingers=sizing.CIRCUIT_FINGERS):
        values = kit_point()
        values.update(gm=gm_target, id=0.4 / fingers, cgg=4.9e-15 * fingers,
                      cin=cin_per_finger * fingers, fingers=fingers)
        return values
    return point


def run_report(monkeypatch, capsys, cin_per_finger, arguments):
    monkeypatch.setattr(sizing, "operating_point", fake_point(cin_per_finger))
    monkeypatch.setattr(sizing, "kit_current", lambda fingers, gm_target: 0.4 / fingers)
    code = sizing.main(["--band", "1"] + arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_report_sizes(monkeypatch, capsys):
    # 58 fingers as in the pick test, Cin 58 * 7 fF = 406 fF, Ls limit
    # 50 * 406e-15 / 0.071749 = 0.2829 nH, so a 0.18 nH coil
    code, out, _ = run_report(monkeypatch, capsys, 7e-15, ["--circuit-r-in", "44.0"])
    assert code == 0
    assert "M1 58 x 4 um = 232 um" in out
    assert "256 um, 24 um (10.3 %) wider" in out
    assert "coil 0.180 nH" in out
    assert "circuit's r_in_eq_ohm at tt            44.0 ohm" in out


def test_report_without_circuit_figure(monkeypatch, capsys):
    code, out, _ = run_report(monkeypatch, capsys, 7e-15, [])
    assert code == 0
    assert "not given" in out


def test_report_conflict_fails(monkeypatch, capsys):
    # Cin 58 * 3.5 fF = 203 fF gives a limit of 0.141 nH under the 0.2345 nH bound
    code, out, err = run_report(monkeypatch, capsys, 3.5e-15, [])
    assert code == 1
    assert "CONFLICT" in out
    assert "no Ls meets both" in err


# KIT

def test_kit_current_falls_with_width():
    # 64 fingers reach 64 mS near 6.7 mA, 50 fingers need more
    wide = sizing.kit_current(64)
    narrow = sizing.kit_current(50)
    assert wide == pytest.approx(6.7e-3, rel=0.05)
    assert narrow > 1.1 * wide
