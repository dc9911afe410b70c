import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import p1db  # noqa: E402
from incalna import linearity, measure, trim  # noqa: E402

TONE_HZ = 4e9
TONE_DBM = -40.0       # available power
BLOCKER_HZ = 2.4e9
BLOCKER_DBM = -20.0
WINDOW_NS = 1.25       # whole periods of both tones and of every product between them (0.8 GHz apart)
SETTLED_DB = 0.01

# The tone starts from rest and is read over 2.5 to 5 ns. The blocker's ramp at 5 ns rings the
# input and drain networks near 4 GHz, 20 dB over the tone, and at tt a window from 0.75 ns after
# the ramp read the tone's gain 0.16 dB high. The blocked windows therefore start 2 ns after the
# ramp, where they agreed with a window 25 ns later within 0.002 dB.
ALONE_END_NS = 5.0
BLOCKED_END_NS = 10.0


def main():
    corner = trim.Corner.from_environment()
    code, _ = trim.search(corner)
    search_cpu = trim.cpu_seconds()

    tone = [(0.0, measure.emf_amplitude(TONE_DBM, p1db.SOURCE_OHMS))]
    blocker = [(ALONE_END_NS, measure.emf_amplitude(BLOCKER_DBM, p1db.SOURCE_OHMS))]
    record = p1db.stepped_tones(corner, code, "blocker", [(TONE_HZ, tone), (BLOCKER_HZ, blocker)],
                                BLOCKED_END_NS)

    gains, changes = {}, []
    for label, end in (("alone", ALONE_END_NS), ("blocked", BLOCKED_END_NS)):
        early, late = p1db.window_gains(record, end, TONE_HZ, WINDOW_NS, others=[BLOCKER_HZ])
        print(f"4 GHz gain {label}: {late:.4f} dB, window before {early:.4f} dB")
        gains[label], change = linearity.settled_gain(early, late, SETTLED_DB)
        changes.append(abs(change))

    return {
        "blocker_loss_db": linearity.blocker_loss_db(gains["alone"], gains["blocked"]),
        "gain_4g_db": gains["alone"],
        "gain_4g_blocked_db": gains["blocked"],
        "settle_db": max(changes),
        "code": code,
        "search_cpu_s": search_cpu,
        "cpu_s": trim.cpu_seconds(),
    }


if __name__ == "__main__":
    trim.report("blocker", main)
