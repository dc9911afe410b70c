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
ARITHMETIC_CENTRE = (BAND_LOW + BAND_HIGH) / 2
WIDE_BAND_LOW = 2e9
WIDE_BAND_HIGH = 6e9
GM_TARGET = 0.064  # 32 / R_delta, with R_delta = 2 x 250 ohm in gm_sensor
FAST_GM_FACTOR = 500.0 / 446.0  # R_delta at bcs and -20 C
M1_CURRENT = 6.9e-3  # tt with the code held, 7.3 mA in all against the 9 mA row
FINGER_WIDTH = 4e-6
CASCODE_FINGER_WIDTH = 7e-6  # M2 at 7/8 of M1's width, half its finger count
MOST_FINGERS = 160
CIRCUIT_FINGERS = 64
CIRCUIT_LS_TOTAL = 0.26e-9  # 0.16 nH coil and the 0.1 nH VSS_RF downbonds
M1_WIDTH = CIRCUIT_FINGERS * FINGER_WIDTH
RF_GROUND_INDUCTANCE = 0.1e-9  # VSS_RF downbonds, in series with the Ls coil
COIL_STEP = 0.01e-9
VGS_SWEEP = np.arange(0.45, 0.80, 0.005)
CDC = 5.4e-12
COIL_Q = 10.0
LOADED_Q_LIMIT = 0.95
SLOW_CGS_FACTOR = 0.96
SLOW_CDC_FACTOR = 1.10
LOW_FIELD_MOBILITY = 456e-4  # m2/Vs
VDD = 1.2
DRAIN_LOAD = 120.0  # magnitude of the drain load near 4 GHz in the S-parameter bench

# BAND 2 DESIGN
HB_BAND_LOW = 6e9
HB_BAND_HIGH = 8e9
HB_CENTRE = math.sqrt(HB_BAND_LOW * HB_BAND_HIGH)  # 6.93 GHz
HB_FREQUENCY = 7e9
HB_REPLICA_RATIO = 16  # gm of Q1 is 16 / R_delta_hb
HB_VCE = 0.55  # under the sg13_lv_nmos cascode
HB_LOW_VCE = 0.50
INSTANCE_EMITTERS = 3  # Nx of every npn13G2 instance of Q1
INSTANCE_COUNTS = range(4, 33)
TABLE_COUNTS = (4, 8, 12, 16, 20, 24, 32)
EMITTER_CURRENTS = (10e-6, 15e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6, 80e-6, 100e-6, 130e-6,
                    160e-6, 200e-6, 300e-6, 500e-6)
VBE_SWEEP_HB = (0.600, 0.980, 0.001)  # start, stop, step in V
VCAS_SWEEP = (0.80, 1.40, 0.01)
R_OPT_TOLERANCE = 0.2
COIL_RATIO = 2.0  # the emitter coil at least twice the VSS_RF downbond
DOWNBOND_RESISTANCE = 0.05  # as the package model's VSS_RF wire
DOWNBOND_LOW = 0.08e-9
DOWNBOND_HIGH = 0.12e-9
R_IN_OPTIONS = (50.0, 42.0, 35.0)
R_IN_AIM_LOW = 40.0
RF_WIRE = 1e-9
S11_ROW_DB = -7.0
S11_AIM_DB = -10.0
CARD_CURRENT_PER_EMITTER = 3e-3
CARD_VBE_LOW = 0.65
CARD_VBE_HIGH = 0.96
CARD_VCE_LOW = 0.4
CMIM_AREA_CAPACITANCE = 1.5e-3  # F/m2, cap_typ
CMIM_EDGE_CAPACITANCE = 40e-12  # F/m
HB_PAIRINGS = (  # name, HBT, MOS, passives, temperature, VDD
    ("tt", "hbt_typ", "mos_tt", "typ", 27, 1.2),
    ("ss_hot", "hbt_wcs", "mos_ss", "wcs", 85, 1.14),
    ("ss_cold", "hbt_wcs", "mos_ss", "wcs", -20, 1.14),
    ("ff_cold", "hbt_bcs", "mos_ff", "bcs", -20, 1.26),
)
CASCODE_OPTIONS = (8, 16, 24, 32)
R_DELTA_HB_HALF = "w=16u l=4.66u"  # each half of band 2's R_delta string
CIRCUIT_HB_INSTANCES = 16
CIRCUIT_HB_CASCODE_FINGERS = 16
CIRCUIT_HB_COIL = 0.20e-9  # Le with the 0.1 nH VSS_RF downbonds is 0.30 nH
CIRCUIT_HB_CBE = 154.6e-15  # cap_cmim 10.1 x 10.1 um
CIRCUIT_HB_CDC = 488.9e-15  # cap_cmim 18 x 18 um
CIRCUIT_HB_LB = 1.53e-9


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


# DERIVATION

def even_fingers(width, finger_width=FINGER_WIDTH):
    """Fewest 4 um fingers, in an even count, that give at least the width."""
    count = math.ceil(width / finger_width * (1 - 1e-9))
    return count + count % 2


def pick_fingers(width_bound, current_limit, current_at, most=MOST_FINGERS):
    """Narrowest even finger count at or above the width bound whose current fits.

    current_at(fingers) is M1's drain current at the gm target. It falls as the device
    widens, so the first count that fits is the narrowest.
    """
    tried = []
    for fingers in range(even_fingers(width_bound), most + 1, 2):
        current = current_at(fingers)
        tried.append((fingers, current))
        if current <= current_limit:
            return fingers, tried
    raise RuntimeError(f"no even count of {FINGER_WIDTH * 1e6:.0f} um fingers up to {most} "
                       f"reaches the gm target within {current_limit * 1e3:.2f} mA")


def source_inductance(gm, cin, omega_c, bandwidth, rs=SOURCE_RESISTANCE,
                      gm_factor=FAST_GM_FACTOR):
    """Ls (total) between the bandwidth bound at gm and R_in_eq <= Rs at gm_factor * gm.

    The largest coil in 10 pH steps that holds R_in_eq <= Rs is taken, because more Ls only
    widens the match. When the two limits cross, Ls is left at the R_in_eq limit and
    conflict says so.
    """
    lowest = ls_min(bandwidth, omega_c, gm)
    highest = rs * cin / (gm_factor * gm)
    coil = math.floor((highest - RF_GROUND_INDUCTANCE) / COIL_STEP * (1 + 1e-9)) * COIL_STEP
    total = coil + RF_GROUND_INDUCTANCE
    conflict = None
    if lowest > highest:
        conflict = (f"the bandwidth bound {lowest * 1e9:.3f} nH is above the R_in_eq <= Rs "
                    f"limit {highest * 1e9:.3f} nH, so no Ls meets both")
    elif total < lowest:
        total = highest
        coil = highest - RF_GROUND_INDUCTANCE
    if coil <= 0:
        conflict = (f"the R_in_eq <= Rs limit {highest * 1e9:.3f} nH leaves no coil beside "
                    f"the {RF_GROUND_INDUCTANCE * 1e9:.2f} nH downbond")
    return dict(ls_min=lowest, ls_max=highest, ls_total=total, ls_coil=coil,
                conflict=conflict)


def gate_inductance(omega0, cin, cdc, ls_total):
    lg = resonant_inductance(omega0, series_capacitance(cin, cdc)) - ls_total
    if lg <= 0:
        raise RuntimeError(f"Ls {ls_total * 1e9:.3f} nH alone resonates the input below "
                           f"{omega0 / (2 * math.pi) / 1e9:.2f} GHz, so Lg would be negative")
    return lg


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
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, PDK="ihp-sg13g2",
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                                env=environment, cwd=folder, timeout=600)
    except FileNotFoundError as error:
        raise RuntimeError(f"ngspice could not be started: {error}") from error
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


