import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
for folder in ("python", "python/pycell4klayout-api/source/python", "python/sg13g2_pycell_lib"):
    sys.path.insert(0, os.path.join(kit, folder))

import klayout.db as db
import sg13g2_pycell_lib  # registers the SG13_dev library

# device sizes (w, l) in um
STARVE = (0.46, 2.8)
FIRST_P, FIRST_N = (0.36, 0.18), (0.3, 0.96)
SLOW_P, SLOW_N = (0.3, 0.6), (0.15, 0.6)
PULL = (0.3, 0.2)
TRIM = (0.15, 0.13)
GAP_LOAD = (0.28, 0.13)
APERTURE = (1.4, 0.13)
LAUNCH_P, LAUNCH_N = (0.6, 0.13), (0.3, 0.13)
DECAP = (0.3, 0.5)
RHIGH = (0.5, 14.0)
PMIN, NMIN = (0.3, 0.13), (0.15, 0.13)
CLOCK_P, CLOCK_N = (0.6, 0.13), (0.3, 0.13)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("detector")

ACTIV, POLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, NWELL, PSD = (
    layout.layer(number, 0) for number in (1, 5, 6, 8, 19, 10, 29, 30, 49, 50, 31, 14))
LABEL = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25), METAL3: layout.layer(30, 25)}
PITCH = 0.48
SLOW = {"ref": "REF_SLOW", "cmp": "CMP_SLOW", "gap": "GAP_SLOW"}
MID = {"ref": "REF_MID", "cmp": "CMP_MID", "gap": "GAP_MID"}
CONTROL = {"ref": "VREF_IN", "cmp": "VCMP", "gap": "VREF_IN"}


class Frame:
    def __init__(self, x=0.0, y=0.0, sx=1, sy=1):
        self.x, self.y, self.sx, self.sy = x, y, sx, sy

    def at(self, dx, flip=False):
        return Frame(self.x + self.sx * dx, self.y, -self.sx if flip else self.sx, self.sy)

    def point(self, x, y):
        return self.x + self.sx * x, self.y + self.sy * y

    def rect(self, layer, x1, y1, x2, y2):
        (a, b), (c, d) = self.point(x1, y1), self.point(x2, y2)
        top.shapes(layer).insert(db.DBox(min(a, c), min(b, d), max(a, c), max(b, d)))

    def label(self, layer, text, x, y):
        top.shapes(LABEL[layer]).insert(db.DText(text, *self.point(x, y)))


GLOBAL = Frame()
pcells = {}


def shape(kind, size):
    if (kind, size) not in pcells:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{size[0]}u", "l": f"{size[1]}u", "ng": "1"})

        def boxes(layer):
            region = db.Region(cell.begin_shapes_rec(layer)).merged()
            return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)

        active = db.Region(cell.begin_shapes_rec(ACTIV)).bbox().to_dtype(layout.dbu)
        pcells[kind, size] = cell, active, boxes(POLY)[0], boxes(METAL1)
    return pcells[kind, size]


def width(kind, size):
    return round(shape(kind, size)[1].width(), 3)


def height(kind, size):
    return round(shape(kind, size)[1].height(), 3)


def gate_offset(kind, size):
    _, active, gate, _ = shape(kind, size)
    return round(gate.left - active.left, 3)


class Device:
    # The PCells are symmetric, so a mirrored frame moves an instance and never mirrors it.

    def __init__(self, frame, kind, size, x, y):
        cell, active, gate, metal = shape(kind, size)
        dx, dy = x - active.left, y - active.bottom
        self.pmos = kind == "pmos"
        self.x1, self.x2 = x, x + active.width()
        self.bottom, self.top = y, y + active.height()
        self.middle = y + active.height() / 2
        self.gate_left, self.gate_right = gate.left + dx, gate.right + dx
        self.poly_bottom, self.poly_top = gate.bottom + dy, gate.top + dy
        self.left, self.right = (round((box.center().x + dx) / 0.005) * 0.005 for box in metal)
        (a, b), (c, d) = frame.point(x, y), frame.point(self.x2, self.top)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(min(a, c) - active.left, min(b, d) - active.bottom)))


class Turned:
    # PMOS on its side, global frame only

    def __init__(self, size, x, y):
        cell, active, gate, metal = shape("pmos", size)
        length = active.width()
        self.x1, self.x2 = x, x + active.height()
        self.bottom, self.top = y, y + length
        self.gate_bottom, self.gate_top = y + length - gate.right, y + length - gate.left
        self.poly_left, self.poly_right = x + gate.bottom, x + gate.top
        self.upper = (y + length - metal[0].right, y + length - metal[0].left)
        self.lower = (y + length - metal[1].right, y + length - metal[1].left)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R270, x, y + length)))


