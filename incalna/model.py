import ast
import re

import numpy as np
from scipy.optimize import least_squares

from incalna.measure import MeasureError

Z0 = 50.0
GROUND = "0"

# PARAMETERS
# Name, printed unit and its scale from SI, as the Verilog-A model and the bench print them
UNITS = {
    "F": ("ff", 1e15),
    "H": ("nh", 1e9),
    "ohm": ("ohm", 1.0),
    "S": ("ms", 1e3),
    "Sout": ("us", 1e6),
}
PARAMETERS = {
    # supply wires and decoupling
    "lvdd": "H", "rvdd": "ohm", "lvss": "H", "rvss": "ohm", "cdec": "F", "rdmp": "ohm", "cdmp": "F",
    # RF bond wires and pads
    "lwire_in": "H", "rwire_in": "ohm", "cpad_in": "F", "gpad_in": "Sout",
    "lwire_out": "H", "rwire_out": "ohm", "cpad_out": "F", "gpad_out": "Sout",
    # input network
    "lp": "H", "glp": "S", "cp": "F",
    "lg": "H", "rlg": "ohm", "gdamp": "S", "cdc": "F", "rchoke": "ohm", "cwg": "F",
    # source degeneration and its downbond
    "ls": "H", "rls": "ohm", "lbond": "H", "rbond": "ohm",
    # M1
    "gm1": "S", "gmb1": "S", "gds1": "Sout", "cm1": "F", "cgs": "F", "cgd1": "F", "cgb": "F", "csb": "F",
    "csx": "F", "cgdw": "F",
    # cascode node and M2
    "gm2": "S", "gmb2": "S", "gds2": "Sout", "cm2": "F", "cgs2": "F", "cxb": "F", "cdx": "F", "cgd2": "F",
    "cdb": "F", "ccb": "F",
    # cascode gate decoupling
    "ccas": "F", "rcas": "ohm",
    # output network
    "ld": "H", "rld": "ohm", "gdampd": "S", "cwd": "F", "cout": "F", "rout": "ohm", "gsh": "S",
    "lop": "H", "glop": "S",
}

# ELEMENTS
# ("c", a, b, name) capacitor, ("g", a, b, name) conductance, ("r", a, b, name) resistor,
# ("l", a, b, inductance, loss) coil with its series loss, ("l_open", a, b, inductance, loss) a coil
# whose series loss is given as a conductance, open at zero, and ("vccs", a, b, p, n, name), a
# current NAME * V(p, n) from a to b through the element. ("tc", a, b, p, n, name) is a
# transcapacitance, a current NAME * dV(p, n)/dt from a to b. Written against the drain current it
# makes that current lag the gate, as the drain's share of the channel charge does.
#
# The core is written on g s x d, with cas for M2's gate and bulk for the core's own VSS. X is
# M1's drain, the cascode node, and is never a port. Every node pair is written once.
CORE = (
    ("c", "g", "s", "cgs"),
    ("c", "g", "x", "cgd1"),
    ("c", "g", "bulk", "cgb"),
    ("c", "g", "d", "cgdw"),
    ("c", "s", "bulk", "csb"),
    ("c", "s", "x", "csx"),
    ("vccs", "x", "s", "g", "s", "gm1"),
    ("tc", "s", "x", "g", "s", "cm1"),
    ("vccs", "x", "s", "bulk", "s", "gmb1"),
    ("g", "x", "s", "gds1"),
    ("c", "x", "cas", "cgs2"),
    ("c", "x", "bulk", "cxb"),
    ("c", "x", "d", "cdx"),
    ("vccs", "d", "x", "cas", "x", "gm2"),
    ("tc", "x", "d", "cas", "x", "cm2"),
    ("vccs", "d", "x", "bulk", "x", "gmb2"),
    ("g", "d", "x", "gds2"),
    ("c", "d", "cas", "cgd2"),
    ("c", "d", "bulk", "cdb"),
    ("c", "cas", "bulk", "ccb"),
)

