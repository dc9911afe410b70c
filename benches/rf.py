import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import measure, trim  # noqa: E402

SOURCE_OHMS = 50.0
R_IN_HZ = 3.9e9
GM_HZ = 10e6
# M1 over MR (16) times the I_delta copy into RD over I_delta (2)
GM_TARGET_RATIO = 32

# The branches that feed M1's gate from outside the core, as (file, instance)
GATE = "G"
GATE_FEEDS = (
    (trim.ROOT / "netlist" / "incalna.spice", "XCDC"),
    (trim.ROOT / "netlist" / "bias_mirror.spice", "XRCH"),
)


def s_parameters(corner, code, name):
    """S-parameters from 0.1 to 20 GHz in 50 MHz steps with the code held and the sensor down."""
    body = corner.levels(code, pd=1) + corner.sp_ports(name, 399, 0.1e9, 20e9)
    corner.run(name, body)
    return measure.load_network(corner.work / f"{name}.s2p")


def noise(corner, code):
    """Input-referred noise with the source resistor held at 290 K and a noiseless load."""
    body = corner.levels(code, pd=1) + f"""
* SOURCE AT 290 K
VSRC SOURCE 0 dc 0 ac 1
RSRC SOURCE RFIN {SOURCE_OHMS:g} dtemp={16.85 - corner.temp:g}
RLOAD RFOUT 0 50 noisy=0
.control
noise v(RFOUT) VSRC lin 41 3e9 5e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
"""
    corner.run("noise", body)
    return measure.load_noise(corner.work / "noise.txt")


def feed_admittances(corner):
    """Each gate feed alone at R_IN_HZ and the corner: its far node and its Y-parameters from G."""
    parts, far_nodes = [], []
    for path, name in GATE_FEEDS:
        terminals = trim.instance(path, name)[0]
        if GATE not in terminals[:2]:
            raise trim.SimulationError(f"{name} in {path.name} does not touch {GATE}")
        near = terminals.index(GATE)
        far_nodes.append(terminals[1 - near])
        parts.append((path, name, near))
    admittances = trim.part_admittances(corner, "feeds", parts, R_IN_HZ)
    return [(far, y_near, y_far) for far, (y_near, y_far) in zip(far_nodes, admittances)]


def input_resistance(corner, code, name, feeds):
    """Real part at R_IN_HZ of the impedance into M1's gate, with Cdc, Lg and the choke taken off G.

    The deck drives RFIN from 50 ohm at the code with the sensor down. Ls, the cascode, the drain
    load and G's own wiring stay in place. The impedance is V(G) over the sum of the currents that
    Cdc and the choke push into G, each from its own Y-parameters and the node voltages at its ends.
    """
    probes = sorted({GATE.lower(), *(far.lower() for far, _, _ in feeds)})
    measures = "".join(f"let {n}_r = real(v(xdut.{n}))\nlet {n}_i = imag(v(xdut.{n}))\nprint {n}_r {n}_i\n"
                       for n in probes)
    body = corner.levels(code, pd=1) + f"""
* 50 OHM SOURCE AND LOAD
VSRC SOURCE 0 dc 0 ac 1
RSRC SOURCE RFIN {SOURCE_OHMS:g}
RLOAD RFOUT 0 50
.control
ac lin 1 {R_IN_HZ:g} {R_IN_HZ:g}
{measures}.endc
"""
    output = corner.run(name, body)
    volts = {n: complex(trim.figure(output, f"{n}_r"), trim.figure(output, f"{n}_i")) for n in probes}
    gate = volts[GATE.lower()]
    currents = [measure.branch_current(y_near, y_far, gate, volts[far.lower()]) for far, y_near, y_far in feeds]
    return float(measure.impedance_into(gate, currents).real)


