import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import measure, trim  # noqa: E402
from incalna.measure import MeasureError  # noqa: E402

TOP = trim.ROOT / "netlist" / "incalna.spice"
MIRROR = trim.ROOT / "netlist" / "bias_mirror.spice"
SENSOR = trim.ROOT / "netlist" / "gm_sensor.spice"
DRAIN_LOAD = ("XLD", "XCOUT", "XROUT", "XRSH", "XPADOUT")   # as instantiated at the top level
VSS_RF_WIRE = "0.1n"
RD_VOLTS = 0.8           # RD sits near VM, the sensor's mid-rail node
GM_TARGET_RATIO = 32     # the loop's target is this over R_delta
MIRROR_RATIO = 32        # M1 over MB
REPLICA_RATIO = 16       # M1 over MR
FREQUENCY_HZ = 3.9e9

# GATE BIAS SEARCH
SWEEP_START_V = 0.3
SWEEP_STOP_V = 0.9
SWEEP_STEP_V = 0.001
CHORD_POINTS = 5         # points of the sweep either side of the bias, so +-5 mV
I_DELTA_A = 65e-6        # the sensor's I_delta at tt, for measuring R_delta


class CoreCorner(trim.Corner):
    """A corner whose decks hold the core alone, not the whole amplifier."""

    def head(self, title):
        return self.block_head(title, [trim.ROOT / "netlist" / name for name in ("coil.spice", "rf_pad.spice")])


def chord_gm(drive, current, points=CHORD_POINTS):
    """Current change over drive change between the points POINTS either side of each inner point."""
    drive = np.asarray(drive, dtype=float)
    current = np.asarray(current, dtype=float)
    if drive.size != current.size or drive.size <= 2 * points:
        raise MeasureError(f"{drive.size} sweep points are too few for a chord of {points} either side")
    step = drive[2 * points:] - drive[:-2 * points]
    if np.any(step <= 0):
        raise MeasureError("the drive does not rise along the sweep")
    return (current[2 * points:] - current[:-2 * points]) / step


def crossing(bias, gm, target):
    """The bias at which gm first reaches TARGET, interpolated between the points around it."""
    bias = np.asarray(bias, dtype=float)
    gm = np.asarray(gm, dtype=float)
    above = np.nonzero(gm >= target)[0]
    if above.size == 0:
        raise MeasureError(f"gm stays under {1e3 * target:.2f} mS up to {bias[-1]:.3f} V")
    if above[0] == 0:
        raise MeasureError(f"gm is already above {1e3 * target:.2f} mS at {bias[0]:.3f} V")
    k = above[0]
    return float(np.interp(target, gm[k - 1:k + 1], bias[k - 1:k + 1]))


def r_delta(corner):
    """The two rppd halves of the gm sensor in series, at this corner."""
    body = f"""
* R_DELTA
IDELTA 0 TOP {I_DELTA_A:g}
{trim.copy_instance(SENSOR, "XRD1", {"BIAS_HI": "TOP", "BIAS_MID": "MID", "VSS": "0"})}
{trim.copy_instance(SENSOR, "XRD2", {"BIAS_MID": "MID", "BIAS": "0", "VSS": "0"})}
.control
op
print v(top)
.endc
"""
    output = corner.run("r_delta", body)
    return trim.figure(output, r"v\(top\)") / I_DELTA_A


def core_circuit(gate_volts, bias_amps):
    """The core with Ls and its downbond on S, the top level's drain load, and DC feeds."""
    drain_load = "\n".join(trim.copy_instance(TOP, name, {"VSS": "0"}) for name in DRAIN_LOAD)
    return f"""
* SUPPLIES
VVDD VDD 0 {{vdd}}
VGATE GATE_SOURCE 0 {gate_volts:.6f}
* The gate feed is 1 Mohm, not the choke, so the impedance into G is the core's own
RFEED GATE_SOURCE G 1meg
IIN 0 G dc 0 ac 1
VRD RD 0 {RD_VOLTS:g}
IBIAS VDD BIAS {bias_amps:.6g}
{trim.copy_instance(MIRROR, "XCB", {"VSS": "0"})}

* SOURCE DEGENERATION
{trim.copy_instance(TOP, "XLS", {"VSS_RF": "S_SENSE"})}
VSENSE S_SENSE VSS_RF 0
{trim.copy_instance(TOP, "XRSB", {"VSS": "0"})}
LRF VSS_RF VSS_RF_WIRE {VSS_RF_WIRE}
RRF VSS_RF_WIRE 0 0.05

* DRAIN LOAD
{drain_load}
RLOAD RFOUT 0 50

* CASCODE GATE
{trim.copy_instance(MIRROR, "XRCAS", {"VSS": "0"})}
{trim.copy_instance(MIRROR, "XCC", {"VSS": "0"})}

* RG is held at M1's gate bias, which is the replica's LO phase
XDUT G S D CAS GATE_SOURCE RD BIAS SB VSS_RF lna_core
"""


def sweep(corner, name, gate_volts, bias_amps, start, stop, extra=""):
    """Gate sweep: gate drive, M1's gate-source voltage and current, replica drive and current.

    MR's source is M1's own S, so the coil carries both devices and M1's share is the coil's
    current less the replica's.
    """
    body = core_circuit(gate_volts, bias_amps) + f"""
.control
dc VGATE {start:.6f} {stop:.6f} {SWEEP_STEP_V:g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(g)-v(s) i(vsense)+i(vrd) v(gate_source)-v(s) i(vrd)
{extra}.endc
"""
    output = corner.run(name, body)
    table = measure.read_columns(corner.work / f"{name}.txt", 5)
    drive, m1_vgs, m1_current, replica_vgs, supply_current = table
    # VRD sources the replica's current, so its own current is negative
    return output, (drive, m1_vgs, m1_current, replica_vgs, -supply_current)


def main():
    corner = CoreCorner.from_environment()
    target = GM_TARGET_RATIO / r_delta(corner)

    # Gate bias at the target
    _, (drive, m1_vgs, m1_current, _, _) = sweep(
        corner, "search", SWEEP_START_V, 0.0, SWEEP_START_V, SWEEP_STOP_V)
    inner = slice(CHORD_POINTS, -CHORD_POINTS)
    bias = crossing(drive[inner], chord_gm(m1_vgs, m1_current), target)
    m1_amps = float(np.interp(bias, drive, m1_current))

    # Chord at the bias, and the input
    step = CHORD_POINTS * SWEEP_STEP_V
    output, (_, m1_vgs, m1_current, replica_vgs, replica_current) = sweep(
        corner, "core", bias, m1_amps / MIRROR_RATIO, bias - step, bias + step + 1e-9,
        extra=f"""ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}
let r_in = real(v(g))
print r_in
""")
    r_in = trim.figure(output, "r_in")
    if r_in == 0:
        raise trim.SimulationError("no AC response at G")
    gm_m1 = chord_gm(m1_vgs, m1_current)[0]
    gm_replica = chord_gm(replica_vgs, replica_current)[0]
    return {
        # Real part of V(G) for 1 A of AC current into G at 3.9 GHz, with Ls and its downbond on S,
        # the drain loaded as at the top level, and no choke, Cdc or Lg on the gate
        "r_in_ohm": r_in,
        "gm_m1_ms": 1e3 * gm_m1,
        "gm_target_ms": 1e3 * target,
        "replica_ratio": REPLICA_RATIO * gm_replica / gm_m1,
        "gate_v": bias,
        "m1_ma": 1e3 * m1_amps,
        "cpu_s": trim.cpu_seconds(),
    }


if __name__ == "__main__":
    trim.report("core", main)
