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


# BAND 2 BOUNDS

OMEGA_693 = 2 * math.pi * sizing.HB_CENTRE


@pytest.mark.parametrize("reflection, impedance", [
    (0.0, 50.0),
    (1 / 3, 100.0),
    (-1 / 3, 25.0),
    # 50 * (1 + j) / (1 - j) = 50j
    (1j, 50j),
])
def test_reflection_and_impedance(reflection, impedance):
    assert sizing.impedance_from_reflection(reflection) == pytest.approx(impedance, abs=1e-9)
    assert sizing.reflection_from_impedance(impedance) == pytest.approx(reflection, abs=1e-12)


@pytest.mark.parametrize("nfmin, zopt, expected", [
    # 1 + 10/0.02 * (0.02 - 0.04)^2 = 1.2, so 0.792 dB
    (0.0, 25.0, 0.7918),
    # 1 + 10/0.02 * (0.02 - 0.01)^2 = 1.05, so 0.212 dB
    (0.0, 100.0, 0.2119),
    # the source 50 + 50j ohm is exactly Z_opt, so NF is NFmin
    (0.5, 50 + 50j, 0.5),
])
def test_tuned_noise_figure(nfmin, zopt, expected):
    assert sizing.tuned_noise_figure(nfmin, zopt, 10.0) == pytest.approx(expected, abs=2e-4)


def test_tuned_noise_figure_takes_the_reactance_of_z_opt():
    # with the reactance's sign swapped the source would sit 100 ohm of reactance away
    right = sizing.tuned_noise_figure(0.5, 50 + 50j, 10.0)
    wrong = sizing.tuned_noise_figure(0.5, 50 - 50j, 10.0)
    assert right == pytest.approx(0.5, abs=1e-9)
    assert right == pytest.approx(wrong, abs=1e-9)
    assert sizing.tuned_noise_figure(0.5, 50 + 50j, 10.0, rs=25.0) > 0.6


@pytest.mark.parametrize("s11, low, high, expected", [
    # 0.44668 / sqrt(1 - 0.19953) = 0.49926, over 5/3.873 - 3.873/5 = 0.51640
    (-7.0, 3e9, 5e9, 0.9668),
    # the same over 8/6.928 - 6.928/8 = 0.28868
    (-7.0, 6e9, 8e9, 1.7295),
    # 0.31623 / 0.94868 = 0.33333, over 0.28868
    (-10.0, 6e9, 8e9, 1.1547),
])
def test_loaded_q_limit(s11, low, high, expected):
    assert sizing.loaded_q_limit(s11, low, high) == pytest.approx(expected, rel=1e-3)


def test_loaded_q_limit_meets_s11_at_the_band_edge():
    # a series loop at the limit reflects exactly the S11 asked for at 8 GHz
    limit = sizing.loaded_q_limit(-7.0, 6e9, 8e9)
    c = 1 / (OMEGA_693 * limit * 100.0)
    inductance = 1 / (OMEGA_693 ** 2 * c)
    omega = 2 * math.pi * 8e9
    z = 50.0 + 1j * (omega * inductance - 1 / (omega * c))
    assert 20 * math.log10(abs((z - 50) / (z + 50))) == pytest.approx(-7.0, abs=1e-6)


def test_cmim_side():
    # 1.5e-3 * a^2 + 1.6e-10 * a = 360e-15 gives a = 15.44 um
    side = sizing.cmim_side(360e-15)
    assert side == pytest.approx(15.44e-6, rel=1e-3)
    assert 1.5e-3 * side ** 2 + 4 * 40e-12 * side == pytest.approx(360e-15, rel=1e-9, abs=0)


def test_emitter_network_needs_cbe():
    # 50 * 500 fF / 102.6 mS = 0.2437 nH is under 0.3 nH, so the coil stays at 0.2 nH and
    # Cbe = 0.1026 * 0.3e-9 / 50 - 500 fF = 615.6 - 500 = 115.6 fF
    network = sizing.emitter_network(0.1026, 500e-15, 50.0)
    assert network["coil"] == pytest.approx(0.2e-9, rel=1e-9, abs=0)
    assert network["le_total"] == pytest.approx(0.3e-9, rel=1e-9, abs=0)
    assert network["cbe"] == pytest.approx(115.6e-15, rel=1e-3, abs=0)
    assert network["r_in"] == pytest.approx(50.0, rel=1e-9, abs=0)


