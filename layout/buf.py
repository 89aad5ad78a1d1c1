#!/usr/bin/env python3
import os
import re
from pathlib import Path

from devices import (
    arguments, write, COMB, DNWELL_INSIDE, DNWELL_OUTSIDE, GATE_GAP, HIGH_PO_GROW, MIM_EDGE, PLATE_GAP, PWELL_GAP, RING, RING_GAP, STRIP,
    TRACK, Drawing, bands_for, deep_nwell, high_po, mim, mosfet, plate, read_sizes, row_width, snap, via_m2_m3,
)

ROOT = Path(__file__).resolve().parents[1]

# FLOORPLAN
CENTRE_GAP = 5.0    # between the coupling MIMs' bottom plates, room for the tank shunt
EDGE = 33.2         # half width of the cell
OUT_TRACK = 32.7    # outp and outn run down the cell's sides
SUB_GAP = 0.5       # n-well to the substrate's p+ tap ring
STUB = 0.6          # via pads under a met3 stub
BUS = 0.6           # met4 bus width
BUS_PITCH = 1.2
DEVICE_GAP = 2.6    # between pfets, which leaves a gate stub and a drain stub between each pair
RES_PITCH = 2.5     # between poly resistor stripes
LAND = 0.8          # device edge to the stub beside it
HEAD_ROOM = 2.6     # resistor body end to the row's top, room for the head
# Device box to the outer edge of the substrate ring: p+ ring, p-well, the n-well ring of the deep
# n-well (2 um, its n+ tap on its middle line) and the substrate ring
WELL_MARGIN = RING_GAP + RING + PWELL_GAP + DNWELL_INSIDE + DNWELL_OUTSIDE + SUB_GAP + RING

# Channel of met4 buses between the bias row and the follower row, bottom to top
BUSES = ["rep", "top", "ifb", "vss", "x", "vin", "enb", "vdd", "pull", "vfb"]
PORTS = ["vdd", "vss", "ifb", "enb"]
RESISTOR_BANK = ["xrrep1", "xrrep2", "xrtop1", "xrtop2", "xrtop3", "xrtop4"]

# JUNCTION OF EACH FOLLOWER'S P-WELL (sky130_fd_pr__model__parasitic__diode_pw2dn)
PW2DN = "libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn.model.spice"
PW2DN_CORNER = "libs.tech/ngspice/corners/tt/nonfet.spice"
MAGIC_TECH = "libs.tech/magic/sky130A.tech"
VDD_TT = 1.8
OUTPUT_DC = 0.70     # the outputs' DC at tt in the load bench


class Router:
    """Met3 stubs from device terminals to the met4 buses, checked against each other."""

    def __init__(self, d):
        self.d = d
        self.stubs = []
        self.taps = {}

    def stub(self, net, x, y_from, bus_y, d=None):
        """A met3 track from y_from to the bus, drawn into d (the cell by default)."""
        d = d or self.d
        low, high = sorted((y_from, bus_y))
        d.box("m3", x - TRACK / 2, low, x + TRACK / 2, high)
        d.stack(x - STUB / 2, bus_y - BUS / 2, x + STUB / 2, bus_y + BUS / 2, "m3", "m4")
        self.record(net, x, low, high)

    def record(self, net, x, low, high):
        self.stubs.append((net, x - STUB / 2, low - STUB / 2, x + STUB / 2, high + STUB / 2))
        self.taps.setdefault(net, []).append(x)

    def check(self):
        clashes = []
        for index, (net, *box) in enumerate(self.stubs):
            for other, *near in self.stubs[index + 1:]:
                if net == other:
                    # pads of one net on one bus either coincide or keep apart, since two via3 that
                    # overlap in part make a cut longer than the rules allow
                    if 0.001 < abs(near[0] - box[0]) < STUB + 0.3 and near[1] < box[3] and box[1] < near[3]:
                        clashes.append(f"{net} at x = {box[0] + STUB / 2:.2f} and x = {near[0] + STUB / 2:.2f}")
                    continue
                apart = max(near[0] - box[2], box[0] - near[2], near[1] - box[3], box[1] - near[3])
                if apart < 0.3:
                    clashes.append(f"{net} at x = {box[0] + STUB / 2:.2f} and {other} at x = {near[0] + STUB / 2:.2f}")
        if clashes:
            raise ValueError("met3 stubs meet: " + "; ".join(clashes))


