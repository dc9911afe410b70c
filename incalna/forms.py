import re
from dataclasses import dataclass
from pathlib import Path

from incalna.trim import ROOT, SimulationError, instance

CORE = "lna_core"
SCHEMATIC = ROOT / "netlist" / f"{CORE}.spice"
DEVICES = ("XM1", "XM2")      # the devices whose form is changed, as the schematic names them
FORMS = ("multi", "rf")
JUNCTIONS = ("ad", "as", "pd", "ps")
TOLERANCE = 1e-6              # relative, for widths and lengths written with other digits

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """The value of a SPICE number such as 4u, 0.22836m or 2.71e-18."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SimulationError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parameters(words):
    """NAME=VALUE words as a dictionary with lower-case names."""
    return {name.lower(): value for name, value in (word.split("=", 1) for word in words if "=" in word)}


@dataclass(frozen=True)
class Declared:
    """A device as the schematic declares it: nets (drain, gate, source, bulk), model and size."""
    name: str
    nets: tuple
    model: str
    width: float       # total over its fingers, as the kit's w
    length: float
    fingers: int
    source: str        # the file's name, for messages

    @property
    def gate(self):
        return self.nets[1].lower()

    @property
    def channel(self):
        return {self.nets[0].lower(), self.nets[2].lower()}

    @property
    def bulk(self):
        return self.nets[3].lower()


def declared(name, path=SCHEMATIC):
    """Device NAME of the schematic netlist PATH."""
    nets, model, text = instance(path, name)
    if len(nets) != 4:
        raise SimulationError(f"{name} in {Path(path).name} has {len(nets)} terminals, not 4")
    values = parameters(text.split())
    if "w" not in values or "l" not in values:
        raise SimulationError(f"{name} in {Path(path).name} gives no w or no l")
    fingers = spice_number(values.get("ng", "1")) * spice_number(values.get("m", "1"))
    if fingers != int(fingers) or fingers < 1:
        raise SimulationError(f"{name} in {Path(path).name} has {fingers:g} fingers")
    width = spice_number(values["w"]) * spice_number(values.get("m", "1"))
    return Declared(name, tuple(nets), model, width, spice_number(values["l"]), int(fingers), Path(path).name)


@dataclass
class Line:
    """One logical line of a netlist: its physical lines, continuations joined."""
    physical: list

    @property
    def text(self):
        return " ".join([self.physical[0].strip(), *(line.strip()[1:] for line in self.physical[1:])])

    @property
    def words(self):
        return re.sub(r"\s*=\s*", "=", self.text).split()


@dataclass
class Finger:
    line: Line
    name: str
    nets: tuple       # drain, gate, source, bulk as written
    model: str
    values: dict

    def number(self, key, default):
        return spice_number(self.values[key]) if key in self.values else default

    @property
    def multiplier(self):
        return self.number("m", 1.0)


def logical_lines(lines):
    grouped = []
    for line in lines:
        if line.lstrip().startswith("+") and grouped:
            grouped[-1].physical.append(line)
        else:
            grouped.append(Line([line]))
    return grouped


def core_block(text):
    """(before, block, after) of TEXT's lines, block being the lines inside the core's .subckt."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if re.match(rf"^\.subckt\s+{CORE}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise SimulationError(f"the netlist holds {len(start)} definitions of {CORE}, not one")
    end = next((k for k in range(start[0] + 1, len(lines)) if re.match(r"^\.ends\b", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise SimulationError(f"{CORE} has no .ends")
    return lines[:start[0] + 1], lines[start[0] + 1:end], lines[end:]


def as_device(line):
    """The line as a four-terminal subcircuit instance, or None."""
    words = line.words
    if not words or not words[0].lower().startswith("x"):
        return None
    fixed = [word for word in words if "=" not in word]
    if words[:len(fixed)] != fixed or len(fixed) != 6:
        return None
    return Finger(line, fixed[0], tuple(fixed[1:5]), fixed[5], parameters(words[len(fixed):]))


def fingers_of(device, lines):
    """The extracted fingers of DEVICE among LINES, checked against its declared count and width."""
    found = []
    for line in lines:
        finger = as_device(line)
        if finger is None or finger.model.lower() != device.model.lower():
            continue
        drain, gate, source, bulk = (net.lower() for net in finger.nets)
        if gate == device.gate and bulk == device.bulk and {drain, source} == device.channel and drain != source:
            found.append(finger)
    count = sum(finger.number("ng", 1.0) * finger.multiplier for finger in found)
    width = sum(finger.number("w", 0.0) * finger.multiplier for finger in found)
    where = f"on gate {device.nets[1]} between {device.nets[0]} and {device.nets[2]}"
    if count != device.fingers:
        raise SimulationError(f"{device.name}: the extraction has {count:g} fingers {where}, "
                              f"and {device.source} declares {device.fingers}")
    if abs(width - device.width) > TOLERANCE * device.width:
        raise SimulationError(f"{device.name}: the fingers {where} are {width * 1e6:.6g} um wide in all, "
                              f"and {device.source} declares {device.width * 1e6:.6g} um")
    for finger in found:
        if abs(finger.number("l", 0.0) - device.length) > TOLERANCE * device.length:
            raise SimulationError(f"{device.name}: finger {finger.name} is {finger.values.get('l', 'of no')} "
                                  f"long, and {device.source} declares {device.length * 1e6:.6g} um")
    return found


def merged(device, fingers, taken):
    """One instance of the device's form with ng fingers and pre_layout=0, on the extraction's nets."""
    spelled = {net.lower(): net for finger in fingers for net in finger.nets}
    drain, gate, source, bulk = (spelled[net.lower()] for net in device.nets)
    name = device.name
    if name.lower() in taken:
        raise SimulationError(f"the extraction already has an instance named {name}")
    words = [name, drain, gate, source, bulk, fingers[0].model,
             f"w={device.width * 1e6:.6g}u", f"l={device.length * 1e6:.6g}u", f"ng={device.fingers}"]
    # each finger's junctions, summed onto the net that they sit on
    given = [all(key in finger.values for key in JUNCTIONS) for finger in fingers]
    if all(given):
        area, perimeter = {}, {}
        for finger in fingers:
            d, _, s, _ = (net.lower() for net in finger.nets)
            for net, a, p in ((d, "ad", "pd"), (s, "as", "ps")):
                area[net] = area.get(net, 0.0) + finger.number(a, 0.0) * finger.multiplier
                perimeter[net] = perimeter.get(net, 0.0) + finger.number(p, 0.0) * finger.multiplier
        d, s = drain.lower(), source.lower()
        words += [f"ad={area[d] * 1e12:.6g}p", f"pd={perimeter[d] * 1e6:.6g}u",
                  f"as={area[s] * 1e12:.6g}p", f"ps={perimeter[s] * 1e6:.6g}u"]
    elif any(given):
        raise SimulationError(f"{device.name}: some fingers give ad, as, pd and ps and others do not")
    return " ".join(words + ["pre_layout=0"])


def with_rfmode(line):
    """The finger's physical lines with rfmode=1, set where it is written, else added at the end."""
    pattern = re.compile(r"(\brfmode\s*=\s*)\S+", re.IGNORECASE)
    if pattern.search(line.text):
        return [pattern.sub(r"\g<1>1", physical) for physical in line.physical]
    return [*line.physical[:-1], line.physical[-1].rstrip() + " rfmode=1"]


def rewrite(text, form, schematic=SCHEMATIC):
    """TEXT, a cells netlist holding the extracted core, with M1 and M2 in FORM.

    In form multi each device's fingers become one instance with ng fingers and pre_layout=0, placed
    where the first finger stood. The fingers' junction areas and perimeters are summed onto its
    drain and source, so that only the intrinsic model changes. In form rf the fingers stay as
    extracted and take rfmode=1. Every other line of the netlist is kept as it is.
    """
    if form not in FORMS:
        raise SimulationError(f"no form {form!r}; the forms are {', '.join(FORMS)}")
    before, block, after = core_block(text)
    lines = logical_lines(block)
    taken = {finger.name.lower() for finger in map(as_device, lines) if finger}
    replaced = {}       # id of a finger's line -> its physical lines in the new form
    for name in DEVICES:
        device = declared(name, schematic)
        fingers = fingers_of(device, lines)
        if any(id(finger.line) in replaced for finger in fingers):
            raise SimulationError(f"{device.name} shares fingers with another device")
        for k, finger in enumerate(fingers):
            if form == "rf":
                replaced[id(finger.line)] = with_rfmode(finger.line)
            else:
                # the one instance stands where the first finger stood
                replaced[id(finger.line)] = [merged(device, fingers, taken)] if k == 0 else []
    body = [physical for line in lines for physical in replaced.get(id(line), line.physical)]
    return "\n".join([*before, *body, *after]) + "\n"


def write_form(netlist, form, work, schematic=SCHEMATIC):
    """Write the cells netlist NETLIST with M1 and M2 in FORM into WORK; return the new file's path."""
    path = Path(work) / f"cells_{form}.spice"
    path.write_text(f"* {CORE}'s M1 and M2 in form {form}, from {Path(netlist).name}\n"
                    + rewrite(Path(netlist).read_text(), form, schematic))
    return path
