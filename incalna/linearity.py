import numpy as np

from incalna.measure import MeasureError, db20, tone_amplitude

WHOLE_TOLERANCE = 1e-6    # periods, so that a window written in ns still counts as whole
POINTS_PER_PERIOD = 64
SOURCE_FLOOR = 1e-6       # volts; a window without the tone would read a gain from noise


def numbers(values, what):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} are not numbers ({error})") from None


def whole_periods(span, frequency):
    periods = span * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > WHOLE_TOLERANCE:
        raise MeasureError(f"window of {span:g} s holds {periods:.6g} periods at {frequency:g} Hz")
    return whole


def window_gain_db(time, source, output, frequency, start, stop, others=()):
    """Transducer gain of a tone over START to STOP: the output against half the source EMF.

    The window must hold whole periods of the tone and of any OTHERS (frequencies of other tones
    in the record). The record is resampled onto an even grid across it, because the simulator's
    own time points rarely fall on the window's ends.
    """
    time, source, output = (numbers(values, name) for values, name in
                            ((time, "times"), (source, "source values"), (output, "output values")))
    if not (time.ndim == 1 and time.shape == source.shape == output.shape and time.size >= 2):
        raise MeasureError("time, source and output must be columns of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(source)) and np.all(np.isfinite(output))):
        raise MeasureError("non-finite value in the record")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time is not increasing")
    if not (frequency > 0 and stop > start):
        raise MeasureError(f"no window at {frequency:g} Hz from {start:g} to {stop:g} s")
    slack = WHOLE_TOLERANCE / frequency
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record, "
                           f"{time[0]:g} to {time[-1]:g} s")

    whole = whole_periods(stop - start, frequency)
    for other in others:
        whole_periods(stop - start, other)

    grid = np.linspace(start, stop, whole * POINTS_PER_PERIOD + 1)
    source_amplitude = tone_amplitude(grid, np.interp(grid, time, source), frequency)
    output_amplitude = tone_amplitude(grid, np.interp(grid, time, output), frequency)
    if not source_amplitude > SOURCE_FLOOR:
        raise MeasureError(f"no source tone at {frequency:g} Hz in the window")
    return float(db20(2 * output_amplitude / source_amplitude))


def checked_curve(input_dbm, gain_db):
    input_dbm = numbers(input_dbm, "input levels")
    gain_db = numbers(gain_db, "gains")
    if input_dbm.ndim != 1 or input_dbm.shape != gain_db.shape:
        raise MeasureError("input levels and gains must be lists of one length")
    if input_dbm.size < 2:
        raise MeasureError("a compression curve needs two levels or more")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(gain_db))):
        raise MeasureError("non-finite value in the compression curve")
    if not np.all(np.diff(input_dbm) > 0):
        raise MeasureError("input levels are not increasing")
    return input_dbm, gain_db


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input level at which the gain first lies DROP_DB under that of the lowest level.

    Returns that level, interpolated linearly between the two levels around it, and the gain at
    the lowest level, taken as the small-signal gain.
    """
    input_dbm, gain_db = checked_curve(input_dbm, gain_db)
    if not drop_db > 0:
        raise MeasureError(f"a compression of {drop_db:g} dB is not a drop")
    small = float(gain_db[0])
    target = small - drop_db
    below = np.nonzero(gain_db <= target)[0]
    if below.size == 0:
        raise MeasureError(f"the gain falls by {small - gain_db.min():.3g} dB at most up to "
                           f"{input_dbm[-1]:g} dBm, never by {drop_db:g} dB")
    index = int(below[0])
    low, high = gain_db[index - 1], gain_db[index]
    fraction = (low - target) / (low - high)
    return float(input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1])), small


def blocker_loss_db(gain_alone_db, gain_blocked_db):
    """Gain lost under the blocker: positive when the blocker lowers the gain."""
    values = numbers([gain_alone_db, gain_blocked_db], "gains")
    if values.shape != (2,) or not np.all(np.isfinite(values)):
        raise MeasureError(f"non-finite gain in {values}")
    return float(values[0] - values[1])


def settled_gain(early_db, late_db, tolerance_db):
    """Gain of the later of two windows in a row, once it lies within TOLERANCE_DB of the earlier.

    Returns the later gain and the difference, later minus earlier.
    """
    values = numbers([early_db, late_db], "gains")
    if values.shape != (2,) or not np.all(np.isfinite(values)):
        raise MeasureError(f"non-finite gain in {values}")
    change = float(values[1] - values[0])
    if abs(change) > tolerance_db:
        raise MeasureError(f"the gain moved by {change:+.4f} dB from one window to the next, "
                           f"more than {tolerance_db:g} dB, so the level has not settled")
    return float(values[1]), change