def test_emitter_network_lower_r_in_needs_more_cbe():
    # 0.1026 * 0.3e-9 / 35 = 879.4 fF, less 500 fF
    network = sizing.emitter_network(0.1026, 500e-15, 35.0)
    assert network["cbe"] == pytest.approx(379.4e-15, rel=1e-3, abs=0)


def test_emitter_network_without_cbe():
    # 50 * 800 fF / 102.6 mS = 0.3899 nH, so a 0.28 nH coil in 10 pH steps and 48.7 ohm
    network = sizing.emitter_network(0.1026, 800e-15, 50.0)
    assert network["cbe"] == 0.0
    assert network["coil"] == pytest.approx(0.28e-9, rel=1e-6, abs=0)
    assert network["r_in"] == pytest.approx(48.73, rel=1e-3)


def test_base_inductance():
    # 615 fF in series with 2 pF is 470.4 fF, and 1 / ((2*pi*6.928e9)^2 * 470.4e-15)
    # = 1.1219 nH, less 0.3 nH of Le
    lb = sizing.base_inductance(OMEGA_693, 615e-15, 2e-12, 0.3e-9)
    assert lb == pytest.approx(0.8219e-9, rel=1e-3, abs=0)


def test_base_inductance_negative_fails():
    with pytest.raises(RuntimeError):
        sizing.base_inductance(OMEGA_693, 615e-15, 2e-12, 2e-9)


def test_dc_block_for_inductance():
    # 1.3 nH resonates 405.9 fF at 6.93 GHz, and 1 / (1/405.9 fF - 1/615 fF) = 1.194 pF
    block = sizing.dc_block_for_inductance(OMEGA_693, 615e-15, 1.3e-9)
    assert block == pytest.approx(1.194e-12, rel=1e-3, abs=0)
    assert sizing.resonant_inductance(OMEGA_693, sizing.series_capacitance(615e-15, block)) \
        == pytest.approx(1.3e-9, rel=1e-9, abs=0)


def test_dc_block_for_inductance_out_of_reach():
    # 0.5 nH resonates 1.055 pF, more than the 615 fF alone
    assert sizing.dc_block_for_inductance(OMEGA_693, 615e-15, 0.5e-9) is None


# BAND 2 DERIVATION

THERMAL_VOLTAGE = 0.025


def exponential_transfer(saturation=1e-17, beta=500.0, thermal=THERMAL_VOLTAGE):
    vbe = np.round(np.arange(0.600, 0.9805, 0.001), 3)
    ic = saturation * np.exp(vbe / thermal)
    return np.column_stack([vbe, ic, ic / beta])


def test_bias_at_emitter_current():
    # 0.025 * ln(50e-6 / 1e-17) = 0.025 * 29.2405 = 0.73101 V
    vbe, beta = sizing.bias_at_emitter_current(exponential_transfer(), 50e-6)
    assert vbe == pytest.approx(0.73101, abs=1e-5)
    assert beta == pytest.approx(500.0, rel=1e-6)


@pytest.mark.parametrize("current", [1e-12, 10.0])
def test_bias_at_emitter_current_outside_sweep_fails(current):
    with pytest.raises(RuntimeError):
        sizing.bias_at_emitter_current(exponential_transfer(), current)


def test_bias_at_emitter_current_falling_fails():
    transfer = exponential_transfer()
    transfer[:, 1] = transfer[::-1, 1]
    with pytest.raises(RuntimeError):
        sizing.bias_at_emitter_current(transfer, 50e-6)


def test_terminal_gm_is_ic_over_vt():
    transfer = exponential_transfer()
    gm = sizing.terminal_gm(transfer)
    assert gm[100:-1] == pytest.approx(transfer[100:-1, 1] / THERMAL_VOLTAGE, rel=1e-3)


