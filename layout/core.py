#!/usr/bin/env python3
import argparse
import re
from pathlib import Path

import gdstk

# LAYERS (GDS layer, datatype)
LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# CUTS: size, space, margin to the pad edges (x, y)
CUT = {
    "mcon": (0.17, 0.19, (0.06, 0.06)),
    "via1": (0.15, 0.17, (0.085, 0.085)),
    "via2": (0.20, 0.20, (0.085, 0.085)),
    "via3": (0.20, 0.20, (0.09, 0.09)),
}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUT_ABOVE = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}

# DEVICE RULES
GRID = 0.005
STRIP = 0.29        # source and drain strip, licon 0.17 with 0.06 to each gate
GATE_GAP = 0.36     # diffusion edge to gate comb, keeps uncombed end caps 0.21 from the comb
COMB = 0.33         # licon 0.17 with 0.08 of poly above and below
RING = 0.41         # tap ring width, licon 0.17 with 0.12 of tap each side
RING_GAP = 0.30     # device to tap ring
MIM_EDGE = 0.20     # bottom plate beyond capm
MIM_VIA = (0.20, 0.40, 0.20)    # via3 size, space, capm enclosure
PLATE_GAP = 1.40    # bottom plate to any other met3, covers capm.2b and Magic's 1.34 um from capm
TRACK = 0.50        # met3 track width


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def read_sizes(netlist):
    """Instance name -> its w, l and nf, from the device lines of the subcircuit."""
    sizes = {}
    for line in Path(netlist).read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith("x"):
            params = re.findall(r"(\w+)=([-+\d.eE]+)", line)
            sizes[line.split()[0].lower()] = {key: float(value) for key, value in params}
    if not sizes:
        raise ValueError(f"no devices in {netlist}")
    return sizes


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            number, datatype = LAYER[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        number, datatype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin=(0.0, 0.0)):
        """An array of square cuts centred in the box less the margin."""
        count = []
        start = []
        for low, high, edge in ((x0, x1, margin[0]), (y0, y1, margin[1])):
            span = high - low - 2 * edge
            number = max(int((span + space) / (size + space) + 1e-6), 0)
            used = number * size + (number - 1) * space
            count.append(number)
            start.append(snap(low + edge + (span - used) / 2 - GRID / 2 + 1e-9) if number else 0)
        for i in range(count[0]):
            for j in range(count[1]):
                x = start[0] + i * (size + space)
                y = start[1] + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return count[0] * count[1]

    def stack(self, x0, y0, x1, y1, low, high):
        """Metal pads from low to high over the box, with every cut between them."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for level in levels:
            self.box(level, x0, y0, x1, y1)
        for level in levels[:-1]:
            size, space, margin = CUT[CUT_ABOVE[level]]
            if not self.cuts(CUT_ABOVE[level], x0, y0, x1, y1, size, space, margin):
                raise ValueError(f"no room for {CUT_ABOVE[level]} in {x0, y0, x1, y1}")

    def rings(self, x0, y0, x1, y1, sides="lrbt"):
        """Substrate tap ring (p+ tap on vss) whose inner edge is the box; sides chooses the segments drawn."""
        outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
        segments = {
            "b": (outer[0], outer[1], outer[2], y0),
            "t": (outer[0], y1, outer[2], outer[3]),
            "l": (outer[0], outer[1], x0, outer[3]),
            "r": (x1, outer[1], outer[2], outer[3]),
        }
        for side in sides:
            sx0, sy0, sx1, sy1 = segments[side]
            for layer in ("tap", "li", "m1"):
                self.box(layer, sx0, sy0, sx1, sy1)
            self.box("psdm", sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)

            # Cuts keep 0.5 um off the corners, so that rings which share a side draw the same ones.
            if side in "bt":
                box = (sx0 + 0.5, sy0, sx1 - 0.5, sy1)
            else:
                box = (sx0, sy0 + 0.5, sx1, sy1 - 0.5)
            self.cuts("licon", *box, 0.17, 0.19, (0.12, 0.12))
            self.cuts("mcon", *box, 0.17, 0.19, (0.12, 0.12))
        return outer


# DEVICES
def mosfet(d, x, y, width, length, gates, bands):
    """nfet row with its lower left diffusion corner at (x, y).

    gates holds one entry per finger: "top", "bottom" or "both", the comb that contacts it.
    bands holds (parity, y0, y1): a met2 strap over the row, tied to the even (0) or odd (1) strips.
    Returns the named boxes of the device."""
    fingers = len(gates)
    pitch = STRIP + length
    right = x + fingers * pitch + STRIP
    out = {"diff": d.box("diff", x, y, right, y + width)}
    d.box("nsdm", x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)

    # STRIPS
    rows = int((width - 0.12 + 0.19) / 0.36)
    used = rows * 0.36 - 0.19
    first = snap(y + 0.06 + (width - 0.12 - used) / 2)
    out["strips"] = []
    for k in range(fingers + 1):
        sx = x + k * pitch
        for j in range(rows):
            cy = first + j * 0.36
            d.box("licon", sx + 0.06, cy, sx + 0.23, cy + 0.17)
            d.box("mcon", sx + 0.06, cy, sx + 0.23, cy + 0.17)
        d.box("li", sx + 0.06, first - 0.08, sx + 0.23, first + used + 0.08)
        out["strips"].append(d.box("m1", sx + 0.015, first - 0.06, sx + 0.275, first + used + 0.06))

    # GATES AND COMBS
    top = (y + width + GATE_GAP, y + width + GATE_GAP + COMB)
    bottom = (y - GATE_GAP - COMB, y - GATE_GAP)
    centres = {"top": [], "bottom": []}
    for j, side in enumerate(gates):
        gx = x + STRIP + j * pitch
        low = bottom[0] if side in ("bottom", "both") else y - 0.13
        high = top[1] if side in ("top", "both") else y + width + 0.13
        d.box("poly", gx, low, gx + length, high)
        for comb in ("top", "bottom"):
            if side in (comb, "both"):
                centres[comb].append(gx + length / 2)
    first_gate = x + STRIP - 0.06
    last_gate = right - STRIP + 0.06
    for comb, (cy0, cy1) in (("top", top), ("bottom", bottom)):
        if not centres[comb]:
            continue
        d.box("poly", first_gate, cy0, last_gate, cy1)
        for cx in centres[comb]:
            d.box("licon", cx - 0.085, cy0 + 0.08, cx + 0.085, cy0 + 0.25)
            d.box("mcon", cx - 0.085, cy0 + 0.08, cx + 0.085, cy0 + 0.25)
        left_cut, right_cut = centres[comb][0] - 0.085, centres[comb][-1] + 0.085
        d.box("npc", first_gate - 0.05, cy0 - 0.02, last_gate + 0.05, cy1 + 0.02)
        d.box("li", left_cut - 0.08, cy0, right_cut + 0.08, cy1)
        bar = (left_cut - 0.06, cy0 + 0.02, right_cut + 0.06, cy1 - 0.02)
        d.box("m1", *bar)
        d.cuts("via1", *bar, 0.15, 0.17, (0.085, 0.055))
        out[comb] = d.box("m2", *bar)

    # STRAPS
    out["bands"] = []
    for parity, by0, by1 in bands:
        for k in range(parity, fingers + 1, 2):
            sx = x + k * pitch
            d.cuts("via1", sx + 0.015, y + by0, sx + 0.275, y + by1, 0.15, 0.17, (0.055, 0.085))
        out["bands"].append(d.box("m2", x, y + by0, right, y + by1))

    low = bottom[0] if centres["bottom"] else y - 0.13
    high = top[1] if centres["top"] else y + width + 0.13
    out["box"] = (x, low, right, high)
    return out


def dummy(d, x, y, width, length):
    """Dummy finger on its own diffusion, gate, source and drain all on its m1 bar."""
    out = mosfet(d, x, y, width, length, ["none"], [])
    gx = x + STRIP + length / 2
    cy0 = y + width + GATE_GAP
    d.box("poly", gx - length / 2, y + width, gx + length / 2, cy0 + COMB)
    d.box("poly", gx - 0.135, cy0, gx + 0.135, cy0 + COMB)
    d.box("licon", gx - 0.085, cy0 + 0.08, gx + 0.085, cy0 + 0.25)
    d.box("mcon", gx - 0.085, cy0 + 0.08, gx + 0.085, cy0 + 0.25)
    d.box("npc", gx - 0.185, cy0 - 0.02, gx + 0.185, cy0 + COMB + 0.02)
    d.box("li", gx - 0.165, cy0, gx + 0.165, cy0 + COMB)
    strips = out["strips"]
    for strip in strips:
        d.box("m1", strip[0], strip[1], strip[2], cy0 + COMB - 0.02)
    out["bar"] = d.box("m1", strips[0][0], cy0 + 0.02, strips[1][2], cy0 + COMB - 0.02)
    out["box"] = (x, y - 0.13, x + 2 * STRIP + length, cy0 + COMB)
    return out


def mim(d, x, y, length):
    """Square cap_mim_m3_1 with its lower left capm corner at (x, y); top plate on met4."""
    size, space, edge = MIM_VIA
    d.box("capm", x, y, x + length, y + length)
    d.cuts("via3", x, y, x + length, y + length, size, space, (edge, edge))
    return d.box("m4", x, y, x + length, y + length)


def plate(d, capm, grow=MIM_EDGE, **extra):
    """Bottom plate on met3 round a capm box, grown further on the sides named in extra (l, r, b, t)."""
    x0, y0, x1, y1 = capm
    return d.box("m3", x0 - grow - extra.get("l", 0), y0 - grow - extra.get("b", 0),
                 x1 + grow + extra.get("r", 0), y1 + grow + extra.get("t", 0))


def join_plates(d, lower, upper, width):
    """Met4 from the top plate of a MIM up to the one above it, straight where they overlap enough."""
    low, high = max(lower[0], upper[0]), min(lower[2], upper[2])
    if high - low >= width:
        x = (low + high) / 2
        d.box("m4", x - width / 2, lower[3] - width, x + width / 2, upper[1] + width)
        return
    x_low = min(max((upper[0] + upper[2]) / 2, lower[0] + width / 2), lower[2] - width / 2)
    x_high = min(max(x_low, upper[0] + width / 2), upper[2] - width / 2)
    y = (lower[3] + upper[1]) / 2
    d.box("m4", x_low - width / 2, lower[3] - width, x_low + width / 2, y + width / 2)
    d.box("m4", min(x_low, x_high) - width / 2, y - width / 2, max(x_low, x_high) + width / 2, y + width / 2)
    d.box("m4", x_high - width / 2, y - width / 2, x_high + width / 2, upper[1] + width)


def track(d, x, y0, y1, width=TRACK):
    return d.box("m3", x - width / 2, y0, x + width / 2, y1)


def via_m2_m3(d, x, y, width=0.6, height=0.6):
    d.stack(x - width / 2, y - height / 2, x + width / 2, y + height / 2, "m2", "m3")


def bands_for(width, depth=1.0):
    """Drain (odd strips) strap along the upper end of a row, source (even strips) strap along the lower end.

    Each strap crosses the other terminal's strips, which adds drain to source capacitance, so both stay narrow."""
    rows = int((width - 0.12 + 0.19) / 0.36)
    used = rows * 0.36 - 0.19
    first = 0.06 + (width - 0.12 - used) / 2
    low, high = first + 0.03, first + used - 0.03
    depth = min(depth, (high - low) / 2 - 0.2)
    return [(1, snap(high - depth), snap(high)), (0, snap(low), snap(low + depth))]


