#!/usr/bin/env python3
from devices import (
    arguments, fingers_of, write, Drawing, COMB, GATE_GAP, HEAD, MIM_EDGE, PLATE_GAP, RING, RING_GAP, TRACK, bands_for, contacts, cut_count, high_po, join_plates, mim, mosfet,
    plate, read_sizes, row_width, sheet, track, via_m2_m3,
)

# The core's gp and gn ports sit this far either side of its axis, so the ports here line up under them.
PORT_X = 1.5
STRAP = 1.2         # met4 from the top plates to the gate hub
CAP_GAP = 1.2       # capm to capm within a column


def comb_to_track(d, comb, x):
    """A one-finger comb, whose bar is too short for a via1, out to a stack up to a met3 track at x.

    Its met2 bar goes along on met2, so that it does not float."""
    y = (comb[1] + comb[3]) / 2
    for layer in ("m1", "m2"):
        d.box(layer, min(comb[0], x - 0.3), comb[1], max(comb[2], x + 0.3), comb[3])
    d.stack(x - 0.3, y - 0.3, x + 0.3, y + 0.3, "m1", "m3")


def estimates(netlist):
    """Series resistance from each gate port to its coupling MIMs that the capacitance-only extraction leaves out, in ohm."""
    return draw(netlist).estimates