# wiring in local coordinates

def via1(frame, x, y):
    frame.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(frame, x, y):
    frame.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def strap(frame, x, y1, y2, half=0.08):
    frame.rect(METAL1, x - half, y1, x + half, y2)


def wire(frame, x1, x2, y, net=None):
    frame.rect(METAL2, x1, y - 0.1, x2, y + 0.1)
    if net:
        frame.label(METAL2, net, (x1 + x2) / 2, y)


def poly_pad(frame, x, y, via=False, narrow=False):
    frame.rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    frame.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if narrow:
        frame.rect(METAL1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)
    else:
        frame.rect(METAL1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    if via:
        via1(frame, x, y)


def gate_pad(frame, device, x, y, via=False):
    end = device.poly_top if y > device.top else device.poly_bottom
    frame.rect(POLY, device.gate_left, end, device.gate_right, y)
    frame.rect(POLY, min(x, device.gate_left), y - 0.15, max(x, device.gate_right), y + 0.15)
    poly_pad(frame, x, y, via)


def stack(frame, x, y):
    frame.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via1(frame, x, y)
    frame.rect(METAL2, x - 0.23, y - 0.16, x + 0.23, y + 0.16)
    via2(frame, x, y)
    return frame.point(x, y)


def line(frame, x1, x2, y, net=None):
    frame.rect(METAL3, x1, y - 0.1, x2, y + 0.1)
    if net:
        frame.label(METAL3, net, (x1 + x2) / 2, y)


def riser(x, ys):
    for y in ys:
        via2(GLOBAL, x, y)
    top.shapes(METAL3).insert(db.DBox(x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145))


# logic row

class Row:
    def __init__(self, frame, nmos_top, levels, pmos_height, rail=0.9):
        self.frame, self.nmos_top, self.pins, self.trunks = frame, nmos_top, {}, {}
        self.levels = [round(nmos_top + 0.55 + PITCH * index, 3) for index in range(levels)]
        self.pmos_bottom = self.levels[-1] + 0.51
        self.vdd = self.pmos_bottom + pmos_height + rail
        self.bar_pmos = (self.pmos_bottom + pmos_height + 0.2, self.pmos_bottom + pmos_height + 0.36)
        self.bar_nmos = (nmos_top - 0.7, nmos_top - 0.54)

    def pin(self, net, x):
        self.pins.setdefault(net, []).append(x)

    def draw(self):
        drawn = []
        for net, xs in self.pins.items():
            y = self.frame.point(0, self.trunks[net])[1]
            # short trunks lengthened to the Metal2 minimum area
            start = min(xs) - 0.145
            trunk = db.DBox(start, y - 0.1, max(max(xs) + 0.145, start + 0.75), y + 0.1)
            top.shapes(METAL2).insert(trunk)
            if isinstance(net, str):
                top.shapes(LABEL[METAL2]).insert(db.DText(net, min(xs), y))
            assert not any(trunk.enlarged(0.105, 0).overlaps(other) for other in drawn), f"{net} meets another trunk"
            drawn.append(trunk)


def on_row(frame, row, kind, size, x):
    y = row.pmos_bottom if kind == "pmos" else row.nmos_top - shape(kind, size)[1].height()
    return Device(frame, kind, size, x, y)


def inverter(frame, row, x, pmos=PMIN, nmos=NMIN):
    p = on_row(frame, row, "pmos", pmos, x)
    n = on_row(frame, row, "nmos", nmos, x + gate_offset("pmos", pmos) - gate_offset("nmos", nmos))
    frame.rect(POLY, p.gate_left, n.poly_top, p.gate_right, p.poly_bottom)
    return p, n


def rails(frame, row, *devices, side="left"):
    for device in devices:
        strap(frame, getattr(device, side), device.middle, row.vdd if device.pmos else 0)


def strip(frame, ends, y, row=None, net=None):
    for device, side in ends:
        strap(frame, getattr(device, side), device.middle, y)
    x = round(sum(getattr(device, side) for device, side in ends) / len(ends) / 0.005) * 0.005
    if row or len(ends) > 1:
        frame.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    if row:
        via1(frame, x, y)
        row.pin(net, frame.point(x, 0)[0])
    return x


def pad(frame, edge, y, row=None, net=None):
    frame.rect(POLY, edge - 0.23, y - 0.15, edge + 0.07, y + 0.15)
    frame.rect(CONT, edge - 0.16, y - 0.08, edge, y + 0.08)
    frame.rect(METAL1, edge - 0.21, y - 0.18, edge + 0.05, y + 0.18)
    if row:
        via1(frame, edge - 0.08, y)
        row.pin(net, frame.point(edge - 0.08, 0)[0])


def jumper(frame, x1, x2, y):
    frame.rect(METAL1, x1, y - 0.1, x2, y + 0.1)


def gate(frame, device, y):
    stub = min(device.gate_right - device.gate_left, 0.3)
    end = device.poly_bottom if device.pmos else device.poly_top
    frame.rect(POLY, device.gate_left, y, device.gate_left + stub, end)


def bar(frame, first, second, y0, y1):
    # series node, joined outside the channel
    for device, side in (first, second):
        strap(frame, getattr(device, side), device.middle, (y0 + y1) / 2)
    frame.rect(METAL1, getattr(*first) - 0.08, y0, getattr(*second) + 0.08, y1)


def gate_load(frame, row, x, net):
    p, n = inverter(frame, row, x)
    rails(frame, row, p, n)
    rails(frame, row, p, n, side="right")
    pad(frame, p.gate_left, row.trunks[net], row, net)


def aperture(frame, row, x, net):
    n = on_row(frame, row, "nmos", APERTURE, x)
    rails(frame, row, n)
    rails(frame, row, n, side="right")
    gate(frame, n, row.trunks[net])
    pad(frame, n.gate_left, row.trunks[net], row, net)


def ring(frame, row):
    level, x, stages = row.levels[0], 0.0, []
    for pmos, nmos in ((PMIN, NMIN), (SLOW_P, SLOW_N), (SLOW_P, SLOW_N), (LAUNCH_P, LAUNCH_N)):
        stages.append(inverter(frame, row, x, pmos, nmos))
        x += width("pmos", pmos) + 0.3
    for p, n in stages:
        rails(frame, row, p, n)
    pad(frame, stages[0][0].gate_left, row.trunks["RING1"], row, "RING1")
    for index, ((p, n), (after, _)) in enumerate(zip(stages, stages[1:]), 2):
        strip(frame, [(p, "right"), (n, "right")], level)
        pad(frame, after.gate_left, level)
        jumper(frame, p.right - 0.08, after.gate_left + 0.05, level)
        frame.label(METAL1, f"RING{index}", after.gate_left - 0.08, level)
    p, n = stages[-1]
    return stack(frame, strip(frame, [(p, "right"), (n, "right")], row.levels[1]), row.levels[1])


def flop(frame, row, name, data, clock, out):
    level, y = row.levels[0], (name, "Y")
    row.trunks[y] = row.levels[1]
    p1, n1 = inverter(frame, row, 0)
    rails(frame, row, p1, n1)
    pad(frame, p1.gate_left, row.trunks[data], row, data)
    strip(frame, [(n1, "right")], level)

    p2, n3 = inverter(frame, row, 1.11)
    bar(frame, (p1, "right"), (p2, "left"), *row.bar_pmos)
    rails(frame, row, n3)
    pad(frame, p2.gate_left, row.trunks[clock], row, clock)
    strip(frame, [(p2, "right")], level)

    n2 = on_row(frame, row, "nmos", NMIN, 2.25)
    bar(frame, (n3, "right"), (n2, "left"), *row.bar_nmos)
    gate(frame, n2, level)
    pad(frame, n2.gate_left, level)
    jumper(frame, n1.right - 0.08, n2.gate_left + 0.05, level)
    strip(frame, [(n2, "right")], row.trunks[y], row, y)

    p4, n5 = inverter(frame, row, 3.39)
    rails(frame, row, p4, n5)
    pad(frame, p4.gate_left, row.trunks[y], row, y)
    strip(frame, [(p4, "right")], level)

    p3, n4 = inverter(frame, row, 4.5)
    rails(frame, row, p3)
    bar(frame, (n5, "right"), (n4, "left"), *row.bar_nmos)
    pad(frame, p3.gate_left, row.trunks[clock], row, clock)
    # Y steps off p3's drain before it drops, clear of the clock gate beside it.
    drop = p3.right + 0.25
    frame.rect(METAL1, p3.right - 0.08, p3.bottom, drop + 0.08, p3.top)
    strap(frame, drop, row.trunks[y], p3.top)
    frame.rect(METAL1, drop - 0.105, row.trunks[y] - 0.145, drop + 0.105, row.trunks[y] + 0.145)
    via1(frame, drop, row.trunks[y])
    row.pin(y, frame.point(drop, 0)[0])
    strip(frame, [(n4, "right")], level)

    po, no = inverter(frame, row, 5.61)
    rails(frame, row, po, no)
    pad(frame, po.gate_left, level)
    jumper(frame, p4.right - 0.08, po.gate_left + 0.05, level)
    frame.label(METAL1, out, strip(frame, [(po, "right"), (no, "right")], row.levels[1]), row.levels[1])


logic = Row(Frame(), height("nmos", APERTURE) + 0.9, 4,
            max(height("pmos", size) for size in (PMIN, SLOW_P, LAUNCH_P)))
logic.trunks.update({"C1": logic.levels[3], "C2": logic.levels[3], "D1": logic.levels[2], "D2": logic.levels[2],
                     "GAP_SPARE": logic.levels[1], "RING1": logic.levels[1]})


# matched array: eight identical columns, dummy, R C G G C R, dummy. A column holds one finger
# of its line's starving PMOS and first inverter, a trim, pull and gap-load slot and one tap
# inverter. The slots are live in the line's first column and VSS or VDD dummies elsewhere.
# The tap inverters of C1 and C2 are twice as wide as the others.
# The finger's drain sits right above the first inverter's gate, the trim beside it, and the
# SLOW lines cross that short join. The MID lines run below the slots.

AXIS = 0.58
FINGER_X = max(round(AXIS - STARVE[0] / 2, 3), 0.41)
GATE_STRAP = round(FINGER_X + STARVE[0] + 0.23, 3)
FIRST_X = round(AXIS - gate_offset("pmos", FIRST_P) - FIRST_P[1] / 2, 3)
FIRST_N_X = round(AXIS - gate_offset("nmos", FIRST_N) - FIRST_N[1] / 2, 3)
TRIM_X = round(FIRST_X + width("pmos", FIRST_P) + 0.21, 3)
COLUMN = round(max(GATE_STRAP + 0.52, width("nmos", FIRST_N) + 0.36), 2)
MID_X = round(FIRST_N_X + width("nmos", FIRST_N) - 0.15, 3)
VDD_X, EDGE_X = -0.15, -0.34
ORDER = (None, "ref", "cmp", "gap", "gap", "cmp", "ref", None)
OUTPUT = {(1, "ref"): "C1", (2, "ref"): "RING1", (1, "cmp"): "D1", (2, "cmp"): "D2",
          (1, "gap"): "GAP_SPARE", (2, "gap"): "C2"}
SLOW_PITCH, SHIELD_SPACE = 1.2, 2.0
# The gap SLOW line runs on past both ends of the others. That extra wire is the gap load's
# share of the starved node, which the wire on all three lines would otherwise dilute.
GAP_EXTENSION = 3.7

# heights from the logic row up
TAP_P = logic.vdd + 0.75
OUT_Y = TAP_P + 0.8
TAP_N = TAP_P + 1.32
MID_PAD = TAP_N + 0.66
LINES = {"VSS_W": MID_PAD + 0.55}
for name in ("M_C", "M_G", "M_R", "VSS_V"):
    LINES[name] = round(list(LINES.values())[-1] + 0.8, 3)
LOAD_PAD = LINES["VSS_V"] + 0.45
LOAD_BOTTOM = LOAD_PAD + 0.36
PULL_BOTTOM = LOAD_BOTTOM + height("nmos", GAP_LOAD) + 0.6
LAUNCH_Y = PULL_PAD = PULL_BOTTOM + height("nmos", PULL) + 0.36
TAP_Y = PULL_PAD + 0.55
FN_BOTTOM = TAP_Y + 0.22
FP_BOTTOM = FN_BOTTOM + height("nmos", FIRST_N) + 0.62
PAD_Y = FP_BOTTOM + height("pmos", FIRST_P) + 0.28
TRIM_BOTTOM = PAD_Y - (width("pmos", TRIM) - gate_offset("pmos", TRIM) - TRIM[1] / 2)
# The SLOW lines lie between two VSS shields, which keep LAUNCH and the control trunks off
# the outer two. The gap line in the middle couples to REF_SLOW and CMP_SLOW alike.
SHIELDS = ("VSS_S", "VSS_T")
LINES["S_R"] = round(PAD_Y + 0.25, 3)
LINES["VSS_S"] = round(LINES["S_R"] - SHIELD_SPACE, 3)
LINES["S_G"] = round(LINES["S_R"] + SLOW_PITCH, 3)
LINES["S_C"] = round(LINES["S_G"] + SLOW_PITCH, 3)
LINES["VSS_T"] = round(LINES["S_C"] + SHIELD_SPACE, 3)
S_LINE = {"ref": LINES["S_R"], "gap": LINES["S_G"], "cmp": LINES["S_C"]}
M_LINE = {"ref": LINES["M_R"], "gap": LINES["M_G"], "cmp": LINES["M_C"]}
FINGER_BOTTOM = round(LINES["S_C"] + 0.145 - 0.23, 3)
FINGER_TOP = FINGER_BOTTOM + width("pmos", STARVE)
GATE_Y = FINGER_TOP - gate_offset("pmos", STARVE) - STARVE[1] / 2
VREF_Y, VCMP_Y = GATE_Y + 0.25, GATE_Y - 0.25
RAIL_A = FINGER_TOP + 0.8


def via_stack(x, y):
    GLOBAL.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via1(GLOBAL, x, y)
    GLOBAL.rect(METAL2, x - 0.13, y - 0.28, x + 0.13, y + 0.28)
    via2(GLOBAL, x, y)


def landing(x, y):
    GLOBAL.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via1(GLOBAL, x, y)


def column(x, role, finger_index):
    axis = x + AXIS
    real = role is not None
    p = Device(GLOBAL, "pmos", FIRST_P, x + FIRST_X, FP_BOTTOM)
    n = Device(GLOBAL, "nmos", FIRST_N, x + FIRST_N_X, FN_BOTTOM)
    trim = Turned(TRIM, x + TRIM_X, TRIM_BOTTOM)
    finger = Turned(STARVE, x + FINGER_X, FINGER_BOTTOM)
    pull = Device(GLOBAL, "nmos", PULL, axis - width("nmos", PULL) + 0.15, PULL_BOTTOM)
    load = Device(GLOBAL, "nmos", GAP_LOAD, axis - width("nmos", GAP_LOAD) + 0.15, LOAD_BOTTOM)
    clock = OUTPUT.get((finger_index, role)) in ("C1", "C2")
    tap_p, tap_n = (CLOCK_P, CLOCK_N) if clock else (PMIN, NMIN)
    tn = Device(GLOBAL, "nmos", tap_n, x + 0.3, TAP_N)
    tp = Device(GLOBAL, "pmos", tap_p, x + 0.3 + gate_offset("nmos", tap_n) - gate_offset("pmos", tap_p), TAP_P)

    # finger: source to the rail, gate contacted beside it under both control trunks
    GLOBAL.rect(METAL1, finger.x1, finger.upper[0], finger.x2, RAIL_A)
    strap_x = x + GATE_STRAP
    GLOBAL.rect(POLY, finger.x2 + 0.08, GATE_Y - 0.15, strap_x + 0.15, GATE_Y + 0.15)
    GLOBAL.rect(CONT, strap_x - 0.08, GATE_Y - 0.08, strap_x + 0.08, GATE_Y + 0.08)
    strap(GLOBAL, strap_x, GATE_Y - 0.4, GATE_Y + 0.4, 0.105)

    # first-inverter PMOS on a VDD strap left of the column, the finger's drain straight above
    # its gate, the trim right of it on the right neighbour's VDD strap
    vdd_x = x + VDD_X
    strap(GLOBAL, vdd_x, p.bottom, RAIL_A)
    GLOBAL.rect(METAL1, vdd_x - 0.08, p.bottom, p.left + 0.08, p.top)
    GLOBAL.rect(METAL1, trim.x1 + 0.02, trim.lower[0], x + COLUMN + VDD_X + 0.08, trim.upper[1])
    poly_pad(GLOBAL, axis, PAD_Y, narrow=True)
    strap(GLOBAL, axis, PAD_Y, finger.lower[1])
    if real:
        via_stack(axis, S_LINE[role])
    half = TRIM[1] / 2
    if real and finger_index == 1:
        GLOBAL.rect(POLY, axis + 0.15, PAD_Y - half, trim.poly_left + 0.02, PAD_Y + half)
    else:
        GLOBAL.rect(POLY, trim.poly_right - 0.02, PAD_Y - half, x + COLUMN + VDD_X, PAD_Y + half)
        poly_pad(GLOBAL, x + COLUMN + VDD_X, PAD_Y, narrow=True)

    # first-inverter NMOS: source to the VSS edge, gate tap below it, drain to MID
    poly_pad(GLOBAL, axis, TAP_Y)
    GLOBAL.rect(POLY, axis - 0.09, TAP_Y, axis + 0.09, n.poly_bottom)
    edge = x + EDGE_X
    strap(GLOBAL, edge, LINES["VSS_V"], n.top)
    GLOBAL.rect(METAL1, edge - 0.08, n.bottom, n.left + 0.08, n.top)
    GLOBAL.rect(METAL1, edge - 0.08, pull.middle - 0.08, pull.left + 0.08, pull.middle + 0.08)
    GLOBAL.rect(METAL1, edge - 0.08, load.middle - 0.08, load.left + 0.08, load.middle + 0.08)
    # via offset to the right, clear of the left neighbour's MID riser
    y, via = LINES["VSS_V"], edge + 0.04
    GLOBAL.rect(METAL1, via - 0.105, y - 0.145, via + 0.105, y + 0.145)
    via1(GLOBAL, via, y)
    GLOBAL.rect(METAL2, via - 0.1, y - 0.145, via + 0.4, y + 0.145)
    via2(GLOBAL, via, y)
    strap(GLOBAL, tn.left, tn.middle, LINES["VSS_W"])
    via_stack(tn.left, LINES["VSS_W"])

    # The pull's gate is contacted above it, on the LAUNCH line, so that LAUNCH crosses the
    # three live pulls' SLOW straps alike and never the gap load's link below.
    pull_pad = pull.gate_left - 0.08
    gate_pad(GLOBAL, pull, pull_pad, PULL_PAD)
    gate_pad(GLOBAL, load, load.gate_left - 0.08, LOAD_PAD)
    strap(GLOBAL, load.left, LOAD_PAD, load.middle)
    live_pull = real and finger_index == 1
    live_load = role == "gap" and finger_index == 1
    if live_pull:
        via_stack(pull_pad, PULL_PAD)
        strap(GLOBAL, pull.right, load.middle if live_load else pull.middle, TAP_Y)
        launch_pads.append(pull_pad)
    else:
        strap(GLOBAL, pull.left, PULL_PAD, pull.middle)
        GLOBAL.rect(METAL1, pull.left - 0.08, pull.middle - 0.08, pull.right + 0.08, pull.middle + 0.08)
    if not live_load:
        GLOBAL.rect(METAL1, load.left - 0.08, load.middle - 0.08, load.right + 0.08, load.middle + 0.08)

    # tap inverter, its gate on MID and its output rising to the flops
    mid_x = x + MID_X
    if real:
        GLOBAL.rect(POLY, tn.gate_left, tp.poly_top, tn.gate_right, tn.poly_bottom)
        GLOBAL.rect(POLY, p.gate_left, n.poly_top, p.gate_right, p.poly_bottom)
        join = (n.top + p.bottom) / 2
        strap(GLOBAL, p.right, join, p.middle)
        GLOBAL.rect(METAL1, p.right - 0.08, join - 0.08, n.right + 0.08, join + 0.08)
        strap(GLOBAL, n.right, n.middle, join)
        landing(mid_x, n.middle)
        gate_pad(GLOBAL, tn, mid_x, MID_PAD, via=True)
        GLOBAL.rect(METAL1, mid_x - 0.105, MID_PAD - 0.145, mid_x + 0.105, MID_PAD + 0.145)
        GLOBAL.rect(METAL2, mid_x - 0.1, MID_PAD - 0.145, mid_x + 0.1, n.middle + 0.145)
        via2(GLOBAL, mid_x, M_LINE[role])
        via1(GLOBAL, strap_x, VREF_Y if CONTROL[role] == "VREF_IN" else VCMP_Y)
        strap(GLOBAL, tp.left, logic.vdd, tp.middle)
        GLOBAL.rect(METAL1, tp.right - 0.08, tp.middle, tn.right + 0.08, tn.middle)
        outputs[OUTPUT[finger_index, role]] = stack(GLOBAL, (tp.right + tn.right) / 2, OUT_Y)
        taps["S"].append(axis)
        taps["M"].append(mid_x)
        return

    # dummy: PMOS terminals on VDD, NMOS terminals on VSS
    GLOBAL.rect(METAL1, vdd_x - 0.08, p.top, p.right + 0.08, p.top + 0.2)
    strap(GLOBAL, strap_x, GATE_Y, finger.upper[1], 0.105)
    GLOBAL.rect(METAL1, finger.x2, finger.upper[0], strap_x + 0.105, finger.upper[1])
    GLOBAL.rect(METAL1, edge - 0.08, TAP_Y - 0.08, n.right + 0.08, TAP_Y + 0.08)
    GLOBAL.rect(METAL1, edge - 0.08, TAP_Y - 0.08, n.left + 0.08, n.top)
    for side in (n.left, n.right):
        strap(GLOBAL, side, TAP_Y, n.middle)
    GLOBAL.rect(METAL1, tn.left - 0.08, tn.middle - 0.08, tn.right + 0.08, tn.middle + 0.08)
    gate_pad(GLOBAL, tn, tn.gate_left - 0.08, MID_PAD)
    strap(GLOBAL, tn.left, tn.middle, MID_PAD)
    for side in (tp.left, tp.right):
        strap(GLOBAL, side, logic.vdd, tp.middle)
    gate_pad(GLOBAL, tp, tp.gate_right + 0.08, tp.top + 0.36)
    strap(GLOBAL, tp.right, tp.middle, tp.top + 0.36)


taps = {"S": [], "M": []}
launch_pads, outputs = [], {}
for index, role in enumerate(ORDER):
    column(index * COLUMN, role, 1 if role not in ORDER[:index] else 2)
# the last column's trim needs the VDD strap of a column beyond it
strap(GLOBAL, len(ORDER) * COLUMN + VDD_X, FP_BOTTOM, RAIL_A)
ARRAY_RIGHT = len(ORDER) * COLUMN + VDD_X + 0.08
ARRAY_EDGE = ARRAY_RIGHT + 0.3

# lines, each as long as its neighbours
for kind, lines in (("S", S_LINE), ("M", M_LINE)):
    start, end = min(taps[kind]) - 0.145, max(taps[kind]) + 0.145
    for role, y in lines.items():
        extra = GAP_EXTENSION if (kind, role) == ("S", "gap") else 0
        line(GLOBAL, start - extra, end + extra, y, (SLOW if kind == "S" else MID)[role])
SLOW_END = max(taps["S"]) + 0.145 + GAP_EXTENSION

# control trunks: the same layer and length, each run past the array's end to its own
# decoupling PMOS, the VREF_IN stub matching the VCMP link's extra length
LINK_LEFT, LINK_RIGHT = -0.6, ARRAY_RIGHT + 0.6
wire(GLOBAL, LINK_LEFT - 0.1, LINK_RIGHT - 0.41, VREF_Y, "VREF_IN")
wire(GLOBAL, LINK_LEFT + 0.41, LINK_RIGHT + 0.1, VCMP_Y)

# decoupling PMOS of each control gate, in a VSS well above the array, and the VREF resistor
WELL_TOP = RAIL_A + 0.61
DECAP_Y = WELL_TOP + 1.8 + 0.31
CONTROL_RAIL = DECAP_Y + DECAP[0] + 0.8
CONTROL_TOP = CONTROL_RAIL + 0.61
for link in (LINK_LEFT, LINK_RIGHT):
    decap = Device(GLOBAL, "pmos", DECAP, link - width("pmos", DECAP) / 2, DECAP_Y)
    gate_pad(GLOBAL, decap, link, DECAP_Y - 0.36, via=True)
    for side in (decap.left, decap.right):
        strap(GLOBAL, side, decap.middle, CONTROL_RAIL)
    GLOBAL.rect(METAL2, link - 0.1, VCMP_Y - 0.1, link + 0.1, DECAP_Y - 0.36 + 0.145)
GLOBAL.rect(NWELL, LINK_LEFT - 1.6, WELL_TOP + 1.8, LINK_RIGHT + 1.6, CONTROL_TOP)
top.shapes(LABEL[METAL2]).insert(db.DText("VCMP", LINK_RIGHT, VCMP_Y))

resistor = layout.create_cell("rhigh", "SG13_dev", {"w": f"{RHIGH[0]}u", "l": f"{RHIGH[1]}u"})
resistor_y = CONTROL_TOP + 0.6
top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DTrans.R90, LINK_LEFT + RHIGH[1] + 0.28, resistor_y)))
terminal_y = resistor_y + RHIGH[0] / 2
GLOBAL.rect(METAL2, LINK_LEFT - 0.1, DECAP_Y - 0.36, LINK_LEFT + 0.1, terminal_y + 0.145)
via1(GLOBAL, LINK_LEFT, terminal_y)
GLOBAL.label(METAL1, "VREF", LINK_LEFT + RHIGH[1] + 0.56, terminal_y)


