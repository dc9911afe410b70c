import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import trim  # noqa: E402
from incalna.measure import MeasureError  # noqa: E402

NETLIST = trim.ROOT / "netlist"
DAC = NETLIST / "bias_dac.spice"
MIRROR = NETLIST / "bias_mirror.spice"
COMPARATOR = NETLIST / "strongarm.spice"
TOP = NETLIST / "incalna.spice"

REFERENCE = ("XNREF", "XRREF", "XPREFL", "XPREFU", "XCVBP")   # bias_dac's VBP diode and its feed
DAC_UNITS = 18           # IOUT into BIAS near the codes' middle
ERRORS_PCT = (-1.0, 0.0, 1.0)
STEP_RATIO = 2           # the replica's chord step at its target is twice I_delta
READ_NS = 395.0          # both holds, after TRACK_HI has fallen
RD_READ_NS = (95.0, 295.0)


def reference():
    """bias_dac's reference leg: VREF through 1 kohm on XNREF's gate, 16 units of PMOS diode on VBP."""
    lines = ["* VBP", "VVREF VREF_SOURCE 0 {vref}", "RVREF VREF_SOURCE VREFG 1k"]
    lines += [trim.copy_instance(DAC, name, {"VSS": "0"}) for name in REFERENCE]
    return "\n".join(lines)


def fixture():
    """Everything around the sensor as at the top level, with the replica's drain left to the caller."""
    return f"""
* SUPPLY
VVDD VDD 0 {{vdd}}
{reference()}

* BIAS: MB's diode and source resistor, fed by {DAC_UNITS} DAC units, with its decoupling.
* VIDELTA carries the sensor's I_delta into the diode.
XIOUTL IOUTM VBP VDD VDD sg13_lv_pmos w={6 * DAC_UNITS}u l=2u ng={DAC_UNITS}
XIOUTU BIAS_NODE VBP IOUTM VDD sg13_lv_pmos w={24 * DAC_UNITS}u l=1u ng={DAC_UNITS}
VIDELTA BIAS BIAS_NODE 0
XMB BIAS_NODE BIAS_NODE SB 0 sg13_lv_nmos w=8u l=0.13u ng=2
{trim.copy_instance(TOP, "XRSB", {"VSS_RF": "0", "VSS": "0"})}
{trim.copy_instance(MIRROR, "XCB", {"BIAS": "BIAS_NODE", "VSS": "0"})}
{trim.copy_instance(MIRROR, "XCM", {"VSS": "0"})}

* MR's gate on RG
XMR 0 RG 0 0 sg13_lv_nmos w=16u l=0.13u ng=4

* COMPARATOR INPUT PAIR, in reset: DP and DN at VDD, tail off
{trim.copy_instance(COMPARATOR, "XINP", {"DP": "VDD", "INP": "HOLD_LO", "VSS": "0"})}
{trim.copy_instance(COMPARATOR, "XINN", {"DN": "VDD", "INN": "HOLD_HI", "VSS": "0"})}
{trim.copy_instance(COMPARATOR, "XTAIL", {"CLK": "0", "VSS": "0"})}

XDUT VBP BIAS BIAS_MID RG RD HOLD_LO HOLD_HI SEL_HI TRACK_LO TRACK_HI PD PD_HB EN VDD 0 gm_sensor
"""


def controls(vdd):
    """A trial's LO and HI phases as the logic drives them, sensor running, band 2's copy parked."""
    edge = [n * trim.PHASE_NS + 2.0 for n in range(5)]
    waves = {
        "SEL_HI": [(0, 0), (edge[2], 1)],
        "TRACK_LO": [(0, 1), (edge[1], 0)],
        "TRACK_HI": [(0, 1), (edge[3], 0)],
        "PD": [(0, 0)],
        "PD_HB": [(0, 1)],
        "EN": [(0, 1)],
    }
    return trim.drivers("CONTROL WAVES", {node: trim._pwl(events, vdd) for node, events in waves.items()})


