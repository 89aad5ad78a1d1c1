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
    "nwell": (64, 20), "dnwell": (64, 18), "polyres": (66, 13), "rpm": (86, 20),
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
WELL_EDGE = 0.18    # n-well beyond p+ diffusion and n+ tap
IMPLANT = {"n": "nsdm", "p": "psdm"}

# SERIES RESISTANCE THAT THE CAPACITANCE-ONLY EXTRACTION LEAVES OUT
# Magic's values for sky130A: ohm per square, and ohm per cut.
SHEET = {"poly": 48.2, "li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
CONTACT = {"licon_poly": 152.0, "licon_ndiff": 185.0, "licon_pdiff": 585.0, "mcon": 9.3,
           "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}


def sheet(layer, length, width):
    """Resistance of a straight track, length along the current."""
    if length < 0 or width <= 0:
        raise ValueError(f"a {layer} track of {length} by {width} um")
    return SHEET[layer] * length / width


def contacts(kind, count):
    """Resistance of count cuts in parallel."""
    if count < 1:
        raise ValueError(f"{count} {kind} cuts")
    return CONTACT[kind] / count


def cut_count(size, space, span, margin):
    """Cuts of one size and space along a span, less a margin at each end, as Drawing.cuts places them."""
    return max(int((span - 2 * margin + space) / (size + space) + 1e-6), 0)


# POLY RESISTORS
# A res_high_po body is the polyres marker, whose length Magic extracts as l. Its heads are p+ poly
# under rpm, contacted by 0.19 x 2.0 um licon slots.
HEAD = 2.16         # poly beyond the body at each end
SLOT = (0.19, 2.0, 0.52)        # licon slot width, length, space
SLOT_START = 0.08   # body end to the slots
HIGH_PO_GROW = {"psdm": (0.11, 0.06 + 2.21), "npc": (0.095, 0.06 + 2.195), "rpm": (0.29, 0.06 + 2.3)}
GENERIC_GAP = 0.30  # res_generic_po body end to its first licon pad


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


def fingers_of(size):
    """Finger width, length and finger count of a transistor's netlist sizes."""
    fingers = int(size.get("nf", 1))
    return size["w"] / fingers, size["l"], fingers


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.estimates = {}  # name -> (value, what it holds), for what the extraction cannot see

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

    def rings(self, x0, y0, x1, y1, sides="lrbt", kind="p"):
        """Tap ring whose inner edge is the box; sides chooses the segments drawn.

        kind "p" is a p+ substrate tap on vss; kind "n" an n+ tap in an n-well that covers the ring and
        everything inside it."""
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
            self.box("psdm" if kind == "p" else "nsdm", sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)

            # Cuts keep 0.5 um off the corners, so that rings which share a side draw the same ones.
            if side in "bt":
                box = (sx0 + 0.5, sy0, sx1 - 0.5, sy1)
            else:
                box = (sx0, sy0 + 0.5, sx1, sy1 - 0.5)
            self.cuts("licon", *box, 0.17, 0.19, (0.12, 0.12))
            self.cuts("mcon", *box, 0.17, 0.19, (0.12, 0.12))
        if kind == "n":
            self.box("nwell", outer[0] - WELL_EDGE, outer[1] - WELL_EDGE, outer[2] + WELL_EDGE, outer[3] + WELL_EDGE)
        return outer


# DEVICES
def mosfet(d, x, y, width, length, gates, bands, kind="n"):
    """nfet row, or pfet row with kind "p", with its lower left diffusion corner at (x, y).

    A pfet needs an n-well round it, which rings(..., kind="n") draws.

    gates holds one entry per finger: "top", "bottom" or "both", the comb that contacts it.
    bands holds (parity, y0, y1): a met2 strap over the row, tied to the even (0) or odd (1) strips.
    Returns the named boxes of the device."""
    fingers = len(gates)
    pitch = STRIP + length
    right = x + fingers * pitch + STRIP
    out = {"diff": d.box("diff", x, y, right, y + width)}
    d.box(IMPLANT[kind], x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)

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


def dummy(d, x, y, width, length, kind="n"):
    """Dummy finger on its own diffusion, gate, source and drain all on its m1 bar."""
    out = mosfet(d, x, y, width, length, ["none"], [], kind)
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


def mim(d, x, y, length, height=None):
    """cap_mim_m3_1 with its lower left capm corner at (x, y), square unless height is given; top plate on met4.

    Magic reads a rectangle's w across and its l upwards, so a netlist's w is drawn along x."""
    size, space, edge = MIM_VIA
    height = length if height is None else height
    d.box("capm", x, y, x + length, y + height)
    d.cuts("via3", x, y, x + length, y + height, size, space, (edge, edge))
    return d.box("m4", x, y, x + length, y + height)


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


def high_po(d, x, y, width, length):
    """res_high_po running up from its body's lower left corner at (x, y).

    Returns the body and the m1 pad of each head ("bottom", "top")."""
    body = d.box("polyres", x, y, x + width, y + length)
    d.box("poly", x, y - HEAD, x + width, y + length + HEAD)
    for layer, (side, end) in HIGH_PO_GROW.items():
        d.box(layer, x - side, y - end, x + width + side, y + length + end)
    out = {"body": body}
    slot_width, slot_length, space = SLOT
    count = max(int((width + 0.1) / (slot_width + space)), 1)
    first = x + width / 2 - ((count - 1) * (slot_width + space) + slot_width) / 2
    for name, start, sign in (("bottom", y - SLOT_START, -1), ("top", y + length + SLOT_START, 1)):
        far = start + sign * slot_length
        for k in range(count):
            sx = first + k * (slot_width + space)
            d.box("licon", sx, start, sx + slot_width, far)
        near = start - sign * SLOT_START
        d.box("li", x, near, x + width, far + sign * 0.08)
        pad = d.box("m1", x + 0.05, near + sign * 0.025, x + width - 0.05, far + sign * 0.06)
        d.cuts("mcon", *pad, 0.17, 0.19, (0.06, 0.06))
        out[name] = pad
    return out


def generic_po(d, x, y, width, length, rows=1):
    """res_generic_po running up from its body's lower left corner at (x, y), with rows of licons in each head.

    Returns the body and the m1 pad of each head ("bottom", "top")."""
    pad_length = rows * 0.36 - 0.03
    head = GENERIC_GAP + pad_length
    body = d.box("polyres", x, y, x + width, y + length)
    d.box("poly", x, y - head, x + width, y + length + head)
    out = {"body": body}
    for name, near, sign in (("bottom", y, -1), ("top", y + length, 1)):
        start, far = near + sign * GENERIC_GAP, near + sign * head
        pad = d.box("li", x, start, x + width, far)
        d.box("npc", pad[0] - 0.1, pad[1] - 0.1, pad[2] + 0.1, pad[3] + 0.1)
        d.cuts("licon", *pad, 0.17, 0.19, (0.08, 0.08))
        out[name] = d.box("m1", *pad)
        d.cuts("mcon", *pad, 0.17, 0.19, (0.06, 0.06))
    return out


# DEEP N-WELL
DNWELL_INSIDE = 1.50    # n-well ring inside the deep n-well's edge, at least 1.03
DNWELL_OUTSIDE = 0.50   # n-well ring beyond the deep n-well's edge, at least 0.40
PWELL_GAP = 0.40        # n-well ring to the p+ tap ring in the p-well


def deep_nwell(d, x0, y0, x1, y1):
    """Isolated p-well whose edge is the box, over deep n-well, with an n-well ring over the deep n-well's edge.

    The n-well ring carries an n+ tap ring on its middle line. The p-well is the area inside the n-well
    ring, which a p+ tap ring from rings() ties to its net. Returns the deep n-well, the n-well's outer
    box and the n+ tap ring's outer box."""
    dnwell = d.box("dnwell", x0 - DNWELL_INSIDE, y0 - DNWELL_INSIDE, x1 + DNWELL_INSIDE, y1 + DNWELL_INSIDE)
    grow = DNWELL_INSIDE + DNWELL_OUTSIDE
    outer = (x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    for box in ((outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)):
        d.box("nwell", *box)

    inset = (grow - RING) / 2
    tap = (outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset)
    inner = (tap[0] + RING, tap[1] + RING, tap[2] - RING, tap[3] - RING)
    segments = {
        "b": (tap[0], tap[1], tap[2], inner[1]),
        "t": (tap[0], inner[3], tap[2], tap[3]),
        "l": (tap[0], tap[1], inner[0], tap[3]),
        "r": (inner[2], tap[1], tap[2], tap[3]),
    }
    for side, (sx0, sy0, sx1, sy1) in segments.items():
        for layer in ("tap", "li", "m1"):
            d.box(layer, sx0, sy0, sx1, sy1)
        d.box("nsdm", sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        box = (sx0 + 0.5, sy0, sx1 - 0.5, sy1) if side in "bt" else (sx0, sy0 + 0.5, sx1, sy1 - 0.5)
        d.cuts("licon", *box, 0.17, 0.19, (0.12, 0.12))
        d.cuts("mcon", *box, 0.17, 0.19, (0.12, 0.12))
    return {"dnwell": dnwell, "nwell": outer, "tap": tap}


# COMMAND LINE
def arguments(cell):
    parser = argparse.ArgumentParser(description=f"Draws {cell} from the sizes in its netlist.")
    parser.add_argument("--netlist", default=f"cells/{cell}.spice")
    parser.add_argument("--out", default=f"build/layout/{cell}.gds")
    return parser.parse_args()


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