def input_device(fingers):
    return f"w={fingers * FINGER_WIDTH:.4g} l={CHANNEL_LENGTH} ng={fingers}"


def cascode_fingers(fingers):
    return max(1, fingers // 2)


def cascode_device(fingers):
    count = cascode_fingers(fingers)
    return f"w={count * CASCODE_FINGER_WIDTH:.4g} l={CHANNEL_LENGTH} ng={count}"


def cascode_sweep(folder, models, vgs_values, fingers=CIRCUIT_FINGERS):
    lines = " ".join(f"{v:.4f}" for v in vgs_values)
    deck = header(models) + f"""VDD D 0 {VDD}
VCAS CAS 0 {VDD}
VG G 0 dc 0.5 ac 1
XM1 X G 0 0 sg13_lv_nmos {input_device(fingers)}
XM2 D CAS X 0 sg13_lv_nmos {cascode_device(fingers)}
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


def small_signal(folder, models, vgs, vx, frequency, fingers=CIRCUIT_FINGERS):
    deck = header(models) + f"""VDD DF 0 {VDD}
LFEED DF D 1m
CLOAD D DL 1u
RLOAD DL 0 {DRAIN_LOAD}
VCAS CAS 0 {VDD}
VG G 0 dc {vgs} ac 1
XM1 X G 0 0 sg13_lv_nmos {input_device(fingers)}
XM2 D CAS X 0 sg13_lv_nmos {cascode_device(fingers)}
VG1 G1 0 dc {vgs} ac 1
VD1 D1 0 dc {vx} ac 0
XM3 D1 G1 0 0 sg13_lv_nmos {input_device(fingers)}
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


def noise_optimum(folder, models, vgs, vds, frequency, fingers=CIRCUIT_FINGERS):
    deck = header(models) + f"""V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
VGB GB 0 {vgs}
LB1 GB G 1m
CB1 IN G 1u
VDB DB 0 {vds}
LB2 DB D 1m
CB2 D OUT 1u
XM1 D G 0 0 sg13_lv_nmos {input_device(fingers)}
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


def bias_at_target(sweep, gm_target):
    """Interpolate the sweep rows (vgs, gm, id, vth, vx) to gm_target below gm's peak."""
    rising = sweep[:int(np.argmax(sweep[:, 1])) + 1]
    gm = rising[:, 1]
    if len(rising) < 2 or not gm.min() < gm_target < gm.max():
        raise RuntimeError(f"gm target {gm_target} outside the swept range")
    vgs = float(np.interp(gm_target, gm, rising[:, 0]))
    row = [float(np.interp(vgs, rising[:, 0], rising[:, k])) for k in range(5)]
    return dict(zip(["vgs", "gm", "id", "vth", "vx"], row))


def kit_current(fingers, gm_target=GM_TARGET):
    models, osdi = kit_paths()
    with tempfile.TemporaryDirectory(prefix="incalna_sizing_") as folder:
        write_spiceinit(folder, osdi)
        sweep = cascode_sweep(folder, models, VGS_SWEEP, fingers)
    return bias_at_target(sweep, gm_target)["id"]


def operating_point(gm_target=GM_TARGET, fingers=CIRCUIT_FINGERS):
    models, osdi = kit_paths()
    with tempfile.TemporaryDirectory(prefix="incalna_sizing_") as folder:
        write_spiceinit(folder, osdi)
        sweep = cascode_sweep(folder, models, VGS_SWEEP, fingers)
        point = bias_at_target(sweep, gm_target)
        vgs = point["vgs"]
        point.update(small_signal(folder, models, vgs, point["vx"], BOUND_FREQUENCY, fingers))
        point["sopt"], point["nfmin"] = noise_optimum(folder, models, vgs, point["vx"],
                                                      BOUND_FREQUENCY, fingers)
    point["cox"] = EPSILON_OX / point["toxo"]
    point["fingers"] = fingers
    return point


# REPORT

def bounds(point, ls_total=CIRCUIT_LS_TOTAL, cdc=CDC, width=M1_WIDTH):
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


def coils(point, ls_total=CIRCUIT_LS_TOTAL, cdc=CDC):
    typical = series_capacitance(point["cin"], cdc)
    lg = gate_inductance(2 * math.pi * CENTRE, point["cin"], cdc, ls_total)
    return dict(lg=lg, ls_coil=ls_total - RF_GROUND_INDUCTANCE, c_series=typical,
                r_lg=coil_resistance(lg))


def describe_point(point):
    fingers = point["fingers"]
    print(f"M1 {fingers} x {FINGER_WIDTH * 1e6:.0f} um / {CHANNEL_LENGTH * 1e6:.2f} um, "
          f"cascode {cascode_fingers(fingers)} x {CASCODE_FINGER_WIDTH * 1e6:.0f} um, tt 27 C")
    print(f"  VGS {point['vgs']:.4f} V  Vth {point['vth']:.4f} V  ID {point['id'] * 1e3:.3f} mA  "
          f"gm {point['gm'] * 1e3:.2f} mS  V(X) {point['vx']:.3f} V")
    print(f"  Cgg {point['cgg'] * 1e15:.1f} fF  Cgd {point['cgd'] * 1e15:.1f} fF  "
          f"gain at X {point['gainx']:.2f}  Cin {point['cin'] * 1e15:.1f} fF  "
          f"SOpt {point['sopt']:.3f}  NFmin {point['nfmin']:.2f} dB")


def report(arguments):
    gm_target, current_limit = arguments.gm, arguments.current
    circuit_ls = arguments.circuit_ls * 1e-9
    omega = 2 * math.pi * BOUND_FREQUENCY
    omega_c = 2 * math.pi * CENTRE
    band = 2 * math.pi * (BAND_HIGH - BAND_LOW)
    conflicts = []

    # WIDTH
    circuit = operating_point(gm_target, CIRCUIT_FINGERS)
    width_bound = width_min(omega, SOURCE_RESISTANCE, CHANNEL_LENGTH, circuit["cox"])
    known = {CIRCUIT_FINGERS: circuit["id"]}
    fingers, tried = pick_fingers(
        width_bound, current_limit,
        lambda count: known[count] if count in known else kit_current(count, gm_target))
    width = fingers * FINGER_WIDTH
    point = circuit if fingers == CIRCUIT_FINGERS else operating_point(gm_target, fingers)

    print(f"WIDTH at gm {gm_target * 1e3:.1f} mS (32/R_delta, R_delta {32 / gm_target:.0f} ohm) "
          f"and {current_limit * 1e3:.2f} mA, Cox {circuit['cox'] * 1e3:.2f} fF/um2")
    print(f"  W >= 3/(2 sqrt10 w Rs L Cox) at {BOUND_FREQUENCY / 1e9:.1f} GHz: "
          f"{width_bound * 1e6:.1f} um, {even_fingers(width_bound)} fingers in an even count")
    for count, current in tried:
        print(f"  {count:3d} fingers  {count * FINGER_WIDTH * 1e6:5.0f} um  "
              f"ID {current * 1e3:.2f} mA at the gm target")
    print(f"  M1 {fingers} x {FINGER_WIDTH * 1e6:.0f} um = {width * 1e6:.0f} um is the narrowest "
          f"even count that meets the width bound and reaches the gm target within "
          f"{current_limit * 1e3:.2f} mA.")
    print("  A narrower device needs more current for the same gm, and a wider one adds Cgd's "
          "Miller part to the input and loses S21 at 5 GHz.")
    circuit_width = CIRCUIT_FINGERS * FINGER_WIDTH
    difference = circuit_width - width
    print(f"  circuit {CIRCUIT_FINGERS} x {FINGER_WIDTH * 1e6:.0f} um = "
          f"{circuit_width * 1e6:.0f} um, "
          + ("the same" if difference == 0 else
             f"{abs(difference) * 1e6:.0f} um ({abs(difference) / width * 100:.1f} %) "
             f"{'wider' if difference > 0 else 'narrower'}"))
    print()
    describe_point(point)
    print()

    # SOURCE COIL
    gm, cgs, cin = point["gm"], point["cgg"], point["cin"]
    fast_gm = FAST_GM_FACTOR * gm
    sized = source_inductance(gm, cin, omega_c, band)
    print(f"SOURCE COIL, Ls >= BW/(sqrt2 wc^2 gm) at {gm * 1e3:.1f} mS and "
          f"R_in_eq = gm Ls/Cin <= Rs at the fast corner's {fast_gm * 1e3:.1f} mS")
    choices = [
        (CENTRE, "geometric", BAND_HIGH - BAND_LOW, "3 to 5 GHz"),
        (ARITHMETIC_CENTRE, "arithmetic", BAND_HIGH - BAND_LOW, "3 to 5 GHz"),
        (CENTRE, "geometric", WIDE_BAND_HIGH - WIDE_BAND_LOW, "2 to 6 GHz"),
        (ARITHMETIC_CENTRE, "arithmetic", WIDE_BAND_HIGH - WIDE_BAND_LOW, "2 to 6 GHz"),
    ]
    for number, (centre, centre_name, bandwidth, span) in enumerate(choices):
        bound = ls_min(2 * math.pi * bandwidth, 2 * math.pi * centre, gm)
        note = "used" if number == 0 else ("section II.B" if number == 3 else "")
        state = "meets" if bound <= sized["ls_max"] else "exceeds"
        print(f"  wc {centre / 1e9:.2f} GHz {centre_name:10s}  BW {span}  "
              f"Ls >= {bound * 1e9:.3f} nH  {state} the limit  {note}".rstrip())
    print(f"  R_in_eq <= Rs on Cin {cin * 1e15:.0f} fF at {fast_gm * 1e3:.1f} mS: "
          f"Ls <= {sized['ls_max'] * 1e9:.3f} nH")
    on_cgs = SOURCE_RESISTANCE * cgs / fast_gm
    print(f"  Cin holds Cgd's Miller part, which the gate sees as well. On Cgs {cgs * 1e15:.0f} fF "
          f"alone the limit would be {on_cgs * 1e9:.3f} nH, "
          + ("under the bound." if on_cgs < sized["ls_min"] else "still above the bound."))
    wide = ls_min(2 * math.pi * (WIDE_BAND_HIGH - WIDE_BAND_LOW),
                  2 * math.pi * ARITHMETIC_CENTRE, gm)
    print("  wc is the geometric centre, where the input is resonated, because a series RLC meets "
          "S11 at both band edges only when centred there.")
    print(f"  The arithmetic centre of section II.B would lower the bound by "
          f"{(1 - (CENTRE / ARITHMETIC_CENTRE) ** 2) * 100:.0f} %.")
    print(f"  BW is the band itself. The 2 to 6 GHz of section II.B, its excess bandwidth for "
          f"S11 of -10 dB, raises the bound to {wide * 1e9:.3f} nH, which "
          + ("no Ls meets together with R_in_eq <= Rs" if wide > sized["ls_max"]
             else "still lies under the R_in_eq <= Rs limit")
          + ", so the band edges are left to the loaded-Q check.")
    if sized["conflict"]:
        conflicts.append(sized["conflict"])
        print(f"  CONFLICT: {sized['conflict']}. Ls is left at the R_in_eq limit.")
    ls_total = sized["ls_total"]
    print(f"  Ls {ls_total * 1e9:.3f} nH total: coil {sized['ls_coil'] * 1e9:.3f} nH and "
          f"{RF_GROUND_INDUCTANCE * 1e9:.2f} nH of VSS_RF downbond")
    print()

    # GATE COIL
    lg = gate_inductance(omega_c, cin, CDC, ls_total)
    print(f"GATE COIL, resonance at {CENTRE / 1e9:.2f} GHz with Cdc {CDC * 1e12:.1f} pF "
          f"in series with Cin {cin * 1e15:.0f} fF ({series_capacitance(cin, CDC) * 1e15:.0f} fF)")
    print(f"  Lg {lg * 1e9:.2f} nH (R {coil_resistance(lg):.1f} ohm at Q {COIL_Q:.0f})")
    print()

    # INPUT RESISTANCE
    print(f"R_in_eq = gm Ls/C, C at {BOUND_FREQUENCY / 1e9:.1f} GHz     "
          f"{'tt':>9s} {'fast':>9s}")
    cases = [(f"sized, {width * 1e6:.0f} um, {ls_total * 1e9:.3f} nH", point, ls_total),
             (f"circuit, {circuit_width * 1e6:.0f} um, {circuit_ls * 1e9:.3f} nH", circuit,
              circuit_ls)]
    for name, case, inductance in cases:
        for label, key in [("Cgs", "cgg"), ("Cin", "cin")]:
            tt = r_in_eq(case["gm"], inductance, case[key])
            print(f"  {name + ' on ' + label:34s} {tt:7.1f} {FAST_GM_FACTOR * tt:9.1f} ohm")
    given = (f"{arguments.circuit_r_in:.1f} ohm" if arguments.circuit_r_in is not None
             else "not given")
    print(f"  circuit's r_in_eq_ohm at tt            {given}")
    print()

    # BOUNDS AT THE SIZED POINT
    print(f"{'bound':38s} {'value':>11s} {'limit':>11s} {'margin':>11s}")
    for name, value, limit, margin in bounds(point, ls_total=ls_total, width=width):
        print(f"{name:38s} {value:11.4g} {limit:11.4g} {margin:11.4g}")

    for conflict in conflicts:
        print(f"sizing has no solution: {conflict}", file=sys.stderr)
    return 1 if conflicts else 0


# BAND 2 BOUNDS

def impedance_from_reflection(reflection, z0=50.0):
    return z0 * (1 + reflection) / (1 - reflection)


def reflection_from_impedance(impedance, z0=50.0):
    return (impedance - z0) / (impedance + z0)


def tuned_noise_figure(nfmin_db, zopt, rn, rs=SOURCE_RESISTANCE):
    """NF in dB from a source of real part rs whose reactance is Zopt's, as Lb tunes it."""
    source = 1 / complex(rs, zopt.imag)
    factor = 10 ** (nfmin_db / 10) + rn / source.real * abs(source - 1 / zopt) ** 2
    return 10 * math.log10(factor)


def loaded_q_limit(s11_db, low, high):
    """Largest loaded Q of the series input loop that keeps S11 at both band edges."""
    reflection = 10 ** (s11_db / 20)
    centre = math.sqrt(low * high)
    detuning = high / centre - centre / high
    return reflection / math.sqrt(1 - reflection ** 2) / detuning


def cmim_side(capacitance, area=CMIM_AREA_CAPACITANCE, edge=CMIM_EDGE_CAPACITANCE):
    """Side of a square cap_cmim, its area and edge terms both counted."""
    return (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * capacitance)) / (2 * area)