# logic row: flop1 and its D loads, the spare load, flop2 and its D loads, the ring. Every C and
# D net jogs sideways by the same length on Metal4 above the row, flop1's to the left and flop2's
# to the right, so both flops get the same wiring.
flop_width = 5.61 + width("pmos", PMIN)
data_pin = gate_offset("pmos", PMIN) - 0.08
clock_span = 4.5 - 1.11
aperture_x = clock_span - gate_offset("nmos", APERTURE) + 0.08
spare_x = aperture_x + width("nmos", APERTURE) + 0.3
unit_pitch = spare_x + width("pmos", PMIN) + 0.3 + flop_width - data_pin
jog = round((unit_pitch - (outputs["D2"][0] - outputs["D1"][0])) / 2, 3)
first_pin = outputs["D1"][0] - jog


def unit(x, net):
    # the D loads end the D trunk as far out as the C trunk reaches
    flop(logic.frame.at(x + data_pin, flip=True), logic, "flop" + net[1], net, "C" + net[1], "Q" + net[1])
    gate_load(logic.frame.at(x + aperture_x - 1.08), logic, 0, net)
    aperture(logic.frame.at(x + aperture_x), logic, 0, net)


unit(first_pin, "D1")
unit(first_pin + unit_pitch, "D2")
gate_load(logic.frame.at(first_pin + spare_x), logic, 0, "GAP_SPARE")
ring_x = first_pin + unit_pitch + spare_x
launch_x, launch_y = ring(logic.frame.at(ring_x), logic)
logic.pin("GAP_SPARE", first_pin + spare_x + data_pin)

