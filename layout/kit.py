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
MET2_PIN = (69, 16)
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

# sheet resistance (ohm/sq) and via resistance (ohm a cut), from magic's sky130A tech file
SHEET = {LI: 12.8, MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047}
CUT = {MCON: 9.3, VIA1: 4.5, VIA2: 3.41, VIA3: 3.41}

GAP = 0.29
GATE_Y = -0.55
ISLAND_GAP = 1.0
RING_WIDTH = 0.6
HEAD = {"high": 2.08, "generic": 2.15}


def snap(value):
    return round(value / 0.005) * 0.005


class Block:
    # a cell with a cursor; pins are (net, x, y, direction), taps are met4 leads (net, x, y)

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

    def paste(self, other, dx, dy):
        for polygon in other.cell.polygons:
            self.cell.add(polygon.copy().translate(dx, dy))
        for label in other.cell.labels:
            self.cell.add(label.copy().translate(dx, dy))


def via1(block, x, y, count=1):
    # count cuts side by side along x
    x, y = snap(x), snap(y)
    span = (count - 1) * 0.32
    for k in range(count):
        cx = x - span / 2 + k * 0.32
        block.rect(VIA1, cx - 0.075, y - 0.075, cx + 0.075, y + 0.075)
    block.rect(MET1, x - span / 2 - 0.16, y - 0.16, x + span / 2 + 0.16, y + 0.16)
    block.rect(MET2, x - span / 2 - 0.16, y - 0.16, x + span / 2 + 0.16, y + 0.16)


def cut_column(block, x, y, count, cut, lower, upper):
    # count cuts one over the other along y, with their pads on the metals below and above
    x, y = snap(x), snap(y)
    span = (count - 1) * 0.4
    for k in range(count):
        cy = y - span / 2 + k * 0.4
        block.rect(cut, x - 0.1, cy - 0.1, x + 0.1, cy + 0.1)
    for layer in (lower, upper):
        block.rect(layer, x - 0.2, y - span / 2 - 0.2, x + 0.2, y + span / 2 + 0.2)


def via2(block, x, y, count=1):
    cut_column(block, x, y, count, VIA2, MET2, MET3)


def via3(block, x, y, count=1):
    cut_column(block, x, y, count, VIA3, MET3, MET4)


# transistors

def stripe_contact(block, x, w):
    x = snap(x)
    block.cuts(LICON, x - 0.085, 0.09, x + 0.085, w - 0.09, 0.17, 0.34)
    block.rect(LI, x - 0.085, 0, x + 0.085, w)
    block.cuts(MCON, x - 0.085, 0.09, x + 0.085, w - 0.09, 0.17, 0.36)
    block.rect(MET1, x - 0.115, 0, x + 0.115, w)


def gate_contacts(block, x0, x1):
    count = min(4, max(1, int((x1 - x0 - 0.17) / 0.34 + 1e-6) + 1))
    left = snap((x0 + x1) / 2 - ((count - 1) * 0.34 + 0.17) / 2)
    for i in range(count):
        x = left + i * 0.34
        block.rect(LICON, x, GATE_Y - 0.085, x + 0.17, GATE_Y + 0.085)
    return left, left + (count - 1) * 0.34 + 0.17


