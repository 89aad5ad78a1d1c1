import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from sasilo import pinet, tank
from sasilo.bench import BenchError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
C = 0.7e-12
LHALF = 6e-9
LCHOKE = 10e-9
F0 = 2.4558141e9  # sqrt(2 / (L C)) with L = 12 nH and C = 0.7 pF, worked out by hand


def balanced(q=8.0, cct=None, **more):
    centre = pinet.balancing_capacitance(C, LHALF, LCHOKE) if cct is None else cct
    return pinet.Network(c1=C, c2=C, cct=centre, lhalf=LHALF, lchoke=LCHOKE, q=q, **more)


def nodal(network, frequency):
    """Z of v1 and v2 by inverting the full nodal matrix of v1, v2 and ct, without eliminating ct by hand."""
    s = 2j * np.pi * np.asarray(frequency)
    half = 1 / (s * network.lhalf + network.resistance(network.lhalf))
    choke = 1 / (s * network.lchoke + network.resistance(network.lchoke))
    bridge = s * network.c12
    y = np.zeros((len(s), 3, 3), dtype=complex)
    y[:, 0, 0] = network.g1 + s * network.c1 + half + bridge
    y[:, 1, 1] = network.g2 + s * network.c2 + half + bridge
    y[:, 2, 2] = network.gct + s * network.cct + 2 * half + choke
    y[:, 0, 1] = y[:, 1, 0] = -bridge
    y[:, 0, 2] = y[:, 2, 0] = y[:, 1, 2] = y[:, 2, 1] = -half
    return np.linalg.inv(y)[:, :2, :2]


def network_admittance(network, frequency):
    """Full nodal Y of v1, v2 and ct of a network."""
    s = 2j * np.pi * np.asarray(frequency)
    z = nodal(network, frequency)
    half = 1 / (s * network.lhalf + network.resistance(network.lhalf))
    choke = 1 / (s * network.lchoke + network.resistance(network.lchoke))
    y = np.zeros((len(s), 3, 3), dtype=complex)
    y[:, 0, 0] = network.g1 + s * network.c1 + half + s * network.c12
    y[:, 1, 1] = network.g2 + s * network.c2 + half + s * network.c12
    y[:, 2, 2] = network.gct + s * network.cct + 2 * half + choke
    y[:, 0, 1] = y[:, 1, 0] = -s * network.c12
    y[:, 0, 2] = y[:, 2, 0] = y[:, 1, 2] = y[:, 2, 1] = -half
    assert np.allclose(np.linalg.inv(y)[:, :2, :2], z)
    return y


def with_transistor(y3, frequency, gm=5.8e-3, gmbs=0.5e-3, cgs=80e-15, gds=0.2e-3, bypass=1.7e-12):
    """Y of v1, v2, ct and s1: the network, M1 from v2 to s1 with its gate on v1, and the source bypass.

    Returns the four-port with M1's drain current and the same four-port without it.
    """
    s = 2j * np.pi * np.asarray(frequency)
    y = np.zeros((len(s), 4, 4), dtype=complex)
    y[:, :3, :3] = y3
    y[:, 0, 0] += s * cgs
    y[:, 0, 3] -= s * cgs
    y[:, 3, 0] -= s * cgs
    y[:, 1, 1] += gds
    y[:, 1, 3] -= gds
    y[:, 3, 1] -= gds
    y[:, 3, 3] += s * cgs + gds + s * bypass + 1e-5
    active = y.copy()
    # drain current gm (v1 - s1) + gmbs (0 - s1), from v2 to s1
    active[:, 1, 0] += gm
    active[:, 1, 3] -= gm + gmbs
    active[:, 3, 0] -= gm
    active[:, 3, 3] += gm + gmbs
    return active, y


def eliminate_source(y4):
    return y4[:, :3, :3] - y4[:, :3, 3:] @ y4[:, 3:, :3] / y4[:, 3, 3][:, None, None]


FREQUENCY = np.linspace(1.5e9, 3.5e9, 401)


# CLOSED FORM

def test_resonance_is_root_two_over_lc():
    assert pinet.resonance(C, LHALF) == pytest.approx(F0, rel=1e-7)
    assert pinet.resonance(C, LHALF / 2) == pytest.approx(F0 * math.sqrt(2), rel=1e-7)


