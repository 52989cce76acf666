import argparse
import math
import os

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, HVI, HVNTM = (93, 44), (94, 20), (95, 20), (75, 20), (125, 20)
RPM, POLYRES = (86, 20), (66, 13)
MET2_LABEL, MET2_PIN = (69, 5), (69, 16)

GRID = 0.005
STRIP = 0.29          # source and drain strip, one licon with 0.06 either side
TRACK_PITCH = 0.8     # met3 tracks 0.4 wide
SPINE_PITCH = 0.8     # met2 spines 0.3 wide
STUB = 0.3            # met2 stubs


def snap(value):
    return round(math.floor(value / GRID + 0.5) * GRID, 3)


class Drawing:
    """Flat drawing in the top cell through a placement transform, with the pins it leaves."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.trans = db.DTrans()
        self.pins = []
        self.row_start = 0

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2).transformed(self.trans)
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, net, x, y):
        """A met1 pad that a met2 stub leaves upwards from."""
        self.square(MET1, x, y, 0.32)
        point = self.trans * db.DPoint(x, y)
        self.pins.append((net, snap(point.x), snap(point.y), "met1"))

    def pin_met2(self, net, x, y):
        """A met2 pad, for the capacitors, which come up from met3."""
        point = self.trans * db.DPoint(x, y)
        self.pins.append((net, snap(point.x), snap(point.y), "met2"))


def column(low, high, size, space, margin):
    """Centres of a column of square cuts between low and high."""
    count = max(1, int((high - low - 2 * margin + space) // (size + space)))
    span = count * size + (count - 1) * space
    start = snap((low + high) / 2 - span / 2 + size / 2)
    return [start + index * (size + space) for index in range(count)]


# MOSFETS
# An island is one device of nf fingers of width w and length l. Its strips alternate source
# and drain from the left, and a poly bar over the top joins the fingers to a contact head at
# the right. Every strip and the head leave a pin at their top.
def island_width(l, nf):
    return nf * l + (nf + 1) * STRIP


def island(d, x0, y0, w, l, nf, strips, gate):
    width = island_width(l, nf)
    d.box(DIFF, x0, y0, x0 + width, y0 + w)

    bar_low, bar_high = y0 + w + 0.15, y0 + w + 0.48
    for finger in range(nf):
        left = x0 + STRIP + finger * (l + STRIP)
        d.box(POLY, left, y0 - 0.2, left + l, bar_high)
    head = x0 + width + 0.5
    d.box(POLY, x0 + STRIP, bar_low, head + 0.165, bar_high)

    bar_centre = (bar_low + bar_high) / 2
    d.square(LICON, head, bar_centre, 0.17)
    d.square(NPC, head, bar_centre, 0.37)
    d.box(LI, head - 0.185, bar_centre - 0.085, head + 0.185, bar_centre + 0.085)
    d.square(MCON, head, bar_centre, 0.17)
    d.pin(gate, head, bar_centre)

    for index, net in enumerate(strips):
        left = x0 + index * (l + STRIP)
        centre = left + STRIP / 2
        cuts = column(y0, y0 + w, 0.17, 0.17, 0.06)
        for y in cuts:
            d.square(LICON, centre, y, 0.17)
        d.box(LI, centre - 0.085, cuts[0] - 0.165, centre + 0.085, cuts[-1] + 0.165)
        vias = column(cuts[0] - 0.165, cuts[-1] + 0.165, 0.17, 0.19, 0.0)
        for y in vias:
            d.square(MCON, centre, y, 0.17)
        top = vias[-1] + 0.145
        d.box(MET1, centre - 0.115, vias[0] - 0.145, centre + 0.115, top)
        d.pin(net, centre, top - 0.16)
    return width + 0.665


def ring(d, x1, y1, x2, y2, net, kind):
    """Tap ring, 0.34 wide, with its outer edge at the box given. Its pin sits at the top left."""
    width = 0.34
    implant = PSDM if kind == "n" else NSDM
    for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        d.box(TAP, *box)
        d.box(LI, box[0] + 0.085, box[1] + 0.085, box[2] - 0.085, box[3] - 0.085)
    d.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + width + 0.125)
    d.box(implant, x1 - 0.125, y2 - width - 0.125, x2 + 0.125, y2 + 0.125)
    d.box(implant, x1 - 0.125, y1 - 0.125, x1 + width + 0.125, y2 + 0.125)
    d.box(implant, x2 - width - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    middle = width / 2
    for x in column(x1 + width, x2 - width, 0.17, 0.17, 0.1):
        d.square(LICON, x, y1 + middle, 0.17)
        d.square(LICON, x, y2 - middle, 0.17)
    for y in column(y1 + width, y2 - width, 0.17, 0.17, 0.1):
        d.square(LICON, x1 + middle, y, 0.17)
        d.square(LICON, x2 - middle, y, 0.17)
    d.square(MCON, x1 + middle, y2 - middle, 0.17)
    d.pin(net, x1 + middle, y2 - middle)


def mos_array(d, kind, devices, net):
    """Islands side by side in one tap ring on net, from the local origin. Returns the size."""
    margin = 0.6 + 0.34
    x = margin
    height = max(device[1] for device in devices)
    tallest = height + 0.48
    for l, w, nf, strips, gate in devices:
        x += island(d, x, margin + 0.2, w, l, nf, strips, gate) + 1.0
    x = x - 1.0 + margin
    top = margin + 0.2 + tallest + margin
    ring(d, 0, 0, x, top, net, kind)

    diffs = (margin - 0.125, margin + 0.2 - 0.125, x - margin - 0.665 + 0.125, margin + 0.2 + height + 0.125)
    if kind == "n":
        d.box(NSDM, *diffs)
        d.box(HVNTM, diffs[0] - 0.06, diffs[1] - 0.06, diffs[2] + 0.06, diffs[3] + 0.06)
    else:
        d.box(PSDM, *diffs)
        d.box(NWELL, -0.33, -0.33, x + 0.33, top + 0.33)
    d.box(HVI, -0.33, -0.33, x + 0.33, top + 0.33)
    return x, top


def device(l, w, d, g, s, nf=1):
    """One device: strips alternate source and drain, starting with a source on the left."""
    strips = [s if index % 2 == 0 else d for index in range(nf + 1)]
    return (l, w, nf, strips, g)


def dummy(l, w, net):
    return (l, w, 1, [net, net], net)


# MIM CAPACITORS
# The top plate (capm, via3 to met4) comes out on met4 to a met3 pad above the bottom plate,
# and the bottom plate (met3) on a tab. Both pins then drop to met2.
def mim(d, side, top_net, bottom_net):
    plate = side + 0.4
    d.box(MET3, 0, 0, plate, plate)
    d.box(CAPM, 0.2, 0.2, 0.2 + side, 0.2 + side)
    for x in column(0.2, 0.2 + side, 0.2, 0.8, 0.4):
        for y in column(0.2, 0.2 + side, 0.2, 0.8, 0.4):
            d.square(VIA3, x, y, 0.2)
    d.box(MET4, 0.395, 0.395, side + 0.005, side + 0.005)

    d.box(MET3, 0, plate, 1.0, plate + 2.6)
    d.square(VIA2, 0.5, plate + 2.1, 0.2)
    d.box(MET2, 0.35, plate + 1.9, 0.65, plate + 2.3)
    d.pin_met2(bottom_net, 0.5, plate + 2.1)

    # unrelated met3 keeps 1.34 um from capm
    d.box(MET4, plate - 2.2, side - 1.0, plate - 0.2, plate + 2.6)
    d.box(MET3, plate - 2.2, plate + 1.4, plate - 0.2, plate + 2.6)
    d.square(VIA3, plate - 1.7, plate + 2.0, 0.2)
    d.square(VIA2, plate - 0.7, plate + 2.1, 0.2)
    d.box(MET2, plate - 0.85, plate + 1.9, plate - 0.55, plate + 2.3)
    d.pin_met2(top_net, plate - 0.7, plate + 2.1)
    return plate, plate + 2.6


# POLY RESISTORS
# Straight segments of res_high_po, 0.35 wide, joined in series by li at alternate ends, so a
# chain of an even count has both ends at the top.
def resistor_chain(d, x0, y0, length, count, first, last):
    head = 2.08
    height = length + 2 * head
    pitch = 2.0
    for index in range(count):
        centre = x0 + index * pitch
        d.box(POLY, centre - 0.175, y0, centre + 0.175, y0 + height)
        d.box(POLYRES, centre - 0.175, y0 + head, centre + 0.175, y0 + head + length)
        d.box(NPC, centre - 0.27, y0 - 0.095, centre + 0.27, y0 + height + 0.095)
        for low in (y0 + 0.08, y0 + head + length):
            d.box(LICON, centre - 0.095, low, centre + 0.095, low + 2.0)
            d.box(LI, centre - 0.175, low - 0.08, centre + 0.175, low + 2.08)
            for y in column(low, low + 2.0, 0.17, 0.19, 0.0):
                d.square(MCON, centre, y, 0.17)
            d.box(MET1, centre - 0.125, low - 0.055, centre + 0.125, low + 2.055)
        if index < count - 1:
            y = y0 + height - 1.0 if index % 2 == 1 else y0 + 1.0
            d.box(LI, centre, y - 0.3, centre + pitch, y + 0.3)
    d.box(RPM, x0 - 0.635, y0 - 0.2, x0 + (count - 1) * pitch + 0.635, y0 + height + 0.2)
    d.box(PSDM, x0 - 0.635, y0 - 0.2, x0 + (count - 1) * pitch + 0.635, y0 + height + 0.2)
    top_pin = y0 + height - 0.3
    d.pin(first, x0, top_pin)
    d.pin(last, x0 + (count - 1) * pitch, top_pin)
    return (count - 1) * pitch + 1.27, height


# FLOORPLAN
# Rows of tap rings, resistors and capacitors, each with a routing channel above it. Every pin
# rises on a met2 stub to its net's met3 track in the channel, and nets that reach more than
# one channel, or are ports, meet on met2 spines at the sides.
PORTS = ["vh", "vss", "inp", "inn", "vout", "tl", "tr", "gl", "gr",
         "sell", "sellb", "selr", "selrb", "nb"]
RIGHT = {"gl": "gr", "sell": "selr", "sellb": "selrb", "xal": "xar", "ftl": "ftr", "kal": "kar",
         "fcl": "fcr", "qkl": "qkr", "pkl": "pkr", "bxl": "bxr", "tl": "tr"}
CENTRE = 75.0


def second_stage_n(side):
    net = (lambda name: RIGHT.get(name, name)) if side == "right" else (lambda name: name)
    return [
        device(2, 2, net("kal"), "nb", "vss"),
        device(0.5, 2, net("xal"), net("sellb"), net("kal")),
        device(0.5, 5, net("ftl"), net("sell"), "vss", nf=2),
        device(2, 6, net("xal"), "n1", net("ftl")),
        device(1, 6, net("gl"), "vc", net("xal"), nf=2),
    ]


def kick_n(side):
    net = (lambda name: RIGHT.get(name, name)) if side == "right" else (lambda name: name)
    return [
        device(0.5, 2, net("fcl"), net("qkl"), "vss"),
        device(2, 9, net("bxl"), "n1", "vss"),
        device(0.5, 4, net("gl"), net("pkl"), net("bxl")),
    ]


def second_stage_p(side):
    net = (lambda name: RIGHT.get(name, name)) if side == "right" else (lambda name: name)
    return [
        device(0.5, 1, "ra", net("gl"), net("tl")),
        device(1, 2, net("fcl"), "vf", net("gl")),
        device(0.5, 4, net("gl"), net("sell"), "vh"),
        device(0.5, 5, net("gl"), net("sellb"), "gd", nf=4),
    ]


def mirror_row():
    diode = device(8, 2, "d1", "d1", "vss")
    out = device(8, 2, "n1", "d1", "vss")
    damping = device(8, 2, "n1", "gdfc", "vss")
    end = dummy(8, 2, "vss")
    return [end, diode, out, diode, damping, out, diode, out, diode, end]


def input_pair():
    a = device(4, 10, "d1", "inp", "tail")
    b = device(4, 10, "n1", "inn", "tail")
    end = dummy(4, 10, "tail")
    return [end, a, b, b, a, a, b, b, a, end]


# Each group keeps a high-impedance node in one row: pb, qc and bst in the bias row, rz and
# the damping network's nodes in the damping row, vf and vpre in the preset row.
BIAS_N = [
    device(2, 2, "pb", "nb", "vss"),
    device(4, 1, "vc", "vc", "vcm"),
    device(4, 1, "vcm", "vcm", "vss"),
    device(2, 4, "ra", "ra", "vss"),
    device(4, 1, "pb", "ra", "vss"),
    device(2, 10, "vout", "nb", "vss", nf=4),
    device(4, 1, "bst", "nb", "vss"),
    device(2, 6, "qc", "n1", "vss"),
    device(2, 6, "qc", "n1", "vss"),
    device(1, 2, "tail", "qc", "n1"),
]

BIAS_P = [
    device(2, 4, "pb", "pb", "vh"),
    device(2, 4, "vc", "pb", "vh"),
    device(8, 1, "ra", "pb", "vh"),
    device(20, 4, "qc", "pb", "vh"),
    device(2, 6, "tail", "pb", "vh", nf=4),
    device(2, 8, "tail", "bst", "vh"),
    device(2, 2, "bst", "bst", "vh"),
]

DAMPING_N = [
    device(8, 1, "rz", "ra", "vss"),
    device(4, 1, "zg", "zg", "d1"),
    device(4, 1, "gdfc", "zg", "d1"),
    device(4, 1, "zq", "zq", "gdfc"),
    device(4, 1, "d1", "zq", "gdfc"),
    device(4, 1, "zt", "zt", "zs"),
    device(4, 1, "zs", "zs", "vss"),
    device(4, 1, "d1", "zs", "vss"),
    device(4, 1, "gdfc", "zs", "vss"),
]

DAMPING_P = [
    device(2, 4, "rz", "rz", "vh"),
    device(4, 2, "zg", "rz", "vh"),
    device(4, 2, "zt", "rz", "vh"),
    device(4, 2, "zq", "rz", "vh"),
]

PRESET_P = [
    device(1, 10, "vf", "vf", "vpre", nf=4),
    device(0.5, 30, "vpre", "vpre", "vh", nf=10),
]

PRESET_N = [device(2, 2, "vf", "nb", "vss", nf=2)]


def place(d, x, y, mirror=False):
    x, y = snap(x), snap(y)
    d.trans = db.DTrans(db.DTrans.M90, db.DVector(x, y)) if mirror else db.DTrans(db.DVector(x, y))


def mirrored(d, y, elements, inner=1.5):
    """Elements of (width, draw) from inner off the centre outwards on the left, mirrored on
    the right."""
    x = CENTRE - inner
    height = 0
    for width, draw in elements:
        place(d, x - width, y)
        height = max(height, draw("left", lambda name: name))
        place(d, 2 * CENTRE - (x - width), y, mirror=True)
        draw("right", lambda name: RIGHT.get(name, name))
        x -= width + 3.0
    return height


def centred(d, y, elements):
    """Elements of (width, draw) side by side, 3 um apart, about the centre line."""
    x = CENTRE - (sum(width for width, _ in elements) + 3.0 * (len(elements) - 1)) / 2
    height = 0
    for width, draw in elements:
        place(d, x, y)
        height = max(height, draw())
        x += width + 3.0
    return height


def measure(layout, draw):
    """Width and height of a group drawn into a scratch cell."""
    scratch = layout.create_cell("scratch")
    size = draw(Drawing(layout, scratch))
    scratch.delete()
    return size


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("amplifier")
    d = Drawing(layout, top)
    tops = [-1.5]

    def row(draw):
        """A row above the last one's channel; draw places it at y and returns its height."""
        y = 0.0 if len(tops) == 1 else channel_after(d, tops[-1])
        d.row_start = len(d.pins)
        tops.append(y + draw(y))

    def width_of(kind, devices, net):
        return measure(layout, lambda s: mos_array(s, kind, devices, net))[0]

    def array(kind, devices, net):
        return (width_of(kind, devices, net), lambda: mos_array(d, kind, devices, net)[1])

    # ROW 1: NMOS MIRROR AND DAMPING UNITS
    row(lambda y: centred(d, y, [array("n", mirror_row(), "vss")]))

    # ROW 2: SECOND-STAGE NMOS, LEFT AND MIRRORED RIGHT
    row(lambda y: mirrored(d, y, [
        (width_of("n", second_stage_n("left"), "vss"),
         lambda side, net: mos_array(d, "n", second_stage_n(side), "vss")[1]),
    ]))

    # ROW 3: BIAS, CLAMP, TAIL AND BOOST
    row(lambda y: centred(d, y, [
        array("n", BIAS_N, "vss"),
        array("p", BIAS_P, "vh"),
        (22.8, lambda: mim(d, 22.4, "bst", "vout")[1]),
    ]))

    # ROW 4: INPUT PAIR IN ITS OWN WELL
    row(lambda y: centred(d, y, [array("p", input_pair(), "tail")]))

    # ROW 5: PRESET WINDOW AND SELECTION PULSE, EACH WITH ITS CAPACITOR, RESISTOR AND SWITCH
    # Kept in one row, so the kicked nodes stay short and off the spines.
    row(lambda y: mirrored(d, y, [
        (7.4, lambda side, net: mim(d, 7.0, net("pkl"), net("sell"))[1]),
        (3.27, lambda side, net: resistor_chain(d, 0.635, 0, 30.0, 2, net("pkl"), "vss")[1]),
        (width_of("n", kick_n("left"), "vss"), lambda side, net: mos_array(d, "n", kick_n(side), "vss")[1]),
        (27.27, lambda side, net: resistor_chain(d, 0.635, 0, 30.0, 14, net("qkl"), "vss")[1]),
        (7.4, lambda side, net: mim(d, 7.0, net("qkl"), net("sell"))[1]),
    ]))

    # ROW 6: DAMPING NETWORK AND CDFC
    row(lambda y: centred(d, y, [
        array("n", DAMPING_N, "vss"),
        array("p", DAMPING_P, "vh"),
        (32.0, lambda: mim(d, 31.6, "n1", "gdfc")[1]),
    ]))

    # ROW 7: SECOND-STAGE PMOS ON BOTH SIDES OF THE SHARED LOAD
    load = [device(0.5, 6, "gd", "gd", "vh")]
    row(lambda y: max(
        centred(d, y, [array("p", load, "vh")]),
        mirrored(d, y, [
            (width_of("p", second_stage_p("left"), "vh"),
             lambda side, net: mos_array(d, "p", second_stage_p(side), "vh")[1]),
        ], inner=width_of("p", load, "vh") / 2 + 3.0),
    ))

    # ROW 8: GATE PRESET REFERENCE
    row(lambda y: centred(d, y, [
        array("n", PRESET_N, "vss"),
        array("p", PRESET_P, "vh"),
        (16.4, lambda: mim(d, 16.0, "vf", "vh")[1]),
    ]))

    # ROW 9: CAL AND CAR SIDE BY SIDE AT THE CENTRE, AND THE FEEDFORWARD CAPACITORS
    row(lambda y: mirrored(d, y, [
        (26.4, lambda side, net: mim(d, 26.0, net("xal"), "vout")[1]),
        (5.4, lambda side, net: mim(d, 5.0, net("gl"), net("sellb"))[1]),
    ]))

    channel_after(d, tops[-1])
    route(d)
    return layout


