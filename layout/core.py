#!/usr/bin/env python3
from devices import (
    arguments, fingers_of, write, Drawing, GATE_GAP, COMB, MIM_EDGE, PLATE_GAP, RING, RING_GAP, TRACK, bands_for, contacts, cut_count, dummy, join_plates,
    mim, mosfet, plate, read_sizes, row_width, sheet, track, via_m2_m3,
)


S1_WIDTH = 2.0      # s1 track, 0.35 um from the v1 riser and from the pd via pads
S2_WIDTH = 1.7      # s2 track, 0.35 um from the gp and gn via pads
X_VDD = 4.5         # cascode gate track


def source_path(band, x, width, edge):
    """Series resistance from a row's source strap (met2) to the core's edge along a met3 track at x.

    The strips feed the strap evenly along the row, so the row's own length counts a third."""
    strap_height = band[3] - band[1]
    if x < band[0] or x > band[2]:
        gap = max(band[0] - x, x - band[2]) - width / 2
        strap = sheet("m2", max(gap, 0) + (band[2] - band[0]) / 3, strap_height)
    else:
        halves = [sheet("m2", length / 3, strap_height) for length in (x - band[0], band[2] - x)]
        strap = 1 / sum(1 / half for half in halves if half > 0)
    vias = contacts("via2", cut_count(0.2, 0.2, width, 0.085) * cut_count(0.2, 0.2, strap_height, 0.085))
    rail = sheet("m3", (band[1] + band[3]) / 2 - edge, width)
    return strap + vias + rail


def estimates(netlist):
    """Series resistance of the core's source paths that its capacitance-only extraction leaves out, in ohm."""
    return draw(netlist).estimates


# CORE
def draw(netlist, name="sasilo_core"):
    sizes = read_sizes(netlist)
    d = Drawing(name)

    def fet(instance):
        return fingers_of(sizes[instance])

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
    x_s1, x_pd, x_gp, x_s2 = -4.65, -3.0, -1.5, 0.0

    # s1: M1 lower strap to the bottom edge
    # M1's source carries the oscillator's RF current into its bypass, so its track is as wide as the
    # space between the v1 riser and the pd track allows.
    band = osc["bands"][1]
    d.box("m2", x_s1 - S1_WIDTH / 2, band[1], band[2], band[3])
    via_m2_m3(d, x_s1, (band[1] + band[3]) / 2, width=S1_WIDTH, height=band[3] - band[1])
    track(d, x_s1, bottom_edge, band[3], width=S1_WIDTH)
    d.estimates["rs1_core"] = (source_path(osc["bands"][1], x_s1, S1_WIDTH, bottom_edge),
                               "M1's source strap to the s1 track, the via2 array and the met3 track to the core's edge")

    # vdd: cascode gate comb to the bottom edge
    comb = cascode["bottom"]
    d.box("m2", comb[0], comb[1], X_VDD + 0.3, comb[3])
    d.box("m2", X_VDD - 0.3, comb[1] - 0.155, X_VDD + 0.3, comb[3] + 0.155)
    via_m2_m3(d, X_VDD, (comb[1] + comb[3]) / 2)
    track(d, X_VDD, bottom_edge, comb[3] + 0.155)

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
    via_m2_m3(d, x_s2, (band[1] + band[3]) / 2, width=S2_WIDTH, height=band[3] - band[1])
    track(d, x_s2, bottom_edge, band[3], width=S2_WIDTH)
    d.estimates["rs2_core"] = (source_path(band, x_s2, S2_WIDTH, bottom_edge),
                               "the pair's source strap to the s2 track, the via2 array and the met3 track to the core's edge")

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
    for net, x in (("s1", x_s1), ("gp", x_gp), ("s2", x_s2), ("gn", -x_gp), ("vdd", X_VDD)):
        d.label("m3", net, x, bottom_edge + 0.3)
    d.label("m1", "vss", -span / 2, bottom_edge + RING / 2)
    return d


def main():
    args = arguments("sasilo_core")
    write(draw(args.netlist).cell, args.out)

if __name__ == "__main__":
    main()