# The two-port runs from the board end of the input bond wire to that of the output wire. The die's
# VDD and VSS are nodes, each with its package wire to the board, and tied by the decoupling. Each
# pad with its ESD diodes is a capacitance and a conductance to VSS. The core's VSS is VSS_RF,
# which returns to board ground through its downbond. CAS is kept as a node with its own
# decoupling, because it swings by about a quarter of X at 4 GHz, which is worth 0.6 dB of S21 at
# tt. A part that the netlist leaves out has a zero conductance or capacitance here.
AMPLIFIER = (
    ("l", "vdd", GROUND, "lvdd", "rvdd"),
    ("l", "vss", GROUND, "lvss", "rvss"),
    ("c", "vdd", "vss", "cdec"),
    ("r", "vdd", "vdmp", "rdmp"),
    ("c", "vdmp", "vss", "cdmp"),
    ("l", "rfin", "pad_in", "lwire_in", "rwire_in"),
    ("c", "pad_in", "vss", "cpad_in"),
    ("g", "pad_in", "vss", "gpad_in"),
    ("c", "pad_in", "vss", "cp"),
    ("l_open", "pad_in", "vss", "lp", "glp"),
    ("l", "pad_in", "ga", "lg", "rlg"),
    ("g", "pad_in", "ga", "gdamp"),
    ("c", "ga", "g", "cdc"),
    ("r", "g", "vss", "rchoke"),
    ("c", "g", "vss", "cwg"),
    ("l", "s", "vss_rf", "ls", "rls"),
    ("l", "vss_rf", GROUND, "lbond", "rbond"),
    *(tuple("vss_rf" if word == "bulk" else word for word in element) for element in CORE),
    ("c", "cas", "vss", "ccas"),
    ("r", "cas", "vdd", "rcas"),
    ("l", "vdd", "d", "ld", "rld"),
    ("g", "vdd", "d", "gdampd"),
    ("c", "d", "vss", "cwd"),
    ("c", "d", "dout", "cout"),
    ("r", "dout", "pad_out", "rout"),
    ("g", "pad_out", "vss", "gsh"),
    ("l_open", "pad_out", "vss", "lop", "glop"),
    ("c", "pad_out", "vss", "cpad_out"),
    ("g", "pad_out", "vss", "gpad_out"),
    ("l", "pad_out", "rfout", "lwire_out", "rwire_out"),
)

# CORE FIT
# The core is measured as a four-port on G, S, D and CAS against its own VSS.
CORE_PORTS = ("g", "s", "d", "cas")
CORE_MEASURED = tuple(tuple(GROUND if word == "bulk" else word for word in element) for element in CORE)
CORE_FITTED = ("gm1", "gmb1", "gds1", "cm1", "cgs", "cgd1", "cgb", "csb", "csx", "cgdw",
               "gm2", "gmb2", "gds2", "cm2", "cgs2", "cxb", "cdx", "cgd2", "cdb", "ccb")
# Start and scale of each fitted value, in SI
CORE_START = {
    "gm1": 60e-3, "gmb1": 10e-3, "gds1": 3e-3, "gm2": 60e-3, "gmb2": 10e-3, "gds2": 3e-3,
    "cm1": 100e-15, "cm2": 100e-15,
    "cgs": 300e-15, "cgd1": 100e-15, "cgb": 20e-15, "cgdw": 2e-15, "csb": 100e-15, "csx": 50e-15,
    "cgs2": 200e-15, "cxb": 100e-15, "cdx": 30e-15, "cgd2": 80e-15, "cdb": 60e-15, "ccb": 20e-15,
}
# Admittances below this floor are judged against it rather than against their own size
FIT_FLOOR_S = 1e-3
FIT_LIMIT = 0.03
# A pad's admittance may depart from one capacitance and conductance by this much in the band
SHUNT_FIT_LIMIT = 0.01


# SPICE NUMBERS
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 3.65n, 1meg or 5f; any letters after the scale are a unit."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         str(text).strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parameter(parameters, name):
    """Value of NAME in a parameter text such as 'w=1u l=11.4u b=0'."""
    match = re.search(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S+)", parameters)
    if not match:
        raise MeasureError(f"no {name}= in '{parameters}'")
    return spice_number(match.group(1))


OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}
TOKEN = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*|[a-z_]\w*|\S")


def spice_value(text, names=None):
    """A SPICE number, or an expression in braces such as {0.5*lwire/1n} over the parameters NAMES."""
    text = str(text).strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    names = {key.lower(): number for key, number in (names or {}).items()}
    words = []
    for token in TOKEN.findall(text[1:-1].lower()):
        if token[0].isdigit() or token[0] == ".":
            words.append(repr(spice_number(token)))
        elif token[0].isalpha() or token[0] == "_":
            if token not in names:
                raise MeasureError(f"no parameter {token} for '{text}'")
            words.append(repr(float(names[token])))
        elif token in "+-*/()":
            words.append(token)
        else:
            raise MeasureError(f"'{token}' in '{text}' is not arithmetic")
    try:
        result = evaluate(ast.parse(" ".join(words), mode="eval").body)
    except (SyntaxError, ZeroDivisionError) as error:
        raise MeasureError(f"cannot evaluate '{text}' ({error})") from None
    if not np.isfinite(result):
        raise MeasureError(f"'{text}' evaluates to {result}")
    return result


