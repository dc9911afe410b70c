import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
STANDARD_TEMPERATURE = 290.0
BAND_TOLERANCE = 1e-6      # relative, so that 3e9 written as 2.9999999e9 still counts
FLOOR = 1e-15              # a perfect match reads -300 dB rather than -inf


class MeasureError(Exception):
    pass


def db20(values):
    return 20.0 * np.log10(np.maximum(np.abs(values), FLOOR))


# TOUCHSTONE
def load_network(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: Touchstone file not found")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({error})") from error
    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports}-port data, a 2-port is needed")
    if len(network.f) == 0:
        raise MeasureError(f"{path}: no frequency points")
    if not np.all(np.isfinite(network.s)) or not np.all(np.diff(network.f) > 0):
        raise MeasureError(f"{path}: non-finite values or unordered frequencies")
    return network


def band_mask(frequency, f_lo, f_hi):
    frequency = np.asarray(frequency, dtype=float)
    if not f_lo < f_hi:
        raise MeasureError(f"empty band {f_lo:g} to {f_hi:g} Hz")
    if frequency.size == 0 or frequency.min() > f_lo * (1 + BAND_TOLERANCE) \
            or frequency.max() < f_hi * (1 - BAND_TOLERANCE):
        raise MeasureError(f"data do not span {f_lo:g} to {f_hi:g} Hz")
    mask = (frequency >= f_lo * (1 - BAND_TOLERANCE)) & (frequency <= f_hi * (1 + BAND_TOLERANCE))
    if not mask.any():
        raise MeasureError(f"no point between {f_lo:g} and {f_hi:g} Hz")
    return mask


def band_figures(network, f_lo=3e9, f_hi=5e9):
    mask = band_mask(network.f, f_lo, f_hi)
    s = network.s[mask]
    return {
        "s11_max_db": float(db20(s[:, 0, 0]).max()),
        "s21_min_db": float(db20(s[:, 1, 0]).min()),
        "s22_max_db": float(db20(s[:, 1, 1]).max()),
        "s21_ripple_db": float(np.ptp(db20(s[:, 1, 0]))),
    }


def s21_db_at(network, frequency):
    """S21 in dB, interpolated linearly in dB between points."""
    if not network.f[0] <= frequency <= network.f[-1]:
        raise MeasureError(f"{frequency:g} Hz is outside the data, "
                           f"{network.f[0]:g} to {network.f[-1]:g} Hz")
    return float(np.interp(frequency, network.f, db20(network.s[:, 1, 0])))


# NODE IMPEDANCE
def branch_current(y_near, y_far, v_near, v_far):
    """Current that a two-port branch pushes into its near node, from its Y-parameters."""
    return -(y_near * v_near + y_far * v_far)


def impedance_into(voltage, fed_currents):
    """Impedance that a node presents once the branches feeding it are taken away.

    By KCL the currents that those branches push into the node all flow into what is left,
    so the rest of the node looks like the node voltage over their sum.
    """
    total = sum(fed_currents)
    if not np.isfinite(voltage) or not np.isfinite(total) or abs(total) == 0:
        raise MeasureError(f"no impedance from {voltage} V and {total} A")
    return voltage / total


def mu(network):
    """Edwards-Sinsky mu, the distance from the centre of the load plane to its nearest unstable point."""
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(network, f_lo=0.1e9, f_hi=20e9):
    mask = band_mask(network.f, f_lo, f_hi)
    return float(mu(network)[mask].min())