def test_closed_form_matches_the_full_nodal_matrix():
    network = pinet.Network(c1=0.67e-12, c2=0.64e-12, cct=2.07e-12, g1=33e-6, g2=250e-6, gct=166e-6, c12=16e-15)
    assert np.allclose(pinet.matrix(network, FREQUENCY), nodal(network, FREQUENCY), rtol=1e-10, atol=0)  # inversion round-off


def test_differential_peak_sits_at_root_two_over_lc():
    frequency = np.linspace(0.98 * F0, 1.02 * F0, 40001)
    response = np.abs(pinet.differential(pinet.matrix(balanced(q=200), frequency)))
    assert frequency[np.argmax(response)] == pytest.approx(F0, rel=2e-4)


def test_balanced_network_has_z_t_equal_to_minus_z_at_resonance():
    frequency = F0 * np.array([0.995, 0.9999, 1.0001, 1.005])
    ratio, phase = pinet.balance(pinet.matrix(balanced(q=1e6), frequency))
    assert np.max(np.abs(ratio)) < 0.005
    assert np.max(np.abs(phase)) < 0.01


def test_balance_holds_only_with_the_choke_term():
    frequency = np.array([F0 * 0.98, F0 * 1.02])
    with_choke_term, _ = pinet.balance(pinet.matrix(balanced(q=1e6), frequency))
    without, _ = pinet.balance(pinet.matrix(balanced(q=1e6, cct=2 * C), frequency))
    assert np.max(np.abs(with_choke_term)) < 0.05
    assert np.min(np.abs(without)) > 0.15


def test_balanced_network_with_lossy_inductors_keeps_180_degrees_at_resonance():
    ratio, phase = pinet.balance(pinet.matrix(balanced(), np.array([F0])))
    assert abs(phase[0]) < 0.05
    assert -0.5 < ratio[0] < -0.2


def test_without_centre_capacitor_the_phase_moves_far_from_180():
    ratio, phase = pinet.balance(pinet.matrix(balanced(cct=0.3e-12), np.array([F0])))
    assert abs(phase[0]) > 10


def test_z_t_has_the_opposite_sign_of_z_at_resonance():
    z = pinet.matrix(balanced(), np.array([F0]))[0]
    assert z[0, 0].real > 0
    assert z[1, 0].real < 0
    assert z[0, 1] == z[1, 0]  # exact: one expression, -y12 over the determinant


def test_balancing_capacitance_and_its_null():
    centre = pinet.balancing_capacitance(C, LHALF, LCHOKE)
    assert centre == pytest.approx(1.82e-12, rel=1e-9, abs=0)  # 2C + lhalf C / Lck
    assert pinet.null_frequency(centre, LHALF, LCHOKE) == pytest.approx(F0, rel=1e-7)


def test_unequal_c1_and_c2_give_unequal_z11_and_z22():
    network = dataclasses.replace(balanced(), c2=1.1 * C)
    z = pinet.matrix(network, np.array([0.98 * F0, F0]))
    assert np.all(np.abs(z[:, 0, 0] - z[:, 1, 1]) > 1e-3 * np.abs(z[:, 0, 0]))
    assert np.array_equal(z[:, 0, 1], z[:, 1, 0])  # exact: one expression, -y12 over the determinant


@pytest.mark.parametrize("values", [
    dict(c1=float("nan")),
    dict(c1=-1e-12),
    dict(c2=0.0),
    dict(cct=-1e-15),
    dict(c12=-1e-15),
    dict(c12=-1e-24),  # far below any real element, yet far beyond round-off
    dict(q=0.0),
    dict(lhalf="6n"),
    dict(c12=float("inf")),
])
def test_garbled_network_fails(values):
    with pytest.raises(BenchError):
        dataclasses.replace(balanced(), **values)


@pytest.mark.parametrize("key", ["c12", "cct"])
def test_round_off_of_a_zero_element_passes(key):
    network = dataclasses.replace(balanced(), **{key: -1e-30})
    assert getattr(network, key) == -1e-30  # exact: kept as given