def sink(low_amps, high_amps):
    """The replica's drain current: LO level, then HI from SEL_HI's edge, with a 1 ns edge."""
    start = 2 * trim.PHASE_NS + 2.0
    return (f"IREPLICA RD 0 PWL(0 {low_amps:.6g} {start:g}n {low_amps:.6g} "
            f"{start + trim.EDGE_NS:g}n {high_amps:.6g})")


def replica_currents(i_delta, error_pct):
    """LO and HI currents of a replica whose gm is ERROR_PCT off its target.

    The LO level balances the I_delta copy that RD always receives, and the HI level adds the
    chord step gm * V(BIAS_HI, BIAS), which is STEP_RATIO I_delta at the target.
    """
    if not i_delta > 0 or not math.isfinite(i_delta):
        raise MeasureError(f"I_delta of {i_delta!r} A is no current")
    low = STEP_RATIO * i_delta
    return low, low + STEP_RATIO * i_delta * (1 + error_pct / 100)


def hold_gain(errors_pct, differences):
    """Least-squares slope of HOLD_LO - HOLD_HI against the gm error, in V per per cent.

    A replica above its target pulls RD down in the HI phase, so the slope is positive when the
    sensor works.
    """
    if len(errors_pct) != len(differences) or len(errors_pct) < 2:
        raise MeasureError(f"{len(differences)} held differences for {len(errors_pct)} gm errors")
    if any(not math.isfinite(value) for value in differences):
        raise MeasureError("a held difference is not a number")
    mean_x = sum(errors_pct) / len(errors_pct)
    mean_y = sum(differences) / len(differences)
    spread = sum((x - mean_x) ** 2 for x in errors_pct)
    if spread == 0:
        raise MeasureError("the gm errors are all equal")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(errors_pct, differences)) / spread


def main():
    corner = trim.Corner.from_environment()
    head = corner.block_head("sensor")

    # I_delta from the operating point, LO phase
    output = trim.run_deck(corner.work, "idelta", head + fixture() + controls(corner.vdd) + f"""
IREPLICA RD 0 0
.control
op
print i(videlta)
print v(xdut.bias_hi)-v(bias)
.endc
.end
""")
    i_delta = trim.figure(output, r"i\(videlta\)")
    chord = trim.figure(output, r"v\(xdut.bias_hi\)-v\(bias\)")

    differences, rd_levels = [], []
    for error in ERRORS_PCT:
        low, high = replica_currents(i_delta, error)
        name = f"error_{'minus' if error < 0 else 'plus'}{abs(error):g}"
        output = trim.run_deck(corner.work, name, head + fixture() + controls(corner.vdd) + f"""
{sink(low, high)}
.control
tran 0.5n {READ_NS + 5:g}n
meas tran hold_lo find v(hold_lo) at={READ_NS:g}n
meas tran hold_hi find v(hold_hi) at={READ_NS:g}n
meas tran rd_lo find v(rd) at={RD_READ_NS[0]:g}n
meas tran rd_hi find v(rd) at={RD_READ_NS[1]:g}n
.endc
.end
""")
        levels = {key: trim.figure(output, key) for key in ("hold_lo", "hold_hi", "rd_lo", "rd_hi")}
        differences.append(levels["hold_lo"] - levels["hold_hi"])
        rd_levels.append(levels)

    gain = hold_gain(ERRORS_PCT, differences)
    centre = ERRORS_PCT.index(0.0)
    return {
        # HOLD_LO - HOLD_HI per per cent of gm above the target, on the holds as the comparator reads them
        "hold_mv_per_pct": 1e3 * gain,
        "offset_pct": differences[centre] / gain,
        "rd_step_mv_per_pct": 1e3 * hold_gain(ERRORS_PCT, [level["rd_lo"] - level["rd_hi"] for level in rd_levels]),
        "rd_lo_v": rd_levels[centre]["rd_lo"],
        "i_delta_ua": 1e6 * i_delta,
        "chord_mv": 1e3 * chord,
        "cpu_s": trim.cpu_seconds(),
    }


if __name__ == "__main__":
    trim.report("sensor", main)
