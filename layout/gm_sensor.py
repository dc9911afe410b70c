import os

import pya

# Coordinates are in um. The small devices sit in two rows, PMOS above and NMOS, rppd and
# taps below, each device in its own x slot, so that every terminal drops a Metal2 stub
# into the channel between the rows and meets its net's Metal3 track there. The composite
# current sources stand above the PMOS row as one common-centroid row of columns, and the
# three MIM capacitors beside the array. Metal4 risers join both to the channel.

# PROCESS NUMBERS
GRID = 0.005
VIA = 0.19
CONTACT = 0.16
TRACK = 0.30                # Metal3 tracks in the channel
TRACK_PITCH = 0.60
STUB = 0.22                 # Metal2 stubs
RISER = 0.30                # Metal4 risers
SLOT_GAP = 0.45             # from a slot's last lane to the next slot's first

# FLOORPLAN
NMOS_EDGE = 0.0             # channel-side edge of the NMOS row's diffusion
CHANNEL_START = 1.50        # first track above NMOS_EDGE
CHANNEL_MARGIN = 1.20       # last track to the PMOS row's diffusion
ARRAY_GAP = 4.0             # PMOS row's far edge to the array's lower tap row

# COMPOSITE ARRAY
COLUMN_PITCH = 2.95         # a 6u/2u finger is 2.68 um of diffusion
LONG_W, LONG_L = 6.0, 2.0
CASCODE_W, CASCODE_L = 24.0, 1.0
END_DUMMIES = 2
BUS = 0.30
MID_BUS_PITCH = 0.70
OUT_BUS_PITCH = 1.20

