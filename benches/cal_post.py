import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import measure, settling  # noqa: E402

CLOCK_NS = 100.0
TONE_START_NS = 5500.0   # VRF's delay in benches/cal.sp, where the settling window ends
TONE_HZ = 4e9
WINDOW_NS = 10.0         # the last 40 periods of the tone
MEASURES = ("idd_a", "code4_v", "code3_v", "code2_v", "code1_v", "code0_v")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (work / "run.log").read_text()
    measured = {name: measure.measured_value(log, name) for name in MEASURES}

    # CODE AFTER THE TONE
    bits = [measured[f"code{bit}_v"] for bit in range(5)]
    for bit, level in enumerate(bits):
        if 0.3 * vdd < level < 0.7 * vdd:
            raise measure.MeasureError(f"CODE{bit} at {level:.3f} V is not a logic level")
    code = sum(1 << bit for bit, level in enumerate(bits) if level > 0.5 * vdd)

    # SETTLING
    table = settling.read_table(work / "calibration.txt")
    settled = settling.settling(table, vdd, TONE_START_NS * 1e-9, CLOCK_NS * 1e-9)
    if settled.code != code:
        raise measure.MeasureError(f"code {settled.code} at the tone's start but {code} after it")
    if settled.reason:
        print(f"cal: settle_cycles is the run's length of {settled.run_cycles} cycles, "
              f"because {settled.reason}", file=sys.stderr)

    # TONE
    time, source, output = measure.read_columns(work / "tone.txt", 3)
    gain = measure.tone_gain_db(time, source, output, TONE_HZ, WINDOW_NS * 1e-9)

    figures = {
        "settle_cycles": settled.cycles,
        "idd_ma": -1e3 * measured["idd_a"],
        "tran_gain_db": gain,
        "code": code,
        "m1_ma": 1e3 * settled.m1_current,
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