def test_bias_at_gm():
    # gm = Ic/VT, so 2 mS needs 50 uA at 0.73101 V
    vbe, current, beta = sizing.bias_at_gm(exponential_transfer(), 2e-3)
    assert current == pytest.approx(50e-6, rel=1e-3)
    assert vbe == pytest.approx(0.73101, abs=5e-5)
    assert beta == pytest.approx(500.0, rel=1e-3)


def test_bias_at_gm_stays_below_the_peak():
    # gm rises linearly to 10 mS at 0.8 V and falls to 7.5 mS at 0.9 V, so 8 mS is read
    # on the rising side at 0.76 V and not at 0.84 V
    vbe = np.round(np.arange(0.600, 0.9005, 0.001), 3)
    slope = np.where(vbe <= 0.8, 0.01 * (vbe - 0.6) / 0.2 + 1e-6,
                     0.01 - 0.0025 * (vbe - 0.8) / 0.1)
    ic = 1e-6 + np.concatenate([[0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * 0.001)])
    point, _, _ = sizing.bias_at_gm(np.column_stack([vbe, ic, ic / 100]), 8e-3)
    assert point == pytest.approx(0.76, abs=2e-3)


@pytest.mark.parametrize("gm", [1e-12, 1e3])
def test_bias_at_gm_outside_sweep_fails(gm):
    with pytest.raises(RuntimeError):
        sizing.bias_at_gm(exponential_transfer(), gm)


def test_bias_at_gm_glitch_fails():
    # a current 0.5 % low at one point, as ngspice gave at its default tolerance at 85 C
    transfer = exponential_transfer()
    transfer[150, 1] *= 0.995
    with pytest.raises(RuntimeError, match="rise steadily"):
        sizing.bias_at_gm(transfer, 2e-3)


def test_gm_at_current():
    assert sizing.gm_at_current(exponential_transfer(), 50e-6) == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(RuntimeError):
        sizing.gm_at_current(exponential_transfer(), 10.0)


def noise_cell(label, nfmin, zopt, rn=10.0):
    return dict(label=label, nfmin=nfmin, zopt=zopt, rn=rn)


def test_lowest_noise_weighs_the_mismatch():
    # a: 1.0715 + 10/0.02 * (0.02 - 0.01)^2 = 1.1215 (0.498 dB); b: NFmin 0.4 dB at Z_opt 50
    cells = [noise_cell("a", 0.3, 100.0), noise_cell("b", 0.4, 50.0)]
    assert sizing.lowest_noise(cells)["label"] == "b"
    assert sizing.lowest_noise(cells[::-1])["label"] == "b"


def test_lowest_noise_picks_the_lower_nfmin_when_both_match():
    cells = [noise_cell("a", 0.35, 50 + 80j), noise_cell("b", 0.33, 50 + 60j)]
    assert sizing.lowest_noise(cells)["label"] == "b"
    assert sizing.lowest_noise(cells[::-1])["label"] == "b"


def test_lowest_noise_empty_fails():
    with pytest.raises(RuntimeError):
        sizing.lowest_noise([])


def test_extremes():
    rows = [dict(name="a", vbe=0.78), dict(name="b", vbe=0.72), dict(name="c", vbe=0.83)]
    for order in (rows, rows[::-1]):
        low, high = sizing.extremes(order, "vbe")
        assert (low["name"], high["name"]) == ("b", "c")
    with pytest.raises(RuntimeError):
        sizing.extremes([], "vbe")


def test_gate_for_level():
    sweep = np.array([[1.0, 0.40], [1.1, 0.50], [1.2, 0.60]])
    assert sizing.gate_for_level(sweep, 0.55) == pytest.approx(1.15)


@pytest.mark.parametrize("sweep", [
    np.array([[1.0, 0.40], [1.1, 0.50]]),
    np.array([[1.0, 0.40], [1.1, 0.60], [1.2, 0.58]]),
])
def test_gate_for_level_fails(sweep):
    with pytest.raises(RuntimeError):
        sizing.gate_for_level(sweep, 0.55)