def mirror_of(half, d):
    """Every shape of the left half, and its mirror image about the vertical axis."""
    for polygon in half.cell.polygons:
        d.cell.add(polygon.copy())
        d.cell.add(polygon.copy().mirror((0, 0), (0, 1)))


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


# FOLLOWER, LEFT HALF
def follower(d, size, x_right, y_bottom):
    """Follower row in its own p-well over deep n-well, the substrate ring round it.

    x_right is the inner (axis side) edge of the substrate ring and y_bottom its lower edge.
    Returns the named boxes and positions that the routing needs."""
    fingers = int(size["nf"])
    width, length = size["w"] / fingers, size["l"]
    row = row_width(fingers, length)
    x0 = x_right - WELL_MARGIN - row
    y0 = y_bottom + WELL_MARGIN + GATE_GAP + COMB
    device = mosfet(d, x0, y0, width, length, ["both"] * fingers, bands_for(width))
    box = device["box"]
    ring = d.rings(*grown(box, RING_GAP))
    well = grown(ring, PWELL_GAP)
    deep = deep_nwell(d, *well)
    substrate = d.rings(*grown(deep["nwell"], SUB_GAP))
    if abs(substrate[2] - x_right) > 0.01 or abs(substrate[1] - y_bottom) > 0.01:
        raise ValueError(f"follower ring at {substrate}, expected its corner at ({x_right}, {y_bottom})")
    return {"device": device, "ring": ring, "well": well, "deep": deep, "substrate": substrate}