@pytest.mark.parametrize("z", [np.ones((4, 3, 3)), np.ones((2, 2)), np.full((4, 2, 2), np.nan)])
def test_garbled_matrix_fails_the_balance(z):
    with pytest.raises(BenchError):
        pinet.balance(z)


# M1 TAKEN OUT AND THE NODE FIT

def test_four_port_removal_gives_back_the_passive_network():
    network = pinet.Network(c1=0.67e-12, c2=0.64e-12, cct=2.07e-12, g1=40e-6, g2=250e-6, gct=166e-6, c12=16e-15)
    active, quiet = with_transistor(network_admittance(network, FREQUENCY), FREQUENCY)
    y3, left, gm = pinet.passive(np.linalg.inv(active))
    assert np.allclose(y3, eliminate_source(quiet), rtol=1e-8, atol=1e-12)  # round-off of two inversions
    assert np.allclose(gm, 5.8e-3, rtol=1e-6, atol=0)
    assert left < 1e-9


def test_loop_is_the_gate_source_voltage_of_the_passive_network():
    network = pinet.Network(c1=0.67e-12, c2=0.64e-12, cct=2.07e-12, g1=40e-6, g2=250e-6, gct=166e-6, c12=16e-15)
    active, quiet = with_transistor(network_admittance(network, FREQUENCY), FREQUENCY)
    z = np.linalg.inv(quiet)
    unit = np.array([0, -1, 0, 1])  # out of v2, into s1
    expected = np.einsum("kij,j->ki", z, unit)
    expected = expected[:, 0] - expected[:, 3]
    assert np.allclose(pinet.loop(np.linalg.inv(active)), expected, rtol=1e-7, atol=0)  # round-off of inversions
    with pytest.raises(BenchError):
        pinet.loop(np.linalg.inv(active)[:, :3, :3])


def test_two_port_removal_leaves_the_negative_conductance_at_v1():
    network = pinet.Network(c1=0.67e-12, c2=0.64e-12, cct=2.07e-12, g1=40e-6, g2=250e-6, gct=166e-6)
    active, quiet = with_transistor(network_admittance(network, FREQUENCY), FREQUENCY)
    z4 = np.linalg.inv(active)
    two_port = np.linalg.inv(tank.passive(z4[:, :2, :2]))
    four_port = np.linalg.inv(pinet.impedance(pinet.passive(z4)[0]))
    at = np.argmin(np.abs(FREQUENCY - 2.44e9))
    assert two_port[at, 0, 0].real < four_port[at, 0, 0].real - 50e-6


def test_node_fit_gives_back_every_element():
    network = pinet.Network(c1=0.67e-12, c2=0.64e-12, cct=2.07e-12, g1=40e-6, g2=250e-6, gct=166e-6, c12=16e-15)
    active, _ = with_transistor(network_admittance(network, FREQUENCY), FREQUENCY, cgs=0.0, gds=0.0)
    nominal = pinet.Network(c1=1e-12, c2=1e-12, cct=1e-12)
    fitted, elements = pinet.lumped(FREQUENCY, np.linalg.inv(active), nominal)
    for key in ("c1", "c2", "cct", "c12", "g1", "g2", "gct"):
        assert getattr(fitted, key) == pytest.approx(getattr(network, key), rel=1e-6, abs=0), key
    assert abs(elements["v1-ct"][1]) < 1e-20


def test_node_fit_with_the_wrong_inductors_shows_a_bridge_or_misses_c_ct():
    network = pinet.Network(c1=0.67e-12, c2=0.64e-12, cct=2.07e-12)
    z4 = np.linalg.inv(with_transistor(network_admittance(network, FREQUENCY), FREQUENCY, cgs=0.0, gds=0.0)[0])
    _, elements = pinet.lumped(FREQUENCY, z4, pinet.Network(c1=1e-12, c2=1e-12, cct=1e-12, lhalf=2 * LHALF))
    assert abs(elements["v1-ct"][1]) > 100e-15
    fitted, _ = pinet.lumped(FREQUENCY, z4, pinet.Network(c1=1e-12, c2=1e-12, cct=1e-12, lchoke=2 * LCHOKE))
    assert fitted.cct != pytest.approx(network.cct, rel=0.05, abs=0)


