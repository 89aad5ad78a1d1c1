import math

import numpy as np
import pytest

from sasilo import bench, model, tank
from sasilo.bench import BenchError, SEARCH


# PAIR LAW

def test_harmonic_ratio_known_answers():
    # 2 I2(a) / I0(a) from the series of the modified Bessel functions
    assert model.harmonic_ratio(1.0) == pytest.approx(2 * 0.1357476698 / 1.2660658778, rel=1e-6)
    assert model.harmonic_ratio(0.01) == pytest.approx(0.01 ** 2 / 4, rel=1e-3)
    assert model.harmonic_ratio(40.0) < 2


def test_knee_gives_back_the_current():
    v_knee = model.knee(0.25, 0.95e-3, 2e-3)
    assert model.harmonic_ratio(0.25 / v_knee) * 2e-3 == pytest.approx(0.95e-3, rel=1e-6)
    # a larger current from the same tail needs a smaller knee
    assert model.knee(0.25, 1.5e-3, 2e-3) < v_knee


@pytest.mark.parametrize("v_pin, i_inj, i_tail", [(0.25, 4.5e-3, 2e-3), (0.25, 0.0, 2e-3), (0.0, 1e-3, 2e-3),
                                                  (0.25, float("nan"), 2e-3)])
def test_knee_refuses_what_no_law_gives(v_pin, i_inj, i_tail):
    with pytest.raises(BenchError):
        model.knee(v_pin, i_inj, i_tail)


# LIMITER

def test_limiter_gain_is_one_at_the_free_running_amplitude():
    for gain, stiffness, knee in ((1.7, 1.0, 2.0), (2.5, 3.0, 4.0), (1.05, 0.6, 1.0)):
        assert model.limiter_gain(1.0, gain, stiffness, knee) == pytest.approx(1.0, rel=1e-12)
        assert model.limiter_gain(1e-6, gain, stiffness, knee) == pytest.approx(gain, rel=1e-6)


def test_limiter_stiffness_is_the_slope_far_into_limiting():
    a = np.array([100.0, 200.0])
    gain = model.limiter_gain(a, 3.0, 2.5, 2.0)
    assert -np.diff(np.log(gain))[0] / np.log(2) == pytest.approx(2.5, rel=1e-3)


def test_fit_limiter_gives_back_its_own_curve():
    a = np.array([1.0, 0.88, 0.76, 0.64, 0.52])
    current = 1.7e-3 * a * model.limiter_gain(a, 2.2, 1.3, model.KNEE)
    gain, stiffness, misfit = model.fit_limiter(0.9 * a, current)
    assert misfit < 1e-5
    assert (gain, stiffness) == pytest.approx((2.2, 1.3), rel=1e-3)


def test_fit_limiter_on_a_held_current():
    # an oscillator whose current is held has I_osc flat in A, so its stiffness at A0 is 1
    a = np.array([1.0, 0.9, 0.8, 0.7, 0.6])
    gain, stiffness, misfit = model.fit_limiter(a, np.full(5, 1e-3))
    assert misfit < 0.01
    assert model.local_stiffness(gain, stiffness) == pytest.approx(1.0, abs=0.05)


def test_local_stiffness_of_a_held_amplitude_is_large():
    # a current that falls steeply as the amplitude passes A0 holds the amplitude
    a = np.array([1.0, 0.95, 0.9, 0.85, 0.8])
    gain, stiffness, misfit = model.fit_limiter(a, a ** -3)
    assert model.local_stiffness(gain, stiffness) > 3


@pytest.mark.parametrize("amplitudes, currents", [
    ([1.0, 0.8], [1e-3, 1e-3]),
    ([1.0, 0.8, 0.6, 0.0], [1e-3, 1e-3, 1e-3, 1e-3]),
    ([1.0, 0.8, 0.6, 0.5], [1e-3, 1e-3, math.nan, 1e-3]),
    ([1.0, 0.8, 0.6], [1e-3, 1e-3, 1e-3, 1e-3]),
])
def test_fit_limiter_refuses_bad_runs(amplitudes, currents):
    with pytest.raises(BenchError):
        model.fit_limiter(amplitudes, currents)


