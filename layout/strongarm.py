import os

import pya

# Coordinates are in um, with x = 0 on the axis of symmetry. A matched device is drawn on
# the left half and mirrored onto the right.

# PROCESS NUMBERS
GRID = 0.005
STRIP = 0.30                # diffusion strip of the kit's MOS cell
CONTACT = 0.16
VIA = 0.19
WIRE = 0.28                 # Metal2 columns, Metal3 tracks and Metal4 risers
TAB = 0.51                  # a gate's via one strip pitch beyond the outer strip

# ROWS: bottom edge of each row's diffusion, and the rails
VSS_RAIL = (0.0, 0.7)
ROW_T = 1.2                 # tail and the clock's NMOS
ROW_I = 6.6                 # input pair
WING_VSS = (14.1, 14.6)     # VSS of the wings' NMOS
ROW_L = 15.0                # latch NMOS and the wings' NMOS
ROW_P = 25.8                # every PMOS
VDD_RAIL = (30.2, 31.2)

# Metal3 tracks, by channel
TRACKS = {
    "STROBE_T": 4.2, "STB_T": 4.8, "CLK_T": 5.4, "TAIL": 6.0,
    "INP": 11.6, "DP": 12.2, "DN": 12.8, "INN": 13.4,
    "ONB": 20.0, "OPB": 20.0, "Q": 20.6, "OUTN": 21.2, "OUTP": 21.8, "QB": 22.4,
    "ONS": 23.0, "OPS": 23.0, "CLK": 23.6, "STB": 24.2, "STROBE": 24.8,
}

# Columns in the pair's channel all run its full height, and the precharge drains reach
# OUTN's track, so every crossing of one net of a pair is matched by one of the other.
PAIR_CHANNEL = ("INP", "INN")

# INPUT PAIR
# Eight two-finger cells share their source strips, with a dummy finger at each end, so
# strip j lies at PAIR_X + 0.15 + 1.38 j and the sources (TAIL) take the odd strips and both
# end strips. A is XINP and B is XINN. The order has a common centroid and turns A into B
# under the mirror, as DP turns into DN. A mirror-symmetric A B B A A B B A put more INN
# gates than INP gates beside the DP and DN columns and read 0.47 mV of offset at tt.
PAIR_PITCH = 1.38
PAIR_CELLS = "ABBABAAB"
PAIR_X = -(STRIP + (2 * len(PAIR_CELLS) + 2) * PAIR_PITCH) / 2

RING_X = 18.2               # outer edge of the tie ring's sides
RING_SIDE = 0.7
RING_TOP = 23.5             # the sides stop short of the PMOS well

gds_path = globals().get("gds", "build/gds/strongarm.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("strongarm")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2)}


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(name)).insert(box)