@pytest.mark.parametrize("key, name", [("c12", "v1-v2"), ("cct", "ct")])
def test_node_fit_of_a_zero_element_passes_whatever_the_sign_of_its_round_off(key, name):
    network = pinet.Network(c1=0.67e-12, c2=0.64e-12, cct=0.0 if key == "cct" else 2.07e-12)
    z4 = np.linalg.inv(with_transistor(network_admittance(network, FREQUENCY), FREQUENCY, cgs=0.0, gds=0.0)[0])
    rng = np.random.default_rng(7)
    for _ in range(16):
        # the last bit of each entry of Z moved, as another BLAS kernel may leave it, so the zero comes out either side
        moved = z4 * (1 + np.finfo(float).eps * rng.choice([-1.0, 1.0], size=z4.shape))
        fitted, elements = pinet.lumped(FREQUENCY, moved, pinet.Network(c1=1e-12, c2=1e-12, cct=1e-12))
        assert getattr(fitted, key) == elements[name][1]  # exact: the fitted value itself
        assert abs(elements[name][1]) < 1e-26


@pytest.mark.parametrize("z", [np.ones((4, 3, 3)), np.full((4, 4, 4), np.nan)])
def test_garbled_four_port_fails(z):
    with pytest.raises(BenchError):
        pinet.passive(z)


def test_node_fit_needs_points_in_its_band():
    with pytest.raises(BenchError):
        pinet.fit_element(np.linspace(1e9, 2e9, 50), np.ones(50))


# TANK MODULE

def one_pole(p, residue, frequency):
    return residue / (2j * np.pi * frequency - p)


def test_one_pole_gives_back_its_pole_and_residue():
    p = complex(-2 * np.pi * 2.44e9 / 14, 2 * np.pi * 2.47e9)
    frequency = np.linspace(2.2e9, 2.7e9, 201)
    found, residue = tank.pole(frequency, one_pole(p, 4e11, frequency))
    assert found == pytest.approx(p, rel=1e-9)  # least-squares round-off
    assert residue == pytest.approx(4e11, rel=1e-9)
    assert tank.pole(frequency, one_pole(p, 8e11, frequency))[1] == pytest.approx(8e11, rel=1e-9)


def test_parallel_tank_gives_its_q_and_resistance():
    resistance, capacitance, inductance = 1400.0, 1.4e-12, 3e-9
    frequency = np.linspace(2.0e9, 3.4e9, 801)
    s = 2j * np.pi * frequency
    found = tank.resonator(frequency, 1 / (1 / resistance + s * capacitance + 1 / (s * inductance)))
    omega = 1 / math.sqrt(inductance * capacitance)
    assert found["f_hz"] == pytest.approx(omega / (2 * np.pi), rel=2e-3)
    assert found["q"] == pytest.approx(resistance * capacitance * omega, rel=0.01)
    assert found["r_ohm"] == pytest.approx(resistance, rel=0.01)


def test_growing_pole_is_refused():
    p = complex(2 * np.pi * 0.1e9, 2 * np.pi * 2.47e9)
    frequency = np.linspace(2.2e9, 2.7e9, 201)
    with pytest.raises(BenchError):
        tank.resonator(frequency, one_pole(p, 4e11, frequency))


@pytest.mark.parametrize("frequency, response", [
    (np.linspace(2.2e9, 2.7e9, 6), np.ones(6)),
    (np.linspace(2.2e9, 2.7e9, 50), np.full(50, np.nan)),
    (np.linspace(2.7e9, 2.2e9, 50), np.ones(50)),
    (np.linspace(2.2e9, 2.7e9, 50), np.linspace(1, 2, 50)),
])
def test_garbled_pole_fit_fails(frequency, response):
    with pytest.raises(BenchError):
        tank.pole(frequency, response)


