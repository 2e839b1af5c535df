import argparse
import pathlib

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# pitches and widths (um)
GAP = 0.29
ISLAND_GAP = 1.0
GATE_Y = -0.55
STUB_WIDTH = 0.23
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.3
SPINE_PITCH = 0.7
SPINE_WIDTH = 0.4
PORT_PITCH = 0.9
RING_WIDTH = 0.6
MARGIN = 0.2

# a tap strip runs above and below every row, because the latch-up rules (LU.2, LU.3) want every
# diffusion within 15 um of a tap
RUNG_ROOM = 0.3

PORTS = ["VDD", "VSS", "EN", "VCORE", "IBP", "VG", "VX"]

# the output leaves at the bottom edge, next to the filter
BOTTOM_PORTS = ["VCORE"]


def snap(value):
    return round(value / 0.005) * 0.005


class Row:
    # a band of devices; source and drain pins leave upwards, gate pins downwards

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []
        self.taps = []
        self.x = 0.0

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2)
        bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def pin(self, net, x, y, direction):
        self.pins.append((net, snap(x), snap(y), direction))


# transistors

def stripe_contact(row, x, w):
    x = snap(x)
    row.cuts(LICON, x - 0.085, 0.09, x + 0.085, w - 0.09, 0.17, 0.34)
    row.rect(LI, x - 0.085, 0, x + 0.085, w)
    row.cuts(MCON, x - 0.085, 0.09, x + 0.085, w - 0.09, 0.17, 0.36)
    row.rect(MET1, x - 0.115, 0, x + 0.115, w)


def gate_contacts(row, x0, x1):
    count = min(4, max(1, int((x1 - x0 - 0.17) / 0.34 + 1e-6) + 1))
    left = snap((x0 + x1) / 2 - ((count - 1) * 0.34 + 0.17) / 2)
    for i in range(count):
        x = left + i * 0.34
        row.rect(LICON, x, GATE_Y - 0.085, x + 0.17, GATE_Y + 0.085)
    return left, left + (count - 1) * 0.34 + 0.17


def gate_pin(row, net, x):
    x = snap(x)
    row.rect(MCON, x - 0.085, GATE_Y - 0.085, x + 0.085, GATE_Y + 0.085)
    row.rect(MET1, x - 0.16, GATE_Y - 0.15, x + 0.16, GATE_Y + 0.15)
    row.pin(net, x, GATE_Y, "down")


def gate_row(row, left, right):
    row.rect(LI, left - 0.08, GATE_Y - 0.085, right + 0.08, GATE_Y + 0.085)
    row.rect(NPC, left - 0.1, GATE_Y - 0.185, right + 0.1, GATE_Y + 0.185)


def mos(row, kind, w, l, stripes, gates, pin_finger=None):
    # stripes: source/drain nets left to right (None leaves a stripe of a stack uncontacted);
    # gates: one net for a common gate bar, or one net per finger
    fingers = len(stripes) - 1
    pitch = l + GAP
    x0 = row.x
    width = fingers * pitch + GAP
    row.rect(DIFF, x0, 0, x0 + width, w)
    row.rect(NSDM if kind == "n" else PSDM, x0 - 0.125, -0.125, x0 + width + 0.125, w + 0.125)

    for k, net in enumerate(stripes):
        if net is not None:
            x = x0 + GAP / 2 + k * pitch
            stripe_contact(row, x, w)
            row.pin(net, x, w, "up")

    if isinstance(gates, str):
        row.rect(POLY, x0 + 0.1, GATE_Y - 0.25, x0 + width - 0.1, GATE_Y + 0.25)
        spans = []
        for k in range(fingers):
            gx = x0 + GAP + k * pitch
            row.rect(POLY, gx, GATE_Y, gx + l, w + 0.15)
            if l >= 0.27:
                spans.append(gate_contacts(row, gx + 0.1, gx + l - 0.1))
            else:
                spans.append(gate_contacts(row, gx + l / 2 - 0.085, gx + l / 2 + 0.085))
        gate_row(row, spans[0][0], spans[-1][1])
        if pin_finger is None:
            pin_finger = (fingers - 1) // 2
        gate_pin(row, gates, x0 + GAP + pin_finger * pitch + l / 2)
    else:
        for k, net in enumerate(gates):
            gx = x0 + GAP + k * pitch
            row.rect(POLY, gx, GATE_Y - 0.25, gx + l, w + 0.15)
            gate_row(row, *gate_contacts(row, gx + 0.1, gx + l - 0.1))
            gate_pin(row, net, gx + l / 2)

    row.x = x0 + width + ISLAND_GAP
    return x0, x0 + width


