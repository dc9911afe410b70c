import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from incalna import measure  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


BLOCKER_HZ = 2.4e9


def s_parameter_plot(run_folder, output):
    """S11, S21, S22 and NF of the calibrated amplifier at each corner of one sign-off run."""
    figure, (gain, noise) = plt.subplots(1, 2, figsize=(9, 3.8))
    for corner in CORNERS:
        folder = Path(run_folder) / corner
        network = measure.load_network(folder / "cal.s2p")
        frequency, inoise = measure.load_noise(folder / "noise.txt")
        keep = network.f <= 8e9
        line, = gain.plot(network.f[keep] / 1e9, measure.db20(network.s[keep, 1, 0]), label=f"S21 {corner}")
        colour = line.get_color()
        gain.plot(network.f[keep] / 1e9, measure.db20(network.s[keep, 0, 0]), "--", color=colour,
                  linewidth=0.8, label=f"S11 {corner}")
        gain.plot(network.f[keep] / 1e9, measure.db20(network.s[keep, 1, 1]), ":", color=colour,
                  linewidth=0.8, label=f"S22 {corner}")
        gain.plot(BLOCKER_HZ / 1e9, measure.s21_db_at(network, BLOCKER_HZ), "o", color=colour, markersize=3)
        noise.plot(frequency / 1e9, measure.nf_db(inoise), label=corner)
    gain.axvline(BLOCKER_HZ / 1e9, color="0.5", linewidth=0.6)
    gain.set_ylim(-35, 20)
    gain.annotate("2.4 GHz", (BLOCKER_HZ / 1e9, gain.get_ylim()[0] + 1), fontsize=7, rotation=90,
                  ha="right", va="bottom")

    for axis in (gain, noise):
        axis.axvspan(3, 5, color="0.92")
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    gain.set_ylabel("dB")
    gain.set_title("S-parameters, calibrated, extracted core", fontsize=9)
    gain.legend(fontsize=5, ncol=3)
    noise.set_ylabel("NF (dB)")
    noise.set_ylim(0, 5)
    noise.set_title("Noise figure, source at 290 K, extracted core", fontsize=9)
    noise.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def calibration_plot(run_folder, output):
    """Code, the two held levels and the supply current of one cal run against time."""
    # the last column, M1's current, is bench cal's settling figure and is not drawn
    columns = measure.read_columns(Path(run_folder) / "calibration.txt", 12)
    time, pgood, done, *bits, hold_lo, hold_hi, supply = columns[:11]
    vdd = max(np.max(pgood), 1e-3)
    code = sum((level > vdd / 2).astype(int) << (4 - index) for index, level in enumerate(bits))
    keep = time <= 5.3e-6
    microseconds = time[keep] * 1e6

    figure, (codes, holds, current) = plt.subplots(3, 1, figsize=(7, 5.4), sharex=True)
    codes.step(microseconds, code[keep], where="post", label="code")
    codes.plot(microseconds, 31 * (pgood[keep] > vdd / 2), "--", linewidth=0.8, label="PGOOD")
    codes.plot(microseconds, 31 * (done[keep] > vdd / 2), ":", linewidth=0.8, label="DONE")
    codes.set_ylabel("code")
    codes.set_ylim(-1, 33)
    codes.legend(fontsize=7, loc="center right")
    codes.set_title("Calibration from power-up at tt, extracted core, logic in co-simulation", fontsize=9)
    holds.plot(microseconds, hold_lo[keep], label="hold LO")
    holds.plot(microseconds, hold_hi[keep], label="hold HI")
    holds.set_ylabel("V")
    holds.set_ylim(0.55, 0.95)
    holds.legend(fontsize=7)
    current.plot(microseconds, -1e3 * supply[keep])
    current.set_ylabel("supply (mA)")
    current.set_xlabel("time (us)")
    for axis in (codes, holds, current):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m incalna.plots")
    parser.add_argument("kind", choices=("rf", "cal"))
    parser.add_argument("run_folder", help="the rf bench's folder, or one corner's cal folder, of a sign-off run")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    plot = {"rf": s_parameter_plot, "cal": calibration_plot}[arguments.kind]
    try:
        plot(arguments.run_folder, arguments.output)
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
