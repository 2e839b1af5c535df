import argparse
import pathlib

import gdstk

from kit import (DIFF, GATE_Y, HEAD, LI, LICON, MCON, MET1, MET2, MET2_PIN, MET3, MET3_PIN, MET4, NPC, NSDM, NWELL, POLY,
                 PSDM, RING_WIDTH, RPM, SHEET, CUT, TAP, VIA1, VIA2, VIA3, Block, gate_capacitor, high_po_layers,
                 mim, mos, place, resistor, ring, snap, strap, tap_strip, via1, via2, via3)

STUB_WIDTH = 0.23
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.3
SPINE_PITCH = 0.7
SPINE_WIDTH = 0.4
PORT_PITCH = 0.9
MARGIN = 0.2

# a tap strip runs above and below every row, because the latch-up rules (LU.2, LU.3) want every
# diffusion within 15 um of a tap
RUNG_ROOM = 0.3

PORTS = ["EN", "VDD", "VSS", "IBP", "VCORE", "VG", "VX"]

# the output leaves at the bottom edge next to the filter, and the code at the bottom edge below the tree
BOTTOM_PORTS = ["VCORE"]
TRIM = [f"TRIM{bit}" for bit in range(6)]


# resistor arrays

def series_chain(row, units, total, first, last, style, taps=None):
    # units: (x centre, bottom head y, top head y), joined at alternate ends.
    # adjacent: met1 straps on the heads, for neighbours only.
    # raised: met1 straps 0.8 um past the heads, so that a strap can pass a unit of another chain.
    # bridge: met2 straps on the heads, and the chain ends and taps leave through met2 past the raised straps.
    for i in range(len(units) - 1):
        at_top = i % 2 == 0
        (xa, ba, ta), (xb, bb, tb) = units[i], units[i + 1]
        y = ta if at_top else ba
        if style == "bridge":
            via1(row, xa, y, 2)
            via1(row, xb, y, 2)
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
            via1(row, x, y, 2)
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
    for i, net in (taps or {}).items():
        x, bottom, top = units[i + 1]
        at_top = i % 2 == 0
        chain_end(x, top if at_top else bottom, net, "up" if at_top else "down")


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
    for name, (first, last, style, *taps) in chains.items():
        series_chain(row, units[name], total, first, last, style, *taps)

    x1 = x0 + len(order) * (width + gap) - gap
    high_po_layers(row, x0, 0, x1, total)
    row.x = x1 + 1.5


# rows, top to bottom

# the ptat current of a whole unit at ff_hot
UNIT_CURRENT = 3.08e-6

# pmos mirror: fingers of w = 10 in pairs that share a source stripe, so that each unit's two fingers
# sit mirrored about the middle; the half units xm5 and xm8 take the two middle fingers
MIRROR_FINGERS = [
    ("xm11a", "D11", "VCP"), ("xm3", "D3", "VBP"), ("xm9", "D9", "VCP"), ("xm10", "D10", "VBP"),
    ("xm4", "D4", "VBP"), ("xm11b", "D11", "VCP"), ("xm5", "D5", "VBP"),
    ("xm8", "D8", "VCP"), ("xm11b", "D11", "VCP"), ("xm4", "D4", "VBP"), ("xm10", "D10", "VBP"),
    ("xm9", "D9", "VCP"), ("xm3", "D3", "VBP"), ("xm11a", "D11", "VCP"),
]
MIRROR_ISLAND_GAP = 0.4

MIRROR_ROW = [
    ("xmp1", 1, 8, ["VDD", "ND"], "VBP"),
    ("xmp2", 2, 8, ["VDD", "SC"], "VBP"),
    ("xmnp", 10, 8, ["VDD", "VNC"], "VBP"),
]


def mirror_array(row):
    mos(row, "p", 10, 8, ["VDD", "VDD"], ["VDD"], gap=MIRROR_ISLAND_GAP)
    left = row.x
    for k in range(0, len(MIRROR_FINGERS), 2):
        (_, drain_a, gate_a), (_, drain_b, gate_b) = MIRROR_FINGERS[k:k + 2]
        mos(row, "p", 10, 8, [drain_a, "VDD", drain_b], [gate_a, gate_b], gap=MIRROR_ISLAND_GAP)
    right = row.x - MIRROR_ISLAND_GAP
    mos(row, "p", 10, 8, ["VDD", "VDD"], ["VDD"], gap=MIRROR_ISLAND_GAP)
    return left, right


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
    ("xtp1 xtp2", 0.5, 20, ["VDD", None, "TD"], "VBP"),
    ("xlip", 0.42, 1, ["SK", "VDD"], "SN"),
    ("xlka", 6, 1, ["VDD", "NKA"], "VBP"),
    ("xlkb", 1, 0.15, ["NKA", "NA"], "SK"),
    ("xbe", 0.42, 0.15, ["VDD", "BD"], "EN"),
    ("xbk", 0.42, 0.15, ["BD", "VDD"], "SK"),
    ("xb1p xb2p", 0.42, 1, ["BDB", "VDD", "BYP"], ["BD", "BDB"]),
    ("xb3p", 0.42, 0.15, ["BYPB", "VDD"], "BYP"),
]

