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
    arguments = parser.parse_args(argv)
    try:
        return report(arguments)
    except RuntimeError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
