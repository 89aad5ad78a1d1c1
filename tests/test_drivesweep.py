import argparse
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sasilo import bench, drivesweep, pinet

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "drive"
SCHEMATIC = Path(__file__).parent / "cases" / "core_schematic.spice"
LOCK_LOG = (CASES / "lock_good.log").read_text()
LOCKED_LOG = (CASES / "locked_good.log").read_text()
FREQUENCY = np.linspace(1.5e9, 3.5e9, 401)

# Symmetric pi network whose (v1 - v2) / i(v1) is C and G in parallel with L/2 and its series R, so its pole
# solves s^2 C L/2 + s (C R + G L/2) + G R + 1 = 0; worked out by hand.
C, G = 0.7e-12, 3e-4


def network(conductance):
    return pinet.Network(c1=C, c2=C, cct=pinet.balancing_capacitance(C, 6e-9, 10e-9), g1=conductance, g2=conductance)


def expected_q(conductance):
    resistance = network(conductance).resistance(6e-9)
    decay = (C * resistance + conductance * 6e-9) / (2 * C * 6e-9)
    return math.sqrt((conductance * resistance + 1) / (C * 6e-9) - decay ** 2) / (2 * decay)


NETWORK, LOADED_Q = network(G), expected_q(G)


# EQUATION (4.7) AND THE HELD AMPLITUDE

def test_reference_at_half_ratio():
    assert drivesweep.reference_pct(0.5, 5.0) == pytest.approx(5.77, abs=0.005)


def test_held_range_is_r_over_2q():
    assert drivesweep.held_pct(0.5, 5.0) == pytest.approx(5.0)
    assert drivesweep.held_pct(0.8, 4.0) == pytest.approx(10.0)


def test_the_two_differ_by_the_root_of_one_less_r_squared():
    assert drivesweep.reference_pct(0.6, 4.2) / drivesweep.held_pct(0.6, 4.2) == pytest.approx(1.25)  # 1/sqrt(1 - 0.36)
    assert drivesweep.reference_pct(0.8, 4.2) / drivesweep.held_pct(0.8, 4.2) == pytest.approx(5 / 3)


def test_reference_grows_without_bound_towards_one():
    assert drivesweep.reference_pct(0.999, 5.0) > 10 * drivesweep.reference_pct(0.5, 5.0)


@pytest.mark.parametrize("ratio", [1.0, 1.46, 3.0])
def test_reference_has_no_value_from_one_up(ratio):
    assert drivesweep.reference_pct(ratio, 5.0) is None
    assert drivesweep.held_pct(ratio, 5.0) == pytest.approx(10 * ratio)


@pytest.mark.parametrize("ratio, q", [(-0.1, 5.0), (math.nan, 5.0), (0.5, 0.0), (0.5, -5.0), (0.5, math.inf)])
def test_expressions_refuse_what_is_no_ratio_or_q(ratio, q):
    with pytest.raises(drivesweep.SweepError):
        drivesweep.reference_pct(ratio, q)
    with pytest.raises(drivesweep.SweepError):
        drivesweep.held_pct(ratio, q)


@pytest.mark.parametrize("measured, predicted, deviation", [(4.0, 5.0, -20.0), (6.0, 5.0, 20.0), (5.0, 4.0, 25.0)])
def test_deviation_is_in_percent_of_the_expression(measured, predicted, deviation):
    assert drivesweep.deviation_pct(measured, predicted) == pytest.approx(deviation)


@pytest.mark.parametrize("predicted", [0.0, -1.0, math.nan])
def test_deviation_from_an_empty_range_fails(predicted):
    with pytest.raises(drivesweep.SweepError):
        drivesweep.deviation_pct(4.0, predicted)


def row_of(**given):
    return dict.fromkeys(drivesweep.CSV_COLUMNS, "") | dict(corner="tt", level="0db", drive="0.15", attenuation_db="0.0",
                                                            status="ok", locked_1p22="1") | given


def test_compare_gives_both_expressions_and_deviations():
    found = drivesweep.compare(row_of(inj_ratio="0.6", single_sided_pct="5"), 5.0)
    assert float(found["held_pct"]) == pytest.approx(6.0)
    assert float(found["eq47_pct"]) == pytest.approx(7.5)
    assert float(found["held_dev_pct"]) == pytest.approx(-16.67, abs=0.01)
    assert float(found["eq47_dev_pct"]) == pytest.approx(-33.33, abs=0.01)
    assert found["loaded_q"] == "5"


def test_compare_above_one_gives_only_the_held_range():
    found = drivesweep.compare(row_of(inj_ratio="1.2", single_sided_pct="9"), 5.0)
    assert found["eq47_pct"] == "" and found["eq47_dev_pct"] == ""
    assert float(found["held_pct"]) == pytest.approx(12.0)


