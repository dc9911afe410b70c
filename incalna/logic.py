import re
from dataclasses import dataclass, field

import numpy as np

from incalna.measure import MeasureError, read_named_table, rising_crossings

BITS = 5
BITS_HB = 6
RESET_CODE = 0b10000
RESET_CODE_HB = 0b100000
SEARCH_END_CYCLE = 36      # band 1's search ends at edge 35 after pgood, which starts cycle 36
DONE_CYCLE = 68            # band 2's search ends and done rises at edge 67
BAND_LAG_CYCLES = 3        # BAND's level in cycle n reaches off_lb and off_hb in cycle n + 3
FIRST_TRACK_CYCLE = 11
FIRST_TRACK_CYCLE_HB = SEARCH_END_CYCLE + 2
WAKE_CYCLES = 10           # EN high in cycle n: awake at edge n + 1, 8 settle edges, track in cycle n + 10
STROBES = BITS + BITS_HB

PERIOD_NS = 100.0
FIRST_EDGE_NS = 50.0       # clock source starts rising here, 1 ns edges
PGOOD_RISE_NS = 320.0      # inside the low half of a cycle
RUN_AFTER_RISE_NS = 7200.0
RUN_AFTER_BAND_CYCLES = 6

# PGOOD drops during a strobe or a hold and stays low across three edges before it rises
# again: in band 1's bit 2 strobe (between edges 24 and 25 after its rise), or in band 2's
# bit 3 hold LO (between edges 48 and 49).
DROPS_NS = {"band1": (2680.0, 3020.0), "band2": (5080.0, 5420.0)}

CODE_PINS = tuple(f"code{bit}" for bit in reversed(range(BITS)))
CODE_HB_PINS = tuple(f"code_hb{bit}" for bit in reversed(range(BITS_HB)))
OUTPUTS = CODE_PINS + CODE_HB_PINS + (
    "sel_hi", "track_lo", "track_hi", "strobe", "pd", "pd_hb", "off_lb", "off_hb", "done")
RESET_CONTROLS = {"sel_hi": 0, "track_lo": 1, "track_hi": 1, "strobe": 0, "pd": 0, "pd_hb": 1,
                  "off_lb": 0, "off_hb": 0, "done": 0}
FINAL_LINES = ("pd", "pd_hb", "off_lb", "off_hb", "done")
PARKED_CONTROLS = {"sel_hi": 0, "track_lo": 1, "track_hi": 1, "strobe": 0}
DONE_CONTROLS = {"sel_hi": 0, "track_lo": 0, "track_hi": 0, "strobe": 0}
KEPT_LINES = ("pd", "pd_hb")
WAVES = ("time", "clk", "pgood", "band", "en") + OUTPUTS

# Steps of a bit, counted from its track cycle
STEPS = ("track", "hold_lo", "phase_hi", "hold_hi", "strobe")

LOW_FRACTION = 0.2         # a pin between 20 % and 80 % of the supply is read as unknown
HIGH_FRACTION = 0.8

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# REFERENCE SEARCH
def sar_code(target, bits=BITS):
    """Code that a binary search settles on against a comparator high for codes above TARGET."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not trial > target:
            code = trial
    return code


def step_cycle(band, step, bit):
    """Cycle after PGOOD's rise in which band 1 or 2 runs STEP of BIT."""
    if band == 1:
        first_track, top = FIRST_TRACK_CYCLE, BITS - 1
    else:
        first_track, top = FIRST_TRACK_CYCLE_HB, BITS_HB - 1
    return first_track + 5 * (top - bit) + STEPS.index(step)


def resumed_track(fall):
    """Track cycle, on an unbroken run, of the bit that a sleep from cycle FALL interrupts.

    FALL None is EN low from the start. A sleep after DONE interrupts nothing and gives None.
    """
    if fall is None or fall < FIRST_TRACK_CYCLE:
        return FIRST_TRACK_CYCLE
    if fall < SEARCH_END_CYCLE:
        return fall - (fall - FIRST_TRACK_CYCLE) % len(STEPS)
    if fall < FIRST_TRACK_CYCLE_HB:
        return FIRST_TRACK_CYCLE_HB
    if fall < DONE_CYCLE:
        return fall - (fall - FIRST_TRACK_CYCLE_HB) % len(STEPS)
    return None


def wake_delay(fall, rise):
    """Cycles that a sleep, EN falling in cycle FALL and rising in cycle RISE, adds to the run.

    The sequencer parks at the first edge with awake low and waits 8 cycles after the wake,
    then runs the interrupted bit again from its track cycle.
    """
    resumed = resumed_track(fall)
    if resumed is None:
        return 0
    return max(0, rise + WAKE_CYCLES - resumed)