CHANNELS = []
QUIET = ["vss", "vh", "tail", "nb", "pb", "vc", "vcm"]
GAP = "gap"
LEFT = {right: left for left, right in RIGHT.items()}


def separated(nets, shield=None):
    """The nets in track order: the inputs first, then no two signals side by side. A quiet net
    goes between two signals where one is left, and an empty track elsewhere, because the two
    gate lines, the two selects and the two cascode nodes coupled by 25 to 40 fF as neighbours.
    A grounded shield in place of the gap loaded n1 and the kicked nodes too much. Given a
    shield net, the inputs lie between two of its tracks, so each sees the other input on one
    side and the shield on the other."""
    inputs = [net for net in ("inn", "inp") if net in nets]
    pool = [net for net in QUIET if net in nets and net != shield]
    order = list(inputs)
    if shield in nets:
        order = [shield] + inputs + [shield] if inputs else [shield]
    for net in sorted(set(nets) - set(inputs) - set(pool) - {shield}):
        if order and order[-1] not in QUIET and order[-1] != GAP:
            order.append(pool.pop(0) if pool else GAP)
        order.append(net)
    return order + pool


def channel_after(d, row_top):
    """Tracks for the row just drawn, above its top. Returns the next row's bottom. A net of the
    left half and its twin on the right share a track height, so each sees the same neighbours.
    A net may have more than one track, and its pins rise to the lowest."""
    pins = d.pins[d.row_start:]
    nets = {LEFT.get(pin[0], pin[0]) for pin in pins}
    order = separated(nets, shield="tail" if {"inp", "inn"} <= nets else None)
    bottom = row_top + 1.5
    tracks = {}
    for index, net in enumerate(order):
        if net != GAP:
            tracks.setdefault(net, []).append(bottom + index * TRACK_PITCH)
    CHANNELS.append((pins, tracks))
    return bottom + len(order) * TRACK_PITCH + 1.5


