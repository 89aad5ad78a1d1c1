import math

import numpy as np
import pytest

from sasilo import measure
from sasilo.measure import MeasurementError, lock_end, lock_end_kind

F_IN = 1.14e9
F_OUT = 2 * F_IN
STOP = 400e-9
START = 100e-9
BIN = F_IN / math.floor((STOP - START) * F_IN)


def times(stop=STOP, seed=3):
    """Non-uniform steps of 1 to 3 ps, as a transient writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 3e-12, int(stop / 2e-12) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.5e-12], stop)


def sides(differential):
    return 0.9 + differential / 2, 0.9 - differential / 2


def carrier(t, amplitude=0.48, phase=None, envelope=None):
    phase = math.radians(25) if phase is None else phase
    scale = 1 if envelope is None else envelope
    return amplitude * scale * np.cos(2 * math.pi * F_OUT * t + phase)


def own_tone(t, offset, dbc, amplitude=0.48):
    return amplitude * 10 ** (dbc / 20) * np.cos(2 * math.pi * (F_OUT + offset) * t - 1.1)


def adler_phase(t, detuning, half_range):
    """Phase of an oscillator detuned by detuning (Hz) beyond a lock of half_range (Hz), from Adler's equation."""
    beat = math.sqrt(detuning ** 2 - half_range ** 2)
    angle = math.pi * beat * t
    phase = 2 * np.arctan2(half_range * np.cos(angle) + beat * np.sin(angle), detuning * np.cos(angle))
    return np.unwrap(phase), beat


# KINDS ON SIGNALS WITH KNOWN ANSWERS

def test_locked_carrier_with_input_harmonics():
    t = times()
    spur = 0.48 * 10 ** (-50 / 20) * np.cos(2 * math.pi * F_IN * t)
    third = 0.05 * np.cos(2 * math.pi * 3 * F_IN * t + 0.4)
    found = lock_end(t, *sides(carrier(t) + spur + third), F_IN, START, STOP)
    assert found["kind"] == "locked"
    assert found["amplitude"] == pytest.approx(0.48, rel=1e-3)
    assert found["phase_span_deg"] < 0.1
    assert found["depth"] < 1e-3
    assert found["tone_dbc"] < -80


@pytest.mark.parametrize("offset, dbc, span", [(-160e6, -12.0, 5), (190e6, -14.0, 5), (175e6, -1.0, 30)])
def test_own_tone_beside_a_held_carrier(offset, dbc, span):
    # Even 1 dB under the carrier the tone turns the carrier's phase by less than 90 degrees either way
    # (63 degrees), and the average over 12 periods takes most of that wobble out.
    t = times()
    found = lock_end(t, *sides(carrier(t) + own_tone(t, offset, dbc)), F_IN, START, STOP)
    assert found["kind"] == "own tone"
    assert found["tone_offset_hz"] == pytest.approx(offset, abs=BIN)
    assert found["tone_dbc"] == pytest.approx(dbc, abs=1.5)
    assert found["tone_last_dbc"] == pytest.approx(dbc, abs=1.5)
    assert found["phase_span_deg"] < span
    assert found["depth"] < measure.ENVELOPE_DEPTH


def test_own_tone_dying_away_is_locked():
    # The case 5 MHz beyond ff_hot's high edge: the tone falls by about 8.3 dB every 100 ns, so it reads
    # about -38 dBc over the whole window but -47.5 dBc over its last 100 ns.
    t = times()
    decay = 100e-9 / (8.3 / (20 * math.log10(math.e)))
    level = 10 ** (-26.8 / 20) * np.exp(-(t - START) / decay)
    found = lock_end(t, *sides(carrier(t) + level * own_tone(t, -197e6, 0.0)), F_IN, START, STOP)
    assert found["kind"] == "locked"
    assert found["tone_offset_hz"] == pytest.approx(-197e6, abs=BIN)
    assert found["tone_dbc"] > measure.TONE_DBC
    assert found["tone_last_dbc"] == pytest.approx(-26.8 - 8.3 * 2.5, abs=1.5)


def test_own_tone_growing_is_an_own_tone():
    # The same tone the other way round in time, so that it ends 20 dB stronger than it starts.
    t = times()
    decay = 100e-9 / (8.3 / (20 * math.log10(math.e)))
    level = 10 ** (-54.4 / 20) * np.exp((t - START) / decay)
    found = lock_end(t, *sides(carrier(t) + level * own_tone(t, -197e6, 0.0)), F_IN, START, STOP)
    assert found["kind"] == "own tone"
    assert found["tone_last_dbc"] == pytest.approx(-54.4 + 8.3 * 2.5, abs=1.5)


def test_tone_stronger_than_the_carrier_slips():
    t = times()
    found = lock_end(t, *sides(carrier(t) + own_tone(t, -160e6, 3.0)), F_IN, START, STOP)
    assert found["kind"] == "phase slip"
    assert found["tone_offset_hz"] == pytest.approx(-160e6, abs=BIN)
    assert found["tone_dbc"] == pytest.approx(3.0, abs=1.5)


@pytest.mark.parametrize("frequency, depth", [(16e6, 0.06), (40e6, 0.12)])
def test_envelope_oscillation(frequency, depth):
    t = times()
    envelope = 1 + depth * np.cos(2 * math.pi * frequency * t + 0.7)
    found = lock_end(t, *sides(carrier(t, envelope=envelope)), F_IN, START, STOP)
    assert found["kind"] == "envelope oscillation"
    assert found["envelope_hz"] == pytest.approx(frequency, rel=0.03)
    assert found["depth"] == pytest.approx(depth, rel=0.03)
    assert found["phase_span_deg"] < 0.5
    assert abs(found["tone_offset_hz"]) == pytest.approx(frequency, abs=BIN)
    assert found["tone_dbc"] == pytest.approx(20 * math.log10(depth / 2), abs=1.5)