def test_fundamental_ratio_known_answer():
    # 2 I1(1) / I0(1) of the modified Bessel functions
    assert model.harmonic_ratio(1.0, 1, np.exp) == pytest.approx(2 * 0.5651591040 / 1.2660658778, rel=1e-6)


# AGREEMENT

def test_lock_error_in_both_orders():
    assert model.lock_error(9.0, 10.0) == pytest.approx(10.0)
    assert model.lock_error(11.0, 10.0) == pytest.approx(10.0)
    assert model.lock_error(10.0, 9.0) == pytest.approx((10 / 9 - 1) * 100)


@pytest.mark.parametrize("ranges", [(0.0, 9.0), (9.0, 0.0), (float("nan"), 9.0), (-1.0, 9.0)])
def test_lock_error_refuses_bad_ranges(ranges):
    with pytest.raises(BenchError):
        model.lock_error(*ranges)


# EDGE SEARCH

def window(low, high):
    calls = []

    def locked(frequency):
        calls.append(frequency)
        return low <= frequency <= high
    return locked, calls


def test_edge_without_a_guess_bisects_from_the_centre():
    locked, calls = window(2.30e9, 2.62e9)
    low = bench.edge(locked, 2.47e9, 2.20e9, 1e6)
    high = bench.edge(locked, 2.47e9, 2.70e9, 1e6)
    assert 2.30e9 <= low < 2.30e9 + 1e6
    assert 2.62e9 - 1e6 < high <= 2.62e9
    # 270 and 230 MHz halved down to 1 MHz, and the centre never run
    assert len(calls) == 9 + 8
    assert 2.47e9 not in calls


def test_edge_near_its_guess_takes_few_runs():
    locked, calls = window(2.30e9, 2.62e9)
    low = bench.edge(locked, 2.47e9, 2.20e9, 2.5e6, guess=2.304e9, width=10e6)
    assert 2.30e9 <= low < 2.30e9 + 2.5e6
    # the guess, one step inwards, then 10 MHz halved down to 2.5 MHz
    assert len(calls) == 2 + 2
    calls.clear()
    high = bench.edge(locked, 2.47e9, 2.70e9, 2.5e6, guess=2.615e9, width=10e6)
    assert 2.62e9 - 2.5e6 < high <= 2.62e9
    assert len(calls) == 2 + 2


@pytest.mark.parametrize("guess", [2.21e9, 2.45e9, 2.10e9, 2.60e9])
def test_edge_far_from_its_guess_is_found_all_the_same(guess):
    locked, _ = window(2.35e9, 2.66e9)
    assert 2.35e9 <= bench.edge(locked, 2.47e9, 2.20e9, 2.5e6, guess=guess, width=10e6) < 2.35e9 + 2.5e6


@pytest.mark.parametrize("guess", [None, 2.65e9, 2.75e9])
def test_edge_at_the_end_of_the_search(guess):
    locked, _ = window(1e9, 3e9)
    found = bench.edge(locked, 2.47e9, 2.70e9, 5e6, guess=guess, width=10e6)
    if guess is None:
        assert 2.70e9 - 5e6 <= found <= 2.70e9
    else:
        assert found == 2.70e9  # exact: the end itself


def test_edges_both_sides_in_either_order():
    locked, _ = window(2.30e9, 2.66e9)
    assert bench.edge(locked, 2.47e9, 2.20e9, 5e6) < 2.30e9 + 5e6
    assert bench.edge(locked, 2.47e9, 2.70e9, 5e6) > 2.66e9 - 5e6
    locked, _ = window(2.34e9, 2.62e9)
    assert bench.edge(locked, 2.47e9, 2.70e9, 5e6) > 2.62e9 - 5e6
    assert bench.edge(locked, 2.47e9, 2.20e9, 5e6) < 2.34e9 + 5e6