# NOISE
def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def load_noise(path):
    """Frequency and inoise_spectrum from an ngspice wrdata table.

    The table has two columns, or any number under a wr_vecnames header
    that names inoise_spectrum.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: noise table not found")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty noise table")

    column, width = 1, 2
    if not all(is_number(token) for token in rows[0]):
        header = rows.pop(0)
        if "inoise_spectrum" not in header:
            raise MeasureError(f"{path}: no inoise_spectrum column in '{' '.join(header)}'")
        column, width = header.index("inoise_spectrum"), len(header)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    for number, row in enumerate(rows, start=1):
        if len(row) != width or not all(is_number(token) for token in row):
            raise MeasureError(f"{path}: garbled row {number}: '{' '.join(row)}'")

    table = np.array(rows, dtype=float)
    frequency = table[:, 0]
    inoise = table[:, column]
    if not (np.all(np.isfinite(table)) and np.all(frequency > 0) and np.all(inoise > 0)):
        raise MeasureError(f"{path}: non-finite, zero or negative values")
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError(f"{path}: frequencies not increasing")
    return frequency, inoise


def nf_db(inoise, source_resistance=50.0):
    """Noise figure from input-referred noise in V/sqrt(Hz), source resistor at 290 K."""
    source = 4 * BOLTZMANN * STANDARD_TEMPERATURE * source_resistance
    return 10 * np.log10(np.asarray(inoise, dtype=float) ** 2 / source)


def nf_max_db(frequency, inoise, f_lo=3e9, f_hi=5e9, source_resistance=50.0):
    mask = band_mask(frequency, f_lo, f_hi)
    return float(nf_db(np.asarray(inoise)[mask], source_resistance).max())


# CORNER SETS
def checked_values(values):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"non-finite value in {values}")
    return values


def worst(values, sense):
    values = checked_values(values)
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"worst case must be 'max' or 'min', not {sense!r}")


def spread(values):
    values = checked_values(values)
    return max(values) - min(values)


# TRANSIENT RECORDS
def logged_value(log, name):
    """Last value printed as 'name = number' in a simulator log; NAME is a regular expression."""
    matches = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if not matches:
        raise MeasureError(f"no value of {name} in the log")
    if not is_number(matches[-1]) or not math.isfinite(float(matches[-1])):
        raise MeasureError(f"{name} reads '{matches[-1]}', not a number")
    return float(matches[-1])


def measured_value(log, name):
    """Value of the measure NAME, failing if ngspice reported that measure as failed anywhere.

    A failed measure keeps the value of an earlier run, so a value in the log alone proves nothing.
    """
    failure = rf"(?im)^.*\b{name}\b.*\bfailed\b|^\s*error: measure\s+{name}\b"
    if re.search(failure, log):
        raise MeasureError(f"measure {name} failed")
    return logged_value(log, name)


def read_named_table(path, check_names=None):
    """Header and rows of a wrdata table written with wr_singlescale and wr_vecnames.

    CHECK_NAMES, when given, sees the header before any row is read and raises on a wrong one.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: table not found")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty table")
    names = rows.pop(0)
    if check_names:
        check_names(names)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names) or not all(is_number(token) for token in row):
            raise MeasureError(f"{path}: garbled line {number}: '{' '.join(row)}'")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: non-finite values or time not increasing")
    return names, data


def rising_crossings(time, values, level):
    """Times at which VALUES rises through LEVEL, interpolated between samples."""
    above = values > level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    return np.array([np.interp(level, values[index:index + 2], time[index:index + 2])
                     for index in starts])


def read_columns(path, count):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: table not found")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if rows and not all(is_number(token) for token in rows[0]):
        rows.pop(0)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    for number, row in enumerate(rows, start=1):
        if len(row) != count or not all(is_number(token) for token in row):
            raise MeasureError(f"{path}: garbled row {number}: '{' '.join(row)}'")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)) or not np.all(np.diff(table[:, 0]) > 0):
        raise MeasureError(f"{path}: non-finite values or time not increasing")
    return tuple(table.T)


