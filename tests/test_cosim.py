import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "sar_logic_cosim.so"
SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "rtl" / "sar_logic_cosim.sv"]
SEQUENCE_DECK = ROOT / "tests" / "cases" / "sar_sequence.sp"
NOCLOCK_DECK = ROOT / "benches" / "cosim_noclock.sp"

PERIOD = 100e-9
EDGE_ZERO = 250.5e-9      # edge n after the rise of PGOOD lies at EDGE_ZERO + n * PERIOD
PGOOD_RISE = 300.5e-9
PGOOD_FALL = 8300.5e-9
RESET_CODE = 0b10000
RESET_CODE_HB = 0b100000
SEARCH_END = 36           # cycle that the edge ending band 1's search starts
DONE = 68

OUTPUTS = ["sel_hi", "track_lo", "track_hi", "strobe", "pd", "pd_hb", "off_lb", "off_hb", "done"]
RESET_OUTPUTS = (0, 1, 1, 0, 0, 1, 0, 0, 0)

# sel_hi, track_lo, track_hi, strobe for track, hold LO, HI phase, hold HI, strobe
PHASE_CONTROLS = [
    (0, 1, 1, 0),
    (0, 0, 1, 0),
    (1, 0, 1, 0),
    (1, 0, 0, 0),
    (1, 0, 0, 1),
]

# BAND of the sequence deck: high in cycles 18 to 47 and 71 to 75
BAND_HIGH_CYCLES = [(18, 47), (71, 75)]


# HELPERS
def expand_root(text):
    return text.replace("$ROOT", str(ROOT))


def library_ready():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run make cosim"
    built = LIBRARY.stat().st_mtime
    for source in SOURCES:
        assert source.stat().st_mtime <= built, f"{LIBRARY} is older than {source.name}: run make cosim"


def band_in_cycle(cycle):
    return int(any(first <= cycle <= last for first, last in BAND_HIGH_CYCLES))


def search(pattern, bits, step):
    """Code while STEP cycles of a search from its first track cycle have gone, or its end.

    pattern[k] is the CMP level read for bit k.
    """
    decided = 0
    for bit in range(bits - 1, -1, -1):
        if step < 5 * (bits - 1 - bit) + 5:
            return decided | (1 << bit)
        if not pattern[bit]:
            decided |= 1 << bit
    return decided


def expected_cycle(cycle, pattern, pattern_hb):
    """Codes and outputs during cycle n, which starts at edge n - 1 after PGOOD rises."""
    if cycle <= 10:
        return RESET_CODE, RESET_CODE_HB, RESET_OUTPUTS
    if cycle < SEARCH_END:
        phase = PHASE_CONTROLS[(cycle - 11) % 5]
        return search(pattern, 5, cycle - 11), RESET_CODE_HB, phase + (0, 1, 0, 0, 0)
    code = search(pattern, 5, 25)
    if cycle < SEARCH_END + 2:
        return code, RESET_CODE_HB, (0, 1, 1, 0, 1, 0, 0, 0, 0)
    if cycle < DONE:
        phase = PHASE_CONTROLS[(cycle - 38) % 5]
        return code, search(pattern_hb, 6, cycle - 38), phase + (1, 0, 0, 0, 0)
    band = band_in_cycle(cycle - 3)
    return code, search(pattern_hb, 6, 30), (0, 0, 0, 0, 1, 1, band, 1 - band, 1)