@pytest.mark.parametrize("guess", [None, 2.40e9])
def test_edge_fails_without_lock_at_the_centre(guess):
    locked, _ = window(2.50e9, 2.60e9)
    with pytest.raises(BenchError):
        bench.edge(locked, 2.47e9, 2.20e9, 5e6, guess=guess, width=10e6)


def test_edge_with_a_guess_needs_a_first_step():
    locked, _ = window(2.30e9, 2.62e9)
    with pytest.raises(BenchError):
        bench.edge(locked, 2.47e9, 2.20e9, 5e6, guess=2.30e9, width=0.0)


def test_cached_runs_each_frequency_once():
    locked, calls = window(2.30e9, 2.62e9)
    once = bench.cached(locked)
    assert once(2.40e9) and once(2.40e9) and not once(2.70e9)
    assert calls == [2.40e9, 2.70e9]


# RESONATOR

def one_pole(frequency, p, residue):
    return residue / (2j * np.pi * frequency - p)


def test_pole_fit_gives_back_pole_and_residue():
    frequency = np.linspace(2.0e9, 3.0e9, 401)
    p = complex(-0.95e9, 2 * np.pi * 2.47e9)
    found, residue = tank.pole(frequency, one_pole(frequency, p, 7.3e11))
    assert found == pytest.approx(p, rel=1e-9)  # least-squares round-off
    assert residue == pytest.approx(7.3e11, rel=1e-9)
    loaded = tank.resonator(frequency, one_pole(frequency, p, 7.3e11))
    assert loaded["q"] == pytest.approx(p.imag / (2 * 0.95e9))
    assert loaded["r_ohm"] == pytest.approx(7.3e11 / 0.95e9)


def test_pole_fit_sees_growth():
    frequency = np.linspace(2.0e9, 3.0e9, 401)
    p = complex(0.76e9, 2 * np.pi * 2.47e9)
    assert tank.pole(frequency, one_pole(frequency, p, 7e11))[0].real == pytest.approx(0.76e9, rel=1e-6)
    with pytest.raises(BenchError):
        tank.resonator(frequency, one_pole(frequency, p, 7e11))


@pytest.mark.parametrize("broken", ["short", "edge", "nan"])
def test_pole_fit_refuses_garbled_input(broken):
    frequency = np.linspace(2.0e9, 3.0e9, 401)
    response = one_pole(frequency, complex(-0.95e9, 2 * np.pi * 2.47e9), 7e11)
    if broken == "short":
        frequency, response = frequency[:5], response[:5]
    elif broken == "edge":
        response = one_pole(frequency, complex(-0.95e9, 2 * np.pi * 3.2e9), 7e11)
    else:
        response[200] = np.nan
    with pytest.raises(BenchError):
        tank.pole(frequency, response)


LOOP_BAND = np.linspace(2.0e9, 2.9e9, 901)


def second_order(frequency, f0, q):
    return 1 / (1 + 1j * q * (frequency / f0 - f0 / frequency))


@pytest.mark.parametrize("q", [3.3, 4.0, 8.0])
def test_loop_q_of_a_resonator(q):
    assert model.loop_q(LOOP_BAND, 400 * second_order(LOOP_BAND, 2.44e9, q), 2.44e9) == pytest.approx(q, rel=0.02)  # the +-1 % chord reads (2 Q 0.01)^2 / 3 low


def test_loop_q_of_two_resonators_in_a_row_is_twice_as_steep():
    both = second_order(LOOP_BAND, 2.44e9, 4.0) ** 2 * np.exp(1j * 0.3)
    assert model.loop_q(LOOP_BAND, both, 2.44e9) == pytest.approx(8.0, rel=0.02)


