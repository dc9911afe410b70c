import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from incalna.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

BITS = 5
RESET_CODE = 0b10000
BITS_HB = 6
RESET_CODE_HB = 0b100000
PHASE_NS = 100.0       # one clock cycle of the 10 MHz bench clock
EDGE_NS = 1.0
CONTROL_OHMS = 200.0   # output resistance of the logic driving the analog inputs
STROBE_READ_NS = 495.0


# A singular matrix met inside gmin stepping is recovered there and is not listed. An operating
# point that needs the transient fallback is refused, because it can leave the latches metastable.
FATAL = re.compile(
    r"^(error.*|.*fatal.*|.*timestep too small.*|.*simulation\(s\) aborted.*"
    r"|.*source stepping failed.*|.*transient op started.*)$",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    work: Path
    vdd: float
    temp: float
    vss_wire: str = ""    # package VSS inductance, when not the package's nominal
    rf_wire: str = ""     # RF bond wire inductance, when not the package's nominal
    rf_ground: str = ""   # VSS_RF downbond inductance, when not the package's nominal
    vref: float | None = None    # VREF in volts, when not the corner's
    deck_prefix: str = ""    # keeps the decks of several runs in one folder apart
    band: int = 1            # 1 for 3 to 5 GHz on M1, 2 for 6 to 8 GHz on Q1
    held_code: int = RESET_CODE    # band 1's code while band 2 is searched

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                work=Path(os.environ["SIGNOFF_DIR"]),
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
            )
        except KeyError as missing:
            raise SimulationError(f"sign-off variable {missing} is not set") from None

    def run(self, name, body):
        """Write deck NAME.sp around BODY, run ngspice on it and return its output."""
        name = self.deck_prefix + name
        return run_deck(self.work, name, self.head(name) + body + "\n.end\n")

    def head(self, title):
        return "\n".join([
            f"incalna {title} at {self.name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'netlist' / 'incalna.spice'}",
            f".include {ROOT / 'benches' / 'package.spice'}",
            "* 100 Gohm from every node to ground lets the operating point converge at -20 C, where nodes",
            "* between parked devices float (1 Tohm did not, in band 2's feeds at ff_cold). 1 Gohm drained",
            "* the 0.6 pF holds and the comparator's floating nodes, and HOLD_LO, held 200 ns longer, read",
            "* 0.8 mV low, 1 % of band 2's gm.",
            "* trtol=3 keeps the time step from collapsing at the DAC's steering edges.",
            ".option reltol=1e-4 method=gear rshunt=1e11 itl1=300 trtol=3",
            "",
            "* SUPPLY AND REFERENCE",
            "VBOARD BOARD_VDD 0 {vdd}",
            "* RFIN and RFOUT are the board's ends of the RF bond wires",
            "XPKG BOARD_VDD VDD VSS VSS_RF RFIN PAD_RFIN RFOUT PAD_RFOUT RFIN_HB PAD_RFIN_HB RFOUT_HB",
            "+ PAD_RFOUT_HB package"
            + (f" lvss={self.vss_wire}" if self.vss_wire else "")
            + (f" lwire={self.rf_wire}" if self.rf_wire else "")
            + (f" lrf={self.rf_ground}" if self.rf_ground else ""),
            "VVREF VREF_SOURCE 0 " + ("{vref}" if self.vref is None else f"{self.vref:.6g}"),
            "RVREF VREF_SOURCE VREF 1k",
            "",
            "XDUT PAD_RFIN PAD_RFOUT PAD_RFIN_HB PAD_RFOUT_HB VDD VSS VSS_RF VREF",
            "+ CODE4 CODE3 CODE2 CODE1 CODE0 CODE_HB5 CODE_HB4 CODE_HB3 CODE_HB2 CODE_HB1 CODE_HB0",
            "+ SEL_HI TRACK_LO TRACK_HI STROBE PD PD_HB OFF_LB OFF_HB EN CMP incalna",
            "* logic input of the next stage",
            "CCMP CMP 0 5f",
            "* the other band's board ports",
            f"RSOURCE_IDLE {self.port_names(3 - self.band)[0]} 0 50",
            f"RLOAD_IDLE {self.port_names(3 - self.band)[1]} 0 50",
            "",
        ])

    @staticmethod
    def port_names(band):
        return ("RFIN", "RFOUT") if band == 1 else ("RFIN_HB", "RFOUT_HB")

    def block_head(self, title, includes=()):
        """Head of a deck that holds single blocks rather than the whole amplifier."""
        return "\n".join([
            f"incalna {title} at {self.name}",
            f".include {self.header}",
            f".include {self.netlist}",
            *(f".include {path}" for path in includes),
            ".option reltol=1e-4 method=gear",
            "",
        ])

    def sp_ports(self, name, points, start, stop):
        """Port sources on the band's RF input and output and an sp sweep written to NAME.s2p."""
        rf_in, rf_out = self.port_names(self.band)
        return f"""
* PORTS
VP1 {rf_in} 0 dc 0 ac 1 portnum 1 z0 50
VP2 {rf_out} 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin {points} {start:g} {stop:g}
let Rbase = 50
wrs2p {name}.s2p
.endc
"""

    def levels(self, code, pd, sel_hi=0, track_lo=0, track_hi=0, strobe=0, code_hb=RESET_CODE_HB, pd_hb=1):
        """Static control levels, through the logic's output resistance.

        The band's own core is on and the other powered down, as after DONE.
        """
        values = control_values(code, code_hb, pd=pd, pd_hb=pd_hb, sel_hi=sel_hi, track_lo=track_lo,
                                track_hi=track_hi, strobe=strobe, off_lb=int(self.band != 1),
                                off_hb=int(self.band != 2))
        return drivers("CONTROL LEVELS", {node: "{vdd}" if level else "0" for node, level in values.items()})