def draw(netlist, name="sasilo_buf"):
    sizes = read_sizes(netlist)
    d = Drawing(name)
    half = Drawing(name + "_half")
    router = Router(d)
    labels = []

    def square(instance):
        size = sizes[instance]
        if abs(size["w"] - size["l"]) > 1e-9:
            raise ValueError(f"{instance} must be square, not {size['w']} x {size['l']}")
        return size["w"]

    for left, right in (("xmfp", "xmfn"), ("xcfp", "xcfn"), ("xrbp", "xrbn")):
        if sizes[left] != sizes[right]:
            raise ValueError(f"{left} and {right} must be equal, so that the halves mirror")

    # VERTICAL PLAN
    # The bias row is as tall as its longest resistor stripe, whose body hangs HEAD_ROOM below the row's
    # top, or as the replica's wells.
    y_row_b = 0.5
    stripe = HEAD_ROOM + max(sizes[name]["l"] for name in RESISTOR_BANK) + HIGH_PO_GROW["rpm"][1] + 0.25
    replica = 2 * WELL_MARGIN + fet_size(sizes, "xmrep")[0] + GATE_GAP + COMB + 0.13
    y_bias_top = y_row_b + max(stripe, replica)
    bus_y = {net: y_bias_top + 1.3 + index * BUS_PITCH for index, net in enumerate(BUSES)}
    y_row_f = bus_y[BUSES[-1]] + 1.4

    # FOLLOWER, LEFT HALF (MIRRORED FOR THE RIGHT)
    x_sub = -17.0
    f = follower(half, sizes["xmfp"], x_sub, y_row_f)
    device, ring, deep, substrate = f["device"], f["ring"], f["deep"], f["substrate"]
    drain_band, source_band = device["bands"]

    # source and body: source strap onto the p-well's ring, then out to the side track
    half.box("m2", -OUT_TRACK - 0.3, source_band[1], source_band[0], source_band[3])
    half.stack(ring[0], source_band[1], ring[0] + RING, source_band[3], "m1", "m2")
    half.stack(-OUT_TRACK - 0.3, source_band[1], -OUT_TRACK + 0.3, source_band[3], "m2", "m3")
    half.box("m3", -OUT_TRACK - TRACK / 2, 0.0, -OUT_TRACK + TRACK / 2, source_band[3])

    # drain: strap out to the n+ ring of the deep n-well, then down to the vdd bus
    tap = deep["tap"]
    half.box("m2", tap[0], drain_band[1], drain_band[0], drain_band[3])
    half.stack(tap[0], drain_band[1], tap[0] + RING, drain_band[3], "m1", "m3")
    x_vdd = tap[0] + RING / 2
    router.stub("vdd", x_vdd, drain_band[3], bus_y["vdd"], d=half)
    router.record("vdd", -x_vdd, bus_y["vdd"], drain_band[3])

    # substrate ring down to the vss bus
    # clear of the vdd track beside it and of the switches' stubs under the mirrored half
    x_vss = x_vdd + 4.0
    half.stack(x_vss - STUB / 2, substrate[1], x_vss + STUB / 2, substrate[1] + RING, "m1", "m3")
    router.stub("vss", x_vss, substrate[1] + RING, bus_y["vss"], d=half)
    router.record("vss", -x_vss, bus_y["vss"], substrate[1] + RING)
    router.stubs.append(("outp", -OUT_TRACK - STUB / 2, 0.0, -OUT_TRACK + STUB / 2, source_band[3]))
    router.stubs.append(("outn", OUT_TRACK - STUB / 2, 0.0, OUT_TRACK + STUB / 2, source_band[3]))

    # gate: both combs to a bar on the axis side
    top_comb, bottom_comb = device["top"], device["bottom"]
    x_gate = device["box"][2] + 0.2
    half.box("m2", top_comb[2] - 0.1, top_comb[1], x_gate + 0.4, top_comb[3])
    half.box("m2", bottom_comb[2] - 0.1, bottom_comb[1], x_gate + 0.4, bottom_comb[3])
    gate_bar = half.box("m2", x_gate, bottom_comb[1], x_gate + 0.4, top_comb[3])

    # BIAS RESISTOR BESIDE THE FOLLOWER: vfb below, gate above
    width_b, length_b = sizes["xrbp"]["w"], sizes["xrbp"]["l"]
    x_rb = x_sub + 1.5
    y_rb = y_row_f + HEAD_ROOM
    resistor = high_po(half, x_rb, y_rb, width_b, length_b)
    head = resistor["top"]
    half.box("m2", x_gate, top_comb[1], head[2], top_comb[3])
    half.stack(head[0], head[1], head[2], head[3], "m1", "m4")
    half.box("m2", head[0], min(top_comb[1], head[1]), head[2], max(top_comb[3], head[3]))
    gate_strap = (head[0], head[1], head[2], head[3])
    foot = resistor["bottom"]
    x_vfb = (foot[0] + foot[2]) / 2
    half.stack(foot[0], foot[1], foot[2], foot[3], "m1", "m3")
    router.stub("vfb", x_vfb, foot[3], bus_y["vfb"], d=half)
    router.record("vfb", -x_vfb, bus_y["vfb"], foot[3])
    row_f_top = max(substrate[3], head[3])

    # COUPLING MIM ABOVE, NOTHING UNDER ITS PLATE
    c = square("xcfp")
    y_mim = row_f_top + PLATE_GAP + 0.3 + MIM_EDGE
    capm_box = (-CENTRE_GAP / 2 - MIM_EDGE - c, y_mim, -CENTRE_GAP / 2 - MIM_EDGE, y_mim + c)
    top_plate = mim(half, capm_box[0], capm_box[1], c)
    bottom_plate = plate(half, capm_box)
    x_strap = (gate_strap[0] + gate_strap[2]) / 2
    if not capm_box[0] + 1 < x_strap < capm_box[2] - 1:
        raise ValueError("the gate strap misses the MIM's top plate")
    half.box("m4", gate_strap[0], gate_strap[1], gate_strap[2], top_plate[1] + 1.0)
    cell_top = bottom_plate[3]
    mirror_of(half, d)

    for net, side in (("v1", -1), ("v2", 1)):
        labels.append(("m3", net, side * (CENTRE_GAP / 2 + MIM_EDGE + c / 2), cell_top - 0.3))
    for net, side in (("gatep", -1), ("gaten", 1)):
        labels.append(("m2", net, side * -(x_gate + 0.2), (gate_bar[1] + gate_bar[3]) / 2))
    for net, side in (("outp", -1), ("outn", 1)):
        labels.append(("m3", net, side * OUT_TRACK, 0.3))

    # TANK SHUNT BETWEEN THE PLATES: v1 at its foot, v2 at its head
    width_s, length_s = sizes["xshunt"]["w"], sizes["xshunt"]["l"]
    y_shunt = y_mim + c / 2 - length_s / 2
    shunt = high_po(d, -width_s / 2, y_shunt, width_s, length_s)
    for name, side in (("bottom", -1), ("top", 1)):
        pad = shunt[name]
        d.stack(pad[0], pad[1], pad[2], pad[3], "m1", "m3")
        reach = side * (CENTRE_GAP / 2 + 0.1)
        d.box("m3", min(reach, pad[0]), pad[1], max(reach, pad[2]), pad[3])

    # BIAS ROW
    bias_row(d, sizes, router, bus_y, y_row_b, y_bias_top)

    # PFETS OF THE BIAS BUFFER, BETWEEN THE BIAS RESISTORS
    pfets(d, sizes, router, bus_y, y_row_f)

    # BUSES
    for net, y in bus_y.items():
        xs = router.taps.get(net, [])
        if not xs:
            raise ValueError(f"nothing reaches the {net} bus")
        low = -EDGE if net in PORTS else min(xs) - STUB / 2
        d.box("m4", low, y - BUS / 2, max(xs) + STUB / 2, y + BUS / 2)
        labels.append(("m4", net, low + 0.3 if net in PORTS else (low + max(xs) + STUB / 2) / 2, y))
    router.check()

    for layer, text, x, y in labels:
        d.label(layer, text, x, y)
    d.wells = {"cj_outp": f["well"], "cj_outn": (-f["well"][2], f["well"][1], -f["well"][0], f["well"][3])}
    return d


