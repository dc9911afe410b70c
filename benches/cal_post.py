import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import measure, settling  # noqa: E402

CLOCK_NS = 100.0
TONE_START_NS = 7600.0      # VRF's delay in benches/cal.sp, where band 1's settling window ends
TONE_STOP_NS = 7620.0       # band 1 is read up to here, before BAND rises
TONE_HZ = 4e9
TONE_HB_HZ = 7e9
WINDOW_NS = 10.0            # the last 40 periods of band 1's tone
HELD_HB_NS = 20.0           # band 2's held state, the end of the run
BURST_STARTS_NS = 7645.0 + np.array([0.0, 100.0, 200.0, 260.0, 320.0, 365.0])   # VGATE_HB in benches/cal.sp
BURST_SETTLE_NS = 0.45
BURST_WINDOW_NS = 7 / (TONE_HB_HZ * 1e-9)          # seven periods
SWITCH_TOLERANCE_DB = 0.5
MEASURES = ("idd_a", "idd_hb_a", "code4_v", "code3_v", "code2_v", "code1_v", "code0_v",
            "code_hb5_v", "code_hb4_v", "code_hb3_v", "code_hb2_v", "code_hb1_v", "code_hb0_v")


def held_code(measured, names, vdd):
    """Code from the pin levels measured at the end of the run, most significant pin first."""
    code = 0
    for name in names:
        level = measured[name]
        if 0.3 * vdd < level < 0.7 * vdd:
            raise measure.MeasureError(f"{name[:-2].upper()} at {level:.3f} V is not a logic level")
        code = 2 * code + (level > 0.5 * vdd)
    return code


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (work / "run.log").read_text()
    measured = {name: measure.measured_value(log, name) for name in MEASURES}
    code = held_code(measured, [f"code{bit}_v" for bit in range(4, -1, -1)], vdd)
    code_hb = held_code(measured, [f"code_hb{bit}_v" for bit in range(5, -1, -1)], vdd)

    # SETTLING OF BAND 1, UP TO ITS TONE
    table = settling.read_table(work / "calibration.txt", settling.COLUMNS + settling.COLUMNS_HB[2:] + ("v(BAND_PIN)",))
    settled = settling.settling(table, vdd, TONE_START_NS * 1e-9, CLOCK_NS * 1e-9)
    if settled.code != code:
        raise measure.MeasureError(f"code {settled.code} at the tone's start but {code} at the end")
    if settled.reason:
        print(f"cal: settle_cycles is the run's length of {settled.run_cycles} cycles, "
              f"because {settled.reason}", file=sys.stderr)

    # SETTLING OF BAND 2, UP TO DONE
    # Q1 is powered down after DONE until BAND rises, so its held current is read at the end.
    time = table["time"]
    t_done = settling.rise_time(time, table[settling.DONE], vdd / 2)
    if t_done is None:
        raise measure.MeasureError("DONE does not rise")
    held = time >= time[-1] - HELD_HB_NS * 1e-9
    q1_held = float(np.mean(table[settling.Q1_CURRENT][held]))
    # DONE and band 2's last decision share an edge, so the code is read half a cycle later
    settled_hb = settling.settling(table, vdd, t_done, CLOCK_NS * 1e-9, settling.BAND_2, q1_held,
                                   t_done + 0.5 * CLOCK_NS * 1e-9)
    if settled_hb.code != code_hb:
        raise measure.MeasureError(f"band 2's code {settled_hb.code} at DONE but {code_hb} at the end")
    if settled_hb.reason:
        print(f"cal: settle_hb_cycles is the run's length of {settled_hb.run_cycles} cycles, "
              f"because {settled_hb.reason}", file=sys.stderr)

    # BAND 1'S TONE
    time, source, output = measure.read_columns(work / "tone.txt", 3)
    before = time <= TONE_STOP_NS * 1e-9
    gain = measure.tone_gain_db(time[before], source[before], output[before], TONE_HZ, WINDOW_NS * 1e-9)

    # BAND 2'S TONE BURSTS THROUGH THE SWITCH
    time, source, output = measure.read_columns(work / "tone_hb.txt", 3)
    t_band = settling.rise_time(table["time"], table["v(BAND_PIN)"], vdd / 2)
    if t_band is None:
        raise measure.MeasureError("BAND does not rise")
    starts = BURST_STARTS_NS * 1e-9
    gains = measure.burst_gains(time, source, output, TONE_HB_HZ, starts, BURST_SETTLE_NS * 1e-9,
                                BURST_WINDOW_NS * 1e-9)
    switch, gain_hb = measure.burst_settling(starts, gains, t_band, SWITCH_TOLERANCE_DB)

    figures = {
        "settle_cycles": settled.cycles,
        "settle_hb_cycles": settled_hb.cycles,
        "band_switch_ns": 1e9 * switch,
        "idd_ma": -1e3 * measured["idd_a"],
        "idd_hb_ma": -1e3 * measured["idd_hb_a"],
        "tran_gain_db": gain,
        "tran_gain_hb_db": gain_hb,
        "code": code,
        "code_hb": code_hb,
        "m1_ma": 1e3 * settled.m1_current,
        "q1_ma": 1e3 * q1_held,
        "cpu_s": measure.logged_value(log, r"Total analysis time \(seconds\)"),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as failure:
        print(f"cal: {failure}", file=sys.stderr)
        sys.exit(1)