def control_values(code, code_hb, en=1, **lines):
    """Levels of every control input of the amplifier: both codes, EN (awake unless told) and the
    named lines."""
    values = {f"CODE{bit}": (code >> bit) & 1 for bit in range(BITS)}
    values.update({f"CODE_HB{bit}": (code_hb >> bit) & 1 for bit in range(BITS_HB)})
    values["EN"] = en
    values.update({name.upper(): level for name, level in lines.items()})
    return values


def run_deck(work, name, text, timeout=None):
    """Write deck NAME.sp in WORK, run ngspice on it and return its output, which NAME.log keeps."""
    (work / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True,
                            text=True, timeout=timeout)
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)
    fatal = FATAL.search(output)
    if result.returncode != 0 or fatal:
        line = fatal.group(0) if fatal else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({line}); see {name}.log")
    return output


def part_admittances(corner, name, parts, frequency):
    """Y-parameters of two-terminal parts, each alone at FREQUENCY and the corner.

    PARTS holds (file, instance, near), where near (0 or 1) names the terminal driven first. Any
    further terminal (a bulk) goes to ground. Each part gives (Y11, Y12) from its near side.
    """
    lines = ["* PARTS ALONE"]
    for k, (path, label, near) in enumerate(parts):
        # by position, because a far end may share its net with the bulk (XRSH to VSS)
        terminals, cell, parameters = instance(path, label)
        nodes = [f"N{k}", f"F{k}"] if near == 0 else [f"F{k}", f"N{k}"]
        nodes += ["0"] * (len(terminals) - 2)
        lines += [" ".join([f"X{k}", *nodes, cell, parameters]),
                  f"VN{k} N{k} 0 dc 0 ac 1", f"VF{k} F{k} 0 dc 0 ac 0"]
    # first run drives each near side, the second each far side
    control = [".control"]
    for side in ("n", "f"):
        control.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for k in range(len(parts)):
            control += [f"let y{side}{k}r = real(-i(vn{k}))", f"let y{side}{k}i = imag(-i(vn{k}))",
                        f"print y{side}{k}r y{side}{k}i"]
            if side == "n":
                control += [f"alter vn{k} acmag = 0", f"alter vf{k} acmag = 1"]
    control.append(".endc")
    output = corner.run(name, "\n".join(lines + control) + "\n")
    value = lambda key: figure(output, key)  # noqa: E731
    return [(complex(value(f"yn{k}r"), value(f"yn{k}i")), complex(value(f"yf{k}r"), value(f"yf{k}i")))
            for k in range(len(parts))]


