import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import rf  # noqa: E402
from incalna import measure, model, trim  # noqa: E402
from incalna.measure import MeasureError  # noqa: E402

TOP = trim.ROOT / "netlist" / "incalna.spice"
MIRROR = trim.ROOT / "netlist" / "bias_mirror.spice"
COIL = trim.ROOT / "netlist" / "coil.spice"
PACKAGE = trim.ROOT / "benches" / "package.spice"

FILES = {"top": TOP, "mirror": MIRROR}

CORE_HZ = np.arange(1, 11) * 1e9
PASSIVE_HZ = 4e9
PAD_POINTS, PAD_START, PAD_STOP = 21, 3e9, 5e9    # 4 GHz is a point of the sweep
COMPARE_HZ = 4e9
CORE_NODES = ("G", "S", "D", "CAS", "RG", "RD", "BIAS")   # as the top level names them
CORE_PORTS = ("G", "S", "D", "CAS")

# PARTS OF THE TWO-PORT
# Each as (file, instance, the two nets it joins there, model parameters), the file named in
# FILES. The OPTIONAL parts may be left out of the netlist and are then zero in the model, where
# each is a conductance, a capacitance or a coil with a loss conductance, so that zero is an open.
COILS = (
    ("top", "XLP", ("RFIN", "VSS"), "lp", "glp"),
    ("top", "XLG", ("RFIN", "GA"), "lg", "rlg"),
    ("top", "XLS", ("S", "VSS_RF"), "ls", "rls"),
    ("top", "XLD", ("VDD", "D"), "ld", "rld"),
    ("top", "XLOP", ("RFOUT", "VSS"), "lop", "glop"),
)
RESISTORS = (
    ("top", "XRLG", ("RFIN", "GA"), "gdamp"),
    ("mirror", "XRCH", ("BIAS_MID", "G"), "rchoke"),
    ("mirror", "XRCAS", ("VDD", "CAS"), "rcas"),
    ("top", "XRLD", ("VDD", "D"), "gdampd"),
    ("top", "XROUT", ("DO", "RFOUT"), "rout"),
    ("top", "XRSH", ("RFOUT", "VSS"), "gsh"),
    ("top", "XRDMP", ("VDD", "VDMP"), "rdmp"),
)
CAPACITORS = (
    ("top", "XCP", ("RFIN", "VSS"), "cp"),
    ("top", "XCDC", ("GA", "G"), "cdc"),
    ("top", "XCOUT", ("D", "DO"), "cout"),
    ("mirror", "XCC", ("CAS", "VSS"), "ccas"),
    # capacitors under one parameter add up
    ("top", "XCDEC1", ("VDD", "VSS"), "cdec"),
    ("top", "XCDEC2", ("VDD", "VSS"), "cdec"),
    ("top", "XCDMP1", ("VDMP", "VSS"), "cdmp"),
    ("top", "XCDMP2", ("VDMP", "VSS"), "cdmp"),
)
OPTIONAL = ("XLP", "XCP", "XRLG", "XRLD", "XRSH", "XLOP")
WIRE_LOADS = (("CW_G", "cwg"), ("CW_D", "cwd"))
PAD_CELL = "rf_pad"
# Pads as (instance, net, model parameters)
PADS = (("XPADIN", "RFIN", "cpad_in", "gpad_in"), ("XPADOUT", "RFOUT", "cpad_out", "gpad_out"))
# Package wires as (coil, resistor, the nets at their two ends, model parameters)
WIRES = (
    ("LIN", "RIN", ("BOARD_RFIN", "RFIN"), "lwire_in", "rwire_in"),
    ("LOUT", "ROUT", ("RFOUT", "BOARD_RFOUT"), "lwire_out", "rwire_out"),
    ("LRF", "RRF", ("VSS_RF", "0"), "lbond", "rbond"),
    ("LVDD", "RVDD", ("BOARD_VDD", "VDD"), "lvdd", "rvdd"),
    ("LVSS", "RVSS", ("VSS", "0"), "lvss", "rvss"),
)


