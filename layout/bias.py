#!/usr/bin/env python3
import math
from collections import Counter

from devices import (
    arguments, write, COMB, GATE_GAP, MIM_EDGE, MIM_VIA, PLATE_GAP, RING, RING_GAP, STRIP, Drawing, dummy, generic_po, high_po, mim, mosfet, plate,
    read_sizes, row_width,
)

# MAGIC'S EXTRACTION VALUES: ohm per square, ohm a cut
SHEET = {"poly": 48.2, "m1": 0.125, "m3": 0.047, "m4": 0.047}
CUT_OHM = {"licon": 152.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

# ROUTING
PAD = 0.6           # via pad under a stub or on a trunk
WIRE = 0.4          # met3 stub and met4 trunk width
SPACE = {"m2": 0.14, "m3": 0.3, "m4": 0.3}
RAIL = {"n": "vss", "p": "vdd"}
RING_KIND = {"n": "p", "p": "n"}
ROW_GAP = 0.27      # a row to its dummies
BAND = 0.4          # drain strap height
BAND_PITCH = 0.6
SINGLE_GAP = 1.2    # between the diffusions of single-finger devices in one ring


class Layout(Drawing):
    """Drawing that tallies its cuts and records the met2 to met4 shapes of every routed net."""

    def __init__(self, name):
        super().__init__(name)
        self.count = Counter()
        self.shapes = []
        self.keeps = []

    def cuts(self, layer, *args, **kwargs):
        number = super().cuts(layer, *args, **kwargs)
        self.count[layer] += number
        return number

    def net(self, net, layer, x0, y0, x1, y1):
        box = self.box(layer, x0, y0, x1, y1)
        self.shapes.append((net, layer, box))
        return box

    def keep(self, net, layer, box, margin):
        """Records a box grown by margin as the net's own, without drawing it, to hold other nets' metal off."""
        self.keeps.append((net, layer, (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)))

    def stack(self, x0, y0, x1, y1, low, high, net=None):
        super().stack(x0, y0, x1, y1, low, high)
        levels = ["li", "m1", "m2", "m3", "m4"]
        for level in levels[levels.index(low):levels.index(high) + 1]:
            if net and level in SPACE:
                self.shapes.append((net, level, (x0, y0, x1, y1)))

    def check(self):
        """Every pair of shapes of two nets on one layer keeps the layer's space."""
        found = self.clashes()
        if found:
            raise ValueError(f"{len(found)} clashes, the first {found[0]}")

    def clashes(self):
        found = []
        shapes = self.keeps + self.shapes
        for index, (net, layer, box) in enumerate(shapes):
            gap = SPACE[layer] - 1e-6
            for other, other_layer, other_box in shapes[max(index + 1, len(self.keeps)):]:
                if other == net or other_layer != layer:
                    continue
                if (box[0] - gap < other_box[2] and other_box[0] - gap < box[2]
                        and box[1] - gap < other_box[3] and other_box[1] - gap < box[3]):
                    found.append(f"{net} and {other} meet on {layer} at {box} and {other_box}")
        return found


def mim_cuts(capm):
    """via3 cuts that mim() draws on a capm box, counted as Drawing.cuts counts them."""
    size, space, edge = MIM_VIA
    count = 1
    for low, high in ((capm[0], capm[2]), (capm[1], capm[3])):
        count *= max(int((high - low - 2 * edge + space) / (size + space) + 1e-6), 0)
    return count


def estimates(netlist):
    """Resistances of the drawn s1 and s2 paths that extraction leaves out: {name: (ohm, description)}."""
    return draw(netlist)[1]


# PINS AND ROUTES
def gate_pin(d, net, x, comb):
    """Pad up to met3 on a gate comb at x."""
    y = (comb[1] + comb[3]) / 2
    if comb[2] - comb[0] >= 0.32 and comb[0] <= x <= comb[2]:
        d.stack(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, "m2", "m3", net)
        return (net, x, y)
    # a single finger's bar is too short for via1, so the pin lands on met1 beside it
    d.box("m1", min(x, comb[0]), comb[1], max(x, comb[2]), comb[3])
    d.stack(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, "m1", "m3", net)
    return (net, x, y)


def band_pin(d, net, x, band):
    y = (band[1] + band[3]) / 2
    d.stack(x - PAD / 2, band[1], x + PAD / 2, band[3], "m2", "m3", net)
    return (net, x, y)


def ring_pin(d, net, x, segment):
    """Met1 to met3 pad on a horizontal tap ring segment."""
    d.stack(x - PAD / 2, segment[1], x + PAD / 2, segment[3], "m1", "m3", net)
    return (net, x, (segment[1] + segment[3]) / 2)


def head_pin(d, net, pad):
    """Met1 to met3 pad in the middle of a resistor head."""
    x, y = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
    d.stack(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, "m1", "m3", net)
    return (net, x, y)


def route(d, net, pins, trunks=(), riser=None, reach=None):
    """Met3 stubs from each pin to the nearest of the met4 trunks, a met3 riser at x riser joining the trunks.

    With no trunk every pin must share one x, and one met3 stub joins them. reach carries the trunks out to
    that x, for a port at the cell's edge."""
    if not trunks:
        xs = {round(pin[1], 3) for pin in pins}
        if len(xs) != 1:
            raise ValueError(f"{net} has pins at {sorted(xs)} and no trunk")
        ys = [pin[2] for pin in pins]
        d.net(net, "m3", pins[0][1] - WIRE / 2, min(ys), pins[0][1] + WIRE / 2, max(ys))
        return
    ends = {trunk: [] for trunk in trunks}
    for pin in pins:
        x, y = pin[1], pin[2]
        side = pin[3] if len(pin) > 3 else None
        ahead = [level for level in trunks if side is None or (level > y if side == "up" else level < y)]
        trunk = min(ahead or trunks, key=lambda level: abs(level - y))
        d.net(net, "m3", x - WIRE / 2, min(y, trunk), x + WIRE / 2, max(y, trunk))
        # a stub that lands within half a pad of another one shares its via
        if all(abs(x - other) > 0.45 for other in ends[trunk]):
            d.stack(x - PAD / 2, trunk - PAD / 2, x + PAD / 2, trunk + PAD / 2, "m3", "m4", net)
        ends[trunk].append(x)
    if len(trunks) > 1:
        if riser is None:
            raise ValueError(f"{net} has {len(trunks)} trunks and no riser")
        d.net(net, "m3", riser - WIRE / 2, min(trunks), riser + WIRE / 2, max(trunks))
        for trunk in trunks:
            if all(abs(riser - other) > 0.45 for other in ends[trunk]):
                d.stack(riser - PAD / 2, trunk - PAD / 2, riser + PAD / 2, trunk + PAD / 2, "m3", "m4", net)
            ends[trunk].append(riser)
    for trunk, xs in ends.items():
        if reach is not None:
            xs.append(reach + PAD / 2)
        if not xs:
            raise ValueError(f"the trunk of {net} at {trunk} reaches no pin")
        d.net(net, "m4", min(xs) - PAD / 2, trunk - WIRE / 2, max(xs) + PAD / 2, trunk + WIRE / 2)


# DEVICE ROWS
def row(d, x, y, width, length, strips, gate, kind, pin_x, dummies=True, sides="lrbt", order=None):
    """Row of fingers on one gate net, combed on top; strips names the net of every diffusion strip.

    Rail strips run on met1 down to the row's tap ring, every other net gets a met2 strap across its strips.
    The pins sit 1 um apart from pin_x, the gate's first. Returns the pins, the ring and the row's box."""
    fingers = len(strips) - 1
    device = mosfet(d, x, y, width, length, ["top"] * fingers, [], kind)
    box = list(device["box"])
    # Each dummy's gate, source and drain are tied to the ring, so that none floats. Magic then hands one of
    # them the whole rail's tap perimeter, a junction shorted on the rail.
    bars = []
    if dummies:
        size = row_width(1, length)
        for dx in (x - ROW_GAP - size, box[2] + ROW_GAP):
            bars.append(dummy(d, dx, y, width, length, kind)["bar"])
        box[0], box[2] = x - ROW_GAP - size, box[2] + ROW_GAP + size
        implant = "nsdm" if kind == "n" else "psdm"
        d.box(implant, box[0] - 0.125, y - 0.125, box[2] + 0.125, y + width + 0.125)
    ring = d.rings(box[0] - RING_GAP, box[1] - RING_GAP, box[2] + RING_GAP, box[3] + RING_GAP, sides, RING_KIND[kind])
    for bar, edge in zip(bars, (ring[0], ring[2])):
        d.box("m1", min(bar[0], edge), bar[1], max(bar[2], edge), bar[3])
    inner = box[1] - RING_GAP

    # rails to the ring, nets on straps from the top of the strips down
    rail = RAIL[kind]
    top = max(strip[3] for strip in device["strips"])
    nets = order or [net for net in dict.fromkeys(strips) if net != rail]
    if not device["top"][0] <= pin_x <= device["top"][2]:
        raise ValueError(f"the gate pin of {gate} at {pin_x} is off its comb {device['top']}")
    pins = [gate_pin(d, gate, pin_x, device["top"])]
    for k, net in enumerate(nets):
        band_x = pin_x + k + 1
        y1 = top - 0.05 - k * BAND_PITCH
        y0 = y1 - BAND
        if y0 < inner + 0.14:
            raise ValueError(f"no room for the strap of {net} in a row {width} um wide")
        chosen = [strip for strip, name in zip(device["strips"], strips) if name == net]
        if not chosen:
            continue
        for strip in chosen:
            d.box("m1", strip[0], min(strip[1], y0 - 0.01), strip[2], max(strip[3], y1 + 0.01))
            d.cuts("via1", strip[0], y0, strip[2], y1, 0.15, 0.17, (0.055, 0.085))
        band = d.box("m2", min(chosen[0][0], band_x - PAD / 2), y0, max(chosen[-1][2], band_x + PAD / 2), y1)
        pins.append(band_pin(d, net, band_x, band))
    for strip, name in zip(device["strips"], strips):
        if name == rail:
            d.box("m1", strip[0], inner - 0.05, strip[2], strip[3])
    return pins, ring, box


def singles(d, x, y, devices, kind, length):
    """Single-finger devices of one length side by side in one ring: (gate, drain, width) each, source on the rail."""
    pins = []
    left = x
    rail = RAIL[kind]
    boxes = []
    for gate, drain, width in devices:
        strips = [rail, drain]
        device = mosfet(d, x, y, width, length, ["top"], [], kind)
        comb = device["top"]
        gate_x = x + STRIP + length / 2 - 0.75
        pins.append(gate_pin(d, gate, gate_x, comb))
        boxes.append(device)
        for strip, name in zip(device["strips"], strips):
            if name == rail:
                continue
            cy = y + width / 2
            centre = (strip[0] + strip[2]) / 2
            d.box("m1", strip[0], min(strip[1], cy - 0.17), strip[2], max(strip[3], cy + 0.17))
            d.cuts("via1", strip[0], cy - 0.17, strip[2], cy + 0.17, 0.15, 0.17, (0.055, 0.085))
            d.box("m2", centre - PAD / 2, cy - 0.2, centre + PAD / 2, cy + 0.2)
            pins.append(band_pin(d, name, centre, (centre - PAD / 2, cy - 0.2, centre + PAD / 2, cy + 0.2)))
        x += row_width(1, length) + SINGLE_GAP
    right = x - SINGLE_GAP
    high = max(device["box"][3] for device in boxes)
    ring = d.rings(left - 1.1, y - 0.13 - RING_GAP, right + 1.1, high + RING_GAP, "lrbt", RING_KIND[kind])
    for device in boxes:
        strip = device["strips"][0]
        d.box("m1", strip[0], y - 0.13 - RING_GAP - 0.05, strip[2], strip[3])
    return pins, ring


def resistor_bank(d, x, y, bars, pitch):
    """res_high_po bars side by side, bottoms level at y: (name, length) each. Returns the heads by name."""
    heads = {}
    for index, (name, length) in enumerate(bars):
        heads[name] = high_po(d, x + index * pitch, y, 1.0, length)
    return heads


# FLOORPLAN: upper left corner of each tile's ring
S1 = -111.0
TILES = {
    "replica": (-50.0, S1), "mirror": (-28.21, S1), "switches_p": (-14.32, S1),
    "singles_p": (-50.0, S1 - 26.0), "singles_n": (-35.2, S1 - 26.0), "switches_n": (-35.2, S1 - 31.5),
    "kick": (-21.2, S1 - 26.0), "start": (-16.51, S1 - 26.0),
    "feedback": (-50.0, S1 - 47.0),
    "tail2": (-1.4, S1), "ptat": (37.4, S1),
    "m1": (37.4, S1 - 26.0), "m5": (42.87, S1 - 26.0), "feeds": (48.86, S1 - 26.0),
    "followers": (-12.5, S1 - 54.5), "tail1": (4.5, S1 - 63.3),
}
# direction of each tile's stubs: up to the channel above it, or down
DOWN = {"switches_n"}
START_HOLD = (-10.05, S1 - 26.5)     # upper left capm corner
XR1_BANK = (-49.5, -12.0)           # first body's left edge, top of the bank's implant
DROP_BANK = (-32.5, -71.0)
BAR_PITCH = 2.5


def origin(tile, width, length, kind="row"):
    """Lower left diffusion corner of a tile from its ring's upper left corner."""
    left, top = TILES[tile]
    if kind == "row":
        return left + RING + RING_GAP + ROW_GAP + row_width(1, length), top - width - 1.4
    if kind == "singles":
        return left + RING + 1.1, top - width - 1.4
    return left + RING + 1.0, top - width - 1.4


# BIAS BLOCK
def draw(netlist, name="sasilo_bias"):
    sizes = read_sizes(netlist)
    d = Layout(name)
    paths = {}

    def fet(instance):
        size = sizes[instance]
        fingers = int(size.get("nf", 1))
        return size["w"] / fingers, size["l"], fingers * int(size.get("m", 1))

    def square(instance):
        size = sizes[instance]
        if abs(size["w"] - size["l"]) > 1e-9:
            raise ValueError(f"{instance} must be square, not {size['w']} x {size['l']}")
        return size["w"]

    def cuts(layer, count):
        return CUT_OHM[layer] / count

    def spread(sheet, length, width):
        """A sheet fed along one edge and drawn off evenly over its length."""
        return sheet * length / width / 3

    # s1 AND s2 PORTS ON THE TOP EDGE, UNDER THE CORE'S s1 AND s2 TRACKS
    x_s1, x_s2, port = -4.5, 0.0, 3.4
    resistor = sizes["xr_s1"]
    rows = 4
    head = 0.30 + rows * 0.36 - 0.03
    right = x_s1 + port / 2 - 0.4
    left = right - resistor["w"]
    body_top = -0.6 - head
    before = Counter(d.count)
    xr = generic_po(d, left, body_top - resistor["l"], resistor["w"], resistor["l"], rows)
    licons = (d.count - before)["licon"] / 2
    mcons = (d.count - before)["mcon"] / 2
    heads = {}
    for end in ("top", "bottom"):
        pad = xr[end]
        before = Counter(d.count)
        d.stack(*pad, "m1", "m4", "s1" if end == "top" else "s1_bypass")
        heads[end] = d.count - before

    # s1 sheet from the edge to the top head on met3 and met4
    top_pad = xr["top"]
    for layer in ("m3", "m4"):
        d.net("s1", layer, left, top_pad[1], x_s1 + port / 2, 0.0)
    d.label("m3", "s1", x_s1, -0.3)

    # M1'S BYPASS UNDER ITS RESISTOR, THE PAIR'S IN TWO COLUMNS FROM THE s2 PORT
    c_s1 = square("xc_s1")
    c_s2 = square("xc_s2")
    units = int(sizes["xc_s2"].get("m", 1))
    if units % 2:
        raise ValueError("xc_s2 fills two columns, so its unit count must be even")
    bottom_pad = xr["bottom"]
    capm_s1 = mim(d, -3.0 - c_s1, bottom_pad[1] - PLATE_GAP - MIM_EDGE - c_s1, c_s1)
    plate_s1 = plate(d, capm_s1)
    d.net("s1_bypass", "m4", left, capm_s1[3] - 1.0, left + resistor["w"], bottom_pad[3])
    pitch = c_s2 + 2 * MIM_EDGE + PLATE_GAP
    column = plate_s1[2] + PLATE_GAP + MIM_EDGE
    top_s2 = -1.4 - PLATE_GAP - MIM_EDGE
    capms = []
    for index in range(units):
        x0 = column + (index % 2) * pitch
        y1 = top_s2 - (index // 2) * pitch
        capms.append(mim(d, x0, y1 - c_s2, c_s2))
        plate(d, capms[-1])
    bank = (capms[0][0], capms[-1][1], capms[-1][2], capms[0][3])

    # top plates joined into one s2 sheet on met4, bottom plates into one vss sheet on met3
    d.net("s2", "m4", bank[0], bank[1], bank[2], bank[3])
    vss_sheet = d.net("vss", "m3", bank[0] - MIM_EDGE, bank[1] - MIM_EDGE, bank[2] + MIM_EDGE, bank[3] + MIM_EDGE)
    d.net("vss", "m3", plate_s1[2], plate_s1[1], vss_sheet[0], plate_s1[3])
    d.keep("vss", "m3", vss_sheet, PLATE_GAP - SPACE["m3"])
    d.keep("vss", "m3", plate_s1, PLATE_GAP - SPACE["m3"])
    d.net("s2", "m4", x_s2 - port / 2, bank[3] - 1.0, x_s2 + port / 2, 0.0)
    d.stack(x_s2 - port / 2, -1.4, x_s2 + port / 2, 0.0, "m3", "m4", "s2")
    d.label("m3", "s2", x_s2, -0.3)
    pad_drop = SHEET["m4"] * (-bank[3]) / port
    fan = SHEET["m4"] / 3.14159 * math.log((bank[2] - bank[0]) / port)
    sheet_s2 = spread(SHEET["m4"], bank[3] - bank[1], bank[2] - bank[0]) + spread(SHEET["m3"], bank[3] - bank[1], bank[2] - bank[0])
    plates_s2 = cuts("via3", units * mim_cuts(capms[0]))
    r_s2 = pad_drop + fan + sheet_s2 + plates_s2
    paths["r_s2_bias"] = (r_s2, (
        f"s2 port to the pair's bypass in the bias block: met4 pad {pad_drop:.3f}, fan-out into the top-plate sheet {fan:.3f}, "
        f"spread over both plate sheets {sheet_s2:.3f}, via3 arrays {plates_s2:.4f} ohm, "
        f"from the drawn geometry with Magic's sheet and contact values"))
    if bank[0] > x_s2 or plate_s1[2] + PLATE_GAP > vss_sheet[0] + 1e-6:
        raise ValueError("the s2 column must start under the s2 port")

    # PATH RESISTANCE OUTSIDE THE RESISTOR BODY AND THE PLATES' MODEL
    both = SHEET["m3"] * SHEET["m4"] / (SHEET["m3"] + SHEET["m4"])
    sheet_height = -top_pad[1]
    feed = both * sheet_height / port + spread(both, resistor["w"], sheet_height)
    head_poly = SHEET["poly"] * (0.30 + 0.08) / resistor["w"]
    contacts = cuts("licon", licons) + cuts("mcon", mcons)
    stacks = sum(cuts(layer, heads[end][layer]) for end in heads for layer in ("via1", "via2", "via3"))
    drop = SHEET["m4"] * (bottom_pad[3] - capm_s1[3]) / resistor["w"]
    plates_s1 = (cuts("via3", mim_cuts(capm_s1)) + spread(SHEET["m4"], c_s1, resistor["w"]) + spread(SHEET["m3"], c_s1, c_s1))
    r_s1 = feed + 2 * (head_poly + contacts) + stacks + drop + plates_s1
    paths["r_s1_bias"] = (r_s1, (
        f"s1 port to M1's bypass in the bias block, outside xr_s1's body: met3 and met4 feed {feed:.3f}, "
        f"poly from body to contacts {2 * head_poly:.3f}, {licons:.0f} licons and {mcons:.0f} mcons a head {2 * contacts:.3f}, "
        f"via stacks on both heads {stacks:.3f}, met4 to the cap {drop:.3f}, via3 array and plate spread {plates_s1:.3f} ohm, "
        f"from the drawn geometry with Magic's sheet and contact values"))

    # TILES
    pins = []

    def place(name, instances, strips, gate, kind, pin=2.0, sides="lrbt", y=None, order=None, rail_right=False):
        width, length, _ = fet(instances[0])
        x, top_y = origin(name, width, length)
        y = top_y if y is None else y
        pin_x = x + pin
        for instance in instances:
            if fet(instance)[:2] != (width, length):
                raise ValueError(f"{instance} must have the finger of {instances[0]}")
        found, ring, _ = row(d, x, y, width, length, strips, gate, kind, pin_x, sides=sides, order=order)
        if "t" in sides:
            found.append(ring_pin(d, RAIL[kind], ring[2] - 0.7 if rail_right else ring[0] + 0.7,
                                  (ring[0], ring[3] - RING, ring[2], ring[3])))
        pins.extend((*pin, "down" if name in DOWN else "up") for pin in found)
        return ring

    def fingers(net_of_unit, units, rail, drains_even=False):
        """Strip nets of a row of two-finger units, each unit round its own drain strip."""
        if drains_even:
            strips = []
            for k in range(units + 1):
                strips += [net_of_unit(k), rail]
            return strips[:-1]
        strips = [rail]
        for k in range(units):
            strips += [net_of_unit(k), rail]
        return strips

    # tails of M1 and the pair, mirrors in common centroid
    half = fet("xs1")[2] // 2
    if fet("xm9")[2] != 2 or fet("xs1")[2] % 2:
        raise ValueError("xm9 must be one two-finger unit and xs1 whole units")
    strips = fingers(lambda k: "tail_drain" if k == (half + 1) // 2 else "s1", half + 1, "vss", drains_even=True)
    place("tail1", ["xs1", "xm9"], strips, "nbias", "n")
    units = fet("xs2")[2] // 2 + fet("xm12")[2] // 2
    lines = fet("xm12")[2] // 2
    per_line = units // lines
    if per_line * lines != units or per_line % 2 == 0:
        raise ValueError("the pair's tail splits into rows of an odd unit count, one xm12 unit in the middle of each")
    y = None
    for line in range(lines):
        strips = fingers(lambda k: "low_drain" if k == per_line // 2 else "s2", per_line, "vss")
        ring = place("tail2", ["xs2", "xm12"], strips, "nbias_low", "n", sides="lrb" if line else "lrbt", y=y)
        y = ring[1] - fet("xs2")[0] - GATE_GAP - COMB - RING_GAP

    # follower tails, one row each: interdigitated, each drain strap would cross the other output's strips
    units = fet("xtp")[2] // 2
    if fet("xtn")[2] // 2 != units:
        raise ValueError("xtp and xtn must be equal")
    y = None
    for line, net in enumerate(("tp", "tn")):
        ring = place("followers", ["xtp", "xtn"], fingers(lambda k: net, units, "vss"), "nbias", "n", pin=44.0, y=y,
                     order=["tp", "tn"], rail_right=True, sides="lrb" if line else "lrbt")
        y = ring[1] - fet("xtp")[0] - GATE_GAP - COMB - RING_GAP
    place("feeds", ["xm10", "xm11"], fingers(lambda k: ("pbias_rep", "pbias_fb")[k], 2, "vss"), "nbias", "n", pin=1.0)

    # reference nfets
    count = fet("xptat")[2]
    place("ptat", ["xptat"], fingers(lambda k: "ptat", count // 2, "vss"), "ptat", "n")
    place("m1", ["xm1"], fingers(lambda k: "sense", fet("xm1")[2] // 2, "vss"), "ref", "n", pin=0.6)
    place("m5", ["xm5"], fingers(lambda k: "pbias", fet("xm5")[2] // 2, "vss"), "sense", "n", pin=0.6)

    # pfet mirrors: the reference's row with xm2 and xm4 in the middle, the replica's and the feedback's
    mirror = ["nbias_low", "pbias", "ref", "sense", "nbias", "nbias_low"]
    if fet("xm8")[2] != 4 or any(fet(name)[2] != 2 for name in ("xm2", "xm4", "xm6", "xm7")):
        raise ValueError("the pbias mirror is drawn as six two-finger units, two of them xm8")
    place("mirror", ["xm2", "xm4", "xm6", "xm7", "xm8"], fingers(lambda k: mirror[k], 6, "vdd"), "pbias", "p", pin=4.11)
    units = fet("xrep")[2] // 2 + 1
    if fet("xm13")[2] != 2 or units % 2 == 0:
        raise ValueError("xm13 must be one two-finger unit in the middle of xrep")
    place("replica", ["xrep", "xm13"], fingers(lambda k: "rep_drain" if k == units // 2 else "irep", units, "vdd"),
          "pbias_rep", "p")
    units = fet("xfb")[2] // 2
    if fet("xm14")[2] // 2 != units or units % 2:
        raise ValueError("xm14 and xfb must be equal, with an even unit count")
    pattern = ("ABBA" * units)[:2 * units]
    place("feedback", ["xfb", "xm14"], fingers(lambda k: {"A": "fb_drain", "B": "ifb"}[pattern[k]], 2 * units, "vdd"),
          "pbias_fb", "p")

    # enable and band-code buffers, power-down switches
    def group(tile, instances, nets, kind):
        lengths = {fet(name)[1] for name in instances}
        if len(lengths) != 1:
            raise ValueError(f"{instances} must share one length")
        devices = [(gate, drain, fet(name)[0]) for name, (gate, drain) in zip(instances, nets)]
        x, y = origin(tile, max(device[2] for device in devices), 0, "singles")
        found, ring = singles(d, x, y, devices, kind, lengths.pop())
        if tile in DOWN:
            found.append(ring_pin(d, RAIL[kind], ring[2] - 0.7, (ring[0], ring[1], ring[2], ring[1] + RING)))
        else:
            found.append(ring_pin(d, RAIL[kind], ring[2] - 0.7, (ring[0], ring[3] - RING, ring[2], ring[3])))
        pins.extend((*pin, "down" if tile in DOWN else "up") for pin in found)

    buffers = [("en", "enb"), ("enb", "enable"), ("band0", "band0_bar"), ("band0_bar", "bit0"), ("band1", "band1_bar"),
               ("band1_bar", "bit1")]
    group("singles_n", ["xen_n", "xenable_n", "xband0a_n", "xband0b_n", "xband1a_n", "xband1b_n"], buffers, "n")
    group("singles_p", ["xen_p", "xenable_p", "xband0a_p", "xband0b_p", "xband1a_p", "xband1b_p"], buffers, "p")
    off = ["ref", "sense", "started", "nbias", "nbias_low"]
    group("switches_n", [f"xoff_{net}" for net in off], [("enb", net) for net in off], "n")
    off = ["pbias", "pbias_rep", "pbias_fb"]
    group("switches_p", [f"xoff_{net}" for net in off], [("enable", net) for net in off], "p")
    group("start", ["xstart_sense"], [("pbias", "started")], "p")

    # kick pair, one diffusion: enb on the upper comb, started on the lower, kick between them
    width, length, _ = fet("xkick")
    if fet("xkick_enable")[:2] != (width, length):
        raise ValueError("xkick and xkick_enable must be equal")
    x, y = origin("kick", width, length, "kick")
    kick = mosfet(d, x, y, width, length, ["top", "bottom"], [], "p")
    box = kick["box"]
    ring = d.rings(box[0] - 1.0, box[1] - RING_GAP, box[2] + 1.0, box[3] + RING_GAP, "lrbt", "n")
    middle = (ring[0] + ring[2]) / 2
    pins.append((*ring_pin(d, "vdd", middle, (ring[0], ring[1], ring[2], ring[1] + RING)), "down"))
    strip = kick["strips"][0]
    d.box("m1", ring[0], strip[1], strip[2], strip[1] + 0.4)
    pins.append((*gate_pin(d, "enb", x - 0.3, kick["top"]), "up"))
    pins.append((*gate_pin(d, "started", box[2] + 0.3, kick["bottom"]), "down"))
    strip = kick["strips"][2]
    cy = (strip[1] + strip[3]) / 2
    d.cuts("via1", strip[0], cy - 0.2, strip[2], cy + 0.2, 0.15, 0.17, (0.055, 0.085))
    pins.append((*band_pin(d, "sense", (strip[0] + strip[2]) / 2, (strip[0] - 0.17, cy - 0.2, strip[2] + 0.17, cy + 0.2)), "up"))

    # MILLER CAP UNDER M1'S BYPASS, sense on its top plate and comp on its bottom plate
    c_comp = square("xcomp")
    capm_comp = mim(d, -3.0 - c_comp, plate_s1[1] - PLATE_GAP - MIM_EDGE - c_comp, c_comp)
    plate_comp = plate(d, capm_comp)
    d.net("sense", "m4", *capm_comp)
    d.keep("comp", "m3", plate_comp, PLATE_GAP - SPACE["m3"])

    # START-UP HOLD, started on its top plate
    c_hold = square("xstart_hold")
    left, top = START_HOLD
    capm_hold = mim(d, left, top - c_hold, c_hold)
    plate_hold = plate(d, capm_hold)
    d.net("started", "m4", *capm_hold)
    d.keep("vss", "m3", plate_hold, PLATE_GAP - SPACE["m3"])

    # POLY RESISTORS IN TWO BANKS: every resistor of an even segment count, joined along the top, ends at the foot
    def resistors(corner, names, ends):
        top = corner[1] - 2.36 - max(sizes[name]["l"] for name in names)
        bars = resistor_bank(d, corner[0], top, [(name, sizes[name]["l"]) for name in names], BAR_PITCH)
        for index, (first, second) in enumerate(zip(names, names[1:])):
            end = "top" if index % 2 == 0 else "bottom"
            if (first[:-1] != second[:-1]) or end == "bottom" and first[:-1] != "xr1":
                continue
            pad, other = bars[first][end], bars[second][end]
            y = pad[3] - 0.6 if end == "bottom" else pad[1]
            d.box("m1", pad[0], y, other[2], y + 0.6)
        for name, net in ends.items():
            pins.append((*head_pin(d, net, bars[name]["bottom"]), "down"))

    segments = sorted(name for name in sizes if name.startswith("xr1"))
    if len(segments) % 2 or len({sizes[name]["l"] for name in segments}) != 1:
        raise ValueError("xr1 must be an even number of equal segments")
    resistors(XR1_BANK, segments, {segments[0]: "ref", segments[-1]: "vss"})
    drops = {"xr_ptat": ("ref", "ptat"), "xzero": ("comp", "ref"), "xdrop_tail": ("nbias", "tail_drain"),
             "xdrop_low": ("nbias_low", "low_drain"), "xdrop_rep": ("rep_drain", "pbias_rep"), "xdrop_fb": ("fb_drain", "pbias_fb")}
    names = [name + part for name in drops for part in "ab"]
    resistors(DROP_BANK, names, {name + part: net for name, nets in drops.items() for part, net in zip("ab", nets)})

    # ROUTES: trunks in the channels between tile rows, risers through the pair's tail, where no pin lies
    def c0(k):
        return -95.7 - k

    def c1(k):
        return S1 - 13.0 - k

    def cl(k):
        return S1 - 35.5 - k

    def c4(k):
        return S1 - 49.5 - k

    # s1 to M1's tail: along the top edge on met3, down past the left side of the bypass columns, under the feedback row
    x_s1_feed, y_s1_trunk = -35.0, c4(4)
    d.net("s1", "m3", x_s1_feed - 0.3, -1.2, left, 0.0)
    d.net("s1", "m3", x_s1_feed - 0.3, y_s1_trunk, x_s1_feed + 0.3, -1.2)
    edge = d.cell.bounding_box()[0][0]
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin[0], []).append(pin)
    by_net["s1"].append(("s1", x_s1_feed, y_s1_trunk))

    # s2 from the pair's tail up to the bypass bank's top plates; the tail's gate pins line up beside it
    x_nbias_low = origin("tail2", *fet("xs2")[:2])[0] + 2.0
    x_s2_tail = x_nbias_low + 1.0
    y_s2 = c0(0) - 0.05
    d.stack(x_s2_tail - PAD / 2, y_s2 - PAD / 2, x_s2_tail + PAD / 2, y_s2 + PAD / 2, "m3", "m4", "s2")
    d.net("s2", "m4", x_s2_tail - PAD / 2, y_s2 - PAD / 2, x_s2_tail + PAD / 2, bank[1] + 1.0)
    by_net["s2"].append(("s2", x_s2_tail, y_s2))

    # sense reaches the Miller cap's top plate on met4, started the hold cap's
    x_drop = -25.5
    d.net("sense", "m4", x_drop - PAD / 2, c0(0) - PAD / 2, x_drop + PAD / 2, capm_comp[1] + 1.0)
    by_net["sense"].append(("sense", x_drop, c0(0)))
    x_hold = capm_hold[0] + 1.0
    d.net("started", "m4", x_hold - PAD / 2, cl(0) - PAD / 2, x_hold + PAD / 2, capm_hold[1] + 1.0)
    by_net["started"].append(("started", x_hold, cl(0)))
    by_net["vss"].append(("vss", capm_hold[0] + 3.5, plate_hold[1] + 0.2, "down"))
    by_net["vss"].append(("vss", 19.0, vss_sheet[1] + 0.2, "down"))
    by_net["comp"].append(("comp", by_net["comp"][0][1], plate_comp[1] + 0.5))

    # the follower tails leave straight down to the bottom edge, to keep the outputs' load small
    bottom = d.cell.bounding_box()[0][1]
    for net in ("tp", "tn"):
        by_net[net].append((net, by_net[net][0][1], bottom))
        d.label("m3", net, by_net[net][0][1], bottom + 0.3)

    # Trunk heights by net, and the x of the riser that joins a net's trunks. Where a stub coming down from the
    # resistor bank and one coming up from the first row share an x, the bank's net takes the higher trunk, so
    # the two stubs never overlap; the mirror's pin offset is chosen for the same reason.
    table = {
        "sense": ([c0(0), c1(2), cl(3)], -3.15), "tail_drain": ([c0(1)], None), "irep": ([c0(1)], None),
        "rep_drain": ([c0(2)], None), "ptat": ([c0(3)], None), "ref": ([c0(4), c1(3), cl(2)], 6.0),
        "nbias_low": ([c0(5), cl(5)], x_nbias_low), "nbias": ([c0(6), c1(4), cl(4), c4(0)], 13.0),
        "low_drain": ([c0(7)], None), "fb_drain": ([c0(8), cl(7)], 17.0), "pbias_rep": ([c0(9), c1(5)], 14.0),
        "pbias_fb": ([c0(10), c1(6), cl(6)], 15.0), "pbias": ([c0(11), c1(0)], 16.0),
        "vdd": ([c0(12), c1(7), cl(8)], 18.0), "vss": ([c0(13), c1(8), cl(9), c4(1)], 19.0),
        "enable": ([c1(1)], None), "en": ([c1(3)], None), "band0": ([c1(4)], None), "band0_bar": ([c1(5)], None),
        "band1": ([c1(6)], None), "enb": ([c1(9), cl(1)], 20.0), "band1_bar": ([c1(10)], None),
        "bit0": ([c1(11)], None), "bit1": ([c1(12)], None),
        "started": ([cl(0)], None), "ifb": ([cl(10)], None),
        "tp": ([], None), "tn": ([], None), "s1": ([c4(4)], None), "s2": ([], None), "comp": ([], None),
    }
    ports = ["vdd", "vss", "en", "band1", "band0", "enb", "bit1", "bit0", "irep", "ifb"]
    missing = set(by_net) - set(table)
    if missing:
        raise ValueError(f"no route for {sorted(missing)}")
    for net, (trunks, riser) in table.items():
        route(d, net, by_net[net], trunks, riser, reach=edge if net in ports else None)
    for net in ports:
        d.label("m4", net, edge + 0.3, table[net][0][0])
    return d, paths


def main():
    args = arguments("sasilo_bias")
    d, _ = draw(args.netlist)
    d.check()
    write(d.cell, args.out)

if __name__ == "__main__":
    main()
