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
WLAN_HZ = 5.5e9


def s_parameter_plot(run_folder, output, band=(3, 5), marker=BLOCKER_HZ, stop=8e9, title="band 1",
                     netlist="extracted core"):
    """S11, S21, S22 and NF of one calibrated band at each corner of one sign-off run."""
    figure, (gain, noise) = plt.subplots(1, 2, figsize=(9, 3.8))
    for corner in CORNERS:
        folder = Path(run_folder) / corner
        network = measure.load_network(folder / "cal.s2p")
        frequency, inoise = measure.load_noise(folder / "noise.txt")
        keep = network.f <= stop
        line, = gain.plot(network.f[keep] / 1e9, measure.db20(network.s[keep, 1, 0]), label=f"S21 {corner}")
        colour = line.get_color()
        gain.plot(network.f[keep] / 1e9, measure.db20(network.s[keep, 0, 0]), "--", color=colour,
                  linewidth=0.8, label=f"S11 {corner}")
        gain.plot(network.f[keep] / 1e9, measure.db20(network.s[keep, 1, 1]), ":", color=colour,
                  linewidth=0.8, label=f"S22 {corner}")
        gain.plot(marker / 1e9, measure.s21_db_at(network, marker), "o", color=colour, markersize=3)
        noise.plot(frequency / 1e9, measure.nf_db(inoise), label=corner)
    gain.axvline(marker / 1e9, color="0.5", linewidth=0.6)
    gain.set_ylim(-35, 20)
    gain.annotate(f"{marker / 1e9:g} GHz", (marker / 1e9, gain.get_ylim()[0] + 1), fontsize=7, rotation=90,
                  ha="right", va="bottom")

    for axis in (gain, noise):
        axis.axvspan(*band, color="0.92")
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    gain.set_ylabel("dB")
    gain.set_title(f"S-parameters of {title}, calibrated, {netlist}", fontsize=9)
    gain.legend(fontsize=5, ncol=3)
    noise.set_ylabel("NF (dB)")
    noise.set_ylim(0, 5)
    noise.set_title(f"Noise figure, source at 290 K, {netlist}", fontsize=9)
    noise.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def calibration_plot(run_folder, output):
    """Code, the two held levels and the supply current of one cal run against time."""
    # the last two columns, M1's and Q1's currents, are bench cal's settling figures and are not drawn
    columns = measure.read_columns(Path(run_folder) / "calibration.txt", 20)
    time, pgood, done, band, *bits = columns[:15]
    hold_lo, hold_hi, supply = columns[15:18]
    vdd = max(np.max(pgood), 1e-3)
    code = sum((level > vdd / 2).astype(int) << (4 - index) for index, level in enumerate(bits[:5]))
    code_hb = sum((level > vdd / 2).astype(int) << (5 - index) for index, level in enumerate(bits[5:]))
    keep = time <= 7.6e-6
    microseconds = time[keep] * 1e6

    figure, (codes, holds, current) = plt.subplots(3, 1, figsize=(7, 5.4), sharex=True)
    codes.step(microseconds, code[keep], where="post", label="CODE")
    codes.step(microseconds, code_hb[keep], where="post", label="CODE_HB")
    codes.plot(microseconds, 63 * (pgood[keep] > vdd / 2), "--", linewidth=0.8, label="PGOOD")
    codes.plot(microseconds, 63 * (done[keep] > vdd / 2), ":", linewidth=0.8, label="DONE")
    codes.set_ylabel("code")
    codes.set_ylim(-1, 65)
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
    parser.add_argument("kind", choices=("rf", "rf_hb", "cal"))
    parser.add_argument("run_folder", help="the rf bench's folder, or one corner's cal folder, of a sign-off run")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    plot = {
        "rf": s_parameter_plot,
        "rf_hb": lambda folder, output: s_parameter_plot(folder, output, (6, 8), WLAN_HZ, 12e9, "band 2",
                                                      "schematic"),
        "cal": calibration_plot,
    }[arguments.kind]
    try:
        plot(arguments.run_folder, arguments.output)
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
