import math
from pathlib import Path

import numpy as np
import pytest

from sasilo.measure import (
    MeasurementError,
    balance,
    frequency,
    lock,
    phasor,
    read_wrdata,
    settle_time,
    smallest,
    spur,
    steady,
    swing,
    tones,
    uniform,
    worst_magnitude,
)

CASES = Path(__file__).parent / "cases"
F_IN = 1.22e9
F_OUT = 2 * F_IN
OMEGA = 2 * math.pi * F_OUT


def times(stop, seed=1):
    """Non-uniform steps of 1 to 3 ps, as a transient writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 3e-12, int(stop / 2e-12) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.5e-12], stop)


def tone(t, amplitude, degrees, f=F_OUT):
    return amplitude * np.cos(2 * math.pi * f * t + math.radians(degrees))


def db(ratio):
    return 20 * math.log10(ratio)


# READING

def test_read_good_file():
    data = read_wrdata(CASES / "good.txt")
    assert list(data) == ["time", "v(outp)", "v(outn)"]
    assert len(data["time"]) == 12
    assert data["time"][1] == pytest.approx(50e-12)
    assert data["v(outp)"][0] == pytest.approx(1.2)
    assert data["v(outn)"][0] == pytest.approx(0.6)


@pytest.mark.parametrize("name", [
    "missing.txt", "empty.txt", "no_time.txt", "letter.txt",
    "short_row.txt", "nan.txt", "backwards.txt", "few_rows.txt",
])
def test_read_garbled_fails(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


# RESAMPLING

def test_uniform_grid():
    t = times(2e-9)
    grid, values = uniform(t, 3 * t + 0.1, 0.5e-9, 1.5e-9)
    assert grid[0] == 0.5e-9 and grid[-1] == 1.5e-9  # exact: linspace puts both ends as given
    assert len(grid) == 201
    assert np.allclose(values, 3 * grid + 0.1, rtol=0, atol=1e-12)  # interpolation round-off, well below 3 * grid


def test_uniform_outside_data_fails():
    t = times(2e-9)
    with pytest.raises(MeasurementError):
        uniform(t, t, 1e-9, 3e-9)


# SPECTRAL

def test_phasor_amplitude_and_phase():
    t = times(70e-9)
    x = 0.4 + tone(t, 0.3, 40)
    for start, stop in ((3.1e-9, 13.37e-9), (50e-9, 61e-9)):
        value = phasor(t, x, F_OUT, start, stop)
        assert abs(value) == pytest.approx(0.3, rel=1e-3)
        assert math.degrees(np.angle(value)) == pytest.approx(40, abs=0.5)


def test_phasor_sign_convention():
    t = times(10e-9)
    value = phasor(t, 0.2 * np.sin(OMEGA * t), F_OUT, 1e-9, 9e-9)
    assert math.degrees(np.angle(value)) == pytest.approx(-90, abs=0.5)


def test_phasor_short_window_fails():
    t = times(10e-9)
    with pytest.raises(MeasurementError):
        phasor(t, tone(t, 0.3, 0), F_OUT, 1e-9, 1.7e-9)


def test_frequency():
    t = times(30e-9)
    assert frequency(t, 0.9 + tone(t, 0.3, 25), 5e-9, 25e-9) == pytest.approx(F_OUT, rel=1e-5)
    assert frequency(t, tone(t, 0.3, 0, F_IN), 5e-9, 25e-9) == pytest.approx(F_IN, rel=1e-5)


def test_frequency_counts_rising_crossings():
    # This window holds three falling crossings and only two rising ones.
    t = times(10e-9)
    with pytest.raises(MeasurementError):
        frequency(t, 0.3 * np.sin(OMEGA * t), 0.25 / F_OUT, 2.75 / F_OUT)


# LOCK

def outputs(t, f, amplitude=0.3, degrees=30):
    return 0.9 + tone(t, amplitude, degrees, f), 0.9 - tone(t, amplitude, degrees, f)


def test_lock_at_twice_input():
    t = times(100e-9)
    result = lock(t, *outputs(t, F_OUT), F_IN, 100e-9)
    assert result["locked"]
    assert result["f_out"] == pytest.approx(F_OUT, rel=1e-5)
    assert result["drift_deg"] < 0.1
    assert result["amplitude"] == pytest.approx(0.6, rel=1e-3)


def test_lock_offset_by_one_megahertz():
    # The sub-window centres span 75 ns of the 100 ns window, so 1 MHz shows as 27 degrees.
    t = times(100e-9)
    result = lock(t, *outputs(t, F_OUT + 1e6), F_IN, 100e-9)
    assert not result["locked"]
    assert result["f_out"] == pytest.approx(F_OUT + 1e6, rel=1e-4)
    assert result["drift_deg"] == pytest.approx(27, abs=1)


def test_lock_offset_by_one_megahertz_in_a_short_window():
    # The sub-window centres span 15 ns of a 20 ns window, so 1 MHz shows as 5.4 degrees.
    t = times(100e-9)
    result = lock(t, *outputs(t, F_OUT + 1e6), F_IN, 100e-9, window=20e-9)
    assert not result["locked"]
    assert result["drift_deg"] == pytest.approx(5.4, abs=0.3)


def test_lock_undoubled_input():
    # A strong, steady second harmonic leaves the crossing frequency as the only failing test.
    t = times(100e-9)
    outp, outn = outputs(t, F_IN)
    harmonic = tone(t, 0.1, 0)
    result = lock(t, outp + harmonic, outn - harmonic, F_IN, 100e-9)
    assert not result["locked"]
    assert result["f_out"] == pytest.approx(F_IN, rel=1e-4)
    assert result["drift_deg"] < 0.1
    assert result["amplitude"] == pytest.approx(0.2, rel=1e-3)


def test_lock_below_floor():
    t = times(100e-9)
    result = lock(t, *outputs(t, F_OUT, amplitude=0.02), F_IN, 100e-9)
    assert not result["locked"]
    assert result["amplitude"] == pytest.approx(0.04, rel=1e-3)


def forced(t, f_in, offset, dbc, amplitude=0.3):
    """A carrier at 2 f_in with a free-running tone offset from it, as the oscillator gives near a lock edge."""
    carrier = tone(t, amplitude, 30, 2 * f_in)
    free = tone(t, amplitude * 10 ** (dbc / 20), -70, 2 * f_in + offset)
    return 0.9 + carrier + free, 0.9 - carrier - free


@pytest.mark.parametrize("f_out, f_free, dbc", [
    (2.31e9, 2.525e9, -17.6),
    (2.28e9, 2.475e9, -5.5),
    (2.32e9, 2.53e9, -8.6),
])
def test_lock_sees_a_free_tone_beside_the_forced_carrier(f_out, f_free, dbc):
    # Transistor runs near the lower lock edge gave these: the crossings and the phase follow the
    # forced carrier, so only the spectrum tells that the oscillator still runs free.
    t = times(250e-9)
    f_in = f_out / 2
    result = lock(t, *forced(t, f_in, f_free - f_out, dbc), f_in, 250e-9)
    assert not result["locked"]
    assert result["tone_dbc"] == pytest.approx(dbc, abs=1.5)
    assert result["tone_hz"] == pytest.approx(f_free, abs=10e6)


def test_lock_beat_equal_to_the_old_sub_window():
    # 200 MHz away the beat lasts 5 ns, one sub-window of the old 20 ns test, which it passed.
    t = times(250e-9)
    outp, outn = forced(t, F_IN, 200e6, -20)
    short = lock(t, outp, outn, F_IN, 250e-9, window=20e-9, tone_max_dbc=np.inf)
    assert short["locked"]
    result = lock(t, outp, outn, F_IN, 250e-9)
    assert not result["locked"]
    assert result["tone_dbc"] == pytest.approx(-20, abs=1.5)
    assert result["drift_deg"] < 5


def test_lock_tone_at_another_offset():
    t = times(250e-9)
    result = lock(t, *forced(t, F_IN, -85e6, -25), F_IN, 250e-9)
    assert not result["locked"]
    assert result["tone_hz"] == pytest.approx(F_OUT - 85e6, abs=10e6)


@pytest.mark.parametrize("dbc, locked", [(-34, False), (-46, True)])
def test_lock_tone_either_side_of_forty_db(dbc, locked):
    # Twice and half the amplitude of a tone at -40 dBc.
    t = times(250e-9)
    result = lock(t, *forced(t, F_IN, 130e6, dbc), F_IN, 250e-9)
    assert result["locked"] is locked
    assert result["tone_dbc"] == pytest.approx(dbc, abs=1.5)


def test_lock_allows_harmonics_of_the_input():
    t = times(250e-9)
    outp, outn = outputs(t, F_OUT)
    input_tone, third = tone(t, 0.03, 10, F_IN), tone(t, 0.03, 50, 3 * F_IN)
    result = lock(t, outp + input_tone + third, outn + input_tone - third, F_IN, 250e-9)
    assert result["locked"]
    assert result["tone_dbc"] < -60


def test_tones_known_level_and_frequency():
    t = times(250e-9)
    x = tone(t, 0.5, 0) + tone(t, 0.005, 0, F_OUT + 300e6)
    level, where = tones(t, x, F_IN, 150e-9, 250e-9)
    assert level == pytest.approx(-40, abs=1.5)
    assert where == pytest.approx(F_OUT + 300e6, abs=10e6)


def test_tones_short_window_fails():
    t = times(100e-9)
    with pytest.raises(MeasurementError):
        tones(t, tone(t, 0.5, 0), F_IN, 95e-9, 100e-9)


def test_tones_without_carrier_fails():
    t = times(100e-9)
    with pytest.raises(MeasurementError):
        tones(t, np.zeros_like(t), F_IN, 0, 100e-9)


# SWING AND BALANCE

def test_swing_picks_the_carrier():
    t = times(30e-9)
    x = 0.9 + tone(t, 0.28, 20) + tone(t, 0.05, 0, F_IN)
    assert swing(t, x, F_OUT, 5e-9, 25e-9) == pytest.approx(0.28, rel=1e-3)


def test_balance_known_error_and_swap():
    t = times(30e-9)
    outp = 0.9 + tone(t, 0.30, 10)
    outn = 0.9 + tone(t, 0.27, 10 - 183)
    imbalance, phase_error = balance(t, outp, outn, F_OUT, 5e-9, 25e-9)
    assert imbalance == pytest.approx(db(0.30 / 0.27), abs=0.05)
    assert phase_error == pytest.approx(3, abs=0.5)

    imbalance, phase_error = balance(t, outn, outp, F_OUT, 5e-9, 25e-9)
    assert imbalance == pytest.approx(-db(0.30 / 0.27), abs=0.05)
    assert phase_error == pytest.approx(-3, abs=0.5)


def test_balance_quadrature_error():
    t = times(30e-9)
    outp = tone(t, 0.3, 10)
    outn = tone(t, 0.3, 100)
    imbalance, phase_error = balance(t, outp, outn, F_OUT, 5e-9, 25e-9)
    assert imbalance == pytest.approx(0, abs=0.05)
    assert phase_error == pytest.approx(90, abs=0.5)


@pytest.mark.parametrize("worse", ["outp", "outn"])
def test_spur_worse_side(worse):
    t = times(30e-9)
    levels = {"outp": -30, "outn": -40} if worse == "outp" else {"outp": -40, "outn": -30}
    outp = 0.9 + tone(t, 0.3, 0) + tone(t, 0.3 * 10 ** (levels["outp"] / 20), 70, F_IN)
    outn = 0.9 - tone(t, 0.3, 0) + tone(t, 0.3 * 10 ** (levels["outn"] / 20), 70, F_IN)
    assert spur(t, outp, outn, F_IN, 5e-9, 25e-9) == pytest.approx(-30, abs=0.05)


# WAKE-UP

def test_settle_exponential_growth():
    t = times(250e-9)
    full, constant = 120e-9, 20e-9
    envelope = 0.3 * np.minimum(1, np.exp((t - full) / constant))
    x = 0.9 + envelope * np.cos(OMEGA * t + 0.5)
    expected = full - constant * math.log(10 ** (1 / 20))
    assert settle_time(t, x, F_OUT, 0, 250e-9) == pytest.approx(expected, abs=0.3e-9)


def test_settle_phase_step():
    t = times(250e-9)
    step = 150e-9
    x = 0.9 + 0.3 * np.cos(OMEGA * t + np.where(t < step, 0, math.radians(60)))
    half_window = 2 / F_OUT
    moment = 20e-9 + settle_time(t, x, F_OUT, 20e-9, 250e-9)
    assert step - 0.1e-9 <= moment <= step + half_window


def test_settle_still_growing_fails():
    t = times(250e-9)
    x = 0.3 * np.exp((t - 250e-9) / 20e-9) * np.cos(OMEGA * t)
    with pytest.raises(MeasurementError):
        settle_time(t, x, F_OUT, 0, 250e-9)


def test_settle_small_final_amplitude_fails():
    t = times(250e-9)
    with pytest.raises(MeasurementError):
        settle_time(t, tone(t, 0.005, 0), F_OUT, 0, 250e-9)


# START-UP

def test_steady_sine_started():
    t = times(300e-9)
    started, amplitude = steady(t, 0.9 + tone(t, 0.3, 0), 300e-9)
    assert started
    assert amplitude == pytest.approx(0.3, rel=5e-3)


def test_growing_sine_not_started():
    t = times(300e-9)
    envelope = 0.3 * 10 ** (3 / 20 * (t - 250e-9) / 50e-9)
    started, amplitude = steady(t, 0.9 + envelope * np.cos(OMEGA * t), 300e-9)
    assert not started
    assert 0.3 < amplitude < 0.3 * 10 ** (3 / 20)


def test_tiny_sine_not_started():
    t = times(300e-9)
    started, amplitude = steady(t, 0.9 + tone(t, 0.01, 0), 300e-9)
    assert not started
    assert amplitude == pytest.approx(0.01, rel=5e-3)


# WORST CASE

def test_worst_magnitude_either_order():
    # exact: each picks one of the values given
    assert worst_magnitude([-3, 2]) == -3
    assert worst_magnitude([2, -3]) == -3
    assert worst_magnitude([3, -2]) == 3
    assert worst_magnitude([-2, 3]) == 3


def test_smallest_either_order():
    assert smallest([-1.5, 2]) == -1.5
    assert smallest([2, -1.5]) == -1.5


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_of_bad_list_fails(values):
    with pytest.raises(MeasurementError):
        worst_magnitude(values)
    with pytest.raises(MeasurementError):
        smallest(values)
