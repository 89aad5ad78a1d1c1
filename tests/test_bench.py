import math
from pathlib import Path

import numpy as np
import pytest

from sasilo import bench

F_IN = 1.22e9
CASES = Path(__file__).parent / "cases"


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


# BAND TRIM

def free_run(f, stop=200e-9, growth=0.0, modulation=0.0, start=100e-9):
    time = np.linspace(start, stop, 20_001)
    envelope = 0.4 * np.exp(growth * (time - stop)) * (1 + modulation * np.sin(2 * math.pi * 90e6 * time))
    return time, envelope * np.sin(2 * math.pi * f * time)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_trim_passes_over_a_growing_code(order):
    runs = {0: free_run(2.62e9), 1: free_run(2.50e9), 2: free_run(2.44e9, growth=2e7), 3: free_run(2.35e9)}
    found = bench.steady_frequencies({code: runs[code] for code in order}, 200e-9)
    assert sorted(found) == [0, 1, 3]
    assert found[1] == pytest.approx(2.50e9, rel=1e-4)
    assert bench.nearest_code(found) == 1


def test_trim_passes_over_a_squegging_code():
    # Amplitude modulated by 18 % at 90 MHz, as code 11 ran at ss with a 10 pF source bypass.
    runs = {2: free_run(2.45e9, modulation=0.18), 3: free_run(2.37e9)}
    found = bench.steady_frequencies(runs, 200e-9)
    assert list(found) == [3]


def test_trim_with_no_steady_code_fails():
    found = bench.steady_frequencies({0: free_run(2.44e9, growth=2e7)}, 200e-9)
    with pytest.raises(bench.BenchError):
        bench.nearest_code(found)


def fake_trim(monkeypatch, table):
    """bench.simulate answering each trim run with a free run at the table's frequency, None for a squegging code."""
    ran = []

    def simulate(name, stop, params, probes, save_from=0.0, step=None, fixture=None):
        code = params["code"]
        ran.append(code)
        frequency = table[code]
        time, out = free_run(frequency or 2.44e9, stop=stop, modulation=0.0 if frequency else 0.18, start=save_from + 4e-12)
        return {"time": time, probes[0]: out / 2, probes[1]: -out / 2}
    monkeypatch.setattr(bench, "simulate", simulate)
    return ran


PLANS = [
    ({0: 2.69e9, 1: 2.58e9, 2: 2.47e9, 3: 2.38e9}, 2, [2, 3]),
    ({0: 2.61e9, 1: 2.48e9, 2: 2.37e9, 3: 2.28e9}, 1, [2, 1]),
    ({0: 2.79e9, 1: 2.68e9, 2: 2.58e9, 3: 2.49e9}, 3, [2, 3]),
    ({0: 2.43e9, 1: 2.33e9, 2: 2.24e9, 3: 2.15e9}, 0, [2, 1, 0]),
    ({0: 2.61e9, 1: 2.452e9, 2: 2.432e9, 3: 2.28e9}, 2, [2, 1]),
]


@pytest.mark.parametrize("table, code, ran", PLANS)
def test_trim_walks_to_the_nearest_code(monkeypatch, table, code, ran):
    runs = fake_trim(monkeypatch, table)
    assert bench.trim(False)[0] == code
    assert runs == ran
    assert code == bench.nearest_code(table)


@pytest.mark.parametrize("table, code, ran", PLANS)
def test_trim_of_every_code_agrees_with_the_walk(monkeypatch, table, code, ran):
    runs = fake_trim(monkeypatch, table)
    assert bench.trim(False, every=True)[0] == code
    assert runs == [0, 1, 2, 3]


@pytest.mark.parametrize("table, code", [
    ({0: 2.61e9, 1: 2.48e9, 2: None, 3: 2.28e9}, 1),            # squegging first code
    ({0: 2.69e9, 1: 2.58e9, 2: 2.47e9, 3: None}, 2),            # squegging neighbour
    ({0: 2.38e9, 1: 2.47e9, 2: 2.58e9, 3: 2.69e9}, 1),          # frequencies out of order
])
def test_trim_that_cannot_walk_runs_every_code(monkeypatch, table, code):
    runs = fake_trim(monkeypatch, table)
    assert bench.trim(False)[0] == code
    assert sorted(set(runs)) == [0, 1, 2, 3]


# CORE DEVICES

def test_core_devices_of_the_schematic():
    netlist = CASES / "core_schematic.spice"
    assert [(name, sign) for name, sign, _ in bench.core_devices(netlist, "v1", ("v2", "s1"))] == [("xm1", 1)]
    assert [(name, sign) for name, sign, _ in bench.core_devices(netlist, "vdd", ("v1", "pd"))] == [("xm3", 1)]


def test_core_devices_of_an_extraction_with_a_reversed_finger():
    netlist = CASES / "core_extracted.spice"
    fingers = bench.core_devices(netlist, "v1", ("v2", "s1"))
    assert [(name, sign) for name, sign, _ in fingers] == [("x0", 1), ("x1", -1), ("x7", 1)]


def test_core_device_missing_fails():
    with pytest.raises(bench.BenchError):
        bench.core_devices(CASES / "core_schematic.spice", "gp", ("v2", "s1"))


def test_channel_current_signs():
    devices = [("x0", 1, "sky130_fd_pr__nfet_01v8"), ("x1", -1, "sky130_fd_pr__nfet_01v8")]
    probes = bench.current_probes(devices)
    assert probes[0] == "@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[id]"
    waves = {probes[0]: np.array([1e-3, 2e-3]), probes[1]: np.array([-0.5e-3, -1e-3])}
    assert bench.channel_current(waves, devices) == pytest.approx([1.5e-3, 3e-3])


# DEVICE VOLTAGES

def stressed_waves(gate_drain_peak):
    """Every probed node at a quiet level, with M1's gate and drain in antiphase about 1.7 V."""
    time = np.linspace(0, 10e-9, 2001)
    waves = {probe: np.full_like(time, 0.6) for probe in bench.STRESS_NODES}
    swing = gate_drain_peak / 2 * np.sin(2 * math.pi * 2.44e9 * time)
    waves["v(xdut.v1)"] = 1.7 + swing
    waves["v(xdut.v2)"] = 1.7 - swing
    waves["v(vdd)"] = np.full_like(time, 1.8)
    return waves


@pytest.mark.parametrize("peak", [1.0, 2.1])
def test_terminal_stress_finds_m1_gate_drain(peak):
    stress, device = bench.terminal_stress(stressed_waves(peak))
    assert device == "M1"
    assert stress == pytest.approx(max(peak, 1.7 + peak / 2 - 0.6), rel=1e-3)


def test_terminal_stress_takes_magnitudes():
    waves = stressed_waves(0.2)
    waves["v(xdut.xcore.b1c)"] = np.full_like(waves["v(vdd)"], -1.96)
    stress, device = bench.terminal_stress(waves)
    assert device == "bank switch 1c"
    assert stress == pytest.approx(1.96)


def test_terminal_stress_leaves_out_a_switch_gate_at_the_supply():
    waves = stressed_waves(0.2)
    waves["v(vdd)"] = np.full_like(waves["v(vdd)"], 1.98)
    stress, device = bench.terminal_stress(waves)
    assert stress < 1.95