def read_sequence(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def level(waves, name, time):
    value = np.interp(time, waves["time"], waves[f"v({name}_pin)"])
    assert value < 0.2 or value > 1.0, f"{name} at {time:.4g} s is between levels ({value:.3f} V)"
    return int(value > 0.6)


def code_at(waves, time, prefix="code", bits=5):
    return sum(level(waves, f"{prefix}{bit}", time) << bit for bit in range(bits))


def code_hb_at(waves, time):
    return code_at(waves, time, "code_hb", 6)


def crossing_times(waves, name, rising=True):
    """Mid-supply crossings of NAME while PGOOD is high."""
    voltage = waves[f"v({name}_pin)"]
    if not rising:
        voltage = 1.2 - voltage
    above = voltage > 0.6
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    times = [np.interp(0.6, voltage[index:index + 2], waves["time"][index:index + 2]) for index in starts]
    return [time for time in times if PGOOD_RISE < time < PGOOD_FALL]


def edge_of(time):
    """Clock edge after PGOOD's rise that TIME follows within 2 ns, or None."""
    count = round((time - EDGE_ZERO) / PERIOD)
    offset = time - (EDGE_ZERO + count * PERIOD)
    return count if 0 < offset < 2e-9 else None


def run_sequence(ngspice, tmp_path, pattern, pattern_hb=(0, 1, 0, 1, 0, 1)):
    library_ready()
    text = expand_root(SEQUENCE_DECK.read_text())
    bits = " ".join(f"cmp_bit{bit}={pattern[bit]}" for bit in range(4, -1, -1))
    text, count = re.subn(r"(?m)^\.param cmp_bit4=.*$", f".param {bits}", text)
    assert count == 1
    bits = " ".join(f"cmp_hb_bit{bit}={pattern_hb[bit]}" for bit in range(5, -1, -1))
    text, count = re.subn(r"(?m)^\.param cmp_hb_bit5=.*$", f".param {bits}", text)
    assert count == 1
    ngspice(text, tmp_path)
    return read_sequence(tmp_path / "sequence.txt")


# RESET WITHOUT A CLOCK
def test_noclock_holds_reset_code(ngspice, tmp_path):
    library_ready()
    text = expand_root(NOCLOCK_DECK.read_text())
    lines = text.splitlines()
    log = ngspice("\n".join(lines[:1] + [".param vdd=1.2"] + lines[1:]) + "\n", tmp_path)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    assert int(figures["code"]) == RESET_CODE
    assert int(figures["code_hb"]) == RESET_CODE_HB
    assert tuple(int(figures[name]) for name in OUTPUTS) == RESET_OUTPUTS
    assert int(figures["outputs_moved"]) == 0


# REFERENCE OF THE CHECKS
@pytest.mark.parametrize("pattern, bits, step, code", [
    ((1, 1, 1, 1, 1), 5, 0, 0b10000),
    ((1, 1, 1, 1, 0), 5, 5, 0b11000),
    ((0, 1, 1, 1, 1), 5, 24, 0b00001),
    ((0, 1, 1, 1, 1), 5, 25, 0b00001),
    ((1, 1, 1, 1, 1), 5, 25, 0b00000),
    ((1, 0, 0, 0, 0, 1), 6, 4, 0b100000),
    ((1, 0, 0, 0, 0, 1), 6, 5, 0b010000),
    ((1, 0, 0, 0, 0, 1), 6, 30, 0b011110),
])
def test_search_reference(pattern, bits, step, code):
    assert search(pattern, bits, step) == code


def test_band_of_the_deck():
    assert [band_in_cycle(cycle) for cycle in (17, 18, 47, 48, 70, 71, 75, 76)] == [0, 1, 1, 0, 0, 1, 1, 0]


# FULL SEQUENCE
@pytest.mark.parametrize("pattern, final, pattern_hb, final_hb", [
    ((1, 0, 1, 0, 1), 0b01010, (1, 0, 1, 0, 1, 0), 0b010101),
    ((0, 1, 0, 1, 0), 0b10101, (0, 1, 0, 1, 0, 1), 0b101010),
    ((1, 1, 0, 0, 0), 0b00111, (1, 1, 0, 0, 0, 1), 0b001110),   # asymmetric, so a swapped bit order shows
])
def test_sequence_cycle_by_cycle(ngspice, tmp_path, pattern, final, pattern_hb, final_hb):
    pattern, pattern_hb = pattern[::-1], pattern_hb[::-1]    # parameters read MSB first
    waves = run_sequence(ngspice, tmp_path, pattern, pattern_hb)
    for cycle in range(-1, 81):
        middle = EDGE_ZERO + (cycle - 0.5) * PERIOD
        expected = expected_cycle(max(cycle, 1), pattern, pattern_hb)
        seen = (code_at(waves, middle), code_hb_at(waves, middle),
                tuple(level(waves, name, middle) for name in OUTPUTS))
        assert seen == expected, f"cycle {cycle}"
    assert code_at(waves, EDGE_ZERO + 79.5 * PERIOD) == final
    assert code_hb_at(waves, EDGE_ZERO + 79.5 * PERIOD) == final_hb


def test_edges_of_the_sequence(ngspice, tmp_path):
    waves = run_sequence(ngspice, tmp_path, (1, 0, 1, 0, 1))
    edges = {
        "pd rises": [edge_of(time) for time in crossing_times(waves, "pd")],
        "pd_hb falls": [edge_of(time) for time in crossing_times(waves, "pd_hb", rising=False)],
        "pd_hb rises": [edge_of(time) for time in crossing_times(waves, "pd_hb")],
        "done rises": [edge_of(time) for time in crossing_times(waves, "done")],
        "off_lb rises": [edge_of(time) for time in crossing_times(waves, "off_lb")],
        "off_lb falls": [edge_of(time) for time in crossing_times(waves, "off_lb", rising=False)],
        "off_hb rises": [edge_of(time) for time in crossing_times(waves, "off_hb")],
        "off_hb falls": [edge_of(time) for time in crossing_times(waves, "off_hb", rising=False)],
    }
    assert edges == {
        "pd rises": [35],
        "pd_hb falls": [35],
        "pd_hb rises": [67],
        "done rises": [67],
        "off_lb rises": [73],
        "off_lb falls": [78],
        "off_hb rises": [67, 78],
        "off_hb falls": [73],
    }
    assert 66 < (crossing_times(waves, "done")[0] - PGOOD_RISE) / PERIOD < 67


def test_band_two_trial_bits_move_one_edge_apart(ngspice, tmp_path):
    waves = run_sequence(ngspice, tmp_path, (1, 0, 1, 0, 1), (1, 1, 1, 1, 1, 1))
    # a high CMP clears the trial bit and sets the next at the edge ending the strobe cycle
    for bit, edge in zip(range(5, -1, -1), range(42, 68, 5)):
        before = EDGE_ZERO + (edge - 0.5) * PERIOD
        after = EDGE_ZERO + (edge + 0.5) * PERIOD
        assert code_hb_at(waves, before) == 1 << bit, f"edge {edge}"
        assert code_hb_at(waves, after) == (1 << bit) >> 1, f"edge {edge}"


def test_pgood_fall_resets_between_edges(ngspice, tmp_path):
    waves = run_sequence(ngspice, tmp_path, (1, 0, 1, 0, 1))
    for time in (PGOOD_FALL + 10e-9, PGOOD_FALL + 120e-9):   # before and after the next edge
        assert code_at(waves, time) == RESET_CODE
        assert code_hb_at(waves, time) == RESET_CODE_HB
        assert tuple(level(waves, name, time) for name in OUTPUTS) == RESET_OUTPUTS