def drivers(title, sources):
    """A source for each control node, through the logic's output resistance."""
    lines = [f"* {title}"]
    for node, source in sources.items():
        lines.append(f"V_{node} {node}_DRIVE 0 {source}")
        lines.append(f"R_{node} {node}_DRIVE {node} {CONTROL_OHMS:g}")
    return "\n".join(lines) + "\n"


def _pwl(events, vdd):
    """PWL text from (time_ns, level) events with real edges; the first event sets the start level."""
    points = [(0.0, events[0][1])]
    level = events[0][1]
    for at, new in events[1:]:
        if new == level:
            continue
        points.append((at, level))
        points.append((at + EDGE_NS, new))
        level = new
    return "PWL(" + " ".join(f"{t:g}n {vdd * v:g}" for t, v in points) + ")"


TERMINATIONS = "* 50 OHM PORTS\nRSOURCE RFIN 0 50\nRLOAD RFOUT 0 50\n"
TERMINATIONS_HB = "* 50 OHM PORTS\nRSOURCE RFIN_HB 0 50\nRLOAD RFOUT_HB 0 50\n"


def trial_controls(previous_code, trial_code, vdd, band=1, held_code=RESET_CODE):
    """Controls of one bit: track, hold LO, HI phase, hold HI, strobe, as the logic drives them.

    Both cores are on, as during calibration. Band 1 is searched with band 2 at its reset code and
    replica down, and band 2 with band 1 at HELD_CODE and its replica down.
    """
    edge = [n * PHASE_NS + 2.0 for n in range(5)]
    waves = {
        "SEL_HI": [(0, 0), (edge[2], 1)],
        "TRACK_LO": [(0, 1), (edge[1], 0)],
        "TRACK_HI": [(0, 1), (edge[3], 0)],
        "STROBE": [(0, 0), (edge[4], 1)],
    }
    searched, bits = ("CODE", BITS) if band == 1 else ("CODE_HB", BITS_HB)
    fixed = control_values(held_code if band == 2 else 0, RESET_CODE_HB, pd=int(band == 2),
                           pd_hb=int(band == 1), off_lb=0, off_hb=0)
    searched_nodes = {f"{searched}{bit}" for bit in range(bits)}
    waves.update({node: [(0, level)] for node, level in fixed.items() if node not in searched_nodes})
    for bit in range(bits):
        waves[f"{searched}{bit}"] = [(0, (previous_code >> bit) & 1), (edge[0], (trial_code >> bit) & 1)]
    return drivers("CONTROL WAVES", {node: _pwl(events, vdd) for node, events in waves.items()})


def instance(path, name):
    """Nodes, model and parameters of instance NAME as written in a netlist file."""
    match = re.search(rf"^{re.escape(name)}\s+(.*)$", Path(path).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"no instance {name} in {Path(path).name}")
    words = match.group(1).split()
    parameters = [word for word in words if "=" in word]
    fixed = [word for word in words if "=" not in word]
    if len(fixed) < 2 or words[:len(fixed)] != fixed:
        raise SimulationError(f"instance {name} in {Path(path).name} is not 'nodes model parameters'")
    return fixed[:-1], fixed[-1], " ".join(parameters)