# INPUT BIAS
def draw(netlist, name="sasilo_inbias"):
    sizes = read_sizes(netlist)
    d = Drawing(name)

    def fet(instance):
        return fingers_of(sizes[instance])

    def equal(instances):
        found = {(sizes[instance]["w"], sizes[instance]["l"]) for instance in instances}
        if len(found) != 1:
            raise ValueError(f"{', '.join(instances)} must be equal, not {sorted(found)}")
        return found.pop()

    # REPLICA STACK ON THE AXIS, xmrep AT THE TOP EDGE OVER xmtail, THEN xmoff
    # The three rings are equally wide, so that each shares its lower side with the next.
    rows = {instance: fet(instance) for instance in ("xmrep", "xmtail", "xmoff")}
    half = max(row_width(fingers, length) for _, length, fingers in rows.values()) / 2 + RING_GAP
    y_ring = -1.0
    devices, rings = {}, {}
    for number, (instance, comb) in enumerate((("xmrep", "top"), ("xmtail", "bottom"), ("xmoff", "bottom"))):
        width, length, fingers = rows[instance]
        size = row_width(fingers, length)
        inner_top = y_ring - RING if number == 0 else y_ring
        # a row reaches its comb above, or its 0.13 um end caps
        reach = GATE_GAP + COMB if comb == "top" else 0.13
        y = inner_top - RING_GAP - reach - width
        device = mosfet(d, -size / 2, y, width, length, [comb] * fingers, bands_for(width))
        ring = d.rings(-half, device["box"][1] - RING_GAP, half, inner_top, sides="lrb" + ("t" if number == 0 else ""))
        devices[instance], rings[instance] = device, ring
        y_ring = ring[1]
    stack_bottom = rings["xmoff"][1]

    # tail: xmrep source strap down to xmtail drain strap
    upper = devices["xmrep"]["bands"][1]
    lower = devices["xmtail"]["bands"][0]
    d.box("m2", -0.3, lower[1], 0.3, upper[3])

    # vss: xmtail and xmoff sources onto their rings
    for instance in ("xmtail", "xmoff"):
        band = devices[instance]["bands"][1]
        for rx in (-half - RING, half):
            d.box("m2", min(rx, band[0]), band[1], max(rx + RING, band[2]), band[3])
            d.cuts("via1", rx, band[1], rx + RING, band[3], 0.15, 0.17, (0.085, 0.085))

    # irep: xmrep's comb to its drain strap, and a met3 spine past xmtail's comb and xmoff's drain
    x_irep = -1.0
    comb = devices["xmrep"]["top"]
    drain = devices["xmrep"]["bands"][0]
    d.box("m2", drain[0], drain[1], drain[2], comb[3])
    via_m2_m3(d, x_irep, (comb[1] + comb[3]) / 2)
    comb_to_track(d, devices["xmtail"]["bottom"], x_irep)
    drain = devices["xmoff"]["bands"][0]
    d.box("m2", x_irep - 0.3, drain[1], drain[2], drain[3])
    via_m2_m3(d, x_irep, (drain[1] + drain[3]) / 2, height=drain[3] - drain[1])

    # enb: xmoff's comb to a met3 track beside the spine
    x_enb = 1.0
    comb_to_track(d, devices["xmoff"]["bottom"], x_enb)

    # GATE RESISTORS BESIDE xmrep, gp HEAD UP UNDER ITS HUB, irep HEAD DOWN
    # Each keeps its top head in place, so a longer body reaches further down.
    x_hub = half + RING + 2.0
    heads = {}
    for net, side, resistor in (("gp", -1, "xrgp"), ("gn", 1, "xrgn")):
        width, length = sizes[resistor]["w"], sizes[resistor]["l"]
        body_top = -HEAD - 0.44
        heads[net] = high_po(d, side * x_hub - width / 2, body_top - length, width, length)

    # irep: each lower head across to the spine
    for net, side in (("gp", -1), ("gn", 1)):
        pad = heads[net]["bottom"]
        d.stack(*pad, "m1", "m3")
        y = (pad[1] + pad[3]) / 2
        d.box("m3", min(side * x_hub, x_irep), y - TRACK / 2, max(side * x_hub, x_irep), y + TRACK / 2)

    # COUPLING MIMS, THREE A SIDE IN A COLUMN, gp ON THE LEFT AND gn MIRRORED ON THE RIGHT
    names = {"gp": ("xccp1", "xccp2", "xccp3"), "gn": ("xccn1", "xccn2", "xccn3")}
    across, upward = equal(names["gp"] + names["gn"])
    hub_half = max(heads["gp"]["top"][2] - heads["gp"]["top"][0], heads["gn"]["top"][2] - heads["gn"]["top"][0]) / 2
    x_plate = x_hub + hub_half + PLATE_GAP
    y_cap = -0.6 - MIM_EDGE
    tops, plates = {}, {}
    for net, side in (("gp", -1), ("gn", 1)):
        x0 = side * (x_plate + MIM_EDGE)
        tops[net] = []
        for number in range(len(names[net])):
            y0 = y_cap - (number + 1) * upward - number * CAP_GAP
            tops[net].append(mim(d, min(x0, x0 + side * across), y0, across, upward))
        whole = (min(box[0] for box in tops[net]), tops[net][-1][1], max(box[2] for box in tops[net]), tops[net][0][3])
        plates[net] = plate(d, whole)
        for higher, lower in zip(tops[net], tops[net][1:]):
            join_plates(d, lower, higher, STRAP)
    column_bottom = plates["gp"][1]

    # GATE HUBS: the upper head stacked to met4, the top plates' strap and the port track meet there
    for net, side in (("gp", -1), ("gn", 1)):
        pad = heads[net]["top"]
        d.stack(*pad, "m1", "m4")
        y_hub = (pad[1] + pad[3]) / 2
        d.box("m4", min(pad[0], side * (x_plate + MIM_EDGE)), y_hub - STRAP / 2,
              max(pad[2], side * (x_plate + MIM_EDGE)), y_hub + STRAP / 2)
        d.box("m3", min(pad[0], side * PORT_X - TRACK / 2), -TRACK, max(pad[2], side * PORT_X + TRACK / 2), 0)
        d.box("m3", pad[0], pad[1], pad[2], 0)
        d.label("m3", net, side * PORT_X, -TRACK / 2)

        # Each join down the column carries the units below it, weighted by the square of their share.
        count = len(tops[net])
        joins = sum(sheet("m4", CAP_GAP + 2 * STRAP, STRAP) * ((count - 1 - k) / count) ** 2 for k in range(count - 1))
        across_hub, along_hub = pad[2] - pad[0], pad[3] - pad[1]
        cuts = {via: cut_count(0.2, 0.2, across_hub, margin) * cut_count(0.2, 0.2, along_hub, margin)
                for via, margin in (("via2", 0.085), ("via3", 0.09))}
        path = (sheet("m3", x_hub - PORT_X, TRACK) + sheet("m3", -y_hub - TRACK / 2, across_hub)
                + contacts("via2", cuts["via2"]) + contacts("via3", cuts["via3"])
                + sheet("m4", x_plate + MIM_EDGE - x_hub, STRAP) + joins)
        d.estimates[f"r{net}_inbias"] = (path, f"{net} port to its coupling MIMs' top plates: the met3 track, the hub's "
                                                f"via2 and via3, the met4 strap and the joins down the column")

    # PORTS AT THE FAR EDGE
    bottom = min(column_bottom, stack_bottom) - 1.0
    for net, side in (("inp", -1), ("inn", 1)):
        edge = plates["gp" if side < 0 else "gn"]
        x_inner = edge[2] if side < 0 else edge[0]
        d.box("m3", x_inner + side * 4.0, bottom, x_inner, edge[1] + 0.5)
        d.label("m3", net, x_inner + side * 2.0, bottom + 0.3)
    track(d, x_irep, bottom, devices["xmrep"]["top"][3])
    track(d, x_enb, bottom, devices["xmoff"]["bottom"][3] + 0.155)
    d.label("m3", "irep", x_irep, bottom + 0.3)
    d.label("m3", "enb", x_enb, bottom + 0.3)
    d.box("m1", -half - RING, bottom, -half, stack_bottom)
    d.label("m1", "vss", -half - RING / 2, bottom + 0.3)
    return d


def main():
    args = arguments("sasilo_inbias")
    write(draw(args.netlist).cell, args.out)

if __name__ == "__main__":
    main()