# Risers, jogs and drops. The jogs lie under the outputs, the one landing inside the other's
# span the lower, so that no drop crosses a jog. RING1 jogs above the outputs, and GAP_SPARE
# drops straight to its load.
tracks = {"C1": OUT_Y - 0.9, "D1": OUT_Y - 1.8, "C2": OUT_Y - 1.8, "D2": OUT_Y - 0.9,
          "RING1": OUT_Y + 0.6}
for net, (x, _) in outputs.items():
    if net == "GAP_SPARE":
        riser(x, [OUT_Y, logic.trunks[net]])
        logic.pin(net, x)
        continue
    end = ring_x + data_pin if net == "RING1" else x - jog if net.endswith("1") else x + jog
    track = tracks[net]
    riser(x, [OUT_Y])
    # Metal3 minimum area
    high = max(track, OUT_Y) + 0.145
    GLOBAL.rect(METAL3, x - 0.1, min(min(track, OUT_Y) - 0.145, high - 0.75), x + 0.1, high)
    for at in (x, end):
        GLOBAL.rect(VIA3, at - 0.095, track - 0.095, at + 0.095, track + 0.095)
    GLOBAL.rect(METAL4, min(x, end) - 0.145, track - 0.1, max(x, end) + 0.145, track + 0.1)
    riser(end, [logic.trunks[net]])
    GLOBAL.rect(METAL3, end - 0.1, logic.trunks[net], end + 0.1, track + 0.145)
    logic.pin(net, end)
    if net in ("C1", "C2"):
        # the C drops run on past their trunk to the D trunks' level, so all four match
        GLOBAL.rect(METAL3, end - 0.1, logic.levels[2] - 0.145, end + 0.1, logic.levels[3])