@pytest.mark.parametrize("broken", ["nan", "short", "outside", "rising", "backwards"])
def test_loop_q_refuses_garbled_input(broken):
    frequency, response, f0 = LOOP_BAND, second_order(LOOP_BAND, 2.44e9, 4.0), 2.44e9
    if broken == "nan":
        response = response.copy()
        response[450] = np.nan
    elif broken == "short":
        response = response[:-1]
    elif broken == "outside":
        f0 = 2.89e9
    elif broken == "rising":
        response = np.conj(response)
    else:
        frequency = frequency[::-1]
    with pytest.raises(BenchError):
        model.loop_q(frequency, response, f0)


def test_passive_part_drops_only_the_transconductance():
    omega = 2 * np.pi * 2.47e9
    reciprocal = np.array([[1e-3 + 1j * omega * 0.3e-12, -1j * omega * 0.05e-12],
                           [-1j * omega * 0.05e-12, 2e-3 + 1j * omega * 0.35e-12]])
    active = reciprocal.copy()
    active[1, 0] += 8e-3
    z = np.linalg.inv(active)[None]
    assert np.allclose(np.linalg.inv(tank.passive(z)[0]), reciprocal)


def test_injected_difference():
    z = np.array([[[400.0, -360.0], [-350.0, 390.0]]])
    assert tank.injected(z)[0] == pytest.approx(750.0)



# GATE RESPONSES

def four_port():
    """Z of v1, v2, ct and s1 for a passive network with M1's stamp added, and the passive network's own Z."""
    omega = 2 * np.pi * 2.44e9
    capacitance = np.array([[0.70, -0.05, -0.10, -0.20], [-0.05, 0.72, -0.12, -0.02],
                            [-0.10, -0.12, 1.90, 0.00], [-0.20, -0.02, 0.00, 1.70]]) * 1e-12
    conductance = np.diag([1.1e-3, 1.3e-3, 0.4e-3, 12e-3])
    passive = conductance + 1j * omega * capacitance
    active = passive.copy()
    gm = 12.5e-3  # drain current gm (v1 - s1), from v2 into s1
    gate, drain, source = 0, 1, 3
    active[drain, gate] += gm
    active[drain, source] -= gm
    active[source, gate] -= gm
    active[source, source] += gm
    return np.linalg.inv(active)[None], np.linalg.inv(passive)


def test_gate_responses_of_a_known_network():
    z4, z = four_port()
    loop, pair, swing = model.gate_responses(z4)
    assert pair[0] == pytest.approx(z[0, 0] - z[3, 0], rel=1e-9)
    assert swing[0] == pytest.approx(-z[0, 1] + z[0, 3] + z[1, 1] - z[1, 3], rel=1e-9)
    assert loop[0] == pytest.approx(-z[0, 1] + z[0, 3] + z[3, 1] - z[3, 3], rel=1e-9)


def test_referred_drive_scales_by_the_swing_over_the_loop_at_f0():
    frequency = np.linspace(2.0e9, 2.9e9, 91)
    pair = (300 + 40j) * second_order(frequency, 2.45e9, 4.2)
    loop = (0.45 + 0.04j) * second_order(frequency, 2.44e9, 5.5)
    swing = (1.0 - 0.02j) * second_order(frequency, 2.44e9, 4.7)
    drive = model.referred(frequency, pair, loop, swing, 2.44e9)
    scale = abs(swing[44] / loop[44])  # 2.44 GHz is the 45th point
    assert np.allclose(drive, scale * pair, rtol=1e-12)


@pytest.mark.parametrize("broken", ["nan", "short", "outside", "zero", "open"])
def test_referred_drive_refuses_garbled_input(broken):
    frequency = np.linspace(2.0e9, 2.9e9, 91)
    pair, loop, swing, f0 = (300 * second_order(frequency, 2.45e9, 4.2), 0.45 * second_order(frequency, 2.44e9, 5.5),
                             second_order(frequency, 2.44e9, 4.7), 2.44e9)
    if broken == "nan":
        pair = pair.copy()
        pair[10] = np.nan
    elif broken == "short":
        swing = swing[:-1]
    elif broken == "outside":
        f0 = 3.0e9
    elif broken == "zero":
        swing = 0 * swing
    else:
        loop = 0 * loop
    with pytest.raises(BenchError):
        model.referred(frequency, pair, loop, swing, f0)


