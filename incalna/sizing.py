import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

EPSILON_OX = 3.9 * 8.8541878128e-12  # F/m

# DESIGN
SOURCE_RESISTANCE = 50.0
CHANNEL_LENGTH = 0.13e-6
BAND_LOW = 3e9
BAND_HIGH = 5e9
CENTRE = math.sqrt(BAND_LOW * BAND_HIGH)  # 3.87 GHz, where the input is resonated
BOUND_FREQUENCY = 3.9e9
GM_TARGET = 0.064  # 32 / R_delta, with R_delta = 2 x 250 ohm in gm_sensor
M1_WIDTH = 256e-6
M1_FINGERS = 64
M2_WIDTH = 224e-6
M2_FINGERS = 32
LS_TOTAL = 0.38e-9
RF_GROUND_INDUCTANCE = 0.1e-9  # VSS_RF downbonds, in series with the Ls coil
CDC = 5.4e-12
COIL_Q = 10.0
LOADED_Q_LIMIT = 0.95
SLOW_CGS_FACTOR = 0.96
SLOW_CDC_FACTOR = 1.10
LOW_FIELD_MOBILITY = 456e-4  # m2/Vs
VDD = 1.2
DRAIN_LOAD = 120.0  # magnitude of the drain load near 4 GHz in the S-parameter bench


# BOUNDS
# A Systematic Approach to CMOS Low Noise Amplifier Design for Ultrawideband Applications,
# section II.A (equations 3 to 5 and the simplified R_opt) and section II.B (equation 6)

def veff_max(rs, length, ls, mobility):
    """Largest overdrive for which gm*Ls/Cgs stays at or below Rs (long-channel)."""
    return 2.0 * rs * length ** 2 / (3.0 * ls * mobility)


def effective_mobility(omega_t, length, veff):
    """Mobility for which the long-channel omega_T = 3*mu*Veff/(2*L^2) equals the kit's."""
    return 2.0 * length ** 2 * omega_t / (3.0 * veff)


def width_min(omega, rs, length, cox):
    return 3.0 / (2.0 * math.sqrt(10.0) * omega * rs * length * cox)


def ls_min(bandwidth, omega_c, gm):
    return bandwidth / (math.sqrt(2.0) * omega_c ** 2 * gm)


def r_in_eq(gm, ls, cgs):
    return gm * ls / cgs


def r_opt_simplified(omega, cgs):
    return 1.0 / (math.sqrt(10.0) * omega * cgs)


def r_opt_from_sopt(sopt, z0=50.0):
    return (z0 * (1 + sopt) / (1 - sopt)).real


def series_capacitance(c1, c2):
    return c1 * c2 / (c1 + c2)


def miller_input_capacitance(cgs, cgd, gain_x):
    return cgs + cgd * (1.0 + gain_x)


def loaded_q(omega0, capacitance, loop_resistance):
    return 1.0 / (omega0 * capacitance * loop_resistance)


def resonant_inductance(omega0, capacitance):
    return 1.0 / (omega0 ** 2 * capacitance)


def coil_resistance(inductance, q=COIL_Q, frequency=4e9):
    return 2 * math.pi * frequency * inductance / q


# KIT OPERATING POINT

def kit_paths():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    osdi = os.path.join(kit, "libs.tech", "ngspice", "osdi")
    if not os.path.isfile(os.path.join(models, "cornerMOSlv.lib")):
        raise RuntimeError(f"no IHP SG13G2 models under {kit}")
    return models, osdi


def run_ngspice(deck, folder, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                            env=environment, cwd=folder, timeout=600)
    return result.stdout + result.stderr


def parse_values(text, key, names):
    """Values printed as 'key name1 v1 name2 v2 ...', one line each; fails if none."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 1 + 2 * len(names) or fields[0] != key:
            continue
        if fields[1::2] != list(names):
            continue
        try:
            rows.append([float(v) for v in fields[2::2]])
        except ValueError:
            continue
    if not rows:
        raise RuntimeError(f"ngspice printed no '{key}' results")
    return np.array(rows)


def header(models, corner="mos_tt", temperature=27):
    return (f"* incalna sizing\n.lib {models}/cornerMOSlv.lib {corner}\n"
            f".temp {temperature}\n")


def cascode_sweep(folder, models, vgs_values):
    lines = " ".join(f"{v:.4f}" for v in vgs_values)
    deck = header(models) + f"""VDD D 0 {VDD}
