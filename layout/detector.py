import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
for folder in ("python", "python/pycell4klayout-api/source/python", "python/sg13g2_pycell_lib"):
    sys.path.insert(0, os.path.join(kit, folder))

import klayout.db as db
import sg13g2_pycell_lib  # registers the SG13_dev library

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("detector")

ACTIV, POLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL = (
    layout.layer(number, 0) for number in (1, 5, 6, 8, 19, 10, 29, 30, 31))
LABEL = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25)}

PMIN, NMIN = ("0.3u", "0.13u"), ("0.15u", "0.13u")
PITCH = 0.48


class Frame:
    def __init__(self, x=0.0, y=0.0, sx=1, sy=1):
        self.x, self.y, self.sx, self.sy = x, y, sx, sy

    def at(self, dx, flip=False):
        return Frame(self.x + self.sx * dx, self.y, -self.sx if flip else self.sx, self.sy)

    def global_x(self, x):
        return self.x + self.sx * x

    def global_y(self, y):
        return self.y + self.sy * y

    def rect(self, layer, x1, y1, x2, y2):
        xs, ys = sorted((self.global_x(x1), self.global_x(x2))), sorted((self.global_y(y1), self.global_y(y2)))
        top.shapes(layer).insert(db.DBox(xs[0], ys[0], xs[1], ys[1]))

    def label(self, layer, text, x, y):
        top.shapes(LABEL[layer]).insert(db.DText(text, self.global_x(x), self.global_y(y)))


class Row:
    """A row with its VSS rail at local 0, NMOS tops and PMOS bottoms on the channel, and Metal2 trunks in it."""

    def __init__(self, frame, nmos_top, levels, pmos_height, rail=0.9):
        self.frame, self.nmos_top, self.pins = frame, nmos_top, {}
        self.levels = [round(nmos_top + 0.55 + PITCH * index, 3) for index in range(levels)]
        self.pmos_bottom = self.levels[-1] + 0.51
        self.vdd = self.pmos_bottom + pmos_height + rail
        self.bar_pmos = (self.pmos_bottom + pmos_height + 0.2, self.pmos_bottom + pmos_height + 0.36)
        self.trunks = {}

    def pin(self, net, x):
        self.pins.setdefault(net, []).append(x)

    def draw(self):
        drawn = []
        for net, xs in self.pins.items():
            y = self.frame.global_y(self.trunks[net])
            # short trunks lengthened to the Metal2 minimum area
            start = min(xs) - 0.145
            trunk = db.DBox(start, y - 0.1, max(max(xs) + 0.145, start + 0.75), y + 0.1)
            top.shapes(METAL2).insert(trunk)
            if isinstance(net, str):
                top.shapes(LABEL[METAL2]).insert(db.DText(net, min(xs), y))
            assert not any(trunk.enlarged(0.105, 0).overlaps(other) for other in drawn), f"{net} meets another trunk"
            drawn.append(trunk)


class Contact:
    def __init__(self, box, dx, dy):
        self.x = round((box.center().x * layout.dbu + dx) / 0.005) * 0.005
        self.y = box.center().y * layout.dbu + dy


class Device:
    """One kit PCell with its Activ's left edge at local x and its channel-side edge on the row's channel.

    The PCells are symmetric, so a mirrored frame moves an instance and never mirrors it.
    """

    def __init__(self, frame, row, kind, w, l, x):
        cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})

        def boxes(index):
            return sorted((shape.bbox() for shape in db.Region(cell.begin_shapes_rec(index)).merged().each()),
                          key=lambda box: box.left)

        active, gate = boxes(ACTIV)[0], boxes(POLY)[0]
        width, height = active.width() * layout.dbu, active.height() * layout.dbu
        self.pmos = kind == "pmos"
        y = row.pmos_bottom if self.pmos else row.nmos_top - height
        dx, dy = x - active.left * layout.dbu, y - active.bottom * layout.dbu
        self.gate_left, self.gate_right = gate.left * layout.dbu + dx, gate.right * layout.dbu + dx
        self.bottom, self.top = y, y + height
        self.poly_bottom, self.poly_top = gate.bottom * layout.dbu + dy, gate.top * layout.dbu + dy
        self.left, self.right = (Contact(box, dx, dy) for box in boxes(METAL1))
        left, bottom = min(frame.global_x(x), frame.global_x(x + width)), min(frame.global_y(y), frame.global_y(y + height))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left - active.left * layout.dbu, bottom - active.bottom * layout.dbu)))


# wiring in local coordinates

