# ============================================================================
# switch_array.py               drawn switch array of the generator
# ============================================================================

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes and counts
# ----------------------------------------------------------------------------
# Widths are per finger in um; the schematic's parallel devices are merged.

UNIT_SIDE         = 25.0
UNIT_GAP          = 2.0
VPP_UNITS         = 24
VBB_UNITS         = 16
ARRAY_COLUMNS     = 8
COLUMN_PATTERN    = "ABBABAAB"

CHARGE_FINGERS    = 4
CHARGE_WIDTH      = 25.0
CHARGE_LENGTH     = 0.9
OUTPUT_P_FINGERS  = 4
OUTPUT_P_WIDTH    = 20.0
OUTPUT_P_LENGTH   = 0.5
WELL_P_WIDTH      = 2.0
WELL_P_LENGTH     = 0.5
FOLLOW_P_FINGERS  = 2
FOLLOW_P_WIDTH    = 6.0
FOLLOW_P_LENGTH   = 0.5
GROUND_FINGERS    = 2
GROUND_WIDTH      = 30.0
GROUND_LENGTH     = 0.5
OUTPUT_N_FINGERS  = 2
OUTPUT_N_WIDTH    = 25.0
OUTPUT_N_LENGTH   = 0.5
RECYCLE_N_FINGERS = 1
RECYCLE_N_WIDTH   = 8.0
RECYCLE_P_FINGERS = 2
RECYCLE_P_WIDTH   = 8.0
RECYCLE_LENGTH    = 0.15

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20),
    "lvtn": (125, 44), "hvntm": (125, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut size and space of each via
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}
STACK = ["m1", "via1", "m2", "via2", "m3", "via3", "m4"]

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("switch_array")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def spread(low, high, size, space):
    """Lower edges of as many cuts as fit between low and high, centred."""
    count = int((high - low + space) / (size + space) + 1e-6)
    if count < 1:
        raise ValueError(f"no cut fits between {low} and {high}")
    start = nm((low + high) / 2 - (count * size + (count - 1) * space) / 2) / 1000
    return [start + i * (size + space) for i in range(count)]


def cuts(layer, x1, y1, x2, y2, pitch=None):
    size, space = CUTS[layer]
    space = pitch - size if pitch else space
    for x in spread(x1, x2, size, space):
        for y in spread(y1, y2, size, space):
            rect(layer, x, y, x + size, y + size)


