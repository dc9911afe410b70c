import argparse
import dataclasses
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import rf  # noqa: E402
from incalna import measure, trim  # noqa: E402

BAND = (6e9, 8e9)
STOP_HZ = 30e9
R_IN_HZ = 7e9
GAIN_HZ = 7e9
WLAN_HZ = 5.5e9
GM_HZ = 10e6
RATIO = 16            # Q1 is sixteen copies of QR
GROUND_WIRES = (("low", "0.08n"), ("high", "0.12n"))

TOP = trim.ROOT / "netlist" / "incalna.spice"
BASE = "B"
BASE_FEEDS = ((TOP, "XCDC_HB"), (TOP, "XLCH"))
CHOKE_RESISTOR = "@r.xdut.xlch.r1[noisy]"


def controls(corner, code_hb):
    """Band 2 chosen after DONE at CODE_HB, band 1 held at its code and powered down."""
    return corner.levels(corner.held_code, pd=1, code_hb=code_hb, pd_hb=1)


def operating_point(corner, code_hb):
    """Q1's current and transconductance against the loop's target 16 I_delta / V(TOP, BOT).

    Q1's collector current is that of Ld, which at 10 MHz also carries all of its signal current.
    The target takes the main source's current and the string's own drop, as the loop does, with
    the chord's copy into RD matched to the source.
    """
    body = trim.TERMINATIONS_HB + controls(corner, code_hb) + f"""
* SMALL CURRENT INTO THE BASE
IBASE 0 xdut.b dc 0 ac 1u
.control
op
print l.xdut.xld_hb.l1#branch @n.xdut.xbias_hb.xds.nsg13_lv_pmos[ids] @n.xdut.xbias_hb.xnsk.nsg13_lv_nmos[ids]
print v(xdut.top_hb) v(xdut.vbb) v(xdut.bot_hb) v(xdut.b) v(xdut.e)
ac lin 1 {GM_HZ:g} {GM_HZ:g}
let gm = real(l.xdut.xld_hb.l1#branch / (v(xdut.b) - v(xdut.e)))
print gm
.endc
"""
    output = corner.run("op_hb", body)
    value = lambda key: trim.figure(output, re.escape(key))  # noqa: E731
    gm = value("gm")
    source = abs(value("@n.xdut.xbias_hb.xds.nsg13_lv_pmos[ids]"))
    sink = abs(value("@n.xdut.xbias_hb.xnsk.nsg13_lv_nmos[ids]"))
    chord = value("v(xdut.top_hb)") - value("v(xdut.bot_hb)")
    target = RATIO * source / chord
    return {
        "q1_ma": 1e3 * value("l.xdut.xld_hb.l1#branch"),
        "gm_q1_ms": 1e3 * gm,
        "gm_target_ms": 1e3 * target,
        "gm_error_pct": 100 * (gm / target - 1),
        "chord_mv": 1e3 * chord,
        "sink_error_pct": 100 * (sink / source - 1),
        # Q1's base current across the choke
        "base_drop_mv": 1e3 * (value("v(xdut.vbb)") - value("v(xdut.b)")),
    }


def main():
    parser = argparse.ArgumentParser(prog="benches/rf_hb.py")
    parser.add_argument("--rf-wire", default="", help="RF bond wire inductance, such as 0.8n")
    arguments = parser.parse_args()
    corner = trim.Corner.from_environment()
    corner = dataclasses.replace(corner, band=2, rf_wire=arguments.rf_wire)
    code, trials = trim.search(corner)
    for bit, trial, levels in trials:
        print(f"bit {bit} trial {trial:06b}: rd_lo {levels['rd_lo']:.4f} rd_hi {levels['rd_hi']:.4f} "
              f"hold_lo {levels['hold_lo']:.4f} hold_hi {levels['hold_hi']:.4f} cmp {int(levels['high'])}")
    rd = [levels[key] for _, _, levels in trials for key in ("rd_lo", "rd_hi")]

    held = controls(corner, code)
    calibrated = rf.s_parameters(corner, None, "cal", controls=held, stop=STOP_HZ)
    uncalibrated = rf.s_parameters(corner, None, "uncal", controls=controls(corner, trim.RESET_CODE_HB),
                                   stop=STOP_HZ)
    frequency, inoise = rf.noise(corner, None, controls=held, start=BAND[0], stop=BAND[1])
    quiet_frequency, quiet_inoise = rf.noise(corner, None, controls=held, start=BAND[0], stop=BAND[1],
                                             name="noise_quiet_choke", extra=f"alter {CHOKE_RESISTOR} = 0\n")
    nf = measure.nf_max_db(frequency, inoise, *BAND, source_resistance=rf.SOURCE_OHMS)
    nf_quiet = measure.nf_max_db(quiet_frequency, quiet_inoise, *BAND, source_resistance=rf.SOURCE_OHMS)
    band = measure.band_figures(calibrated, *BAND)
    wlan = measure.s21_db_at(calibrated, WLAN_HZ)

    feeds = rf.feed_admittances(corner, BASE_FEEDS, BASE, R_IN_HZ)
    r_in = {"": rf.input_resistance(corner, None, "r_in", feeds, BASE, held, R_IN_HZ)}
    for side, wire in GROUND_WIRES:
        ground = dataclasses.replace(corner, rf_ground=wire)
        r_in[f"_ground_{side}"] = rf.input_resistance(ground, None, f"r_in_ground_{side}", feeds, BASE, held,
                                                      R_IN_HZ)

    return {
        "nf_max_db": nf,
        "nf_choke_cost_db": nf - nf_quiet,
        "s11_max_db": band["s11_max_db"],
        "s21_min_db": band["s21_min_db"],
        "s22_max_db": band["s22_max_db"],
        "s21_ripple_db": band["s21_ripple_db"],
        "s21_5g5_db": wlan,
        "s21_5g5_rejection_db": band["s21_min_db"] - wlan,
        "mu_min": measure.mu_min(calibrated, 0.1e9, STOP_HZ),
        "s21_7g_db": measure.s21_db_at(calibrated, GAIN_HZ),
        "s21_7g_uncal_db": measure.s21_db_at(uncalibrated, GAIN_HZ),
        **{f"r_in_eq{key}_ohm": value for key, value in r_in.items()},
        "code": code,
        "rd_min_v": min(rd),
        "rd_max_v": max(rd),
        **operating_point(corner, code),
        "cpu_s": trim.cpu_seconds(),
    }


if __name__ == "__main__":
    trim.report("rf_hb", main)