def test_two_port_removal_takes_out_only_the_y21_asymmetry():
    rng = np.random.default_rng(3)
    symmetric = rng.normal(size=(5, 2, 2)) + 1j * rng.normal(size=(5, 2, 2)) + 4 * np.eye(2)
    symmetric = (symmetric + np.swapaxes(symmetric, 1, 2)) / 2
    active = symmetric.copy()
    active[:, 1, 0] += 5.8e-3 * (1 + 0.1j)
    y = np.linalg.inv(tank.passive(np.linalg.inv(active)))
    assert np.allclose(y, symmetric, rtol=1e-10, atol=1e-12)  # round-off of two inversions
    assert np.allclose(y[:, 0, 0], active[:, 0, 0]) and np.allclose(y[:, 0, 1], active[:, 0, 1])



def test_gaussian_bump_that_is_no_pole_fails():
    frequency = np.linspace(1.5e9, 3.5e9, 401)
    with pytest.raises(BenchError):
        tank.pole(frequency, np.exp(-((frequency - 2.5e9) / 0.3e9) ** 2))


def test_residue_at_a_known_pole_over_a_sloping_background():
    p = complex(-2 * np.pi * 2.45e9 / 9, 2 * np.pi * 2.45e9)
    frequency = np.linspace(2.2e9, 2.7e9, 201)
    s = 2j * np.pi * frequency
    background = 40 - 15j + s * (3e-9 + 1e-9j)
    assert tank.residue(frequency, one_pole(p, 4e11, frequency) + background, p) == pytest.approx(4e11, rel=1e-9)
    assert tank.residue(frequency, one_pole(p, 8e11, frequency) + background, p) == pytest.approx(8e11, rel=1e-9)


@pytest.mark.parametrize("p", [complex(-1e9, 2 * np.pi * 3.6e9), complex(-1e9, -2 * np.pi * 2.45e9),
                               complex(float("nan"), 2 * np.pi * 2.45e9)])
def test_residue_at_a_pole_outside_the_band_fails(p):
    frequency = np.linspace(2.2e9, 2.7e9, 201)
    with pytest.raises(BenchError):
        tank.residue(frequency, np.ones(201), p)


# DIFFERENTIAL RESONANCE AMONG THE COMMON-MODE POLES

def pole_at(f_hz, q):
    omega = 2 * np.pi * f_hz
    return complex(-omega / (2 * q), omega)


def modal(frequency, common, differential_residue=1e12, differential=pole_at(2.45e9, 4.5)):
    """z11 = z22 = A + B and z12 = z21 = A - B, with A a common-mode pole (p, residue) and B the differential one."""
    common_part = one_pole(*common, frequency)
    across = one_pole(differential, differential_residue, frequency)
    z = np.empty((len(frequency), 2, 2), dtype=complex)
    z[:, 0, 0] = z[:, 1, 1] = common_part + across
    z[:, 0, 1] = z[:, 1, 0] = common_part - across
    return z


# The two common-mode poles that the runs showed: one near 3.4 GHz standing higher than the differential
# peak with C_CM, and one below the band that lifts Z at v1 to the band's lower edge without C_CM.
COMMON_MODES = {"higher peak": ((pole_at(3.4e9, 12), 1.2e12), 3.4e9), "band edge": ((pole_at(1.3e9, 5), 3e12), 1.5e9)}


@pytest.mark.parametrize("mode", COMMON_MODES)
def test_common_mode_pole_sets_the_peak_of_z_at_v1(mode):
    common, peak = COMMON_MODES[mode]
    z = modal(FREQUENCY, common)
    assert FREQUENCY[np.argmax(np.abs(z[:, 0, 0]))] == pytest.approx(peak, abs=20e6)
    if mode == "band edge":
        with pytest.raises(BenchError):
            tank.resonator(FREQUENCY, z[:, 0, 0])
    else:
        assert tank.resonator(FREQUENCY, z[:, 0, 0])["f_hz"] == pytest.approx(3.4e9, rel=0.01)