def hb_design(**changes):
    design = dict(gm=0.1026, cin=513e-15, cbe=102e-15, coil=0.2e-9, cdc=2e-12, lb=0.82e-9,
                  zopt_alone=55.2 + 91.5j, zopt_stage=47.1 + 43.9j, r_in_worst=54.2,
                  current=60.7e-6, vbe_low=0.728, vbe_high=0.8241, fast_factor=1.112)
    design.update(changes)
    return design


def test_hb_bounds_margins():
    rows = {name: (value, limit, margin) for name, value, limit, margin in
            sizing.hb_bounds(hb_design())}
    # 0.1026 * 0.3e-9 / 615e-15 = 50.05 ohm, 0.05 ohm over Rs
    value, limit, margin = rows["R_in_eq <= Rs, tt, ohm"]
    assert value == pytest.approx(50.05, rel=1e-3)
    assert margin == pytest.approx(-0.0488, rel=1e-2)
    # 1.112 * 0.1026 * 0.32e-9 / 615e-15 = 59.36 ohm
    value, limit, margin = rows["R_in_eq <= Rs, fast gm, 0.12 nH, ohm"]
    assert value == pytest.approx(59.36, rel=1e-3)
    assert margin == pytest.approx(-9.36, rel=1e-3)
    # 0.1026 * 0.28e-9 / 615e-15 = 46.71 ohm against the 40 ohm aim
    assert rows["R_in_eq >= 40 ohm, tt, 0.08 nH (aim)"][2] == pytest.approx(6.71, rel=1e-3)
    assert rows["R_in kit <= Rs, worst pairing, ohm"][2] == pytest.approx(-4.2, rel=1e-6)
    assert rows["R_opt of the stage - R_in_eq >= 0, ohm"][2] == pytest.approx(-2.949, rel=1e-3)
    assert rows["|R_opt - Rs| <= 0.2 Rs, Q1 alone, ohm"][2] == pytest.approx(4.8, rel=1e-6)
    # 615 fF in series with 2 pF is 470.4 fF, so Q = 1 / (4.3531e10 * 470.4e-15 * 100) = 0.4884
    value, limit, margin = rows["loaded Q, S11 -7 dB"]
    assert value == pytest.approx(0.4884, rel=1e-3)
    assert margin == pytest.approx(1.7295 - 0.4884, rel=1e-3)
    assert rows["VBE >= 0.65 V, every pairing, V"][2] == pytest.approx(0.078, rel=1e-6)
    assert rows["VBE <= 0.96 V, every pairing, V"][2] == pytest.approx(0.1359, rel=1e-6)
    assert rows["Le coil >= 2 x downbond, H"][2] == pytest.approx(0.0, abs=1e-15)


def test_hb_bounds_short_coil_fails_its_row():
    rows = {name: margin for name, _, _, margin in
            sizing.hb_bounds(hb_design(coil=0.15e-9))}
    assert rows["Le coil >= 2 x downbond, H"] == pytest.approx(-0.05e-9, rel=1e-6, abs=0)


def test_tidy():
    assert sizing.tidy(7e-15, 50.0) == 0.0
    assert sizing.tidy(-1e-3, 50.0) == -1e-3


# BAND 2 NGSPICE OUTPUT

def test_missing_hbt_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError):
        sizing.hb_kit()


def test_copy_spiceinit_adds_one_thread(tmp_path):
    source = tmp_path / "kit.spiceinit"
    source.write_text("osdi 'psp103.osdi'\n")
    folder = tmp_path / "run"
    folder.mkdir()
    sizing.copy_spiceinit(str(folder), str(source))
    assert (folder / ".spiceinit").read_text() == "osdi 'psp103.osdi'\nset num_threads=1\n"


def test_hb_header_takes_the_pairing():
    text = sizing.hb_header("/models", sizing.HB_PAIRINGS[1])
    for part in ["cornerHBT.lib hbt_wcs", "cornerMOSlv.lib mos_ss", "cornerCAP.lib cap_wcs",
                 "cornerRES.lib res_wcs", ".temp 85"]:
        assert part in text