def cycle_middle_ns(cycle, rise_ns=PGOOD_RISE_NS):
    """Middle of CYCLE after a PGOOD rise at RISE_NS, on the bench clock."""
    first_edge = FIRST_EDGE_NS + PERIOD_NS * np.ceil((rise_ns - FIRST_EDGE_NS) / PERIOD_NS)
    return float(first_edge + (cycle - 2) * PERIOD_NS + PERIOD_NS / 2)


# CASES
@dataclass(frozen=True)
class Case:
    name: str
    target: int
    target_hb: int
    clock: str = "running"     # running, or held low or high
    drop: str = None           # band whose search PGOOD falls in, before it rises again
    band: int = 0              # BAND's level from time zero
    band_changes: tuple = ()   # cycles after the last PGOOD rise in whose middle BAND toggles
    en: int = 1                # EN's level from time zero
    en_changes: tuple = ()     # cycles after the last PGOOD rise in whose middle EN toggles
    clock_stop: int = None     # last clock edge after the last PGOOD rise; CLK stays low after it

    @property
    def clocked(self):
        return self.clock == "running"

    @property
    def plain(self):
        return (self.clocked and not self.drop and not self.band_changes and self.en
                and not self.en_changes and self.clock_stop is None)

    @property
    def sleeps(self):
        """(fall, rise) cycles of each low spell of EN, None for time zero or the end of the run."""
        edges = ([None] if not self.en else []) + list(self.en_changes)
        if len(edges) % 2:
            edges.append(None)
        return list(zip(edges[0::2], edges[1::2]))

    @property
    def delays(self):
        """Cycles that the sleeps add to band 1's search and to the whole run."""
        band1 = total = 0
        if not self.clocked:
            return band1, total
        for fall, rise in self.sleeps:
            if rise is None:
                if resumed_track(fall) is not None:
                    raise ValueError(f"{self.name}: EN stays low in a clocked search")
                continue
            delay = wake_delay(fall, rise)
            if delay and total:
                raise ValueError(f"{self.name}: two sleeps in the search")
            total += delay
            if fall is None or fall < SEARCH_END_CYCLE:
                band1 += delay
        return band1, total

    @property
    def search_end_cycle(self):
        return SEARCH_END_CYCLE + self.delays[0]

    @property
    def finish_cycle(self):
        return DONE_CYCLE + self.delays[1]

    @property
    def expected_strobes(self):
        """STROBE rises after the last PGOOD rise: one a bit, and one more for a bit whose
        strobe cycle a sleep broke."""
        if not self.clocked:
            return 0
        again = sum(1 for fall, _ in self.sleeps if fall is not None and fall < DONE_CYCLE
                    and fall >= FIRST_TRACK_CYCLE and fall - resumed_track(fall) == STEPS.index("strobe"))
        return STROBES + again

    @property
    def pgood_rises_ns(self):
        return (PGOOD_RISE_NS, DROPS_NS[self.drop][1]) if self.drop else (PGOOD_RISE_NS,)

    @property
    def band_change_ns(self):
        return tuple(cycle_middle_ns(cycle, self.pgood_rises_ns[-1]) for cycle in self.band_changes)

    @property
    def en_change_ns(self):
        return tuple(cycle_middle_ns(cycle, self.pgood_rises_ns[-1]) for cycle in self.en_changes)

    @property
    def stop_ns(self):
        stop = self.pgood_rises_ns[-1] + RUN_AFTER_RISE_NS + self.delays[1] * PERIOD_NS
        changes = self.band_change_ns + self.en_change_ns
        if changes:
            stop = max(stop, max(changes) + (BAND_LAG_CYCLES + RUN_AFTER_BAND_CYCLES) * PERIOD_NS)
        return stop

    def band_in_cycle(self, cycle):
        return (self.band + sum(1 for change in self.band_changes if change <= cycle)) % 2

    @property
    def expected_code(self):
        return sar_code(self.target) if self.clocked else RESET_CODE

    @property
    def expected_code_hb(self):
        return sar_code(self.target_hb, BITS_HB) if self.clocked else RESET_CODE_HB

    @property
    def expected_events(self):
        """Cycles that the first pd rise, pd_hb fall and rise, and done rise start."""
        if not self.clocked:
            return {"pd_rise": None, "pd_hb_fall": None, "pd_hb_rise": None, "done_rise": None}
        return {"pd_rise": self.search_end_cycle, "pd_hb_fall": self.search_end_cycle,
                "pd_hb_rise": self.finish_cycle, "done_rise": self.finish_cycle}

    def expected_off(self, cycle):
        """off_lb and off_hb in CYCLE after the last PGOOD rise."""
        if not self.clocked or cycle < self.finish_cycle:
            return 0, 0
        if self.clock_stop is not None:
            cycle = min(cycle, self.clock_stop + 1)
        band = self.band_in_cycle(cycle - BAND_LAG_CYCLES)
        return band, 1 - band

    @property
    def expected_final(self):
        """Levels of the lines that end the sequence, at the end of the run."""
        if not self.clocked:
            return {name: RESET_CONTROLS[name] for name in FINAL_LINES}
        band = (self.band + len(self.band_changes)) % 2
        if self.clock_stop is not None:
            band = self.band_in_cycle(self.clock_stop + 1 - BAND_LAG_CYCLES)
        return {"pd": 1, "pd_hb": 1, "off_lb": band, "off_hb": 1 - band, "done": 1}

    def reset_times_ns(self):
        """Times at which every output must be at its reset level."""
        times = [5.0, PGOOD_RISE_NS - 20.0]
        if self.drop:
            fall, rise = DROPS_NS[self.drop]
            times += [fall + 30.0, rise - 20.0]
        if not self.clocked:
            times += [PGOOD_RISE_NS + 100.0, 0.5 * self.stop_ns, self.stop_ns]
        for cycle, change in zip(self.en_changes, self.en_change_ns):
            if cycle <= 0 or not self.clocked:
                times.append(change + 30.0)
        return times