def operating_point(corner, code):
    """M1's current and transconductance against the loop's target 32/R_delta.

    M1's current is that of the Ls coil. Its gm is the drain current over the gate-source voltage
    for a small current into G at 10 MHz, with the cascode in place as in the replica's chord, so
    it reads a few per cent under the device's own gm (its gds sees X move). This works on the
    extracted core too, which renumbers its devices. R_delta is taken from its own drop.
    """
    body = trim.TERMINATIONS + corner.levels(code, pd=1) + f"""
* SMALL CURRENT INTO THE GATE
IGATE 0 xdut.g dc 0 ac 1u
.control
op
print l.xdut.xls.l1#branch v(xdut.bias) v(xdut.xsensor.bias_hi) @n.xdut.xsensor.xds.nsg13_lv_pmos[ids]
print v(xdut.g) v(xdut.bias_mid)
ac lin 1 {GM_HZ:g} {GM_HZ:g}
let gm = real(l.xdut.xls.l1#branch / (v(xdut.g) - v(xdut.s)))
print gm
.endc
"""
    output = corner.run("op", body)
    value = lambda key: trim.figure(output, re.escape(key))  # noqa: E731
    gm = value("gm")
    drop = value("v(xdut.xsensor.bias_hi)") - value("v(xdut.bias)")
    delta = abs(value("@n.xdut.xsensor.xds.nsg13_lv_pmos[ids]"))
    target = GM_TARGET_RATIO * delta / drop
    return {
        "m1_ma": 1e3 * value("l.xdut.xls.l1#branch"),
        "gm_m1_ms": 1e3 * gm,
        "gm_target_ms": 1e3 * target,
        "gm_error_pct": 100 * (gm / target - 1),
        # M1's gate leakage across the choke, which puts G under the centre of the replica's chord
        "gate_drop_mv": 1e3 * (value("v(xdut.bias_mid)") - value("v(xdut.g)")),
    }


def main():
    parser = argparse.ArgumentParser(prog="benches/rf.py")
    parser.add_argument("--vss-wire", default="", help="package VSS inductance, such as 0.12n")
    parser.add_argument("--rf-wire", default="", help="RF bond wire inductance, such as 0.8n")
    arguments = parser.parse_args()
    corner = trim.Corner.from_environment()
    corner.vss_wire = arguments.vss_wire
    corner.rf_wire = arguments.rf_wire
    code, trials = trim.search(corner)
    for bit, trial, levels in trials:
        print(f"bit {bit} trial {trial:05b}: rd_lo {levels['rd_lo']:.4f} rd_hi {levels['rd_hi']:.4f} "
              f"hold_lo {levels['hold_lo']:.4f} hold_hi {levels['hold_hi']:.4f} cmp {int(levels['high'])}")
    rd = [levels[key] for _, _, levels in trials for key in ("rd_lo", "rd_hi")]

    calibrated = s_parameters(corner, code, "cal")
    uncalibrated = s_parameters(corner, trim.RESET_CODE, "uncal")
    frequency, inoise = noise(corner, code)
    band = measure.band_figures(calibrated)
    point = operating_point(corner, code)
    feeds = feed_admittances(corner)

    return {
        "nf_max_db": measure.nf_max_db(frequency, inoise, source_resistance=SOURCE_OHMS),
        "s11_max_db": band["s11_max_db"],
        "s21_min_db": band["s21_min_db"],
        "s22_max_db": band["s22_max_db"],
        "s21_ripple_db": band["s21_ripple_db"],
        "s21_2g4_db": measure.s21_db_at(calibrated, 2.4e9),
        "s21_2g4_rejection_db": band["s21_min_db"] - measure.s21_db_at(calibrated, 2.4e9),
        "r_in_eq_ohm": input_resistance(corner, code, "r_in", feeds),
        "r_in_eq_uncal_ohm": input_resistance(corner, trim.RESET_CODE, "r_in_uncal", feeds),
        "mu_min": measure.mu_min(calibrated),
        "s21_4g_db": measure.s21_db_at(calibrated, 4e9),
        "s21_4g_uncal_db": measure.s21_db_at(uncalibrated, 4e9),
        "code": code,
        "rd_min_v": min(rd),
        "rd_max_v": max(rd),
        **point,
        "cpu_s": trim.cpu_seconds(),
    }


if __name__ == "__main__":
    trim.report("rf", main)
