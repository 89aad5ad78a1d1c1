import math
import sys

import numpy as np
import pytest

from sasilo import bench, inbias, measure

F_IN = inbias.F_IN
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
