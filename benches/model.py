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

CORE_HZ = np.arange(1, 11) * 1e9
PASSIVE_HZ = 4e9
COMPARE_HZ = 4e9
CORE_NODES = ("G", "S", "D", "CAS", "RG", "RD", "BIAS")   # as the top level names them
CORE_PORTS = ("G", "S", "D", "CAS")

# Resistors and capacitors of the two-port, as (file, instance, model parameter)
RESISTORS = (
    (TOP, "XRLG", "rdamp"),
    (MIRROR, "XRCH", "rchoke"),
    (MIRROR, "XRCAS", "rcas"),
    (TOP, "XRLD", "rdampd"),
    (TOP, "XROUT", "rout"),
    (TOP, "XRSH", "rsh"),
)
CAPACITORS = (
    (TOP, "XCDC", "cdc"),
    (TOP, "XCOUT", "cout"),
    (MIRROR, "XCC", "ccas"),
)
COILS = (("XLG", "lg", "rlg"), ("XLS", "ls", "rls"), ("XLD", "ld", "rld"))


class BlockCorner(trim.Corner):
    """A corner whose decks hold single blocks, or the compiled model, rather than the amplifier."""

    def head(self, title):
        return self.block_head(title)


# OPERATING POINT
def operating_point(corner, code):
    """Node voltages of the core against VSS_RF, whole circuit at the code, sensor down."""
    probes = " ".join(f"v(xdut.{node.lower()})" for node in CORE_NODES)
    body = trim.TERMINATIONS + corner.levels(code, pd=1) + f"""
.control
op
print {probes} v(vss_rf)
.endc
"""
    output = corner.run("op", body)
    ground = trim.figure(output, re.escape("v(vss_rf)"))
    return {node: trim.figure(output, re.escape(f"v(xdut.{node.lower()})")) - ground for node in CORE_NODES}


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
def netlist_values():
    """Coils, package downbond and wire loads, read from the netlists."""
    loss = re.search(r"^R1\s+\S+\s+\S+\s+\{([0-9.eE+-]+)\*l\}", COIL.read_text(), re.MULTILINE)
    if not loss:
        raise MeasureError("coil.spice has no loss line of the form R1 A B {factor*l}")
    values = {}
    for name, inductance, resistance in COILS:
        _, cell, parameters = trim.instance(TOP, name)
        if cell != "coil":
            raise MeasureError(f"{name} is a {cell}, not a coil")
        values[inductance] = model.parameter(parameters, "l")
        values[resistance] = float(loss.group(1)) * values[inductance]
    package = PACKAGE.read_text()
    bond = re.search(r"^\.subckt\s+package\b.*\blrf=(\S+)", package, re.MULTILINE | re.IGNORECASE)
    bond_loss = re.search(r"^RRF\s+\S+\s+\S+\s+(\S+)", package, re.MULTILINE)
    if not bond or not bond_loss:
        raise MeasureError("package.spice gives no VSS_RF downbond")
    values["lbond"] = model.spice_number(bond.group(1))
    values["rbond"] = model.spice_number(bond_loss.group(1))
    for name, key in (("CW_G", "cwg"), ("CW_D", "cwd")):
        values[key] = model.spice_number(trim.instance(TOP, name)[1])
    return values


def passive_values(block):
    parts = RESISTORS + CAPACITORS
    values = {}
    bulk = {"g": 0.0, "d": 0.0}
    admittances = trim.part_admittances(block, "passives", [(path, name, 0) for path, name, _ in parts],
                                        PASSIVE_HZ)
    for (path, name, key), (y_near, y_mutual) in zip(parts, admittances):
        if (path, name, key) in CAPACITORS:
            values[key] = model.capacitor(y_near, y_mutual, PASSIVE_HZ)
            continue
        values[key], bulk_c = model.resistor(y_near, y_mutual, PASSIVE_HZ)
        # half of the bulk capacitance of the choke and of Ld's damping lands on G and D
        if key == "rchoke":
            bulk["g"] += bulk_c
        elif key == "rdampd":
            bulk["d"] += bulk_c
    return values, bulk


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

    volts = operating_point(corner, code)
    measured = core_admittances(block, volts)
    core, fit_error = model.fit_core(CORE_HZ, measured)
    values = {**netlist_values(), **core}
    passives, bulk = passive_values(block)
    values.update(passives)
    values["cwg"] += bulk["g"]
    values["cwd"] += bulk["d"]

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
        **model.printed(values),
        "cpu_s": trim.cpu_seconds(),
    }


if __name__ == "__main__":
    trim.report("model", main)