def gate_bank(row, net, fingers, pitch):
    # two islands of w = 20 gates, one over the other, with a tap strip between them; the lower
    # island's stripes run up into the upper one's, and a met2 drop joins the two gate pins
    lower = Row("lower")
    mos(lower, "n", 20, 20, ["VSS"] * (fingers + 1), net)
    upper = Row("upper")
    mos(upper, "n", 20, 20, ["VSS"] * (fingers + 1), net)
    x0 = row.x
    for island, y in [(lower, 0), (upper, pitch)]:
        for polygon in island.cell.polygons:
            row.cell.add(polygon.copy().translate(x0, y))
    for name, x, y, direction in upper.pins:
        if direction == "up":
            row.pin(name, x0 + x, y + pitch, direction)
    for name, x, y, direction in lower.pins:
        if direction == "down":
            row.pin(name, x0 + x, y, direction)
            via1(row, x0 + x, GATE_Y)
            via1(row, x0 + x, GATE_Y + pitch)
            row.rect(MET2, x0 + x - 0.16, GATE_Y, x0 + x + 0.16, GATE_Y + pitch)
        else:
            row.rect(MET1, x0 + x - 0.115, 20, x0 + x + 0.115, pitch)
    width = fingers * 20.29 + GAP
    for y in (20.5, pitch + 20.5):
        tap_strip(row, "p", x0, y, x0 + width, y + 0.5)
    row.x = x0 + width + ISLAND_GAP
    return x0, x0 + width


def gate_block(net, fingers, tiers, pitch):
    # tiers of w = 20 gates between tap strips; the sources run up through the strips, which are
    # tied to vss at the right, and a met2 drop on the first finger joins the gates
    block = Row("block")
    for tier in range(tiers):
        island = Row("island")
        mos(island, "n", 20, 20, ["VSS"] * (fingers + 1), net, pin_finger=0)
        y = tier * pitch
        for polygon in island.cell.polygons:
            block.cell.add(polygon.copy().translate(0, y))
        for name, x, pin_y, direction in island.pins:
            if direction == "down":
                via1(block, x, GATE_Y + y)
                block.gate_x = x
            else:
                block.rect(MET1, x - 0.115, y + 20, x + 0.115, y + 21)
        tap_strip(block, "p", 0, y + 20.5, island.x - ISLAND_GAP, y + 21)
    width = island.x - ISLAND_GAP
    tap_strip(block, "p", 0, -1.5, width, -1.0)
    block.rect(MET2, block.gate_x - 0.16, GATE_Y, block.gate_x + 0.16, GATE_Y + (tiers - 1) * pitch)
    block.straps = [tier * pitch + 20.75 for tier in range(tiers)] + [-1.25]
    block.width = width
    block.net = net
    return block


def place(row, kind, table):
    for instances, w, l, stripes, gates in table:
        mos(row, kind, w, l, stripes, gates)


# poly resistors

HEAD = {"high": 2.08, "generic": 2.15}


def resistor_head(row, kind, x0, edge, width, sign):
    # contact head at one end; edge is the end of the poly, sign points into the body
    def band(a, b):
        return min(edge + sign * a, edge + sign * b), max(edge + sign * a, edge + sign * b)

    if kind == "high":
        low, high = band(0.08, 2.08)
        for sx in [x0 + 0.255, x0 + width - 0.445] if width > 1 else [x0 + width / 2 - 0.095]:
            row.rect(LICON, sx, low, sx + 0.19, high)
        low, high = band(0, 2.16)
        row.rect(LI, x0, low, x0 + width, high)
        low, high = band(0.03, 2.135)
    else:
        low, high = band(0.08, 0.25)
        row.cuts(LICON, x0 + 0.1, low, x0 + width - 0.1, high, 0.17, 0.34)
        row.rect(LI, x0, low, x0 + width, high)
        low, high = band(0.08, 2.065)
        row.rect(LI, x0 + 0.08, low, x0 + width - 0.08, high)
        low, high = band(-0.02, 0.35)
        row.rect(NPC, x0 + 0.135, low, x0 + width - 0.135, high)
        low, high = band(0.02, 2.125)
    row.cuts(MCON, x0 + 0.06, low + 0.03, x0 + width - 0.06, high - 0.03, 0.17, 0.36)
    row.rect(MET1, x0 + 0.05, low, x0 + width - 0.05, high)
    return (low + high) / 2


def resistor(row, kind, x0, width, length):
    total = length + 2 * HEAD[kind]
    row.rect(POLY, x0, 0, x0 + width, total)
    row.rect(POLYRES, x0, HEAD[kind], x0 + width, HEAD[kind] + length)
    bottom = resistor_head(row, kind, x0, 0, width, 1)
    top = resistor_head(row, kind, x0, total, width, -1)
    return bottom, top, total