VCAS CAS 0 {VDD}
VG G 0 dc 0.5 ac 1
XM1 X G 0 0 sg13_lv_nmos w={M1_WIDTH} l={CHANNEL_LENGTH} ng={M1_FINGERS}
XM2 D CAS X 0 sg13_lv_nmos w={M2_WIDTH} l={CHANNEL_LENGTH} ng={M2_FINGERS}
.control
foreach v {lines}
alter vg dc = $v
op
let gm = @n.xm1.nsg13_lv_nmos[gm]
let id = @n.xm1.nsg13_lv_nmos[ids]
let vth = @n.xm1.nsg13_lv_nmos[vth]
let vx = v(x)
echo "OP vgs $v gm $&gm id $&id vth $&vth vx $&vx"
end
.endc
.end
"""
    return parse_values(run_ngspice(deck, folder, "sweep"), "OP",
                        ["vgs", "gm", "id", "vth", "vx"])


def small_signal(folder, models, vgs, vx, frequency):
    deck = header(models) + f"""VDD DF 0 {VDD}
LFEED DF D 1m
CLOAD D DL 1u
RLOAD DL 0 {DRAIN_LOAD}
VCAS CAS 0 {VDD}
VG G 0 dc {vgs} ac 1
XM1 X G 0 0 sg13_lv_nmos w={M1_WIDTH} l={CHANNEL_LENGTH} ng={M1_FINGERS}
XM2 D CAS X 0 sg13_lv_nmos w={M2_WIDTH} l={CHANNEL_LENGTH} ng={M2_FINGERS}
VG1 G1 0 dc {vgs} ac 1
VD1 D1 0 dc {vx} ac 0
XM3 D1 G1 0 0 sg13_lv_nmos w={M1_WIDTH} l={CHANNEL_LENGTH} ng={M1_FINGERS}
.control
ac lin 1 {frequency} {frequency}
let w = 2*pi*{frequency}
let cin = -imag(i(vg))/w
let gainx = abs(v(x))
let cgg = -imag(i(vg1))/w
alter vg1 acmag = 0
alter vd1 acmag = 1
ac lin 1 {frequency} {frequency}
let cgd = imag(i(vg1))/(2*pi*{frequency})
echo "AC cin $&ac1.cin gainx $&ac1.gainx cgg $&ac1.cgg cgd $&cgd"
showmod n.xm3.nsg13_lv_nmos : toxo
.endc
.end
"""
    text = run_ngspice(deck, folder, "small_signal")
    values = parse_values(text, "AC", ["cin", "gainx", "cgg", "cgd"])[0]
    match = re.search(r"^\s*toxo\s+(\S+)", text, re.M)
    if not match:
        raise RuntimeError("ngspice printed no toxo for the kit device")
    return dict(zip(["cin", "gainx", "cgg", "cgd"], values), toxo=float(match.group(1)))


def noise_optimum(folder, models, vgs, vds, frequency):
    deck = header(models) + f"""V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