def gate_pin(block, net, x, y=GATE_Y):
    x = snap(x)
    block.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    block.rect(MET1, x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    block.pin(net, x, y, "down")


def gate_row(block, left, right):
    block.rect(LI, left - 0.08, GATE_Y - 0.085, right + 0.08, GATE_Y + 0.085)
    block.rect(NPC, left - 0.1, GATE_Y - 0.185, right + 0.1, GATE_Y + 0.185)


def mos(block, kind, w, l, stripes, gates, pin_finger=None, gap=ISLAND_GAP):
    # stripes: source/drain nets left to right (None leaves a stripe of a stack uncontacted);
    # gates: one net for a common gate bar, or one net per finger
    fingers = len(stripes) - 1
    pitch = l + GAP
    x0 = block.x
    width = fingers * pitch + GAP
    block.rect(DIFF, x0, 0, x0 + width, w)
    # an implant gap under the implant space is filled up to the next device
    reach = gap if gap < 0.63 else 0.125
    block.rect(NSDM if kind == "n" else PSDM, x0 - 0.125, -0.125, x0 + width + reach, w + 0.125)

    for k, net in enumerate(stripes):
        if net is not None:
            x = x0 + GAP / 2 + k * pitch
            stripe_contact(block, x, w)
            block.pin(net, x, w, "up")

    if isinstance(gates, str):
        block.rect(POLY, x0 + 0.1, GATE_Y - 0.25, x0 + width - 0.1, GATE_Y + 0.25)
        spans = []
        for k in range(fingers):
            gx = x0 + GAP + k * pitch
            block.rect(POLY, gx, GATE_Y, gx + l, w + 0.15)
            if l >= 0.27:
                spans.append(gate_contacts(block, gx + 0.1, gx + l - 0.1))
            else:
                spans.append(gate_contacts(block, gx + l / 2 - 0.085, gx + l / 2 + 0.085))
        gate_row(block, spans[0][0], spans[-1][1])
        if pin_finger is None:
            pin_finger = (fingers - 1) // 2
        gate_pin(block, gates, x0 + GAP + pin_finger * pitch + l / 2)
    elif l < 0.27:
        # two short gates of their own: each head leans outwards, so that the heads keep the poly space
        assert fingers == 2
        block.rect(NPC, x0 + GAP - 0.225, GATE_Y - 0.185, x0 + width - GAP + 0.225, GATE_Y + 0.185)
        for k, net in enumerate(gates):
            gx = x0 + GAP + k * pitch
            head = gx + l - 0.27 if k == 0 else gx
            block.rect(POLY, gx, GATE_Y, gx + l, w + 0.15)
            block.rect(POLY, head, GATE_Y - 0.25, head + 0.27, GATE_Y + 0.25)
            centre = head + 0.135
            block.rect(LICON, centre - 0.085, GATE_Y - 0.085, centre + 0.085, GATE_Y + 0.085)
            block.rect(LI, centre - 0.085, GATE_Y - 0.165, centre + 0.085, GATE_Y + 0.165)
            gate_pin(block, net, centre)
    else:
        for k, net in enumerate(gates):
            gx = x0 + GAP + k * pitch
            block.rect(POLY, gx, GATE_Y - 0.25, gx + l, w + 0.15)
            gate_row(block, *gate_contacts(block, gx + 0.1, gx + l - 0.1))
            gate_pin(block, net, gx + l / 2)

    block.x = x0 + width + gap
    return x0, x0 + width


def place(block, kind, table):
    for instances, w, l, stripes, gates in table:
        mos(block, kind, w, l, stripes, gates)


# gate capacitor: tiers of w = 20 gates between tap strips. the sources run up through the strips into
# the tier above, and a met2 drop on the first finger joins the gates of every tier

def gate_capacitor(name, net, fingers, tiers, pitch, bottom_strip=True):
    block = Block(name)
    for tier in range(tiers):
        island = Block("island")
        mos(island, "n", 20, 20, ["VSS"] * (fingers + 1), net, pin_finger=0)
        y = tier * pitch
        block.paste(island, 0, y)
        for pin_net, x, pin_y, direction in island.pins:
            if direction == "down":
                via1(block, x, GATE_Y + y)
                block.gate_x = x
            else:
                reach = pitch if tier < tiers - 1 else 21
                block.rect(MET1, x - 0.115, y + 20, x + 0.115, y + reach)
        tap_strip(block, "p", 0, y + 20.5, island.x - ISLAND_GAP, y + 21)
    width = island.x - ISLAND_GAP
    block.straps = [tier * pitch + 20.75 for tier in range(tiers)]
    if bottom_strip:
        tap_strip(block, "p", 0, -1.5, width, -1.0)
        block.straps.append(-1.25)
    block.rect(MET2, block.gate_x - 0.16, GATE_Y, block.gate_x + 0.16, GATE_Y + (tiers - 1) * pitch)
    block.width = width
    block.net = net
    return block


# poly resistors

def resistor_head(block, kind, x0, edge, width, sign):
    # contact head at one end; edge is the end of the poly, sign points into the body
    def band(a, b):
        return min(edge + sign * a, edge + sign * b), max(edge + sign * a, edge + sign * b)

    if kind == "high":
        low, high = band(0.08, 2.08)
        for sx in [x0 + 0.255, x0 + width - 0.445] if width > 1 else [x0 + width / 2 - 0.095]:
            block.rect(LICON, sx, low, sx + 0.19, high)
        low, high = band(0, 2.16)
        block.rect(LI, x0, low, x0 + width, high)
        low, high = band(0.03, 2.135)
    else:
        low, high = band(0.08, 0.25)
        block.cuts(LICON, x0 + 0.1, low, x0 + width - 0.1, high, 0.17, 0.34)
        block.rect(LI, x0, low, x0 + width, high)
        low, high = band(0.08, 2.065)
        block.rect(LI, x0 + 0.08, low, x0 + width - 0.08, high)
        low, high = band(-0.02, 0.35)
        block.rect(NPC, x0 + 0.135, low, x0 + width - 0.135, high)
        low, high = band(0.02, 2.125)
    block.cuts(MCON, x0 + 0.06, low + 0.03, x0 + width - 0.06, high - 0.03, 0.17, 0.36)
    block.rect(MET1, x0 + 0.05, low, x0 + width - 0.05, high)
    return (low + high) / 2


def resistor(block, kind, x0, width, length):
    total = length + 2 * HEAD[kind]
    block.rect(POLY, x0, 0, x0 + width, total)
    block.rect(POLYRES, x0, HEAD[kind], x0 + width, HEAD[kind] + length)
    bottom = resistor_head(block, kind, x0, 0, width, 1)
    top = resistor_head(block, kind, x0, total, width, -1)
    return bottom, top, total


def high_po_layers(block, x0, y0, x1, y1):
    block.rect(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    block.rect(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    block.rect(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def strap(block, layer, x0, x1, y, width=0.4):
    block.rect(layer, min(x0, x1) - 0.2, y - width / 2, max(x0, x1) + 0.2, y + width / 2)


# capacitors

def mim(block, x0, y0, size, top_net, bottom_net):
    # met4 top plate leaves to the left at mid-height; the bottom plate is contacted at the right
    # and led back under the capacitor in met4, so both reach their spines at the left
    block.rect(CAPM, x0, y0, x0 + size, y0 + size)
    block.rect(MET3, x0 - 0.2, y0 - 0.2, x0 + size + 1.84, y0 + size + 0.2)
    block.cuts(VIA3, x0 + 0.3, y0 + 0.3, x0 + size - 0.3, y0 + size - 0.3, 0.2, 1.0)
    block.rect(MET4, x0 + 0.195, y0 + 0.195, x0 + size - 0.195, y0 + size - 0.195)
    block.rect(MET4, x0 - 1.0, y0 + size / 2 - 1.0, x0 + 1.0, y0 + size / 2 + 1.0)
    block.taps.append((top_net, x0 - 1.0, y0 + size / 2))

    block.cuts(VIA3, x0 + size + 1.2, y0 + 0.3, x0 + size + 1.6, y0 + size - 0.3, 0.2, 0.4)
    block.rect(MET4, x0 + size + 1.16, y0 - 3.4, x0 + size + 1.64, y0 + size - 0.1)
    block.rect(MET4, x0 - 1.0, y0 - 3.4, x0 + size + 1.64, y0 - 2.6)
    block.taps.append((bottom_net, x0 - 1.0, y0 - 3.0))


# taps and guard rings

def tap_strip(block, kind, x0, y0, x1, y1, metal=True):
    block.rect(TAP, x0, y0, x1, y1)
    block.rect(LI, x0, y0, x1, y1)
    block.rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    block.cuts(LICON, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.6)
    if metal:
        block.rect(MET1, x0, y0, x1, y1)
        block.cuts(MCON, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.6)


def ring(block, kind, x0, y0, x1, y1):
    tap_strip(block, kind, x0, y0, x1, y0 + RING_WIDTH)
    tap_strip(block, kind, x0, y1 - RING_WIDTH, x1, y1)
    tap_strip(block, kind, x0, y0 + RING_WIDTH, x0 + RING_WIDTH, y1 - RING_WIDTH)
    tap_strip(block, kind, x1 - RING_WIDTH, y0 + RING_WIDTH, x1, y1 - RING_WIDTH)
    if kind == "n":
        block.rect(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