@pytest.mark.parametrize("mode", COMMON_MODES)
def test_resonances_find_the_differential_pole_among_common_mode_poles(mode):
    z = modal(FREQUENCY, COMMON_MODES[mode][0])
    found = pinet.resonances(FREQUENCY, z)
    decay = 2 * np.pi * 2.45e9 / 9
    for port, residue in (("Z at v1", 1e12), ("differential", 4e12)):
        assert found[port]["f_hz"] == pytest.approx(2.45e9, rel=1e-9), port  # the differential response is one pole
        assert found[port]["q"] == pytest.approx(4.5, rel=1e-9), port
    assert found["differential"]["r_ohm"] == pytest.approx(4e12 / decay, rel=1e-9)
    # Z at v1's residue is fitted over a straight-line stand-in for the common-mode pole, within 1.3 % here
    assert found["Z at v1"]["r_ohm"] == pytest.approx(1e12 / decay, rel=0.02)


def test_residue_with_a_sharp_pole_inside_its_window_fails():
    z = modal(FREQUENCY, (pole_at(2.5e9, 30), 1e11))
    with pytest.raises(BenchError):
        pinet.resonances(FREQUENCY, z)


def test_resonances_of_a_larger_differential_residue_read_a_larger_peak():
    small = pinet.resonances(FREQUENCY, modal(FREQUENCY, COMMON_MODES["higher peak"][0], 1e12))
    large = pinet.resonances(FREQUENCY, modal(FREQUENCY, COMMON_MODES["higher peak"][0], 2e12))
    assert large["Z at v1"]["r_ohm"] == pytest.approx(2 * small["Z at v1"]["r_ohm"], rel=0.02)


def test_resonances_of_the_closed_form_agree_across_ports():
    network = pinet.Network(c1=0.67e-12, c2=0.64e-12, cct=2.07e-12, g1=40e-6, g2=250e-6, gct=166e-6, c12=16e-15)
    found = pinet.resonances(FREQUENCY, pinet.matrix(network, FREQUENCY))
    assert found["Z at v1"]["pole"] == found["differential"]["pole"]  # exact: one pole, copied
    assert 2.3e9 < found["differential"]["f_hz"] < 2.6e9


@pytest.mark.parametrize("z", [
    np.full((401, 2, 2), np.nan + 0j),
    np.ones((401, 3, 3), dtype=complex),
    modal(FREQUENCY, COMMON_MODES["higher peak"][0], differential=pole_at(3.7e9, 4.5)),  # differential peak off the band
    modal(FREQUENCY, COMMON_MODES["higher peak"][0], differential=complex(2 * np.pi * 0.2e9, 2 * np.pi * 2.45e9)),
])
def test_garbled_resonances_fail(z):
    with pytest.raises(BenchError):
        pinet.resonances(FREQUENCY, z)


def test_resonances_at_decreasing_frequencies_fail():
    z = modal(FREQUENCY, COMMON_MODES["higher peak"][0])
    with pytest.raises(BenchError):
        pinet.resonances(FREQUENCY[::-1], z)

# NETLISTS

@pytest.mark.parametrize("text, value", [("6n", 6e-9), ("10meg", 1e7), ("2.44e9", 2.44e9), ("1.5", 1.5), ("20f", 20e-15)])
def test_spice_numbers(text, value):
    assert pinet.number(text) == pytest.approx(value, rel=1e-12, abs=0)  # parsed from text, one rounding in the scale