def row_width(fingers, length):
    return fingers * (STRIP + length) + STRIP


# CORE
def draw(netlist, name="sasilo_core"):
    sizes = read_sizes(netlist)
    d = Drawing(name)

    def fet(instance):
        size = sizes[instance]
        fingers = int(size.get("nf", 1))
        return size["w"] / fingers, size["l"], fingers

    # Magic's w and l of a rectangular MIM need not follow the netlist's, so every MIM is square.
    def square(instance):
        size = sizes[instance]
        if abs(size["w"] - size["l"]) > 1e-9:
            raise ValueError(f"{instance} must be square, not {size['w']} x {size['l']}")
        return size["w"]

    # PAIR, INTERDIGITATED ABBA WITH A DUMMY AT EACH END
    width, length, fingers = fet("xm2a")
    if fet("xm2b") != (width, length, fingers) or fingers % 2:
        raise ValueError("xm2a and xm2b must be equal with an even finger count")
    pattern = "ABBA" * (fingers // 2)
    gates = ["top" if unit == "A" else "bottom" for unit in pattern]
    pair_width = row_width(len(gates), length)
    dummy_width = row_width(1, length)
    span = pair_width + 2 * (0.27 + dummy_width)
    y = 0.0
    x = -pair_width / 2
    pair = mosfet(d, x, y, width, length, gates, bands_for(width))
    d.box("nsdm", -span / 2 - 0.125, y - 0.125, span / 2 + 0.125, y + width + 0.125)
    dummies = [dummy(d, -span / 2, y, width, length), dummy(d, span / 2 - dummy_width, y, width, length)]
    box = (-span / 2, pair["box"][1], span / 2, pair["box"][3])
    pair_ring = d.rings(box[0] - RING_GAP, box[1] - RING_GAP, box[2] + RING_GAP, box[3] + RING_GAP)
    for item, edge in ((dummies[0], pair_ring[0]), (dummies[1], pair_ring[2])):
        bar = item["bar"]
        d.box("m1", min(bar[0], edge), bar[1], max(bar[2], edge), bar[3])

    # CASCODE ABOVE THE PAIR, GATE COMB BELOW, AND M1 ABOVE IT, GATE COMBED AT BOTH ENDS
    # Both rings take the wider of the two rows, so that they share their middle side end to end.
    width3, length3, fingers3 = fet("xm3")
    width1, length1, fingers1 = fet("xm1")
    cas_width = row_width(fingers3, length3)
    m1_width = row_width(fingers1, length1)
    half = max(cas_width, m1_width) / 2 + RING_GAP
    base = pair_ring[3] + RING_GAP + GATE_GAP + COMB
    cascode = mosfet(d, -cas_width / 2, base, width3, length3, ["bottom"] * fingers3, bands_for(width3))
    cas_ring = d.rings(-half, pair_ring[3], half, cascode["box"][3] + RING_GAP, sides="lrt")
    base = cas_ring[3] + RING_GAP + GATE_GAP + COMB
    osc = mosfet(d, -m1_width / 2, base, width1, length1, ["both"] * fingers1, bands_for(width1))
    osc_ring = d.rings(-half, cas_ring[3], half, osc["box"][3] + RING_GAP, sides="lrt")

    # CENTRE TRACKS ON MET3
    bottom_edge = pair_ring[1]
    x_s1, x_pd, x_gp, x_s2 = -4.5, -3.0, -1.5, 0.0

    # s1: M1 lower strap to the bottom edge
    band = osc["bands"][1]
    d.box("m2", x_s1 - 0.3, band[1], band[2], band[3])
    via_m2_m3(d, x_s1, (band[1] + band[3]) / 2, height=band[3] - band[1])
    track(d, x_s1, bottom_edge, band[3])

    # vdd: cascode gate comb to the bottom edge
    comb = cascode["bottom"]
    d.box("m2", comb[0], comb[1], -x_s1 + 0.3, comb[3])
    d.box("m2", -x_s1 - 0.3, comb[1] - 0.155, -x_s1 + 0.3, comb[3] + 0.155)
    via_m2_m3(d, -x_s1, (comb[1] + comb[3]) / 2)
    track(d, -x_s1, bottom_edge, comb[3] + 0.155)

    # pd: cascode lower strap down to the pair upper strap, both sides
    band = cascode["bands"][1]
    target = pair["bands"][0]
    d.box("m2", x_pd - 0.3, band[1], -x_pd + 0.3, band[3])
    for side in (-1, 1):
        via_m2_m3(d, side * -x_pd, (band[1] + band[3]) / 2, height=band[3] - band[1])
        via_m2_m3(d, side * -x_pd, (target[1] + target[3]) / 2, height=target[3] - target[1])
        track(d, side * -x_pd, target[1], band[3])

    # gp: upper comb to the bottom edge; gn: lower comb; s2: lower strap
    comb = pair["top"]
    via_m2_m3(d, x_gp, (comb[1] + comb[3]) / 2)
    d.box("m2", x_gp - 0.3, comb[1] - 0.155, x_gp + 0.3, comb[3] + 0.155)
    track(d, x_gp, bottom_edge, comb[3] + 0.155)
    comb = pair["bottom"]
    via_m2_m3(d, -x_gp, (comb[1] + comb[3]) / 2)
    d.box("m2", -x_gp - 0.3, comb[1] - 0.155, -x_gp + 0.3, comb[3] + 0.155)
    track(d, -x_gp, bottom_edge, comb[3] + 0.155)
    band = pair["bands"][1]
    via_m2_m3(d, x_s2, (band[1] + band[3]) / 2, height=band[3] - band[1])
    track(d, x_s2, bottom_edge, band[3])

    # SIDE COLUMNS: C1, BANK v1 ON THE LEFT, MIRRORED ON THE RIGHT
    c1 = square("xc1")
    c2 = square("xc2")
    b0 = square("xcb0a")
    b1 = square("xcb1a")
    if square("xcb0b") != b0 or square("xcb1b") != b1:
        raise ValueError("the bank's v1 and v2 sections must be equal")
    inner = pair_ring[2] + 1.0
    # b1 hangs from the outer edge, so the column keeps 4.8 um beside it for the drop from b0a's switch to its plate
    column = max(c1, c2, b1 + 4.8) + 2 * MIM_EDGE
    outer = inner + column
    y_cap = bottom_edge + RING + 0.5
    tops = {}
    for net, side, c in (("v1", -1, c1), ("v2", 1, c2)):
        x0 = side * (inner + MIM_EDGE + (max(c1, c2) - c) / 2)
        capm = mim(d, min(x0, x0 + side * c), y_cap, c)
        plate(d, capm)
        tops[net] = [capm]
    y_b0 = y_cap + max(c1, c2) + 2 * MIM_EDGE + PLATE_GAP + MIM_EDGE
    y_b1 = y_b0 + b0 + 2 * MIM_EDGE + PLATE_GAP + MIM_EDGE
    bank_plates = {}
    for net, side, nodes in (("v1", -1, ("b0a", "b1a")), ("v2", 1, ("b0b", "b1b"))):
        x0 = side * (inner + MIM_EDGE)
        capm = mim(d, min(x0, x0 + side * b0), y_b0, b0)
        bank_plates[nodes[0]] = plate(d, capm)
        tops[net].append(capm)
        x0 = side * (outer - MIM_EDGE)
        capm = mim(d, min(x0, x0 - side * b1), y_b1, b1)
        bank_plates[nodes[1]] = plate(d, capm)
        tops[net].append(capm)
    column_top = y_b1 + b1 + MIM_EDGE

    # v1 AND v2 ARMS TO A MET3 AND MET4 RISER ON EACH SIDE
    # Both risers carry a met2 landing at every arm height, so the two halves stay mirror images.
    x_riser = 6.3
    arms = {"v1": [osc["top"], osc["bottom"], cascode["bands"][0]], "v2": [osc["bands"][0]]}
    heights = sorted({(arm[1], arm[3]) for arm in sum(arms.values(), [])})
    strap = 1.2
    y_strap = y_b0 + b0 / 2
    riser_low = min(heights[0][0] - 0.15, y_strap - strap / 2)
    riser_high = max(heights[-1][1] + 0.15, y_strap + strap / 2)
    for net, side in (("v1", -1), ("v2", 1)):
        for arm in arms[net]:
            if side < 0:
                d.box("m2", -x_riser - 0.3, arm[1], arm[2], arm[3])
            else:
                d.box("m2", arm[0], arm[1], x_riser + 0.3, arm[3])
        for low, high in heights:
            d.stack(side * x_riser - 0.3, low - 0.15, side * x_riser + 0.3, high + 0.15, "m2", "m3")
        d.stack(side * x_riser - 0.3, riser_low, side * x_riser + 0.3, riser_high, "m3", "m4")

    # v1 and v2 on met4: top plates joined up the column, and one strap from the riser to the edge
    for net, side in (("v1", -1), ("v2", 1)):
        for lower, upper in zip(tops[net], tops[net][1:]):
            join_plates(d, lower, upper, strap)
        d.box("m4", side * outer, y_strap - strap / 2, side * (x_riser - 0.3), y_strap + strap / 2)
        d.label("m4", net, side * (outer - 0.5), y_strap)

    # BAND SWITCHES IN ONE ROW ABOVE M1, MIRRORED ABOUT THE AXIS
    # The ct halves sit together on the axis; each side pair sits over its own plates in the column.
    floor = max(osc_ring[3], column_top + PLATE_GAP - 0.5)
    y_lines = (floor + 0.5, floor + 1.3)
    line_height = 0.4
    ring_bottom = floor + 2.2
    groups = [
        [("xsb0c1", "xsb0c2", "bit0", "b0c", "b0c"), ("xsb1c1", "xsb1c2", "bit1", "b1c", "b1c")],
        [("xsb0a", "xsb0b", "bit0", "b0a", "b0b"), ("xsb1a", "xsb1b", "bit1", "b1a", "b1b")],
    ]
    switch_width = fet("xsb0a")[0]
    for group in groups:
        for left, right, _, _, _ in group:
            if fet(left) != fet(right) or abs(fet(left)[0] - switch_width) > 1e-6:
                raise ValueError(f"{left} and {right} must be equal, with the finger width of every band switch")
    base = ring_bottom + RING + RING_GAP + GATE_GAP + COMB
    row_ring_top = base + switch_width + 0.13 + RING_GAP + RING
    switches = {}
    edge = RING / 2
    for number, group in enumerate(groups):
        separate = False
        if number:
            first = row_width(fet(group[0][0])[2], fet(group[0][0])[1])
            wanted = inner + MIM_EDGE + b0 / 2 - first / 2 - RING_GAP
            if wanted - RING >= edge + 0.3:
                edge, separate = wanted, True
        edge_start = edge - RING
        for position, (left, right, bit, node, twin_node) in enumerate(group):
            width, length, fingers = fet(left)
            size = row_width(fingers, length)
            for side, name, net in ((-1, left, node), (1, right, twin_node)):
                x0 = side * (edge + RING_GAP) - (size if side < 0 else 0)
                device = mosfet(d, x0, base, width, length, ["bottom"] * fingers, bands_for(width))
                box = device["box"]
                sides = "bt" + ("l" if side < 0 else "r")
                if position == 0 and (separate or (number == 0 and side < 0)):
                    sides += "r" if side < 0 else "l"
                ring = d.rings(box[0] - RING_GAP, ring_bottom + RING, box[2] + RING_GAP,
                               base + width + 0.13 + RING_GAP, sides=sides)
                switches[name] = (device, ring, bit, net)

                # source strap onto the ring on both sides
                band = device["bands"][1]
                for rx in (ring[0], ring[2] - RING):
                    d.box("m2", min(rx, band[0]), band[1], max(rx + RING, band[2]), band[3])
                    d.cuts("via1", rx, band[1], rx + RING, band[3], 0.15, 0.17, (0.085, 0.085))
            edge += size + 2 * RING_GAP + RING
        if number == 0:
            centre_edge = edge - RING
        elif separate:
            for side in (-1, 1):
                for y in (ring_bottom, row_ring_top - RING):
                    d.box("m1", side * centre_edge, y, side * (edge_start + RING), y + RING)

    # bit lines under the row, reached by a met3 drop at the outer end of each gate comb
    lines = {"bit0": y_lines[0], "bit1": y_lines[1]}
    x_left = -outer
    x_right = max(switch[1][2] for switch in switches.values())
    for bit, y_line in lines.items():
        d.box("m2", x_left, y_line, x_right, y_line + line_height)
        d.label("m2", bit, x_left + 0.3, y_line + line_height / 2)
    for name, (device, ring, bit, node) in switches.items():
        comb = device["bottom"]
        x = comb[0] + 0.3 if ring[0] < 0 else comb[2] - 0.3
        y_line = lines[bit]
        via_m2_m3(d, x, (comb[1] + comb[3]) / 2)
        via_m2_m3(d, x, y_line + line_height / 2, height=line_height)
        track(d, x, y_line, comb[3] + 0.155)

    # side bank nodes: met3 drop from the drain strap to the plate below
    for name, (device, ring, bit, node) in switches.items():
        if node not in bank_plates:
            continue
        band = device["bands"][0]
        target = bank_plates[node]
        low, high = max(band[0], target[0]) + 0.3, min(band[2], target[2]) - 0.3
        keep_out = [(other[0] - PLATE_GAP - TRACK / 2, other[2] + PLATE_GAP + TRACK / 2)
                    for other in bank_plates.values() if other[3] > target[3]]
        spots = [x / 100 for x in range(int(low * 100), int(high * 100) + 1)
                 if not any(start < x / 100 < stop for start, stop in keep_out)]
        if not spots:
            raise ValueError(f"{name} has no clear path down to the plate of {node}")
        x = min(spots, key=lambda spot: abs(spot - (band[0] + band[2]) / 2))
        via_m2_m3(d, x, (band[1] + band[3]) / 2, height=band[3] - band[1])
        track(d, x, target[3] - 0.5, band[3])

    # vss from the switch row down to the M1 ring, under the bit lines
    d.box("m1", -0.205, osc_ring[3] - RING, 0.205, ring_bottom + RING)

    # C_CM AND THE ct BANK ABOVE THE SWITCHES
    ccm = square("xccm1")
    if square("xccm2") != ccm:
        raise ValueError("the two C_CM units must be equal")
    c0c = square("xcb0c")
    c1c = square("xcb1c")
    tab = 0.6
    y_a = row_ring_top + tab + MIM_EDGE + 0.3
    ct_tops = []
    capm = mim(d, -c1c / 2, y_a, c1c)
    plate_1c = plate(d, capm, b=tab)
    ct_tops.append(capm)
    y_0c = y_a + c1c + MIM_EDGE + PLATE_GAP + tab + MIM_EDGE
    capm = mim(d, -c0c / 2, y_0c, c0c)
    plate_0c = plate(d, capm, b=tab)
    ct_tops.append(capm)
    x_ccm = c1c / 2 + 2 * MIM_EDGE + PLATE_GAP
    for side in (-1, 1):
        x0 = side * x_ccm - (ccm if side < 0 else 0)
        capm = mim(d, x0, y_a, ccm)
        ct_tops.append(capm)
        plate(d, capm, b=y_a - MIM_EDGE - (row_ring_top - RING))
        for device, ring, _, _ in switches.values():
            x = (ring[0] + ring[2]) / 2
            if capm[0] - MIM_EDGE + 1.0 <= x - 1.0 and x + 1.0 <= capm[2] + MIM_EDGE - 1.0:
                d.stack(x - 1.0, row_ring_top - RING, x + 1.0, row_ring_top, "m1", "m3")

    # ct bank nodes: met2 from the plate tabs down to the drain straps
    for node, target, half_name in (("b1c", plate_1c, "xsb1c1"), ("b0c", plate_0c, "xsb0c1")):
        for side, name in ((-1, half_name), (1, half_name[:-1] + "2")):
            band = switches[name][0]["bands"][0]
            x = (band[0] + band[2]) / 2
            x = min(max(x, max(band[0], target[0]) + 0.4), min(band[2], target[2]) - 0.4)
            y_tab = target[1] + tab / 2 + 0.05
            d.stack(x - 0.3, target[1] + 0.05, x + 0.3, target[1] + tab, "m2", "m3")
            d.box("m2", x - 0.3, band[1], x + 0.3, y_tab)

    # ct on met4: top plates joined by a cross of straps
    top = max(box[3] for box in ct_tops)
    d.box("m4", -x_ccm - ccm, y_a + c1c / 2 - strap, x_ccm + ccm, y_a + c1c / 2 + strap)
    d.box("m4", -strap, y_a, strap, top)
    d.label("m4", "ct", 0, top - 0.5)

    # vss FROM C1 AND C2 TO THE PAIR RING
    for capm_list, side in ((tops["v1"], -1), (tops["v2"], 1)):
        capm = capm_list[0]
        ring_x = pair_ring[0] if side < 0 else pair_ring[2] - RING
        inner_edge = capm[2] + MIM_EDGE if side < 0 else capm[0] - MIM_EDGE
        reach = (ring_x + RING) - inner_edge if side < 0 else inner_edge - ring_x
        plate(d, capm, **{("r" if side < 0 else "l"): max(reach, 0)})
        d.stack(ring_x, capm[1], ring_x + RING, capm[1] + 4.0, "m1", "m3")

    # PORTS AT THE BOTTOM EDGE
    for net, x in (("s1", x_s1), ("gp", x_gp), ("s2", x_s2), ("gn", -x_gp), ("vdd", -x_s1)):
        d.label("m3", net, x, bottom_edge + 0.3)
    d.label("m1", "vss", -span / 2, bottom_edge + RING / 2)
    return d


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default="cells/sasilo_core.spice")
    parser.add_argument("--out", default="build/layout/sasilo_core.gds")
    args = parser.parse_args()
    d = draw(args.netlist)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