def target_label(target, bits):
    if target < 0:
        return "below"
    if target >= 2 ** bits:
        return "above"
    return str(target)


def all_cases():
    # every band 2 target, one beyond each end too, each paired with a band 1 target
    targets = list(range(-1, 2 ** BITS + 1))
    cases = []
    for index, target_hb in enumerate(range(-1, 2 ** BITS_HB + 1)):
        target = targets[7 * index % len(targets)]
        name = f"lb_{target_label(target, BITS)}_hb_{target_label(target_hb, BITS_HB)}"
        cases.append(Case(name, target, target_hb))

    # BAND toggling in each step, rising in band 1's search and falling in band 2's
    for band, start, bit in ((1, 0, 2), (2, 1, 3)):
        settle = 6 if band == 1 else SEARCH_END_CYCLE
        steps = [("settle", settle)] + [(step, step_cycle(band, step, bit)) for step in STEPS]
        for index, (step, cycle) in enumerate(steps):
            cases.append(Case(f"band_in_{step}_{band}", 3 + 5 * index, 60 - 9 * index + band,
                              band=start, band_changes=(cycle,)))

    cases += [Case("band_after_done", 9, 41, band_changes=(72, 78, 84))]
    cases += [Case("pgood_drop_band1", 13, 40, drop="band1"),
              Case("pgood_drop_band2", 22, 9, drop="band2", band=1)]
    cases += [Case("no_clock_low", 13, 40, clock="low"),
              Case("no_clock_high", 13, 40, clock="high", band=1)]

    # EN falling in each step of both searches, asleep for 2 to 7 cycles
    for band, bit in ((1, 2), (2, 3)):
        settle = 6 if band == 1 else SEARCH_END_CYCLE
        steps = [("settle", settle)] + [(step, step_cycle(band, step, bit)) for step in STEPS]
        for index, (step, cycle) in enumerate(steps):
            cases.append(Case(f"sleep_in_{step}_{band}", 29 - 5 * index - band, 5 + 11 * index + band,
                              band=band - 1, en_changes=(cycle, cycle + 2 + index)))

    # EN after DONE, at power-up and while PGOOD is low
    cases += [Case("sleep_after_done_1", 6, 47, en_changes=(72, 80)),
              Case("sleep_after_done_2", 25, 18, band=1, en_changes=(72, 80)),
              Case("band_asleep_after_done", 12, 33, en_changes=(72, 82), band_changes=(75,)),
              Case("band_asleep_2", 19, 56, band=1, en_changes=(50, 56), band_changes=(53,)),
              Case("en_low_at_pgood", 10, 29, en=0, en_changes=(20,)),
              Case("en_before_pgood", 27, 8, en_changes=(-1, 0)),
              Case("en_in_pgood_drop", 2, 61, drop="band2", en_changes=(-1, 0))]

    # EN without a clock
    cases += [Case("sleep_no_clock_low", 13, 40, clock="low", en_changes=(5, 20)),
              Case("wake_no_clock_high", 13, 40, clock="high", band=1, en=0, en_changes=(20,)),
              Case("wake_clock_stopped", 20, 44, band=1, clock_stop=72, en_changes=(74, 78),
                   band_changes=(76,))]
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