class BlockCorner(trim.Corner):
    """A corner whose decks hold single blocks, or the compiled model, rather than the amplifier."""

    def head(self, title):
        return self.block_head(title)


# OPERATING POINT
def operating_point(corner, code):
    """Whole circuit at the code with the sensor down: the core's node voltages against VSS_RF, and
    the DC level of each RF pad against VSS."""
    nets = top_nets(corner)
    pads = {net: nets[net] for _, net, _, _ in PADS}
    probes = [f"v(xdut.{node.lower()})" for node in CORE_NODES]
    probes += [f"v({net.lower()})" for net in (*pads.values(), nets["VSS"], nets["VSS_RF"])]
    body = trim.TERMINATIONS + corner.levels(code, pd=1) + f"""
.control
op
print {" ".join(probes)}
.endc
"""
    output = corner.run("op", body)
    level = lambda net: trim.figure(output, re.escape(f"v({net.lower()})"))  # noqa: E731
    core = {node: trim.figure(output, re.escape(f"v(xdut.{node.lower()})")) - level(nets["VSS_RF"])
            for node in CORE_NODES}
    return core, {net: level(deck_net) - level(nets["VSS"]) for net, deck_net in pads.items()}


def top_nets(corner, top=TOP):
    """The deck's net on each pin of the top level, from the whole-circuit deck's head."""
    match = re.search(r"^XDUT\s((?:.*)(?:\n\+.*)*)", corner.head("nets"), re.MULTILINE)
    if not match:
        raise MeasureError("the whole-circuit deck has no XDUT")
    words = match.group(1).replace("\n+", " ").split()
    pins = model.subcircuit_pins(Path(top).read_text(), words[-1])
    if len(pins) != len(words) - 1:
        raise MeasureError(f"XDUT has {len(words) - 1} nets for the {len(pins)} pins of {words[-1]}")
    return dict(zip(pins, words[:-1]))


# CORE
def core_admittances(block, volts):
    """Four-port Y-parameters of the extracted core on G, S, D and CAS, held at VOLTS."""
    lines = ["* CORE AT ITS OPERATING POINT"]
    lines += [f"V{node} {node} 0 dc {volts[node]:.7f} ac 0" for node in CORE_NODES]
    lines.append("XDUT G S D CAS RG RD BIAS 0 0 lna_core")
    currents = " ".join(f"i(v{port.lower()})" for port in CORE_PORTS)
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for k, port in enumerate(CORE_PORTS):
        if k:
            control.append(f"alter v{CORE_PORTS[k - 1].lower()} acmag = 0")
        control += [f"alter v{port.lower()} acmag = 1",
                    f"ac lin {len(CORE_HZ)} {CORE_HZ[0]:g} {CORE_HZ[-1]:g}",
                    f"wrdata core_{port.lower()}.txt {currents}"]
    control.append(".endc")
    block.run("core", "\n".join(lines + control) + "\n")

    matrix = np.zeros((len(CORE_HZ), 4, 4), dtype=complex)
    for column, port in enumerate(CORE_PORTS):
        table = measure.read_columns(block.work / f"core_{port.lower()}.txt", 1 + 2 * len(CORE_PORTS))
        frequency = table[0]
        if not np.allclose(frequency, CORE_HZ, rtol=1e-6):
            raise MeasureError(f"core_{port.lower()}.txt holds other frequencies")
        for row in range(4):
            # a source's current flows into its positive node, so the core takes its negative
            matrix[:, row, column] = -(table[1 + 2 * row] + 1j * table[2 + 2 * row])
    return matrix


# PASSIVES
def part(path, name, nets):
    """Cell and parameters of a part, or None when an optional part is not in the netlist."""
    if name in OPTIONAL and not re.search(rf"^{re.escape(name)}\s", Path(path).read_text(),
                                          re.MULTILINE | re.IGNORECASE):
        return None
    terminals, cell, parameters = trim.instance(path, name)
    if {word.upper() for word in terminals[:2]} != set(nets):
        raise MeasureError(f"{name} joins {' and '.join(terminals[:2])}, not {' and '.join(nets)}")
    return cell, parameters


