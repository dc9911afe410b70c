import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import measure, trim  # noqa: E402

SOURCE_OHMS = 50.0


def s_parameters(corner, code, name):
    """S-parameters from 0.1 to 20 GHz in 50 MHz steps with the code held and the sensor down."""
    body = corner.levels(code, pd=1) + f"""
* PORTS
VP1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
VP2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 399 0.1e9 20e9
let Rbase = 50
wrs2p {name}.s2p
.endc
"""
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


def operating_point(corner, code):
    """Gm of M1 against the loop's target 32/R_delta, with R_delta taken from its own drop."""
    body = trim.TERMINATIONS + corner.levels(code, pd=1) + """
.control
op
print @n.xdut.xcore.xm1.nsg13_lv_nmos[gm] @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
print v(xdut.bias) v(xdut.bias_mid) v(xdut.xsensor.bias_hi) @n.xdut.xsensor.xds.nsg13_lv_pmos[ids]
.endc
"""
    output = corner.run("op", body)
    value = lambda key: trim.figure(output, re.escape(key))  # noqa: E731
    gm = value("@n.xdut.xcore.xm1.nsg13_lv_nmos[gm]")
    drop = value("v(xdut.xsensor.bias_hi)") - value("v(xdut.bias)")
    delta = abs(value("@n.xdut.xsensor.xds.nsg13_lv_pmos[ids]"))
    target = 32 * delta / drop
    return {
        "m1_ma": 1e3 * value("@n.xdut.xcore.xm1.nsg13_lv_nmos[ids]"),
        "gm_m1_ms": 1e3 * gm,
        "gm_target_ms": 1e3 * target,
        "gm_error_pct": 100 * (gm / target - 1),
    }


def main():
    parser = argparse.ArgumentParser(prog="benches/rf.py")
    parser.add_argument("--vss-wire", default="", help="package VSS inductance, such as 0.12n")
    corner = trim.Corner.from_environment()
    corner.vss_wire = parser.parse_args().vss_wire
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

    return {
        "nf_max_db": measure.nf_max_db(frequency, inoise, source_resistance=SOURCE_OHMS),
        "s11_max_db": band["s11_max_db"],
        "s21_min_db": band["s21_min_db"],
        "s22_max_db": band["s22_max_db"],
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
