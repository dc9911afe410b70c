import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import measure  # noqa: E402

CLOCK_NS = 100.0
TONE_HZ = 4e9
WINDOW_NS = 10.0   # the last 40 periods of the tone


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (work / "run.log").read_text()

    t_pgood = measure.logged_value(log, "t_pgood")
    t_done = measure.logged_value(log, "t_done")
    bits = [measure.logged_value(log, f"code{bit}_v") for bit in range(5)]
    for bit, level in enumerate(bits):
        if 0.3 * vdd < level < 0.7 * vdd:
            raise measure.MeasureError(f"CODE{bit} at {level:.3f} V is not a logic level")
    code = sum(1 << bit for bit, level in enumerate(bits) if level > 0.5 * vdd)

    time, source, output = measure.read_columns(work / "tone.txt", 3)
    gain = measure.tone_gain_db(time, source, output, TONE_HZ, WINDOW_NS * 1e-9)

    figures = {
        "settle_cycles": measure.cycles_between(t_pgood, t_done, CLOCK_NS * 1e-9),
        "idd_ma": -1e3 * measure.logged_value(log, "idd_a"),
        "tran_gain_db": gain,
        "code": code,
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
