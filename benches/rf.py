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


def s_parameters(corner, code, name, controls=None, stop=20e9):
    """S-parameters from 0.1 GHz to STOP in 50 MHz steps with the code held and the sensor down."""
    points = round((stop - 0.1e9) / 50e6) + 1
    body = (controls or corner.levels(code, pd=1)) + corner.sp_ports(name, points, 0.1e9, stop)
    corner.run(name, body)
    return measure.load_network(corner.work / f"{name}.s2p")


def noise(corner, code, controls=None, start=3e9, stop=5e9, name="noise", extra=""):
    """Input-referred noise with the source resistor held at 290 K and a noiseless load."""
    rf_in, rf_out = corner.port_names(corner.band)
    body = (controls or corner.levels(code, pd=1)) + f"""
* SOURCE AT 290 K
VSRC SOURCE 0 dc 0 ac 1
RSRC SOURCE {rf_in} {SOURCE_OHMS:g} dtemp={16.85 - corner.temp:g}
RLOAD {rf_out} 0 50 noisy=0
.control
{extra}noise v({rf_out}) VSRC lin 41 {start:g} {stop:g}
setplot noise1
wrdata {name}.txt inoise_spectrum
.endc
"""
    corner.run(name, body)
    return measure.load_noise(corner.work / f"{name}.txt")


def feed_admittances(corner, feeds=GATE_FEEDS, gate=GATE, frequency=R_IN_HZ):
    """Each gate feed alone at FREQUENCY and the corner: its far node and its Y-parameters from GATE."""
    parts, far_nodes = [], []
    for path, name in feeds:
        terminals = trim.instance(path, name)[0]
        if gate not in terminals[:2]:
            raise trim.SimulationError(f"{name} in {path.name} does not touch {gate}")
        near = terminals.index(gate)
        far_nodes.append(terminals[1 - near])
        parts.append((path, name, near))
    admittances = trim.part_admittances(corner, "feeds", parts, frequency)
    return [(far, y_near, y_far) for far, (y_near, y_far) in zip(far_nodes, admittances)]


def input_resistance(corner, code, name, feeds, gate=GATE, controls=None, frequency=R_IN_HZ):
    """Real part at FREQUENCY of the impedance into M1's gate, with Cdc, Lg and the choke taken off G.

    The deck drives RFIN from 50 ohm at the code with the sensor down. Ls, the cascode, the drain
    load and G's own wiring stay in place. The impedance is V(G) over the sum of the currents that
    Cdc and the choke push into G, each from its own Y-parameters and the node voltages at its ends.
    """
    probes = sorted({gate.lower(), *(far.lower() for far, _, _ in feeds)})
    measures = "".join(f"let {n}_r = real(v(xdut.{n}))\nlet {n}_i = imag(v(xdut.{n}))\nprint {n}_r {n}_i\n"
                       for n in probes)
    rf_in, rf_out = corner.port_names(corner.band)
    body = (controls or corner.levels(code, pd=1)) + f"""
* 50 OHM SOURCE AND LOAD
VSRC SOURCE 0 dc 0 ac 1
RSRC SOURCE {rf_in} {SOURCE_OHMS:g}
RLOAD {rf_out} 0 50
.control
ac lin 1 {frequency:g} {frequency:g}
{measures}.endc
"""
    output = corner.run(name, body)
    volts = {n: complex(trim.figure(output, f"{n}_r"), trim.figure(output, f"{n}_i")) for n in probes}
    node = volts[gate.lower()]
    currents = [measure.branch_current(y_near, y_far, node, volts[far.lower()]) for far, y_near, y_far in feeds]
    return float(measure.impedance_into(node, currents).real)


def operating_point(corner, code):
    """M1's current and transconductance against the loop's target 32/R_delta.

    M1's current is that of the Ls coil. Its gm is the drain current over the gate-source voltage
    for a small current into G at 10 MHz, with the cascode in place as in the replica's chord, so
    it reads a few per cent under the device's own gm (its gds sees X move). This works on the
    extracted core too, which renumbers its devices. R_delta is taken from its own drop.
    """
    # I_delta's source, which the drawn sensor draws as several devices under other names
    source = [f"@n.xdut.xsensor.{name}.nsg13_lv_pmos[ids]"
              for name in trim.devices_between(corner.netlist, "gm_sensor", "sg13_lv_pmos", "DR", "DS")]
    body = trim.TERMINATIONS + corner.levels(code, pd=1) + f"""
* SMALL CURRENT INTO THE GATE
IGATE 0 xdut.g dc 0 ac 1u
.control
op
print l.xdut.xls.l1#branch v(xdut.bias) v(xdut.xsensor.bias_hi)
print {" ".join(source)}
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
    delta = sum(abs(value(name)) for name in source)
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
