import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sasilo import bench

F_IN = 1.22e9
CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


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
    assert [(name, sign) for name, sign, _ in fingers] == [("x0", 1), ("x1", 1), ("x7", 1)]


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

# Every gated device on from 20 ns, 0.8 V from gate to source: the cascode's gate (vdd) at 1 V and the other
# gates at 0.8 V, with every source and drain at 0 V.
ALL_ON = {"v(vdd)": 1.0, "v(xdut.v1)": 0.8, "v(xdut.gp)": 0.8, "v(xdut.gn)": 0.8,
          "v(xdut.xbuf.gatep)": 0.8, "v(xdut.xbuf.gaten)": 0.8}


def wake_waves(levels=None, start=20e-9, stop=40e-9):
    """Every probed node at 0 V up to start and at ALL_ON's level, or the given one, from start to stop."""
    time = np.linspace(0, stop, 401)
    waves = {"time": time, **{probe: np.zeros_like(time) for probe in bench.STRESS_NODES}}
    for probe, level in (ALL_ON | (levels or {})).items():
        waves[probe] = np.where(time >= start, level, 0.0)
    return waves


def currents_on(waves, start=20e-9, level=1e-3, **given):
    """Drain current of every gated device, 0 up to start and level from it, or the given series."""
    time = waves["time"]
    return {device: given.get(device, np.where(time >= start, level, 0.0))
            for device, terminals in bench.STRESSED.items() if terminals[0] is not None}


def stress(waves, start=20e-9, **given):
    return bench.wake_stress(waves, start, currents_on(waves, **given))


def test_wake_stress_of_m1_with_a_known_answer():
    # M1 on (gate-source 0.8 V) with 1.8 V from drain to source; the cascode on v1 sees less.
    waves = wake_waves({"v(xdut.v1)": 0.9, "v(xdut.s1)": 0.1, "v(xdut.v2)": 1.9})
    found = stress(waves)
    assert found["M1"][:2] == (pytest.approx(1.8), "ds")
    assert found["M1"][2] == pytest.approx(20e-9)
    assert found["cascode"][:2] == (pytest.approx(1.0), "gs")
    assert found["bank switch 0a"][:2] == (0.0, "junction")
    assert bench.worst_stress([(F_IN, found)], list(bench.STRESSED))[3] == "M1"


def test_wake_stress_reads_from_the_start_only():
    waves = wake_waves({"v(xdut.v1)": 0.9, "v(xdut.s1)": 0.1, "v(xdut.v2)": 1.9})
    waves["v(xdut.v1)"][50] = 2.5        # at 5 ns, before the enable edge
    assert stress(waves)["M1"][0] == pytest.approx(1.8)
    assert stress(waves, start=0.0, level=1e-3)["M1"][0] == pytest.approx(1.8)  # M1's current is 0 at 5 ns
    on_early = currents_on(waves, start=0.0)
    assert bench.wake_stress(waves, 0.0, on_early)["M1"][:2] == (pytest.approx(2.5), "gs")


def follower_turning_on(early_fraction):
    """Follower p at 1.98 V: power-down up to 30 ns, turning on from 30 to 32 ns, settled from 32 ns.

    Up to 30 ns its gate and source sit at vss with no current. From 30 to 32 ns its gate is at 0.6 V and
    its source at 20 mV, so 1.96 V lies from drain to source, and it carries early_fraction of its settled
    1.5 mA. From 32 ns its gate is at 1.2 V and its source at 0.5 V. The other devices are on from 20 ns,
    each with at most 1 V across it.
    """
    waves = wake_waves({"v(vdd)": 1.98, "v(xdut.v1)": 1.0, "v(xdut.v2)": 1.0, "v(xdut.s1)": 0.2,
                        "v(xdut.xcore.pd)": 1.0, "v(xdut.gp)": 1.2, "v(xdut.gn)": 1.2, "v(xdut.xcore.s2)": 0.4,
                        "v(xdut.xbuf.gaten)": 1.2, "v(outn)": 0.5}, start=0.0)
    time = waves["time"]
    turning, settled = (time >= 30e-9) & (time < 32e-9), time >= 32e-9
    waves["v(xdut.xbuf.gatep)"] = np.select([turning, settled], [0.6, 1.2], 0.0)
    waves["v(outp)"] = np.select([turning, settled], [0.02, 0.5], 0.0)
    current = np.select([turning, settled], [early_fraction * 1.5e-3, 1.5e-3], 0.0)
    return waves, currents_on(waves, start=0.0, **{"follower p": current})


