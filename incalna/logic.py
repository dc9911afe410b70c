import re
from dataclasses import dataclass, field

import numpy as np

from incalna.measure import MeasureError, read_named_table, rising_crossings

BITS = 5
RESET_CODE = 0b10000
DONE_CYCLE = 36            # done rises at edge 35 after pgood, which starts cycle 36

PERIOD_NS = 100.0
FIRST_EDGE_NS = 50.0       # clock source starts rising here, 1 ns edges
PGOOD_RISE_NS = 320.0      # inside the low half of a cycle
RUN_AFTER_RISE_NS = 4000.0

# PGOOD drops during the strobe of bit 2, which lies between edges 24 and 25 after
# its rise, and stays low across three edges before it rises again.
DROP_FALL_NS = 2680.0
DROP_RISE_NS = 3020.0

OUTPUTS = ("code4", "code3", "code2", "code1", "code0",
           "sel_hi", "track_lo", "track_hi", "strobe", "pd", "done")
CONTROLS = OUTPUTS[BITS:]
RESET_CONTROLS = {"sel_hi": 0, "track_lo": 1, "track_hi": 1, "strobe": 0, "pd": 0, "done": 0}
WAVES = ("time", "clk", "pgood") + OUTPUTS

LOW_FRACTION = 0.2         # a pin between 20 % and 80 % of the supply is read as unknown
HIGH_FRACTION = 0.8

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# REFERENCE SEARCH
def sar_code(target):
    """Code that a binary search settles on against a comparator high for codes above TARGET."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if not trial > target:
            code = trial
    return code


# CASES
@dataclass(frozen=True)
class Case:
    name: str
    target: int
    clock: str = "running"     # running, or held low or high
    drop: bool = False         # PGOOD falls during a comparison and rises again

    @property
    def clocked(self):
        return self.clock == "running"

    @property
    def pgood_rises_ns(self):
        return (PGOOD_RISE_NS, DROP_RISE_NS) if self.drop else (PGOOD_RISE_NS,)

    @property
    def stop_ns(self):
        return self.pgood_rises_ns[-1] + RUN_AFTER_RISE_NS

    @property
    def expected_code(self):
        return sar_code(self.target) if self.clocked else RESET_CODE

    @property
    def expected_done_cycle(self):
        return DONE_CYCLE if self.clocked else None

    @property
    def expected_pd(self):
        return 1 if self.clocked else 0

    def reset_times_ns(self):
        """Times at which every output must be at its reset level."""
        times = [5.0, PGOOD_RISE_NS - 20.0]
        if self.drop:
            times += [DROP_FALL_NS + 30.0, DROP_RISE_NS - 20.0]
        if not self.clocked:
            times += [PGOOD_RISE_NS + 100.0, 0.5 * self.stop_ns, self.stop_ns]
        return times


def all_cases():
    cases = [Case(f"target_{target}", target) for target in range(2 ** BITS)]
    cases += [Case("target_below", -1), Case("target_above", 2 ** BITS)]
    cases += [Case("pgood_drop", 13, drop=True)]
    cases += [Case("no_clock_low", 13, clock="low"), Case("no_clock_high", 13, clock="high")]
    return cases


# WAVEFORMS
def read_waves(path):
    """Named columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    def check(header):
        names = [re.sub(r"^v\((\w+)_pin\)$", r"\1", name) for name in header]
        if names != list(WAVES):
            raise MeasureError(f"{path}: columns {' '.join(names)}, expected {' '.join(WAVES)}")

    _, table = read_named_table(path, check)
    return {name: table[:, index] for index, name in enumerate(WAVES)}


def level_at(waves, name, time, vdd):
    """Logic level of a pin at TIME, or None between the low and high bands."""
    value = np.interp(time, waves["time"], waves[name])
    if value < LOW_FRACTION * vdd:
        return 0
    if value > HIGH_FRACTION * vdd:
        return 1
    return None


def code_at(waves, time, vdd):
    levels = [level_at(waves, f"code{bit}", time, vdd) for bit in range(BITS)]
    if None in levels:
        return None
    return sum(level << bit for bit, level in enumerate(levels))


def done_cycle(waves, vdd):
    """Cycle that DONE's rise starts, counted from the last rise of PGOOD, or None."""
    time = waves["time"]
    pgood_rises = rising_crossings(time, waves["pgood"], vdd / 2)
    if pgood_rises.size == 0:
        raise MeasureError("PGOOD never rises")
    start = pgood_rises[-1]
    done_rises = rising_crossings(time, waves["done"], vdd / 2)
    done_rises = done_rises[done_rises > start]
    if done_rises.size == 0:
        return None
    edges = rising_crossings(time, waves["clk"], vdd / 2)
    return 1 + int(np.count_nonzero((edges > start) & (edges <= done_rises[0])))


# JUDGEMENT
@dataclass
class Result:
    case: Case
    code: object = None
    done_cycle: object = None
    pd: object = None
    problems: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.problems)

    def line(self):
        verdict = "ok" if not self.failed else "FAIL " + "; ".join(self.problems)
        return (f"{self.case.name:<14} code {self.code}  done_cycle {self.done_cycle}"
                f"  pd {self.pd}  {verdict}")


def judge(case, waves, vdd):
    result = Result(case)
    end = waves["time"][-1]
    if end < case.stop_ns * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"{case.name}: run ends at {end:.4g} s, before {case.stop_ns:g} ns")

    # FINAL STATE
    result.code = code_at(waves, end, vdd)
    result.pd = level_at(waves, "pd", end, vdd)
    result.done_cycle = done_cycle(waves, vdd)
    if result.code != case.expected_code:
        result.problems.append(f"code {result.code}, expected {case.expected_code}")
    if result.done_cycle != case.expected_done_cycle:
        result.problems.append(
            f"done in cycle {result.done_cycle}, expected {case.expected_done_cycle}")
    elif case.clocked and level_at(waves, "done", end, vdd) != 1:
        result.problems.append("done falls again")
    if result.pd != case.expected_pd:
        result.problems.append(f"pd {result.pd} at the end, expected {case.expected_pd}")

    # RESET LEVELS
    for time_ns in case.reset_times_ns():
        time = min(time_ns * 1e-9, end)
        wrong = []
        if code_at(waves, time, vdd) != RESET_CODE:
            wrong.append("code")
        wrong += [name for name, level in RESET_CONTROLS.items()
                  if level_at(waves, name, time, vdd) != level]
        if wrong:
            result.problems.append(f"{', '.join(wrong)} off reset at {time_ns:g} ns")
    return result


def summary(results):
    """Figures of a whole run, with the first failing case for the log."""
    failed = [result for result in results if result.failed]
    lines = [f"failures = {len(failed)}", f"cases = {len(results)}"]
    if failed:
        lines.append(f"first failing case: {failed[0].case.name} ({'; '.join(failed[0].problems)})")
    return lines


def read_figures(text, names):
    """Figures NAME = integer from a log, each exactly once."""
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in figures:
                raise MeasureError(f"figure {name} printed twice")
            if not re.fullmatch(r"\d+", value):
                raise MeasureError(f"figure {name} is not a count: '{value}'")
            figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"missing figure lines: {', '.join(missing)}")
    return figures