gds_path = globals().get("gds", "build/gds/gm_sensor.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("gm_sensor")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def cut(name, x, y, size=VIA):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, text, x1, y1, x2, y2):
    pin = layout.layer(*PIN_LAYERS[name])
    top.shapes(pin).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    top.shapes(pin).insert(pya.DText(text, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


def pcell(name, x, y, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
    trans = pya.DTrans(pya.DTrans.M0, pya.DVector(snap(x), snap(y))) if mirror else pya.DTrans(snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def m1_via1(x, y):
    """Via1 on Metal1 with room for the cut, for a strip or a pad."""
    rect("m1", x - 0.125, y - 0.145, x + 0.125, y + 0.145)
    cut("via1", x, y)


# NETLIST OF THE ROWS
# Each slot: instance, kind, nets, size. MOS nets are drain, gate, source; the strips
# alternate source and drain from the left. Resistors list their channel-side head first.
# Dummy resistors are shorted to VSS and taps are single-net slots.
P, N, R, NTAP, PTAP = "pmos", "nmos", "rppd", "ntap1", "ptap1"


def mos(name, kind, drain, gate, source, w, ng=1, l=0.13):
    return dict(name=name, kind=kind, nets=(drain, gate, source), w=w, ng=ng, l=l)


def res(name, near, far, w, l):
    return dict(name=name, kind=R, nets=(near, far), w=w, l=l)


def tap(kind):
    return dict(name=kind, kind=kind, nets=("VDD" if kind == NTAP else "VSS",), w=1.0)


def inverter(prefix, output, input_):
    return [mos(prefix + "P", P, output, input_, "VDD", 1.0), mos(prefix + "N", N, output, input_, "VSS", 0.5)]


def nor(prefix, output, middle, first, second):
    """Two-input NOR with its output inverter, as the schematic draws it."""
    return [
        mos(prefix + "P1", P, middle, first, "VDD", 2.0),
        mos(prefix + "P2", P, output, second, middle, 2.0),
        mos(prefix + "N1", N, output, first, "VSS", 0.5),
        mos(prefix + "N2", N, output, second, "VSS", 0.5),
        mos(prefix + "IP", P, output + "B", output, "VDD", 1.0),
        mos(prefix + "IN", N, output + "B", output, "VSS", 0.5),
    ]


SLOTS = [
    tap(PTAP), tap(NTAP),
    *inverter("XIS", "SELB", "SEL_HI"), *inverter("XDS", "SELI", "SELB"),
    *inverter("XIL", "TLB", "TRACK_LO"), *inverter("XDL", "TLI", "TLB"),
    *inverter("XIH", "THB", "TRACK_HI"), *inverter("XDH", "THI", "THB"),
    tap(PTAP), tap(NTAP),
    *inverter("XIP", "PDB", "PD"), *inverter("XDP", "PDI", "PDB"),
    *nor("XEL", "ENLO", "ELM", "SELI", "PDI"),
    tap(PTAP), tap(NTAP),
    *nor("XEH", "ENHI", "EHM", "SELB", "PDI"),
    *inverter("XIP2", "PDB2", "PD_HB"), *inverter("XDP2", "PDI2", "PDB2"),
    tap(PTAP), tap(NTAP),
    *nor("XEH2", "ENHI2", "EH2M", "SELB", "PDI2"),
    # replica gate switches
    mos("XGLN", N, "BIAS", "ENLO", "RG", 1.0), mos("XGLP", P, "BIAS", "ENLOB", "RG", 1.0),
    mos("XGHN", N, "BIAS_HI", "ENHI", "RG", 1.0), mos("XGHP", P, "BIAS_HI", "ENHIB", "RG", 1.0),
    mos("XGOFF", N, "RG", "PDI", "VSS", 1.0),
    tap(PTAP), tap(NTAP),
    # copy gate line
    mos("XCTN", N, "VBP", "PDB", "VBPC", 4.0), mos("XCTP", P, "VBP", "PDI", "VBPC", 4.0),
    mos("XCOFF", P, "VBPC", "PDB", "VDD", 1.0),
    # I_delta source's switch and level shift
    mos("XDS", P, "DR", "VSS", "DS", 12.0, ng=2),
    res("XRDS", "DR", "BIAS_HI", 1.0, 11.65),
    # R_delta: both halves in parallel strips, ABBA, between dummies
    res("XRDX1", "VSS", "VSS", 4.0, 7.43),
    res("XRD1", "BIAS_HI", "BIAS_MID", 4.0, 7.43),
    res("XRD2", "BIAS", "BIAS_MID", 4.0, 7.43),
    res("XRD2", "BIAS", "BIAS_MID", 4.0, 7.43),
    res("XRD1", "BIAS_HI", "BIAS_MID", 4.0, 7.43),
    res("XRDX2", "VSS", "VSS", 4.0, 7.43),
    tap(PTAP), tap(NTAP),
    # copies into RD
    mos("XAS", P, "RD", "VSS", "AS", 24.0, ng=4),
    mos("XBS", P, "RD", "ENHIB", "BS", 24.0, ng=4),
    mos("XBD", P, "VSS", "ENHI", "BS", 24.0, ng=4),
    mos("XB2S", P, "RD", "ENHI2B", "B2S", 6.0), mos("XB2D", P, "VSS", "ENHI2", "B2S", 6.0),
    tap(PTAP), tap(NTAP),
    # track and holds. Each gate stub sits beside the other hold's long stub from the PMOS row, so
    # that only TRACK_LO's line, while HOLD_HI still tracks, runs along a hold. With XTHN beside
    # XTHP, THI ran 5 um along HOLD_HI's stub (0.5 fF) and its fall at the hold moved HOLD_HI
    # by 0.8 mV, 0.3 % of band 1's gm and 1 % of band 2's.
    mos("XTLP", P, "RD", "TLB", "HOLD_LO", 1.0), mos("XTLN", N, "RD", "TLI", "HOLD_LO", 0.5),
    mos("XTHP", P, "RD", "THB", "HOLD_HI", 1.0), mos("XTHN", N, "RD", "THI", "HOLD_HI", 0.5),
    # R_L and the divider's upper leg, the same size, between dummies
    res("XRLX1", "VSS", "VSS", 2.0, 10.1),
    res("XRL", "RD", "VM", 2.0, 10.1),
    res("XR1", "VDD", "VM", 2.0, 10.1),
    res("XRLX2", "VSS", "VSS", 2.0, 10.1),
    res("XR2", "VM", "VB", 2.0, 20.3),
    tap(PTAP),
    mos("XVMS", N, "VB", "PDB", "VSF", 8.0, ng=2),
    mos("XVMS2", N, "VB", "PDB2", "VSF", 8.0, ng=2),
    mos("XVME", N, "VSF", "EN", "VSS", 16.0, ng=2),
    tap(PTAP), tap(NTAP),
]

# Composite columns from the array's outer end to its centre; the right half mirrors it
# and the I_delta source's seventh unit takes the centre column.
HALF_COLUMNS = "ABDABACBDBAABDBACBA"
CENTRE_COLUMN = "D"
GROUPS = {   # mid node, output, gate line
    "D": ("DM", "DS", "VBP"),
    "A": ("AM", "AS", "VBPC"),
    "B": ("BM", "BS", "VBPC"),
    "C": ("B2M", "B2S", "VBP"),
}

# CAPACITORS: instance, top plate, side, x
CAPACITORS = [("XCHL", "HOLD_LO", 20.0), ("XCHH", "HOLD_HI", 20.0), ("XCVM", "VM", 26.0)]

PORTS = ["VBP", "BIAS", "BIAS_MID", "RG", "RD", "HOLD_LO", "HOLD_HI", "SEL_HI", "TRACK_LO",
         "TRACK_HI", "PD", "PD_HB", "EN", "VDD", "VSS"]


# SLOT GEOMETRY
class Slot:
    """One device of a row; terminals are (net, x, y of the stub's device end)."""

    def __init__(self, spec, x):
        self.spec = spec
        self.kind = spec["kind"]
        self.x = x
        self.terminals = []
        self.upper = self.kind in (P, NTAP)
        self.sign = 1 if self.upper else -1

    def local(self, y):
        return self.edge + self.sign * y

    def local_rect(self, name, x1, y1, x2, y2):
        rect(name, x1, self.local(y1), x2, self.local(y2))


def mos_slot(slot):
    spec = slot.spec
    ng, l, w = spec["ng"], spec["l"], spec["w"]
    finger = w / ng
    pitch = l + 0.38
    x0 = slot.x
    pcell(slot.kind, x0, slot.edge, mirror=not slot.upper,
          w=f"{w:g}u", ws=f"{finger:g}u", l=f"{l:g}u", ng=str(ng))
    drain, gate, source = spec["nets"]

    # Strips alternate source and drain, each with a via on its channel-side end
    for k in range(ng + 1):
        x = x0 + 0.15 + k * pitch
        y = slot.local(0.195)
        m1_via1(x, y)
        slot.terminals.append((source if k % 2 == 0 else drain, x, y))

    # Gates joined by a poly bar on the channel side, contacted in a lane of their own
    lane = x0 + 0.30 + ng * pitch + 0.40
    first_gate = x0 + 0.34
    slot.local_rect("poly", first_gate, -0.18, lane + 0.15, -0.48)
    cut("cont", lane, slot.local(-0.33), CONTACT)
    slot.local_rect("m1", lane - 0.15, -0.19, lane + 0.15, -0.76)
    cut("via1", lane, slot.local(-0.565))
    slot.terminals.append((gate, lane, slot.local(-0.565)))
    return lane + 0.15


def res_slot(slot):
    spec = slot.spec
    w, l = spec["w"], spec["l"]
    x0 = slot.x + 0.2
    pcell("rppd", x0, slot.edge, mirror=True, w=f"{w:g}u", l=f"{l:g}u", b="0")
    near, far = spec["nets"]

    # The near head faces the channel; the far head's stub runs back over the body
    near_x = x0 + 0.25
    far_x = x0 + w - 0.25
    near_y = slot.local(-0.28)
    far_y = slot.local(l + 0.28)
    cut("via1", near_x, near_y)
    cut("via1", far_x, far_y)
    slot.terminals.append((near, near_x, near_y))
    slot.terminals.append((far, far_x, far_y))
    return x0 + w + 0.2


def tap_slot(slot):
    x0 = slot.x
    if slot.upper:
        pcell(NTAP, x0, slot.edge, w="1u", l="1u")
    else:
        pcell(PTAP, x0, slot.edge, mirror=True, w="1u", l="1u")
    x, y = x0 + 0.5, slot.local(0.5)
    cut("via1", x, y)
    slot.terminals.append((slot.spec["nets"][0], x, y))
    return x0 + 1.0


def slot_width(spec):
    if spec["kind"] in (P, N):
        return 0.30 + spec["ng"] * (spec["l"] + 0.38) + 0.55
    if spec["kind"] == R:
        return spec["w"] + 0.4
    return 1.0


def slot_height(spec):
    if spec["kind"] in (P, N):
        return spec["w"] / spec["ng"]
    if spec["kind"] == R:
        return spec["l"] + 0.61
    return 1.0


# PLACE THE ROWS
slots = []
x = 0.0
for spec in SLOTS:
    slot = Slot(spec, x)
    slots.append(slot)
    x += slot_width(spec) + SLOT_GAP
row_end = x

# Nets that leave the rows, with the x where each riser meets its track, are added below,
# and every net gets one track: its span from the first terminal to the last.
# COMPOSITE ARRAY PLACEMENT
pmos_height = max(slot_height(slot.spec) for slot in slots if slot.upper)
columns = list(HALF_COLUMNS) + [CENTRE_COLUMN] + list(reversed(HALF_COLUMNS))
columns = ["X"] * END_DUMMIES + columns + ["X"] * END_DUMMIES

# The channel's height depends on how many tracks the nets need, so tracks are packed first.
def pack(spans):
    """Left-edge packing: each net on the lowest track free over its span."""
    tracks = []
    order = sorted(spans, key=lambda net: spans[net][0])
    placed = {}
    for net in order:
        low, high = spans[net]
        for index, last in enumerate(tracks):
            if low > last + 1.0:
                tracks[index] = high
                placed[net] = index
                break
        else:
            tracks.append(high)
            placed[net] = len(tracks) - 1
    return placed, len(tracks)


# The array's left end holds the bus ends; its risers come down at these x
ARRAY_X = 12.0
END_ZONE = {   # net: riser x
    "B2S": 1.0, "BS": 1.8, "AS": 2.6, "DS": 3.4, "VBP": 5.0, "VBPC": 5.8, "VDD": 7.4,
}

# Capacitor placement
# The holds stand beside the array, right over their switches, so that their tracks stay short
# and no control line runs beside a held node. XCVM follows, over VM's resistors.
slot_x = {slot.spec["name"]: slot.x for slot in slots}
array_end = ARRAY_X + len(columns) * COLUMN_PITCH
hold_left = max((slot_x["XTLN"] + slot_x["XTHN"]) / 2 - 21.2, array_end + 2.0)
cap_x = {"XCHL": hold_left, "XCHH": hold_left + 24.0, "XCVM": hold_left + 48.0}
CAP_RISERS = {   # top plate riser, VSS riser
    "XCHL": (cap_x["XCHL"] + 20.0 - 3.0, cap_x["XCHL"] + 3.0),
    "XCHH": (cap_x["XCHH"] + 3.0, cap_x["XCHH"] + 17.0),
    "XCVM": (cap_x["XCVM"] + 3.0, cap_x["XCVM"] + 23.0),
}

# Terminal x of every net, to size the tracks
for slot in slots:
    slot.edge = NMOS_EDGE
spans = {}


def extend(net, x):
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))


for slot in slots:
    kind = slot.kind
    if kind in (P, N):
        width = slot_width(slot.spec)
        ng, pitch = slot.spec["ng"], slot.spec["l"] + 0.38
        drain, gate, source = slot.spec["nets"]
        for k in range(ng + 1):
            extend(source if k % 2 == 0 else drain, slot.x + 0.15 + k * pitch)
        extend(gate, slot.x + 0.30 + ng * pitch + 0.40)
    elif kind == R:
        near, far = slot.spec["nets"]
        extend(near, slot.x + 0.45)
        extend(far, slot.x + 0.2 + slot.spec["w"] - 0.25)
    else:
        extend(slot.spec["nets"][0], slot.x + 0.5)
for net, riser_x in END_ZONE.items():
    extend(net, riser_x)
for name, node, _ in CAPACITORS:
    node_x, ground_x = CAP_RISERS[name]
    extend(node, node_x)
    extend("VSS", ground_x)
for net in PORTS:
    low, _ = spans[net]
    extend(net, low - 1.0)
track_of, track_count = pack(spans)


def track_y(net):
    return NMOS_EDGE + CHANNEL_START + track_of[net] * TRACK_PITCH


pmos_edge = NMOS_EDGE + CHANNEL_START + (track_count - 1) * TRACK_PITCH + CHANNEL_MARGIN
for slot in slots:
    slot.edge = pmos_edge if slot.upper else NMOS_EDGE

# DRAW THE ROWS
for slot in slots:
    if slot.kind in (P, N):
        mos_slot(slot)
    elif slot.kind == R:
        res_slot(slot)
    else:
        tap_slot(slot)

# Stubs from every terminal to its track
for slot in slots:
    for net, x, y in slot.terminals:
        target = track_y(net)
        end = target - 0.145 if slot.upper else target + 0.145
        rect("m2", x - STUB / 2, y + 0.145 * slot.sign, x + STUB / 2, end)
        cut("via2", x, target)

# Tracks
for net, (low, high) in spans.items():
    y = track_y(net)
    rect("m3", low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)

# NWell over the PMOS row, so that every PMOS and ntap shares one well
rect("nwell", -0.5, pmos_edge - 0.31, row_end + 2.0, pmos_edge + pmos_height + 0.31)


def riser(net, x, far_y):
    """Metal4 from the net's track to far_y, with via3 at the track."""
    y = track_y(net)
    cut("via3", x, y)
    rect("m4", x - RISER / 2, min(y, far_y) - 0.145, x + RISER / 2, max(y, far_y) + 0.145)


def stack_down(x, y, low):
    """Vias from Metal4 down to Metal low at (x, y), with pads between."""
    for level in range(3, low - 1, -1):
        cut(f"via{level}", x, y)
        if level > low:
            rect(f"m{level}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# COMPOSITE ARRAY
array_y = pmos_edge + pmos_height + ARRAY_GAP + 3.6      # bottom of the long devices
long_top = array_y + LONG_W
mid_bus_y = [long_top + 0.70 + i * MID_BUS_PITCH for i in range(4)]
cascode_y = mid_bus_y[-1] + 0.85
cascode_top = cascode_y + CASCODE_W
out_bus_y = [cascode_y + 3.0 + i * OUT_BUS_PITCH for i in range(4)]
vdd_bus_y = array_y + 3.0
gate_bus_y = {"VBP": array_y - 1.45, "VBPC": array_y - 2.15}
lower_tap_y = array_y - 3.6
upper_tap_y = cascode_top + 0.6
mid_order = ["DM", "AM", "BM", "B2M"]
out_order = ["DS", "AS", "BS", "B2S"]

for index, group in enumerate(columns):
    x0 = ARRAY_X + index * COLUMN_PITCH
    pcell(P, x0, array_y, w=f"{LONG_W:g}u", ws=f"{LONG_W:g}u", l=f"{LONG_L:g}u", ng="1")
    pcell(P, x0, cascode_y, w=f"{CASCODE_W:g}u", ws=f"{CASCODE_W:g}u", l=f"{CASCODE_L:g}u", ng="1")
    left, right_long, right_cascode = x0 + 0.15, x0 + 2.53, x0 + 1.53

    # Gate: poly link up to the cascode, contact under the long device
    rect("poly", x0 + 0.34, long_top, x0 + 1.34, cascode_y)
    rect("poly", x0 + 0.34, array_y - 0.18, x0 + 2.34, array_y - 0.75)
    gate_x = x0 + 1.34
    cut("cont", gate_x, array_y - 0.55, CONTACT)
    rect("m1", gate_x - 0.15, array_y - 0.95, gate_x + 0.15, array_y - 0.40)

    # Long device's source on the VDD bus
    m1_via1(left, vdd_bus_y)

    if group == "X":
        # Dummy: every terminal at VDD
        rect("m1", gate_x - 0.10, array_y - 0.95, gate_x + 0.10, vdd_bus_y + 0.145)
        m1_via1(gate_x, vdd_bus_y)
        m1_via1(right_long, vdd_bus_y)
        rect("m1", left - 0.08, long_top, left + 0.08, cascode_y)
        rect("m1", right_cascode - 0.08, cascode_y - 0.50, right_cascode + 0.08, cascode_y)
        rect("m1", left - 0.08, cascode_y - 0.50, right_cascode + 0.08, cascode_y - 0.20)
        continue

    mid, out, gate = GROUPS[group]
    bus = gate_bus_y[gate]
    rect("m1", gate_x - 0.10, bus, gate_x + 0.10, array_y - 0.60)
    m1_via1(gate_x, bus)

    # Mid node: the long device's drain and the cascode's source meet on their bus
    y_mid = mid_bus_y[mid_order.index(mid)]
    rect("m1", right_long - 0.08, long_top, right_long + 0.08, y_mid)
    m1_via1(right_long, y_mid)
    rect("m1", left - 0.08, y_mid, left + 0.08, cascode_y)
    m1_via1(left, y_mid)

    # Cascode drain on its output bus
    m1_via1(right_cascode, out_bus_y[out_order.index(out)])

# Buses run from the end zone to the array's far end
bus_left = {net: END_ZONE[net] - 0.3 for net in END_ZONE}
for net, y in zip(mid_order, mid_bus_y):
    rect("m2", ARRAY_X, y - BUS / 2, array_end, y + BUS / 2)
for net, y in zip(out_order, out_bus_y):
    rect("m2", bus_left[net], y - BUS / 2, array_end, y + BUS / 2)
for net, y in gate_bus_y.items():
    rect("m2", bus_left[net], y - 0.18, array_end, y + 0.18)
rect("m2", ARRAY_X - 0.5, vdd_bus_y - 0.19, array_end, vdd_bus_y + 0.19)

# Tap rows above and below, joined to the VDD bus by Metal3 at the end zone
for y in (lower_tap_y, upper_tap_y):
    pcell(NTAP, ARRAY_X - 1.0, y, w=f"{array_end - ARRAY_X + 1.5:.2f}u", l="1u")
rect("nwell", ARRAY_X - 1.5, lower_tap_y - 0.5, array_end + 1.0, upper_tap_y + 1.5)
vdd_x = END_ZONE["VDD"]
for y in (lower_tap_y + 0.5, upper_tap_y + 0.5):
    rect("m1", vdd_x - 0.3, y - 0.3, ARRAY_X, y + 0.3)
    cut("via1", vdd_x, y)
    rect("m2", vdd_x - 0.2, y - 0.2, vdd_x + 0.2, y + 0.2)
    cut("via2", vdd_x, y)
rect("m2", vdd_x - 0.2, vdd_bus_y - 0.19, ARRAY_X, vdd_bus_y + 0.19)
cut("via2", vdd_x, vdd_bus_y)
rect("m3", vdd_x - 0.2, lower_tap_y + 0.3, vdd_x + 0.2, upper_tap_y + 0.7)
cut("via3", vdd_x, lower_tap_y + 0.5)
riser("VDD", vdd_x, lower_tap_y + 0.5)

# Risers down from each bus's end
for net, y in list(zip(out_order, out_bus_y)) + list(gate_bus_y.items()):
    x = END_ZONE[net]
    stack_down(x, y, 2)
    riser(net, x, y)

# CAPACITORS
# Each plate leaves by a tab on the channel side: the top plate through TopVia1 to a Metal5
# island, the bottom plate (VSS) directly, then via4 to a Metal4 riser.
for name, node, side in CAPACITORS:
    x0 = cap_x[name]
    y0 = pmos_edge + pmos_height + ARRAY_GAP + 2.0
    pcell("cmim", x0, y0, w=f"{side:g}u", l=f"{side:g}u")
    node_x, ground_x = CAP_RISERS[name]
    tab_y = y0 - 2.2
    rect("tm1", node_x - 1.6, y0 + 1.0, node_x + 2.4, tab_y - 1.0)
    rect("m5", node_x - 0.6, tab_y - 0.8, node_x + 1.4, tab_y + 0.8)
    cut("topvia1", node_x + 0.8, tab_y, 0.42)
    cut("via4", node_x, tab_y)
    riser(node, node_x, tab_y)
    rect("m5", ground_x - 1.0, y0, ground_x + 1.0, tab_y - 0.4)
    cut("via4", ground_x, tab_y)
    riser("VSS", ground_x, tab_y)

# PORTS
# Each port is labelled on its track at the track's left end.
for net in PORTS:
    low, _ = spans[net]
    y = track_y(net)
    label("m3", net, low - 0.2, y - TRACK / 2, low + 0.6, y + TRACK / 2)

os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
layout.write(gds_path)
print(f"wrote {gds_path}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

# PICTURE OF THE WRITTEN GDS
# Only on request (-rd png=FILE), with pins, markers and the cells' own text hidden.
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds_path, "sg13g2", False)
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (31, 0)}
    for properties in view.each_layer():
        if (properties.source_layer, properties.source_datatype) not in shown:
            properties.visible = False
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 500)
    print(f"wrote {png}")
