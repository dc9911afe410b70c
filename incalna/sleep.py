import numpy as np

from incalna.measure import MeasureError, burst_gains, burst_settling
from incalna.settling import CODE_PINS, CODE_PINS_HB, code_at


def sleep_current_ua(supply_means):
    """Largest current drawn in the sleep windows, in uA, from the supply source's mean branch currents.

    A source that delivers current carries a negative branch current in ngspice.
    """
    values = np.asarray(supply_means, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("a sleep window has no mean supply current")
    return float(-1e6 * values.min())


def held_codes(table, times, vdd):
    """Both codes at each of TIMES; they must not change across the record."""
    codes = code_at(table, np.asarray(times, dtype=float), vdd, CODE_PINS)
    codes_hb = code_at(table, np.asarray(times, dtype=float), vdd, CODE_PINS_HB)
    if np.any(codes != codes[0]) or np.any(codes_hb != codes_hb[0]):
        raise MeasureError(f"the codes moved across sleep: band 1 {codes.tolist()}, band 2 {codes_hb.tolist()}")
    return int(codes[0]), int(codes_hb[0])


def wake_time(time, source, output, frequency, starts, origin, settle, periods, tolerance_db=0.5, least_gain_db=0.0):
    """Time from ORIGIN until the gain of tone bursts at STARTS stays within TOLERANCE_DB of the last.

    Each burst is read over PERIODS periods from SETTLE after its start. Returns the time and the
    settled gain. A band that stayed asleep would settle at once on its loss, so a settled gain
    under LEAST_GAIN_DB fails.
    """
    gains = burst_gains(time, source, output, frequency, starts, settle, periods / frequency)
    delay, gain = burst_settling(starts, gains, origin, tolerance_db)
    if gain < least_gain_db:
        raise MeasureError(f"the gain after the wake settles at {gain:.1f} dB, so the band did not wake")
    return delay, gain
