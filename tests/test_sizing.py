import math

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