def test_wake_stress_leaves_out_a_follower_turning_on_at_the_supply():
    # 1 % of its current while 1.96 V lies across it: the figure is read from 32 ns, 1.48 V drain to source.
    waves, currents = follower_turning_on(0.01)
    volts, pair, moment = bench.wake_stress(waves, 20e-9, currents)["follower p"]
    assert (volts, pair) == (pytest.approx(1.48), "ds") and moment == pytest.approx(32e-9)


def test_wake_stress_counts_the_same_drain_source_with_a_tenth_of_the_current():
    waves, currents = follower_turning_on(0.1)
    found = bench.wake_stress(waves, 20e-9, currents)
    assert found["follower p"] == (pytest.approx(1.96), "ds", pytest.approx(30e-9))
    assert bench.worst_stress([(F_IN, found)], list(bench.STRESSED))[::3] == (pytest.approx(1.96), "follower p")


def test_wake_stress_of_a_device_that_never_turns_on_fails():
    waves, currents = follower_turning_on(0.01)
    currents["follower p"] = np.zeros_like(waves["time"])
    with pytest.raises(bench.BenchError, match="follower p"):
        bench.wake_stress(waves, 20e-9, currents)


def test_wake_stress_without_a_current_fails():
    waves, currents = follower_turning_on(0.01)
    del currents["M2'"]
    with pytest.raises(bench.BenchError, match="M2'"):
        bench.wake_stress(waves, 20e-9, currents)
    currents["M2'"] = np.ones(5)
    with pytest.raises(bench.BenchError):
        bench.wake_stress(waves, 20e-9, currents)


def test_wake_stress_keeps_counting_after_a_device_turns_off_again():
    # M1 on from 20 ns, then its gate falls to 0.2 V at 30 ns with the drain at 2 V: gate-drain counts.
    waves = wake_waves({"v(xdut.v1)": 0.8})
    waves["v(xdut.v1)"] = np.where(waves["time"] >= 30e-9, 0.2, waves["v(xdut.v1)"])
    waves["v(xdut.v2)"] = np.where(waves["time"] >= 30e-9, 2.0, 0.0)
    assert stress(waves)["M1"][:2] == (pytest.approx(2.0), "ds")
    waves["v(xdut.s1)"] = np.where(waves["time"] >= 30e-9, 0.6, 0.0)
    assert stress(waves)["M1"][:2] == (pytest.approx(1.8), "gd")


def test_wake_stress_counts_a_bank_switch_junction_throughout():
    found = stress(wake_waves({"v(xdut.xcore.b1c)": -0.7}))
    assert found["bank switch 1c"][:2] == (pytest.approx(0.7), "junction")


@pytest.mark.parametrize("m1, cascode, device", [(1.5, 1.2, "M1"), (1.2, 1.5, "cascode")])
def test_wake_stress_picks_the_worse_device_in_either_order(m1, cascode, device):
    # M1's gate-source and the cascode's gate-source, with vdd as the cascode's gate.
    found = stress(wake_waves({"v(xdut.v1)": m1, "v(vdd)": cascode}))
    assert found["M1"][:2] == (pytest.approx(m1), "gs")
    assert bench.worst_stress([(F_IN, found)], list(bench.STRESSED))[::3] == (pytest.approx(max(m1, cascode)), device)


@pytest.mark.parametrize("gate, drain, volts, pair", [(1.6, 0.5, 1.6, "gs"), (0.6, 1.7, 1.7, "ds"),
                                                      (0.6, -1.3, 1.9, "gd")])
def test_wake_stress_picks_the_worse_pair_in_either_order(gate, drain, volts, pair):
    # The pair's M2 on with its source at vss: gate-source, drain-source and gate-drain each largest in turn.
    # vdd at 2.5 V keeps the cascode above pd turned on.
    found = stress(wake_waves({"v(xdut.gp)": gate, "v(xdut.xcore.pd)": drain, "v(vdd)": 2.5}))
    assert found["M2"][:2] == (pytest.approx(volts), pair)


