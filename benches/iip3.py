import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import measure, trim  # noqa: E402

CENTRE_HZ = 4e9
# Tones 20 MHz apart, so a 100 ns window holds whole periods of both tones and both products. With
# 10 MHz and 200 ns the run took 26 minutes of CPU at tt once band 2 was built, and under a full
# CI it passed the bench's 30 minutes.
OFFSET_HZ = 10e6
TONE_DBM = -25.0       # available power of each tone
SOURCE_OHMS = 50.0
SETTLE_NS = 50.0
WINDOW_NS = 100.0      # a whole number of periods of both tones and both products


def two_tone(corner, code):
    amplitude = measure.emf_amplitude(TONE_DBM, SOURCE_OHMS)
    low, high = CENTRE_HZ - OFFSET_HZ, CENTRE_HZ + OFFSET_HZ
    stop = SETTLE_NS + WINDOW_NS
    body = corner.levels(code, pd=1) + f"""
* TWO TONES
VLOW RF_SOURCE MID dc 0 SIN(0 {amplitude:g} {low:g})
VHIGH MID 0 dc 0 SIN(0 {amplitude:g} {high:g})
RSRC RF_SOURCE RFIN {SOURCE_OHMS:g}
RLOAD RFOUT 0 50
.control
tran 5p {stop:g}n 0 5p
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt v(RFOUT)
.endc
"""
    corner.run("two_tone", body)
    time, output = measure.read_columns(corner.work / "two_tone.txt", 2)
    keep = time >= SETTLE_NS * 1e-9
    return time[keep], output[keep]


def main():
    corner = trim.Corner.from_environment()
    code, _ = trim.search(corner)
    time, output = two_tone(corner, code)
    low, high = CENTRE_HZ - OFFSET_HZ, CENTRE_HZ + OFFSET_HZ
    fundamental = [measure.tone_amplitude(time, output, f) for f in (low, high)]
    products = [measure.tone_amplitude(time, output, f) for f in (2 * low - high, 2 * high - low)]
    return {
        "iip3_dbm": measure.iip3_dbm(TONE_DBM, min(fundamental), max(products)),
        "code": code,
        "cpu_s": trim.cpu_seconds(),
    }


if __name__ == "__main__":
    trim.report("iip3", main)