def via1(frame, x, y):
    frame.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def strap(frame, contact, y):
    frame.rect(METAL1, contact.x - 0.08, contact.y, contact.x + 0.08, y)


def jumper(frame, x1, x2, y):
    frame.rect(METAL1, x1, y - 0.1, x2, y + 0.1)


def strip(frame, contacts, y, row=None, net=None):
    """Drains to level y, with a via to the net's trunk when a row is given; returns the via's x."""
    for contact in contacts:
        strap(frame, contact, y)
    x = round(sum(contact.x for contact in contacts) / len(contacts) / 0.005) * 0.005
    if row or len(contacts) > 1:
        frame.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    if row:
        via1(frame, x, y)
        row.pin(net, frame.global_x(x))
    return x


def pad(frame, edge, y, row=None, net=None):
    """Gate contact at level y beside the gate's left edge, away from the drain."""
    frame.rect(POLY, edge - 0.23, y - 0.15, edge + 0.07, y + 0.15)
    frame.rect(CONT, edge - 0.16, y - 0.08, edge, y + 0.08)
    frame.rect(METAL1, edge - 0.21, y - 0.18, edge + 0.05, y + 0.18)
    if row:
        via1(frame, edge - 0.08, y)
        row.pin(net, frame.global_x(edge - 0.08))