def emitter_network(gm, cin, r_in, downbond=RF_GROUND_INDUCTANCE, ratio=COIL_RATIO):
    """Le (coil and downbond) and Cbe for R_in = gm*Le/(Cin + Cbe) at r_in.

    The coil is the largest in 10 pH steps that stays at or under r_in. Where that coil would
    be shorter than ratio times the downbond, the coil is held there and Cbe makes up the rest.
    """
    wanted = r_in * cin / gm
    if wanted >= (1 + ratio) * downbond:
        coil = math.floor((wanted - downbond) / COIL_STEP * (1 + 1e-9)) * COIL_STEP
        cbe = 0.0
    else:
        coil = ratio * downbond
        cbe = gm * (coil + downbond) / r_in - cin
    total = coil + downbond
    return dict(le_total=total, coil=coil, cbe=cbe, r_in=r_in_eq(gm, total, cin + cbe))


def base_inductance(omega0, c_input, cdc, le_total):
    lb = resonant_inductance(omega0, series_capacitance(c_input, cdc)) - le_total
    if lb <= 0:
        raise RuntimeError(f"Le {le_total * 1e9:.3f} nH alone resonates the input below "
                           f"{omega0 / (2 * math.pi) / 1e9:.2f} GHz, so Lb would be negative")
    return lb