@pytest.mark.parametrize("first, second, f_in", [(1.7, 1.9, 1.25e9), (1.9, 1.7, 1.19e9)])
def test_worst_stress_over_channels_in_either_order(first, second, f_in):
    runs = [(1.19e9, stress(wake_waves({"v(xdut.v1)": first}))), (1.25e9, stress(wake_waves({"v(xdut.v1)": second})))]
    volts, pair, _, device, picked = bench.worst_stress(runs, ["M1"])
    assert (volts, pair, device, picked) == (pytest.approx(1.9), "gs", "M1", f_in)


def test_worst_stress_of_a_device_missing_fails():
    found = stress(wake_waves())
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
    waves = garbled(kind)
    currents = currents_on(wake_waves())
    with pytest.raises(bench.BenchError):
        bench.wake_stress(waves, 20e-9, currents)


def test_wake_stress_after_the_run_fails():
    with pytest.raises(bench.BenchError):
        stress(wake_waves(), start=50e-9)


@pytest.mark.parametrize("gate, drain, source, current, counted", [
    ([0.0, 0.6], [1.98, 1.98], [0.0, 0.0], [0.0, 0.0], None),                     # never conducts: fails
    ([0.0, 0.6], [1.98, 1.98], [0.0, 0.0], [0.0, 0.1e-3],
     {"gs": [0, 0.6], "gd": [0, -1.38], "ds": [0, 1.98]}),                          # on from the second instant
    ([0.0, 0.6], [1.98, 1.98], [0.0, 0.0], [0.0, 0.09e-3],
     None),                                                                         # 9 % of its current: never on
    ([0.6, 0.0], [1.98, 2.0], [0.0, 0.0], [1e-3, 0.0],
     {"gs": [0.6, 0], "gd": [-1.38, -2.0], "ds": [1.98, 2.0]}),                     # stays counted once on
    ([0.6, 0.6], [1.5, 1.5], [0.0, 0.0], [-1e-3, -1e-3],
     {"gs": [0.6, 0.6], "gd": [-0.9, -0.9], "ds": [1.5, 1.5]}),                     # a current drawn the other way
    (None, [-0.7, 0.1], [0.0, 0.0], None, {"junction": [-0.7, 0.1]}),              # a bank switch
])
def test_wake_pairs_rule(gate, drain, source, current, counted):
    arrays = [None if value is None else np.array(value) for value in (gate, drain, source, current)]
    settled = 1e-3 if current is not None else None
    if counted is None:
        with pytest.raises(bench.BenchError):
            bench.wake_pairs(*arrays, settled)
        return
    found = bench.wake_pairs(*arrays, settled)
    assert {pair: list(value) for pair, value in found.items()} == {pair: pytest.approx(value) for pair, value in counted.items()}


def test_wake_pairs_of_a_gated_device_without_its_current_fails():
    with pytest.raises(bench.BenchError):
        bench.wake_pairs(np.array([0.6]), np.array([1.5]), np.array([0.0]))
    with pytest.raises(bench.BenchError):
        bench.wake_pairs(np.array([0.6]), np.array([1.5]), np.array([0.0]), np.array([1e-3]), 0.0)


# SWING'S FALL WITH LESS DRIVE

@pytest.mark.parametrize("nominal, low, fall", [(0.45, 0.45 / math.sqrt(2), 3.0103), (0.4, 0.45, -1.0231)])
def test_swing_fall_with_known_answers(nominal, low, fall):
    # 3 dB less swing, and a swing that grows, in both orders of size.
    assert bench.swing_fall(nominal, True, low, True) == pytest.approx(fall, abs=1e-4)


@pytest.mark.parametrize("nominal_locked, low_locked", [(False, True), (True, False), (False, False)])
def test_swing_fall_of_an_unlocked_output_fails(nominal_locked, low_locked):
    with pytest.raises(bench.BenchError):
        bench.swing_fall(0.45, nominal_locked, 0.40, low_locked)


@pytest.mark.parametrize("nominal, low", [(0.0, 0.4), (0.45, 0.0), (float("nan"), 0.4), (0.45, -0.1)])
def test_swing_fall_of_a_missing_swing_fails(nominal, low):
    with pytest.raises(bench.BenchError):
        bench.swing_fall(nominal, True, low, True)