@pytest.mark.parametrize("given", [dict(locked_1p22="0"), dict(single_sided_pct=""), dict(inj_ratio="")])
def test_compare_needs_a_range_read_in_lock(given):
    found = drivesweep.compare(row_of(**(dict(inj_ratio="0.6", single_sided_pct="5") | given)), 5.0)
    assert found["loaded_q"] == "5"
    assert all(found[name] == "" for name in ("eq47_pct", "eq47_dev_pct", "held_pct", "held_dev_pct"))


def test_compare_without_a_q_leaves_every_column_empty():
    found = drivesweep.compare(row_of(inj_ratio="0.6", single_sided_pct="5"), None)
    assert set(found.values()) == {""}


# BENCH LOGS

def test_figures_of_a_lock_log():
    found = drivesweep.figures(LOCK_LOG, drivesweep.LOCK_FIGURES)
    assert found == {"band_code": "2", "low_ghz": "2.29297", "high_ghz": "2.64844", "single_sided_pct": "7.19394"}


def test_figures_of_a_locked_log():
    found = drivesweep.figures(LOCKED_LOG, drivesweep.LOCKED_FIGURES)
    assert found == {"band_code": "2", "locked": "1", "swing_mv": "390.2", "i_inj_ma": "0.372", "i_osc_ma": "0.62",
                     "inj_ratio": "0.6"}


def test_figures_keep_the_last_value():
    found = drivesweep.figures(LOCK_LOG + "high_ghz = 2.7\n", ["high_ghz"])
    assert found == {"high_ghz": "2.7"}


def test_missing_figure_fails():
    with pytest.raises(drivesweep.SweepError, match="single_sided_pct is missing"):
        drivesweep.figures(LOCK_LOG.replace("single_sided_pct = 7.19394\n", ""), drivesweep.LOCK_FIGURES)
    with pytest.raises(drivesweep.SweepError, match="swing_mv is missing"):
        drivesweep.figures(LOCKED_LOG.replace("swing_mv = 390.2\n", ""), drivesweep.LOCKED_FIGURES)


@pytest.mark.parametrize("value", ["7.19x", "", "nan", "inf", "--"])
def test_garbled_figure_fails(value):
    with pytest.raises(drivesweep.SweepError):
        drivesweep.figures(LOCK_LOG.replace("7.19394", value), drivesweep.LOCK_FIGURES)


def test_error_line_is_no_figure():
    text = (CASES / "lock_error.log").read_text()
    with pytest.raises(drivesweep.SweepError):
        drivesweep.figures(text, drivesweep.LOCK_FIGURES)
    assert drivesweep.bench_error(text).startswith("error: the macro does not lock")


def test_middle_channel_lock_state():
    assert drivesweep.channel_locked(LOCKED_LOG) == 1
    assert drivesweep.channel_locked((CASES / "locked_unlocked.log").read_text()) == 0
    assert drivesweep.channel_locked((CASES / "locked_edge_channel.log").read_text(), 1.25) == 0


def test_missing_channel_lock_state_fails():
    with pytest.raises(drivesweep.SweepError):
        drivesweep.channel_locked(LOCKED_LOG.replace("channel 1.22", "channel 1.23"))


def test_free_running_frequency_of_the_chosen_code():
    assert drivesweep.free_running_ghz(LOCKED_LOG, 2) == "2.47104"
    assert drivesweep.free_running_ghz(LOCKED_LOG, 3) == "2.38851"
    with pytest.raises(drivesweep.SweepError):
        drivesweep.free_running_ghz(LOCKED_LOG, 1)


# LOADED Q

def four_port(network, gm=0.0, cgs=80e-15, gds=0.2e-3, bypass=1.7e-12):
    """Z of v1, v2, ct and s1: the network, and M1 from v2 to s1 with its gate on v1 and its source bypass."""
    s = 2j * np.pi * FREQUENCY
    half, choke, centre, node1, node2, bridge = pinet.branches(network, FREQUENCY)
    y = np.zeros((len(s), 4, 4), dtype=complex)
    y[:, 0, 0], y[:, 1, 1], y[:, 2, 2] = node1 + half + bridge, node2 + half + bridge, centre + 2 * half
    y[:, 0, 1] = y[:, 1, 0] = -bridge
    y[:, 0, 2] = y[:, 2, 0] = y[:, 1, 2] = y[:, 2, 1] = -half
    y[:, 0, 0] += s * cgs
    y[:, 0, 3] = y[:, 3, 0] = -s * cgs
    y[:, 1, 1] += gds
    y[:, 1, 3] = y[:, 3, 1] = -gds
    y[:, 3, 3] = s * cgs + gds + s * bypass + 1e-5
    y[:, 1, 0] += gm
    y[:, 1, 3] -= gm
    y[:, 3, 0] -= gm
    y[:, 3, 3] += gm
    return np.linalg.inv(y)