def dc_block_for_inductance(omega0, c_input, inductance):
    """DC block that resonates c_input with inductance in series, None if none can."""
    series = 1 / (omega0 ** 2 * inductance)
    if series >= c_input:
        return None
    return 1 / (1 / series - 1 / c_input)


# BAND 2 DERIVATION

def bias_at_emitter_current(transfer, current):
    """VBE and beta where one emitter carries current, read in log(Ic) from rows (vbe, ic, ib)."""
    vbe, ic, ib = transfer[:, 0], transfer[:, 1], transfer[:, 2]
    if np.any(ic <= 0) or np.any(ib <= 0) or np.any(np.diff(ic) <= 0):
        raise RuntimeError("the collector current does not rise through the VBE sweep")
    if not ic[0] <= current <= ic[-1]:
        raise RuntimeError(f"{current * 1e6:.1f} uA per emitter is outside the VBE sweep")
    logarithm = math.log(current)
    point = float(np.interp(logarithm, np.log(ic), vbe))
    base = math.exp(float(np.interp(logarithm, np.log(ic), np.log(ib))))
    return point, current / base


def terminal_gm(transfer):
    return np.gradient(transfer[:, 1], transfer[:, 0])


def bias_at_gm(transfer, gm):
    """VBE, collector current and beta of one emitter whose terminal gm dIc/dVBE is gm.

    The gm is read from the DC sweep, with self-heating and the emitter and base resistances,
    because that is what the loop holds. Only the part below gm's peak is used.
    """
    vbe, ic = transfer[:, 0], transfer[:, 1]
    slope = terminal_gm(transfer)
    rising = slice(0, int(np.argmax(slope)) + 1)
    if np.any(np.diff(slope[rising]) <= 0):
        raise RuntimeError("gm does not rise steadily through the VBE sweep")
    if not slope[rising][0] < gm < slope[rising][-1]:
        raise RuntimeError(f"gm {gm * 1e3:.3f} mS per emitter is outside the VBE sweep")
    point = float(np.interp(gm, slope[rising], vbe[rising]))
    current = float(np.interp(point, vbe, ic))
    _, beta = bias_at_emitter_current(transfer, current)
    return point, current, beta


def gm_at_current(transfer, current):
    ic = transfer[:, 1]
    if not ic[0] <= current <= ic[-1]:
        raise RuntimeError(f"{current * 1e6:.1f} uA per emitter is outside the VBE sweep")
    return float(np.interp(current, ic, terminal_gm(transfer)))


def lowest_noise(cells, rs=SOURCE_RESISTANCE):
    """The cell of lowest NF from a source of real part rs, its reactance at X_opt."""
    if not cells:
        raise RuntimeError("no cell to choose from")
    return min(cells, key=lambda cell: tuned_noise_figure(cell["nfmin"], cell["zopt"],
                                                          cell["rn"], rs))


def extremes(rows, key):
    """The rows of lowest and highest key."""
    if not rows:
        raise RuntimeError("no rows to compare")
    return min(rows, key=lambda row: row[key]), max(rows, key=lambda row: row[key])


def gate_for_level(sweep, level):
    """Cascode gate voltage that puts Q1's collector at level, from rows (vcas, vx)."""
    vcas, vx = sweep[:, 0], sweep[:, 1]
    if np.any(np.diff(vx) <= 0) or not vx[0] <= level <= vx[-1]:
        raise RuntimeError(f"the cascode sweep does not reach {level:.3f} V at Q1's collector "
                           f"steadily")
    return float(np.interp(level, vx, vcas))


def hb_bounds(design):
    """Every band-2 bound as (name, value, limit, margin), a positive margin meeting it."""
    gm, c_input, coil = design["gm"], design["cin"] + design["cbe"], design["coil"]
    le_total = coil + RF_GROUND_INDUCTANCE
    rows = []

    deviation = abs(design["zopt_alone"].real - SOURCE_RESISTANCE)
    limit = R_OPT_TOLERANCE * SOURCE_RESISTANCE
    rows.append(("|R_opt - Rs| <= 0.2 Rs, Q1 alone, ohm", deviation, limit, limit - deviation))

    shortest = COIL_RATIO * RF_GROUND_INDUCTANCE
    rows.append(("Le coil >= 2 x downbond, H", coil, shortest, coil - shortest))

    r_in = r_in_eq(gm, le_total, c_input)
    rows.append(("R_in_eq <= Rs, tt, ohm", r_in, SOURCE_RESISTANCE, SOURCE_RESISTANCE - r_in))
    high = r_in_eq(design["fast_factor"] * gm, coil + DOWNBOND_HIGH, c_input)
    rows.append(("R_in_eq <= Rs, fast gm, 0.12 nH, ohm", high, SOURCE_RESISTANCE,
                 SOURCE_RESISTANCE - high))
    low = r_in_eq(gm, coil + DOWNBOND_LOW, c_input)
    rows.append(("R_in_eq >= 40 ohm, tt, 0.08 nH (aim)", low, R_IN_AIM_LOW, low - R_IN_AIM_LOW))
    worst = design["r_in_worst"]
    rows.append(("R_in kit <= Rs, worst pairing, ohm", worst, SOURCE_RESISTANCE,
                 SOURCE_RESISTANCE - worst))

    r_opt = design["zopt_stage"].real
    rows.append(("R_opt of the stage - R_in_eq >= 0, ohm", r_opt - r_in, 0.0, r_opt - r_in))
    rows.append(("R_opt of the stage <= Rs, ohm", r_opt, SOURCE_RESISTANCE,
                 SOURCE_RESISTANCE - r_opt))

    q = loaded_q(2 * math.pi * HB_CENTRE, series_capacitance(c_input, design["cdc"]),
                 2 * SOURCE_RESISTANCE)
    for s11, label in [(S11_ROW_DB, "S11 -7 dB"), (S11_AIM_DB, "S11 -10 dB (aim)")]:
        limit = loaded_q_limit(s11, HB_BAND_LOW, HB_BAND_HIGH)
        rows.append((f"loaded Q, {label}", q, limit, limit - q))
    rows.append(("Lb > 0, H", design["lb"], 0.0, design["lb"]))

    current = design["current"]
    rows.append(("Ic per emitter <= 3 mA, A", current, CARD_CURRENT_PER_EMITTER,
                 CARD_CURRENT_PER_EMITTER - current))
    rows.append(("VCE >= 0.4 V, V", HB_VCE, CARD_VCE_LOW, HB_VCE - CARD_VCE_LOW))
    rows.append(("VBE >= 0.65 V, every pairing, V", design["vbe_low"], CARD_VBE_LOW,
                 design["vbe_low"] - CARD_VBE_LOW))
    rows.append(("VBE <= 0.96 V, every pairing, V", design["vbe_high"], CARD_VBE_HIGH,
                 CARD_VBE_HIGH - design["vbe_high"]))
    return rows


# BAND 2 KIT OPERATING POINTS

COIL_NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "netlist",
                            "coil.spice")
SP_NAMES = ["nfmin", "sr", "si", "rn", "y11i", "y12i", "y21r", "s11r", "s11i"]