# long devices
PMOS_LONG_ROW = [
    ("xmnl1 to xmnl4", 0.42, 20, ["VDD", None, None, None, "VNC"], ["xptat.ENB", "VSS", "VSS", "VSS"]),
    ("xtc1 xtc2", 0.5, 10, ["VDD", None, "TD"], "VCP"),
    ("xls1", 0.42, 8, ["SN", "VDD"], "VBP"),
    ("xlc1 to xlc4", 0.42, 15, ["VDD", None, None, None, "LD"], ["xstart.ENB", "VSS", "VSS", "VSS"]),
]

# m1 and the eight m2 units as a 3 x 3 array over three rows, m1 in the centre
M2 = ["SR1", "D2", "SR1", "D2", "SR1"]
M1 = ["VSS", "VBN", "VSS", "VBN", "VSS"]
M_DUMMY = ("dummy", 10, 2, ["VSS", "VSS"], "VSS")

M_ARRAY = [
    [M_DUMMY, ("xm2a", 10, 2, M2, "VBN"), ("xm2b", 10, 2, M2, "VBN"), ("xm2c", 10, 2, M2, "VBN"), M_DUMMY],
    [M_DUMMY, ("xm2d", 10, 2, M2, "VBN"), ("xm1", 10, 2, M1, "VBN"), ("xm2e", 10, 2, M2, "VBN"), M_DUMMY],
    [M_DUMMY, ("xm2f", 10, 2, M2, "VBN"), ("xm2g", 10, 2, M2, "VBN"), ("xm2h", 10, 2, M2, "VBN"), M_DUMMY],
]

NMOS_TOP_ROW = [
    ("xm2cas", 10, 1, ["D2", "VBP", "D2", "VBP", "D2"], "VNC"),
    ("xmcb", 10, 2, ["VSS", "VBPC", "VSS"], "VBN"),
    ("xmib", 10, 2, ["VSS", "IBP", "VSS"], "VBN"),
    ("xls2", 10, 1, ["VSS", "SN", "VSS"], "VX"),
    ("xlsc", 0.42, 0.15, ["SN", "VSS"], "xstart.ENB"),
    ("xlin", 0.42, 1, ["SK", "VSS"], "SN"),
    ("xm6", 10, 1, ["VSS", "NA", "VSS"], "VG"),
    ("xtd", 2, 8, ["TD", "VSS"], "TD"),
]

NMOS_MIDDLE_ROW = [
    ("xm7", 10, 1, ["S7", "VCP", "S7"], "NA"),
    ("xmnc", 1, 8, ["VSS", "VNC"], "VNC"),
    ("xmd xmn", 1, 2, ["ND", "VSS", "SENSE"], "ND"),
    ("xcs", 10, 1.6, ["VSS", "VSS"], "SENSE"),
    ("xld", 3.78, 1, ["LD", "VSS"], "LD"),
    ("xbc", 9.4, 12, ["VSS", "VSS"], "BD"),
]

NMOS_BOTTOM_ROW = [
    ("xleak", 0.42, 1, ["SENSE", "VSS"], "LD"),
    ("xclr", 0.42, 0.15, ["SENSE", "VSS"], "xstart.ENB"),
    ("xi1n xi2n", 0.42, 1, ["Q1", "VSS", "Q2"], ["SENSE", "Q1"]),
    ("xstart.xinvn xptat.xinvn", 0.42, 0.5, ["xstart.ENB", "VSS", "xptat.ENB"], "EN"),
    ("xctat.xinvn", 0.42, 0.5, ["VSS", "xctat.ENB"], "EN"),
    ("xoffn", 0.42, 0.15, ["VSS", "VBN"], "xptat.ENB"),
    ("xoffa", 0.42, 0.15, ["VSS", "NA"], "xctat.ENB"),
    ("xb1n xb2n", 0.42, 1, ["BDB", "VSS", "BYP"], ["BD", "BDB"]),
    ("xb3n", 0.42, 0.15, ["BYPB", "VSS"], "BYP"),
    ("xbd", 2, 16, ["BD", "VSS"], "TD"),
]


# trim string and tree

STRING_PITCH = 2.01
SWITCH_W = 1.68
RAISE = SWITCH_W - 0.42
STRING_Y = 4.9 + RAISE
LEVEL_Y = [1.02 + RAISE + k * TRACK_PITCH for k in range(6)]
JOG_Y = 4.3 + RAISE
BITS = 6


def gate_track_y(net):
    bit, complement = int(net[-1]), net.startswith("TRIMB")
    return GATE_Y - 0.55 - (2 * bit + (0 if complement else 1)) * TRACK_PITCH


def tap_net(k):
    return "VR3" if k == 63 else f"S{k}"


