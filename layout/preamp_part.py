#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
TEXT = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}
GRID = 0.005

SD = 0.45  # source and drain strip between gates
ISLAND_GAP = 0.3
TRACK_PITCH = 0.6
STRIP_PITCH = 1.0
HEAD = 2.08  # poly beyond the resistor marker at each end
TAP = 0.29


# PRIMITIVES
def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def cuts(cell, layer, x0, y0, x1, y1, size=0.17, pitch=0.36):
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


def mcon(cell, x, y):
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "li1", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def tap_ring(cell, x0, y0, x1, y1, implant):
    """Tap ring with licons and li1 only, so that metal crosses it freely."""
    for left, bottom, right, top in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
                                     (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)):
        box(cell, "tap", left, bottom, right, top)
        box(cell, implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        if right - left > top - bottom:
            cuts(cell, "licon", left + 0.4, bottom, right - 0.4, top)
        else:
            cuts(cell, "licon", left, bottom + 0.4, right, top - 0.4)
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
            cuts(cell, "licon", x, y + 0.1, x + SD, y + width - 0.1)
            cuts(cell, "mcon", x, y + 0.1, x + SD, y + width - 0.1)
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
SPINE = {"vdda": 1.0, "vssa": 1.6, "outn": 2.2, "outp": 2.8, "nb": 3.4, "tail": 4.0}
PORT_TRACKS = ("inp", "inn", "ib")
LOAD_LENGTH = 215.0

# Load strips from the bottom. The order is P N N P N P P N between dummies, so that the array mirrored about
# its middle swaps the two sides and each side sees the same neighbours.
LOAD_ORDER = ["dummy", "p", "n", "n", "p", "n", "p", "p", "n", "dummy"]


def preamp(library):
    cell = library.new_cell("preamp")
    spans = {net: [] for net in SPINE}

    def join(tracks):
        for net, (level, left, right) in tracks.items():
            if net in SPINE:
                box(cell, "met2", SPINE[net] - 0.16, level - 0.16, left, level + 0.16)
                via(cell, SPINE[net], level)
                spans[net].append(level)
            elif net in PORT_TRACKS:
                box(cell, "met2", 0.6, level - 0.16, left, level + 0.16)
                label(cell, "met2", net, 0.8, level)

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
    mcon(cell, 4.6 + TAP / 2, pmos["vdda"][0])
    via(cell, 4.6 + TAP / 2, pmos["vdda"][0])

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
        x = SPINE[net]
        box(cell, "met1", x, levels[index] - 0.125, left + 1.0, levels[index] + 0.125)
        via(cell, x, levels[index])
        box(cell, "met2", x - 0.16, turn, x + 0.16, levels[index])
    for net in ("vdda", "outn", "outp"):
        via(cell, SPINE[net], turn)
        spans[net].append(turn)

    # guard ring, with the dummy strips tied to it
    ring_right = right + 1.5
    tap_ring(cell, 0.0, 7.3, ring_right, levels[-1] + 1.4, "psdm")
    for index in (0, len(LOAD_ORDER) - 1):
        box(cell, "li1", 0.1, levels[index] - 0.175, left + 1.0, levels[index] + 0.175)
        box(cell, "li1", right - 1.0, levels[index] - 0.175, ring_right - 0.1, levels[index] + 0.175)
    spans["vssa"].append(7.3 + TAP / 2)
    box(cell, "mcon", SPINE["vssa"] - 0.085, 7.3 + TAP / 2 - 0.085, SPINE["vssa"] + 0.085, 7.3 + TAP / 2 + 0.085)

    # spines
    for net, x in SPINE.items():
        low, high = min(spans[net]), max(spans[net])
        box(cell, "met1", x - 0.13, low - 0.16, x + 0.13, high + 0.16)
        if net not in ("nb", "tail"):
            label(cell, "met1", net, x, (low + high) / 2)
    return cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("preamp", unit=1e-6, precision=1e-9)
    preamp(library)
    library.write_gds(out / "preamp.gds")


if __name__ == "__main__":
    main()
