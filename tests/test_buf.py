import math
import os
from pathlib import Path

import numpy as np
import pytest

from sasilo import buf
from sasilo.bench import BenchError

CASES = Path(__file__).parent / "cases" / "buf"
FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY


def ports(c1, c2, r, swing=0.5, gain=(0.9, 0.8)):
    """Node voltages and currents of a capacitor to ground on each node and a resistor across them."""
    v1, v2 = swing * (1 + 0.1j), -swing * (1 + 0.1j)
    i1 = 1j * OMEGA * c1 * v1 + (v1 - v2) / r
    i2 = 1j * OMEGA * c2 * v2 + (v2 - v1) / r
    return v1, v2, i1, i2, gain[0] * v1, gain[1] * v2


# PORT FIGURES

def test_known_network_gives_its_capacitances_and_resistance():
    found = buf.port_figures(FREQUENCY, *ports(60e-15, 58e-15, 3.2e3))
    assert found["c_v1_ff"] == pytest.approx(60.0, rel=1e-9)
    assert found["c_v2_ff"] == pytest.approx(58.0, rel=1e-9)
    assert found["r_v1_v2_kohm"] == pytest.approx(3.2, rel=1e-9)
    assert found["gain_p"] == pytest.approx(0.9, rel=1e-9)
    assert found["gain_n"] == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("c1, c2, sign", [(60e-15, 58e-15, 1), (58e-15, 60e-15, -1)])
def test_difference_keeps_its_sign_in_both_orders(c1, c2, sign):
    found = buf.port_figures(FREQUENCY, *ports(c1, c2, 3.2e3))
    assert found["c_v1_v2_ff"] == pytest.approx(sign * 2.0, rel=1e-9)


def test_shunt_at_half_its_value_halves_the_resistance():
    full = buf.port_figures(FREQUENCY, *ports(60e-15, 60e-15, 3.2e3))["r_v1_v2_kohm"]
    half = buf.port_figures(FREQUENCY, *ports(60e-15, 60e-15, 1.6e3))["r_v1_v2_kohm"]
    assert half == pytest.approx(full / 2, rel=1e-9)


def test_shunts_to_ground_count_in_series_across_the_nodes():
    v1, v2 = 0.5 + 0j, -0.5 + 0j
    found = buf.port_figures(FREQUENCY, v1, v2, v1 / 2e3, v2 / 2e3, v1, v2)
    assert found["r_v1_v2_kohm"] == pytest.approx(4.0, rel=1e-9)
    assert found["c_v1_ff"] == pytest.approx(0.0, abs=1e-9)


def test_worst_gain_is_the_smaller_side_either_way():
    for gains in ((0.9, 0.8), (0.8, 0.9)):
        found = buf.port_figures(FREQUENCY, *ports(60e-15, 60e-15, 3.2e3, gain=gains))
        assert min(found["gain_p"], found["gain_n"]) == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("index", range(6))
def test_a_value_that_is_not_a_number_fails(index):
    values = list(ports(60e-15, 58e-15, 3.2e3))
    values[index] = complex(float("nan"), 0)
    with pytest.raises(BenchError):
        buf.port_figures(FREQUENCY, *values)


def test_an_undriven_node_fails():
    values = list(ports(60e-15, 58e-15, 3.2e3))
    values[0] = 0j
    with pytest.raises(BenchError):
        buf.port_figures(FREQUENCY, *values)


def test_no_conductance_across_the_nodes_fails():
    v1, v2 = 0.5 + 0j, -0.5 + 0j
    with pytest.raises(BenchError):
        buf.port_figures(FREQUENCY, v1, v2, 1j * OMEGA * 60e-15 * v1, 1j * OMEGA * 60e-15 * v2, v1, v2)


# SWEEP AND OPERATING POINT

def test_carrier_is_found_in_the_sweep():
    start, stop, points = buf.SWEEP
    frequency = np.linspace(start, stop, points)
    assert frequency[buf.carrier_index(frequency)] == pytest.approx(buf.CARRIER)


def test_sweep_without_the_carrier_fails():
    with pytest.raises(BenchError):
        buf.carrier_index(np.linspace(2.3e9, 2.4e9, 11))


def operating(**changes):
    values = {"v(outp)": 0.7, "v(outn)": 0.7, "v(xdut.vfb)": 1.05, "v(ifb)": 1.04, "v(enb)": 0.0}
    values.update(changes)
    return values


def test_enabled_leaf_gives_its_bias_offset():
    assert buf.check_operating_point(operating(), 1.8) == pytest.approx(0.01)


@pytest.mark.parametrize("changes", [{"v(enb)": 1.8}, {"v(outp)": 0.05}, {"v(outn)": 1.7}])
def test_disabled_or_unbiased_leaf_fails(changes):
    with pytest.raises(BenchError):
        buf.check_operating_point(operating(**changes), 1.8)