def band_land(d, band, x):
    via_m2_m3(d, x, (band[1] + band[3]) / 2, height=max(band[3] - band[1], STUB))


def comb_land(d, x, comb_centre):
    d.stack(x - STUB / 2, comb_centre - STUB / 2, x + STUB / 2, comb_centre + STUB / 2, "m1", "m3")


# BIAS ROW: REPLICA, RESISTORS, CURRENT SOURCES, POWER-DOWN SWITCHES
def bias_row(d, sizes, router, bus_y, y_bottom, y_top):
    x = -28.5

    # replica in its own p-well over deep n-well, body on rep
    width, length, fingers = fet_size(sizes, "xmrep")
    if fingers != 1:
        raise ValueError("the replica is drawn as one finger")
    x0 = x + WELL_MARGIN + 0.5
    y0 = y_top - WELL_MARGIN - COMB - GATE_GAP - width
    replica = mosfet(d, x0, y0, width, length, ["top"], bands_for(width))
    box = replica["box"]
    ring = d.rings(box[0] - RING_GAP - 0.5, box[1] - RING_GAP, box[2] + RING_GAP, box[3] + RING_GAP)
    deep = deep_nwell(d, *grown(ring, PWELL_GAP))
    substrate = d.rings(*grown(deep["nwell"], SUB_GAP))
    drain_band, source_band = replica["bands"]
    x_mid = (box[0] + box[2]) / 2
    comb_land(d, x_mid, y0 + width + GATE_GAP + COMB / 2)
    band_land(d, drain_band, x_mid)
    router.stub("ifb", x_mid, (drain_band[1] + drain_band[3]) / 2, bus_y["ifb"])
    d.box("m2", ring[0], source_band[1], source_band[2], source_band[3])
    x_rep = ring[0] + RING / 2
    d.stack(ring[0], source_band[1], ring[0] + RING, source_band[3], "m1", "m3")
    router.stub("rep", x_rep, (source_band[1] + source_band[3]) / 2, bus_y["rep"])
    tap = deep["tap"]
    stub_on_ring(d, router, "vdd", tap[2] - 1.0, tap[3] - RING, tap[3], bus_y)
    stub_on_ring(d, router, "vss", substrate[2] - 1.0, substrate[3] - RING, substrate[3], bus_y)
    x = substrate[2] + 1.5

    # resistor bank, every stripe hanging from the same top; segments join bottom to bottom, then top to top
    chains = [("rep", RESISTOR_BANK[:2], "vss"), ("top", RESISTOR_BANK[2:], "ifb")]
    y_body_top = y_top - HEAD_ROOM
    stripes = []
    for first_net, names, last_net in chains:
        if len(names) % 2:
            raise ValueError(f"{names[0]} must end at a top head")
        for number, instance in enumerate(names):
            size = sizes[instance]
            stripe = high_po(d, x + 0.5 + len(stripes) * RES_PITCH, y_body_top - size["l"], size["w"], size["l"])
            stripes.append(stripe)
            if number == 0:
                land_on_pad(d, router, first_net, stripe["top"], bus_y)
            else:
                end = "bottom" if number % 2 else "top"
                before, after = stripes[-2][end], stripe[end]
                d.box("m1", before[0], max(before[1], after[1]), after[2], min(before[3], after[3]))
            if number == len(names) - 1:
                land_on_pad(d, router, last_net, stripe["top"], bus_y)
    x = x + 0.5 + len(stripes) * RES_PITCH + 1.0

    # current sources xm5 (vin) and xm6 (x) stacked, both gates on ifb
    width, length, fingers = fet_size(sizes, "xm5")
    if fet_size(sizes, "xm6") != (width, length, fingers) or fingers != 1:
        raise ValueError("xm5 and xm6 must be equal single fingers")
    row = row_width(1, length)
    x0 = x + RING + RING_GAP
    pitch = width + GATE_GAP + COMB + 0.13 + 0.6
    y_upper = y_top - RING - RING_GAP - COMB - GATE_GAP - width
    x_gate = x0 + row / 2 - 1.5
    rows = []
    for index, (drain_net, x_drain) in enumerate((("x", x0 + row - 2.5), ("vin", x0 + row - 1.0))):
        y0 = y_upper - index * pitch
        device = mosfet(d, x0, y0, width, length, ["top"], bands_for(width))
        rows.append(device)
        drain_band, source_band = device["bands"]
        band_land(d, drain_band, x_drain)
        router.stub(drain_net, x_drain, (drain_band[1] + drain_band[3]) / 2, bus_y[drain_net])
        # the gate land sits beside the comb's contact, clear of the pfets' stubs above
        comb_y = y0 + width + GATE_GAP + COMB / 2
        d.box("m1", x_gate - 0.3, comb_y - COMB / 2 + 0.02, x0 + row / 2 + 0.145, comb_y + COMB / 2 - 0.02)
        comb_land(d, x_gate, comb_y)
        d.box("m2", x0 - RING_GAP - RING, source_band[1], source_band[2], source_band[3])
        d.cuts("via1", x0 - RING_GAP - RING, source_band[1], x0 - RING_GAP, source_band[3], 0.15, 0.17, (0.085, 0.085))
    lower = rows[-1]
    router.stub("ifb", x_gate, lower["box"][3] - COMB / 2, bus_y["ifb"])
    ring = d.rings(x0 - RING_GAP, lower["box"][1] - RING_GAP, x0 + row + RING_GAP, rows[0]["box"][3] + RING_GAP)
    stub_on_ring(d, router, "vss", x0 + 2.0, ring[3] - RING, ring[3], bus_y)
    x = ring[2] + 1.2

    # power-down switches, combs in line and joined on enb, each source strip run down onto the ring
    switches = [("xmoff", "ifb"), ("xmoffb", "vfb"), ("xmoffx", "x"), ("xmoffv", "vin")]
    first = x + RING + 1.2
    y_gate = y_top - RING - RING_GAP - COMB / 2
    devices = []
    for index, (instance, drain_net) in enumerate(switches):
        width, length, fingers = fet_size(sizes, instance)
        if fingers != 1:
            raise ValueError(f"{instance} is drawn as one finger")
        x0 = first + index * 2.2
        y0 = y_gate - COMB / 2 - GATE_GAP - width
        device = mosfet(d, x0, y0, width, length, ["top"], [(1, snap(width - 0.8), snap(width - 0.2))])
        devices.append(device)
        right = device["box"][2]
        drain = device["bands"][0]
        d.box("m2", drain[0], drain[1], right + LAND + 0.3, drain[3])
        band_land(d, drain, right + LAND)
        router.stub(drain_net, right + LAND, (drain[1] + drain[3]) / 2, bus_y[drain_net])
    lowest = min(device["diff"][1] for device in devices) - 0.13
    ring = d.rings(first - 1.2, lowest - RING_GAP, devices[-1]["box"][2] + LAND + 1.9, y_top - RING)
    for device in devices:
        strip = device["strips"][0]
        d.box("m1", strip[0], ring[1] + RING - 0.1, strip[2], strip[3])
    last_gate = devices[-1]["diff"][0] + strip_centre(sizes[switches[-1][0]]["l"])
    d.box("m1", first - 1.0, y_gate - COMB / 2 + 0.02, last_gate + 0.145, y_gate + COMB / 2 - 0.02)
    comb_land(d, first - 0.7, y_gate)
    router.stub("enb", first - 0.7, y_gate, bus_y["enb"])
    stub_on_ring(d, router, "vss", ring[2] - 0.7, ring[3] - RING, ring[3], bus_y)