def hb_kit():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    folder = os.path.join(kit, "libs.tech", "ngspice")
    models = os.path.join(folder, "models")
    spiceinit = os.path.join(folder, ".spiceinit")
    libraries = ["cornerHBT.lib", "cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib"]
    for path in [os.path.join(models, name) for name in libraries] + [spiceinit]:
        if not os.path.isfile(path):
            raise RuntimeError(f"no {os.path.basename(path)} of IHP SG13G2 under {kit}")
    return models, spiceinit


def copy_spiceinit(folder, spiceinit):
    with open(spiceinit) as handle:
        text = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(text.rstrip("\n") + "\nset num_threads=1\n")


def hb_header(models, pairing=HB_PAIRINGS[0]):
    _, hbt, mos, passive, temperature, _ = pairing
    return (f"* incalna band 2 sizing\n.lib {models}/cornerHBT.lib {hbt}\n"
            f".lib {models}/cornerMOSlv.lib {mos}\n.lib {models}/cornerCAP.lib cap_{passive}\n"
            f".lib {models}/cornerRES.lib res_{passive}\n.temp {temperature}\n")


def hbt_instances(count, collector, base, emitter):
    return "\n".join(f"XQ{index} {collector} {base} {emitter} 0 npn13G2 Nx={INSTANCE_EMITTERS}"
                     for index in range(1, count + 1))


def every_row(text, key, names, expected):
    """parse_values for a sweep of expected points, each printed once with finite values."""
    rows = parse_values(text, key, names)
    if len(rows) != expected:
        raise RuntimeError(f"ngspice printed {len(rows)} '{key}' rows of {expected}")
    if not np.all(np.isfinite(rows)):
        raise RuntimeError(f"ngspice printed a value that is not a number in '{key}'")
    return rows


def sp_lines(frequency=HB_FREQUENCY):
    return f"""sp lin 1 {frequency} {frequency} 1
let nfmin = real(NFmin)
let sr = real(SOpt)
let si = imag(SOpt)
let rn = real(Rn)
let y11i = imag(Y_1_1)
let y12i = imag(Y_1_2)
let y21r = real(Y_2_1)
let s11r = real(S_1_1)
let s11i = imag(S_1_1)
echo "SP {' '.join(f'{name} $&{name}' for name in SP_NAMES)}"
"""


def sp_values(row, frequency=HB_FREQUENCY):
    values = dict(zip(SP_NAMES, row))
    omega = 2 * math.pi * frequency
    optimum = impedance_from_reflection(complex(values["sr"], values["si"]))
    return dict(nfmin=values["nfmin"], zopt=optimum, rn=values["rn"],
                cin=values["y11i"] / omega, cmu=-values["y12i"] / omega, gm_rf=values["y21r"],
                zin=impedance_from_reflection(complex(values["s11r"], values["s11i"])))


def noise_cells(text, count, expected):
    """The rows of a noise sweep on count instances, with currents per emitter."""
    bias = every_row(text, "DC", ["vbe", "ic"], expected)
    noise = every_row(text, "SP", SP_NAMES, expected)
    emitters = count * INSTANCE_EMITTERS
    cells = []
    for (vbe, ic), row in zip(bias, noise):
        cell = sp_values(row)
        cell.update(count=count, emitters=emitters, vbe=vbe, current=ic / emitters, total=ic)
        cells.append(cell)
    return cells


def sweep_lines(source, start, stop, step, key, vectors):
    """A DC sweep of source, echoed one point a line as 'key name value ...'."""
    lines = [f"dc {source} {start} {stop} {step}"]
    lines += [f"let {name} = {expression}" for name, expression in vectors]
    lines += ["let k = 0", f"while k < length({vectors[0][0]})"]
    lines += [f"let {name}_k = {name}[k]" for name, _ in vectors]
    lines += ["echo \"" + key + " " + " ".join(f"{name} $&{name}_k" for name, _ in vectors)
              + "\"", "let k = k + 1", "end"]
    return "\n".join(lines) + "\n"


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def emitter_transfer(folder, models, pairing=HB_PAIRINGS[0], vce=HB_VCE):
    """Collector and base current per emitter over VBE, one instance at VCE.

    A DC sweep is used rather than one op a point, because each op from scratch failed to
    converge at some points at 85 C with tight tolerances, and the gm read from these rows
    needs them.
    """
    start, stop, step = VBE_SWEEP_HB
    deck = hb_header(models, pairing) + f"""VBB B 0 {start}
VCC C 0 {vce}
{hbt_instances(1, "C", "B", "0")}
.options reltol=1e-6 abstol=1e-15
.control
""" + sweep_lines("vbb", start, stop, step, "DC", [("vbe", "v(b)"), ("ic", "-i(vcc)"),
                                                    ("ib", "-i(vbb)")]) + """.endc
.end
"""
    text = run_ngspice(deck, folder, f"transfer_{pairing[0]}")
    rows = every_row(text, "DC", ["vbe", "ic", "ib"], sweep_points(start, stop, step))
    rows[:, 1:] /= INSTANCE_EMITTERS
    return rows


def rppd_resistance(folder, models, pairing):
    deck = hb_header(models, pairing) + f"""VR A 0 0.1
XR A 0 0 rppd {R_DELTA_HB_HALF} b=0
.control
op
let r = -0.1/i(vr)
echo "RPPD r $&r"
.endc
.end
"""
    text = run_ngspice(deck, folder, f"rppd_{pairing[0]}")
    return float(every_row(text, "RPPD", ["r"], 1)[0][0])


def noise_sweep(folder, models, count, vbe_values, vce=HB_VCE):
    values = " ".join(f"{v:.5f}" for v in vbe_values)
    deck = hb_header(models) + f"""V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
VBB BB 0 {vbe_values[0]:.5f}
LB1 BB B 1m
CB1 IN B 1u
VCC CC 0 {vce}
LB2 CC C 1m
CB2 C OUT 1u
{hbt_instances(count, "C", "B", "0")}
.control
foreach v {values}
alter vbb dc = $v
op
let ic = -i(vcc)
echo "DC vbe $v ic $&ic"
{sp_lines()}destroy all
end
.endc
.end
"""
    text = run_ngspice(deck, folder, f"noise_{count}")
    return noise_cells(text, count, len(vbe_values))


def cascode_stage(pairing, count, vbe, vcas, fingers):
    return f"""VDD DF 0 {pairing[5]}
LFEED DF D 1m
VCAS CAS 0 {vcas:.4f}
XM2 D CAS X 0 sg13_lv_nmos w={fingers * CASCODE_FINGER_WIDTH:.4g} l={CHANNEL_LENGTH} ng={fingers}
VBB BB 0 {vbe:.5f}
LB1 BB B 1m
{hbt_instances(count, "X", "B", "E")}
"""


def cascode_sweep_hb(folder, models, pairing, count, vbe, fingers):
    start, stop, step = VCAS_SWEEP
    deck = hb_header(models, pairing) + cascode_stage(pairing, count, vbe, start,
                                                      fingers) + """VE E 0 0
.control
""" + sweep_lines("vcas", start, stop, step, "CAS", [("vcas", "v(cas)"), ("vx", "v(x)")]) + """.endc
.end
"""
    text = run_ngspice(deck, folder, f"cascode_{pairing[0]}")
    return every_row(text, "CAS", ["vcas", "vx"], sweep_points(start, stop, step))


