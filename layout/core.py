#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}
GRID = 0.005

# RULES AND PITCHES
END = 0.29  # diffusion beyond the gate, one contact wide
GATE_DROP = 0.40  # diffusion bottom to the centre of the gate contact below it
DEVICE_GAP = 0.40
RING = 0.29  # tap ring width
RING_CLEAR = 0.50  # inner edge of a ring to anything inside
TRACK = 0.50  # pitch of met2 tracks in a channel
SPINE = 0.50  # pitch of the met1 spines left of the rows
CLEAR = 0.35  # devices to the nearest track centre
SD = 0.45  # source and drain strip between gates
ISLAND_GAP = 0.3
TRACK_PITCH = 0.6
STRIP_PITCH = 1.0
HEAD = 2.08  # poly beyond the resistor marker at each end
PAIRS = [("x", "y"), ("dp", "dn"), ("xb", "yb"), ("q", "qb"), ("sq", "sqb"), ("inp", "inn"), ("outp", "outn")]


# PRIMITIVES
def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def label(cell, text, x, y, layer="met1"):
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def cuts(cell, layer, x, y0, y1, size=0.17, pitch=0.34):
    """A column of square cuts centred on x, filling y0 to y1."""
    count = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    start = (y0 + y1 - size - (count - 1) * pitch) / 2
    # Snap one edge of each cut and add the size, because snapping both edges of an off-grid cut can round them
    # apart by a grid step and leave it 0.165 um wide.
    left = snap(x - size / 2)
    for index in range(count):
        bottom = snap(start + index * pitch)
        box(cell, layer, left, bottom, left + size, bottom + size)
    return start, start + (count - 1) * pitch + size


def cut_box(cell, layer, x0, y0, x1, y1, size=0.17, pitch=0.36):
    """Square cuts centred in a box, in a column or a row along its longer side."""
    along_y = y1 - y0 >= x1 - x0
    low, high = (y0, y1) if along_y else (x0, x1)
    count = int((high - low - size) / pitch + 1e-6) + 1
    start = snap((low + high - size - (count - 1) * pitch) / 2)
    middle = snap(((x0 + x1) if along_y else (y0 + y1)) / 2 - size / 2)
    for index in range(count):
        position = start + index * pitch
        if along_y:
            box(cell, layer, middle, position, middle + size, position + size)
        else:
            box(cell, layer, position, middle, position + size, middle + size)