def contact(frame, x, y, poly_end):
    """Gate contact centred on x at level y, its poly reaching back to the gate's end."""
    frame.rect(POLY, x - 0.15, poly_end, x + 0.15, y + 0.15 if poly_end < y else y - 0.15)
    frame.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    frame.rect(METAL1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    via1(frame, x, y)
    return frame.global_x(x)


def gate(frame, device, y):
    """Poly from a lone device's gate to level y, on the side of the pad."""
    stub = min(device.gate_right - device.gate_left, 0.3)
    if device.pmos:
        frame.rect(POLY, device.gate_left, y, device.gate_left + stub, device.poly_bottom)
    else:
        frame.rect(POLY, device.gate_left, device.poly_top, device.gate_left + stub, y)


def stack(frame, x, y):
    """Via1 and Via2 over a drain's via pad, for a Metal3 riser; returns the global point."""
    frame.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via1(frame, x, y)
    frame.rect(METAL2, x - 0.375, y - 0.1, x + 0.375, y + 0.1)
    frame.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return frame.global_x(x), frame.global_y(y)


def tie(frame, row, device):
    """Gate to the device's own rail, on the rail side, joined to its left contact's strap."""
    rail = row.vdd if device.pmos else 0
    y = device.top + 0.3 if device.pmos else device.bottom - 0.3
    stub = min(device.gate_right - device.gate_left, 0.3)
    frame.rect(POLY, device.gate_left, device.poly_top if device.pmos else device.poly_bottom, device.gate_left + stub, y)
    frame.rect(POLY, device.gate_left - 0.23, y - 0.15, device.gate_left + 0.07, y + 0.15)
    frame.rect(CONT, device.gate_left - 0.16, y - 0.08, device.gate_left, y + 0.08)
    frame.rect(METAL1, device.gate_left - 0.21, y - 0.15 if device.pmos else y + 0.15, device.gate_left + 0.05, rail)
    strap(frame, device.left, rail)


def dummy(frame, row, device):
    tie(frame, row, device)
    strap(frame, device.right, row.vdd if device.pmos else 0)


def bar(frame, first, second, y0, y1):
    """Series node of two neighbouring devices, joined outside the channel."""
    for contact in (first, second):
        strap(frame, contact, (y0 + y1) / 2)
    frame.rect(METAL1, first.x - 0.08, y0, second.x + 0.08, y1)


def pair(frame, row, x, pmos, nmos, shift=0.0, joined=True):
    """PMOS over NMOS on one gate line; shift aligns a narrow NMOS's gate with the PMOS's."""
    p = Device(frame, row, "pmos", *pmos, x)
    n = Device(frame, row, "nmos", *nmos, x - shift)
    if joined:
        frame.rect(POLY, p.gate_left, n.poly_top, p.gate_right, p.poly_bottom)
    return p, n


def rails(frame, row, *devices):
    for device in devices:
        strap(frame, device.left, row.vdd if device.pmos else 0)


def gate_load(frame, row, x, net):
    p, n = pair(frame, row, x, PMIN, NMIN, 0.03)
    rails(frame, row, p, n)
    strap(frame, p.right, row.vdd)
    strap(frame, n.right, 0)
    pad(frame, p.gate_left, row.trunks[net], row, net)


# matched row of the three lines

LINE_PITCH = 7.63
LINE_NETS = {"ref": ("VREF_IN", "REF_SLOW", "REF_MID", "RING1", "C1"),
             "cmp": ("VCMP", "CMP_SLOW", "CMP_MID", "D1", "D2"),
             "gap": ("VREF_IN", "GAP_SLOW", "GAP_MID", "C2", "GAP_SPARE")}

lines = Row(Frame(), 1.5, 2, 0.6, 1.0)
lines.trunks = {"LAUNCH": 0.8, "VCMP": lines.pmos_bottom + 0.9}
lines.trunks.update({nets[2]: lines.levels[1] for nets in LINE_NETS.values()})
risers, controls = {}, {}


def line(frame, row, role):
    """One line's starved cell and inverters; the end dummies hold only the part next to the lines."""
    real = role in LINE_NETS
    control, slow, mid, out1, out2 = LINE_NETS.get(role, [None] * 5)
    level = row.levels[0]
    if role != "left":
        # starving PMOS over the pull NMOS
        starve = Device(frame, row, "pmos", "0.6u", "1.8u", 0)
        pull = Device(frame, row, "nmos", "0.3u", "0.2u", 1.6)
        trim = Device(frame, row, "pmos", "0.15u", "0.13u", 2.78)
        drain = Device(frame, row, "nmos", "0.28u", "0.13u", 2.78)
        if real:
            rails(frame, row, starve, pull, trim)
            strap(frame, trim.right, row.vdd)
            strip(frame, [starve.right, pull.right], level)
            # The control gate is contacted over the device, which keeps the control trunks out of the channel.
            controls[role] = contact(frame, (starve.gate_left + starve.gate_right) / 2, starve.top + 0.3, starve.poly_top)
            gate(frame, trim, level)
            pad(frame, trim.gate_left, level)
            # LAUNCH runs under the NMOS and is contacted on the drain side, because the source strap takes the other.
            y = pull.bottom - 0.4
            frame.rect(POLY, pull.gate_left, y, pull.gate_right, pull.poly_bottom)
            frame.rect(POLY, pull.gate_right - 0.07, y - 0.15, pull.gate_right + 0.23, y + 0.15)
            frame.rect(CONT, pull.gate_right, y - 0.08, pull.gate_right + 0.16, y + 0.08)
            frame.rect(METAL1, pull.gate_right - 0.05, y - 0.18, pull.gate_right + 0.21, y + 0.18)
            via1(frame, pull.gate_right + 0.08, y)
            row.pin("LAUNCH", frame.global_x(pull.gate_right + 0.08))
        else:
            for device in (starve, pull, trim):
                dummy(frame, row, device)
        tie(frame, row, drain)
        if role == "gap":
            strip(frame, [drain.right], level)
        else:
            # Every line's starved node passes over the same drain, tied to VSS where it is no load.
            strap(frame, drain.right, 0)
            strap(frame, drain.right, level - 0.35)
    if real:
        p, n = pair(frame, row, 3.95, ("0.6u", "0.48u"), ("0.6u", "0.48u"))
        rails(frame, row, p, n)
        pad(frame, p.gate_left, level)
        jumper(frame, starve.right.x - 0.08, p.gate_left + 0.05, level)
        frame.label(METAL1, slow, p.gate_left - 0.08, level)
        strip(frame, [p.right, n.right], row.trunks[mid], row, mid)
    if role != "right":
        for x, net in ((5.41, out1), (6.52, out2)):
            p, n = pair(frame, row, x, PMIN, NMIN, 0.03, real)
            if real:
                rails(frame, row, p, n)
                pad(frame, p.gate_left, row.trunks[mid], row, mid)
                risers[net] = stack(frame, strip(frame, [p.right, n.right], level), level)
            else:
                dummy(frame, row, p)
                dummy(frame, row, n)


for index, role in enumerate(["left", "ref", "cmp", "gap", "right"]):
    line(lines.frame.at(index * LINE_PITCH), lines, role)
lines_left, lines_right = 5.38, 4 * LINE_PITCH + 3.65

# VREF_IN spans the row and steps up past the comparison line's control contact, which sits on VCMP
# at the same height.
control_y = lines.trunks["VCMP"]
step_left, step_right, step_y = controls["ref"] + 0.38, controls["cmp"] + 0.5, control_y + 0.5
for box in ((lines_left + 0.055, control_y - 0.1, step_left + 0.1, control_y + 0.1),
            (step_left - 0.1, control_y - 0.1, step_left + 0.1, step_y + 0.1),
            (step_left - 0.1, step_y - 0.1, step_right + 0.1, step_y + 0.1),
            (step_right - 0.1, control_y - 0.1, step_right + 0.1, step_y + 0.1),
            (step_right - 0.1, control_y - 0.1, lines_right - 0.055, control_y + 0.1)):
    top.shapes(METAL2).insert(db.DBox(*box))
top.shapes(LABEL[METAL2]).insert(db.DText("VREF_IN", controls["ref"], control_y))
lines.pin("VCMP", controls["cmp"])


# logic row, mirrored on the shared VDD rail

logic = Row(Frame(), 2.5, 3, 0.6)
logic.frame = Frame(0, lines.vdd + logic.vdd, 1, -1)
logic.bar_nmos = (1.8, 1.96)
logic.trunks = {net: logic.levels[2] for net in ("RING1", "C1", "D1", "D2", "C2", "GAP_SPARE")}


def ring(frame, row):
    """Reference tap to LAUNCH; each stage feeds the next on Metal1."""
    level = row.levels[0]
    stages = [pair(frame, row, 0, PMIN, NMIN, 0.03),
              pair(frame, row, 1.11, ("0.3u", "0.6u"), ("0.15u", "0.6u"), 0.03),
              pair(frame, row, 2.69, ("0.3u", "0.6u"), ("0.15u", "0.6u"), 0.03),
              pair(frame, row, 4.27, ("0.6u", "0.13u"), ("0.3u", "0.13u"))]
    for p, n in stages:
        rails(frame, row, p, n)
    pad(frame, stages[0][0].gate_left, row.trunks["RING1"], row, "RING1")
    for index, ((p, n), (after, _)) in enumerate(zip(stages, stages[1:]), 2):
        strip(frame, [p.right, n.right], level)
        pad(frame, after.gate_left, level)
        jumper(frame, p.right.x - 0.08, after.gate_left + 0.05, level)
        frame.label(METAL1, f"RING{index}", after.gate_left - 0.08, level)
    p, n = stages[-1]
    risers["LAUNCH"] = stack(frame, strip(frame, [p.right, n.right], row.levels[1]), row.levels[1])


def flop(frame, row, name, data, clock, out):
    """True single-phase flop; its three series nodes are joined outside the channel, X and QB on Metal1."""
    level, y = row.levels[0], (name, "Y")
    row.trunks[y] = row.levels[1]
    p1, n1 = pair(frame, row, 0, PMIN, NMIN, 0.03)
    rails(frame, row, p1, n1)
    pad(frame, p1.gate_left, row.trunks[data], row, data)
    strip(frame, [n1.right], level)

    p2, n3 = pair(frame, row, 1.11, PMIN, NMIN, 0.03)
    bar(frame, p1.right, p2.left, *row.bar_pmos)
    rails(frame, row, n3)
    pad(frame, p2.gate_left, row.trunks[clock], row, clock)
    strip(frame, [p2.right], level)

    n2 = Device(frame, row, "nmos", *NMIN, 2.25)
    bar(frame, n3.right, n2.left, *row.bar_nmos)
    gate(frame, n2, level)
    pad(frame, n2.gate_left, level)
    jumper(frame, n1.right.x - 0.08, n2.gate_left + 0.05, level)
    strip(frame, [n2.right], row.trunks[y], row, y)

    p4, n5 = pair(frame, row, 3.39, PMIN, NMIN, 0.03)
    rails(frame, row, p4, n5)
    pad(frame, p4.gate_left, row.trunks[y], row, y)
    strip(frame, [p4.right], level)

    p3, n4 = pair(frame, row, 4.5, PMIN, NMIN, 0.03)
    rails(frame, row, p3)
    bar(frame, n5.right, n4.left, *row.bar_nmos)
    pad(frame, p3.gate_left, row.trunks[clock], row, clock)
    strip(frame, [p3.right], row.trunks[y], row, y)
    strip(frame, [n4.right], level)

    po, no = pair(frame, row, 5.61, PMIN, NMIN, 0.03)
    rails(frame, row, po, no)
    pad(frame, po.gate_left, level)
    jumper(frame, p4.right.x - 0.08, po.gate_left + 0.05, level)
    frame.label(METAL1, out, strip(frame, [po.right, no.right], row.levels[1]), row.levels[1])


def aperture(frame, row, x, net):
    """Drain-only NMOS on a data pin."""
    n = Device(frame, row, "nmos", "1.6u", "0.13u", x)
    rails(frame, row, n)
    strap(frame, n.right, 0)
    gate(frame, n, row.trunks[net])
    pad(frame, n.gate_left, row.trunks[net], row, net)


ring(logic.frame.at(12.38, flip=True), logic)
flop(logic.frame.at(19.1, flip=True), logic, "flop1", "D1", "C1", "Q1")
gate_load(logic.frame.at(19.4), logic, 0, "D1")
aperture(logic.frame.at(20.48), logic, 0, "D1")
aperture(logic.frame.at(21.6), logic, 0, "D2")
gate_load(logic.frame.at(22.68), logic, 0, "D2")
flop(logic.frame.at(23.79), logic, "flop2", "D2", "C2", "Q2")
gate_load(logic.frame.at(30.51), logic, 0, "GAP_SPARE")


# control gates below the lines

control = Row(Frame(), 0, 1, 0)
control.trunks = {"VREF_IN": -1.45, "VCMP": -1.45}
control_axis = LINE_PITCH + 3.68


def decoupling(frame, row, net):
    """Grounded PMOS in the VSS well, its gate contacted at the middle of the side that faces the lines."""
    cell = layout.create_cell("pmos", "SG13_dev", {"w": "1u", "l": "1.5u", "ng": "1"})
    left = min(frame.global_x(1.0), frame.global_x(3.18))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left, -2.9)))
    row.pin(net, contact(frame, 1.0 + 0.34 + 0.75, row.trunks[net], -1.72))
    for x in (1.15, 3.03):
        frame.rect(METAL1, x - 0.08, -2.4, x + 0.08, 0)