@pytest.mark.parametrize("text", ["", "abc", "1..2", "n6"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(BenchError):
        pinet.number(text)


def test_inductors_from_the_project_netlists():
    found = pinet.inductors((ROOT / "cells/sasilo.spice").read_text(), (ROOT / "models/inductors.spice").read_text())
    assert found["lhalf"] == pytest.approx(6e-9, rel=1e-12, abs=0)  # parsed from text, one rounding in the scale
    assert found["lchoke"] == pytest.approx(10e-9, rel=1e-12, abs=0)
    assert found["q"] == 8  # exact: parsed from text
    assert found["q_frequency"] == pytest.approx(2.44e9)
    assert found["tc1"] == pytest.approx(3.5e-3, rel=1e-12, abs=0)  # met5's coefficient, parsed from text


def test_fit_starts_from_the_inductors_of_the_project_netlists():
    found = pinet.inductors((ROOT / "cells/sasilo.spice").read_text(), (ROOT / "models/inductors.spice").read_text())
    network = pinet.starting_network(found)
    assert (network.lhalf, network.lchoke, network.q) == (found["lhalf"], found["lchoke"], found["q"])  # exact: copied


def test_corner_parameter_wins_over_the_model_files_tc1():
    found = pinet.inductors((ROOT / "cells/sasilo.spice").read_text(), (ROOT / "models/inductors.spice").read_text(),
                            [("other", "1"), ("INDUCTOR_TC1", "0")])
    assert found["tc1"] == 0  # exact: parsed from text
    other = pinet.inductors((ROOT / "cells/sasilo.spice").read_text(), (ROOT / "models/inductors.spice").read_text(),
                            [("inductor_tc1", "7e-3")])
    assert other["tc1"] == pytest.approx(7e-3, rel=1e-12, abs=0)


@pytest.mark.parametrize("models", ["inductors_lossless.spice", "inductors_other_q.spice", "inductors_other_tc.spice",
                                    "inductors_choke_fixed_tc.spice", "inductors_no_default_tc.spice", "empty.txt"])
def test_inductor_models_that_do_not_fit_fail(models):
    with pytest.raises(BenchError):
        pinet.inductors((ROOT / "cells/sasilo.spice").read_text(), (CASES / models).read_text())


def test_centre_capacitors_are_taken_out_and_nothing_else():
    text, removed = pinet.without_centre_capacitors((CASES / "centre_tap.spice").read_text())
    assert sorted(line.split()[0] for line in removed) == ["X131", "X70"]
    assert "X88 ct b1c" in text and "Cw43 ct vss" in text and "X64 v1 vss" in text
    assert "xcfp ct vss" in text
    assert "X70" not in text and "X131" not in text


def test_one_centre_capacitor_alone_fails():
    with pytest.raises(BenchError):
        pinet.without_centre_capacitors((CASES / "centre_tap_one.spice").read_text())


def test_netlist_without_the_core_fails():
    with pytest.raises(BenchError):
        pinet.without_centre_capacitors((CASES / "empty.txt").read_text())


def test_netlist_kind_reads_the_extracted_cells():
    text = "* The cells of bench x\n* sasilo_core, extracted by the project\n* sasilo_core\n.subckt sasilo_core a\n.ends\n"
    assert pinet.netlist_kind(text) == "sasilo_core extracted and the other blocks as schematic"
    assert pinet.netlist_kind(".subckt sasilo_core a\n.ends\n") == "every block as schematic"


# REPORT

def test_table_and_block(tmp_path):
    document = tmp_path / "note.rst"
    document.write_text("Title\n\n.. begin\n\nold\n\n.. end\n\nTail\n")
    pinet.replace_block(document, pinet.table(["a", "bb"], [["1", "2"]]), ".. begin", ".. end")
    text = document.read_text()
    assert "old" not in text and "Tail" in text
    assert "=  ==\na  bb\n=  ==\n1  2\n=  ==" in text


def test_block_without_markers_fails(tmp_path):
    document = tmp_path / "note.rst"
    document.write_text("Title\n")
    with pytest.raises(BenchError):
        pinet.replace_block(document, "text", ".. begin", ".. end")
    with pytest.raises(BenchError):
        pinet.replace_block(tmp_path / "missing.rst", "text", ".. begin", ".. end")


def test_table_with_a_short_row_fails():
    with pytest.raises(BenchError):
        pinet.table(["a", "b"], [["1"]])


def test_report_of_a_missing_run_fails(tmp_path):
    with pytest.raises(BenchError):
        pinet.load_run(tmp_path)


def test_bridge_conductance_loads_the_differential_mode_as_twice_on_each_node():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    bridged = pinet.Network(c1=700e-15, c2=700e-15, cct=2e-12, g12=1 / 3200)
    grounded = pinet.Network(c1=700e-15, c2=700e-15, cct=2e-12, g1=2 / 3200, g2=2 / 3200)
    plain = pinet.Network(c1=700e-15, c2=700e-15, cct=2e-12)
    with_bridge = pinet.differential(pinet.matrix(bridged, frequency))
    assert with_bridge == pytest.approx(pinet.differential(pinet.matrix(grounded, frequency)), rel=1e-9)
    assert np.max(np.abs(with_bridge)) < np.max(np.abs(pinet.differential(pinet.matrix(plain, frequency))))