VGB GB 0 {vgs}
LB1 GB G 1m
CB1 IN G 1u
VDB DB 0 {vds}
LB2 DB D 1m
CB2 D OUT 1u
XM1 D G 0 0 sg13_lv_nmos w={M1_WIDTH} l={CHANNEL_LENGTH} ng={M1_FINGERS}
.control
sp lin 1 {frequency} {frequency} 1
let sr = real(SOpt)
let si = imag(SOpt)
let nfmin = real(NFmin)
echo "SP sr $&sr si $&si nfmin $&nfmin"
.endc
.end
"""
    row = parse_values(run_ngspice(deck, folder, "noise"), "SP", ["sr", "si", "nfmin"])[0]
    return complex(row[0], row[1]), row[2]


def write_spiceinit(folder, osdi):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for name in ["psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi"]:
            handle.write(f"osdi {os.path.join(osdi, name)}\n")


def operating_point(gm_target=GM_TARGET):
    models, osdi = kit_paths()
    with tempfile.TemporaryDirectory(prefix="incalna_sizing_") as folder:
        write_spiceinit(folder, osdi)
        sweep = cascode_sweep(folder, models, np.arange(0.45, 0.80, 0.005))
        gm = sweep[:, 1]
        if not gm.min() < gm_target < gm.max():
            raise RuntimeError(f"gm target {gm_target} outside the swept range")
        vgs = float(np.interp(gm_target, gm, sweep[:, 0]))
        row = [float(np.interp(vgs, sweep[:, 0], sweep[:, k])) for k in range(5)]
        point = dict(zip(["vgs", "gm", "id", "vth", "vx"], row))
        point.update(small_signal(folder, models, vgs, point["vx"], BOUND_FREQUENCY))
        point["sopt"], point["nfmin"] = noise_optimum(folder, models, vgs, point["vx"],
                                                      BOUND_FREQUENCY)
    point["cox"] = EPSILON_OX / point["toxo"]
    return point


# REPORT

def bounds(point, ls_total=LS_TOTAL, cdc=CDC, width=M1_WIDTH):
    """Every bound as (name, value, limit, margin), a positive margin meeting it.

    Cgs of the technique is taken as M1's Cgg with the drain at AC ground, and Cin is
    the cascode's input capacitance with its Miller part at the drain load.
    """
    omega = 2 * math.pi * BOUND_FREQUENCY
    omega_c = 2 * math.pi * CENTRE
    bandwidth = 2 * math.pi * (BAND_HIGH - BAND_LOW)
    gm, cgs, cin = point["gm"], point["cgg"], point["cin"]
    veff = point["vgs"] - point["vth"]
    mobility = effective_mobility(gm / cgs, CHANNEL_LENGTH, veff)
    rows = []

    limit = veff_max(SOURCE_RESISTANCE, CHANNEL_LENGTH, ls_total, mobility)
    rows.append(("Veff <= 2RsL^2/(3Ls mu_n), V", veff, limit, limit - veff))
    low_field = veff_max(SOURCE_RESISTANCE, CHANNEL_LENGTH, ls_total, LOW_FIELD_MOBILITY)
    rows.append(("  same with low-field mu_n, V", veff, low_field, low_field - veff))

    limit = width_min(omega, SOURCE_RESISTANCE, CHANNEL_LENGTH, point["cox"])
    rows.append(("W >= 3/(2 sqrt10 w Rs L Cox), m", width, limit, width - limit))

    limit = ls_min(bandwidth, omega_c, gm)
    rows.append(("Ls >= BW/(sqrt2 wc^2 gm), H", ls_total, limit, ls_total - limit))

    r_in = r_in_eq(gm, ls_total, cgs)
    r_in_miller = r_in_eq(gm, ls_total, cin)
    r_opt = r_opt_simplified(omega, cgs)
    r_opt_kit = r_opt_from_sopt(point["sopt"])
    rows.append(("R_in_eq <= Rs (on Cgs), ohm", r_in, SOURCE_RESISTANCE, SOURCE_RESISTANCE - r_in))
    rows.append(("R_in_eq <= Rs (on Cin), ohm", r_in_miller, SOURCE_RESISTANCE,
                 SOURCE_RESISTANCE - r_in_miller))
    rows.append(("R_in_eq <= R_opt simplified, ohm", r_in, r_opt, r_opt - r_in))
    rows.append(("R_opt simplified <= Rs, ohm", r_opt, SOURCE_RESISTANCE, SOURCE_RESISTANCE - r_opt))
    rows.append(("R_in_eq <= R_opt kit, ohm", r_in_miller, r_opt_kit, r_opt_kit - r_in_miller))
    rows.append(("R_opt kit <= Rs, ohm", r_opt_kit, SOURCE_RESISTANCE, SOURCE_RESISTANCE - r_opt_kit))

    slow = series_capacitance(SLOW_CGS_FACTOR * cin, SLOW_CDC_FACTOR * cdc)
    q = loaded_q(2 * math.pi * CENTRE, slow, 2 * SOURCE_RESISTANCE)
    rows.append(("loaded Q (slow C) <= 0.95", q, LOADED_Q_LIMIT, LOADED_Q_LIMIT - q))
    return rows


def coils(point, ls_total=LS_TOTAL, cdc=CDC):
    typical = series_capacitance(point["cin"], cdc)
    lg = resonant_inductance(2 * math.pi * CENTRE, typical) - ls_total
    return dict(lg=lg, ls_coil=ls_total - RF_GROUND_INDUCTANCE, c_series=typical,
                r_lg=coil_resistance(lg))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Evaluate the sizing bounds at the kit's tt point")
    parser.add_argument("--gm", type=float, default=GM_TARGET, help="gm target of M1, S")
    arguments = parser.parse_args(argv)

    point = operating_point(arguments.gm)
    print(f"M1 {M1_WIDTH * 1e6:.0f} um / {CHANNEL_LENGTH * 1e6:.2f} um, {M1_FINGERS} fingers, "
          f"cascode {M2_WIDTH * 1e6:.0f} um, tt 27 C")
    print(f"VGS {point['vgs']:.4f} V  Vth {point['vth']:.4f} V  ID {point['id'] * 1e3:.3f} mA  "
          f"gm {point['gm'] * 1e3:.2f} mS  V(X) {point['vx']:.3f} V")
    print(f"Cox {point['cox'] * 1e3:.2f} fF/um2  Cgg {point['cgg'] * 1e15:.1f} fF  "
          f"Cgd {point['cgd'] * 1e15:.1f} fF  "
          f"gain at X {point['gainx']:.2f}  Cin {point['cin'] * 1e15:.1f} fF")
    print(f"SOpt {point['sopt']:.3f}  NFmin {point['nfmin']:.2f} dB  "
          f"R_delta = 32/gm {32 / point['gm']:.1f} ohm")
    print()
    print(f"{'bound':38s} {'value':>11s} {'limit':>11s} {'margin':>11s}")
    for name, value, limit, margin in bounds(point):
        print(f"{name:38s} {value:11.4g} {limit:11.4g} {margin:11.4g}")
    print()
    sizes = coils(point)
    print(f"Lg {sizes['lg'] * 1e9:.2f} nH (R {sizes['r_lg']:.1f} ohm)  "
          f"Ls coil {sizes['ls_coil'] * 1e9:.2f} nH  series C {sizes['c_series'] * 1e15:.0f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