def pi_network_run(folder, z4, corner="tt", code=2):
    folder.mkdir(parents=True, exist_ok=True)
    record = (CASES / "pi_network_run.json").read_text().replace('"corner": "tt"', f'"corner": "{corner}"')
    record = record.replace('"code": 2', f'"code": {code}')
    (folder / "pi_network_run.json").write_text(record)
    for case in pinet.CASES:
        np.savez(folder / f"pi_network_{case}.npz", frequency=FREQUENCY, z4=z4)


def test_loaded_q_of_a_known_network(tmp_path):
    pi_network_run(tmp_path, four_port(NETWORK, cgs=0.0, gds=0.0))
    found, record = drivesweep.loaded_q(tmp_path, "tt")
    assert found["q"] == pytest.approx(LOADED_Q, rel=0.01)  # one-pole fit of a pole beside the inductor's zero
    assert record["commit"] == "abc1234" and record["code"] == 2


def test_loaded_q_with_m1_in_place_is_that_of_the_passive_network(tmp_path):
    pi_network_run(tmp_path / "passive", four_port(NETWORK))
    pi_network_run(tmp_path / "active", four_port(NETWORK, gm=12.5e-3))
    passive, _ = drivesweep.loaded_q(tmp_path / "passive", "tt")
    active, _ = drivesweep.loaded_q(tmp_path / "active", "tt")
    assert active["q"] == pytest.approx(passive["q"], rel=1e-6)  # round-off of the inversions


def test_loaded_q_follows_the_loads(tmp_path):
    pi_network_run(tmp_path, four_port(network(3 * G), cgs=0.0, gds=0.0))
    assert drivesweep.loaded_q(tmp_path, "tt")[0]["q"] == pytest.approx(expected_q(3 * G), rel=0.01)
    assert expected_q(3 * G) < 0.8 * LOADED_Q


def test_loaded_q_of_another_corner_fails(tmp_path):
    pi_network_run(tmp_path, four_port(NETWORK), corner="ss_cold")
    with pytest.raises(drivesweep.SweepError, match="ss_cold"):
        drivesweep.loaded_q(tmp_path, "tt")


def test_loaded_q_of_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(drivesweep.SweepError):
        drivesweep.loaded_q(tmp_path, "tt")
    z4 = four_port(NETWORK)
    z4[10, 0, 0] = np.nan
    pi_network_run(tmp_path, z4)
    with pytest.raises(drivesweep.SweepError):
        drivesweep.loaded_q(tmp_path, "tt")


# NORTON INJECTION

# Injection and cascode admittance of the synthetic locked runs, and v1 at each channel against the drive squared.
INJECTION = 0.9e-3 * np.exp(-0.12j)
ADMITTANCE = 0.3e-3 * np.exp(0.75j)
V1 = (0.66 * np.exp(-3.1j), 0.64 * np.exp(2.4j), 0.56 * np.exp(1.8j))