def input_stage(folder, models, pairing, count, vbe, vcas, fingers, coil=0.0, cbe=0.0):
    """Noise parameters and input of Q1 under its cascode, with Le and Cbe when given."""
    if coil > 0:
        emitter = (f".include {COIL_NETLIST}\nXLE E W coil l={coil:.4g}\n"
                   f"LW W WR {RF_GROUND_INDUCTANCE}\nRW WR 0 {DOWNBOND_RESISTANCE}\n")
    else:
        emitter = "VE E 0 0\n"
    if cbe > 0:
        side = cmim_side(cbe)
        emitter += f"XCBE B E cap_cmim w={side:.4g} l={side:.4g}\n"
    deck = hb_header(models, pairing) + """V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
CB1 IN B 1u
CB2 D OUT 1u
""" + cascode_stage(pairing, count, vbe, vcas, fingers) + emitter + f""".control
op
let ic = -i(vdd)
let vx = v(x)
echo "DC ic $&ic vx $&vx"
{sp_lines()}.endc
.end
"""
    text = run_ngspice(deck, folder, f"stage_{pairing[0]}")
    bias = every_row(text, "DC", ["ic", "vx"], 1)[0]
    stage = sp_values(every_row(text, "SP", SP_NAMES, 1)[0])
    stage.update(total=bias[0], vx=bias[1])
    return stage


def hb_point(folder, models, pairing, transfer, count, gm, fingers):
    """Q1 of count instances held at gm under its cascode, at one pairing."""
    vbe, current, beta = bias_at_gm(transfer, gm / (count * INSTANCE_EMITTERS))
    sweep = cascode_sweep_hb(folder, models, pairing, count, vbe, fingers)
    vcas = gate_for_level(sweep, HB_VCE)
    stage = input_stage(folder, models, pairing, count, vbe, vcas, fingers)
    return dict(pairing=pairing[0], count=count, emitters=count * INSTANCE_EMITTERS, gm=gm,
                vbe=vbe, current=current, beta=beta, vcas=vcas, fingers=fingers, stage=stage,
                cin=stage["cin"])


# BAND 2 REPORT

def noise_line(label, case, reference=None):
    zopt, nf = case["zopt"], tuned_noise_figure(case["nfmin"], case["zopt"], case["rn"])
    text = (f"  {label:36s} {case['nfmin']:6.3f} {zopt.real:6.1f}{zopt.imag:+7.1f}j "
            f"{case['rn']:6.2f} {nf:7.3f}")
    if reference is not None:
        reference_nf = tuned_noise_figure(reference["nfmin"], reference["zopt"], reference["rn"])
        text += f" {case['nfmin'] - reference['nfmin']:+7.3f} {nf - reference_nf:+7.3f}"
    print(text)


def tidy(margin, limit):
    """A margin within rounding of zero, printed as zero."""
    return 0.0 if abs(margin) <= 1e-9 * abs(limit) else margin


def complex_text(value, digits=3):
    return f"{value.real:.{digits}f}{value.imag:+.{digits}f}j"


def hb_sweep(folder, models, transfer, gm_target):
    """Noise over the grid of instance counts and currents, and at the loop's gm per count."""
    grid = [bias_at_emitter_current(transfer, current)[0] for current in EMITTER_CURRENTS]
    cells, targets = [], []
    for count in INSTANCE_COUNTS:
        vbe, _, _ = bias_at_gm(transfer, gm_target / (count * INSTANCE_EMITTERS))
        rows = noise_sweep(folder, models, count, grid + [vbe])
        cells.extend(rows[:-1])
        targets.append(rows[-1])
    return cells, targets


def print_sweep(cells, targets, best, chosen, transfer, gm_target, r_delta, source):
    print(f"BAND 2, Q1 OF npn13G2 INSTANCES (Nx={INSTANCE_EMITTERS}) AT "
          f"{HB_FREQUENCY / 1e9:.0f} GHz, VCE {HB_VCE:.2f} V, tt 27 C, collector at AC ground")
    print("  NFmin, SOpt and Rn are ngspice's sp noise parameters, referred to a source at the "
          "simulation temperature.")
    print("  They indicate the noise optimum only. ngspice's own sp NF for a given source is no "
          "reference, so no NF is taken from it.")
    print(f"  {'uA/emitter':>10s} {'NFmin dB':>9s}   R_opt, ohm, at emitters "
          + " ".join(f"{count * INSTANCE_EMITTERS:5d}" for count in TABLE_COUNTS))
    for index, current in enumerate(EMITTER_CURRENTS):
        row = {cell["count"]: cell for cell in cells[index::len(EMITTER_CURRENTS)]}
        print(f"  {current * 1e6:10.0f} {row[TABLE_COUNTS[0]]['nfmin']:9.3f} {'':24s}"
              + " ".join(f"{row[count]['zopt'].real:5.1f}" for count in TABLE_COUNTS))
    first = cells[::len(EMITTER_CURRENTS)]
    spread = max(cell["nfmin"] for cell in first) - min(cell["nfmin"] for cell in first)
    print(f"  NFmin follows the current per emitter alone (spread {spread:.4f} dB over the "
          f"counts at {EMITTER_CURRENTS[0] * 1e6:.0f} uA), and R_opt falls as 1/emitters.")
    best_gm = gm_at_current(transfer, best["current"]) * best["emitters"]
    nf = tuned_noise_figure(best["nfmin"], best["zopt"], best["rn"])
    print(f"  Lowest NF from 50 ohm with the reactance at X_opt over the grid: {best['emitters']} "
          f"emitters at {best['current'] * 1e6:.0f} uA ({best['total'] * 1e3:.2f} mA), NF 50 "
          f"{nf:.3f} dB,")
    print(f"    NFmin {best['nfmin']:.3f} dB, SOpt "
          f"{complex_text(reflection_from_impedance(best['zopt']))}, R_opt "
          f"{best['zopt'].real:.1f} ohm, Rn {best['rn']:.2f} ohm, DC gm {best_gm * 1e3:.0f} mS "
          f"(R_delta_hb {HB_REPLICA_RATIO / best_gm:.0f} ohm)")
    print()
    print(f"  At the loop's gm of {gm_target * 1e3:.1f} mS (16/R_delta_hb, R_delta_hb "
          f"{r_delta:.1f} ohm, {source}), NF 50 with the source reactance at X_opt")
    print(f"  {'emitters':>8s} {'mA':>6s} {'uA/em':>6s} {'NFmin':>6s} {'NF 50':>6s} "
          f"{'R_opt':>6s}")
    shown = set(TABLE_COUNTS) | {chosen["count"], CIRCUIT_HB_INSTANCES}
    for target in targets:
        if target["count"] not in shown:
            continue
        mark = "  lowest NF 50" if target is chosen else ""
        nf = tuned_noise_figure(target["nfmin"], target["zopt"], target["rn"])
        print(f"  {target['emitters']:8d} {target['total'] * 1e3:6.3f} "
              f"{target['current'] * 1e6:6.1f} {target['nfmin']:6.3f} {nf:6.3f} "
              f"{target['zopt'].real:6.1f}{mark}")
    print()