def bus_at(waves, pins, time, vdd):
    """Value of a bus whose PINS run from the MSB down, or None if a pin is unknown."""
    levels = [level_at(waves, pin, time, vdd) for pin in pins]
    if None in levels:
        return None
    return sum(level << bit for bit, level in enumerate(reversed(levels)))


def code_at(waves, time, vdd):
    return bus_at(waves, CODE_PINS, time, vdd)


def code_hb_at(waves, time, vdd):
    return bus_at(waves, CODE_HB_PINS, time, vdd)


def last_pgood_rise(waves, vdd):
    rises = rising_crossings(waves["time"], waves["pgood"], vdd / 2)
    if rises.size == 0:
        raise MeasureError("PGOOD never rises")
    return rises[-1]


def clock_edges(waves, vdd, start):
    edges = rising_crossings(waves["time"], waves["clk"], vdd / 2)
    return edges[edges > start]


def event_times(waves, name, vdd, falling=False):
    """Times at which NAME rises (or falls) through mid-supply after the last PGOOD rise."""
    signal = vdd - waves[name] if falling else waves[name]
    crossings = rising_crossings(waves["time"], signal, vdd / 2)
    return crossings[crossings > last_pgood_rise(waves, vdd)]


def cycle_at(waves, vdd, time):
    """Cycle after the last PGOOD rise that contains TIME, cycle n starting at edge n - 1."""
    return 1 + int(np.count_nonzero(clock_edges(waves, vdd, last_pgood_rise(waves, vdd)) <= time))


def done_cycle(waves, vdd):
    """Cycle that DONE's rise starts, counted from the last rise of PGOOD, or None."""
    rises = event_times(waves, "done", vdd)
    return cycle_at(waves, vdd, rises[0]) if rises.size else None


# JUDGEMENT
@dataclass
class Result:
    case: Case
    code: object = None
    code_hb: object = None
    done_cycle: object = None
    final: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.problems)

    def line(self):
        verdict = "ok" if not self.failed else "FAIL " + "; ".join(self.problems)
        levels = " ".join(f"{name} {self.final.get(name)}" for name in ("pd", "pd_hb", "off_lb", "off_hb"))
        return (f"{self.case.name:<20} code {self.code}  code_hb {self.code_hb}"
                f"  done_cycle {self.done_cycle}  {levels}  {verdict}")


def cycle_middles(waves, vdd):
    """Middle of every whole cycle after the last PGOOD rise, by cycle number."""
    edges = clock_edges(waves, vdd, last_pgood_rise(waves, vdd))
    end = waves["time"][-1]
    middles = {}
    for cycle, edge in enumerate(edges, start=2):
        middle = edge + 0.5 * PERIOD_NS * 1e-9
        if middle > end:
            break
        middles[cycle] = middle
    return middles


def check_events(case, waves, vdd, result):
    pd_hb_falls = event_times(waves, "pd_hb", vdd, falling=True)
    pd_hb_rises = event_times(waves, "pd_hb", vdd)
    if pd_hb_falls.size:
        pd_hb_rises = pd_hb_rises[pd_hb_rises > pd_hb_falls[0]]
    times = {"pd_rise": event_times(waves, "pd", vdd), "pd_hb_fall": pd_hb_falls,
             "pd_hb_rise": pd_hb_rises}
    seen = {name: cycle_at(waves, vdd, found[0]) if found.size else None
            for name, found in times.items()}
    seen["done_rise"] = result.done_cycle
    for name, expected in case.expected_events.items():
        if seen[name] != expected:
            result.problems.append(f"{name.replace('_', ' ')} in cycle {seen[name]}, expected {expected}")


def check_cycles(case, waves, vdd, result):
    """Held codes and the off lines in the middle of every cycle after the last PGOOD rise."""
    wrong = {}
    for cycle, middle in cycle_middles(waves, vdd).items():
        seen = {"off_lb": level_at(waves, "off_lb", middle, vdd),
                "off_hb": level_at(waves, "off_hb", middle, vdd)}
        expected = dict(zip(("off_lb", "off_hb"), case.expected_off(cycle)))
        if cycle >= case.search_end_cycle:
            seen["code"], expected["code"] = code_at(waves, middle, vdd), case.expected_code
        if cycle < case.search_end_cycle + 2:
            seen["code_hb"], expected["code_hb"] = code_hb_at(waves, middle, vdd), RESET_CODE_HB
        if cycle >= case.finish_cycle:
            seen["code_hb"], expected["code_hb"] = code_hb_at(waves, middle, vdd), case.expected_code_hb
        for name in seen:
            if seen[name] != expected[name] and name not in wrong:
                wrong[name] = f"{name} {seen[name]} in cycle {cycle}, expected {expected[name]}"
    result.problems += list(wrong.values())