def via(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def contact(cell, x, y0, y1):
    """Diffusion or tap contact column from licon to met1 between y0 and y1; returns the met1 top."""
    low, high = cuts(cell, "licon", x, y0, y1)
    box(cell, "li1", x - 0.085, low - 0.085, x + 0.085, high + 0.085)
    low, high = cuts(cell, "mcon", x, low - 0.085, high + 0.085, pitch=0.36)
    box(cell, "met1", x - 0.13, low - 0.06, x + 0.13, high + 0.06)
    return high + 0.06


def mos(cell, x, y, w, l, pmos=False, implant=True):
    """One finger, gate vertical: diffusion from (x, y), contacts up on met1 at both ends, gate contact below.

    Returns the x of the left contact, gate and right contact, the met1 top of the contacts, the gate pad
    bottom and the right edge of the diffusion.
    """
    right = x + 2 * END + l
    gate = x + END + l / 2
    box(cell, "diff", x, y, right, y + w)
    if implant:
        box(cell, "psdm" if pmos else "nsdm", x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    ends = (x + 0.145, right - 0.145)
    for middle in ends:
        top = contact(cell, middle, y + 0.06, y + w - 0.06)

    pad = y - GATE_DROP
    half = max(l / 2, 0.135)
    box(cell, "poly", gate - l / 2, pad, gate + l / 2, y + w + 0.13)
    box(cell, "poly", gate - half, pad - 0.165, gate + half, pad + 0.165)
    box(cell, "licon", gate - 0.085, pad - 0.085, gate + 0.085, pad + 0.085)
    box(cell, "npc", gate - half - 0.05, pad - 0.185, gate + half + 0.05, pad + 0.185)
    box(cell, "li1", gate - 0.085, pad - 0.17, gate + 0.085, pad + 0.17)
    box(cell, "mcon", gate - 0.085, pad - 0.085, gate + 0.085, pad + 0.085)
    box(cell, "met1", gate - 0.13, pad - 0.145, gate + 0.13, pad + 0.145)
    return {"left": ends[0], "gate": gate, "right": ends[1], "top": top, "bottom": pad - 0.145, "end": right}


def ring(cell, x0, y0, x1, y1, pmos=False):
    """Tap ring around the box (x0, y0, x1, y1), on tap and li1 only so metal crosses it; n+ in an n-well for pmos.

    Returns the centre of its one mcon, at the top left corner.
    """
    for left, bottom, right, top in ((x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                                     (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)):
        box(cell, "tap", left, bottom, right, top)
        box(cell, "nsdm" if pmos else "psdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        if right - left > top - bottom:
            box(cell, "li1", left + 0.06, bottom + 0.06, right - 0.06, top - 0.06)
            for index in range(int((right - left - 0.8) / 0.51)):
                centre = left + 0.4 + 0.085 + index * 0.51
                box(cell, "licon", centre - 0.085, bottom + 0.06, centre + 0.085, top - 0.06)
        else:
            box(cell, "li1", left + 0.06, bottom - RING + 0.06, right - 0.06, top + RING - 0.06)
            cuts(cell, "licon", (left + right) / 2, bottom + 0.4, top - 0.4, pitch=0.51)
    if pmos:
        box(cell, "nwell", x0 - RING - 0.2, y0 - RING - 0.2, x1 + RING + 0.2, y1 + RING + 0.2)
    corner = x0 - RING / 2, y1 + RING / 2
    box(cell, "mcon", corner[0] - 0.085, corner[1] - 0.085, corner[0] + 0.085, corner[1] + 0.085)
    box(cell, "met1", corner[0] - 0.13, corner[1] - 0.145, corner[0] + 0.13, corner[1] + 0.145)
    return corner


class Channel:
    """Horizontal met2 tracks, with met1 stubs down or up to them.

    Nets joined by spaces share one track, and "-" leaves a track empty. A net listed twice gets a second track
    with no stubs, and both its tracks shield the whole channel. The two nets of a pair get tracks and stubs of
    the same length.
    """

    def __init__(self, cell, top, tracks):
        self.cell = cell
        self.track = {}
        self.shields = []
        for index, names in enumerate(tracks):
            level = top - index * TRACK
            for net in names.split():
                if net == "-":
                    continue
                if net in self.track:
                    self.shields.append((net, level))
                else:
                    self.track[net] = level
        self.bottom = top - (len(tracks) - 1) * TRACK
        self.reach = {}

    def join(self, net, x, y):
        level = self.track[net]
        reach = level
        for pair in PAIRS:
            if net in pair and all(name in self.track for name in pair):
                reach = max((self.track[name] for name in pair), key=lambda end: abs(end - y))
        box(self.cell, "met1", x - 0.13, min(y, reach), x + 0.13, max(y, reach))
        via(self.cell, x, level)
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = min(low, x), max(high, x)

    def close(self, spines):
        """Draw the tracks, from the net's spine where it has one, and return the spine vias."""
        reach = {net: (spines.get(net, low), high) for net, (low, high) in self.reach.items()}
        for pair in PAIRS:
            if all(net in reach for net in pair):
                low = min(reach[net][0] for net in pair)
                high = max(reach[net][1] for net in pair)
                for net in pair:
                    reach[net] = low, high
        widest = min(low for low, _ in reach.values()), max(high for _, high in reach.values())
        for net, _ in self.shields:
            reach[net] = widest
        ends = []
        for net, level, (low, high) in [(net, self.track[net], span) for net, span in reach.items()] + \
                [(net, level, widest) for net, level in self.shields]:
            if net in spines:
                via(self.cell, spines[net], level)
                ends.append((net, level))
            box(self.cell, "met2", low - 0.16, level - 0.13, high + 0.16, level + 0.13)
        return ends


def spines(cell, xs, ends, ports):
    """Vertical met1 spines through every via listed in ends; ports get a label at the spine's middle."""
    for net, x in xs.items():
        levels = [level for name, level in ends if name == net]
        if not levels:
            continue
        box(cell, "met1", x - 0.13, min(levels) - 0.16, x + 0.13, max(levels) + 0.16)
        if net in ports:
            label(cell, net, x, (min(levels) + max(levels)) / 2)


# ROWS
def row(cell, x, y, devices, pmos):
    """Devices (w, l, left net, gate net, right net) side by side from x with their diffusions' bottoms on y.

    Returns the contact pins (net, x, met1 top), the gate pins (net, x, met1 bottom) and the row's right edge.
    """
    up, down = [], []
    tallest = max(w for w, *_ in devices)
    start = x
    for w, l, left, gate, right in devices:
        pins = mos(cell, x, y, w, l, pmos, implant=False)
        up += [(left, pins["left"], pins["top"]), (right, pins["right"], pins["top"])]
        down.append((gate, pins["gate"], pins["bottom"]))
        x = pins["end"] + DEVICE_GAP
    box(cell, "psdm" if pmos else "nsdm", start - 0.125, y - 0.125, x - DEVICE_GAP + 0.125, y + tallest + 0.125)
    return up, down, x - DEVICE_GAP


def group(cell, x, top, rows, supply, pmos, spine_x):
    """Rows inside one tap ring, each with its contact channel above and its gate channel below.

    rows holds (contact tracks, devices, gate tracks) from the top down. Returns the spine vias and the bottom.
    """
    inner_top = top - RING
    y = inner_top - RING_CLEAR - 0.13
    right = x
    channels = []
    for upper, devices, lower in rows:
        above = Channel(cell, y, upper)
        tallest = max(w for w, *_ in devices)
        base = above.bottom - CLEAR - tallest
        up, down, end = row(cell, x, base, devices, pmos)
        below = Channel(cell, base - GATE_DROP - 0.145 - CLEAR, lower)
        for net, px, py in up:
            above.join(net, px, py)
        for net, px, py in down:
            below.join(net, px, py)
        channels += [above, below]
        right = max(right, end)
        y = below.bottom - TRACK
    inner_bottom = y + TRACK - 0.13 - RING_CLEAR
    corner = ring(cell, x - RING_CLEAR, inner_bottom, right + RING_CLEAR, inner_top, pmos)
    channels[0].join(supply, *corner)
    ends = [end for channel in channels for end in channel.close(spine_x)]
    return ends, inner_bottom - RING


def spine_positions(x, nets):
    """Spine x positions leftwards from x, in the order given; a "-" leaves a place empty."""
    return {net: x - (index + 1) * SPINE for index, net in enumerate(nets.split()) if net != "-"}


def dummy(w, l, net):
    return (w, l, net, net, net)


# LATCH
def latch(library):
    cell = library.new_cell("latch")
    x = 0.0
    # The StrongARM sits in two groups of its own, between the clock and SR logic above and below, so that x, y, dp
    # and dn stay short. Its two sides mirror each other in every row, channel and spine order.
    nets = "inp inn vssa vdda tail ck enb en - clk - qb xb - dp - x - y - dn - yb q"
    spine_x = spine_positions(x - RING_CLEAR - RING - 0.6, nets)

    logic_p = [
        (0.84, 0.15, "vdda", "en", "enb"),
        (1.68, 0.15, "vdda", "clk", "c1"),
        (3.36, 0.25, "c1", "enb", "ck"),
        (0.84, 0.25, "qb", "q", "sqb"),
        (0.84, 0.15, "sqb", "xb", "vdda"),
        (0.84, 0.15, "vdda", "yb", "sq"),
        (0.84, 0.25, "sq", "qb", "q"),
    ]
    ends_logic_p, bottom = group(cell, x, 0.0, [
        ("vdda c1 enb ck qb sqb sq q".split(), logic_p, "en - clk - enb q xb - yb qb".split()),
    ], "vdda", True, spine_x)

    # Each matched pair is split in two and drawn ABBA between dummies.
    core_p = [
        (0.84, 0.25, "xb", "x", "vdda"), dummy(1, 0.5, "vdda"),
        (0.42, 0.15, "vdda", "ck", "dp"), (0.42, 0.15, "vdda", "ck", "x"),
        (1, 0.5, "vdda", "y", "x"), (1, 0.5, "y", "x", "vdda"), (1, 0.5, "vdda", "x", "y"), (1, 0.5, "x", "y", "vdda"),
        (0.42, 0.15, "y", "ck", "vdda"), (0.42, 0.15, "dn", "ck", "vdda"),
        dummy(1, 0.5, "vdda"), (0.84, 0.25, "vdda", "y", "yb"),
    ]
    ends_core_p, bottom = group(cell, x, bottom - 1.8, [
        ("vdda xb - dp - x - y - dn - yb vdda".split(), core_p, "ck vdda x - y vdda".split()),
    ], "vdda", True, spine_x)

    # The cross-coupled nfets share no terminal, so a dummy in the middle gives dn the neighbour that dp has at the
    # ends.
    core_n = [
        (0.42, 0.15, "xb", "x", "vssa"), dummy(1, 0.5, "vssa"),
        (1, 0.5, "dp", "y", "x"), (1, 0.5, "y", "x", "dn"), dummy(1, 0.5, "vssa"),
        (1, 0.5, "dn", "x", "y"), (1, 0.5, "x", "y", "dp"),
        dummy(1, 0.5, "vssa"), (0.42, 0.15, "vssa", "y", "yb"),
    ]
    pair = [dummy(2, 0.5, "vssa"), (2, 0.5, "tail", "inp", "dp"), (2, 0.5, "dn", "inn", "tail"),
            (2, 0.5, "tail", "inn", "dn"), (2, 0.5, "dp", "inp", "tail"), dummy(2, 0.5, "vssa")]
    ends_core_n, bottom = group(cell, x, bottom - 1.4, [
        ("vssa xb - dp - x - y - dn - yb vssa".split(), core_n, "vssa x - y vssa".split()),
        ("tail vssa dp - dn vssa".split(), pair, "vssa inp - inn vssa".split()),
    ], "vssa", False, spine_x)

    logic_n = [
        (2.0, 0.15, "vssa", "ck", "tail"),
        (0.42, 0.15, "vssa", "en", "enb"),
        (0.84, 0.15, "vssa", "clk", "ck"),
        (0.42, 0.15, "ck", "enb", "vssa"),
        (0.42, 0.15, "vssa", "q", "qb"),
        (0.42, 0.15, "qb", "xb", "vssa"),
        (0.42, 0.15, "vssa", "yb", "q"),
        (0.42, 0.15, "q", "qb", "vssa"),
    ]
    ends_logic_n, bottom = group(cell, x, bottom - 1.0, [
        ("vssa tail enb ck qb q".split(), logic_n, "ck en - clk - enb q xb - yb qb".split()),
    ], "vssa", False, spine_x)

    spines(cell, spine_x, ends_logic_p + ends_core_p + ends_core_n + ends_logic_n,
           "inp inn clk en q qb vdda vssa".split())
    return cell


# TRIM
# Unit array, top row first: R reference diode, 0 to 4 the bits, F the fixed unit, X and S dummies.
ARRAY = [
    "X" * 17,
    "SRRRRR1241RRRRRRR",
    "F0F0F0F030F0F0F0F",
    "RRRRRRR1421RRRRRR",
    "X" * 17,
]


def trim_units():
    """Array rows of (w, l, source, gate, drain); the series stacks are chained left to right."""
    chains = {"0": "vssa u01 u02 u03 u04 u05 u06 u07 d0", "F": "vssa uf1 uf2 uf3 uf4 uf5 uf6 uf7 df",
              "1": "vssa u11 u12 u13 d1", "2": "vssa u21 d2"}
    links = {bit: nets.split() for bit, nets in chains.items()}
    rows = []
    for pattern in ARRAY:
        units = [dummy(1, 2, "vssa")]
        for symbol in pattern:
            if symbol in "XS":
                units.append(dummy(1, 2, "vssa"))
            elif symbol == "R":
                units.append((1, 2, "vssa", "nt", "nt"))
            elif symbol in "34":
                units.append((1, 2, "vssa", "nt", "d" + symbol))
            else:
                source = links[symbol].pop(0)
                units.append((1, 2, source, "nt", links[symbol][0]))
        units.append(dummy(1, 2, "vssa"))
        rows.append(units)
    return rows


def trim(library):
    cell = library.new_cell("trim")
    nets = "vssa vdda ib outp outn t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b nt d4 d3 d2 d1 d0 df u12 u21"
    x = 0.0
    spine_x = spine_positions(x - RING_CLEAR - RING - 0.6, nets)
    bits = "43210"

    mirror = [(2, 2, "vdda", "ib", "nt"), (2, 2, "nt", "ib", "vdda")]
    inverters_p = [(0.42, 0.25, "vdda", f"t{bit}", f"t{bit}b") for bit in bits]
    ends_p, bottom = group(cell, x, 0.0, [
        (["vdda", "nt"] + [f"t{bit}b" for bit in bits], mirror + inverters_p, ["ib"] + [f"t{bit}" for bit in bits]),
    ], "vdda", True, spine_x)

    inverters_n = [(0.42, 0.15, "vssa", f"t{bit}", f"t{bit}b") for bit in bits]
    switches = []
    for bit in bits:
        switches += [(0.42, 0.15, f"d{bit}", f"t{bit}b", "outp"), (0.42, 0.15, f"d{bit}", f"t{bit}", "outn")]
    switches.append((0.42, 0.15, "df", "vdda", "outp"))
    tracks = ["vssa"] + [f"t{bit}b" for bit in bits] + [f"d{bit}" for bit in bits] + ["df", "outp", "outn"]
    gates = [f"t{bit}" for bit in bits] + [f"t{bit}b" for bit in bits] + ["vdda"]
    ends_n, bottom = group(cell, x, bottom - 1.4, [(tracks, inverters_n + switches, gates)], "vssa", False, spine_x)

    # Common-centroid unit array: every bit symmetric about the centre unit (bit 3), one ring of dummies.
    units = trim_units()
    sd_tracks = [
        ["vssa"],
        "vssa nt u11 u12 u21 d4".split(),
        ["vssa", "u01 u02 u03 u04 u05 u06 u07", "uf1 uf2 uf3 uf4 uf5 uf6 uf7", "d3", "d0", "df"],
        "vssa nt u12 u13 d1 u21 d2 d4".split(),
        ["vssa"],
    ]
    plan = [(sd, devices, ["vssa"] if len(sd) == 1 else ["nt", "vssa"]) for sd, devices in zip(sd_tracks, units)]
    ends_array, bottom = group(cell, x, bottom - 1.0, plan, "vssa", False, spine_x)

    spines(cell, spine_x, ends_p + ends_n + ends_array, "outp outn t4 t3 t2 t1 t0 ib vdda vssa".split())
    return cell


# SHARED-DIFFUSION ROWS AND RESISTORS
def mcon(cell, x, y):
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "li1", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def tap_ring(cell, x0, y0, x1, y1, implant):
    """Tap ring with licons and li1 only, so that metal crosses it freely."""
    for left, bottom, right, top in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                                     (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
        box(cell, "tap", left, bottom, right, top)
        box(cell, implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        if right - left > top - bottom:
            cut_box(cell, "licon", left + 0.4, bottom, right - 0.4, top)
        else:
            cut_box(cell, "licon", left, bottom + 0.4, right, top - 0.4)
        box(cell, "li1", left + 0.06, bottom + 0.06, right - 0.06, top - 0.06)


def mos_row(cell, x, y, width, length, tokens, top, bottom, kind):
    """Gates along x on diffusion from y to y + width. tokens alternate strip net and gate net, '|' starts a
    new island. Each net lands by via on its met2 track, above the row (top, nearest first) or below it.
    Returns {net: [track y, left x, right x]}."""
    level = {net: y + width + 1.0 + TRACK_PITCH * index for index, net in enumerate(top)}
    level.update({net: y - 1.0 - TRACK_PITCH * index for index, net in enumerate(bottom)})
    tracks = {net: [level[net], None, None] for net in level}

    def land(net, x_land, y_from):
        track = tracks[net]
        box(cell, "met1", x_land - 0.13, y_from, x_land + 0.13, track[0] + (0.16 if track[0] > y else -0.16))
        via(cell, x_land, track[0])
        track[1] = x_land if track[1] is None else min(track[1], x_land)
        track[2] = x_land if track[2] is None else max(track[2], x_land)

    row_start, island_start, strip = x, x, True
    for token in tokens + ["|"]:
        if token == "|":
            box(cell, "diff", island_start, y, x, y + width)
            x += ISLAND_GAP
            island_start, strip = x, True
            continue
        centre = x + (SD if strip else length) / 2
        if strip:
            cut_box(cell, "licon", x, y + 0.1, x + SD, y + width - 0.1)
            cut_box(cell, "mcon", x, y + 0.1, x + SD, y + width - 0.1)
            box(cell, "li1", centre - 0.085, y + 0.02, centre + 0.085, y + width - 0.02)
            land(token, centre, y + 0.04 if level[token] > y else y + width - 0.04)
            x += SD
        else:
            upward = level[token] > y
            pad = y + width + 0.335 if upward else y - 0.335
            far = y + width + 0.52 if upward else y - 0.52
            near = y - 0.13 if upward else y + width + 0.13
            box(cell, "poly", x, near, x + length, far)
            box(cell, "licon", centre - 0.085, pad - 0.085, centre + 0.085, pad + 0.085)
            box(cell, "npc", centre - 0.185, pad - 0.185, centre + 0.185, pad + 0.185)
            box(cell, "li1", centre - 0.165, pad - 0.165, centre + 0.165, pad + 0.165)
            box(cell, "mcon", centre - 0.085, pad - 0.085, centre + 0.085, pad + 0.085)
            land(token, centre, pad - 0.145 if upward else pad + 0.145)
            x += length
        strip = not strip
    row_end = x - ISLAND_GAP

    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, row_start - 0.125, y - 0.125, row_end + 0.125, y + width + 0.125)
    if kind == "nlvt":
        box(cell, "lvtn", row_start - 0.18, y - 0.18, row_end + 0.18, y + width + 0.18)
    for net, (level_y, left, right) in tracks.items():
        box(cell, "met2", left - 0.16, level_y - 0.16, right + 0.16, level_y + 0.16)
    return tracks


def resistor(cell, x, y, length, contacted=True):
    """Horizontal res_high_po_0p35 strip from x, centred on y, with its contact heads. The marker spans
    exactly length, which is what Magic extracts as l."""
    right = x + 2 * HEAD + length
    box(cell, "poly", x, y - 0.175, right, y + 0.175)
    box(cell, "polyres", x + HEAD, y - 0.175, right - HEAD, y + 0.175)
    for edge, outward in ((x + HEAD, -1), (right - HEAD, 1)):
        box(cell, "licon", edge, y - 0.095, edge + outward * 2.0, y + 0.095)
        box(cell, "li1", edge - outward * 0.08, y - 0.175, edge + outward * 2.08, y + 0.175)
        if contacted:
            for index in range(6):
                middle = edge + outward * (0.095 + 0.36 * index)
                box(cell, "mcon", middle - 0.085, y - 0.085, middle + 0.085, y + 0.085)
            box(cell, "met1", edge - outward * 0.055, y - 0.125, edge + outward * 2.05, y + 0.125)
    return right


# PREAMP
PREAMP_SPINE = {"vdda": 1.0, "vssa": 1.6, "outn": 2.2, "outp": 2.8, "nb": 3.4, "tail": 4.0}
PORT_TRACKS = ("inp", "inn", "ib")
LOAD_LENGTH = 215.0

# Load strips from the bottom. The order is P N N P N P P N between dummies, so that the array mirrored about
# its middle swaps the two sides and each side sees the same neighbours.
LOAD_ORDER = ["dummy", "p", "n", "n", "p", "n", "p", "p", "n", "dummy"]


def preamp(library):
    cell = library.new_cell("preamp")
    spans = {net: [] for net in PREAMP_SPINE}

    def join(tracks):
        for net, (level, left, right) in tracks.items():
            if net in PREAMP_SPINE:
                box(cell, "met2", PREAMP_SPINE[net] - 0.16, level - 0.16, left, level + 0.16)
                via(cell, PREAMP_SPINE[net], level)
                spans[net].append(level)
            elif net in PORT_TRACKS:
                box(cell, "met2", 0.6, level - 0.16, left, level + 0.16)
                label(cell, net, 0.8, level, "met2")

    # bias pfets in their own n-well: dummy, 1 1 2 1 2 1 1 of the ib diode (1) and its copy (2), dummy
    dummy_p = ["vdda", "vdda", "vdda"]
    diode_left, diode_right = ["vdda", "ib", "ib"], ["ib", "ib", "vdda"]
    copy_left, copy_right = ["vdda", "ib", "nb"], ["nb", "ib", "vdda"]
    islands = [dummy_p, diode_left, diode_left, copy_left, diode_left, copy_right, diode_right, diode_right, dummy_p]
    tokens = sum((island + ["|"] for island in islands), [])[:-1]
    pmos = mos_row(cell, 6.0, 1.9, 2.0, 2.0, tokens, ["ib", "nb"], ["vdda"], "p")
    join(pmos)
    well_right = max(right for _, _, right in pmos.values()) + 1.5
    tap_ring(cell, 4.6, 0.0, well_right, 6.29, "nsdm")
    box(cell, "nwell", 4.6 - 0.18, -0.18, well_right + 0.18, 6.29 + 0.18)
    mcon(cell, 4.6 + RING / 2, pmos["vdda"][0])
    via(cell, 4.6 + RING / 2, pmos["vdda"][0])

    # tail (2) and its reference diode (1) as 1 1 2 2 2 2 1 1, w = 2 fingers, dummies wholly on vssa
    tokens = ["vssa", "vssa", "vssa", "nb", "nb", "nb", "vssa", "nb", "tail", "nb", "vssa",
              "nb", "tail", "nb", "vssa", "nb", "nb", "nb", "vssa", "vssa", "vssa"]
    join(mos_row(cell, 5.0, 9.2, 2.0, 2.0, tokens, ["nb", "tail"], ["vssa"], "n"))

    # input pair, XMN3 (inp) and XMN4 (inn) as A A B B B B A A, w = 2 fingers. The dummies sit wholly on
    # tail, so that they are dropped from LVS and the outputs see no extra gate. Both inputs leave below the
    # row and all drains above it, so neither input crosses an output.
    tokens = ["tail", "tail", "tail", "inp", "outn", "inp", "tail", "inn", "outp", "inn", "tail",
              "inn", "outp", "inn", "tail", "inp", "outn", "inp", "tail", "tail", "tail"]
    join(mos_row(cell, 5.0, 15.6, 2.0, 1.0, tokens, ["outp", "tail", "outn"], ["inp", "inn"], "nlvt"))

    # loads, four pieces a side in series, joined at alternate ends
    left, bottom = 5.0, 21.0
    levels = [bottom + STRIP_PITCH * index for index in range(len(LOAD_ORDER))]
    for kind, level in zip(LOAD_ORDER, levels):
        right = resistor(cell, left, level, LOAD_LENGTH, contacted=kind != "dummy")
    box(cell, "rpm", left - 0.2, levels[0] - 0.375, right + 0.2, levels[-1] + 0.375)
    box(cell, "npc", left - 0.2, levels[0] - 0.375, right + 0.2, levels[-1] + 0.375)
    box(cell, "psdm", left - 0.2, levels[0] - 0.375, right + 0.2, levels[-1] + 0.375)

    def strap(x, first, second):
        box(cell, "met1", x - 0.13, levels[first], x + 0.13, levels[second])

    def bridge(x, first, second):
        via(cell, x, levels[first])
        via(cell, x, levels[second])
        box(cell, "met2", x - 0.16, levels[first], x + 0.16, levels[second])

    bridge(right - 0.6, 1, 4)  # rp1
    bridge(left + 0.6, 4, 6)  # rp2
    strap(right - 1.5, 6, 7)  # rp3
    bridge(right - 0.6, 8, 5)  # rn1
    bridge(left + 1.4, 5, 3)  # rn2
    strap(right - 1.5, 3, 2)  # rn3

    # load ends down to the spines, met2 over the strips and met1 below them
    turn = bottom - 0.6
    for net, index in (("vdda", 1), ("vdda", 8), ("outp", 7), ("outn", 2)):
        x = PREAMP_SPINE[net]
        box(cell, "met1", x, levels[index] - 0.125, left + 1.0, levels[index] + 0.125)
        via(cell, x, levels[index])
        box(cell, "met2", x - 0.16, turn, x + 0.16, levels[index])
    for net in ("vdda", "outn", "outp"):
        via(cell, PREAMP_SPINE[net], turn)
        spans[net].append(turn)

    # guard ring, with the dummy strips tied to it
    ring_right = right + 1.5
    tap_ring(cell, 0.0, 7.3, ring_right, levels[-1] + 1.4, "psdm")
    for index in (0, len(LOAD_ORDER) - 1):
        box(cell, "li1", 0.1, levels[index] - 0.175, left + 1.0, levels[index] + 0.175)
        box(cell, "li1", right - 1.0, levels[index] - 0.175, ring_right - 0.1, levels[index] + 0.175)
    spans["vssa"].append(7.3 + RING / 2)
    box(cell, "mcon", PREAMP_SPINE["vssa"] - 0.085, 7.3 + RING / 2 - 0.085, PREAMP_SPINE["vssa"] + 0.085, 7.3 + RING / 2 + 0.085)

    # spines
    for net, x in PREAMP_SPINE.items():
        low, high = min(spans[net]), max(spans[net])
        box(cell, "met1", x - 0.13, low - 0.16, x + 0.13, high + 0.16)
        if net not in ("nb", "tail"):
            label(cell, net, x, (low + high) / 2)
    return cell


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (latch, trim, preamp):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = draw(library)
        library.write_gds(folder / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
