import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import linearity, measure, trim  # noqa: E402
from incalna.measure import MeasureError  # noqa: E402

TONE_HZ = 4e9
SOURCE_OHMS = 50.0
LEVELS_DBM = (-30.0, -18.0, -15.0, -12.0, -9.0, -6.0, -3.0)    # available power
STEP = "10p"
RAMP_NS = 0.5

# The amplitude step rings the two-section input and the supply wire for a few nanoseconds, and a
# 0.5 ns window still read 0.08 dB of that at ff_cold. Each level is therefore held 5 ns: the
# ramp, 2 ns for the networks to ring out, and two windows of five periods that must agree. The
# first starts the tone from rest.
FIRST_HOLD_NS = 5.5
HOLD_NS = 5.0
WINDOW_NS = 1.25     # five periods
SETTLED_DB = 0.05


def envelope(steps):
    """PWL text from (start_ns, amplitude) steps, each reached by a ramp of RAMP_NS; zero before the first."""
    points, level = [], 0.0
    for start, amplitude in steps:
        points += [(start, level), (start + RAMP_NS, amplitude)]
        level = amplitude
    return "PWL(" + " ".join(f"{time:g}n {value:.6g}" for time, value in points) + ")"


def check_names(names):
    if [name.lower() for name in names] != ["time", "v(emf)", "v(rfout)"]:
        raise MeasureError(f"unexpected columns {' '.join(names)}")


def stepped_tones(corner, code, name, tones, stop_ns):
    """Transient with tones from a 50 ohm source at RFIN into 50 ohm at RFOUT, sensor down.

    TONES holds (frequency, steps), where steps are (start_ns, amplitude of the EMF). Returns
    the time, the source's EMF and the output.
    """
    lines, terms = ["* STEPPED TONES"], []
    for index, (frequency, steps) in enumerate(tones):
        lines.append(f"VENVELOPE{index} ENVELOPE{index} 0 {envelope(steps)}")
        terms.append(f"v(ENVELOPE{index}) * sin({2 * math.pi * frequency:.12g} * time)")
    body = corner.levels(code, pd=1) + "\n".join(lines) + f"""
BSOURCE EMF 0 V = {' + '.join(terms)}
RSOURCE EMF RFIN {SOURCE_OHMS:g}
RLOAD RFOUT 0 50
.control
tran {STEP} {stop_ns:g}n 0 {STEP}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(EMF) v(RFOUT)
.endc
"""
    corner.run(name, body)
    _, data = measure.read_named_table(corner.work / f"{name}.txt", check_names)
    return data.T


def window_gains(record, end_ns, frequency, window_ns, others=()):
    """Gains over the two windows that end at END_NS: the earlier, then the later."""
    time, source, output = record
    windows = [(end_ns - 2 * window_ns, end_ns - window_ns), (end_ns - window_ns, end_ns)]
    return [linearity.window_gain_db(time, source, output, frequency, 1e-9 * start, 1e-9 * stop, others)
            for start, stop in windows]


def main():
    corner = trim.Corner.from_environment()
    code, _ = trim.search(corner)
    search_cpu = trim.cpu_seconds()

    # ONE TRANSIENT OVER THE LEVELS
    starts = [0.0] + [FIRST_HOLD_NS + HOLD_NS * index for index in range(len(LEVELS_DBM) - 1)]
    ends = starts[1:] + [starts[-1] + HOLD_NS]
    steps = [(start, measure.emf_amplitude(level, SOURCE_OHMS)) for start, level in zip(starts, LEVELS_DBM)]
    record = stepped_tones(corner, code, "p1db", [(TONE_HZ, steps)], ends[-1])

    gains, changes = [], []
    for level, end in zip(LEVELS_DBM, ends):
        early, late = window_gains(record, end, TONE_HZ, WINDOW_NS)
        print(f"level {level:g} dBm: gain {late:.4f} dB, window before {early:.4f} dB")
        gain, change = linearity.settled_gain(early, late, SETTLED_DB)
        gains.append(gain)
        changes.append(abs(change))
    p1db, small = linearity.compression_point(LEVELS_DBM, gains)

    return {
        "p1db_dbm": p1db,
        "gain_small_db": small,
        "gain_top_db": gains[-1],
        "settle_db": max(changes),
        "code": code,
        "search_cpu_s": search_cpu,
        "cpu_s": trim.cpu_seconds(),
    }


if __name__ == "__main__":
    trim.report("p1db", main)