def label(name, text, x1, y1, x2, y2):
    pin = layout.layer(*PIN_LAYERS[name])
    rect(name, x1, y1, x2, y2)
    top.shapes(pin).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))
    top.shapes(pin).insert(pya.DText(text, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


def cut(name, x, y, size=VIA):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, trans, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


# WIRING
track_ends = {}


def reach(track, x):
    low, high = track_ends.get(track, (x, x))
    track_ends[track] = (min(low, x), max(high, x))


def column(x, y_from, y_to, metal="m2"):
    rect(metal, x - WIRE / 2, min(y_from, y_to) - 0.145, x + WIRE / 2, max(y_from, y_to) + 0.145)


def to_track(x, y, track, through=None):
    """Metal2 from a Via1 at (x, y) to the track, on to the track named through, and Via2."""
    column(x, y, TRACKS[track])
    if through:
        column(x, y, TRACKS[through])
    cut("via2", x, TRACKS[track])
    reach(track, x)


def riser(x, low, high):
    """Metal4 between two tracks."""
    for track in (low, high):
        cut("via3", x, TRACKS[track])
        reach(track, x)
    column(x, TRACKS[low], TRACKS[high], "m4")


class Device:
    """One kit MOS cell, fingers along y, drawn at x0 on the left and mirrored when side is -1."""

    def __init__(self, kind, x0, y, ws, l, ng, side=1):
        self.kind, self.x0, self.y, self.ws, self.l, self.ng, self.side = kind, x0, y, ws, l, ng, side
        self.pitch = l + 0.38
        width = STRIP + ng * self.pitch
        params = dict(w=f"{ng * ws:g}u", ws=f"{ws:g}u", l=f"{l:g}u", ng=str(ng))
        if side > 0:
            pcell(kind, pya.DTrans(snap(x0), snap(y)), **params)
        else:
            pcell(kind, pya.DTrans(pya.DTrans.M90, snap(-x0), snap(y)), **params)
        self.width = width

    @property
    def top(self):
        return self.y + self.ws

    @property
    def middle(self):
        return self.y + self.ws / 2

    def strip(self, k):
        return self.side * (self.x0 + 0.15 + k * self.pitch)

    def gate(self, j):
        return self.side * (self.x0 + 0.34 + self.l / 2 + j * self.pitch)

    def tab(self, outer):
        """x of a gate's via beyond strip 0 (outer) or beyond the last strip."""
        if outer:
            return self.side * (self.x0 + 0.15 - TAB)
        return self.side * (self.x0 + 0.15 + self.ng * self.pitch + TAB)

    def pad_y(self):
        """Centre of the gate contacts: above an NMOS, below a PMOS."""
        return self.top + 0.31 if self.kind == "nmos" else self.y - 0.31

    def strip_via(self, k, y=None):
        """Via1 on strip k, with its Metal1 widened to hold it; returns (x, y)."""
        x = self.strip(k)
        y = self.middle if y is None else y
        rect("m1", x - 0.125, y - 0.145, x + 0.125, y + 0.145)
        cut("via1", x, y)
        return x, y

    def strip_to_rail(self, k, rail):
        """Carry strip k in Metal1 to a rail's near edge."""
        x = self.strip(k)
        if rail[0] >= self.top:
            rect("m1", x - 0.08, self.top - 0.1, x + 0.08, rail[0] + 0.1)
        else:
            rect("m1", x - 0.08, rail[1] - 0.1, x + 0.08, self.y + 0.1)

    def gates(self, first, last, tabs=()):
        """Poly bar over gates first..last with a contact on each and Metal1 over them.

        A tab carries the Metal1 past the outer strip ("outer") or the last strip ("inner") to a
        Via1, so that the gate's Metal2 column clears the strips' columns. Without tabs a Via1
        sits on every gate. Returns the Via1 positions.
        """
        y = self.pad_y()
        low, high = self.gate(first), self.gate(last)
        half_gate = self.l / 2
        x1, x2 = min(low, high), max(low, high)
        reach_x = max(half_gate, 0.15)
        rect("poly", x1 - reach_x, y - 0.15, x2 + reach_x, y + 0.15)
        for j in range(first, last + 1):
            cut("cont", self.gate(j), y, CONTACT)
        pad = max(0.13, min(half_gate, 0.15))
        rect("m1", x1 - pad, y - 0.13, x2 + pad, y + 0.13)
        vias = []
        for where in tabs:
            x = self.tab(where == "outer")
            start = self.gate(first) if where == "outer" else self.gate(last)
            rect("m1", x, y - 0.13, start, y + 0.13)
            rect("m1", x - 0.145, y - 0.13, x + 0.145, y + 0.13)
            vias.append((x, y))
        if not tabs:
            vias = [(self.gate(j), y) for j in range(first, last + 1)]
        for x, y_via in vias:
            cut("via1", x, y_via)
        return vias


def mirrored(kind, x0, y, ws, l, ng):
    return Device(kind, x0, y, ws, l, ng, 1), Device(kind, x0, y, ws, l, ng, -1)


# TAIL AND CLOCK DRIVERS, ROW T
# The tail sits on the axis. The two clock inverters' NMOS flank it and are not a matched pair.
tail = Device("nmos", -0.59, ROW_T, 1.0, 0.5, 1)
tail.strip_to_rail(0, VSS_RAIL)
x, y = tail.strip_via(1)
to_track(x, y, "TAIL")
rect("m2", 0.0 - WIRE / 2, TRACKS["TAIL"] - 0.145, x + WIRE / 2, TRACKS["TAIL"] + 0.145)
for x, y in tail.gates(0, 0, ("outer",)):
    to_track(x, y, "CLK_T")

clock_n = Device("nmos", -2.2, ROW_T, 2.0, 0.13, 1)
clock_n.strip_to_rail(0, VSS_RAIL)
to_track(*clock_n.strip_via(1), "CLK_T")
for x, y in clock_n.gates(0, 0, ("outer",)):
    to_track(x, y, "STB_T")

strobe_n = Device("nmos", -1.75, ROW_T, 0.5, 0.13, 1, side=-1)
strobe_n.strip_to_rail(0, VSS_RAIL)
to_track(*strobe_n.strip_via(1), "STB_T")
for x, y in strobe_n.gates(0, 0, ("outer",)):
    to_track(x, y, "STROBE_T")

# INPUT PAIR, ROW I
pair_ws, pair_l = 4.0, 1.0
for index, name in enumerate(PAIR_CELLS):
    cell = Device("nmos", PAIR_X + (1 + 2 * index) * PAIR_PITCH, ROW_I, pair_ws, pair_l, 2)
    for k in (0, 2):
        to_track(*cell.strip_via(k), "TAIL")
    drain = "DP" if name == "A" else "DN"
    to_track(*cell.strip_via(1), drain, PAIR_CHANNEL[1])
    for x, y in cell.gates(0, 1):
        to_track(x, y, "INP" if name == "A" else "INN", PAIR_CHANNEL[1])

# End dummies: outer strip on TAIL, gate carried in Metal1 to the ring's side
for dummy in mirrored("nmos", PAIR_X, ROW_I, pair_ws, pair_l, 1):
    to_track(*dummy.strip_via(0), "TAIL")
    y = dummy.pad_y()
    gate = dummy.gate(0)
    rect("poly", gate - 0.5, y - 0.15, gate + 0.5, y + 0.15)
    cut("cont", gate, y, CONTACT)
    ring = dummy.side * -(RING_X - RING_SIDE / 2)
    rect("m1", ring, y - 0.13, gate + dummy.side * 0.15, y + 0.13)

# LATCH, ROWS L AND P
# Sources of the latch NMOS stand on strips 5 and 7 of the pair's row, whose columns go
# down to TAIL, so the columns down to DP and DN cross no column of the pair.
latch_x0 = PAIR_X + 5 * PAIR_PITCH
for device, drain, gate, source in zip(mirrored("nmos", latch_x0, ROW_L, 4.0, 1.0, 2),
                                       ("OUTN", "OUTP"), ("OUTP", "OUTN"), ("DP", "DN")):
    for k in (0, 2):
        to_track(*device.strip_via(k), source, PAIR_CHANNEL[0])
    to_track(*device.strip_via(1), drain)
    for x, y in device.gates(0, 1):
        to_track(x, y, gate)

for device, drain, gate in zip(mirrored("pmos", latch_x0, ROW_P, 4.0, 1.0, 2), ("OUTN", "OUTP"), ("OUTP", "OUTN")):
    for k in (0, 2):
        device.strip_to_rail(k, VDD_RAIL)
    to_track(*device.strip_via(1), drain)
    for x, y in device.gates(0, 1):
        to_track(x, y, gate)

# PRECHARGE, ROW P
# The DP and DN devices' drains go straight down to their tracks under the latch, on
# strip 3 of the pair's row, which carries only a source column.
for device, drain in zip(mirrored("pmos", -6.75, ROW_P, 1.0, 0.13, 1), ("OUTN", "OUTP")):
    device.strip_to_rail(0, VDD_RAIL)
    to_track(*device.strip_via(1), drain, "OUTN")
    for x, y in device.gates(0, 0, ("outer",)):
        to_track(x, y, "CLK")

precharge_x0 = PAIR_X + 0.15 + 3 * PAIR_PITCH - 0.66
for device, drain in zip(mirrored("pmos", precharge_x0, ROW_P, 1.0, 0.13, 1), ("DP", "DN")):
    device.strip_to_rail(0, VDD_RAIL)
    to_track(*device.strip_via(1), drain, PAIR_CHANNEL[0])
    for x, y in device.gates(0, 0, ("outer",)):
        to_track(x, y, "CLK")

# CLOCK DRIVERS, ROW P
clock_p = Device("pmos", -0.66, ROW_P, 2.0, 0.13, 2)
for k in (0, 2):
    clock_p.strip_to_rail(k, VDD_RAIL)
to_track(*clock_p.strip_via(1), "CLK")
for x, y in clock_p.gates(0, 1, ("outer", "inner")):
    to_track(x, y, "STB")

strobe_p = Device("pmos", -2.25, ROW_P, 1.0, 0.13, 1)
strobe_p.strip_to_rail(0, VDD_RAIL)
to_track(*strobe_p.strip_via(1), "STB")
for x, y in strobe_p.gates(0, 0, ("outer",)):
    to_track(x, y, "STROBE")

riser(0.0, "CLK_T", "CLK")
riser(-0.55, "STB_T", "STB")
riser(0.55, "STROBE_T", "STROBE")

# WINGS, ROWS L AND P
# Each stage's PMOS stands over its NMOS, so their drain and gate columns are one Metal2
# line. The left wing carries OUTN to Q and the dummy load QD, the right wing OUTP to QB
# and CMP.
WING_PMOS_WS = {"buffer": 1.0, "nand": 1.0, "output": 2.0}
WING_NMOS_WS = {"buffer": 0.5, "nand": 1.0, "output": 1.0}
for side, (outer_in, first, second, own, other, load) in (
        (1, ("OUTN", "ONB", "ONS", "Q", "QB", "QD")),
        (-1, ("OUTP", "OPB", "OPS", "QB", "Q", "CMP"))):
    for x0, stage_in, stage_out in ((-10.5, outer_in, first), (-12.1, first, second)):
        for kind, ws, rail in (("nmos", WING_NMOS_WS["buffer"], WING_VSS), ("pmos", WING_PMOS_WS["buffer"], VDD_RAIL)):
            device = Device(kind, x0, ROW_L if kind == "nmos" else ROW_P, ws, 0.13, 1, side)
            device.strip_to_rail(0, rail)
            to_track(*device.strip_via(1), stage_out)
            for x, y in device.gates(0, 0, ("outer",)):
                to_track(x, y, stage_in)

    # NAND: gate 0 takes the other output, gate 1 this side's buffered input. The NMOS
    # is one island VSS, mid node, output; the PMOS is VDD, output, VDD.
    nand_n = Device("nmos", -14.7, ROW_L, WING_NMOS_WS["nand"], 0.13, 2, side)
    nand_n.strip_to_rail(0, WING_VSS)
    to_track(*nand_n.strip_via(2), own)
    nand_p = Device("pmos", -14.7, ROW_P, WING_PMOS_WS["nand"], 0.13, 2, side)
    for k in (0, 2):
        nand_p.strip_to_rail(k, VDD_RAIL)
    to_track(*nand_p.strip_via(1), own)
    for device in (nand_n, nand_p):
        for x, y in device.gates(0, 0, ("outer",)):
            to_track(x, y, other)
        for x, y in device.gates(1, 1, ("inner",)):
            to_track(x, y, second)

    for kind, ws, rail in (("nmos", WING_NMOS_WS["output"], WING_VSS), ("pmos", WING_PMOS_WS["output"], VDD_RAIL)):
        device = Device(kind, -16.3, ROW_L if kind == "nmos" else ROW_P, ws, 0.13, 1, side)
        device.strip_to_rail(0, rail)
        x_out, y_out = device.strip_via(1)
        for x, y in device.gates(0, 0, ("outer",)):
            to_track(x, y, own)
        if kind == "nmos":
            y_low = y_out
        else:
            column(x_out, y_low, y_out)
    output_x = x_out

# TRACKS
# The four tracks of the pair's channel span the same length, so that each couples to its
# neighbours as its mirror partner does.
pair_tracks = ("DP", "INP", "INN", "DN")
pair_span = (min(track_ends[name][0] for name in pair_tracks), max(track_ends[name][1] for name in pair_tracks))
pair_span = (min(pair_span[0], -pair_span[1]), max(pair_span[1], -pair_span[0]))
for name in pair_tracks:
    track_ends[name] = pair_span
for track, (low, high) in track_ends.items():
    y = TRACKS[track]
    rect("m3", low - 0.145, y - WIRE / 2, high + 0.145, y + WIRE / 2)

# SUBSTRATE TIES AND WELL
# A ptap1 along the bottom and up both sides, outside the PMOS well, and an ntap1 under
# the VDD rail. The wings' VSS rail joins the sides.
tie = 0.30
pcell("ptap1", pya.DTrans(snap(-RING_X + 0.2), snap(VSS_RAIL[0] + 0.2)), w=f"{2 * RING_X - 0.4:.3f}u", l=f"{tie:.3f}u")
for x in (-RING_X + 0.2, RING_X - 0.2 - tie):
    pcell("ptap1", pya.DTrans(snap(x), snap(VSS_RAIL[1] + 0.5)), w=f"{tie:.3f}u", l=f"{RING_TOP - VSS_RAIL[1] - 0.9:.3f}u")
    rect("m1", x - 0.2, VSS_RAIL[0], x + tie + 0.2, RING_TOP)
rect("m1", -RING_X, WING_VSS[0], -10.1, WING_VSS[1])
rect("m1", 10.1, WING_VSS[0], RING_X, WING_VSS[1])

well_x = RING_X
pcell("ntap1", pya.DTrans(snap(-well_x + 0.4), snap(VDD_RAIL[0])), w=f"{2 * well_x - 0.8:.3f}u", l=f"{VDD_RAIL[1] - VDD_RAIL[0]:.3f}u")
rect("nwell", -well_x, ROW_P - 0.9, well_x, VDD_RAIL[1] + 0.4)

# PORTS, IN THE SCHEMATIC'S ORDER
for name in ("INP", "INN"):
    low, high = track_ends[name]
    y = TRACKS[name]
    x1, x2 = (low - 0.145, low + 0.6) if name == "INP" else (high - 0.6, high + 0.145)
    label("m3", name, x1, y - WIRE / 2, x2, y + WIRE / 2)
low, high = track_ends["STROBE_T"]
label("m3", "STROBE", high - 0.6, TRACKS["STROBE_T"] - WIRE / 2, high + 0.145, TRACKS["STROBE_T"] + WIRE / 2)
label("m2", "CMP", output_x - WIRE / 2, TRACKS["Q"] - 0.3, output_x + WIRE / 2, TRACKS["Q"] + 0.3)
label("m1", "VDD", -RING_X + 0.2, VDD_RAIL[0], -RING_X + 2.2, VDD_RAIL[1])
label("m1", "VSS", -RING_X, VSS_RAIL[0], -RING_X + 2.0, VSS_RAIL[1])
rect("m1", -RING_X, VSS_RAIL[0], RING_X, VSS_RAIL[1])
rect("m1", -RING_X + 0.2, VDD_RAIL[0], RING_X - 0.2, VDD_RAIL[1])

os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
layout.write(gds_path)
print(f"wrote {gds_path}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

# PICTURE OF THE WRITTEN GDS
# Only on request (-rd png=FILE), with the pins and the cells' own text hidden.
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds_path, "sg13g2", False)
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (14, 0), (31, 0)}
    for properties in view.each_layer():
        if (properties.source_layer, properties.source_datatype) not in shown:
            properties.visible = False
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 790)
    print(f"wrote {png}")