def locked_waves(folder, injection=INJECTION, admittance=ADMITTANCE, voltages=V1, drive_phases=(0.3, -1.1, 2.0)):
    """The locked bench's waveforms of the three channels and the netlist that names the cascode."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SCHEMATIC, folder / "cells.spice")
    time = np.arange(0, 60e-9, 5e-12)
    for f_in, voltage, phase in zip(bench.CHANNELS, voltages, drive_phases):
        carrier = np.exp(1j * (4 * np.pi * f_in * time + 2 * phase))
        columns = {"v(xdut.gp)": 0.1 * np.cos(2 * np.pi * f_in * time + phase),
                   "v(xdut.gn)": -0.1 * np.cos(2 * np.pi * f_in * time + phase),
                   "v(xdut.v1)": 1.2 + np.real(voltage * carrier),
                   "@m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id]": 2e-3 + np.real((injection + admittance * voltage) * carrier)}
        lines = [" ".join(["time", *columns])]
        lines += [" ".join(f"{value:.12e}" for value in values) for values in zip(time, *columns.values())]
        (folder / f"locked{f_in / 1e9:.2f}.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("waves")
    locked_waves(folder)
    return folder


def test_injection_fit_gives_back_a_and_y():
    phasors = [(voltage, INJECTION + ADMITTANCE * voltage) for voltage in V1]
    injection, admittance, residual = drivesweep.injection_fit(phasors)
    assert injection == pytest.approx(INJECTION, rel=1e-9) and admittance == pytest.approx(ADMITTANCE, rel=1e-9)
    assert residual < 1e-15  # round-off of the least squares


def test_injection_fit_shows_a_channel_that_does_not_fit():
    phasors = [(voltage, INJECTION + ADMITTANCE * voltage) for voltage in V1]
    phasors[1] = (phasors[1][0], phasors[1][1] + 0.1e-3)
    assert drivesweep.injection_fit(phasors)[2] > 0.05e-3


@pytest.mark.parametrize("phasors", [
    [(0.6, 1e-3), (0.5j, 1e-3)],
    [(0.6, 1e-3), (0.6, 1e-3), (0.6, 1e-3)],
    [(0.6, 1e-3), (0.5j, np.nan), (-0.4, 1e-3)],
])
def test_injection_fit_refuses_what_cannot_tell_a_from_y(phasors):
    with pytest.raises(drivesweep.SweepError):
        drivesweep.injection_fit(phasors)


def test_channel_phasors_are_referred_to_the_drive(waves):
    found = drivesweep.channel_phasors(waves)
    assert [voltage for voltage, _ in found] == pytest.approx(list(V1), rel=0.01)  # linear resampling of a 5 ps step
    injection, admittance, residual = drivesweep.injection_fit(found)
    assert injection == pytest.approx(INJECTION, rel=0.02) and admittance == pytest.approx(ADMITTANCE, rel=0.02)
    assert residual < 0.01e-3


def test_channel_phasors_of_a_missing_channel_fail(waves, tmp_path):
    shutil.copytree(waves, tmp_path, dirs_exist_ok=True)
    (tmp_path / "locked1.25.txt").unlink()
    with pytest.raises(drivesweep.SweepError, match="waveforms"):
        drivesweep.channel_phasors(tmp_path)


def test_swing_of_the_middle_channel():
    assert drivesweep.channel_swing_mv(LOCKED_LOG) == "401.3"
    assert drivesweep.channel_swing_mv(LOCKED_LOG, 1.19) == "390.2"
    for text in (LOCKED_LOG.replace("swing 0.4013", "swing x"), LOCKED_LOG.replace("swing 0.4013", "swing nan"),
                 LOCKED_LOG.replace("channel 1.22", "channel 1.23")):
        with pytest.raises(drivesweep.SweepError):
            drivesweep.channel_swing_mv(text)


# RUNS

@pytest.fixture
def runs(tmp_path, monkeypatch, waves):
    monkeypatch.setattr(drivesweep, "out_folder", lambda corner, name: tmp_path / "signoff" / corner / name)
    logs = tmp_path / "logs"

    def record(corner, name, exit_status):
        (logs / corner).mkdir(parents=True, exist_ok=True)
        (logs / corner / f"{name}.run").write_text(
            f"started: 2026-01-01 00:00:00 UTC\nfinished: 2026-01-01 00:10:00 UTC\nexit: {exit_status}\n"
            f"commit: abc1234\nwall_s: 600.0\ncpu_s: 590.0\ncommand: signoff sim {name}\n")
        (logs / corner / f"{name}.log").write_text(
            "Not a sign-off. Schematic of sasilo_inbias, sasilo_bias, sasilo_buf; runs in build/signoff\n")

    def make(corner, name, log, exit_status=0):
        folder = tmp_path / "signoff" / corner / name / "spec" / name / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
        if name.startswith("locked"):
            shutil.copytree(waves, folder, dirs_exist_ok=True)
        record(corner, name, exit_status)
        return folder

    def tank_run(corner, network=NETWORK, exit_status=0, codes=range(4), networks=None):
        for code in codes:
            folder = make(corner, drivesweep.TANK_BENCHES[code], "with_q = 6.5\ncpu time 5.0 s\n", exit_status)
            pi_network_run(folder, four_port((networks or {}).get(code, network), cgs=0.0, gds=0.0), corner, code)

    return logs, make, tank_run


ENTRY = dict(level="6db", drive=0.075, lock="lock_6db", locked="locked_6db")


def test_collect_reads_both_benches_and_the_corner_q(runs):
    logs, make, tank_run = runs
    tank_run("tt")
    make("tt", "lock_6db", LOCK_LOG)
    make("tt", "locked_6db", LOCKED_LOG)
    (row,), tanks = drivesweep.collect(["tt"], [ENTRY], logs)
    assert row["status"] == "ok" and row["reason"] == "" and row["notes"] == ""
    assert row["single_sided_pct"] == "7.19394" and row["inj_ratio"] == "0.6" and row["swing_mv"] == "390.2"
    assert row["locked"] == "1" and row["locked_1p22"] == "1" and row["band_code"] == "2" and row["free_ghz"] == "2.47104"
    assert row["swing_1p22_mv"] == "401.3"
    assert row["attenuation_db"] == "-6.0" and row["corner"] == "tt"
    assert float(row["loaded_q"]) == pytest.approx(LOADED_Q, rel=0.01)
    assert float(row["held_pct"]) == pytest.approx(30 / LOADED_Q, rel=0.01)
    assert float(row["eq47_pct"]) == pytest.approx(37.5 / LOADED_Q, rel=0.01)
    assert float(row["i_norton_ma"]) == pytest.approx(0.9, rel=0.01) and float(row["y_cascode_ms"]) == pytest.approx(0.3, rel=0.01)
    assert float(row["norton_ratio"]) == pytest.approx(0.9 / 0.62, rel=0.01)
    assert row["eq47_norton_pct"] == "" and float(row["held_norton_pct"]) == pytest.approx(50 * 0.9 / 0.62 / LOADED_Q, rel=0.02)
    assert tanks["tt"][2]["run"]["commit"] == "abc1234" and tanks["tt"][2]["record"]["code"] == 2 and list(tanks["tt"]) == [2]


def test_corners_are_kept_apart(runs):
    logs, make, tank_run = runs
    tank_run("tt")
    tank_run("ss_cold", network(3 * G))
    for corner, text in (("tt", LOCK_LOG), ("ss_cold", LOCK_LOG.replace("7.19394", "5.5"))):
        make(corner, "lock_6db", text)
        make(corner, "locked_6db", LOCKED_LOG)
    rows, _ = drivesweep.collect(["tt", "ss_cold"], [ENTRY], logs)
    assert [row["corner"] for row in rows] == ["tt", "ss_cold"]
    assert [row["single_sided_pct"] for row in rows] == ["7.19394", "5.5"]
    assert [float(row["loaded_q"]) for row in rows] == pytest.approx([LOADED_Q, expected_q(3 * G)], rel=0.01)


def test_failed_run_is_kept_with_its_reason(runs):
    logs, make, tank_run = runs
    tank_run("tt")
    make("tt", "lock_6db", (CASES / "lock_error.log").read_text(), 1)
    make("tt", "locked_6db", LOCKED_LOG)
    (row,), _ = drivesweep.collect(["tt"], [ENTRY], logs)
    assert row["status"] == "failed"
    assert "lock: exit 1" in row["reason"] and "does not lock" in row["reason"]
    assert row["low_ghz"] == "" and row["inj_ratio"] == "0.6" and row["held_pct"] == ""


def test_failed_pi_network_fails_every_level_of_its_corner(runs):
    logs, make, tank_run = runs
    tank_run("tt", exit_status=1)
    for entry in (ENTRY, dict(level="0db", drive=0.15, lock="lock_0db", locked="locked_0db")):
        make("tt", entry["lock"], LOCK_LOG)
        make("tt", entry["locked"], LOCKED_LOG)
    rows, tanks = drivesweep.collect(["tt"], [ENTRY, dict(level="0db", drive=0.15, lock="lock_0db", locked="locked_0db")],
                                     logs)
    assert [row["status"] for row in rows] == ["failed", "failed"]
    assert all(row["reason"] == "pi network: pi_network_10: exit 1" and row["loaded_q"] == "" for row in rows)
    assert "reason" in tanks["tt"][2] and rows[0]["single_sided_pct"] == "7.19394"


def test_garbled_log_of_a_finished_run_fails(runs):
    logs, make, tank_run = runs
    tank_run("tt")
    make("tt", "lock_6db", LOCK_LOG.replace("2.64844", "2.64?44"))
    make("tt", "locked_6db", LOCKED_LOG.replace("i_osc_ma = 0.62\n", ""))
    (row,), _ = drivesweep.collect(["tt"], [ENTRY], logs)
    assert row["status"] == "failed"
    assert "lock: high_ghz" in row["reason"] and "locked: i_osc_ma is missing" in row["reason"]


def test_run_that_never_ran_fails(runs):
    logs, _, _ = runs
    (row,), tanks = drivesweep.collect(["tt"], [ENTRY], logs)
    assert row["status"] == "failed"
    assert row["reason"] == "lock: not run; locked: not run"
    assert drivesweep.run_records(["tt"], [ENTRY], logs) == []


def test_edge_at_the_search_limit_is_noted(runs):
    logs, make, tank_run = runs
    tank_run("tt")
    make("tt", "lock_6db", LOCK_LOG.replace("2.64844", "2.7"))
    make("tt", "locked_6db", LOCKED_LOG)
    (row,), _ = drivesweep.collect(["tt"], [ENTRY], logs)
    assert row["status"] == "ok" and "at least" in row["notes"]


@pytest.mark.parametrize("log, note", [("locked_unlocked.log", "not those of lock"),
                                       ("locked_edge_channel.log", "not every channel")])
def test_unlocked_channel_is_noted(runs, log, note):
    logs, make, tank_run = runs
    tank_run("tt")
    make("tt", "lock_6db", LOCK_LOG)
    make("tt", "locked_6db", (CASES / log).read_text())
    (row,), _ = drivesweep.collect(["tt"], [ENTRY], logs)
    assert row["status"] == "ok" and note in row["notes"]
    assert (row["held_pct"] == "") == (log == "locked_unlocked.log")


@pytest.mark.parametrize("code", [1, 3])
def test_q_is_that_of_the_trimmed_code(runs, code):
    logs, make, tank_run = runs
    tank_run("tt", networks={code: network(3 * G)})
    make("tt", "lock_6db", LOCK_LOG.replace("band_code = 2", f"band_code = {code}"))
    make("tt", "locked_6db", LOCKED_LOG.replace("band_code = 2", f"band_code = {code}")
         .replace("trim_f_code2_ghz", f"trim_f_code{code}_ghz"))
    (row,), _ = drivesweep.collect(["tt"], [ENTRY], logs)
    assert row["band_code"] == str(code) and row["status"] == "ok"
    assert float(row["loaded_q"]) == pytest.approx(expected_q(3 * G), rel=0.01)


def test_missing_q_of_the_trimmed_code_fails(runs):
    logs, make, tank_run = runs
    tank_run("tt", codes=range(3))
    make("tt", "lock_6db", LOCK_LOG.replace("band_code = 2", "band_code = 3"))
    make("tt", "locked_6db", LOCKED_LOG.replace("band_code = 2", "band_code = 3"))
    (row,), _ = drivesweep.collect(["tt"], [ENTRY], logs)
    assert row["band_code"] == "3" and row["free_ghz"] == "2.38851"
    assert row["status"] == "failed" and row["reason"] == "pi network: pi_network_11: not run"


def test_codes_of_lock_and_locked_that_differ_are_noted(runs):
    logs, make, tank_run = runs
    tank_run("tt")
    make("tt", "locked_0db", LOCKED_LOG)
    make("tt", "lock_0db", LOCK_LOG.replace("band_code = 2", "band_code = 1"))
    (row,), _ = drivesweep.collect(["tt"], [dict(level="0db", drive=0.15, lock="lock_0db", locked="locked_0db")], logs)
    assert "lock bench trimmed to code 01 and the locked bench to 10" in row["notes"]


def test_pi_networks_follow_the_trimmed_codes(runs):
    logs, make, _ = runs
    make("tt", "lock_6db", LOCK_LOG)
    make("tt", "locked_6db", LOCKED_LOG)
    make("ss_cold", "lock_6db", LOCK_LOG.replace("band_code = 2", "band_code = 1"))
    make("ss_cold", "locked_6db", (CASES / "lock_error.log").read_text().replace("band_code = 2", "band_code = 3"), 1)
    make("ff_hot", "lock_6db", "error: no band code oscillates\n", 1)
    assert drivesweep.tank_schedule(["tt", "ss_cold", "ff_hot"], [ENTRY], logs) == [
        ("tt", "pi_network_10"), ("ss_cold", "pi_network_01"), ("ss_cold", "pi_network_11")]


def test_run_records_its_exit_and_cpu_time(tmp_path, monkeypatch):
    monkeypatch.setattr(drivesweep, "command", lambda config, corner, name: [
        sys.executable, "-c", "import sys\nfor _ in range(200000): pass\nprint('ran')\nsys.exit(3)"])
    fields = drivesweep.run("sweeps/drive.toml", "ss_hot", "lock_0db", tmp_path, "abc1234")
    assert fields["exit"] == 3 and float(fields["cpu_s"]) >= 0
    assert (tmp_path / "ss_hot" / "lock_0db.log").read_text() == "ran\n"
    record = drivesweep.recorded("ss_hot", "lock_0db", tmp_path)
    assert record["exit"] == "3" and record["commit"] == "abc1234"


# NOTE AND PLOT

def note_rows():
    return [row_of(corner="tt", band_code="2", single_sided_pct="5.0", inj_ratio="0.6", swing_mv="400", locked="1",
                   swing_1p22_mv="410", loaded_q="5", held_pct="6", held_dev_pct="-16.67", eq47_pct="7.5",
                   eq47_dev_pct="-33.33", i_norton_ma="0.8", y_cascode_ms="0.2", norton_residual_ma="0.003",
                   norton_ratio="0.5", held_norton_pct="5", held_norton_dev_pct="0", eq47_norton_pct="5.774",
                   eq47_norton_dev_pct="-13.4"),
            row_of(corner="tt", level="6db", drive="0.075", attenuation_db="-6.0", band_code="2", single_sided_pct="2.0",
                   inj_ratio="0.3", swing_mv="380", swing_1p22_mv="390", locked="1", loaded_q="5", held_pct="3",
                   held_dev_pct="-33.33",
                   eq47_pct="3.145", eq47_dev_pct="-36.4"),
            row_of(corner="ss_cold", status="failed", reason="lock: exit 1", inj_ratio="0.5", locked="1",
                   loaded_q="6", band_code="1"),
            row_of(corner="ff_hot", single_sided_pct="8.0", inj_ratio="1.2", locked="1", loaded_q="5", held_pct="12",
                   held_dev_pct="-33.33", band_code="2")]


def test_tables_mark_no_value_and_failures():
    lines, notes = drivesweep.figure_lines(note_rows())
    assert "failed [1]" in lines[5] and notes == ["ss_cold, 0.0 dB: lock: exit 1"]
    assert "400.0" in lines[3] and "410.0" in lines[3]
    compared = drivesweep.comparison_lines(note_rows())
    assert "-16.7" in compared[3] and "-33.3" in compared[3]
    assert "no value" in compared[6] and "12.00" in compared[6]
    norton = drivesweep.norton_lines(note_rows())
    assert norton[3].split() == ["tt", "0.0", "0.800", "0.200", "3.0", "0.500", "5.77", "-13.4", "5.00", "+0.0"]
    assert norton[4].split()[2:] == ["-"] * 8


def test_verdict_names_the_nearer_expression():
    rows = note_rows()
    assert "follow r/(2Q)" in drivesweep.verdict(rows[0]) and "below both" in drivesweep.verdict(rows[0])
    assert "1.250 times r/(2Q)" in drivesweep.verdict(rows[0])
    nearer = rows[0] | dict(single_sided_pct="7.2", held_dev_pct="20", eq47_dev_pct="-4")
    assert "between the two, and follow equation (4.7)" in drivesweep.verdict(nearer)
    assert "failed" in drivesweep.verdict(rows[2])
    assert ("With the Norton injection (A/I_osc 0.500) they lie between the two and follow r/(2Q), at +0.0 % from "
            "r/(2Q) and -13.4 % from (4.7).") in drivesweep.verdict(rows[0])
    assert "has no value" in drivesweep.verdict(rows[3])
    assert "did not lock" in drivesweep.verdict(rows[0] | dict(locked_1p22="0"))


def test_note_goes_between_the_markers(runs, tmp_path):
    logs, make, tank_run = runs
    tank_run("tt", codes=[2])
    document = tmp_path / "drive.rst"
    document.write_text(f"Design.\n\n{drivesweep.BEGIN}\n\nold\n\n{drivesweep.END}\n\nTail.\n")
    make("tt", "locked_6db", LOCKED_LOG)
    _, tanks = drivesweep.collect(["tt"], [ENTRY], logs)
    records = drivesweep.run_records(["tt"], [ENTRY], logs)
    drivesweep.write_note(note_rows(), records, tanks, document, drivesweep.CONFIG, "python3 -m sasilo.drivesweep", 3)
    text = document.read_text()
    assert "\nold\n" not in text and text.startswith("Design.") and text.endswith("Tail.\n")
    assert "2 runs of ``signoff sim``" in text and "1 of the sweep's 3 runs have no record" in text
    assert "19.7 CPU-minutes" in text and "(10.0 minutes)" in text
    assert f"- tt, code 10: Q {tanks['tt'][2]['q']:.3f}" in text and "``signoff sim pi_network_10``" in text
    assert "- At ff\\_hot" in text and "- At ss\\_cold the level failed" in text


def test_note_without_markers_fails(runs, tmp_path):
    document = tmp_path / "drive.rst"
    document.write_text("Design.\n")
    with pytest.raises(bench.BenchError):
        drivesweep.write_note(note_rows(), [], {}, document, drivesweep.CONFIG, "python3 -m sasilo.drivesweep", 3)


def test_plot_is_small(tmp_path):
    path = tmp_path / "drive_sweep.png"
    drivesweep.plot(note_rows(), [dict(commit="abc1234", started="2026-01-01 00:00:00 UTC")], path)
    assert 0 < path.stat().st_size < drivesweep.PLOT_LIMIT


def test_plot_of_nothing_in_lock_fails(tmp_path):
    with pytest.raises(drivesweep.SweepError):
        drivesweep.plot([row_of(status="failed")], [], tmp_path / "drive_sweep.png")


# CONFIGURATION

def test_sweep_levels_of_the_configuration():
    found = drivesweep.levels()
    assert [entry["drive"] for entry in found] == [0.15, 0.106, 0.075]  # exact: parsed from text
    assert [round(drivesweep.attenuation_db(entry["drive"])) for entry in found] == [0, -3, -6]


def test_sweep_corners_are_those_of_the_sign_off():
    assert drivesweep.corners() == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert drivesweep.corners() == drivesweep.corners("signoff/sasilo.toml")


def test_corner_named_twice_or_none_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(drivesweep, "ROOT", tmp_path)
    (tmp_path / "twice.toml").write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "tt"\n')
    (tmp_path / "none.toml").write_text('name = "drive"\n')
    for config in ("twice.toml", "none.toml"):
        with pytest.raises(drivesweep.SweepError):
            drivesweep.corners(config)


def test_level_without_its_locked_bench_fails(tmp_path):
    config = tmp_path / "sweep.toml"
    config.write_text('[[bench]]\nname = "lock_3db"\ncommand = "python3 -m sasilo.bench lock --drive 0.106"\n')
    with pytest.raises(drivesweep.SweepError, match="3db"):
        drivesweep.levels(config)


def test_nominal_drive_is_the_deck_default():
    deck = (ROOT / "benches/macro.sp").read_text()
    assert float(re.search(r"^\.param .*\bain=(\S+)", deck, re.M)[1]) == drivesweep.NOMINAL  # exact: parsed from text


def test_each_corner_has_its_own_folders():
    runs = drivesweep.schedule(drivesweep.corners(), drivesweep.levels())
    runs += [(corner, bench) for corner in drivesweep.corners() for bench in drivesweep.TANK_BENCHES.values()]
    assert len(runs) == len(set(runs)) == 4 * 6 + 4 * 4
    assert [bench for _, bench in runs[:3]] == ["lock_0db", "lock_3db", "lock_6db"]
    folders = {drivesweep.out_folder(corner, name) for corner, name in runs}
    assert len(folders) == len(runs)
    assert drivesweep.command("sweeps/drive.toml", "ss_cold", "lock_3db") == [
        "signoff", "sim", "sweeps/drive.toml", "lock_3db", "--corner", "ss_cold", "--samples", "0", "-j", "1",
        "--out", "build/signoff/drive/ss_cold/lock_3db"]
    assert drivesweep.command("sweeps/drive.toml", "ff_hot", "pi_network_11") == [
        "signoff", "sim", "sweeps/tank.toml", "pi_network_11", "--corner", "ff_hot", "--samples", "0", "-j", "1",
        "--out", "build/signoff/tank/pi_network_11_ff_hot"]


def test_tank_benches_are_in_the_tank_configuration():
    settings = tomllib.loads((ROOT / drivesweep.TANK_CONFIG).read_text())
    benches = {bench["name"]: bench["command"] for bench in settings["bench"]}
    for code, name in drivesweep.TANK_BENCHES.items():
        assert benches[name].endswith(f"-m sasilo.pinet bench --code {code}")


# BENCH DRIVE OPTION

class Stop(Exception):
    pass


@pytest.mark.parametrize("drive, params", [(None, {"code": 2, "fin": 1.22e9}), (0.075, {"code": 2, "fin": 1.22e9, "ain": 0.075})])
def test_locked_run_passes_the_drive(monkeypatch, drive, params):
    seen = {}

    def simulate(name, stop, given, probes, **keywords):
        seen.update(given)
        raise Stop

    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(Stop):
        bench.locked_at("locked1.22", 2, 1.22e9, 200e-9, drive=drive)
    assert seen == params  # exact: the values given, passed on


@pytest.mark.parametrize("text", ["0", "-0.1", "1.5", "nan"])
def test_drive_out_of_range_is_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        bench.drive_level(text)


# CSV

def test_csv_round_trip_keeps_empty_figures(runs, tmp_path):
    logs, make, _ = runs
    make("tt", "locked_6db", LOCKED_LOG)
    rows, _ = drivesweep.collect(["tt"], [ENTRY], logs)
    drivesweep.write_csv(rows, tmp_path / "drive.csv")
    (row,) = drivesweep.read_csv(tmp_path / "drive.csv")
    assert row == rows[0]
    assert drivesweep.number(row, "low_ghz") is None and drivesweep.number(row, "inj_ratio") == pytest.approx(0.6)


def test_csv_without_a_column_fails(tmp_path):
    path = tmp_path / "drive.csv"
    path.write_text("corner,level,drive\ntt,0db,0.15\n")
    with pytest.raises(drivesweep.SweepError, match="no column"):
        drivesweep.read_csv(path)