def test_envelope_oscillation_ahead_of_an_own_tone():
    # The case at ff_hot's low edge: a slow envelope with the own tone 14 dB under the carrier beside it.
    t = times()
    envelope = 1 + 0.06 * np.cos(2 * math.pi * 16e6 * t)
    found = lock_end(t, *sides(carrier(t, envelope=envelope) + own_tone(t, 156e6, -14)), F_IN, START, STOP)
    assert found["kind"] == "envelope oscillation"
    assert found["envelope_hz"] == pytest.approx(16e6, rel=0.03)
    assert found["depth"] == pytest.approx(0.06, rel=0.05)
    assert found["tone_offset_hz"] == pytest.approx(156e6, abs=BIN)
    assert found["tone_dbc"] == pytest.approx(-14, abs=1.5)


def test_envelope_drift_is_not_an_oscillation():
    t = times()
    envelope = 1 + 0.1 * (t - START) / (STOP - START)
    found = lock_end(t, *sides(carrier(t, envelope=envelope)), F_IN, START, STOP)
    assert found["kind"] == "locked"
    assert found["depth"] < 0.002


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_slip_at_adler_beat(sign):
    # 5 MHz beyond a half range of 150 MHz the beat is sqrt(155^2 - 150^2) = 39.05 MHz, so the phase runs
    # through about 11.7 cycles in 300 ns whichever way it turns.
    t = times()
    phase, beat = adler_phase(t, 155e6, 150e6)
    found = lock_end(t, *sides(carrier(t, phase=sign * phase)), F_IN, START, STOP)
    assert beat == pytest.approx(39.05e6, rel=1e-3)
    expected = 360 * beat * (STOP - START - measure.SMOOTH_PERIODS / F_IN)
    assert found["kind"] == "phase slip"
    assert found["phase_span_deg"] == pytest.approx(expected, abs=360)
    assert found["tone_offset_hz"] == pytest.approx(sign * beat, abs=BIN)


def test_slow_slip_of_less_than_a_cycle():
    # A beat of 2 MHz turns the averaged phase by 0.58 of a cycle in 300 ns, short of a whole one.
    t = times()
    found = lock_end(t, *sides(carrier(t, phase=2 * math.pi * 2e6 * t)), F_IN, START, STOP)
    assert found["kind"] == "phase slip"
    assert found["phase_span_deg"] == pytest.approx(360 * 2e6 * (STOP - START - measure.SMOOTH_PERIODS / F_IN), abs=2)


# PRECEDENCE AND THRESHOLDS

@pytest.mark.parametrize("values, kind", [
    ((400.0, 0.3, 2.0), "phase slip"),
    ((179.0, 0.3, 2.0), "envelope oscillation"),
    ((3.0, 0.021, -10.0), "envelope oscillation"),
    ((3.0, 0.019, -10.0), "own tone"),
    ((3.0, 0.019, -39.0), "own tone"),
    ((3.0, 0.019, -41.0), "locked"),
])
def test_kind_precedence(values, kind):
    assert lock_end_kind(*values) == kind


@pytest.mark.parametrize("dbc, kind", [(-34, "own tone"), (-46, "locked")])
def test_own_tone_either_side_of_forty_db(dbc, kind):
    t = times()
    found = lock_end(t, *sides(carrier(t) + own_tone(t, 170e6, dbc)), F_IN, START, STOP)
    assert found["kind"] == kind


@pytest.mark.parametrize("depth, kind", [(0.04, "envelope oscillation"), (0.01, "locked")])
def test_envelope_either_side_of_two_percent(depth, kind):
    t = times()
    envelope = 1 + depth * np.cos(2 * math.pi * 25e6 * t)
    found = lock_end(t, *sides(carrier(t, envelope=envelope)), F_IN, START, STOP)
    assert found["kind"] == kind
    assert found["depth"] == pytest.approx(depth, rel=0.05)


# GARBLED AND MISSING INPUT

def test_short_window_fails():
    t = times(200e-9)
    with pytest.raises(MeasurementError):
        lock_end(t, *sides(carrier(t)), F_IN, 120e-9, 200e-9)


def test_window_outside_the_data_fails():
    t = times(300e-9)
    with pytest.raises(MeasurementError):
        lock_end(t, *sides(carrier(t)), F_IN, START, STOP)


def test_not_finite_fails():
    t = times()
    outp, outn = sides(carrier(t))
    outn[len(t) // 2] = np.nan
    with pytest.raises(MeasurementError):
        lock_end(t, outp, outn, F_IN, START, STOP)


def test_unequal_lengths_fail():
    t = times()
    outp, outn = sides(carrier(t))
    with pytest.raises(MeasurementError):
        lock_end(t, outp, outn[:-5], F_IN, START, STOP)


def test_missing_side_fails():
    t = times()
    outp, _ = sides(carrier(t))
    with pytest.raises(MeasurementError):
        lock_end(t, outp, None, F_IN, START, STOP)


def test_no_carrier_fails():
    t = times()
    with pytest.raises(MeasurementError):
        lock_end(t, np.zeros_like(t), np.zeros_like(t), F_IN, START, STOP)


def test_time_backwards_fails():
    t = times()
    outp, outn = sides(carrier(t))
    t = t.copy()
    t[1000], t[1001] = t[1001], t[1000]
    with pytest.raises(MeasurementError):
        lock_end(t, outp, outn, F_IN, START, STOP)


@pytest.mark.parametrize("values", [(math.nan, 0.0, -50.0), (0.0, "deep", -50.0), (0.0, 0.0, None)])
def test_kind_of_garbled_figures_fails(values):
    with pytest.raises(MeasurementError):
        lock_end_kind(*values)
