from dataclasses import dataclass

import numpy as np

from incalna.measure import MeasureError, cycles_between, read_named_table, rising_crossings

# M1 carries 32 times MB's current, and MB carries the DAC's IOUT plus I_delta. Beside the code,
# the held current holds the DAC's fixed leg of 4 units and its half-unit leg, which PD steers
# into IOUT (netlist/bias_dac.spice), and I_delta's 7 units (netlist/gm_sensor.spice).
OFFSET_UNITS = 11.5
TOP_CODE = 31

PGOOD = "v(PGOOD_PIN)"
DONE = "v(DONE)"
CODE_PINS = ("v(CODE4)", "v(CODE3)", "v(CODE2)", "v(CODE1)", "v(CODE0)")
M1_CURRENT = "l.xdut.xls.l1#branch"
COLUMNS = (PGOOD, DONE, *CODE_PINS, M1_CURRENT)

# Q1 carries 16 times QB's current, and QB carries band 2's IOUT alone, because I_delta enters
# the top of its string and leaves at the foot. Beside the code, that holds the fixed leg of 47
# steps and the one-step rounding leg (netlist/hbt_bias.spice).
OFFSET_STEPS_HB = 48.0
TOP_CODE_HB = 63
CODE_PINS_HB = tuple(f"v(CODE_HB{bit})" for bit in range(5, -1, -1))
Q1_CURRENT = "l.xdut.xld_hb.l1#branch"
COLUMNS_HB = (PGOOD, DONE, *CODE_PINS_HB, Q1_CURRENT)


@dataclass(frozen=True)
class Band:
    code_pins: tuple
    current: str
    offset_steps: float
    top_code: int
    device: str


BAND_1 = Band(CODE_PINS, M1_CURRENT, OFFSET_UNITS, TOP_CODE, "M1")
BAND_2 = Band(CODE_PINS_HB, Q1_CURRENT, OFFSET_STEPS_HB, TOP_CODE_HB, "Q1")


@dataclass(frozen=True)
class Settling:
    cycles: int             # the figure
    run_cycles: int
    code: int               # final code
    m1_current: float       # final M1 current, A
    code_cycles: int        # last cycle with the code off its final value
    current_cycles: int     # last cycle with M1's current off by more than half a step
    reason: str | None      # why the figure is the run's length


def read_table(path, columns=COLUMNS):
    """Time and the named columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    def check(names):
        header = [name.lower() for name in names]
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: no header naming time and the vectors")
        missing = [name for name in columns if name.lower() not in header]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")

    names, data = read_named_table(path, check)
    header = [name.lower() for name in names]
    table = {"time": data[:, 0]}
    for name in columns:
        table[name] = data[:, header.index(name.lower())]
    return table


def rise_time(time, values, level):
    """First upward crossing of LEVEL, interpolated, or None when there is none."""
    values = np.asarray(values)
    if values[0] > level:
        raise MeasureError(f"the signal starts above {level:g}, so its rise cannot be timed")
    rises = rising_crossings(time, values, level)
    return float(rises[0]) if rises.size else None


def code_at(table, times, vdd, pins=CODE_PINS):
    """Code on PINS (most significant first) at TIMES, each pin read against the bridge's thresholds."""
    code = np.zeros(len(times), dtype=int)
    for name in pins:
        level = np.interp(times, table["time"], table[name])
        undecided = (level > 0.3 * vdd) & (level < 0.7 * vdd)
        if undecided.any():
            at = times[int(np.argmax(undecided))]
            raise MeasureError(f"{name} is not a logic level at {at * 1e9:.1f} ns")
        code = 2 * code + (level >= 0.7 * vdd)
    return code


def cycle_means(time, values, bounds):
    """Average of VALUES between each pair of neighbouring BOUNDS, linear between samples."""
    means = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = (time > start) & (time < end)
        points = np.concatenate([[start], time[inside], [end]])
        means.append(np.trapezoid(np.interp(points, time, values), points) / (end - start))
    return np.array(means)


def last_true(flags):
    """Number of the last cycle flagged, counting from 1, or 0 when none is."""
    indices = np.flatnonzero(flags)
    return int(indices[-1]) + 1 if indices.size else 0


def settling(table, vdd, window_end, period, band=BAND_1, final_current=None, code_at_time=None):
    """Last clock cycle after PGOOD's rise at which the code or the device's current is off its final value.

    Cycle k runs from (k - 1) periods to k periods after PGOOD's rise, and the last one stops at
    WINDOW_END, where the tone starts. The final current is that of the last cycle, or
    FINAL_CURRENT when the device's held state comes after the window, and the final code is read
    at WINDOW_END, or at CODE_AT_TIME when the window ends on the code's last edge.
    """
    time = table["time"]
    if time[-1] < window_end:
        raise MeasureError(f"the table ends at {time[-1] * 1e9:.1f} ns, before the window's end")
    t_pgood = rise_time(time, table[PGOOD], vdd / 2)
    if t_pgood is None or t_pgood >= window_end:
        raise MeasureError("PGOOD does not rise inside the settling window")
    run_cycles = cycles_between(t_pgood, window_end, period)
    bounds = np.minimum(t_pgood + period * np.arange(run_cycles + 1), window_end)

    # The logic moves the pins just after each rising clock edge, which comes mid-cycle, so
    # the code is read at each cycle's start, half a period from any edge. A code that changes
    # at the edge inside cycle k is therefore off its final value at the start of cycle k.
    codes = code_at(table, bounds[:-1], vdd, band.code_pins)
    read_at = window_end if code_at_time is None else code_at_time
    code = int(code_at(table, np.array([read_at]), vdd, band.code_pins)[0])

    # The current is averaged over each cycle rather than sampled, because the logic's edges,
    # the sensor's switches and the strobe put spikes on it that a sample could land on. A
    # spike of a nanosecond moves the average by a hundredth of its height.
    currents = cycle_means(time, table[band.current], bounds)
    current = float(currents[-1]) if final_current is None else float(final_current)
    if not current > 0:
        raise MeasureError(f"{band.device} ends at {current * 1e3:.4g} mA, which is not a bias current")
    half_step = current / (code + band.offset_steps) / 2

    code_cycles = last_true(codes != code)
    current_cycles = last_true(np.abs(currents - current) > half_step)

    # A code on a rail has not reached the target but run out of range, and a loop that has
    # not raised DONE may still move. Either counts as unsettled over the whole run.
    reason = None
    t_done = rise_time(time, table[DONE], vdd / 2)
    if code in (0, band.top_code):
        reason = f"the code ends on a rail ({code:0{len(band.code_pins)}b})"
    elif t_done is None or not t_pgood < t_done <= window_end:
        reason = "DONE does not rise between PGOOD's rise and the tone"
    cycles = run_cycles if reason else max(code_cycles, current_cycles)

    return Settling(cycles, run_cycles, code, current, code_cycles, current_cycles, reason)