# ROUTING
# Spines stand in two mirrored groups, left and right of the rows. A net of one half has its
# spine on its own side, and a net of both halves has one on each side, so the wiring of the
# two second stages is a mirror image too.
def route(d):
    d.trans = db.DTrans()
    spread = {}
    for pins, tracks in CHANNELS:
        for net in {pin[0] for pin in pins}:
            spread.setdefault(net, []).extend(tracks[LEFT.get(net, net)])
    xs = [pin[1] for pin in d.pins]
    edge = min(min(xs), 2 * CENTRE - max(xs)) - 3.0
    spined = {LEFT.get(net, net) for net in spread if len(spread[net]) > 1 or net in PORTS}
    spines = {}
    for index, net in enumerate(separated(spined)):
        if net == GAP:
            continue
        left, right = edge - index * SPINE_PITCH, 2 * CENTRE - edge + index * SPINE_PITCH
        if net in RIGHT:
            spines[net], spines[RIGHT[net]] = [left], [right]
        else:
            spines[net] = [left, right]

    for pins, tracks in CHANNELS:
        at = {}
        for net, x, y, layer in pins:
            track = tracks[LEFT.get(net, net)][0]
            if layer == "met1":
                d.square(VIA1, x, y, 0.15)
                d.box(MET2, x - STUB / 2, y - 0.16, x + STUB / 2, track + 0.185)
            else:
                d.box(MET2, x - STUB / 2, y - 0.2, x + STUB / 2, track + 0.185)
            d.square(VIA2, x, track, 0.2)
            at.setdefault(net, []).append(x)
        for net, places in at.items():
            ends = places + spines.get(net, [])
            if net not in RIGHT and net not in LEFT:
                ends += [2 * CENTRE - x for x in ends]
            for track in tracks[LEFT.get(net, net)]:
                for x in spines.get(net, []):
                    d.square(VIA2, x, track, 0.2)
                d.box(MET3, min(ends) - 0.2, track - 0.2, max(ends) + 0.2, track + 0.2)

    for net, places in spines.items():
        low, high = min(spread[net]) - 0.185, max(spread[net]) + 0.185
        if high - low < 4.0:
            low = high - 4.0
        for x in places:
            d.box(MET2, x - STUB / 2, low, x + STUB / 2, high)
        if net in PORTS:
            x = places[0]
            d.box(MET2_PIN, x - STUB / 2, low, x + STUB / 2, high)
            label = db.DText(net, db.DTrans(db.DVector(x, (low + high) / 2)))
            d.cell.shapes(d.layout.layer(*MET2_LABEL)).insert(label)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/amplifier.gds")
    args = parser.parse_args()
    layout = build()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