def devices_between(netlist, cell, model, first, second):
    """Names of the MOS instances of MODEL in subcircuit CELL whose drain and source are FIRST and
    SECOND, either way round, as written in NETLIST (schematic or extraction, lower case)."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", Path(netlist).read_text(),
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise SimulationError(f"no subcircuit {cell} in {Path(netlist).name}")
    wanted = {first.lower(), second.lower()}
    names = []
    for line in match.group(0).splitlines():
        words = line.lower().split()
        if len(words) > 5 and words[0].startswith("x") and words[5] == model.lower() \
                and {words[1], words[3]} == wanted:
            names.append(words[0])
    if not names:
        raise SimulationError(f"no {model} between {first} and {second} in {cell}")
    return names


def copy_instance(path, name, nodes, label=None):
    """Instance NAME of a netlist file, written again on other NODES (a map from its own)."""
    own, model, parameters = instance(path, name)
    return " ".join([label or name, *(nodes.get(node, node) for node in own), model, parameters]).strip()


def figure(output, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    if not match:
        raise SimulationError(f"no value for {name} in the simulation output")
    return float(match.group(1))


# Integrators for a trial's transient, tried in this order. At -20 C a Q1 instance's time step
# collapsed in some trials under each of them alone: gear of order 2 at 1e-4 and at 1e-3 (a
# stable 9 GHz ringing of band 2's input, under-sampled by the 0.5 ns step, grew from rounding)
# and backward Euler at 1e-3. Each of the four trials that stopped ran to its end under the
# trapezoidal rule at 1e-3, and their held levels agree within 70 uV common mode and 4 uV
# differential across the integrators that finished (doc/failures.rst). A trial is given the next
# integrator only when the time step collapses, and says so; any other failure stops the search.
INTEGRATORS = (
    ("trapezoidal, reltol 1e-3", "option reltol=1e-3 method=trap"),
    ("backward Euler, reltol 1e-3", "option reltol=1e-3 method=gear maxord=1"),
    ("gear 2, reltol 1e-4", "option reltol=1e-4 method=gear maxord=2"),
)
TIME_STEP_COLLAPSE = re.compile(r"timestep too small", re.IGNORECASE)


def compare(corner, previous_code, trial_code, bit):
    """One comparison on the transistor-level DAC, sensor and comparator; returns CMP and levels."""
    terminations = TERMINATIONS if corner.band == 1 else TERMINATIONS_HB
    controls = terminations + trial_controls(previous_code, trial_code, corner.vdd, corner.band,
                                             corner.held_code)
    for attempt, (integrator, option) in enumerate(INTEGRATORS):
        body = controls + f"""
.control
* {integrator}
{option}
tran 0.5n {5 * PHASE_NS:g}n
meas tran rd_lo find v(xdut.rd) at={PHASE_NS - 5:g}n
meas tran rd_hi find v(xdut.rd) at={3 * PHASE_NS - 5:g}n
meas tran hold_lo find v(xdut.hold_lo) at={STROBE_READ_NS:g}n
meas tran hold_hi find v(xdut.hold_hi) at={STROBE_READ_NS:g}n
meas tran cmp find v(cmp) at={STROBE_READ_NS:g}n
.endc
"""
        name = f"trial{bit}" if attempt == 0 else f"trial{bit}_integrator{attempt + 1}"
        try:
            output = corner.run(name, body)
            break
        except SimulationError as error:
            if not TIME_STEP_COLLAPSE.search(str(error)) or attempt == len(INTEGRATORS) - 1:
                raise
            print(f"bit {bit}: the time step collapsed under {integrator}; "
                  f"the trial runs again under {INTEGRATORS[attempt + 1][0]}")
    levels = {name: figure(output, name) for name in ("rd_lo", "rd_hi", "hold_lo", "hold_hi", "cmp")}
    if 0.3 * corner.vdd < levels["cmp"] < 0.7 * corner.vdd:
        raise SimulationError(f"bit {bit}: CMP at {levels['cmp']:.3f} V is not a logic level")
    levels["high"] = levels["cmp"] > 0.5 * corner.vdd
    return levels


def search(corner):
    """Successive approximation from the reset code, MSB first; high CMP clears the trial bit."""
    bits, code = (BITS, RESET_CODE) if corner.band == 1 else (BITS_HB, RESET_CODE_HB)
    previous = code
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        levels = compare(corner, previous, trial, bit)
        trials.append((bit, trial, levels))
        code = trial & ~(1 << bit) if levels["high"] else trial
        previous = trial
    return code, trials


def cpu_seconds():
    """CPU time of this process and every simulation it ran."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report(bench, main):
    """Run a bench's MAIN, print its figures as 'name = value', and exit non-zero on a failed run."""
    try:
        figures = main()
    except (SimulationError, MeasureError) as failure:
        print(f"{bench}: {failure}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