def strip_centre(length):
    """Gate centre of a single finger from the device's left edge."""
    return STRIP + length / 2


def fet_size(sizes, instance):
    size = sizes[instance]
    fingers = int(size.get("nf", 1))
    return size["w"] / fingers, size["l"], fingers


def stub_on_ring(d, router, net, x, y0, y1, bus_y):
    d.stack(x - STUB / 2, y0, x + STUB / 2, y1, "m1", "m3")
    router.stub(net, x, (y0 + y1) / 2, bus_y[net])


def land_on_pad(d, router, net, pad, bus_y):
    d.stack(pad[0], pad[1], pad[2], pad[3], "m1", "m3")
    router.stub(net, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2, bus_y[net])


# PFETS: BIAS BUFFER AND THE REPLICA'S TOP, ONE N-WELL ON VDD
def pfets(d, sizes, router, bus_y, y_bottom):
    order = [("xm7", "vfb", "enb", "pull"), ("xm2", "pull", "x", "vdd"), ("xm1", "vfb", "vin", "x"),
             ("xm3", "ifb", "vin", "vin"), ("xmtop", "top", "enb", "vdd")]
    widths = [row_width(fet_size(sizes, instance)[2], fet_size(sizes, instance)[1]) for instance, *_ in order]
    span = sum(widths) + DEVICE_GAP * (len(order) - 1)
    x = -span / 2
    y0 = y_bottom + RING + 0.4 + RING_GAP + GATE_GAP + COMB
    comb = y0 - GATE_GAP - COMB / 2
    boxes = []
    for (instance, drain_net, gate_net, source_net), row in zip(order, widths):
        width, length, fingers = fet_size(sizes, instance)
        device = mosfet(d, x, y0, width, length, ["bottom"] * fingers, bands_for(width), kind="p")
        boxes.append(device["box"])
        drain_band, source_band = device["bands"]
        right = x + row

        # gate: a single finger's comb has no via1, so its land starts on met1
        if fingers == 1:
            d.box("m1", x - LAND - 0.3, comb - COMB / 2 + 0.02, x + strip_centre(length) + 0.145,
                  comb + COMB / 2 - 0.02)
            comb_land(d, x - LAND, comb)
        else:
            bar = device["bottom"]
            d.box("m2", x - LAND - 0.3, bar[1], bar[2], bar[3])
            via_m2_m3(d, x - LAND, comb)
        router.stub(gate_net, x - LAND, comb, bus_y[gate_net])

        d.box("m2", drain_band[0], drain_band[1], right + LAND + 0.3, drain_band[3])
        band_land(d, drain_band, right + LAND)
        router.stub(drain_net, right + LAND, (drain_band[1] + drain_band[3]) / 2, bus_y[drain_net])
        band_land(d, source_band, x + row / 2)
        router.stub(source_net, x + row / 2, (source_band[1] + source_band[3]) / 2, bus_y[source_net])
        x = right + DEVICE_GAP
    low = min(box[1] for box in boxes)
    high = max(box[3] for box in boxes)
    ring = d.rings(-span / 2 - LAND - 1.4, low - RING_GAP - 0.4, span / 2 + LAND + 1.4, high + RING_GAP, kind="n")
    stub_on_ring(d, router, "vdd", ring[0] + 0.7, ring[1], ring[1] + RING, bus_y)
    return ring