def trim_tree():
    # the 63 string units sit over 63 places; switch pair k of level l takes place (2k + 1) 2^l - 1, so
    # that each level's nets never overlap and share one met2 track above the switches
    tree = Block("tree")
    centre = lambda place: place * STRING_PITCH + 0.705

    # string: serpentine, so that every tap reaches the gap left of its unit at the bottom
    units = []
    for k in range(63):
        x = k * STRING_PITCH
        bottom, top, total = resistor(tree, "high", x, 1.41, 1.3)
        units.append((x + 0.705, STRING_Y + bottom, STRING_Y + top))
    for polygon in [p for p in tree.cell.polygons]:
        polygon.translate(0, STRING_Y)
    string_top = STRING_Y + total
    high_po_layers(tree, 0, STRING_Y, 62 * STRING_PITCH + 1.41, string_top)
    for k in range(1, 63):
        (xa, ba, ta), (xb, bb, tb) = units[k - 1], units[k]
        y = ta if k % 2 == 0 else ba
        tree.rect(MET1, xa - 0.3, y - 0.25, xb + 0.3, y + 0.25)
    tap_x = [k * STRING_PITCH - 0.3 for k in range(64)]
    for k in range(64):
        x = tap_x[k]
        if k == 0:
            y = units[0][2]
            tree.rect(MET1, x - 0.1, y - 0.25, units[0][0], y + 0.25)
        elif k == 63:
            y = units[62][1]
            tree.rect(MET1, units[62][0], y - 0.25, x + 0.1, y + 0.25)
            tree.rect(MET1, x - 0.1, JOG_Y - 0.1, x + 0.1, string_top)
            tree.pin("VR3", x, string_top, "up")
            continue
        else:
            y = units[k][2] if k % 2 == 0 else units[k][1]
        tree.rect(MET1, x - 0.1, JOG_Y - 0.1, x + 0.1, y)
    tree.pin("S0", units[0][0], units[0][2], "up")

    # switches
    string_pins = list(tree.pins)
    stripes = {}
    for level in range(BITS):
        for k in range(64 >> (level + 1)):
            place = (2 * k + 1) * (1 << level) - 1
            tree.x = centre(place) - 0.585
            low = tap_net(2 * k) if level == 0 else f"N{level}_{2 * k}"
            high = tap_net(2 * k + 1) if level == 0 else f"N{level}_{2 * k + 1}"
            out = "VT" if level == BITS - 1 else f"N{level + 1}_{k}"
            mos(tree, "n", SWITCH_W, 0.15, [low, out, high], [f"TRIMB{level}", f"TRIM{level}"])
            stripes[place] = (level, low, out, high)
    tree.pins = string_pins + [pin for pin in tree.pins if pin[3] == "down"]

    # level tracks: a switch's inputs and output rise to the track of their net's level
    ends = {}
    for place, (level, low, out, high) in stripes.items():
        c = centre(place)
        for x, net in ((c - 0.44, low), (c, out), (c + 0.44, high)):
            if level == 0 and net != out:
                tap = tap_x[2 * (place // 2) + (net == high)]
                tree.rect(MET1, x - 0.115, SWITCH_W, x + 0.115, JOG_Y + 0.1)
                tree.rect(MET1, min(x, tap) - 0.115, JOG_Y - 0.1, max(x, tap) + 0.115, JOG_Y + 0.1)
                continue
            track = BITS - 1 if net == "VT" else int(net[1]) - 1
            y = LEVEL_Y[track]
            tree.rect(MET1, x - 0.115, SWITCH_W, x + 0.115, y + 0.16)
            via1(tree, x, y)
            ends.setdefault(net, []).append(x)
    right = 63 * STRING_PITCH + 0.6
    ends["VT"].append(right)
    for net, xs in ends.items():
        y = LEVEL_Y[BITS - 1 if net == "VT" else int(net[1]) - 1]
        tree.rect(MET2, min(xs) - 0.16, y - 0.15, max(xs) + 0.16, y + 0.15)
    via1(tree, right, LEVEL_Y[-1])
    tree.rect(MET1, right - 0.115, LEVEL_Y[-1], right + 0.115, string_top)
    tree.pin("VT", right, string_top, "up")

    # gate tracks; the top two bits drive so few gates that each gate's piece of its track joins the
    # rest through met3, to keep the met2 antenna ratio
    gates, hops = {}, {}
    for net, x, y, direction in [pin for pin in tree.pins if pin[3] == "down"]:
        gates.setdefault(net, []).append(x)
        if net in ("TRIM4", "TRIM5"):
            hops.setdefault(net, []).append(x)
        track = gate_track_y(net)
        tree.rect(MET1, x - 0.115, track, x + 0.115, y)
        via1(tree, x, track)
    tree.pins = [pin for pin in tree.pins if pin[3] == "up"]

    # complements of the code: the pmos of every inverter in one n-well at the left, the nmos beside it
    inverter = Block("inverters")
    inverter.x = 0
    for bit in range(BITS):
        mos(inverter, "p", 0.42, 0.15, ["VDD", f"TRIMB{bit}"], f"TRIM{bit}", gap=0.3)
    pmos_right = inverter.x - 0.3
    inverter.x = pmos_right + 1.0
    for bit in range(BITS):
        mos(inverter, "n", 0.42, 0.15, [f"TRIMB{bit}", "VSS"], f"TRIM{bit}", gap=0.3)
    width = inverter.x - 0.3
    drops = -0.6 - TRACK_PITCH * 0.5
    origin = drops - BITS * TRACK_PITCH - width
    tree.paste(inverter, origin, 0)
    tree.rect(NWELL, origin - 0.9, -1.0, origin + pmos_right + 0.18, 1.5)
    tap_strip(tree, "n", origin - 0.6, -0.6, origin - 0.3, 1.1)
    via1(tree, origin - 0.45, 0.9)

    # inverter tracks above the devices: vdd, vss, then one per complement
    supply_y = {"VDD": 1.02, "VSS": 1.48}
    for bit in range(BITS):
        supply_y[f"TRIMB{bit}"] = 1.94 + bit * TRACK_PITCH
    spans = {"VDD": [origin - 0.45]}
    ends = {}
    for net, x, y, direction in inverter.pins:
        x += origin
        if direction == "up":
            track = supply_y[net]
            tree.rect(MET1, x - 0.115, y, x + 0.115, track + 0.16)
            via1(tree, x, track)
            spans.setdefault(net, []).append(x)
        else:
            track = gate_track_y(net)
            tree.rect(MET1, x - 0.115, track, x + 0.115, y)
            via1(tree, x, track)
            gates[net].append(x)
            if net in hops:
                ends[net] = max(ends.get(net, x), x)
    for bit in range(BITS):
        x = drops - bit * TRACK_PITCH
        net = f"TRIMB{bit}"
        spans[net].append(x)
        via1(tree, x, supply_y[net])
        tree.rect(MET1, x - 0.115, gate_track_y(net), x + 0.115, supply_y[net])
        via1(tree, x, gate_track_y(net))
        gates[net].append(x)

    # vdd and vss rise at the far left; the code leaves at the bottom right
    bottom = gate_track_y("TRIM5") - 0.5
    for k, net in enumerate(("VDD", "VSS")):
        x = origin - 1.4 - k * 0.5
        spans[net].append(x)
        via1(tree, x, supply_y[net])
        tree.rect(MET1, x - 0.115, supply_y[net], x + 0.115, string_top)
        tree.pin(net, x, string_top, "up")
    tree.code = []
    for bit in range(BITS):
        net = f"TRIM{bit}"
        x = right + 1.0 + bit * 0.6
        y = gate_track_y(net)
        gates[net].append(x)
        via1(tree, x, y)
        tree.rect(MET1, x - 0.115, bottom, x + 0.115, y)
        tree.code.append((net, x, bottom))

    for net, xs in spans.items():
        y = supply_y[net]
        tree.rect(MET2, min(xs) - 0.16, y - 0.15, max(xs) + 0.16, y + 0.15)
    for net, xs in gates.items():
        y = gate_track_y(net)
        cuts = sorted([c for x in hops.get(net, []) for c in (x - 0.8, x + 0.8)]
                      + ([ends[net] + 0.8] if net in ends else []))
        edges = [min(xs) - 0.16] + [e for c in cuts for e in (c - 0.2, c + 0.2)] + [max(xs) + 0.16]
        for start, stop in zip(edges[::2], edges[1::2]):
            tree.rect(MET2, start, y - 0.15, stop, y + 0.15)
        for c in cuts:
            tree.rect(MET3, c - 0.6, y - 0.165, c + 0.6, y + 0.165)
            for cut in (c - 0.4, c + 0.4):
                tree.rect(VIA2, cut - 0.1, y - 0.1, cut + 0.1, y + 0.1)
                tree.rect(MET2, cut - 0.185, y - 0.14, cut + 0.185, y + 0.14)

    shift = -min(p.bounding_box()[0][0] for p in tree.cell.polygons)
    for polygon in tree.cell.polygons:
        polygon.translate(shift, 0)
    tree.pins = [(net, x + shift, y, direction) for net, x, y, direction in tree.pins]
    tree.code = [(net, x + shift, y) for net, x, y in tree.code]
    return tree


# the spines run over the left ends of the rows, so the matched arrays start to the right of them
matched = []
mirror = Block("mirror")
place(mirror, "p", MIRROR_ROW)
mirror.x = max(mirror.x, 30.0)
matched.append((mirror, mirror.x))
mirror_start = mirror.x
mirror_span = mirror_array(mirror)

# the sources of the mirror and its dummies rise through via stacks to a met4 strap above the row, so
# they take no track there. each stripe gets one stack and a narrow tooth of the strap, because metal
# beside the gates adds to vcp, which the phase margin of the ctat loop cannot spare
def on_strap(pin):
    net, x, y, direction = pin
    return net == "VDD" and direction == "up" and x > mirror_start


strap_sources = sorted(x for net, x, y, direction in mirror.pins if on_strap((net, x, y, direction)))
mirror.pins = [pin for pin in mirror.pins if not on_strap(pin)]
for x in strap_sources:
    via1(mirror, x, 8.0)
    via2(mirror, x, 8.0, 2)
    via3(mirror, x, 8.0, 2)

pmos = Block("pmos")
place(pmos, "p", PMOS_ROW)
pmos_long = Block("pmos_long")
place(pmos_long, "p", PMOS_LONG_ROW)
nmos_top = Block("nmos_top")
place(nmos_top, "n", NMOS_TOP_ROW)
nmos_middle = Block("nmos_middle")
place(nmos_middle, "n", NMOS_MIDDLE_ROW)
nmos_bottom = Block("nmos_bottom")
place(nmos_bottom, "n", NMOS_BOTTOM_ROW)
array_x = max(row.x for row in (nmos_top, nmos_middle, nmos_bottom))
for row, table in zip((nmos_top, nmos_middle, nmos_bottom), M_ARRAY):
    row.x = array_x
    matched.append((row, array_x))
    place(row, "n", table)

# r2 and r3 on one unit with both centroids at the middle; rb and r7 side by side
resistors = Block("resistors")
order = ["dummy"] + ["rb"] * 24 + ["r7"] * 13 + ["dummy"]
resistor_array(resistors, "high", 0.35, 6.75, 0.6, order,
               {"rb": ("CBD", "VBPC", "adjacent"), "r7": ("S7", "VSS", "adjacent")})
R3_PLACES = [2, 6, 10, 14, 18, 23, 27, 31, 35]
order = ["dummy"] + ["r3" if k in R3_PLACES else "r2" for k in range(38)] + ["dummy"]
matched.append((resistors, resistors.x - 0.2))
resistor_array(resistors, "high", 1.41, 32.15, 0.6, order,
               {"r2": ("VX", "VSS", "raised"), "r3": ("VR3", "VSS", "bridge", {0: "S0"})})

blocks = []

# ctat compensation: xccn1 to xccn15 in a block beside the m1/m2 array, xcc over them
ctat_block = gate_capacitor("ctat", "NA", 5, 3, 21.9)
mim(ctat_block, ctat_block.gate_x + 3.0, 8.0, 50, "NA", "VSS")
blocks.append(ctat_block)

# output filter: rf, the bypass switch beside its dummy, then xcf1 to xcf8 under xcfm
filt = Block("filter")
resistor_array(filt, "high", 0.35, 50, 0.6, ["dummy"] + ["rf"] * 60 + ["dummy"],
               {"rf": ("VT", "VCORE", "adjacent")})
mos(filt, "n", 1, 0.15, ["VT", "VCORE"], "BYP", gap=0.4)
mos(filt, "n", 0.5, 0.15, ["VCORE", "VCORE"], "BYPB")
cf = gate_capacitor("cf", "VCORE", 4, 2, 22.5, bottom_strip=False)
cf_x = filt.x
filt.paste(cf, cf_x, 0)
filt.pin("VCORE", cf_x + cf.gate_x, GATE_Y, "down")
filt.pin("VSS", cf_x + cf.width - 0.145, 22.5 + 20.75, "up")
mim(filt, cf_x + cf.width / 2 - 25, -3, 50, "VCORE", "VSS")
filt.x = cf_x + cf.width + 1.0

tree = trim_tree()

rows = [mirror, pmos, pmos_long, nmos_top, nmos_middle, nmos_bottom, resistors, filt, tree]
ARRAY_ROWS = [nmos_top, nmos_middle, nmos_bottom]
REGIONS = [("n", [mirror, pmos, pmos_long]), ("p", [nmos_top, nmos_middle, nmos_bottom, resistors, filt, tree])]

# r1: twelve generic poly units of its own beside the resistor and filter rows, clear of their
# high-po implant; the dummies are bare poly, so that they make no device
R1_UNITS = 12
R1_LENGTH = 97.5
r1 = Block("r1")
r1_units = []
for k in range(R1_UNITS + 2):
    if k in (0, R1_UNITS + 1):
        r1.rect(POLY, k * 2.5, 0, k * 2.5 + 2, R1_LENGTH + 2 * HEAD["generic"])
    else:
        bottom, top, r1_length = resistor(r1, "generic", k * 2.5, 2, R1_LENGTH)
        r1_units.append((k * 2.5 + 1, bottom, top))
series_chain(r1, r1_units, r1_length, "SR1", "VSS", "adjacent")
R1_BESIDE = [resistors, filt]


# assembly
# between two rows lies a channel: one met2 track per net for the gate pins of the row above,
# the ring sides, then one track per net for the source and drain pins of the row below, so that
# no met1 stub crosses another. a net with more than one track, or a port, gets a met3 spine over
# the left of the rows.

# antenna jumps: the gate of xoffa would see the whole xctat.ENB spine, and the l = 0.15 gates of xbk,
# xlkb and xb3p the whole of their met2 track, so those pieces reach the rest of their net one metal higher,
# after the drains that discharge them are joined
SPINE_JUMPS = ["xctat.ENB", "BYPB"]
TRACK_JUMPS = [(2, "upper", "SK"), (2, "upper", "BYP")]

DEVICE_LAYERS = {NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA1, MET2, NSDM, PSDM, NPC, RPM}


def mirror_current(rows_x, x, left, right):
    # a source stripe inside the mirror feeds two fingers of half a unit each; the end stripes feed dummies
    if left + rows_x + 1.0 < x < right + rows_x - 1.0:
        return UNIT_CURRENT
    return 0.0


def device_extent(row):
    boxes = [p.bounding_box() for p in row.cell.polygons if (p.layer, p.datatype) in DEVICE_LAYERS]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def unique(nets):
    return list(dict.fromkeys(nets))


# the tracks of these pairs never lie on neighbouring heights where their spans meet. byp and bypb would
# couple onto the core output past the filter, bd onto bdb slows the timer's first inverter, and vcp
# beside vbp takes about 0.04 deg off the phase margin of the ctat loop
APART = [{"BD", "BDB"}, {"VCP", "VBP"}, {"BYP", "VCORE"}, {"BYPB", "VCORE"}, {"BYP", "VT"}, {"BYPB", "VT"}]


def pack(nets, spans):
    # first fit in order of the left ends: tracks of nets whose spans do not meet share a height
    levels = []
    for net in sorted(nets, key=lambda net: spans[net][0]):
        low, high = spans[net]

        def meets(level):
            return any(low < spans[other][1] + 0.3 and spans[other][0] < high + 0.3 for other in level)

        def near(level):
            return any({net, other} in APART and low < spans[other][1] + 2.0 and spans[other][0] < high + 2.0
                       for other in level)

        for k, level in enumerate(levels):
            neighbours = levels[max(k - 1, 0):k] + levels[k + 1:k + 2]
            if not meets(level) and not any(near(other) for other in neighbours):
                level.append(net)
                break
        else:
            if levels and near(levels[-1]):
                levels.append([])
            levels.append([net])
    return levels


def build(path, levels=None, lanes=None, say=print):
    top = Block("nelda_core")
    count = len(rows)

    # channel contents
    lower = [unique(n for n, x, y, d in rows[i].pins if d == "up") for i in range(count)] + [[]]
    upper = [[]] + [unique(n for n, x, y, d in rows[i].pins if d == "down") for i in range(count)]
    below_filter = rows.index(filt) + 1
    upper[below_filter] = unique(upper[below_filter] + [n for n, x, y, d in r1.pins])

    # below the filter, BYP and BYPB lie together two tracks from VCORE, with VSS and VT between as a shield
    pair = ["BYP", "BYPB", "VSS", "VT"]
    upper[below_filter] = pair + [net for net in upper[below_filter] if net not in pair]
    # the channels inside the m1/m2 array get one height, so that its rows sit at one pitch
    if levels is None:
        levels = {(i, group): [[net] for net in nets[i]]
                  for group, nets in (("upper", upper), ("lower", lower)) for i in range(count + 1)}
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

    # vertical stack, from the top down
    def stack():
        tracks, ring_y, offsets = {}, {}, []
        y = -(RING_WIDTH + 0.3)
        for i in range(count + 1):
            y -= MARGIN
            for level in levels[(i, "upper")]:
                y -= TRACK_PITCH
                for net in level:
                    tracks[(i, "upper", net)] = y
            for index, side in ring_sides[i]:
                # the rung below the last row keeps the tap space to the ring
                y -= 1.0 if upper[i] or i < count else 2.0
                ring_y[(index, side)] = y - RING_WIDTH / 2
                y -= RING_WIDTH
            y -= 0.4 + padding[i]
            for level in levels[(i, "lower")]:
                y -= TRACK_PITCH
                for net in level:
                    tracks[(i, "lower", net)] = y
            y -= MARGIN + RUNG_ROOM
            if i < count:
                x0, y0, x1, y1 = device_extent(rows[i])
                offsets.append(y - y1)
                y = y - y1 + y0 - RUNG_ROOM
        return tracks, ring_y, offsets, y - 0.3 - RING_WIDTH

    # gate blocks stand beside the m1/m2 array, between the ring's top side and the tracks below the
    # array; the channels inside the array grow until they fit. r1 hangs below them beside the
    # resistor and filter rows, and the channel between those rows grows until it fits
    outer_top = 0.0
    extents = [device_extent(block) for block in blocks]
    block_height = max((y1 - y0 for x0, y0, x1, y1 in extents), default=0)
    first, last = rows.index(ARRAY_ROWS[0]), rows.index(ARRAY_ROWS[-1])
    r1_first, r1_last = rows.index(R1_BESIDE[0]), rows.index(R1_BESIDE[-1])
    r1_height = device_extent(r1)[3]
    for attempt in range(100):
        tracks, ring_y, offsets, outer_bottom = stack()
        band_top = ring_y[(first, "top")] - RING_WIDTH / 2 - 0.55
        band_bottom = max([tracks[(last + 1, "lower", net)] + 0.3 for net in lower[last + 1]]
                          + [offsets[last + 1] + device_extent(rows[last + 1])[3] + 2.0])
        shortage = block_height - (band_top - band_bottom)
        if shortage > 0:
            for i in inside:
                padding[i] += snap(shortage / len(inside) + 0.005)
            continue
        r1_top = band_bottom - 1.5 if blocks else offsets[r1_first] + device_extent(rows[r1_first])[3]
        r1_y = r1_top - r1_height
        shortage = offsets[r1_last] + device_extent(rows[r1_last])[1] - r1_y
        if shortage <= 0:
            break
        padding[r1_last] += snap(shortage + 0.005)
    else:
        raise SystemExit("the gate blocks and r1 do not fit beside their rows")

    # across: outer ring, region rings round the rows, r1 beside its rows
    rows_x = RING_WIDTH + 0.65 + RING_WIDTH + 0.7
    region_left = rows_x - 0.7 - RING_WIDTH
    r1_x = rows_x + max(device_extent(row)[2] for row in R1_BESIDE) + 1.5
    array_right = rows_x + max(device_extent(row)[2] for row in ARRAY_ROWS)
    placed = []
    x = array_right + 1.5
    for block, (x0, y0, x1, y1) in zip(blocks, extents):
        placed.append((block, x - x0, band_top - y1))
        x += x1 - x0 + 1.5
    region_right = max(rows_x + max(device_extent(row)[2] for row in rows), x - 1.5,
                       r1_x + device_extent(r1)[2]) + 0.7 + RING_WIDTH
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
        pins.append((net, r1_x + x, r1_y + y, below_filter, "upper"))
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
            end = region_right - RING_WIDTH
            if rows[i] in ARRAY_ROWS and blocks:
                end = array_right + 0.5
            elif rows[i] in R1_BESIDE:
                end = r1_x - 1.0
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
    spined = [net for net in spined if net not in ("BYP", "BYPB")] + ["BYP", "BYPB"]
    spine_x = {net: rows_x + 0.5 + k * PORT_PITCH for k, net in enumerate(PORTS)}

    # spines whose heights do not overlap share a column. VCP and NA keep columns of their own with a
    # free column on each side, because the phase margin of the ctat loop has almost nothing to spare
    # for wiring capacitance on them. BD, a free column, BDB, BYP and BYPB take the last five columns.
    # a spine is taken to reach across the whole group of each of its tracks, so that packing a group
    # never brings two spines of one column together
    bands = {}
    for (i, group, net), y in tracks.items():
        low, high = bands.get((i, group), (y, y))
        bands[(i, group)] = min(low, y), max(high, y)

    def height(net):
        ys = [y for key in groups.get(net, []) for y in bands[key[:2]]] + [y for n, tx, y in taps if n == net]
        return min(ys) - 0.3, max(max(ys) + 0.3, min(ys) + 2.7)

    columns = [[], [(0, 0, "VCP")], [], [(0, 0, "NA")], []]
    for net in sorted(spined[:-2], key=lambda net: -height(net)[1]):
        if net in ("VCP", "NA", "BD", "BDB") or lanes:
            continue
        low, high = height(net)
        for column in columns:
            if column and column[0][2] not in ("VCP", "NA") and all(
                    high + 1.0 < other_low or other_high + 1.0 < low for other_low, other_high, _ in column):
                column.append((low, high, net))
                break
        else:
            columns.append([(low, high, net)])
    columns += [[(0, 0, "BD")], [], [(0, 0, "BDB")], [(0, 0, "BYP")], [(0, 0, "BYPB")]]

    # a packed drawing keeps the columns of the drawing it was packed from, so that the spans stay put
    valid = True
    if lanes:
        columns = [[(*height(net), net) for net in lane] for lane in lanes]
        for column in columns:
            for low, high, net in column:
                if any(other != net and not (high + 1.0 < other_low or other_high + 1.0 < low)
                       for other_low, other_high, other in column):
                    valid = False
    lanes = [[net for low, high, net in column] for column in columns]
    for k, column in enumerate(columns):
        for low, high, net in column:
            spine_x[net] = rows_x + 0.5 + len(PORTS) * PORT_PITCH + k * SPINE_PITCH

    # the next packing starts from each track's extent in this drawing, and a drawing is kept only if
    # no height holds two tracks that meet
    extents = {}
    for key, xs in spans.items():
        low, high = min(xs), max(xs)
        if key[2] in spine_x:
            low, high = min(low, spine_x[key[2]]), max(high, spine_x[key[2]])
        extents[key] = (low - 0.35, high + 0.35)
    packed = {}
    for (i, group), current in levels.items():
        nets = [net for level in current for net in level]
        if (i, group) == (below_filter, "upper"):
            # the shield order below the filter stays as it is
            packed[(i, group)] = [[net] for net in nets]
        else:
            packed[(i, group)] = pack(nets, {net: extents[(i, group, net)] for net in nets})
        for level in current:
            for a in level:
                for b in level:
                    (a0, a1), (b0, b1) = extents[(i, group, a)], extents[(i, group, b)]
                    if a < b and a0 < b1 + 0.3 and b0 < a1 + 0.3:
                        valid = False

    lane = max(spine_x.values()) + SPINE_WIDTH / 2 - rows_x
    assert all(lane + 0.3 < x for row, x in matched), lane
    say(f"spine lane: {lane:.1f} um, {len(columns)} columns for {len(spined)} nets")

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

    # two vias on a stub wherever no other stub of the channel comes within a micron
    neighbours = {}
    for net, x, y, channel, group in pins:
        neighbours.setdefault(channel, []).append(x)
    for net, x, y, channel, group in pins:
        track = tracks[(channel, group, net)]
        top.rect(MET1, x - STUB_WIDTH / 2, min(y, track), x + STUB_WIDTH / 2, max(y, track))
        room = sum(abs(other - x) < 1.0 for other in neighbours[channel]) == 1
        via1(top, x, track, 2 if room else 1)
        twins = [other for n, other, _, c, g in pins if (n, c, g) == (net, channel, group) and 0 < other - x < 0.7]
        for other in twins:
            top.rect(MET1, x, track - 0.16, other, track + 0.16)
            top.rect(MET2, x, track - 0.16, other, track + 0.16)

    for net, x in spine_x.items():
        ys = [tracks[key] for key in groups.get(net, [])] + [y for n, tx, y in taps if n == net]
        high = outer_top - 0.5 if net in PORTS else max(ys) + 0.3
        low = min(ys) - 0.3
        if net in BOTTOM_PORTS:
            high, low = max(ys) + 0.3, outer_bottom + 0.5
        if net in SPINE_JUMPS:
            top.rect(MET3, x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, low + 1.2)
            top.rect(MET4, x - 0.3, low + 0.4, x + 0.3, low + 2.2)
            for via in (low + 0.7, low + 1.9):
                top.rect(VIA3, x - 0.1, via - 0.1, x + 0.1, via + 0.1)
            low += 1.6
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

    # the code's pins drop in met2 across the rings to the bottom edge
    index = rows.index(tree)
    for net, x, y in tree.code:
        x, y = rows_x + x, offsets[index] + y
        via1(top, x, y)
        top.rect(MET2, x - 0.16, outer_bottom, x + 0.16, y)
        top.rect(MET2_PIN, x - 0.16, outer_bottom, x + 0.16, outer_bottom + 0.8)
        top.cell.add(gdstk.Label(net, (snap(x), snap(outer_bottom + 0.4)), layer=MET2_PIN[0],
                                 texttype=MET2_PIN[1]))

    # mirror source strap: met4 over the channel above the row, fed from the vdd spine at its left end,
    # with a tooth down each source stripe
    y0, y1 = offsets[0] + 10.5, offsets[0] + 13.5
    feed = rows_x + mirror_start - 0.5
    strap_right = rows_x + device_extent(mirror)[2]
    top.rect(MET4, spine_x["VDD"] - 0.3, y0, strap_right, y1)
    via3(top, spine_x["VDD"], (y0 + y1) / 2, 4)
    for x in strap_sources:
        top.rect(MET4, rows_x + x - 0.3, offsets[0] + 7.4, rows_x + x + 0.3, y0)

    # every finger draws half a unit's current from its source stripe, and the strap carries the sum of
    # what lies beyond each point
    left, right = mirror_span
    sources = [rows_x + x for x in strap_sources]
    width = y1 - y0
    drop, drops, previous = 0.0, {}, feed
    for k, x in enumerate(sources):
        beyond = sum(mirror_current(rows_x, s, left, right) for s in sources[k:])
        drop += SHEET[MET4] * (x - previous) / width * beyond
        drops[x] = drop
        previous = x
    inside = [drops[x] for x in sources if left + rows_x <= x <= right + rows_x]
    say(f"mirror source strap: {strap_right - feed:.0f} um of met4, {width:g} um wide, "
        f"{SHEET[MET4] * (strap_right - feed) / width:.2f} ohm; at {UNIT_CURRENT * 1e6:.2f} uA a unit the "
        f"mirror's sources sit {min(inside) * 1e3:.4f} to {max(inside) * 1e3:.4f} mV below the feed, "
        f"{(max(inside) - min(inside)) * 1e3:.4f} mV apart")

    top.cell.flatten()
    library = gdstk.Library("nelda_core", unit=1e-6, precision=1e-9)
    library.add(top.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    height = outer_top - outer_bottom
    say(f"{path}: {outer_right:.1f} x {height:.1f} um, {outer_right * height:.0f} um2")
    return packed, lanes, valid


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/nelda_core.gds", type=pathlib.Path)
    out = parser.parse_args().out

    # the first drawing sets the spine columns and the second packs the tracks against them. the loop
    # ends once a drawing packs to itself
    levels, lanes = None, None
    for attempt in range(4):
        packed, lanes, valid = build(out, levels, lanes, say=lambda text: None)
        if valid and packed == levels:
            break
        levels = packed
    else:
        raise SystemExit("the track packing does not settle")
    build(out, levels, lanes)