riser(launch_x, [launch_y])
GLOBAL.rect(METAL3, launch_x - 0.1, launch_y, launch_x + 0.1, LAUNCH_Y + 0.1)
line(GLOBAL, min(launch_pads) - 0.145, launch_x + 0.1, LAUNCH_Y, "LAUNCH")
logic.draw()


# rails, taps, wells and the supply risers at both ends
box = top.dbbox()
left, right = box.left - 1.4, box.right + 1.4
for y, kind in ((0, "ptap1"), (logic.vdd, "ntap1"), (RAIL_A, "ntap1"), (CONTROL_RAIL, "ntap1")):
    GLOBAL.rect(METAL1, left, y - 0.3, right, y + 0.3)
    height = 0.5 if kind == "ptap1" else 0.6
    start, end = (left + 0.4, right - 0.4) if y in (0, logic.vdd) else (-0.3, ARRAY_RIGHT + 0.3)
    if y == CONTROL_RAIL:
        start, end = LINK_LEFT - 1.2, LINK_RIGHT + 1.2
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{end - start:.3f}u", "l": f"{height}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(start, y - height / 2)))
# The VSS shields stop short of the LAUNCH riser on the right.
for name in ("VSS_V", "VSS_W") + SHIELDS:
    line(GLOBAL, left + 0.9, SLOW_END + 0.6 if name in SHIELDS else ARRAY_EDGE, LINES[name])
GLOBAL.rect(NWELL, left, logic.pmos_bottom - 0.4, right, TAP_P + 0.3 + 0.4)
GLOBAL.rect(NWELL, -0.7, FP_BOTTOM - 0.31, ARRAY_RIGHT + 0.7, WELL_TOP)
GLOBAL.rect(PSD, -0.6, FP_BOTTOM - 0.3, ARRAY_RIGHT + 0.6, FINGER_TOP + 0.18)

# VDD outermost, so the VSS lines on Metal3 end on the inner risers
for x, net in ((left + 0.35, "VDD"), (left + 1.0, "VSS"), (right - 0.35, "VDD"), (right - 1.0, "VSS")):
    ys = [0, CONTROL_RAIL] if net == "VSS" else [logic.vdd, RAIL_A]
    for y in ys:
        stack(GLOBAL, x, y)
    riser(x, ys)
GLOBAL.label(METAL1, "VSS", left + 2.0, 0)
GLOBAL.label(METAL1, "VDD", left + 2.0, logic.vdd)

box = top.dbbox()
top.transform(db.DTrans(-box.left, -box.bottom))
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
print(f"detector: {box.width():.2f} x {box.height():.2f} um")