def netlist_values(files=FILES, coil=COIL, package=PACKAGE):
    """Coils, wire loads and package wires, read from the netlists, with absent coils at zero."""
    loss = re.search(r"^R1\s+\S+\s+\S+\s+\{([0-9.eE+-]+)\*l\}", Path(coil).read_text(), re.MULTILINE)
    if not loss:
        raise MeasureError("coil.spice has no loss line of the form R1 A B {factor*l}")
    values = {}
    for file, name, nets, inductance, resistance in COILS:
        found = part(files[file], name, nets)
        if found is None:
            values[inductance] = values[resistance] = 0.0
            continue
        cell, parameters = found
        if cell != "coil":
            raise MeasureError(f"{name} is a {cell}, not a coil")
        values[inductance] = model.parameter(parameters, "l")
        values[resistance] = float(loss.group(1)) * values[inductance]
        if model.PARAMETERS[resistance] == "S":
            values[resistance] = 1 / values[resistance]
    for name, key in WIRE_LOADS:
        values[key] = model.spice_number(trim.instance(files["top"], name)[1])
    values.update(wire_values(package))
    return values


def wire_values(package=PACKAGE):
    """Inductance and loss of each package wire at the package's own parameters."""
    text = Path(package).read_text()
    defaults = model.subcircuit_parameters(text, "package")
    values = {}
    for coil_name, resistor_name, ends, inductance, resistance in WIRES:
        coil_nets, coil_value, _ = trim.instance(package, coil_name)
        resistor_nets, resistor_value, _ = trim.instance(package, resistor_name)
        joined = {net.upper() for net in coil_nets} ^ {net.upper() for net in resistor_nets}
        if len(coil_nets) != 2 or len(resistor_nets) != 2 or joined != set(ends):
            raise MeasureError(f"{coil_name} and {resistor_name} do not run from {ends[0]} to {ends[1]}")
        values[inductance] = model.spice_value(coil_value, defaults)
        values[resistance] = model.spice_value(resistor_value, defaults)
        if values[inductance] <= 0 or values[resistance] <= 0:
            raise MeasureError(f"{coil_name} and {resistor_name} read {values[inductance]:g} H "
                               f"and {values[resistance]:g} ohm")
    return values


def passive_values(block, files=FILES):
    """Resistors and capacitors from their own Y-parameters at the corner, absent ones at zero,
    and the bulk capacitance that lands on G and D."""
    values, present = {}, []
    for file, name, nets, key in RESISTORS + CAPACITORS:
        if part(files[file], name, nets) is None:
            values[key] = 0.0
        else:
            present.append((files[file], name, key))
    bulk = {"g": 0.0, "d": 0.0}
    admittances = trim.part_admittances(block, "passives", [(path, name, 0) for path, name, _ in present],
                                        PASSIVE_HZ)
    capacitor_names = {name for _, name, _, _ in CAPACITORS}
    for (path, name, key), (y_near, y_mutual) in zip(present, admittances):
        if name in capacitor_names:
            values[key] = values.get(key, 0.0) + model.capacitor(y_near, y_mutual, PASSIVE_HZ)
            continue
        resistance, bulk_c = model.resistor(y_near, y_mutual, PASSIVE_HZ)
        values[key] = 1 / resistance if model.PARAMETERS[key] == "S" else resistance
        # half of the bulk capacitance of the choke and of Ld's damping lands on G and D
        if key == "rchoke":
            bulk["g"] += bulk_c
        elif key == "gdampd":
            bulk["d"] += bulk_c
    return values, bulk