def check_strobes(case, waves, vdd, result):
    seen = event_times(waves, "strobe", vdd).size
    if seen != case.expected_strobes:
        result.problems.append(f"{seen} strobes, expected {case.expected_strobes}")


def check_sleeps(case, waves, vdd, result):
    """Parked controls and kept codes from the edge after EN falls to the second edge after
    it rises; after DONE, the held state."""
    middles = cycle_middles(waves, vdd)
    for fall, rise in case.sleeps:
        if rise is None or rise < 2:
            continue
        first = 2 if fall is None else fall
        if first not in middles:
            continue
        before = middles[first]
        if first < case.finish_cycle:
            expected = dict(PARKED_CONTROLS, code=code_at(waves, before, vdd),
                            code_hb=code_hb_at(waves, before, vdd))
            expected.update({name: level_at(waves, name, before, vdd) for name in KEPT_LINES})
        else:
            expected = dict(DONE_CONTROLS, code=case.expected_code, code_hb=case.expected_code_hb,
                            pd=1, pd_hb=1, done=1)
        for cycle in range(first + 1, rise + 3):
            if cycle not in middles:
                break
            middle = middles[cycle]
            seen = {name: level_at(waves, name, middle, vdd) for name in expected
                    if name not in ("code", "code_hb")}
            seen["code"], seen["code_hb"] = code_at(waves, middle, vdd), code_hb_at(waves, middle, vdd)
            wrong = [f"{name} {seen[name]}" for name in expected if seen[name] != expected[name]]
            if wrong:
                result.problems.append(f"asleep in cycle {cycle}: {', '.join(wrong)}")
                break


def check_still(case, waves, vdd, result):
    """Every output after the clock's last edge, at each nominal cycle middle to the end."""
    edges = clock_edges(waves, vdd, last_pgood_rise(waves, vdd))
    if edges.size != case.clock_stop:
        result.problems.append(f"{edges.size} clock edges, expected {case.clock_stop}")
        return
    start = edges[-1] + 0.2 * PERIOD_NS * 1e-9
    held = {name: level_at(waves, name, start, vdd) for name in OUTPUTS}
    time = start + PERIOD_NS * 1e-9
    while time <= waves["time"][-1]:
        moved = [name for name in OUTPUTS if level_at(waves, name, time, vdd) != held[name]]
        if moved:
            result.problems.append(f"{', '.join(moved)} moved without a clock at {time * 1e9:.0f} ns")
            return
        time += PERIOD_NS * 1e-9


def judge(case, waves, vdd):
    result = Result(case)
    end = waves["time"][-1]
    if end < case.stop_ns * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"{case.name}: run ends at {end:.4g} s, before {case.stop_ns:g} ns")

    # FINAL STATE
    result.code = code_at(waves, end, vdd)
    result.code_hb = code_hb_at(waves, end, vdd)
    result.done_cycle = done_cycle(waves, vdd)
    if result.code != case.expected_code:
        result.problems.append(f"code {result.code}, expected {case.expected_code}")
    if result.code_hb != case.expected_code_hb:
        result.problems.append(f"code_hb {result.code_hb}, expected {case.expected_code_hb}")
    for name, expected in case.expected_final.items():
        result.final[name] = level_at(waves, name, end, vdd)
        if result.final[name] != expected:
            result.problems.append(f"{name} {result.final[name]} at the end, expected {expected}")

    # SEQUENCE
    check_events(case, waves, vdd, result)
    check_strobes(case, waves, vdd, result)
    if case.clocked:
        check_cycles(case, waves, vdd, result)
        check_sleeps(case, waves, vdd, result)
    if case.clock_stop is not None:
        check_still(case, waves, vdd, result)

    # RESET LEVELS
    for time_ns in case.reset_times_ns():
        time = min(time_ns * 1e-9, end)
        wrong = []
        if code_at(waves, time, vdd) != RESET_CODE:
            wrong.append("code")
        if code_hb_at(waves, time, vdd) != RESET_CODE_HB:
            wrong.append("code_hb")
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