def test_hbt_instances_repeat_without_m():
    lines = sizing.hbt_instances(3, "C", "B", "E").splitlines()
    assert len(lines) == 3
    assert len({line.split()[0] for line in lines}) == 3
    assert all(line.endswith("npn13G2 Nx=3") and " m=" not in line for line in lines)


def test_every_row():
    text = "DC vbe 0.7 ic 1e-5\nDC vbe 0.8 ic 4e-4\n"
    assert sizing.every_row(text, "DC", ["vbe", "ic"], 2).shape == (2, 2)


@pytest.mark.parametrize("text", [
    "",
    "DC vbe 0.7 ic 1e-5\n",
    "DC vbe 0.7 ic 1e-5\nDC vbe 0.8 ic nan\n",
    "DC vbe 0.7 ic 1e-5\nDC vbe 0.8 ic \n",
    "DC vbe 0.7 ic 1e-5\nDC vbe 0.8 ic 4e-4\nDC vbe 0.9 ic 9e-3\n",
])
def test_every_row_rejects_missing_or_garbled(text):
    with pytest.raises(RuntimeError):
        sizing.every_row(text, "DC", ["vbe", "ic"], 2)


def test_sweep_points():
    assert sizing.sweep_points(*sizing.VBE_SWEEP_HB) == 381
    assert sizing.sweep_points(*sizing.VCAS_SWEEP) == 61


def test_sweep_lines_in_ngspice(tmp_path):
    # 1 V to 1 kohm in 0.25 V steps, so 0, 0.25, 0.5, 0.75 and 1 mA
    deck = ("* sweep lines\nV1 A 0 0\nR1 A 0 1k\n.control\n"
            + sizing.sweep_lines("v1", 0, 1, 0.25, "DC", [("v", "v(a)"), ("i", "-i(v1)")])
            + ".endc\n.end\n")
    rows = sizing.every_row(sizing.run_ngspice(deck, str(tmp_path), "sweep"), "DC",
                            ["v", "i"], 5)
    assert rows[:, 1] == pytest.approx(rows[:, 0] / 1000.0, abs=1e-12)
    assert rows[-1, 1] == pytest.approx(1e-3, rel=1e-9, abs=0)


def test_sp_values():
    omega = 2 * math.pi * 7e9
    # Y11 of 500 fF, Y12 of -100 fF, SOpt 0 (50 ohm) and S11 1/3 (100 ohm)
    row = [0.4, 0.0, 0.0, 8.0, omega * 500e-15, -omega * 100e-15, 0.1, 1 / 3, 0.0]
    values = sizing.sp_values(row)
    assert values["cin"] == pytest.approx(500e-15, rel=1e-9, abs=0)
    assert values["cmu"] == pytest.approx(100e-15, rel=1e-9, abs=0)
    assert values["zopt"] == pytest.approx(50.0)
    assert values["zin"] == pytest.approx(100.0)


NOISE_TEXT = ("DC vbe 0.77 ic 0.0029\n"
              "SP nfmin 0.35 sr 0.46 si 0.47 rn 8.3 y11i 0.011 y12i -0.004 y21r 0.1 "
              "s11r 0.8 s11i -0.4\n"
              "DC vbe 0.78 ic 0.0041\n"
              "SP nfmin 0.34 sr 0.40 si 0.45 rn 7.1 y11i 0.012 y12i -0.004 y21r 0.14 "
              "s11r 0.8 s11i -0.4\n")


def test_noise_cells():
    # 4.1 mA over 16 instances of 3 emitters is 85.4 uA per emitter
    cells = sizing.noise_cells(NOISE_TEXT, 16, 2)
    assert [cell["emitters"] for cell in cells] == [48, 48]
    assert cells[1]["current"] == pytest.approx(85.42e-6, rel=1e-3)
    assert cells[1]["nfmin"] == pytest.approx(0.34)
    assert cells[0]["zopt"] == pytest.approx(sizing.impedance_from_reflection(0.46 + 0.47j))


