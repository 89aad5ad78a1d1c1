import math

import numpy as np
import pytest

from sasilo import bench

F_IN = 1.22e9


def gate(tau, start=20e-9, stop=500e-9, final=1.0, ripple=0.15):
    time = np.linspace(0, stop, 200_001)
    level = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, level + ripple * np.sin(2 * math.pi * F_IN * time)


def test_gate_settling_follows_the_time_constant():
    time, value = gate(tau=15e-9)
    expected = 15e-9 * math.log(100)
    assert bench.bias_settle_time(time, value, F_IN, 20e-9, 500e-9) == pytest.approx(expected, abs=1.5e-9)


def test_gate_settling_doubles_with_the_time_constant():
    fast = bench.bias_settle_time(*gate(tau=10e-9), F_IN, 20e-9, 500e-9)
    slow = bench.bias_settle_time(*gate(tau=20e-9), F_IN, 20e-9, 500e-9)
    assert slow / fast == pytest.approx(2.0, rel=0.1)


def test_gate_that_never_comes_up_fails():
    time, value = gate(tau=15e-9, final=0.0)
    with pytest.raises(bench.BenchError):
        bench.bias_settle_time(time, value, F_IN, 20e-9, 500e-9)


@pytest.mark.parametrize("found, code", [
    ({0: 2.60e9, 1: 2.50e9, 2: 2.43e9, 3: 2.35e9}, 2),
    ({0: 2.35e9, 1: 2.43e9, 2: 2.50e9, 3: 2.60e9}, 1),
    ({0: 2.52e9, 3: 2.37e9}, 3),
    ({3: 2.37e9, 0: 2.52e9}, 3),
])
def test_nearest_code_in_either_order(found, code):
    assert bench.nearest_code(found) == code


def test_no_code_oscillating_fails():
    with pytest.raises(bench.BenchError):
        bench.nearest_code({})


def test_single_sided_range():
    assert bench.single_sided(2.32e9, 2.56e9) == pytest.approx(0.12 / 2.44 * 100)
    with pytest.raises(bench.BenchError):
        bench.single_sided(2.56e9, 2.32e9)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