def test_deck_loads_each_output_with_its_own_junction():
    lines = buf.deck(Path("header.spice"), Path("cells.spice"), {"cj_outp": 31e-15, "cj_outn": 33e-15})
    assert "cjunctionp outp vdd 3.1e-14" in lines
    assert "cjunctionn outn vdd 3.3e-14" in lines
    assert "vsource1 drive1 0 dc {vdd} ac 0.5 0" in lines
    assert "vsource2 drive2 0 dc {vdd} ac 0.5 180" in lines
    assert "rsource1 drive1 sense1 250" in lines
    assert "set num_threads=1" in lines


# JUNCTION ESTIMATE OF THE LAYOUT SCRIPT

@pytest.fixture(scope="module")
def layout():
    return buf.layout_module()


VALUES = {"cj": 4e-4, "mj": 0.34, "pb": 0.59, "cjsw": 3.7e-10, "mjsw": 0.23, "php": 0.53}


def test_junction_at_zero_bias_is_area_and_perimeter(layout):
    box = (0.0, 0.0, 10.0, 20.0)
    expected = 4e-4 * 200e-12 + 3.7e-10 * 60e-6
    assert layout.junction(box, 0.0, VALUES) == pytest.approx(expected, rel=1e-12)


def test_junction_falls_with_reverse_bias_by_its_grading(layout):
    box = (0.0, 0.0, 10.0, 20.0)
    expected = 4e-4 * 200e-12 / (1 + 1 / 0.59) ** 0.34 + 3.7e-10 * 60e-6 / (1 + 1 / 0.53) ** 0.23
    assert layout.junction(box, 1.0, VALUES) == pytest.approx(expected, rel=1e-12)


def test_capacitors_between_two_nets_add_up_in_either_order(layout):
    path = CASES / "extracted.spice"
    assert layout.extracted_between(path, "sasilo_buf", "outp", "vdd") == pytest.approx(49e-15, rel=1e-9)
    assert layout.extracted_between(path, "sasilo_buf", "vdd", "outn") == pytest.approx(20.5e-15, rel=1e-9)
    assert layout.extracted_between(path, "sasilo_buf", "v1", "vdd") == 0.0


def test_garbled_capacitance_fails(layout):
    with pytest.raises(ValueError):
        layout.extracted_between(CASES / "garbled.spice", "sasilo_buf", "outp", "vdd")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the kit is needed for its pw2dn model")
def test_estimate_takes_off_the_extracted_overlap_only(layout):
    schematic = Path(buf.ROOT) / "cells" / "sasilo_buf.spice"
    full = layout.estimates(schematic, extracted=schematic)
    less = layout.estimates(schematic, extracted=CASES / "extracted.spice")
    for name in ("cj_outp", "cj_outn"):
        assert 20e-15 < full[name][0] < 80e-15
        assert full[name][0] - less[name][0] == pytest.approx(layout.magic_overlap(os.environ["PDK_ROOT"])
                                                              * area(layout.draw(schematic).wells[name]))
    assert full["cj_outp"][0] == full["cj_outn"][0]


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the kit is needed for its pw2dn model")
def test_extraction_short_of_the_well_overlap_fails(layout):
    schematic = Path(buf.ROOT) / "cells" / "sasilo_buf.spice"
    with pytest.raises(ValueError):
        layout.estimates(schematic, extracted=CASES / "short.spice")


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


# DRAWING

LOWER = [(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (64, 20), (64, 18)]


def shapes_under_plates(cell):
    plates = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (89, 44)]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) not in LOWER:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        for (px0, py0), (px1, py1) in plates:
            if x0 < px1 + 0.2 and px0 - 0.2 < x1 and y0 < py1 + 0.2 and py0 - 0.2 < y1:
                found.append((polygon.layer, polygon.datatype, x0, y0))
    return plates, found


def test_nothing_below_met3_under_the_coupling_mims(layout):
    plates, found = shapes_under_plates(layout.draw(Path(buf.ROOT) / "cells" / "sasilo_buf.spice").cell)
    assert len(plates) == 2
    assert found == []


def test_a_strap_under_a_plate_is_found(layout):
    drawing = layout.draw(Path(buf.ROOT) / "cells" / "sasilo_buf.spice")
    (x0, y0), (x1, y1) = next(polygon.bounding_box() for polygon in drawing.cell.polygons
                              if (polygon.layer, polygon.datatype) == (89, 44))
    drawing.box("m2", x0 + 2, y0 + 2, x0 + 4, y0 + 10)
    assert len(shapes_under_plates(drawing.cell)[1]) == 1


def test_halves_mirror_about_the_axis(layout):
    wells = layout.draw(Path(buf.ROOT) / "cells" / "sasilo_buf.spice").wells
    left, right = wells["cj_outp"], wells["cj_outn"]
    assert (left[0], left[1], left[2], left[3]) == pytest.approx((-right[2], right[1], -right[0], right[3]))
