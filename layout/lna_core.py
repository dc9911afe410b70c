import os

import pya

# Coordinates are in um, with x = 0 on the centre line of both rows.

# PROCESS NUMBERS
PITCH = 0.51                # finger pitch of the kit's nmos cell
CONTACT = 0.16
CONTACT_PITCH = 0.37
VIA = 0.19
VIA_PITCH = 0.41
WIDE_VIA_PITCH = 0.48
GRID = 0.005

# FLOORPLAN
ROW1_Y = 0.0                # 4 um fingers: M1 with MR at its centre
ROW1_W = 4.0
ROW2_Y = 5.4                # 7 um fingers: M2, MRC; MB (4 um) at the left end
ROW2_W = 7.0
ROW2_GAP = 1.365            # between MRC and the M2 halves
MB_GAP = 1.5                # between MB and the left M2 half
M1_FINGERS = 32             # each half
MR_FINGERS = 4
MRC_FINGERS = 2
M2_FINGERS = 16             # each half

# Sides of the tie ring that carry ptap1 cells
RING_SIDES = ("bottom", "top", "left", "right")

# Contacted spans of the M1 and M2 strips, from the bottom of the finger.
# Each net is contacted on its own part of the finger only, so that the
# strips of S and X (X and D in M2) never face each other along the finger,
# and the spans stop short of the gate and CAS bars. The diffusion left
# uncontacted adds under 0.1 ohm to S, even at the silicided poly's 7 ohm/sq.
S_SPAN = (0.44, 2.08)
X1_SPAN = (2.66, 3.56)
X2_SPAN = (0.07, 3.19)
D_SPAN = (3.81, 6.56)