# LOOP SECTIONS

SECTION_BAND = np.linspace(1.5e9, 3.5e9, 401)


def two_sections(frequency, f0):
    poles = np.array([complex(-2 * np.pi * 2.45e9 / 10, 2 * np.pi * 2.45e9),
                      complex(-2 * np.pi * 3.1e9 / 3, 2 * np.pi * 3.1e9)])
    return (0.5 - 0.2j) * model.sections(frequency, poles, np.array([1.3 - 0.1j, -0.25 + 0.3j]))


def test_loop_sections_give_back_two_known_sections():
    f0 = 2.44e9
    found, misfit = model.loop_sections(SECTION_BAND, two_sections(SECTION_BAND, f0), f0)
    assert misfit < 2e-3
    omega0 = 2 * np.pi * f0
    poles = np.array([complex(-one["ratio"] * omega0 / (2 * one["q"]), one["ratio"] * omega0) for one in found])
    weights = np.array([one["weight"] for one in found])
    assert model.sections(np.array([f0]), poles, weights)[0] == pytest.approx(1.0, abs=1e-12)
    inside = np.abs(SECTION_BAND / f0 - 1) <= model.LOOP_BAND
    expected = two_sections(SECTION_BAND, f0) / model.value_at(SECTION_BAND, two_sections(SECTION_BAND, f0), f0)
    assert np.max(np.abs(model.sections(SECTION_BAND[inside], poles, weights) - expected[inside])) < 2e-3
    assert sorted(round(one["ratio"], 2) for one in found) == [1.0, 1.27]
    for one in found:
        assert model.SECTION_RESONANCE[0] <= one["ratio"] <= model.SECTION_RESONANCE[1]
        assert model.SECTION_Q[0] <= one["q"] <= model.SECTION_Q[1]


def test_loop_sections_of_one_resonator():
    f0 = 2.44e9
    response = 0.4 * second_order(SECTION_BAND, f0, 5.5)
    found, misfit = model.loop_sections(SECTION_BAND, response, f0)
    assert misfit < 0.01
    assert any(abs(one["ratio"] - 1) < 0.01 and one["q"] == pytest.approx(5.5, rel=0.05) for one in found)


@pytest.mark.parametrize("broken", ["nan", "short", "outside", "backwards", "zero"])
def test_loop_sections_refuse_garbled_input(broken):
    frequency, f0 = SECTION_BAND, 2.44e9
    response = two_sections(frequency, f0)
    if broken == "nan":
        response = response.copy()
        response[200] = np.nan
    elif broken == "short":
        response = response[:-1]
    elif broken == "outside":
        f0 = 3.2e9
    elif broken == "backwards":
        frequency = frequency[::-1]
    else:
        response = 0 * response
    with pytest.raises(BenchError):
        model.loop_sections(frequency, response, f0)


# MODEL'S BAND

def test_contiguous_edges_ignore_a_quenched_region_far_out():
    calls = []

    def locked(frequency):
        calls.append(frequency)
        return 2.25e9 <= frequency <= 2.70e9 or frequency >= 3.0e9
    low, high = model.contiguous_edges(locked, 2.47e9, 20e6, 0.625e6)
    assert 2.25e9 <= low < 2.25e9 + 20e6 / 2 ** 5 * 1.01
    assert 2.70e9 - 20e6 / 2 ** 5 * 1.01 < high <= 2.70e9
    assert max(calls) < 2.75e9


def test_contiguous_edges_fail_at_the_end_of_the_search():
    with pytest.raises(BenchError):
        model.contiguous_edges(lambda frequency: frequency > 2.0e9, 2.47e9, 20e6, 0.625e6)
    with pytest.raises(BenchError):
        model.contiguous_edges(lambda frequency: abs(frequency - 2.3e9) < 0.1e9, 2.47e9, 20e6, 0.625e6)