# JUNCTION ESTIMATES
def model_values(text, names):
    """Numbers of a kit model's parameters, with a quoted product taken as its leading number."""
    values = {}
    for name in names:
        found = re.search(rf"^\+\s*{name}\s*=\s*'?([-+\d.eE]+)", text, re.M)
        if not found:
            raise ValueError(f"the pw2dn model has no {name}")
        values[name] = float(found.group(1))
    return values


def pw2dn(pdk_root):
    """Area (F/m2) and sidewall (F/m) capacitance of pw2dn at tt with their grading."""
    model = (Path(pdk_root) / "sky130A" / PW2DN).read_text()
    values = model_values(model, ["cj", "mj", "pb", "cjsw", "mjsw", "php"])
    corner = (Path(pdk_root) / "sky130A" / PW2DN_CORNER).read_text()
    for key, name in (("cj", "ajunction_mult"), ("cjsw", "pjunction_mult")):
        found = re.search(rf"diode_pw2dn__{name}\s*=\s*([-+\d.eE]+)", corner)
        if not found:
            raise ValueError(f"the tt corner has no pw2dn {name}")
        values[key] *= float(found.group(1))
    # The model scales its area by 1e12 against a factor of 1e-12 in cj, so the leading numbers are
    # F/m2 and F/m.
    return values


