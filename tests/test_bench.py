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


# DEVICE VOLTAGES OVER A WAKE-UP

def wake_waves(levels=None, start=20e-9, stop=40e-9):
    """Every probed node at 0 V from 0 to stop, with the given nodes at their levels from start on."""
    time = np.linspace(0, stop, 401)
    waves = {"time": time, **{probe: np.zeros_like(time) for probe in bench.STRESS_NODES}}
    for probe, level in (levels or {}).items():
        waves[probe] = np.where(time >= start, level, 0.0)
    return waves


def test_wake_stress_of_m1_with_a_known_answer():
    # M1 on (gate-source 0.8 V) with 1.8 V from drain to source; the cascode on v1 sees less.
    waves = wake_waves({"v(xdut.v1)": 0.9, "v(xdut.s1)": 0.1, "v(xdut.v2)": 1.9})
    found = bench.wake_stress(waves, 20e-9)
    assert found["M1"][:2] == (pytest.approx(1.8), "ds")
    assert found["M1"][2] == pytest.approx(20e-9)
    assert found["cascode"][:2] == (pytest.approx(0.9), "gd")
    assert found["bank switch 0a"][:2] == (0.0, "junction")
    assert bench.worst_stress([(F_IN, found)], list(bench.STRESSED))[3] == "M1"


def test_wake_stress_reads_from_the_start_only():
    waves = wake_waves({"v(xdut.v1)": 0.9, "v(xdut.s1)": 0.1, "v(xdut.v2)": 1.9})
    waves["v(xdut.v2)"][50] = 2.5        # at 5 ns, before the enable edge
    assert bench.wake_stress(waves, 20e-9)["M1"][0] == pytest.approx(1.8)
    assert bench.wake_stress(waves, 0.0)["M1"][:2] == (pytest.approx(2.5), "gd")


def follower_at_the_supply(gate):
    """Power-down at 1.98 V, with follower p's source still at vss and its gate at gate.

    The resonator sits at the supply, M1's source and the cascode's one threshold below it, and the pair's
    gates and source at vss.
    """
    return wake_waves({"v(vdd)": 1.98, "v(xdut.v1)": 1.98, "v(xdut.v2)": 1.98, "v(xdut.s1)": 1.5,
                       "v(xdut.xcore.pd)": 1.5, "v(xdut.xbuf.gatep)": gate, "v(xdut.xbuf.gaten)": 0.3})


def test_wake_stress_leaves_out_an_off_device_at_the_supply():
    found = bench.wake_stress(follower_at_the_supply(0.2), 20e-9)
    volts, pair, _ = found["follower p"]
    assert pair == "gd" and volts == pytest.approx(1.78)
    volts, _, _, device, _ = bench.worst_stress([(F_IN, found)], list(bench.STRESSED))
    assert device == "follower p" and volts == pytest.approx(1.78)


def test_wake_stress_counts_the_same_drain_source_with_the_gate_on():
    found = bench.wake_stress(follower_at_the_supply(0.5), 20e-9)
    assert found["follower p"][:2] == (pytest.approx(1.98), "ds")
    assert bench.worst_stress([(F_IN, found)], list(bench.STRESSED))[::3] == (pytest.approx(1.98), "follower p")


def test_wake_stress_counts_gate_drain_of_an_off_device():
    # Gate at vss and drain at the supply: drain-source is left out, gate-drain is not, and it sets the figure.
    found = bench.wake_stress(follower_at_the_supply(0.0), 20e-9)
    assert bench.worst_stress([(F_IN, found)], list(bench.STRESSED))[::3] == (pytest.approx(1.98), "follower p")
    assert found["follower p"][1] == "gd"


def test_wake_stress_at_the_gate_threshold_leaves_drain_source_out():
    found = bench.wake_stress(follower_at_the_supply(bench.GATE_ON), 20e-9)
    assert found["follower p"][1] == "gd"


def test_wake_stress_counts_a_bank_switch_junction_throughout():
    found = bench.wake_stress(wake_waves({"v(xdut.xcore.b1c)": -0.7}), 20e-9)
    assert found["bank switch 1c"][:2] == (pytest.approx(0.7), "junction")