def tone_amplitude(time, values, frequency):
    """Peak amplitude at FREQUENCY over the whole record, which must hold whole periods.

    The record may have uneven steps, so the Fourier integral is taken by the trapezoid rule.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    span = time[-1] - time[0]
    periods = span * frequency
    if span <= 0 or periods < 1:
        raise MeasureError(f"record of {span:g} s is shorter than a period at {frequency:g} Hz")
    phasor = values * np.exp(-2j * np.pi * frequency * time)
    integral = np.sum(0.5 * (phasor[1:] + phasor[:-1]) * np.diff(time))
    return float(2 * abs(integral) / span)


def tone_gain_db(time, source, output, frequency, window):
    """Transducer gain of a tone into a matched load: output against half the source EMF."""
    time = np.asarray(time, dtype=float)
    keep = time >= time[-1] - window * (1 + 1e-9)
    if keep.sum() < 2:
        raise MeasureError("no samples in the tone window")
    source_amplitude = tone_amplitude(time[keep], np.asarray(source)[keep], frequency)
    if source_amplitude <= 0:
        raise MeasureError("no source tone in the window")
    output_amplitude = tone_amplitude(time[keep], np.asarray(output)[keep], frequency)
    return float(db20(2 * output_amplitude / source_amplitude))


def burst_gains(time, source, output, frequency, starts, settle, window):
    """Gain of each tone burst, over WINDOW seconds that begin SETTLE after each of STARTS."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    periods = window * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"a window of {window:g} s holds no whole number of periods at {frequency:g} Hz")
    gains = []
    for start in starts:
        first, last = start + settle, start + settle + window
        if first < time[0] or last > time[-1]:
            raise MeasureError(f"the burst at {start:g} s lies outside the record")
        grid = first + np.arange(32 * round(periods) + 1) / (32 * frequency)
        source_amplitude = tone_amplitude(grid, np.interp(grid, time, source), frequency)
        if source_amplitude <= 0:
            raise MeasureError(f"no source tone in the burst at {start:g} s")
        gains.append(float(db20(2 * tone_amplitude(grid, np.interp(grid, time, output), frequency)
                                / source_amplitude)))
    return np.array(gains)


def burst_settling(starts, gains, origin, tolerance_db=0.5, agreement_db=0.1):
    """Time from ORIGIN to the first burst from which every gain stays within TOLERANCE_DB of the last.

    The gain may have settled at any time since the burst before, so the figure is an upper
    bound with the bursts' spacing as its resolution. The last two bursts must agree within
    AGREEMENT_DB, or the record ends before the gain has settled. Returns the time and the
    settled gain.
    """
    starts = np.asarray(starts, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if starts.size < 2 or starts.size != gains.size or np.any(np.diff(starts) <= 0):
        raise MeasureError("the bursts are fewer than two, unequal in number to the gains, or out of order")
    if not np.all(np.isfinite(gains)):
        raise MeasureError("a burst's gain is not a number")
    final = gains[-1]
    if abs(gains[-2] - final) > agreement_db:
        raise MeasureError(f"the last two bursts differ by {abs(gains[-2] - final):.3f} dB, so the gain "
                           "has not settled within the record")
    outside = np.flatnonzero(np.abs(gains - final) > tolerance_db)
    first = outside[-1] + 1 if outside.size else 0
    return float(max(starts[first] - origin, 0.0)), float(final)


def cycles_between(start, end, period):
    """Clock cycles from START to END, a part cycle counted whole."""
    if not end > start:
        raise MeasureError(f"end {end:g} s is not after start {start:g} s")
    return int(math.ceil((end - start) / period - 1e-9))


def emf_amplitude(power_dbm, source_resistance=50.0):
    """Peak EMF of a source that makes POWER_DBM available into a matched load."""
    return math.sqrt(8 * source_resistance * 1e-3 * 10 ** (power_dbm / 10))


def iip3_dbm(tone_dbm, fundamental, product):
    """Input third-order intercept from output amplitudes of a fundamental and its IM3 product."""
    if not fundamental > product > 0:
        raise MeasureError(f"IM3 product {product:g} is not below the fundamental {fundamental:g}")
    return float(tone_dbm + 10 * math.log10(fundamental / product))


# COMMAND LINE
def rf_figures(touchstone, noise_table):
    network = load_network(touchstone)
    figures = band_figures(network)
    figures["mu_min"] = mu_min(network)
    figures["s21_4g_db"] = s21_db_at(network, 4e9)
    figures["nf_max_db"] = nf_max_db(*load_noise(noise_table))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m incalna.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    rf = commands.add_parser("rf", help="S-parameter and noise figures of the amplifier")
    rf.add_argument("touchstone")
    rf.add_argument("noise_table")
    arguments = parser.parse_args(argv)

    try:
        figures = rf_figures(arguments.touchstone, arguments.noise_table)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name in ("s11_max_db", "s21_min_db", "s22_max_db", "mu_min", "s21_4g_db", "nf_max_db"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