@pytest.mark.parametrize("text", [
    "",
    NOISE_TEXT.rsplit("SP", 1)[0],
    NOISE_TEXT.replace("rn 7.1", "rn x"),
    NOISE_TEXT.replace("nfmin 0.34 sr", "sr 0.34 nfmin"),
])
def test_noise_cells_reject_missing_or_garbled(text):
    with pytest.raises(RuntimeError):
        sizing.noise_cells(text, 16, 2)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="ngspice"):
        sizing.run_ngspice("* nothing\n.end\n", str(tmp_path), "nothing")


def test_noise_parameters_of_a_resistive_pi(tmp_path):
    # 100-50-100 ohm pi at 290 K. Its noise parameters follow from Y = [[0.03, -0.02],
    # [-0.02, 0.03]] with 4kT Re(Y) as the noise: Rn = 0.03/0.02^2 = 75 ohm,
    # Ycor = 1/60 S, Gu = 1/60 S, Gopt = sqrt(Gu/Rn + Ycor^2) = 22.36 mS (Z_opt 44.72 ohm)
    # and Fmin = 1 + 2 Rn (Gcor + Gopt) = 6.854 (8.3595 dB). From 100 ohm the available
    # gain is 0.125, so NF is 9.031 dB.
    deck = ("* resistive pi\n.temp 16.85\nV1 IN 0 dc 0 ac 1 portnum 1 z0 50\n"
            "V2 OUT 0 dc 0 ac 0 portnum 2 z0 50\nR1 IN 0 100\nR2 IN OUT 50\nR3 OUT 0 100\n"
            ".control\n" + sizing.sp_lines() + ".endc\n.end\n")
    text = sizing.run_ngspice(deck, str(tmp_path), "pi")
    values = sizing.sp_values(sizing.every_row(text, "SP", sizing.SP_NAMES, 1)[0])
    assert values["nfmin"] == pytest.approx(8.3595, abs=1e-3)
    assert values["rn"] == pytest.approx(75.0, rel=1e-4)
    assert values["zopt"] == pytest.approx(44.72, rel=1e-3)
    figure = sizing.tuned_noise_figure(values["nfmin"], values["zopt"], values["rn"], rs=100.0)
    assert figure == pytest.approx(10 * math.log10(8.0), abs=2e-3)


# BAND 2 REPORT WITHOUT THE KIT

PAIRING_DEVICES = {  # thermal voltage, saturation current per emitter, beta
    "tt": (0.02587, 1e-17, 800.0),
    "ss_hot": (0.03086, 4e-15, 300.0),
    "ss_cold": (0.02182, 1e-20, 700.0),
    "ff_cold": (0.02182, 2e-20, 2000.0),
}
PAIRING_RPPD = {"tt": 78.0, "ss_hot": 85.8, "ss_cold": 85.0, "ff_cold": 70.2}  # R_delta_hb 156
FAKE_CIN_PER_EMITTER = 10.7e-15


def fake_transfer(folder, models, pairing=sizing.HB_PAIRINGS[0], vce=sizing.HB_VCE):
    thermal, saturation, beta = PAIRING_DEVICES[pairing[0]]
    return exponential_transfer(saturation, beta, thermal)


def fake_current(pairing_name, vbe):
    thermal, saturation, _ = PAIRING_DEVICES[pairing_name]
    return saturation * math.exp(vbe / thermal)


def fake_noise_sweep(folder, models, count, vbe_values, vce=sizing.HB_VCE):
    # NFmin lowest at 100 uA per emitter, R_opt 50 ohm at 48 emitters whatever the current
    emitters = count * sizing.INSTANCE_EMITTERS
    cells = []
    for vbe in vbe_values:
        current = fake_current("tt", vbe)
        cells.append(dict(count=count, emitters=emitters, vbe=vbe, current=current,
                          total=current * emitters,
                          nfmin=0.3 + 0.02 * math.log(current / 100e-6) ** 2,
                          zopt=(50.0 + 90j) * 48 / emitters, rn=40.0 * 48 / emitters,
                          cin=5.2e-15 * emitters, cmu=2e-15 * emitters, gm_rf=0.1, zin=50.0))
    return cells