@pytest.mark.parametrize("m1, cascode, device", [(1.5, 1.2, "M1"), (1.2, 1.5, "cascode")])
def test_wake_stress_picks_the_worse_device_in_either_order(m1, cascode, device):
    # M1's gate-source and the cascode's gate-source, with vdd as the cascode's gate.
    found = bench.wake_stress(wake_waves({"v(xdut.v1)": m1, "v(vdd)": cascode}), 20e-9)
    assert found["M1"][:2] == (pytest.approx(m1), "gs")
    assert bench.worst_stress([(F_IN, found)], list(bench.STRESSED))[::3] == (pytest.approx(max(m1, cascode)), device)


@pytest.mark.parametrize("gate, drain, volts, pair", [(1.6, 0.5, 1.6, "gs"), (0.2, 1.6, 1.4, "gd"), (0.5, 1.6, 1.6, "ds")])
def test_wake_stress_picks_the_worse_pair_in_either_order(gate, drain, volts, pair):
    # The pair's M2 with its source at vss: gate-source above gate-drain, then below it with the device
    # off, so that its larger drain-source is left out, then on, so that it counts.
    found = bench.wake_stress(wake_waves({"v(xdut.gp)": gate, "v(xdut.xcore.pd)": drain}), 20e-9)
    assert found["M2"][:2] == (pytest.approx(volts), pair)


@pytest.mark.parametrize("first, second, f_in", [(1.7, 1.9, 1.25e9), (1.9, 1.7, 1.19e9)])
def test_worst_stress_over_channels_in_either_order(first, second, f_in):
    runs = [(1.19e9, bench.wake_stress(wake_waves({"v(xdut.v1)": first}), 20e-9)),
            (1.25e9, bench.wake_stress(wake_waves({"v(xdut.v1)": second}), 20e-9))]
    volts, pair, _, device, picked = bench.worst_stress(runs, ["M1"])
    assert (volts, pair, device, picked) == (pytest.approx(1.9), "gs", "M1", f_in)


def test_worst_stress_of_a_device_missing_fails():
    found = bench.wake_stress(wake_waves(), 20e-9)
    del found["M1"]
    with pytest.raises(bench.BenchError):
        bench.worst_stress([(F_IN, found)], ["M1"])
    with pytest.raises(bench.BenchError):
        bench.worst_stress([], ["M1"])


def garbled(kind):
    waves = wake_waves({"v(xdut.v1)": 1.0})
    if kind == "missing node":
        del waves["v(xdut.xcore.pd)"]
    elif kind == "missing time":
        del waves["time"]
    elif kind == "short node":
        waves["v(outp)"] = waves["v(outp)"][:-1]
    elif kind == "nan":
        waves["v(xdut.v2)"][300] = np.nan
    elif kind == "time backwards":
        waves["time"] = waves["time"][::-1].copy()
    elif kind == "text":
        waves["v(vdd)"] = np.array(["1.8"] * len(waves["time"]), dtype=object)
        waves["v(vdd)"][3] = "high"
    return waves


@pytest.mark.parametrize("kind", ["missing node", "missing time", "short node", "nan", "time backwards", "text"])
def test_wake_stress_of_garbled_waves_fails(kind):
    with pytest.raises(bench.BenchError):
        bench.wake_stress(garbled(kind), 20e-9)


def test_wake_stress_after_the_run_fails():
    with pytest.raises(bench.BenchError):
        bench.wake_stress(wake_waves(), 50e-9)


@pytest.mark.parametrize("gate, drain, source, counted", [
    (0.0, 1.98, 0.0, {"gs": 0.0, "gd": -1.98, "ds": 0.0}),       # off at the supply: drain-source left out
    (0.5, 1.98, 0.0, {"gs": 0.5, "gd": -1.48, "ds": 1.98}),      # on: the same drain-source counts
    (0.3, 1.98, 0.0, {"gs": 0.3, "gd": -1.68, "ds": 0.0}),       # at gate_on exactly: still off
    (None, -0.7, 0.0, {"junction": -0.7}),                       # a bank switch
])
def test_wake_pairs_rule(gate, drain, source, counted):
    found = bench.wake_pairs(*(None if value is None else np.array([value]) for value in (gate, drain, source)))
    assert {pair: float(value[0]) for pair, value in found.items()} == pytest.approx(counted)