def print_point(point, low_vce, fingers, cascodes):
    alone = point["alone"]
    print(f"Q1 {point['count']} x npn13G2 Nx={INSTANCE_EMITTERS} = {point['emitters']} emitters, "
          f"lowest NF 50 at the loop's gm, cascode {fingers} x "
          f"{CASCODE_FINGER_WIDTH * 1e6:.0f} um sg13_lv_nmos, tt 27 C")
    print(f"  VBE {point['vbe']:.4f} V  Ic {point['current'] * point['emitters'] * 1e3:.3f} mA "
          f"({point['current'] * 1e6:.1f} uA per emitter)  gm {point['gm'] * 1e3:.1f} mS "
          f"(DC, terminal)  beta {point['beta']:.0f}  VCAS {point['vcas']:.3f} V")
    print(f"  collector at AC ground: NFmin {alone['nfmin']:.3f} dB  SOpt "
          f"{complex_text(reflection_from_impedance(alone['zopt']))}  Z_opt "
          f"{complex_text(alone['zopt'], 1)} ohm  Rn {alone['rn']:.2f} ohm")
    print(f"  at VCE {HB_LOW_VCE:.2f} V: NFmin {low_vce['nfmin']:.3f} dB, R_opt "
          f"{low_vce['zopt'].real:.1f} ohm")
    miller = point["cin"] - alone["cin"]
    print(f"  Cpi {(alone['cin'] - alone['cmu']) * 1e15:.0f} fF and Cmu {alone['cmu'] * 1e15:.0f} "
          f"fF with the collector at AC ground, Cin {point['cin'] * 1e15:.0f} fF under the "
          f"cascode.")
    print(f"  The cascode's Miller part of {miller * 1e15:.0f} fF is a gain of "
          f"{miller / alone['cmu']:.2f} at the collector, and Cin is used below.")
    print(f"  {'cascode':>14s} {'VCAS':>6s} {'gain':>5s} {'Cin':>7s} {'NFmin':>6s} "
          f"{'Z_opt, ohm':>14s} {'NF 50':>6s}, emitter grounded")
    for case in cascodes:
        stage, zopt = case["stage"], case["stage"]["zopt"]
        gain = (case["cin"] - alone["cin"]) / alone["cmu"]
        print(f"  {case['fingers']:3d} x {CASCODE_FINGER_WIDTH * 1e6:.0f} um {case['vcas']:6.3f} "
              f"{gain:5.2f} {case['cin'] * 1e15:4.0f} fF {stage['nfmin']:6.3f} "
              f"{zopt.real:6.1f}{zopt.imag:+7.1f}j "
              f"{tuned_noise_figure(stage['nfmin'], zopt, stage['rn']):6.3f}")
    print()


def print_networks(point, designs, bare, omega0):
    print(f"EMITTER COIL AND Cbe, R_in = gm Le/(Cin + Cbe), Cin {point['cin'] * 1e15:.0f} fF, "
          f"coil >= {COIL_RATIO:.0f} x {RF_GROUND_INDUCTANCE * 1e9:.2f} nH downbond")
    sized = designs[:len(R_IN_OPTIONS)]
    for design in sized:
        cbe = design["cbe"]
        cmim = (f", cap_cmim {cmim_side(cbe) * 1e6:.1f} x {cmim_side(cbe) * 1e6:.1f} um"
                if cbe > 0 else "")
        le_total = design["coil"] + RF_GROUND_INDUCTANCE
        print(f"  {design['label']}: Le {le_total * 1e9:.3f} nH (coil {design['coil'] * 1e9:.3f} "
              f"nH), Cbe {cbe * 1e15:.0f} fF{cmim}, kit R_in at tt "
              f"{design['corners'][0]['r_in']:.1f} ohm")
    print(f"  kit R_in is Re(Z) into Q1's base at {HB_FREQUENCY / 1e9:.0f} GHz, the cascode's "
          f"drain at 50 ohm, with rb and the coil's loss")
    print()

    print(f"NOISE AT {HB_FREQUENCY / 1e9:.0f} GHz, tt. NF 50 is Fmin + Rn/Gs |Ys - Yopt|^2 at "
          f"Zs = 50 ohm + j X_opt. Costs against the bare Le row")
    print(f"  {'case':36s} {'NFmin':>6s} {'Z_opt, ohm':>14s} {'Rn':>6s} {'NF 50':>7s} "
          f"{'NFmin':>7s} {'NF 50':>7s}")
    noise_line("Q1 alone, collector at AC ground", point["alone"])
    noise_line("under the cascode, emitter grounded", point["stage"])
    bare_le = (COIL_RATIO + 1) * RF_GROUND_INDUCTANCE
    noise_line(f"cascode, Le {bare_le * 1e9:.2f} nH, no Cbe", bare)
    for design in sized:
        noise_line(f"cascode, {design['label']}, Cbe {design['cbe'] * 1e15:.0f} fF",
                   design["stage"], bare)
    print()

    print(f"BASE COIL, resonance at {HB_CENTRE / 1e9:.2f} GHz with a DC block of "
          f"{CIRCUIT_HB_CDC * 1e12:.2f} pF in series with Cin + Cbe")
    for design in sized:
        c_input = design["cin"] + design["cbe"]
        le_total = design["coil"] + RF_GROUND_INDUCTANCE
        block = dc_block_for_inductance(omega0, c_input, le_total + RF_WIRE)
        wire = (f"a DC block of {block * 1e12:.2f} pF would let the {RF_WIRE * 1e9:.0f} nH RF "
                f"wire stand for Lb" if block is not None else
                f"the {RF_WIRE * 1e9:.0f} nH RF wire cannot stand for Lb with any DC block")
        print(f"  {design['label']}: C {c_input * 1e15:.0f} fF, in series "
              f"{series_capacitance(c_input, design['cdc']) * 1e15:.0f} fF, Lb "
              f"{design['lb'] * 1e9:.2f} nH (R {coil_resistance(design['lb']):.1f} ohm), {wire}")
    print("  The RF wire, the pad and its ESD are not in this resonance.")
    print()


def print_corners(point, density, designs, resistance, targets_gm):
    print(f"CORNERS at {point['current'] * 1e6:.1f} uA per emitter, VCE {HB_VCE:.2f} V")
    for row in density:
        print(f"  {row['name']:8s} {row['hbt']:8s} {row['temperature']:4d} C  VBE "
              f"{row['vbe']:.4f} V  beta {row['beta']:6.0f}")
    low, high = extremes(density, "beta")
    r_pi = low["beta"] / point["gm"]
    print(f"  beta spreads {high['beta'] / low['beta']:.1f} to 1. At {low['name']}, Q1's base "
          f"current is {point['current'] * point['emitters'] / low['beta'] * 1e6:.1f} uA and "
          f"r_pi {r_pi:.0f} ohm, so the base feed stays under {0.01 * r_pi:.0f} ohm")
    print()
    print("AT THE LOOP'S gm PER PAIRING, R_delta_hb following the kit's rppd")
    print(f"  {'pairing':8s} {'rppd':>6s} {'gm mS':>6s} {'Ic mA':>6s} {'VBE':>7s} {'beta':>6s}"
          + "".join(f" {design['label'][:13]:>13s}" for design in designs))
    for index, (name, *_rest) in enumerate(HB_PAIRINGS):
        first = designs[0]["corners"][index]
        print(f"  {name:8s} {resistance[name] / resistance['tt']:6.3f} "
              f"{targets_gm[name] * 1e3:6.1f} {first['current'] * 1e3:6.3f} {first['vbe']:7.4f} "
              f"{first['beta']:6.0f}"
              + "".join(f" {design['corners'][index]['r_in']:9.1f} ohm" for design in designs))
    print(f"  the columns on the right are the kit's R_in; Ic, VBE and beta are for "
          f"{designs[0]['count'] * INSTANCE_EMITTERS} emitters")
    print()


def print_r_in(designs, circuit_r_in):
    print(f"R_in = gm Le/(Cin + Cbe) at {HB_FREQUENCY / 1e9:.0f} GHz{'':21s} {'tt':>6s} "
          f"{'fast':>6s} {'kit tt':>7s} {'kit worst':>10s}")
    for design in designs:
        le_total = design["coil"] + RF_GROUND_INDUCTANCE
        r_in = r_in_eq(design["gm"], le_total, design["cin"] + design["cbe"])
        print(f"  {design['label']:12s} {design['count'] * INSTANCE_EMITTERS:3d} em, Le "
              f"{le_total * 1e9:.3f} nH, Cbe {design['cbe'] * 1e15:4.0f} fF {r_in:6.1f} "
              f"{design['fast_factor'] * r_in:6.1f} {design['corners'][0]['r_in']:7.1f} "
              f"{design['r_in_worst']:6.1f} ({design['r_in_worst_name']}) ohm")
    given = f"{circuit_r_in:.1f} ohm" if circuit_r_in is not None else "not given"
    print(f"  circuit's R_in at tt from bench rf_hb        {given}")
    circuit = designs[-1]
    print(f"  circuit: cascode {circuit['fingers']} fingers, Cin {circuit['cin'] * 1e15:.0f} fF, "
          f"Lb {circuit['lb'] * 1e9:.2f} nH, DC block {circuit['cdc'] * 1e12:.2f} pF")
    print()


