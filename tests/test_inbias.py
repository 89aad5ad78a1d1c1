import math
import sys
from pathlib import Path

import numpy as np
import pytest

from sasilo import bench, inbias, measure

F_IN = inbias.F_IN
ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells/sasilo_inbias.spice"
START, STOP = 5e-9, 250e-9


def gate(peak, tau=10e-9, final=1.1, phase=0.0):
    time = np.linspace(0, STOP, 125_001)
    level = np.where(time < START, 0.25, final - (final - 0.25) * np.exp(-(time - START) / tau))
    return time, level + peak * np.sin(2 * math.pi * F_IN * time + phase)


# AMPLITUDE AND BALANCE
def test_amplitudes_read_each_gate_and_their_ratio():
    time, positive = gate(0.14)
    _, negative = gate(0.07, phase=math.pi)
    gp, gn, balance = inbias.amplitudes(time, positive, negative, F_IN, STOP - 40e-9, STOP)
    assert gp == pytest.approx(0.14, rel=1e-3)
    assert gn == pytest.approx(0.07, rel=1e-3)
    assert balance == pytest.approx(20 * math.log10(2), abs=0.01)


def test_balance_changes_sign_with_the_larger_gate():
    time, large = gate(0.14)
    _, small = gate(0.137, phase=math.pi)
    _, _, forward = inbias.amplitudes(time, large, small, F_IN, STOP - 40e-9, STOP)
    _, _, backward = inbias.amplitudes(time, small, large, F_IN, STOP - 40e-9, STOP)
    assert forward == pytest.approx(0.188, abs=0.005)
    assert backward == pytest.approx(-forward, abs=1e-9)


def test_gate_with_no_tone_fails():
    time, positive = gate(0.14)
    _, flat = gate(0.0)
    with pytest.raises(bench.BenchError):
        inbias.amplitudes(time, positive, flat, F_IN, STOP - 40e-9, STOP)


def test_gate_with_a_nan_fails():
    time, positive = gate(0.14)
    _, negative = gate(0.14, phase=math.pi)
    negative[-100] = np.nan
    with pytest.raises(measure.MeasurementError):
        inbias.amplitudes(time, positive, negative, F_IN, STOP - 40e-9, STOP)


# SETTLING
def test_settling_follows_the_time_constant():
    time, positive = gate(0.14, tau=10e-9)
    _, negative = gate(0.14, tau=10e-9, phase=math.pi)
    gp, gn, worst = inbias.settling(time, positive, negative, F_IN, START, STOP)
    expected = 10e-9 * math.log((1.1 - 0.25) / (0.01 * 1.1))
    assert gp == pytest.approx(expected, abs=1e-9)
    assert gn == pytest.approx(expected, abs=1e-9)
    assert worst == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("slow_first", [True, False])
def test_settling_takes_the_slower_gate_in_either_order(slow_first):
    time, slow = gate(0.14, tau=20e-9)
    _, fast = gate(0.14, tau=10e-9, phase=math.pi)
    pair = (slow, fast) if slow_first else (fast, slow)
    gp, gn, worst = inbias.settling(time, *pair, F_IN, START, STOP)
    assert worst == max(gp, gn)
    assert worst / min(gp, gn) == pytest.approx(2.0, rel=0.05)
    assert (gp > gn) == slow_first


def test_gate_that_stays_down_fails():
    time, positive = gate(0.14)
    _, negative = gate(0.14, final=0.0, phase=math.pi)
    negative[time < START] = 0.0
    with pytest.raises(bench.BenchError):
        inbias.settling(time, positive, negative, F_IN, START, STOP)


# THE BENCH
def test_bench_outside_signoff_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["inbias"])
    assert inbias.main() == 1


def test_failed_simulation_exits_non_zero(monkeypatch):
    def failed(*arguments, **options):
        raise bench.BenchError("ngspice failed")
    monkeypatch.setattr(bench, "simulate", failed)
    monkeypatch.setattr(sys, "argv", ["inbias"])
    assert inbias.main() == 1


# DRAWING
sys.path.insert(0, str(ROOT / "layout"))

import inbias as drawing  # noqa: E402


def variant(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "sasilo_inbias.spice"
    path.write_text(text.replace(old, new))
    return str(path)


def resistor_lengths(d):
    bodies = [polygon.bounding_box() for polygon in d.cell.polygons if (polygon.layer, polygon.datatype) == (66, 13)]
    return {("gp" if low[0] < 0 else "gn"): round(high[1] - low[1], 4) for low, high in bodies}


def test_gate_paths_are_equal_and_near_the_hand_figure():
    found = drawing.estimates(str(NETLIST))
    assert sorted(found) == ["rgn_inbias", "rgp_inbias"]
    assert found["rgp_inbias"][0] == pytest.approx(found["rgn_inbias"][0], rel=1e-12)
    assert found["rgp_inbias"][0] == pytest.approx(1.2, abs=0.05)


def test_each_gate_resistor_is_drawn_from_its_own_line(tmp_path):
    assert resistor_lengths(drawing.draw(str(NETLIST))) == {"gp": 2.5, "gn": 2.5}
    longer = variant(tmp_path, "xrgp irep gp vss sky130_fd_pr__res_high_po w=1 l=2.5", "xrgp irep gp vss sky130_fd_pr__res_high_po w=1 l=5")
    assert resistor_lengths(drawing.draw(longer)) == {"gp": 5.0, "gn": 2.5}


def test_unequal_coupling_mims_fail(tmp_path):
    unequal = variant(tmp_path, "xccn3 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=24", "xccn3 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=20")
    with pytest.raises(ValueError):
        drawing.draw(unequal)


def test_netlist_with_no_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt sasilo_inbias vss inp inn gp gn irep enb\n.ends\n")
    with pytest.raises(ValueError):
        drawing.draw(str(empty))