# CORNER PARAMETERS

def test_corner_parameters_of_a_header():
    found = bench.corner_parameters((CASES / "header_flat_q.spice").read_text())
    assert found == [("inductor_tc1", "0"), ("other", "2.5"), ("label", "slow")]  # exact: text, in order, vdd left out


@pytest.mark.parametrize("name", ["header_two_temperatures.spice", "header_garbled_param.spice", "empty.txt"])
def test_garbled_header_fails(name):
    with pytest.raises(bench.BenchError):
        bench.corner_parameters((CASES / name).read_text())


def test_corner_parameters_are_given_again_before_the_end():
    header = CASES / "header_flat_q.spice"
    lines = ["* deck", f'.include "{header}"', ".param code=2", ".control", "op", ".endc", ".end"]
    found = bench.restated(lines, header)
    assert found[:6] == lines[:6] and found[-1] == ".end"
    assert found[6:9] == [".param inductor_tc1=0", ".param other=2.5", ".param label=slow"]
    assert found[9].split()[0] == ".param" and len(found[9].split()) == 7  # two spares for each parameter
    assert len(found) == len(lines) + 4


def test_deck_without_the_header_is_left_alone():
    lines = ["* deck", '.include "other.spice"', ".end"]
    assert bench.restated(lines, CASES / "header_flat_q.spice") == lines


def test_deck_with_the_header_and_no_end_fails():
    header = CASES / "header_flat_q.spice"
    with pytest.raises(bench.BenchError):
        bench.restated(["* deck", f'.include "{header}"', ".param code=2"], header)


def test_missing_header_fails(tmp_path):
    header = tmp_path / "header.spice"
    with pytest.raises(bench.BenchError):
        bench.restated(["* deck", f'.include "{header}"', ".end"], header)


R_HALF = 2 * math.pi * 2.44e9 * 6e-9 / 8
R_CHOKE = 2 * math.pi * 2.44e9 * 10e-9 / 8


@pytest.mark.parametrize("temperature", [-40, 85])
@pytest.mark.parametrize("given, coefficient", [("", 3.5e-3), (".param inductor_tc1=0", 0.0)])
def test_inductor_resistance_in_ngspice_follows_the_corner(tmp_path, temperature, given, coefficient):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the inductor models cannot be checked")
    # A header in signoff's order: the corner's parameters come before the [spice] include files.
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* corner", ".option seed=1", f".temp {temperature}", ".param vdd=1.8", given,
                                 f'.include "{ROOT / "models/inductors.spice"}"']) + "\n")
    lines = ["* series resistance of the inductor models", f'.include "{header}"',
             "xtank v1 ct v2 sasilo_tank lhalf=6n", "xchoke vdd ct sasilo_choke lchoke=10n",
             "vvdd vdd 0 0", "itest 0 v2 dc 1m", ".control", "set num_threads=1", "op",
             "let r_tank = (v(v2) - v(ct)) / 1m", "let r_choke = v(ct) / 1m", "print r_tank r_choke", ".endc", ".end"]
    deck = tmp_path / "inductors.sp"
    deck.write_text("\n".join(bench.restated(lines, header)) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = [float(value) for value in re.findall(r"^r_(?:tank|choke) = (\S+)$", done.stdout, re.M)]
    assert len(values) == 2, done.stdout
    scale = 1 + coefficient * (temperature - 27)
    assert values[0] == pytest.approx(R_HALF * scale, rel=1e-5)  # ngspice prints 7 digits
    assert values[1] == pytest.approx(R_CHOKE * scale, rel=1e-5)


def test_stress_probes_find_every_device_by_its_nets_in_extracted_leaves():
    probes = bench.stress_probes(CASES / "leaves_extracted.spice")
    assert probes["M1"] == [("@m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[id]", 1)]
    assert probes["M2'"] == [("@m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8[id]", 1)]
    assert probes["follower p"] == [("@m.xdut.xbuf.xm3.msky130_fd_pr__nfet_01v8[id]", 1)]
    assert probes["follower n"] == [("@m.xdut.xbuf.xm9.msky130_fd_pr__nfet_01v8[id]", 1)]


def test_stress_probes_without_the_buffer_fail():
    with pytest.raises(bench.BenchError):
        bench.stress_probes(CASES / "core_extracted.spice")