def stack(lower, upper, x1, y1, x2, y2):
    """Vias and pads from metal lower up to metal upper over one box."""
    first, last = STACK.index(lower), STACK.index(upper)
    for level in range(first, last + 1, 2):
        rect(STACK[level], x1, y1, x2, y2)
    for level in range(first + 1, last, 2):
        cuts(STACK[level], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


# ----------------------------------------------------------------------------
# Transistors and guard rings
# ----------------------------------------------------------------------------
# Fingers run vertically. Each source or drain stripe carries a metal 1 strip,
# and metal 2 straps across the fingers pick out one net each. The gate
# fingers join in a poly bar above or below the diffusion.

SD        = 0.62
BAR       = 0.45
BAR_GAP   = 0.3
BAR_SPAN  = BAR_GAP + BAR
TAP       = 0.5
CLEAR     = 0.8
WELL_OVER = 0.4
WELL_GAP  = 0.5

KINDS = {
    "nvt": ("nsdm", ["lvtn", "hvntm"]),
    "nhv": ("nsdm", ["hvntm"]),
    "phv": ("psdm", []),
    "n18": ("nsdm", []),
    "p18": ("psdm", []),
}


class Device:
    def __init__(self, kind, x0, y0, width, length, fingers, gate="top", sd=SD):
        self.x0, self.y0, self.width, self.length, self.fingers = x0, y0, width, length, fingers
        self.x1 = x0 + fingers * (length + sd) + sd
        self.y1 = y0 + width
        self.stripes = [x0 + i * (length + sd) + sd / 2 for i in range(fingers + 1)]
        self.gates = [x0 + sd + i * (length + sd) for i in range(fingers)]
        implant, markers = KINDS[kind]

        rect("diff", x0, y0, self.x1, self.y1)
        rect(implant, x0 - 0.125, y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)
        for marker in markers:
            grow = 0.185 if marker == "hvntm" else 0.18
            rect(marker, x0 - grow, y0 - grow, self.x1 + grow, self.y1 + grow)

        # source and drain stripes
        for x in self.stripes:
            licons = spread(y0 + 0.06, self.y1 - 0.06, 0.17, 0.17)
            for y in licons:
                rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
            low, high = licons[0] - 0.08, licons[-1] + 0.17 + 0.08
            rect("li", x - 0.125, low, x + 0.125, high)
            mcons = spread(low, high, 0.17, 0.19)
            for y in mcons:
                rect("mcon", x - 0.085, y, x + 0.085, y + 0.17)
            rect("m1", x - 0.2, mcons[0] - 0.06, x + 0.2, mcons[-1] + 0.17 + 0.06)

        # gate fingers and contact bars, one bar for all or one for each
        sides = gate if isinstance(gate, list) else [gate]
        groups = [[i] for i in range(fingers)] if isinstance(gate, list) else [list(range(fingers))]
        self.pads = []
        for members, side in zip(groups, sides):
            low = self.y1 + BAR_GAP if side == "top" else y0 - BAR_GAP - BAR
            high = low + BAR
            for i in members:
                x = self.gates[i]
                rect("poly", x, y0 - 0.2 if side == "top" else low, x + length, high if side == "top" else self.y1 + 0.2)
            left = self.gates[members[0]] + length / 2 - max(length / 2, 0.25)
            right = self.gates[members[-1]] + length / 2 + max(length / 2, 0.25)
            rect("poly", left, low, right, high)
            middle = (low + high) / 2
            licons = spread(left + 0.08, right - 0.08, 0.17, 0.17)
            for x in licons:
                rect("licon", x, middle - 0.085, x + 0.17, middle + 0.085)
            rect("npc", licons[0] - 0.1, middle - 0.185, licons[-1] + 0.27, middle + 0.185)
            rect("li", licons[0] - 0.08, middle - 0.165, licons[-1] + 0.25, middle + 0.165)
            for x in spread(licons[0] - 0.05, licons[-1] + 0.22, 0.17, 0.19):
                rect("mcon", x, middle - 0.085, x + 0.17, middle + 0.085)
            box = (licons[0] - 0.11, middle - 0.2, licons[-1] + 0.28, middle + 0.2)
            rect("m1", *box)
            self.pads.append(box)

    def strap(self, net_stripes, y1, y2, x1=None, x2=None):
        """A metal 2 strap across the device, tied to the stripes listed."""
        rect("m2", self.x0 if x1 is None else x1, y1, self.x1 if x2 is None else x2, y2)
        for i in net_stripes:
            x = self.stripes[i]
            for y in spread(y1 + 0.1, y2 - 0.1, 0.15, 0.17):
                rect("via1", x - 0.075, y, x + 0.075, y + 0.15)

    def halves(self, lower, upper, lower_span=(None, None), upper_span=(None, None)):
        """Two straps, the lower half of the fingers for one net and the upper half for the other."""
        middle = (self.y0 + self.y1) / 2
        self.strap(lower, self.y0 + 0.05, middle - 0.2, *lower_span)
        self.strap(upper, middle + 0.2, self.y1 - 0.05, *upper_span)
        return (self.y0 + 0.05, middle - 0.2), (middle + 0.2, self.y1 - 0.05)


def ring(implant, x1, y1, x2, y2, width=TAP):
    """A contacted tap ring with its metal 1, outer edges given."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for side in sides:
        rect("tap", *side)
        rect("li", *side)
        rect("m1", *side)
    rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + width + 0.125)
    rect(implant, x1 - 0.125, y2 - width - 0.125, x2 + 0.125, y2 + 0.125)
    rect(implant, x1 - 0.125, y1 - 0.125, x1 + width + 0.125, y2 + 0.125)
    rect(implant, x2 - width - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    middle = width / 2 - 0.085
    for cut, space in (("licon", 0.17), ("mcon", 0.19)):
        for x in spread(x1 + 0.12, x2 - 0.12, 0.17, space):
            rect(cut, x, y1 + middle, x + 0.17, y1 + middle + 0.17)
            rect(cut, x, y2 - width + middle, x + 0.17, y2 - width + middle + 0.17)
        for y in spread(y1 + width + space, y2 - width - space, 0.17, space):
            rect(cut, x1 + middle, y, x1 + middle + 0.17, y + 0.17)
            rect(cut, x2 - width + middle, y, x2 - width + middle + 0.17, y + 0.17)


# ----------------------------------------------------------------------------
# Flying capacitors
# ----------------------------------------------------------------------------
# The columns of the two capacitors share one centroid, and each capacitor
# also holds one outer column, so both bottom plates see the same edges.
# Capacitor A takes its buses below the array and capacitor B above it.

PITCH    = UNIT_SIDE + UNIT_GAP
BUS      = 4.0
BUS_GAP  = 2.2


def capacitor_array(x0, y0, units, names):
    rows = units // (ARRAY_COLUMNS // 2)
    height = rows * PITCH - UNIT_GAP
    width = ARRAY_COLUMNS * PITCH - UNIT_GAP
    low_bus = (y0 - BUS_GAP - BUS, y0 - BUS_GAP)
    high_bus = (y0 + height + BUS_GAP, y0 + height + BUS_GAP + BUS)
    for column, plate in enumerate(COLUMN_PATTERN[:ARRAY_COLUMNS]):
        x = x0 + column * PITCH
        for row in range(rows):
            y = y0 + row * PITCH
            rect("capm", x, y, x + UNIT_SIDE, y + UNIT_SIDE)
            cuts("via3", x + 0.5, y + 0.5, x + UNIT_SIDE - 0.5, y + UNIT_SIDE - 0.5, pitch=1.0)
        if plate == "A":
            rect("m3", x - 0.2, low_bus[0], x + UNIT_SIDE + 0.2, y0 + height + 0.2)
            rect("m4", x + 0.2, low_bus[0], x + UNIT_SIDE - 0.2, y0 + height - 0.2)
        else:
            rect("m3", x - 0.2, y0 - 0.2, x + UNIT_SIDE + 0.2, high_bus[1])
            rect("m4", x + 0.2, y0 + 0.2, x + UNIT_SIDE - 0.2, high_bus[1])
    for y1, y2 in (low_bus, high_bus):
        rect("m3", x0 - 0.2, y1, x0 + width + 0.2, y2)
        rect("m4", x0 + 0.2, y1, x0 + width - 0.2, y2)
    bottom_a, bottom_b, top_a, top_b = names
    label("m3", bottom_a, x0 + 1, sum(low_bus) / 2)
    label("m4", top_a, x0 + 3, sum(low_bus) / 2)
    label("m3", bottom_b, x0 + 1, sum(high_bus) / 2)
    label("m4", top_b, x0 + 3, sum(high_bus) / 2)
    return {"low_bus": low_bus, "high_bus": high_bus, "width": width, "height": height}


# ----------------------------------------------------------------------------
# Wiring primitives
# ----------------------------------------------------------------------------


def gate_via(device, number=0):
    """Via 1 in the middle of a gate pad; returns its centre."""
    x1, y1, x2, y2 = device.pads[number]
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    return x, y


def gate_port(device, name):
    """Gate fed on metal 2 from the cell's left edge, labelled there."""
    gx, gy = gate_via(device)
    hline("m2", 0.0, gx + 0.3, gy)
    label("m2", name, 0.3, gy)


def drop(x, y, lower, upper, half=0.4):
    stack(lower, upper, x - half, y - half, x + half, y + half)


def hline(layer, x1, x2, y, half=0.2):
    rect(layer, x1, y - half, x2, y + half)


def tie(cut, x1, y1, x2, y2):
    cuts(cut, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


# ----------------------------------------------------------------------------
# VPP switches
# ----------------------------------------------------------------------------
# The native charge switch sits in its own substrate ring. The output PMOS,
# the two well-select PMOS and the well follower share one n-well, tapped to
# PW, inside a second substrate ring. Supplies leave on the left, VPP on the
# right, and the top plate rises on metal 4.


def vpp_switch(x, y, well, charge_gate, output_gate):
    base = y + BAR_SPAN + CLEAR + TAP + WELL_OVER + WELL_GAP + TAP

    charge = Device("nvt", x + 2.0, base, CHARGE_WIDTH, CHARGE_LENGTH, CHARGE_FINGERS)
    charge_ring = (x, base - 2.0, charge.x1 + 2.0, charge.y1 + 2.0)
    ring("psdm", *charge_ring)

    well_left = charge_ring[2] + 1.0
    output = Device("phv", well_left + TAP + WELL_GAP + WELL_OVER + TAP + CLEAR, base, OUTPUT_P_WIDTH, OUTPUT_P_LENGTH, OUTPUT_P_FINGERS, gate="bottom")
    select = Device("phv", output.x0, output.y1 + 1.5, WELL_P_WIDTH, WELL_P_LENGTH, 2, gate=["top", "bottom"], sd=1.0)
    follower = Device("phv", output.x1 + 1.5, base, FOLLOW_P_WIDTH, FOLLOW_P_LENGTH, FOLLOW_P_FINGERS, gate="bottom")
    reach = CLEAR + TAP
    tap_ring = (output.x0 - reach, base - BAR_SPAN - reach, max(output.x1, select.x1, follower.x1) + reach, select.y1 + BAR_SPAN + reach)
    ring("nsdm", *tap_ring)
    well_box = (tap_ring[0] - WELL_OVER, tap_ring[1] - WELL_OVER, tap_ring[2] + WELL_OVER, tap_ring[3] + WELL_OVER)
    rect("nwell", *well_box)
    reach = WELL_GAP + TAP
    guard = (well_box[0] - reach, well_box[1] - reach, well_box[2] + reach, well_box[3] + reach)
    ring("psdm", *guard)
    rect("hvi", x - 0.6, guard[1] - 0.6, guard[2] + 0.6, max(guard[3], charge_ring[3]) + 0.6)
    label("m1", well, tap_ring[0] + TAP / 2, (tap_ring[1] + tap_ring[3]) / 2)

    # both substrate rings joined, and tied to VSS on the left
    for y_bridge in (charge_ring[1] + 0.25 + 1.0, charge_ring[3] - 1.25):
        rect("m1", charge_ring[2] - TAP, y_bridge - 0.5, guard[0] + TAP, y_bridge + 0.5)
    middle = (charge.y0 + charge.y1) / 2
    rect("m2", VSS_TRUNK[0], middle + 2.0, x + TAP, middle + 5.0)
    tie("via1", x, middle + 2.0, x + TAP, middle + 5.0)
    tie("via2", VSS_TRUNK[0], middle + 2.0, VSS_TRUNK[1], middle + 5.0)

    # charge switch: VDD on the outer stripes, top plate on the inner ones
    (low, high), (up_low, up_high) = charge.halves([0, 2, 4], [1, 3], lower_span=(VDD_TRUNK[0], None))
    tie("via2", VDD_TRUNK[0], low, VDD_TRUNK[1], high)
    charge_drop = ((charge.x0 + charge.x1) / 2, (up_low + up_high) / 2)
    drop(*charge_drop, "m2", "m4", half=1.5)
    gate_port(charge, charge_gate)

    # output switch: top plate on the inner stripes, VPP on the outer ones
    (low, high), (up_low, up_high) = output.halves([1, 3], [0, 2, 4], upper_span=(None, VPP_TRUNK[1]))
    tie("via2", VPP_TRUNK[0], up_low, VPP_TRUNK[1], up_high)
    output_drop = ((output.x0 + output.x1) / 2, (low + high) / 2)
    drop(*output_drop, "m2", "m4", half=1.5)
    gate_port(output, output_gate)

    # well follower: top plate joins the output strap, well to the ring beside it
    stripes = range(len(follower.stripes))
    follower.halves(stripes[0::2], stripes[1::2], lower_span=(output.x1 - 1.0, None), upper_span=(None, tap_ring[2]))
    middle = (follower.y0 + follower.y1) / 2
    tie("via1", tap_ring[2] - TAP, middle + 0.2, tap_ring[2], follower.y1 - 0.05)
    hline("m1", output.pads[0][2] - 0.1, follower.pads[0][0] + 0.1, (output.pads[0][1] + output.pads[0][3]) / 2)

    # well select: top plate, well and VPP stripes
    xs = select.stripes
    select.strap([2], select.y0 + 0.05, select.y0 + 0.8, x1=xs[2] - 0.3, x2=VPP_TRUNK[1])
    tie("via2", VPP_TRUNK[0], select.y0 + 0.05, VPP_TRUNK[1], select.y0 + 0.8)
    select.strap([1], select.y0 + 1.2, select.y1 - 0.05, x1=xs[1] - 0.3, x2=tap_ring[2])
    tie("via1", tap_ring[2] - TAP, select.y0 + 1.2, tap_ring[2], select.y1 - 0.05)
    drop(xs[0], select.y0 + 1.0, "m1", "m4")
    gx, gy = gate_via(select, 0)
    hline("m2", gx - 0.3, VPP_TRUNK[1], gy)
    tie("via2", VPP_TRUNK[0], gy - 0.2, VPP_TRUNK[1], gy + 0.2)
    x1, y1, x2, y2 = select.pads[1]
    select_drop = ((x1 + x2) / 2, (y1 + y2) / 2)
    drop(*select_drop, "m1", "m4")

    # top plate on metal 4
    drops = [charge_drop, output_drop, (xs[0], select.y0 + 1.0), select_drop]
    for dx, dy in drops:
        rect("m4", dx - 0.5, dy - 0.5, RISER[1], dy + 0.5)
    return {"drops": drops, "box": (x, guard[1], guard[2], max(guard[3], charge_ring[3]))}


# ----------------------------------------------------------------------------
# VBB switches
# ----------------------------------------------------------------------------
# Both pumps' NMOS sit in one deep n-well whose ring is tied to VDD. Each
# ground and output pair has its own p-well ring at VBB. VSS leaves on the
# left and VBB on the right.


def vbb_pair(x, y, ground_gate, output_gate):
    base = y + TAP + CLEAR + BAR_SPAN
    ground = Device("nhv", x + TAP + CLEAR, base, GROUND_WIDTH, GROUND_LENGTH, GROUND_FINGERS)
    output = Device("nhv", ground.x1 + 2.5, base, OUTPUT_N_WIDTH, OUTPUT_N_LENGTH, OUTPUT_N_FINGERS, gate="bottom")
    box = (x, y, output.x1 + CLEAR + TAP, ground.y1 + BAR_SPAN + CLEAR + TAP)
    ring("psdm", *box)

    (low, high), (up_low, up_high) = ground.halves([0, 2], [1], lower_span=(VSS_TRUNK[0], None))
    tie("via2", VSS_TRUNK[0], low, VSS_TRUNK[1], high)
    ground_drop = ((ground.x0 + ground.x1) / 2, (up_low + up_high) / 2)
    drop(*ground_drop, "m2", "m4", half=1.0)
    gate_port(ground, ground_gate)

    (low, high), (up_low, up_high) = output.halves([1], [0, 2], upper_span=(None, VBB_TRUNK[1]))
    tie("via1", box[2] - TAP, up_low, box[2], up_high)
    tie("via2", VBB_TRUNK[0], up_low, VBB_TRUNK[1], up_high)
    output_drop = ((output.x0 + output.x1) / 2, (low + high) / 2)
    drop(*output_drop, "m2", "m4", half=1.0)
    gate_port(output, output_gate)

    drops = [ground_drop, output_drop]
    for dx, dy in drops:
        rect("m4", dx - 0.5, dy - 0.5, RISER[1], dy + 0.5)
    return {"drops": drops, "box": box}


def deep_well(pairs):
    x1 = min(pair["box"][0] for pair in pairs) - 1.0
    y1 = min(pair["box"][1] for pair in pairs) - 1.0
    x2 = max(pair["box"][2] for pair in pairs) + 1.0
    y2 = max(pair["box"][3] for pair in pairs) + 1.0
    for side in ((x1 - 1.9, y1 - 1.9, x2 + 1.9, y1), (x1 - 1.9, y2, x2 + 1.9, y2 + 1.9),
                 (x1 - 1.9, y1 - 1.9, x1, y2 + 1.9), (x2, y1 - 1.9, x2 + 1.9, y2 + 1.9)):
        rect("nwell", *side)
    rect("dnwell", x1 - 1.5, y1 - 1.5, x2 + 1.5, y2 + 1.5)
    ring("nsdm", x1 - 1.2, y1 - 1.2, x2 + 1.2, y2 + 1.2)
    rect("hvi", x1 - 2.4, y1 - 2.4, x2 + 2.4, y2 + 2.4)

    # pair rings joined, well ring tied to VDD on the left
    for lower, upper in zip(pairs, pairs[1:]):
        for x_bridge in (lower["box"][0] + 1.0, lower["box"][2] - 1.0):
            rect("m1", x_bridge - 0.5, lower["box"][3] - TAP, x_bridge + 0.5, upper["box"][1] + TAP)
    middle = (pairs[0]["box"][3] + pairs[1]["box"][1]) / 2
    rect("m2", VDD_TRUNK[0], middle - 0.5, x1 - 0.7, middle + 0.5)
    tie("via1", x1 - 1.2, middle - 0.5, x1 - 0.7, middle + 0.5)
    tie("via2", VDD_TRUNK[0], middle - 0.5, VDD_TRUNK[1], middle + 0.5)
    return (x1 - 2.4, y1 - 2.4, x2 + 2.4, y2 + 2.4)


# ----------------------------------------------------------------------------
# Recycling switches
# ----------------------------------------------------------------------------
# Thin-oxide transmission gate between the two bottom plates of one pump,
# the NMOS in a substrate ring and the PMOS in an n-well at VDRV. The plates
# arrive on metal 3 from the left, the gates leave on the right.


def recycler(x, middle, n_gate, p_gate):
    y = middle - (RECYCLE_N_WIDTH + RECYCLE_P_WIDTH + 9.8) / 2
    nmos = Device("n18", x + 2.0, y + 2.0, RECYCLE_N_WIDTH, RECYCLE_LENGTH, RECYCLE_N_FINGERS)
    nmos_ring = (x, y, nmos.x1 + 2.0, nmos.y1 + 2.0)
    ring("psdm", *nmos_ring)
    pmos = Device("p18", x + 2.0, nmos_ring[3] + 3.5, RECYCLE_P_WIDTH, RECYCLE_LENGTH, RECYCLE_P_FINGERS)
    pmos_ring = (pmos.x0 - 1.4, pmos.y0 - 1.4, pmos.x1 + 1.4, pmos.y1 + 1.9)
    ring("nsdm", *pmos_ring)
    rect("nwell", pmos_ring[0] - 0.4, pmos_ring[1] - 0.4, pmos_ring[2] + 0.4, pmos_ring[3] + 0.4)

    for device, a_stripes, b_stripes, gate in ((nmos, [0], [1], n_gate), (pmos, [0, 2], [1], p_gate)):
        (low, high), (up_low, up_high) = device.halves(a_stripes, b_stripes, (PLATE_A[0], None), (PLATE_B[0], None))
        tie("via2", PLATE_A[0], low, PLATE_A[1], high)
        tie("via2", PLATE_B[0], up_low, PLATE_B[1], up_high)
        gx, gy = gate_via(device)
        hline("m2", gx - 0.3, RIGHT_EDGE, gy)
        label("m2", gate, RIGHT_EDGE - 0.3, gy)

    # rings to the supply trunks on the right
    for ring_box, trunk in ((nmos_ring, VSS_RIGHT), (pmos_ring, VDRV_TRUNK)):
        yb = ring_box[1] + 0.5
        rect("m2", ring_box[2] - TAP, yb, trunk[1], yb + 1.0)
        tie("via1", ring_box[2] - TAP, yb, ring_box[2], yb + 1.0)
        tie("via2", trunk[0], yb, trunk[1], yb + 1.0)
    return (x, y, pmos_ring[2] + 0.4, pmos_ring[3] + 0.4)


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Left to right: gate pins, the VSS and VDD trunks, the switches, the VPP
# and VBB trunks with the top-plate risers, both capacitor arrays, the plate
# lines, the recycling switches, and the VSS and VDRV trunks.

VSS_TRUNK  = (1.0, 3.0)
VDD_TRUNK  = (4.0, 6.0)
SWITCH_X   = 8.0
VPP_TRUNK  = (36.0, 38.0)
VBB_TRUNK  = VPP_TRUNK
RISER      = (39.5, 41.5)
ARRAY_X    = 45.0
VBB_Y      = 14.0

vbb = capacitor_array(ARRAY_X, VBB_Y, VBB_UNITS, ("NB1", "NB2", "NT1", "NT2"))
VPP_Y = vbb["high_bus"][1] + 4.0 + BUS + BUS_GAP
vpp = capacitor_array(ARRAY_X, VPP_Y, VPP_UNITS, ("PB1", "PB2", "PT1", "PT2"))
TOP_EDGE = vpp["high_bus"][1] + 2.0

ARRAY_RIGHT = ARRAY_X + vbb["width"] + 0.2
PLATE_A     = (ARRAY_RIGHT + 3.0, ARRAY_RIGHT + 5.0)
PLATE_B     = (ARRAY_RIGHT + 6.0, ARRAY_RIGHT + 8.0)
TG_X        = ARRAY_RIGHT + 10.0
VSS_RIGHT   = (TG_X + 14.0, TG_X + 16.0)
VDRV_TRUNK  = (TG_X + 17.0, TG_X + 19.0)
RIGHT_EDGE  = TG_X + 21.0


def join_array(array, first, second, trunk, name):
    """Top-plate buses to their switches' risers, and the output trunk."""
    for bus, group in ((array["low_bus"], first), (array["high_bus"], second)):
        rect("m4", RISER[0], bus[0], ARRAY_X + 1.0, bus[1])
        ys = [dy for _, dy in group["drops"]] + list(bus)
        rect("m4", RISER[0], min(ys) - 0.5, RISER[1], max(ys) + 0.5)
    rect("m3", trunk[0], first["box"][1], trunk[1], second["box"][3])
    label("m3", name, sum(trunk) / 2, first["box"][1] + 1.0)


# VPP switches, one near each top-plate bus
switch_one = vpp_switch(SWITCH_X, vpp["low_bus"][1] + 3.0, "PW1", "PCG1", "POG1")
switch_two_y = vpp["high_bus"][0] - 3.0 - (switch_one["box"][3] - switch_one["box"][1])
switch_two = vpp_switch(SWITCH_X, switch_two_y, "PW2", "PCG2", "POG2")
join_array(vpp, switch_one, switch_two, VPP_TRUNK, "VPP")

# VBB switches in one deep n-well
pair_one = vbb_pair(SWITCH_X + 2.4, VBB_Y + 8.0, "NGG1", "NOG1")
pair_two_y = pair_one["box"][3] + 1.0
pair_two = vbb_pair(SWITCH_X + 2.4, pair_two_y, "NGG2", "NOG2")
well = deep_well([pair_one, pair_two])
join_array(vbb, pair_one, pair_two, VBB_TRUNK, "VBB")

# recycling switches beside the middle of each array
recyclers = []
for array, gates in ((vpp, ("PREC", "PRECB")), (vbb, ("NREC", "NRECB"))):
    middle = (array["low_bus"][1] + array["high_bus"][0]) / 2
    box = recycler(TG_X, middle, *gates)
    recyclers.append(box)
    rect("m3", ARRAY_X, array["low_bus"][0], PLATE_A[1], array["low_bus"][1])
    rect("m3", PLATE_A[0], array["low_bus"][0], PLATE_A[1], box[3])
    rect("m3", ARRAY_X, array["high_bus"][0], PLATE_B[1], array["high_bus"][1])
    rect("m3", PLATE_B[0], box[1], PLATE_B[1], array["high_bus"][1])

# supply trunks and the VSS rail along the bottom
rect("m3", VSS_TRUNK[0], 0.0, VSS_TRUNK[1], TOP_EDGE)
rect("m3", VDD_TRUNK[0], well[1], VDD_TRUNK[1], TOP_EDGE)
rect("m3", VSS_RIGHT[0], 0.0, VSS_RIGHT[1], TOP_EDGE)
rect("m3", VDRV_TRUNK[0], min(box[1] for box in recyclers), VDRV_TRUNK[1], TOP_EDGE)
rect("m2", VSS_TRUNK[0], 0.5, VSS_RIGHT[1], 2.5)
tie("via2", VSS_TRUNK[0], 0.5, VSS_TRUNK[1], 2.5)
tie("via2", VSS_RIGHT[0], 0.5, VSS_RIGHT[1], 2.5)
label("m3", "VSS", sum(VSS_TRUNK) / 2, TOP_EDGE - 1.0)
label("m3", "VDD", sum(VDD_TRUNK) / 2, TOP_EDGE - 1.0)
label("m3", "VDRV", sum(VDRV_TRUNK) / 2, TOP_EDGE - 1.0)

layout.write(sys.argv[1])
