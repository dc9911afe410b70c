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
PGOOD_FALL = 4300.5e-9
RESET_CODE = 0b10000

OUTPUTS = ["sel_hi", "track_lo", "track_hi", "strobe", "pd", "done"]

# sel_hi, track_lo, track_hi, strobe for track, hold LO, HI phase, hold HI, strobe
PHASE_CONTROLS = [
    (0, 1, 1, 0),
    (0, 0, 1, 0),
    (1, 0, 1, 0),
    (1, 0, 0, 0),
    (1, 0, 0, 1),
]


# HELPERS
def expand_root(text):
    return text.replace("$ROOT", str(ROOT))


def library_ready():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run make cosim"
    built = LIBRARY.stat().st_mtime
    for source in SOURCES:
        assert source.stat().st_mtime <= built, f"{LIBRARY} is older than {source.name}: run make cosim"


def expected_cycle(cycle, pattern):
    """Outputs during cycle n, which starts at edge n - 1 after PGOOD rises.

    pattern[k] is the CMP level read for bit k.
    """
    if cycle <= 10:
        return RESET_CODE, (0, 1, 1, 0, 0, 0)
    decided = 0
    if cycle >= 36:
        for bit in range(4, -1, -1):
            if not pattern[bit]:
                decided |= 1 << bit
        return decided, (0, 0, 0, 0, 1, 1)
    bit = 4 - (cycle - 11) // 5
    phase = (cycle - 11) % 5
    for upper in range(4, bit, -1):
        if not pattern[upper]:
            decided |= 1 << upper
    return decided | (1 << bit), PHASE_CONTROLS[phase] + (0, 0)


def read_sequence(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def level(waves, name, time):
    value = np.interp(time, waves["time"], waves[f"v({name}_pin)"])
    assert value < 0.2 or value > 1.0, f"{name} at {time:.4g} s is between levels ({value:.3f} V)"
    return int(value > 0.6)


def code_at(waves, time):
    return sum(level(waves, f"code{bit}", time) << bit for bit in range(5))


def rise_time(waves, name):
    voltage = waves[f"v({name}_pin)"]
    above = np.nonzero(voltage > 0.6)[0]
    assert above.size, f"{name} never rises"
    index = above[0]
    return np.interp(0.6, voltage[index - 1:index + 1], waves["time"][index - 1:index + 1])


def run_sequence(ngspice, tmp_path, pattern):
    library_ready()
    text = expand_root(SEQUENCE_DECK.read_text())
    bits = " ".join(f"cmp_bit{bit}={pattern[bit]}" for bit in range(4, -1, -1))
    text, count = re.subn(r"(?m)^\.param cmp_bit4=.*$", f".param {bits}", text)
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
    assert [int(figures[name]) for name in OUTPUTS] == [0, 1, 1, 0, 0, 0]


# FULL SEQUENCE
@pytest.mark.parametrize("pattern, final", [
    ((1, 0, 1, 0, 1), 0b01010),
    ((0, 1, 0, 1, 0), 0b10101),
    ((1, 1, 0, 0, 0), 0b00111),   # asymmetric, so a swapped bit order shows
])
def test_sequence_cycle_by_cycle(ngspice, tmp_path, pattern, final):
    pattern = pattern[::-1]       # parameter reads MSB first, pattern[k] is bit k
    waves = run_sequence(ngspice, tmp_path, pattern)
    for cycle in range(-1, 41):
        middle = EDGE_ZERO + (cycle - 0.5) * PERIOD
        code, controls = expected_cycle(max(cycle, 1), pattern)
        seen = (code_at(waves, middle), tuple(level(waves, name, middle) for name in OUTPUTS))
        assert seen == (code, controls), f"cycle {cycle}"
    assert code_at(waves, EDGE_ZERO + 39.5 * PERIOD) == final


def test_done_rises_in_cycle_36(ngspice, tmp_path):
    waves = run_sequence(ngspice, tmp_path, (1, 0, 1, 0, 1))
    done = rise_time(waves, "done")
    edge = EDGE_ZERO + 35 * PERIOD
    assert edge < done < edge + 2e-9
    assert 34 < (done - PGOOD_RISE) / PERIOD < 35
    assert abs(rise_time(waves, "pd") - done) < 0.5e-9


def test_pgood_fall_resets_between_edges(ngspice, tmp_path):
    waves = run_sequence(ngspice, tmp_path, (1, 0, 1, 0, 1))
    for time in (PGOOD_FALL + 10e-9, PGOOD_FALL + 120e-9):   # before and after the next edge
        assert code_at(waves, time) == RESET_CODE
        assert tuple(level(waves, name, time) for name in OUTPUTS) == (0, 1, 1, 0, 0, 0)