decoupling(control.frame.at(control_axis), control, "VREF_IN")
decoupling(control.frame.at(control_axis, flip=True), control, "VCMP")
tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(control_axis - 0.5, -2.9)))
control.frame.rect(METAL1, control_axis - 0.08, -2.4, control_axis + 0.08, 0)
top.shapes(NWELL).insert(db.DBox(control_axis - 3.58, -3.3, control_axis + 3.58, -1.5))

resistor = layout.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": "14u"})
resistor_x = control_axis + 3.58 + 1.0 + 14.61
top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DTrans.R90, resistor_x, -1.7)))
via1(control.frame, resistor_x - 14.28, -1.45)
control.pin("VREF_IN", resistor_x - 14.28)
control.frame.label(METAL1, "VREF", resistor_x + 0.28, -1.45)


# Metal3 risers between rows

def riser(x, ys):
    for y in ys:
        top.shapes(VIA2).insert(db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    top.shapes(METAL3).insert(db.DBox(x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145))


def trunk(row, net, x):
    row.pin(net, x)
    return row.frame.global_y(row.trunks[net])


for net in ("C1", "RING1", "D1", "D2", "C2", "GAP_SPARE"):
    x, y = risers[net]
    riser(x, [y, trunk(logic, net, x)])
x, y = risers["LAUNCH"]
riser(x, [y, trunk(lines, "LAUNCH", x)])
x = control_axis - 1.6
riser(x, [trunk(control, "VCMP", x), trunk(lines, "VCMP", x)])
x = control_axis + 1.6
riser(x, [trunk(control, "VREF_IN", x), step_y])
for row in (lines, logic, control):
    row.draw()


# rails, taps and wells

left, right = lines_left - 1.2, lines_right + 1.2
logic_vss = logic.frame.global_y(0)
for y, kind in ((0, "ptap1"), (lines.vdd, "ntap1"), (logic_vss, "ptap1")):
    top.shapes(METAL1).insert(db.DBox(left, y - 0.3, right, y + 0.3))
    height = 0.6 if kind == "ntap1" else 0.5
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{right - left - 0.8:.3f}u", "l": f"{height}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left + 0.4, y - height / 2)))
top.shapes(NWELL).insert(db.DBox(left, lines.pmos_bottom - 0.4, right, logic.frame.global_y(logic.pmos_bottom) + 0.4))
for x in (left + 0.4, right - 0.4):
    for y in (0, logic_vss):
        top.shapes(VIA1).insert(db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        top.shapes(METAL2).insert(db.DBox(x - 0.19, y - 0.19, x + 0.19, y + 0.19))
        top.shapes(VIA2).insert(db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    top.shapes(METAL3).insert(db.DBox(x - 0.1, -0.145, x + 0.1, logic_vss + 0.145))
top.shapes(LABEL[METAL1]).insert(db.DText("VSS", left + 1.0, 0))
top.shapes(LABEL[METAL1]).insert(db.DText("VDD", left + 1.0, lines.vdd))

box = top.dbbox()
top.transform(db.DTrans(-box.left, -box.bottom))
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
print(f"detector: {box.width():.2f} x {box.height():.2f} um")