def pad_admittances(block, levels, files=FILES):
    """Each RF pad alone with its ESD diodes, VDD at the corner's and the pad at its DC level
    (LEVELS, by net): its admittance to AC ground from PAD_START to PAD_STOP."""
    lines = ["* PADS ALONE AT THEIR BIAS", f"VSUPPLY SUPPLY 0 dc {block.vdd:.6g} ac 0"]
    for k, (name, net, _, _) in enumerate(PADS):
        terminals, cell, parameters = trim.instance(files["top"], name)
        if cell != PAD_CELL:
            raise MeasureError(f"{name} is a {cell}, not an {PAD_CELL}")
        rails = {net: f"P{k}", "VDD": "SUPPLY", "VSS": "0"}
        if net not in terminals or any(word.upper() not in rails for word in terminals):
            raise MeasureError(f"{name} joins {' '.join(terminals)}, not {net} and the supplies")
        lines += [" ".join([f"X{k}", *(rails[word.upper()] for word in terminals), cell, parameters]).strip(),
                  f"VP{k} P{k} 0 dc {levels[net]:.6f} ac 1"]
    currents = " ".join(f"i(vp{k})" for k in range(len(PADS)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {PAD_POINTS} {PAD_START:g} {PAD_STOP:g}", f"wrdata pads.txt {currents}", ".endc"]
    block.run("pads", "\n".join(lines) + "\n")

    table = measure.read_columns(block.work / "pads.txt", 1 + 2 * len(PADS))
    frequencies = table[0]
    if not np.allclose(frequencies, np.linspace(PAD_START, PAD_STOP, PAD_POINTS), rtol=1e-6):
        raise MeasureError("pads.txt holds other frequencies")
    # a source's current flows into its positive node, so the pad takes its negative
    return frequencies, [-(table[1 + 2 * k] + 1j * table[2 + 2 * k]) for k in range(len(PADS))]


def pad_values(frequencies, admittances):
    """Capacitance and conductance of each pad at PASSIVE_HZ, and the worst error of that pair
    over the sweep."""
    values, errors = {}, []
    for (_, _, capacitance, conductance), admittance in zip(PADS, admittances):
        values[capacitance], values[conductance], error = model.shunt(frequencies, admittance, PASSIVE_HZ)
        errors.append(error)
    return values, max(errors)


# COMPILED MODEL
def model_network(block, values, name="model"):
    """S-parameters of the compiled model with VALUES, 50 ohm ports."""
    body = model.model_card("lna", values) + "\nNLNA RFIN RFOUT lna\n" + block.sp_ports(name, 41, 3e9, 5e9)
    block.run(name, body)
    return measure.load_network(block.work / f"{name}.s2p")


def main():
    corner = trim.Corner.from_environment()
    block = BlockCorner(**dataclasses.asdict(corner))
    code, _ = trim.search(corner)

    volts, pad_levels = operating_point(corner, code)
    measured = core_admittances(block, volts)
    core, fit_error = model.fit_core(CORE_HZ, measured)
    values = {**netlist_values(), **core}
    passives, bulk = passive_values(block)
    values.update(passives)
    values["cwg"] += bulk["g"]
    values["cwd"] += bulk["d"]
    pads, pad_error = pad_values(*pad_admittances(block, pad_levels))
    values.update(pads)

    fitted = model_network(block, values)
    transistors = rf.s_parameters(corner, code, "circuit")
    model_4g = measure.s21_db_at(fitted, COMPARE_HZ)
    circuit_4g = measure.s21_db_at(transistors, COMPARE_HZ)
    return {
        # signoff judges this against a lone max, which a negative error would meet by sign alone,
        # so the magnitude is judged and the signed error is printed beside it
        "s21_error_db": abs(model_4g - circuit_4g),
        "s21_error_signed_db": model_4g - circuit_4g,
        "model_s21_min_db": measure.band_figures(fitted)["s21_min_db"],
        "model_s21_4g_db": model_4g,
        "s21_4g_db": circuit_4g,
        "code": code,
        "core_fit_error_pct": 100 * fit_error,
        "pad_fit_error_pct": 100 * pad_error,
        **{f"pad_level_{net.lower()}_mv": 1e3 * level for net, level in pad_levels.items()},
        **model.printed(values),
        "cpu_s": trim.cpu_seconds(),
    }


if __name__ == "__main__":
    trim.report("model", main)