def junction(box, reverse, values):
    area = (box[2] - box[0]) * (box[3] - box[1]) * 1e-12
    perimeter = 2 * ((box[2] - box[0]) + (box[3] - box[1])) * 1e-6
    bottom = values["cj"] * area / (1 + reverse / values["pb"]) ** values["mj"]
    side = values["cjsw"] * perimeter / (1 + reverse / values["php"]) ** values["mjsw"]
    return bottom + side


def extracted_between(netlist, cell, first, second):
    """Sum of the capacitors between two nets of a cell in a netlist, 0 where it holds none."""
    total, inside = 0.0, False
    lines = Path(netlist).read_text().replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        key = fields[0].lower()
        if key == ".subckt":
            inside = fields[1].lower() == cell
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("c") and len(fields) >= 4:
            if {fields[1].lower(), fields[2].lower()} == {first, second}:
                total += spice_number(fields[3])
    return total


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]*)", text.split("=")[-1])
    if not found:
        raise ValueError(f"cannot read the capacitance {text!r}")
    unit = found.group(2).lower()
    return float(found.group(1)) * (scale.get(unit[:1], 1.0) if unit else 1.0)


def magic_overlap(pdk_root):
    """Magic's p-well over deep n-well capacitance in F/um2, from the kit's extraction rules."""
    tech = (Path(pdk_root) / "sky130A" / MAGIC_TECH).read_text()
    found = re.search(r"^\s*defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell\s+([\d.]+)", tech, re.M)
    if not found:
        raise ValueError("Magic's rules give no p-well over deep n-well capacitance")
    return float(found.group(1)) * 1e-18


def estimates(netlist, extracted=ROOT / "build" / "extracted" / "sasilo_buf.merged.spice"):
    """Each follower's p-well to deep n-well junction at tt, less what the extracted netlist holds there.

    netlist is the leaf's schematic, from which the wells are drawn. Magic extracts the p-well over the
    deep n-well as an overlap capacitance of the whole drawn p-well, lumped with the follower's own
    drain to source wiring between the output and vdd, so that part is taken from its rule and the
    extracted capacitance must hold at least as much. A netlist that holds none there, a schematic,
    has nothing taken off."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set, so the pw2dn model cannot be read")
    values = pw2dn(pdk_root)
    overlap = magic_overlap(pdk_root)
    wells = draw(netlist).wells
    reverse = VDD_TT - OUTPUT_DC
    found = {}
    for name, net in (("cj_outp", "outp"), ("cj_outn", "outn")):
        box = wells[name]
        area = (box[2] - box[0]) * (box[3] - box[1])
        full = junction(box, reverse, values)
        between = extracted_between(extracted, "sasilo_buf", net, "vdd")
        magic = overlap * area if between > 0 else 0.0
        if between and between < magic:
            raise ValueError(f"the extraction holds {between * 1e15:.1f} fF between {net} and vdd, "
                             f"less than the well's overlap of {magic * 1e15:.1f} fF")
        size = f"{box[2] - box[0]:.2f} x {box[3] - box[1]:.2f} um"
        found[name] = (full - magic, f"{net} p-well ({size}) to deep n-well on vdd, pw2dn at tt and {reverse:.2f} V "
                                     f"reverse ({full * 1e15:.1f} fF), less the {magic * 1e15:.1f} fF overlap "
                                     f"that the extraction holds")
    return found


def main():
    args = arguments("sasilo_buf")
    write(draw(args.netlist).cell, args.out)

if __name__ == "__main__":
    main()