def fake_cascode(folder, models, pairing, count, vbe, fingers):
    vcas = np.round(np.arange(0.80, 1.405, 0.01), 2)
    return np.column_stack([vcas, vcas - 0.65])


def fake_stage(folder, models, pairing, count, vbe, vcas, fingers, coil=0.0, cbe=0.0):
    # the kit's R_in read as 0.94 of gm Le/(Cin + Cbe), with gm = Ic/VT
    emitters = count * sizing.INSTANCE_EMITTERS
    thermal = PAIRING_DEVICES[pairing[0]][0]
    gm = fake_current(pairing[0], vbe) * emitters / thermal
    cin = FAKE_CIN_PER_EMITTER * emitters
    r_in = 0.94 * gm * (coil + 0.1e-9) / (cin + cbe) if coil > 0 else 2.0
    return dict(nfmin=0.7 + cbe * 1e12, zopt=(60 + 55j) * 48 / emitters, rn=8.0, cin=cin,
                cmu=2e-15 * emitters, gm_rf=gm, zin=complex(r_in, -20.0), total=0.003, vx=0.55)


def run_hb_report(monkeypatch, capsys, arguments, run_ngspice=None):
    monkeypatch.setattr(sizing, "hb_kit", lambda: ("/models", "/spiceinit"))
    monkeypatch.setattr(sizing, "copy_spiceinit", lambda folder, spiceinit: None)
    if run_ngspice is not None:
        monkeypatch.setattr(sizing, "run_ngspice", run_ngspice)
    else:
        monkeypatch.setattr(sizing, "emitter_transfer", fake_transfer)
        monkeypatch.setattr(sizing, "rppd_resistance",
                            lambda folder, models, pairing: PAIRING_RPPD[pairing[0]])
        monkeypatch.setattr(sizing, "noise_sweep", fake_noise_sweep)
        monkeypatch.setattr(sizing, "cascode_sweep_hb", fake_cascode)
        monkeypatch.setattr(sizing, "input_stage", fake_stage)
    code = sizing.main(["--band", "2"] + arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_hb_report_sizes(monkeypatch, capsys):
    code, out, err = run_hb_report(monkeypatch, capsys, ["--circuit-r-in-hb", "44.0"])
    assert code == 0, err
    # NFmin is lowest at 100 uA, and only 48 emitters have R_opt at 50 ohm
    assert "over the grid: 48 emitters at 100 uA (4.80 mA)" in out
    assert "Q1 16 x npn13G2 Nx=3 = 48 emitters" in out
    # Cin 48 x 10.7 fF = 513.6 fF, and 16/156 S * 0.3 nH / 50 ohm = 615.4 fF, so Cbe 102 fF;
    # at 35 ohm 879.1 - 513.6 = 366 fF
    assert "R_in 50 ohm: Le 0.300 nH (coil 0.200 nH), Cbe 102 fF" in out
    assert "R_in 35 ohm: Le 0.300 nH (coil 0.200 nH), Cbe 366 fF" in out
    assert "kit R_in at tt 47.0 ohm" in out
    assert "ss_hot   hbt_wcs    85 C" in out and "beta    300" in out
    assert "circuit's R_in at tt from bench rf_hb        44.0 ohm" in out
    assert "gm of 102.6 mS (16/R_delta_hb, R_delta_hb 156.0 ohm, two rppd" in out


def test_hb_report_takes_a_given_r_delta(monkeypatch, capsys):
    # 16 / 170.8 ohm = 93.7 mS, and the corners keep the rppd's ratios
    code, out, _ = run_hb_report(monkeypatch, capsys, ["--hb-r-delta", "170.8"])
    assert code == 0
    assert "gm of 93.7 mS (16/R_delta_hb, R_delta_hb 170.8 ohm, given)" in out
    assert "ff_cold   0.900  104.1" in out


def test_hb_report_without_circuit_figure(monkeypatch, capsys):
    code, out, _ = run_hb_report(monkeypatch, capsys, [])
    assert code == 0
    assert "rf_hb        not given" in out


@pytest.mark.parametrize("reply", ["", "DC vbe 0.6 ic junk ib 1e-9\n", "Error: no such model\n"])
def test_hb_report_garbled_ngspice_fails(monkeypatch, capsys, reply):
    code, out, err = run_hb_report(monkeypatch, capsys, [],
                                   run_ngspice=lambda deck, folder, name: reply)
    assert code == 1
    assert "sizing of band 2 failed" in err


# BAND 2 KIT

@pytest.fixture(scope="module")
def kit_folder(tmp_path_factory):
    models, spiceinit = sizing.hb_kit()
    folder = tmp_path_factory.mktemp("hb_kit")
    sizing.copy_spiceinit(str(folder), spiceinit)
    return models, str(folder)


def test_kit_transfer_beta_and_vbe(kit_folder):
    # about 800 at tt near 60 uA per emitter, and 300 to 320 at wcs and 85 C
    models, folder = kit_folder
    vbe, beta = sizing.bias_at_emitter_current(sizing.emitter_transfer(folder, models), 60e-6)
    assert beta == pytest.approx(797, rel=0.05)
    assert vbe == pytest.approx(0.776, abs=0.005)
    hot = sizing.emitter_transfer(folder, models, sizing.HB_PAIRINGS[1])
    vbe_hot, beta_hot = sizing.bias_at_emitter_current(hot, 60e-6)
    assert beta_hot == pytest.approx(318, rel=0.05)
    assert vbe_hot < vbe - 0.03


def test_kit_gm_target_current(kit_folder):
    # 102.6 mS over 48 emitters near Ic = gm VT, a little above it for re and rb
    models, folder = kit_folder
    _, current, _ = sizing.bias_at_gm(sizing.emitter_transfer(folder, models), 0.1026 / 48)
    assert 1.0 < current * 48 / (0.1026 * 0.02585) < 1.15


def test_kit_rppd_ratio(kit_folder):
    # res_bcs is 234 against 260 ohm/sq, and -20 C lowers it a little more
    models, folder = kit_folder
    tt = sizing.rppd_resistance(folder, models, sizing.HB_PAIRINGS[0])
    cold = sizing.rppd_resistance(folder, models, sizing.HB_PAIRINGS[3])
    assert cold / tt == pytest.approx(0.90, abs=0.02)


def test_kit_cmim_side(kit_folder, tmp_path):
    # a square cap_cmim of cmim_side(300 fF) reads 300 fF at 7 GHz
    models, _ = kit_folder
    side = sizing.cmim_side(300e-15)
    deck = (f"* cmim\n.lib {models}/cornerCAP.lib cap_typ\nV1 A 0 dc 0 ac 1\n"
            f"XC A 0 cap_cmim w={side:.4g} l={side:.4g}\n.control\nac lin 1 7e9 7e9\n"
            "let c = imag(-i(v1))/(2*pi*7e9)\necho \"CAP c $&c\"\n.endc\n.end\n")
    value = sizing.every_row(sizing.run_ngspice(deck, str(tmp_path), "cmim"), "CAP", ["c"], 1)
    assert value[0][0] == pytest.approx(300e-15, rel=0.01, abs=0)


def test_kit_cascode_doubles_the_input_capacitance(kit_folder):
    models, folder = kit_folder
    transfer = sizing.emitter_transfer(folder, models)
    point = sizing.hb_point(folder, models, sizing.HB_PAIRINGS[0], transfer, 16, 0.1026, 16)
    alone = sizing.noise_sweep(folder, models, 16, [point["vbe"]])[0]
    assert point["vcas"] == pytest.approx(1.195, abs=0.02)
    assert alone["cin"] == pytest.approx(252e-15, rel=0.1, abs=0)
    assert 1.7 < point["cin"] / alone["cin"] < 2.4
    assert alone["nfmin"] == pytest.approx(0.345, abs=0.03)
