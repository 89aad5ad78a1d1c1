import json
from pathlib import Path

import numpy as np
import pytest

from sasilo import noise
from sasilo.bench import BenchError

CASES = Path(__file__).parent / "cases"
KT = noise.BOLTZMANN * 300.15
F0 = 2.44e9
OFFSETS = np.array([1e6, 10e6])


# LEESON'S EXPRESSION

def test_tank_alone_matches_the_classic_form():
    resistance, amplitude, q = 1000.0, 1.0, 10.0
    found = noise.leeson(4 * KT / resistance, resistance, amplitude, F0, q, OFFSETS)
    power = amplitude ** 2 / (2 * resistance)
    classic = 10 * np.log10(2 * KT / power * (1 + (F0 / (2 * q * OFFSETS)) ** 2))
    assert np.allclose(found, classic, rtol=0, atol=1e-9)
    assert found[0] == pytest.approx(-126.078, abs=0.005)  # worked out by hand


def test_twenty_decibels_a_decade_far_inside_the_tank_bandwidth():
    found = noise.leeson(1e-22, 1400.0, 0.5, F0, 7.0, OFFSETS)
    assert found[0] - found[1] == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("change, step", [
    (dict(amplitude=2.0), -6.02),
    (dict(q=2.0), -6.02),
    (dict(density=2.0), 3.01),
    (dict(resistance=2.0), 6.02),
])
def test_each_factor_of_two(change, step):
    base = dict(density=1e-22, resistance=1400.0, amplitude=0.5, f0=F0, q=7.0)
    scaled = {key: value * change.get(key, 1.0) for key, value in base.items()}
    assert (noise.leeson(**scaled, offset=1e6) - noise.leeson(**base, offset=1e6)) == pytest.approx(step, abs=0.01)


@pytest.mark.parametrize("change", [
    dict(density=float("nan")), dict(density=0.0), dict(resistance=-1.0), dict(amplitude=0.0),
    dict(q=float("inf")), dict(f0="2.44e9"), dict(offset=0.0), dict(offset=[1e6, float("nan")]),
])
def test_garbled_leeson_input_fails(change):
    arguments = dict(density=1e-22, resistance=1400.0, amplitude=0.5, f0=F0, q=7.0, offset=1e6)
    arguments.update(change)
    with pytest.raises(BenchError):
        noise.leeson(**arguments)


# NOISE TABLES

def test_noise_table_is_referred_to_the_input():
    columns = noise.read_noise(CASES / "noise_good.txt")
    found, total = noise.contributions(columns)
    assert np.allclose(total, 1e-22, rtol=1e-6, atol=0)
    assert set(found) == {"m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8", "m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8",
                          "r.xdut.xtank.r1", "rsourcep"}
    assert np.allclose(found["m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8"], 4e-23, rtol=1e-6, atol=0)
    assert np.allclose(found["r.xdut.xtank.r1"], 2e-23, rtol=1e-6, atol=0)


def test_noise_groups():
    found, _ = noise.contributions(noise.read_noise(CASES / "noise_good.txt"))
    grouped = noise.groups(found, noise.core_groups(CASES / "core_devices.spice"))
    assert np.allclose(grouped["M1"], 1e-23, rtol=1e-6, atol=0)
    assert np.allclose(grouped["push-push pair"], 4e-23, rtol=1e-6, atol=0)
    assert np.allclose(grouped["inductor losses"], 2e-23, rtol=1e-6, atol=0)
    assert np.allclose(grouped["drive source, 50 ohm a side"], 3e-23, rtol=1e-6, atol=0)
    assert "cascode" not in grouped


def test_core_devices_by_their_nets():
    assert noise.core_groups(CASES / "core_devices.spice") == {
        "xm7": "M1", "xm5": "cascode", "xm4": "push-push pair", "xm1": "push-push pair"}


def test_core_without_the_pair_fails():
    with pytest.raises(BenchError):
        noise.core_groups(CASES / "core_schematic.spice")


def test_unknown_generator_fails():
    with pytest.raises(BenchError):
        noise.groups({"q.xdut.xother.q1": np.ones(3)}, {})


def test_generators_that_do_not_add_up_fail():
    with pytest.raises(BenchError):
        noise.contributions(noise.read_noise(CASES / "noise_short.txt"))


@pytest.mark.parametrize("case", ["noise_nan.txt", "noise_no_input.txt", "empty.txt", "letter.txt", "missing.txt"])
def test_garbled_noise_table_fails(case):
    with pytest.raises(BenchError):
        noise.contributions(noise.read_noise(CASES / case))


# REPORT

def run_folder(tmp_path, **change):
    record = json.loads((CASES / "phase_noise_run.json").read_text())
    record.update(change)
    (tmp_path / "phase_noise_run.json").write_text(json.dumps(record))
    document = tmp_path / "noise.rst"
    document.write_text(f"Phase noise\n\n{noise.BEGIN}\n\n{noise.END}\n")
    return tmp_path, document


def report(folder, document):
    noise.report(type("Arguments", (), dict(run=folder, document=document, command="signoff sim x"))())


def test_report_writes_both_estimates(tmp_path):
    folder, document = run_folder(tmp_path)
    report(folder, document)
    text = document.read_text()
    assert "-102.4" in text and "-130.6" in text and "signoff sim x" in text


def test_report_of_estimates_that_do_not_follow_fails(tmp_path):
    folder, document = run_folder(tmp_path, estimates={"free": [-99.0, -122.4], "locked": [-110.6, -130.6]})
    with pytest.raises(BenchError):
        report(folder, document)


def test_report_of_shares_that_do_not_add_up_fails(tmp_path):
    folder, document = run_folder(tmp_path, shares={"M1": 0.5})
    with pytest.raises(BenchError):
        report(folder, document)


def test_report_without_a_run_fails(tmp_path):
    document = tmp_path / "noise.rst"
    document.write_text(f"{noise.BEGIN}\n{noise.END}\n")
    with pytest.raises(BenchError):
        report(tmp_path, document)