def print_bounds(designs):
    names = [design["label"] for design in designs]
    tables = [hb_bounds(design) for design in designs]
    print(f"{'band 2 bound':40s} {'limit':>9s}" + "".join(f" {name:>19s}" for name in names))
    print(f"{'':40s} {'':>9s}" + "".join(f" {'value':>9s} {'margin':>9s}" for _ in names))
    for index, (name, _, limit, _) in enumerate(tables[0]):
        print(f"{name:40s} {limit:9.4g}"
              + "".join(f" {table[index][1]:9.4g} {tidy(table[index][3], limit):9.4g}"
                        for table in tables))


def evaluate_design(folder, models, design, point_at):
    """The design's kit R_in at every pairing, and its tt figures for the bounds."""
    typical = point_at(HB_PAIRINGS[0], design["count"], design["fingers"])
    if "alone" not in typical:
        typical["alone"] = noise_sweep(folder, models, typical["count"], [typical["vbe"]])[0]
    corners = []
    for pairing in HB_PAIRINGS:
        at = point_at(pairing, design["count"], design["fingers"])
        stage = input_stage(folder, models, pairing, at["count"], at["vbe"], at["vcas"],
                            at["fingers"], coil=design["coil"], cbe=design["cbe"])
        corners.append(dict(name=pairing[0], vbe=at["vbe"], beta=at["beta"],
                            current=at["current"] * at["emitters"], gm=at["gm"],
                            r_in=stage["zin"].real, stage=stage))
    vbe_low, vbe_high = extremes(corners, "vbe")
    _, worst = extremes(corners, "r_in")
    design.update(gm=typical["gm"], cin=typical["cin"], current=typical["current"],
                  zopt_alone=typical["alone"]["zopt"], zopt_stage=corners[0]["stage"]["zopt"],
                  stage=corners[0]["stage"], corners=corners, r_in_worst=worst["r_in"],
                  r_in_worst_name=worst["name"], vbe_low=vbe_low["vbe"],
                  vbe_high=vbe_high["vbe"])


def hb_report(arguments):
    fingers = arguments.hb_cascode_fingers
    omega0 = 2 * math.pi * HB_CENTRE
    tt = HB_PAIRINGS[0]
    models, spiceinit = hb_kit()
    with tempfile.TemporaryDirectory(prefix="incalna_sizing_hb_") as folder:
        copy_spiceinit(folder, spiceinit)

        # GM TARGET AT EACH PAIRING
        resistance = {pairing[0]: 2 * rppd_resistance(folder, models, pairing)
                      for pairing in HB_PAIRINGS}
        r_delta = arguments.hb_r_delta or resistance["tt"]
        gm_target = HB_REPLICA_RATIO / r_delta
        targets_gm = {name: gm_target * resistance["tt"] / value
                      for name, value in resistance.items()}

        # NOISE SWEEP
        transfers = {pairing[0]: emitter_transfer(folder, models, pairing)
                     for pairing in HB_PAIRINGS}
        transfer = transfers["tt"]
        cells, targets = hb_sweep(folder, models, transfer, gm_target)
        best = lowest_noise(cells)
        chosen = lowest_noise(targets)

        points = {}

        def point_at(pairing, count, cascode):
            key = (pairing[0], count, cascode)
            if key not in points:
                points[key] = hb_point(folder, models, pairing, transfers[pairing[0]], count,
                                       targets_gm[pairing[0]], cascode)
            return points[key]

        # SIZED POINT
        point = point_at(tt, chosen["count"], fingers)
        point["alone"] = noise_sweep(folder, models, point["count"], [point["vbe"]])[0]
        low_vce = noise_sweep(folder, models, point["count"], [point["vbe"]],
                              vce=HB_LOW_VCE)[0]
        density = []
        for pairing in HB_PAIRINGS:
            vbe, beta = bias_at_emitter_current(transfers[pairing[0]], point["current"])
            density.append(dict(name=pairing[0], hbt=pairing[1], temperature=pairing[4],
                                vbe=vbe, beta=beta))
        cascodes = [point_at(tt, point["count"], count) for count in CASCODE_OPTIONS]
        smallest = COIL_RATIO * RF_GROUND_INDUCTANCE
        bare = input_stage(folder, models, tt, point["count"], point["vbe"], point["vcas"],
                           fingers, coil=smallest)

        # DESIGNS
        designs = []
        for target in R_IN_OPTIONS:
            network = emitter_network(point["gm"], point["cin"], target)
            lb = base_inductance(omega0, point["cin"] + network["cbe"], CIRCUIT_HB_CDC,
                                 network["le_total"])
            designs.append(dict(label=f"R_in {target:.0f} ohm", count=point["count"],
                                fingers=fingers, coil=network["coil"], cbe=network["cbe"],
                                cdc=CIRCUIT_HB_CDC, lb=lb))
        designs.append(dict(label="circuit", count=CIRCUIT_HB_INSTANCES,
                            fingers=CIRCUIT_HB_CASCODE_FINGERS, coil=CIRCUIT_HB_COIL,
                            cbe=CIRCUIT_HB_CBE, cdc=CIRCUIT_HB_CDC, lb=CIRCUIT_HB_LB))
        for design in designs:
            evaluate_design(folder, models, design, point_at)
            design["fast_factor"] = targets_gm["ff_cold"] / targets_gm["tt"]

    source = "given" if arguments.hb_r_delta else f"two rppd {R_DELTA_HB_HALF} at tt"
    print_sweep(cells, targets, best, chosen, transfer, gm_target, r_delta, source)
    print_point(point, low_vce, fingers, cascodes)
    print_networks(point, designs, bare, omega0)
    print_corners(point, density, designs, resistance, targets_gm)
    print_r_in(designs, arguments.circuit_r_in_hb)

    print_bounds(designs)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size M1, Ls and Lg from the bounds at the "
                                                 "kit's tt point")
    parser.add_argument("--gm", type=float, default=GM_TARGET, help="gm target of M1 at tt, S")
    parser.add_argument("--current", type=float, default=M1_CURRENT,
                        help="M1's current at tt, A")
    parser.add_argument("--circuit-r-in", type=float,
                        help="the circuit's r_in_eq_ohm at tt from the rf bench, ohm")
    parser.add_argument("--circuit-ls", type=float, default=CIRCUIT_LS_TOTAL * 1e9,
                        help="the circuit's Ls with the downbond, nH")
    parser.add_argument("--band", choices=["1", "2", "both"], default="both")
    parser.add_argument("--hb-r-delta", type=float,
                        help="band 2's R_delta at tt, whose loop holds Q1's gm at 16/R_delta, "
                             "ohm; by default two of the string's rppd halves from the kit")
    parser.add_argument("--hb-cascode-fingers", type=int, default=CIRCUIT_HB_CASCODE_FINGERS,
                        help="7 um fingers of band 2's sg13_lv_nmos cascode")
    parser.add_argument("--circuit-r-in-hb", type=float,
                        help="the circuit's R_in at Q1's base at tt from bench rf_hb, ohm")
    arguments = parser.parse_args(argv)
    code = 0
    for band, run in [("1", report), ("2", hb_report)]:
        if arguments.band not in (band, "both"):
            continue
        try:
            code |= run(arguments)
        except RuntimeError as error:
            print(f"sizing of band {band} failed: {error}", file=sys.stderr)
            code = 1
        if arguments.band == "both" and band == "1":
            print()
    return code


if __name__ == "__main__":
    sys.exit(main())