def via1(row, x, y):
    x, y = snap(x), snap(y)
    row.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    row.rect(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    row.rect(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def strap(row, layer, x0, x1, y, width=0.4):
    row.rect(layer, min(x0, x1) - 0.2, y - width / 2, max(x0, x1) + 0.2, y + width / 2)


def series_chain(row, units, total, first, last, style):
    # units: (x centre, bottom head y, top head y), joined at alternate ends.
    # adjacent: met1 straps on the heads, for neighbours only.
    # raised: met1 straps 0.8 um past the heads, so that a strap can pass a unit of another chain.
    # bridge: met2 straps on the heads, and the chain ends leave through met2 past the raised straps.
    for i in range(len(units) - 1):
        at_top = i % 2 == 0
        (xa, ba, ta), (xb, bb, tb) = units[i], units[i + 1]
        y = ta if at_top else ba
        if style == "bridge":
            via1(row, xa, y)
            via1(row, xb, y)
            strap(row, MET2, xa, xb, y)
        elif style == "raised":
            outer = total + 0.8 if at_top else -0.8
            row.rect(MET1, xa - 0.2, min(y, outer), xa + 0.2, max(y, outer))
            row.rect(MET1, xb - 0.2, min(y, outer), xb + 0.2, max(y, outer))
            strap(row, MET1, xa, xb, outer)
        else:
            strap(row, MET1, xa, xb, y, width=1.0)

    def chain_end(x, y, net, direction):
        if style == "bridge":
            outer = total + 2.2 if direction == "up" else -2.2
            via1(row, x, y)
            row.rect(MET2, x - 0.16, min(y, outer), x + 0.16, max(y, outer))
            via1(row, x, outer)
            y = outer
        row.pin(net, x, y, direction)

    x, bottom, top = units[0]
    chain_end(x, bottom, first, "down")
    x, bottom, top = units[-1]
    if len(units) % 2:
        chain_end(x, top, last, "up")
    else:
        chain_end(x, bottom, last, "down")


def resistor_array(row, kind, width, length, gap, order, chains):
    # order names the chain of every place; dummies have both heads on VSS
    x0 = row.x
    units = {name: [] for name in chains}
    for k, name in enumerate(order):
        x = x0 + k * (width + gap)
        bottom, top, total = resistor(row, kind, x, width, length)
        if name == "dummy":
            row.pin("VSS", x + width / 2, bottom, "down")
            row.pin("VSS", x + width / 2, top, "up")
        else:
            units[name].append((x + width / 2, bottom, top))
    for name, (first, last, style) in chains.items():
        series_chain(row, units[name], total, first, last, style)

    x1 = x0 + len(order) * (width + gap) - gap
    row.rect(RPM, x0 - 0.2, -0.2, x1 + 0.2, total + 0.2)
    row.rect(PSDM, x0 - 0.11, -0.11, x1 + 0.11, total + 0.11)
    row.rect(NPC, x0 - 0.095, -0.095, x1 + 0.095, total + 0.095)
    row.x = x1 + 1.5


def mim(row, x0, y0, size, top_net, bottom_net):
    # met4 top plate leaves to the left at mid-height; the bottom plate is contacted at the right
    # and led back under the capacitor in met4, so both reach their spines at the left
    row.rect(CAPM, x0, y0, x0 + size, y0 + size)
    row.rect(MET3, x0 - 0.2, y0 - 0.2, x0 + size + 1.84, y0 + size + 0.2)
    row.cuts(VIA3, x0 + 0.3, y0 + 0.3, x0 + size - 0.3, y0 + size - 0.3, 0.2, 1.0)
    row.rect(MET4, x0 + 0.195, y0 + 0.195, x0 + size - 0.195, y0 + size - 0.195)
    row.rect(MET4, x0 - 1.0, y0 + size / 2 - 1.0, x0 + 1.0, y0 + size / 2 + 1.0)
    row.taps.append((top_net, x0 - 1.0, y0 + size / 2))

    row.cuts(VIA3, x0 + size + 1.2, y0 + 0.3, x0 + size + 1.6, y0 + size - 0.3, 0.2, 0.4)
    row.rect(MET4, x0 + size + 1.16, y0 - 3.4, x0 + size + 1.64, y0 + size - 0.1)
    row.rect(MET4, x0 - 1.0, y0 - 3.4, x0 + size + 1.64, y0 - 2.6)
    row.taps.append((bottom_net, x0 - 1.0, y0 - 3.0))


# guard rings and tap strips

def tap_strip(cell, kind, x0, y0, x1, y1, metal=True):
    cell.rect(TAP, x0, y0, x1, y1)
    cell.rect(LI, x0, y0, x1, y1)
    cell.rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cell.cuts(LICON, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.6)
    if metal:
        cell.rect(MET1, x0, y0, x1, y1)
        cell.cuts(MCON, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.6)


def ring(cell, kind, x0, y0, x1, y1):
    tap_strip(cell, kind, x0, y0, x1, y0 + RING_WIDTH)
    tap_strip(cell, kind, x0, y1 - RING_WIDTH, x1, y1)
    tap_strip(cell, kind, x0, y0 + RING_WIDTH, x0 + RING_WIDTH, y1 - RING_WIDTH)
    tap_strip(cell, kind, x1 - RING_WIDTH, y0 + RING_WIDTH, x1, y1 - RING_WIDTH)
    if kind == "n":
        cell.rect(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


# rows, top to bottom

# seven units (six whole, two halves) at 3.08 uA, the ptat current at ff_hot
MIRROR_CURRENT = 7 * 3.08e-6

# pmos mirror: a finger pair around each unit drain, the half units xm5 and xm8 at the ends
MIRROR_UNITS = [
    ("xm11a", "D11", "VCP"),
    ("xm3", "D3", "VBP"),
    ("xm9", "D9", "VCP"),
    ("xm10", "D10", "VBP"),
    ("xm4", "D4", "VBP"),
    ("xm11b", "D11", "VCP"),
]
mirror_stripes = ["D5", "VDD"]
mirror_gates = ["VBP"]
for instance, drain, gate in MIRROR_UNITS:
    mirror_stripes += [drain, "VDD"]
    mirror_gates += [gate, gate]
mirror_stripes.append("D8")
mirror_gates.append("VCP")

MIRROR_ROW = [
    ("xmp1", 1, 8, ["VDD", "ND"], "VBP"),
    ("xmp2", 2, 8, ["VDD", "SC"], "VBP"),
    ("xmnp", 10, 8, ["VDD", "VNC"], "VBP"),
]

MIRROR_ARRAY = [
    ("dummy", 10, 8, ["VDD", "VDD"], ["VDD"]),
    ("xm5, units, xm8", 10, 8, mirror_stripes, mirror_gates),
    ("dummy", 10, 8, ["VDD", "VDD"], ["VDD"]),
]

PMOS_ROW = [
    ("xm3c", 10, 1, ["D3", "VBP", "D3"], "VBPC"),
    ("xm4c", 10, 1, ["D4", "VBN", "D4"], "VBPC"),
    ("xm5c", 10, 1, ["D5", "NA"], "VBPC"),
    ("xm8c", 10, 1, ["D8", "VCP"], "VBPC"),
    ("xm9c", 10, 1, ["D9", "VX", "D9"], "VBPC"),
    ("xm10c", 10, 1, ["D10", "VR3", "D10"], "VBPC"),
    ("xm11c", 10, 1, ["D11", "VR3", "D11", "VR3", "D11"], "VBPC"),
    ("xmcd", 10, 8, ["VDD", "CBD"], "CBD"),
    ("xmc2", 2, 1, ["SC", "SENSE"], "VBPC"),
    ("xstart.xinvp xptat.xinvp", 0.42, 0.5, ["xstart.ENB", "VDD", "xptat.ENB"], "EN"),
    ("xctat.xinvp", 0.42, 0.5, ["VDD", "xctat.ENB"], "EN"),
    ("xi1p xi2p", 0.42, 1, ["Q1", "VDD", "Q2"], ["SENSE", "Q1"]),
    ("xmken", 0.42, 0.5, ["VDD", "NK"], "xstart.ENB"),
    ("xmk", 0.42, 2, ["NK", "VBN"], "Q2"),
    ("xptat.xoffp xoffc", 0.42, 0.15, ["VBP", "VDD", "VBPC"], "EN"),
    ("xctat.xoffp", 0.42, 0.15, ["VDD", "VCP"], "EN"),
    ("xmnl1 to xmnl4", 0.42, 20, ["VDD", None, None, None, "VNC"], ["xptat.ENB", "VSS", "VSS", "VSS"]),
    ("xls1", 0.42, 8, ["SN", "VDD"], "VBP"),
    ("xlip", 0.42, 1, ["SK", "VDD"], "SN"),
    ("xlka", 4, 1, ["VDD", "NKA"], "VBP"),
    ("xlkb", 1, 0.15, ["NKA", "NA"], "SK"),
    ("xbe", 0.42, 0.15, ["VDD", "BD"], "EN"),
    ("xbk", 0.42, 0.15, ["BD", "VDD"], "SK"),
    ("xb1p xb2p", 0.42, 1, ["BDB", "VDD", "BYP"], ["BD", "BDB"]),
]

# m1 and the eight m2 units as a 3 x 3 array over three rows, m1 in the centre
M2 = ["SR1", "D2", "SR1", "D2", "SR1"]
M1 = ["VSS", "VBN", "VSS", "VBN", "VSS"]

M_ARRAY = [
    [("xm2a", 10, 2, M2, "VBN"), ("xm2b", 10, 2, M2, "VBN"), ("xm2c", 10, 2, M2, "VBN")],
    [("xm2d", 10, 2, M2, "VBN"), ("xm1", 10, 2, M1, "VBN"), ("xm2e", 10, 2, M2, "VBN")],
    [("xm2f", 10, 2, M2, "VBN"), ("xm2g", 10, 2, M2, "VBN"), ("xm2h", 10, 2, M2, "VBN")],
]

NMOS_TOP_ROW = [
    ("xm2cas", 10, 1, ["D2", "VBP", "D2", "VBP", "D2"], "VNC"),
    ("xmcb", 10, 2, ["VSS", "VBPC", "VSS"], "VBN"),
    ("xmib", 10, 2, ["VSS", "IBP", "VSS"], "VBN"),
    ("xls2", 10, 1, ["VSS", "SN", "VSS"], "VX"),
    ("xlsc", 0.42, 0.15, ["SN", "VSS"], "xstart.ENB"),
    ("xlin", 0.42, 1, ["SK", "VSS"], "SN"),
    ("xm6", 10, 1, ["VSS", "NA", "VSS"], "VG"),
]

NMOS_MIDDLE_ROW = [
    ("xm7", 10, 1, ["S7", "VCP", "S7"], "NA"),
    ("xmnc", 1, 8, ["VSS", "VNC"], "VNC"),
    ("xmd xmn", 1, 2, ["ND", "VSS", "SENSE"], "ND"),
    ("xcs", 4, 4, ["VSS", "VSS"], "SENSE"),
    ("xbd", 0.42, 4, ["BD", "VSS"], "VBN"),
]

NMOS_BOTTOM_ROW = [
    ("xleak", 1, 0.15, ["SENSE", "VSS"], "VSS"),
    ("xclr", 0.42, 0.15, ["SENSE", "VSS"], "xstart.ENB"),
    ("xi1n xi2n", 0.42, 1, ["Q1", "VSS", "Q2"], ["SENSE", "Q1"]),
    ("xstart.xinvn xptat.xinvn", 0.42, 0.5, ["xstart.ENB", "VSS", "xptat.ENB"], "EN"),
    ("xctat.xinvn", 0.42, 0.5, ["VSS", "xctat.ENB"], "EN"),
    ("xoffn", 0.42, 0.15, ["VSS", "VBN"], "xptat.ENB"),
    ("xoffa", 0.42, 0.15, ["VSS", "NA"], "xctat.ENB"),
    ("xb1n xb2n", 0.42, 1, ["BDB", "VSS", "BYP"], ["BD", "BDB"]),
    ("xbc", 4, 6, ["VSS", "VSS"], "BD"),
]

# the spines run over the left ends of the rows, so the matched arrays start to the right of them
matched = []
mirror = Row("mirror")
place(mirror, "p", MIRROR_ROW)
matched.append((mirror, mirror.x))
place(mirror, "p", MIRROR_ARRAY)
pmos = Row("pmos")
place(pmos, "p", PMOS_ROW)
nmos_top = Row("nmos_top")
place(nmos_top, "n", NMOS_TOP_ROW)
nmos_middle = Row("nmos_middle")
place(nmos_middle, "n", NMOS_MIDDLE_ROW)
nmos_bottom = Row("nmos_bottom")
place(nmos_bottom, "n", NMOS_BOTTOM_ROW)
array_x = max(row.x for row in (nmos_top, nmos_middle, nmos_bottom))
for row, table in zip((nmos_top, nmos_middle, nmos_bottom), M_ARRAY):
    row.x = array_x
    matched.append((row, array_x))
    place(row, "n", table)

# r2 and r3 on one unit, r3 spread so that both centroids fall within 0.1 place of the middle;
# rb and r7 side by side
resistors = Row("resistors")
order = ["dummy"] + ["rb"] * 24 + ["r7"] * 13 + ["dummy"]
resistor_array(resistors, "high", 0.35, 6.75, 0.6, order,
               {"rb": ("CBD", "VBPC", "adjacent"), "r7": ("S7", "VSS", "adjacent")})
R3_PLACES = [2, 6, 11, 15, 19, 24, 28, 33, 37]
order = ["dummy"] + ["r3" if k in R3_PLACES else "r2" for k in range(40)] + ["dummy"]
matched.append((resistors, resistors.x - 0.2))
resistor_array(resistors, "high", 1.41, 30, 0.6, order,
               {"r2": ("VX", "VSS", "raised"), "r3": ("VR3", "VSS", "bridge")})

blocks = []

# ctat compensation: xccn1 to xccn15 in a block beside the m1/m2 array, xcc over them
ctat_block = gate_block("NA", 5, 3, 21.9)
mim(ctat_block, ctat_block.gate_x + 3.0, 8.0, 50, "NA", "VSS")
blocks.append(ctat_block)

# output filter: rf, the bypass switch, then xcf1 to xcf8 under xcfm
filt = Row("filter")
resistor_array(filt, "high", 0.35, 50, 0.6, ["dummy"] + ["rf"] * 60 + ["dummy"],
               {"rf": ("VR3", "VCORE", "adjacent")})
mos(filt, "n", 1, 0.15, ["VR3", "VCORE"], "BYP")
left, right = gate_bank(filt, "VCORE", 4, 22.5)
mim(filt, (left + right) / 2 - 25, -3, 50, "VCORE", "VSS")
rows = [mirror, pmos, nmos_top, nmos_middle, nmos_bottom, resistors, filt]
ARRAY_ROWS = [nmos_top, nmos_middle, nmos_bottom]
REGIONS = [("n", [mirror, pmos]), ("p", [nmos_top, nmos_middle, nmos_bottom, resistors, filt])]

# r1: six generic poly units in a column of their own, beside the rows; the dummies are bare
# poly, so that they make no device
r1 = Row("r1")
r1_units = []
for k in range(8):
    if k in (0, 7):
        r1.rect(POLY, k * 2.5, 0, k * 2.5 + 2, 195 + 2 * HEAD["generic"])
    else:
        bottom, top, r1_length = resistor(r1, "generic", k * 2.5, 2, 195)
        r1_units.append((k * 2.5 + 1, bottom, top))
series_chain(r1, r1_units, r1_length, "SR1", "VSS", "adjacent")
R1_WIDTH = 7 * 2.5 + 2


# assembly
# between two rows lies a channel: one met2 track per net for the gate pins of the row above,
# the ring sides, then one track per net for the source and drain pins of the row below, so that
# no met1 stub crosses another. a net with more than one track, or a port, gets a met3 spine over
# the left of the rows.

# antenna jumps: the gate of xoffa would see the whole xctat.ENB spine, and the l = 0.15 gates of xbk
# and xlkb the whole of their met2 track, so those pieces reach the rest of their net one metal higher,
# after the drains that discharge them are joined
SPINE_JUMPS = ["xctat.ENB"]
TRACK_JUMPS = [(2, "upper", "SK")]

DEVICE_LAYERS = {NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA1, MET2, NSDM, PSDM, NPC, RPM}


def device_extent(row):
    boxes = [p.bounding_box() for p in row.cell.polygons if (p.layer, p.datatype) in DEVICE_LAYERS]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def unique(nets):
    return list(dict.fromkeys(nets))


def build(path):
    top = Row("nelda_core")
    count = len(rows)

    # channel contents
    lower = [unique(n for n, x, y, d in rows[i].pins if d == "up") for i in range(count)] + [[]]
    upper = [[]] + [unique(n for n, x, y, d in rows[i].pins if d == "down") for i in range(count)]
    upper[count] = unique(upper[count] + [n for n, x, y, d in r1.pins])
    # the channels inside the m1/m2 array get one height, so that its rows sit at one pitch
    padding = [0] * (count + 1)
    inside = [rows.index(row) for row in ARRAY_ROWS[1:]]
    most = max(len(upper[i]) + len(lower[i]) for i in inside)
    for i in inside:
        padding[i] = (most - len(upper[i]) - len(lower[i])) * TRACK_PITCH
    ring_sides = {i: [] for i in range(count + 1)}
    for kind, members in REGIONS:
        first, last = rows.index(members[0]), rows.index(members[-1])
        ring_sides[first].append((first, "top"))
        ring_sides[last + 1].insert(0, (last, "bottom"))

    # vertical stack, from the top down; any height that r1 needs beyond the rows goes above the
    # last channel
    def stack(extra):
        tracks, ring_y, offsets = {}, {}, []
        y = -(RING_WIDTH + 0.3)
        for i in range(count + 1):
            if i == count:
                y -= extra
                channel_top = y
            y -= MARGIN
            for net in upper[i]:
                y -= TRACK_PITCH
                tracks[(i, "upper", net)] = y
            for index, side in ring_sides[i]:
                y -= 0.6
                ring_y[(index, side)] = y - RING_WIDTH / 2
                y -= RING_WIDTH
            y -= 0.4 + padding[i]
            for net in lower[i]:
                y -= TRACK_PITCH
                tracks[(i, "lower", net)] = y
            y -= MARGIN + RUNG_ROOM
            if i < count:
                x0, y0, x1, y1 = device_extent(rows[i])
                offsets.append(y - y1)
                y = y - y1 + y0 - RUNG_ROOM
        return tracks, ring_y, offsets, channel_top + 1.0, y - 0.3 - RING_WIDTH

    # gate blocks stand beside the m1/m2 array, between the ring's top side and the tracks below the
    # array; the channels inside the array grow until they fit
    outer_top = 0.0
    extents = [device_extent(block) for block in blocks]
    block_height = max((y1 - y0 for x0, y0, x1, y1 in extents), default=0)
    first, last = rows.index(ARRAY_ROWS[0]), rows.index(ARRAY_ROWS[-1])
    while True:
        tracks, ring_y, offsets, r1_y, outer_bottom = stack(0)
        excess = r1_y + r1_length + 2.0 - (outer_top - RING_WIDTH - 1.0)
        if excess > 0:
            tracks, ring_y, offsets, r1_y, outer_bottom = stack(excess)
        band_top = ring_y[(first, "top")] - RING_WIDTH / 2 - 0.55
        band_bottom = max([tracks[(last + 1, "lower", net)] + 0.3 for net in lower[last + 1]]
                          + [offsets[last + 1] + device_extent(rows[last + 1])[3] + 2.0])
        shortage = block_height - (band_top - band_bottom)
        if shortage <= 0:
            break
        for i in inside:
            padding[i] += snap(shortage / len(inside) + 0.005)

    # across: outer ring, r1, region rings round the rows
    r1_x = RING_WIDTH + 0.5
    rows_x = r1_x + R1_WIDTH + 0.5 + RING_WIDTH + 0.7
    region_left = rows_x - 0.7 - RING_WIDTH
    array_right = rows_x + max(device_extent(row)[2] for row in ARRAY_ROWS)
    placed = []
    x = array_right + 1.5
    for block, (x0, y0, x1, y1) in zip(blocks, extents):
        placed.append((block, x - x0, band_top - y1))
        x += x1 - x0 + 1.5
    region_right = max(rows_x + max(device_extent(row)[2] for row in rows), x - 1.5) + 0.7 + RING_WIDTH
    outer_right = region_right + 1.25

    for i, row in enumerate(rows):
        top.cell.add(gdstk.Reference(row.cell, (rows_x, offsets[i])))
    top.cell.add(gdstk.Reference(r1.cell, (r1_x, r1_y)))

    pins = []
    for i, row in enumerate(rows):
        for net, x, y, direction in row.pins:
            channel, group = (i, "lower") if direction == "up" else (i + 1, "upper")
            pins.append((net, rows_x + x, offsets[i] + y, channel, group))
    for net, x, y, direction in r1.pins:
        pins.append((net, r1_x + x, r1_y + y, count, "upper"))
    taps = [(net, rows_x + x, offsets[i] + y) for i, row in enumerate(rows) for net, x, y in row.taps]

    # gate blocks: the tap strips meet the ring's right side, and the gates rise to the met4 lead of
    # the mim above them
    for block, block_x, block_y in placed:
        top.cell.add(gdstk.Reference(block.cell, (block_x, block_y)))
        taps += [(net, block_x + x, block_y + y) for net, x, y in block.taps]
        for y in block.straps:
            top.rect(MET1, block_x + block.width - 0.5, block_y + y - 0.25, region_right - RING_WIDTH / 2,
                     block_y + y + 0.25)
        lead = next(y for net, x, y in block.taps if net == block.net)
        x, y = block_x + block.gate_x, block_y + lead
        top.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        top.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        top.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # region rings and their tap strips; a pin joins each ring to its net's track below its top side
    for kind, members in REGIONS:
        first, last = rows.index(members[0]), rows.index(members[-1])
        ring(top, kind, region_left, ring_y[(last, "bottom")] - RING_WIDTH / 2,
             region_right, ring_y[(first, "top")] + RING_WIDTH / 2)
        for i in range(first, last + 1):
            x0, y0, x1, y1 = device_extent(rows[i])
            end = array_right + 0.5 if rows[i] in ARRAY_ROWS and blocks else region_right - RING_WIDTH
            for low in (offsets[i] + y1 + 0.9, offsets[i] + y0 - 1.4):
                tap_strip(top, kind, region_left + RING_WIDTH, low, end, low + 0.5, metal=False)
        pins.append(("VDD" if kind == "n" else "VSS", region_left + RING_WIDTH / 2,
                     ring_y[(first, "top")], first, "lower"))

    # tracks, stubs and spines
    spans = {}
    for net, x, y, channel, group in pins:
        spans.setdefault((channel, group, net), []).append(x)
    groups = {}
    for channel, group, net in spans:
        groups.setdefault(net, []).append((channel, group, net))
    spined = [net for net in groups if len(groups[net]) > 1 and net not in PORTS]
    spined += unique(net for net, x, y in taps if net not in spined + PORTS)
    spine_x = {net: rows_x + 0.5 + k * PORT_PITCH for k, net in enumerate(PORTS)}
    spine_x.update({net: rows_x + 0.5 + len(PORTS) * PORT_PITCH + k * SPINE_PITCH
                    for k, net in enumerate(spined)})

    lane = max(spine_x.values()) + SPINE_WIDTH / 2 - rows_x
    assert all(lane + 0.3 < x for row, x in matched), lane

    for key, xs in spans.items():
        y = tracks[key]
        low, high = min(xs), max(xs)
        if key[2] in spine_x:
            low, high = min(low, spine_x[key[2]]), max(high, spine_x[key[2]])
        if key in TRACK_JUMPS:
            cut = min(xs) - 1.0
            top.rect(MET2, low - 0.25, y - TRACK_WIDTH / 2, cut - 0.7, y + TRACK_WIDTH / 2)
            top.rect(MET3, cut - 1.1, y - 0.2, cut + 0.2, y + 0.2)
            for via in (cut - 0.9, cut):
                top.rect(VIA2, via - 0.1, y - 0.1, via + 0.1, y + 0.1)
            low = cut - 0.2
        top.rect(MET2, low - 0.25, y - TRACK_WIDTH / 2, high + 0.25, y + TRACK_WIDTH / 2)

    for net, x, y, channel, group in pins:
        track = tracks[(channel, group, net)]
        top.rect(MET1, x - STUB_WIDTH / 2, min(y, track), x + STUB_WIDTH / 2, max(y, track))
        top.rect(VIA1, x - 0.075, track - 0.075, x + 0.075, track + 0.075)
        top.rect(MET1, x - 0.16, track - 0.16, x + 0.16, track + 0.16)

    for net, x in spine_x.items():
        ys = [tracks[key] for key in groups.get(net, [])] + [y for n, tx, y in taps if n == net]
        high = outer_top - 0.5 if net in PORTS else max(ys) + 0.3
        low = min(ys) - 0.3
        if net in BOTTOM_PORTS:
            high, low = max(ys) + 0.3, outer_bottom + 0.5
        if net in SPINE_JUMPS:
            top.rect(MET3, x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, low + 1.2)
            top.rect(MET4, x - 0.3, low + 0.4, x + 0.3, low + 3.0)
            for via in (low + 0.7, low + 2.7):
                top.rect(VIA3, x - 0.1, via - 0.1, x + 0.1, via + 0.1)
            low += 2.4
        top.rect(MET3, x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
        for key in groups.get(net, []):
            top.rect(VIA2, x - 0.1, tracks[key] - 0.1, x + 0.1, tracks[key] + 0.1)
        for n, tx, y in taps:
            if n == net:
                top.rect(MET4, min(tx, x - 0.3), y - 0.4, max(tx, x + 0.3), y + 0.4)
                top.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        if net in PORTS:
            end = low + 0.8 if net in BOTTOM_PORTS else high
            top.rect(MET3_PIN, x - SPINE_WIDTH / 2, end - 0.8, x + SPINE_WIDTH / 2, end)
            top.cell.add(gdstk.Label(net, (snap(x), snap(end - 0.4)), layer=MET3_PIN[0],
                                     texttype=MET3_PIN[1]))

    ring(top, "p", 0, outer_bottom, outer_right, outer_top)

    # mirror source line: the units draw their current evenly along the met2 VDD track, so the far
    # unit sees half the track's resistance times the whole current
    sources = [x for net, x, y, channel, group in pins if (net, channel, group) == ("VDD", 0, "lower")]
    length = max(sources) - spine_x["VDD"]
    ohms = 0.125 * length / TRACK_WIDTH
    drop = ohms * MIRROR_CURRENT / 2
    print(f"mirror source line: {length:.0f} um of met2, {ohms:.0f} ohm, {drop * 1e3:.2f} mV at "
          f"{MIRROR_CURRENT * 1e6:.1f} uA")

    top.cell.flatten()
    library = gdstk.Library("nelda_core", unit=1e-6, precision=1e-9)
    library.add(top.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    height = outer_top - outer_bottom
    print(f"{path}: {outer_right:.1f} x {height:.1f} um, {outer_right * height:.0f} um2")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/nelda_core.gds", type=pathlib.Path)
    build(parser.parse_args().out)