gds_path = globals().get("gds", "build/gds/lna_core.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2)}


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(name, text, x1, y1, x2, y2):
    pin = layout.layer(*PIN_LAYERS[name])
    rect(name, x1, y1, x2, y2)
    top.shapes(pin).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    top.shapes(pin).insert(pya.DText(text, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


def steps(low, high, pitch=VIA_PITCH, size=VIA):
    """Centres of cuts in a line that fits between low and high."""
    count = int((high - low - size) / pitch + 1e-6) + 1
    first = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [first + i * pitch for i in range(count)]


def via_array(name, x1, y1, x2, y2):
    # Arrays of more than three by three vias need the wider pitch one way (Vn.b1).
    half = VIA / 2
    for x in steps(x1, x2, WIDE_VIA_PITCH):
        for y in steps(y1, y2):
            rect(name, x - half, y - half, x + half, y + half)


def via_stack(x, y, low, high):
    """Vias from metal low up to metal high at (x, y), with pads between."""
    half = VIA / 2
    for level in range(low, high):
        rect(f"via{level}", x - half, y - half, x + half, y + half)
        if level > low:
            rect(f"m{level}", x - 0.25, y - 0.15, x + 0.25, y + 0.15)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def bare_pcell(name, x, y, **params):
    """The kit's PCell with only its diffusion and poly, for strips contacted here."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
    bare = layout.create_cell(f"{name}_{params['ng']}x{params['ws']}")
    for kept in ("activ", "poly"):
        bare.shapes(layer(kept)).insert(cell.shapes(layer(kept)))
    layout.delete_cell(cell.cell_index())
    top.insert(pya.DCellInstArray(bare.cell_index(), pya.DTrans(snap(x), snap(y))))


class Island:
    """One diffusion island of the kit's nmos, fingers along y."""

    def __init__(self, x, y, fingers, width, contacted=True):
        self.x, self.y, self.width = x, y, width
        self.fingers = fingers
        params = dict(w=f"{fingers * width:g}u", ws=f"{width:g}u", l="0.13u", ng=str(fingers))
        if contacted:
            pcell("nmos", x, y, **params)
        else:
            bare_pcell("nmos", x, y, **params)

    @property
    def right(self):
        return self.x + 0.30 + PITCH * self.fingers

    def strip(self, k):
        return self.x + 0.15 + PITCH * k

    def gate(self, j):
        return self.x + 0.405 + PITCH * j

    def strip_vias(self, k, low, high):
        """Via1 column on strip k, with its Metal1 widened to hold it."""
        x = self.strip(k)
        centres = steps(self.y + low, self.y + high)
        rect("m1", x - 0.125, centres[0] - 0.145, x + 0.125, centres[-1] + 0.145)
        for y in centres:
            rect("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def contacted_strip(self, k, span, plate=True):
        """Contacts, Metal1 and a Via1 column on strip k over span only, and Via2 up to a plate."""
        x = self.strip(k)
        low, high = self.y + span[0], self.y + span[1]
        for y in steps(low, high, CONTACT_PITCH, CONTACT):
            rect("cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        rect("m1", x - 0.105, low - 0.05, x + 0.105, high + 0.05)
        centres = steps(low, high)
        rect("m2", x - 0.105, centres[0] - 0.145, x + 0.105, centres[-1] + 0.145)
        for y in centres:
            for cut in ("via1", "via2") if plate else ("via1",):
                rect(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        return centres[0] - VIA / 2, centres[-1] + VIA / 2

    def alternate_strips(self, outer_span, inner_span):
        """Contact the strips of a half whose fingers run between dummies.

        The outer net takes the odd strips and both end strips, so each end dummy is shorted,
        and the inner net takes the rest. Returns the via extents of both nets' strips.
        """
        outer, inner = [], []
        last = self.fingers
        for k in range(last + 1):
            if k % 2 == 1 or k in (0, last):
                outer.append(self.contacted_strip(k, outer_span))
            else:
                inner.append(self.contacted_strip(k, inner_span))
        return outer, inner

    def device_half(self, outer_span, inner_span, bar_ys, dummy_contact):
        """Strips, gate bars and both end dummies of one half of a split device."""
        outer, inner = self.alternate_strips(outer_span, inner_span)
        for y in bar_ys:
            self.gate_bar(1, self.fingers - 2, y)
        for j in (0, self.fingers - 1):
            self.dummy_to_ring(j, dummy_contact)
        return outer, inner

    def gate_bar(self, first, last, y):
        """Poly bar over gates first..last with a contact on each gate, bottom edge at y."""
        for j in range(first, last + 1):
            x = self.gate(j)
            rect("cont", x - 0.08, y + 0.07, x + 0.08, y + 0.23)
        rect("poly", self.gate(first) - 0.15, y, self.gate(last) + 0.15, y + 0.30)

    def dummy_to_ring(self, j, contact_y):
        """Carry dummy gate j in poly past the gate bar to a contact at contact_y."""
        x = self.gate(j)
        below = contact_y < self.y
        finger_end = self.y - 0.18 if below else self.y + self.width + 0.18
        rect("poly", x - 0.065, min(finger_end, contact_y), x + 0.065, max(finger_end, contact_y + 0.16))
        rect("poly", x - 0.15, contact_y - 0.07, x + 0.15, contact_y + 0.23)
        rect("cont", x - 0.08, contact_y, x + 0.08, contact_y + 0.16)
        rect("m1", x - 0.13, contact_y - 0.05, x + 0.13, contact_y + 0.21)


# ROW 1: DUMMY, M1 LEFT HALF, MR, M1 RIGHT HALF, DUMMY
row_fingers = 2 * M1_FINGERS + MR_FINGERS + 2
row = Island(-(0.30 + row_fingers * PITCH) / 2, ROW1_Y, row_fingers, ROW1_W, contacted=False)
mr_gates = (M1_FINGERS + 1, M1_FINGERS + MR_FINGERS)
xr_strips = range(M1_FINGERS + 2, M1_FINGERS + MR_FINGERS + 1, 2)   # either side of the centre line

# ROW 2: MB, M2 LEFT HALF, MRC, M2 RIGHT HALF
replica = Island(-(0.30 + (MRC_FINGERS + 2) * PITCH) / 2, ROW2_Y, MRC_FINGERS + 2, ROW2_W)
m2_length = 0.30 + (M2_FINGERS + 2) * PITCH
m2_left = Island(replica.x - ROW2_GAP - m2_length, ROW2_Y, M2_FINGERS + 2, ROW2_W, contacted=False)
m2_right = Island(replica.right + ROW2_GAP, ROW2_Y, M2_FINGERS + 2, ROW2_W, contacted=False)
mb = Island(m2_left.x - MB_GAP - (0.30 + 4 * PITCH), ROW2_Y + ROW2_W - ROW1_W, 4, ROW1_W)

# Heights of the horizontal runs
row1_top = ROW1_Y + ROW1_W
row2_top = ROW2_Y + ROW2_W
gate_bar_low = ROW1_Y - 0.46                # poly bars under M1 (0.30 tall)
gate_bar_high = row1_top + 0.16             # poly bars over M1
cas_bar = row2_top + 0.16                   # poly bars over M2, MRC and MB
ring_low = (ROW1_Y - 1.80, ROW1_Y - 1.10)   # Metal1 of the tie ring, bottom side
ring_high = (row2_top + 0.66, row2_top + 1.35)
ring_bottom_contact = ring_low[0] + 0.49
ring_top_contact = row2_top + 0.71
ring_left = row.x - 1.65
ring_right = row.right + 1.65

# M1 AND MR: SOURCE, DRAIN AND DOUBLE-CONTACTED GATE
# Strips alternate S and X, and each end dummy sits between two S strips. MR's
# drain XR takes the two X strips either side of the centre line, contacted
# like the X strips but with no Via2, because the X plate passes over them.
s_cuts, x1_cuts, xr_cuts = [], [], []
for k in range(row.fingers + 1):
    if k in xr_strips:
        xr_cuts.append(row.contacted_strip(k, X1_SPAN, plate=False))
    elif k % 2 == 1 or k in (0, row.fingers):
        s_cuts.append(row.contacted_strip(k, S_SPAN))
    else:
        x1_cuts.append(row.contacted_strip(k, X1_SPAN))
for y in (gate_bar_low, gate_bar_high):
    row.gate_bar(1, mr_gates[0] - 1, y)
    row.gate_bar(mr_gates[1] + 1, row.fingers - 2, y)
for j in (0, row.fingers - 1):
    row.dummy_to_ring(j, ring_bottom_contact)

# G: Metal1 bars on both ends of the fingers, joined by a narrow strap at the
# outer end of each half. A short Metal2 bar joins the halves under MR, and
# the port is a Metal5 pad over its middle. A Metal2 bar along the whole row
# would halve the bars' resistance but adds 3 fF, 1 fF of it to S.
strap = 0.30
strap_gap = 0.26             # from the end strip
bar_low, bar_high = ROW1_Y - 0.44, row1_top + 0.44
left_bar_end = row.gate(mr_gates[0] - 1) + 0.13
right_bar_end = row.gate(mr_gates[1] + 1) - 0.13
for x1, x2 in ((row.x - strap_gap - strap, left_bar_end), (right_bar_end, row.right + strap_gap + strap)):
    rect("m1", x1, bar_low, x2, bar_low + 0.26)
    rect("m1", x1, bar_high - 0.26, x2, bar_high)
rect("m1", row.x - strap_gap - strap, bar_low, row.x - strap_gap, bar_high)
rect("m1", row.right + strap_gap, bar_low, row.right + strap_gap + strap, bar_high)
rect("m2", left_bar_end - 1.0, ROW1_Y - 0.46, right_bar_end + 1.0, ROW1_Y - 0.16)
via_array("via1", left_bar_end - 0.95, bar_low + 0.03, left_bar_end - 0.05, bar_low + 0.23)
via_array("via1", right_bar_end + 0.05, bar_low + 0.03, right_bar_end + 0.95, bar_low + 0.23)
via_stack(0.0, ROW1_Y - 0.31, 2, 5)
label("m5", "G", -0.25, ROW1_Y - 0.46, 0.25, ROW1_Y - 0.16)

# S: Metal3 over the lower half of row 1
s_low = min(cut[0] for cut in s_cuts) - 0.05
s_high = max(cut[1] for cut in s_cuts) + 0.05
label("m3", "S", row.strip(0) - 0.15, s_low, row.strip(row.fingers) + 0.15, s_high)

# RG: MR's gates joined between the G bars, out above the right-hand bar to a
# stack, and up in Metal4 past MRC
row.gate_bar(*mr_gates, gate_bar_high)
rg_run = (row1_top + 0.64, row1_top + 0.94)
rg_x = 1.70                 # clear of XR's Metal2 over MRC's island
rect("m1", row.gate(mr_gates[0]) - 0.13, bar_high - 0.26, row.gate(mr_gates[1]) + 0.13, rg_run[1])
rect("m1", row.gate(mr_gates[0]) - 0.13, rg_run[0], rg_x + 0.30, rg_run[1])
via_stack(rg_x, (rg_run[0] + rg_run[1]) / 2, 1, 4)
label("m4", "RG", rg_x - 0.15, rg_run[0] - 0.10, rg_x + 0.15, row2_top + 0.55)

# XR: up from MR's drain strips in Metal2 to a plate under the replica cascode's
# island, whose strips are XR XR RD XR XR
xr_bend = row1_top + 0.60
for k, (low, _) in zip(xr_strips, xr_cuts):
    rect("m2", row.strip(k) - 0.105, low, row.strip(k) + 0.105, xr_bend + 0.40)
rect("m2", replica.strip(0) - 0.10, xr_bend, replica.strip(replica.fingers) + 0.10, ROW2_Y + 3.30)
rd_strip = replica.fingers // 2
for k in range(replica.fingers + 1):
    if k != rd_strip:
        replica.strip_vias(k, 0.20, 3.20)

# RD: replica cascode drain, out over the CAS bar
replica.strip_vias(rd_strip, 3.70, 6.85)
rd_x1, rd_x2 = replica.strip(rd_strip) - 0.20, replica.strip(rd_strip) + 0.20
rect("m2", rd_x1, ROW2_Y + 3.60, rd_x2, row2_top + 0.55)
label("m2", "RD", rd_x1, row2_top + 0.05, rd_x2, row2_top + 0.55)

# M2: X BELOW, D ABOVE, CAS BAR ON TOP
# Strips alternate X and D with X at both ends and on the dummies' outer strips.
x2_cuts, d_cuts = [], []
for half in (m2_left, m2_right):
    outer, inner = half.device_half(X2_SPAN, D_SPAN, (cas_bar,), ring_top_contact)
    x2_cuts += outer
    d_cuts += inner
replica.gate_bar(1, MRC_FINGERS, cas_bar)
for j in (0, replica.fingers - 1):
    replica.dummy_to_ring(j, ring_top_contact)
cas_x1, cas_x2 = m2_left.gate(1) - 0.13, m2_right.gate(M2_FINGERS) + 0.13
label("m1", "CAS", cas_x1, cas_bar + 0.02, cas_x2, cas_bar + 0.28)

# X: Metal3 over the top half of M1 along the whole row, over the bottom half
# of each M2 half, and one wide link between them over the upper gate bar.
# The plates stop at the vias, away from the gate bars.
x1_low = min(cut[0] for cut in x1_cuts) - 0.05
x1_high = max(cut[1] for cut in x1_cuts) + 0.05
x2_low = min(cut[0] for cut in x2_cuts) - 0.05
x2_high = max(cut[1] for cut in x2_cuts) + 0.05
x_inner = m2_left.right + 0.05
row2_outer = m2_left.strip(0) - 0.15
rect("m3", row.strip(2) - 0.15, x1_low, row.strip(row.fingers - 2) + 0.15, x1_high)
for sign in (1, -1):
    rect("m3", sign * row2_outer, x2_low, sign * x_inner, x2_high)
    rect("m3", sign * row2_outer, x1_high - 0.10, sign * x_inner, x2_low + 0.10)

# D: Metal3 over the top half of M2
d_low = min(cut[0] for cut in d_cuts) - 0.05
d_high = max(cut[1] for cut in d_cuts) + 0.05
label("m3", "D", row2_outer, d_low, -row2_outer, d_high)

# MB: MIRROR DIODE
# Strips SB SB BIAS SB SB, so both end dummies are shorted on SB. The gates
# are joined over the island, where the drain strip meets them.
mb.gate_bar(1, 2, cas_bar)
for j in (0, 3):
    mb.dummy_to_ring(j, ring_top_contact)
rect("m1", mb.strip(2) - 0.08, row2_top - 0.10, mb.strip(2) + 0.08, cas_bar + 0.10)
label("m1", "BIAS", mb.gate(1) - 0.13, cas_bar + 0.02, mb.gate(2) + 0.13, cas_bar + 0.28)
sb_bar = (mb.y - 0.56, mb.y - 0.30)
for k in (0, 1, 3, 4):
    rect("m1", mb.strip(k) - 0.08, sb_bar[0], mb.strip(k) + 0.08, mb.y + 0.10)
label("m1", "SB", mb.strip(0) - 0.08, sb_bar[0], mb.strip(4) + 0.08, sb_bar[1])

# SUBSTRATE TIE RING
# A ptap1 on each listed side, and a Metal1 frame that carries VSS whatever
# the list holds, so that leaving out a side removes only its ties.
tie = 0.30
sides = {
    "bottom": (ring_left, ring_low[0], ring_right - ring_left, tie),
    "top": (ring_left, ring_high[1] - tie, ring_right - ring_left, tie),
    "left": (ring_left, ring_low[0] + tie + 0.40, tie, ring_high[1] - ring_low[0] - 2 * tie - 0.80),
    "right": (ring_right - tie, ring_low[0] + tie + 0.40, tie, ring_high[1] - ring_low[0] - 2 * tie - 0.80),
}
for side in RING_SIDES:
    x, y, width, length = sides[side]
    pcell("ptap1", x, y, w=f"{width:.3f}u", l=f"{length:.3f}u")
frame = 0.63
rect("m1", ring_left, ring_low[0], ring_right, ring_low[1])
rect("m1", ring_left, ring_high[0], ring_right, ring_high[1])
rect("m1", ring_left, ring_low[0], ring_left + frame, ring_high[1])
rect("m1", ring_right - frame, ring_low[0], ring_right, ring_high[1])
label("m1", "VSS", ring_left, ring_low[0], ring_left + 2.0, ring_low[1])

os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
layout.write(gds_path)
print(f"wrote {gds_path}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

# PICTURE OF THE WRITTEN GDS
# Only on request (-rd png=FILE). Pins, heat markers and the cells' own text
# are hidden, so that diffusion, poly and the metals stay readable.
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds_path, "sg13g2", False)
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (14, 0)}
    for properties in view.each_layer():
        if (properties.source_layer, properties.source_datatype) not in shown:
            properties.visible = False
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 490)
    print(f"wrote {png}")