def evaluate(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        return -evaluate(node.operand) if isinstance(node.op, ast.USub) else evaluate(node.operand)
    raise MeasureError(f"'{ast.unparse(node)}' is not arithmetic")


def subcircuit_words(text, name):
    """Words after the name on the .subckt line of NAME, with its continuation lines."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s((?:.*)(?:\n\+.*)*)", text,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"no subcircuit {name}")
    return match.group(1).replace("\n+", " ").split()


def subcircuit_parameters(text, name):
    """Default parameters of subcircuit NAME."""
    pairs = [word.split("=", 1) for word in subcircuit_words(text, name) if "=" in word]
    return {key.lower(): spice_number(number) for key, number in pairs}


def subcircuit_pins(text, name):
    """Pin names of subcircuit NAME in order, upper case."""
    return [word.upper() for word in subcircuit_words(text, name) if "=" not in word]


# NODAL ANALYSIS
def admittance_matrix(elements, values, frequency, ports):
    """Y-parameters at PORTS of a network of ELEMENTS, its other nodes internal, ground reference."""
    nodes = sorted({node for element in elements for node in nodes_of(element)} - {GROUND} - set(ports))
    order = list(ports) + nodes
    index = {node: k for k, node in enumerate(order)}
    omega = 2 * np.pi * frequency
    matrix = np.zeros((len(order), len(order)), dtype=complex)

    def stamp(a, b, p, n, y):
        # current y V(p, n) leaving node a and entering node b
        for row, sign_row in ((a, 1), (b, -1)):
            for column, sign_column in ((p, 1), (n, -1)):
                if row in index and column in index:
                    matrix[index[row], index[column]] += sign_row * sign_column * y

    for element in elements:
        kind, a, b = element[:3]
        if kind == "c":
            y = 1j * omega * value(values, element[3])
        elif kind == "g":
            y = value(values, element[3])
        elif kind == "r":
            y = 1 / value(values, element[3])
        elif kind == "l":
            y = 1 / (value(values, element[4]) + 1j * omega * value(values, element[3]))
        elif kind == "l_open":
            loss = value(values, element[4])
            y = loss / (1 + 1j * omega * value(values, element[3]) * loss)
        elif kind == "vccs":
            stamp(a, b, element[3], element[4], value(values, element[5]))
            continue
        elif kind == "tc":
            stamp(a, b, element[3], element[4], 1j * omega * value(values, element[5]))
            continue
        else:
            raise MeasureError(f"unknown element {element}")
        stamp(a, b, a, b, y)

    count = len(ports)
    outer, inner = matrix[:count, :count], matrix[count:, count:]
    if not inner.size:
        return outer
    return outer - matrix[:count, count:] @ np.linalg.solve(inner, matrix[count:, :count])


def nodes_of(element):
    return element[1:3] + (element[3:5] if element[0] in ("vccs", "tc") else ())


def value(values, name):
    if name not in values:
        raise MeasureError(f"no value for {name}")
    result = float(values[name])
    if not np.isfinite(result):
        raise MeasureError(f"{name} is {result}")
    return result


def core_y(values, frequencies):
    """The core's four-port Y-parameters on G, S, D and CAS at each frequency."""
    return np.array([admittance_matrix(CORE_MEASURED, values, f, CORE_PORTS) for f in frequencies])


def two_port_s(elements, values, frequencies, ports, z0=Z0):
    """S-parameters between two ports of a network at each frequency."""
    unit = np.eye(2)
    result = []
    for f in frequencies:
        y = z0 * admittance_matrix(elements, values, f, ports)
        result.append((unit - y) @ np.linalg.inv(unit + y))
    return np.array(result)


def amplifier_s(values, frequencies, z0=Z0):
    """S-parameters of the two-port RFIN to RFOUT at each frequency."""
    return two_port_s(AMPLIFIER, values, frequencies, ("rfin", "rfout"), z0)


# FITTING
def fit_error(measured, modelled):
    """Largest error of any entry at any frequency, against its own size or the floor."""
    return float(np.max(np.abs(modelled - measured) / np.maximum(np.abs(measured), FIT_FLOOR_S)))


def fit_core(frequencies, measured, limit=FIT_LIMIT):
    """Core values from its four-port Y-parameters; raises when the fit misses LIMIT."""
    frequencies = np.asarray(frequencies, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if frequencies.ndim != 1 or measured.shape != (frequencies.size, 4, 4):
        raise MeasureError(f"need 4 x 4 Y-parameters at each of {frequencies.size} frequencies, "
                           f"got shape {measured.shape}")
    if frequencies.size < 3 or not np.all(np.isfinite(measured)) or not np.all(frequencies > 0):
        raise MeasureError("need finite Y-parameters at three or more positive frequencies")
    scale = np.array([CORE_START[name] for name in CORE_FITTED])
    weight = 1 / np.maximum(np.abs(measured), FIT_FLOOR_S)

    def residuals(x):
        values = dict(zip(CORE_FITTED, x * scale))
        difference = (core_y(values, frequencies) - measured) * weight
        return np.concatenate([difference.real.ravel(), difference.imag.ravel()])

    solution = least_squares(residuals, np.ones(len(scale)), bounds=(0, np.inf),
                             xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    values = dict(zip(CORE_FITTED, solution.x * scale))
    error = fit_error(measured, core_y(values, frequencies))
    if not solution.success or error > limit:
        raise MeasureError(f"core fit misses by {100 * error:.2f} % (limit {100 * limit:g} %)")
    return values, error


# PASSIVES
def series_branch(y_near, y_mutual):
    """Series impedance and near-end shunt admittance of a two-terminal part from its Y11 and Y12."""
    series = -y_mutual
    if abs(series) == 0 or not np.isfinite(series):
        raise MeasureError(f"no series branch in Y12 = {y_mutual}")
    return 1 / series, y_near + y_mutual


def resistor(y_near, y_mutual, frequency):
    """Resistance and the capacitance to bulk at each end of a resistor."""
    impedance, shunt = series_branch(y_near, y_mutual)
    if impedance.real <= 0:
        raise MeasureError(f"resistor reads {impedance:.4g} ohm")
    return impedance.real, max(shunt.imag, 0.0) / (2 * np.pi * frequency)


def capacitor(y_near, y_mutual, frequency):
    """Capacitance of a capacitor from its series branch."""
    impedance, _ = series_branch(y_near, y_mutual)
    if impedance.imag >= 0:
        raise MeasureError(f"capacitor reads {impedance:.4g} ohm")
    return -1 / (2 * np.pi * frequency * impedance.imag)


def shunt(frequencies, admittances, frequency, limit=SHUNT_FIT_LIMIT):
    """Capacitance and conductance to ground from a one-port's admittance at FREQUENCY.

    Returns them with the largest error of that pair over the whole sweep, against the
    admittance's own size, and raises when that error exceeds LIMIT.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if frequencies.ndim != 1 or admittances.shape != frequencies.shape or frequencies.size < 2:
        raise MeasureError(f"need an admittance at each of two or more frequencies, got "
                           f"{admittances.shape} against {frequencies.shape}")
    if not np.all(np.isfinite(admittances)) or not np.all(frequencies > 0):
        raise MeasureError("need finite admittances at positive frequencies")
    at = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6, atol=0))
    if at.size != 1:
        raise MeasureError(f"{frequency:g} Hz is not a point of the sweep")
    omega = 2 * np.pi * frequencies
    capacitance = admittances[at[0]].imag / omega[at[0]]
    conductance = admittances[at[0]].real
    if capacitance <= 0 or conductance < 0:
        raise MeasureError(f"{admittances[at[0]]:.4g} S at {frequency:g} Hz is not a capacitance "
                           "with loss")
    error = float(np.max(np.abs(conductance + 1j * omega * capacitance - admittances)
                         / np.abs(admittances)))
    if error > limit:
        raise MeasureError(f"one capacitance and conductance miss the admittance by "
                           f"{100 * error:.2f} % (limit {100 * limit:g} %)")
    return capacitance, conductance, error


# OUTPUT
def printed(values):
    """Each value under its name with its unit, as the bench prints it."""
    result = {}
    for name, unit in PARAMETERS.items():
        suffix, scale = UNITS[unit]
        result[f"{name}_{suffix}"] = value(values, name) * scale
    return result


def model_card(name, values):
    """An ngspice .model line for the compiled model with these values."""
    words = [f"{key}={value(values, key):.9g}" for key in PARAMETERS]
    lines = [f".model {name} incalna_lna"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return "\n".join(lines)
