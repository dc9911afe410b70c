import numpy as np

from incalna import measure
from incalna.measure import MeasureError

# Columns of benches/decision.sp's table; the first comparator must raise CMP, the second lower it
CASES = (("pos", "v(strobe_pos)", "v(cmp_pos)", True), ("neg", "v(strobe_neg)", "v(cmp_neg)", False))
RAIL_FRACTION = 0.1         # a settled output lies within this share of VDD of its rail


def read_waves(path):
    """Time and the bench's four columns, by name."""
    wanted = [name for _, strobe, output, _ in CASES for name in (strobe, output)]

    def check(names):
        header = [name.lower() for name in names]
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: no header naming time and the vectors")
        missing = [name for name in wanted if name not in header]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")

    names, data = measure.read_named_table(path, check)
    header = [name.lower() for name in names]
    return {name: data[:, header.index(name)] for name in ["time"] + wanted}


def resolve_time(time, strobe, output, vdd, rises):
    """Seconds from STROBE's rise through VDD/2 to OUTPUT's last crossing of VDD/2.

    The output must end on the rail that RISES names and must cross to it after the strobe;
    anything else is a wrong or missing decision.
    """
    time = np.asarray(time, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    output = np.asarray(output, dtype=float)
    middle = vdd / 2
    strobe_rises = measure.rising_crossings(time, strobe, middle)
    if strobe_rises.size == 0:
        raise MeasureError("STROBE never rises through mid-supply")
    t_strobe = strobe_rises[0]

    settled = output[-1] > (1 - RAIL_FRACTION) * vdd if rises else output[-1] < RAIL_FRACTION * vdd
    if not settled:
        wanted = "high" if rises else "low"
        raise MeasureError(f"wrong decision: CMP ends at {output[-1]:.3f} V, it should be {wanted}")

    crossings = measure.rising_crossings(time, output if rises else -output, middle if rises else -middle)
    after = crossings[crossings > t_strobe]
    if after.size == 0:
        raise MeasureError("CMP does not switch after the strobe, so the latch did not start on the other decision")
    return float(after[-1] - t_strobe)


def figures(table, vdd):
    """Resolve time of each sign and the worse of the two, in ns."""
    found = {}
    for name, strobe, output, rises in CASES:
        try:
            found[f"resolve_{name}_ns"] = 1e9 * resolve_time(table["time"], table[strobe], table[output], vdd, rises)
        except MeasureError as error:
            sign = "positive" if rises else "negative"
            raise MeasureError(f"{sign} input: {error}") from None
    found["resolve_ns"] = max(found.values())
    return found
