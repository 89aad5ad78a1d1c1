import math
from pathlib import Path

import numpy as np

POINTS_PER_NS = 200
MIN_ROWS = 10


class MeasurementError(ValueError):
    pass


# READING

def read_wrdata(path, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, the first being the scale."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    names = lines[0][1]
    if names[0] != scale:
        raise MeasurementError(f"{path}: the header must start with {scale}, not {names[0]!r}")
    if len(names) < 2 or len(set(names)) != len(names):
        raise MeasurementError(f"{path}: the header needs distinct vector names after time: {names}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from error
    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} are needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise MeasurementError(f"{path}: a value that is not finite in data row {row + 1}")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0))
        raise MeasurementError(f"{path}: {scale} does not increase after data row {row + 1}")
    return {name: table[:, column] for column, name in enumerate(names)}


# CHECKS

def _signal(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 2:
        raise MeasurementError(f"time and signal must be 1-D of equal length, got {t.shape} and {x.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must increase strictly")
    return t, x


def _window(t, t0, t1):
    if not t0 < t1:
        raise MeasurementError(f"empty window {t0:g} to {t1:g} s")

    # Allow for the rounding of time to nine digits in wrdata, so a window may end exactly at tstop.
    slack = 1e-8 * abs(t[-1])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasurementError(f"window {t0:g} to {t1:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")


def _positive(f):
    if not (math.isfinite(f) and f > 0):
        raise MeasurementError(f"frequency must be positive, got {f}")


# RESAMPLING

def uniform(t, x, t0, t1, points_per_ns=POINTS_PER_NS):
    """Linear resampling on a uniform grid from t0 to t1, both ends included."""
    t, x = _signal(t, x)
    _window(t, t0, t1)
    count = max(2, round((t1 - t0) * 1e9 * points_per_ns) + 1)
    grid = np.linspace(t0, t1, count)
    return grid, np.interp(grid, t, x)


def _whole_periods(t, x, f, t0, t1, least):
    """The checked waveform and the number of whole periods of f in the window."""
    t, x = _signal(t, x)
    _positive(f)
    _window(t, t0, t1)
    periods = math.floor((t1 - t0) * f + 1e-9)
    if periods < least:
        raise MeasurementError(f"window of {t1 - t0:g} s holds {periods} periods at {f:g} Hz, at least {least} are needed")
    return t, x, periods


def _period_grid(t, x, f, t0, periods):
    # Sample a whole number of periods with the end point left out, so the plain sum is an exact DFT bin.
    per_period = max(16, math.ceil(POINTS_PER_NS * 1e9 / f))
    grid = t0 + np.arange(periods * per_period) / (per_period * f)
    return grid, np.interp(grid, t, x)


# SPECTRAL

def phasor(t, x, f, t0, t1):
    """Peak phasor A of the tone at f, with x = |A| cos(2 pi f t + angle(A)) in absolute time."""
    t, x, periods = _whole_periods(t, x, f, t0, t1, 2)
    grid, samples = _period_grid(t, x, f, t0, periods)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * f * grid)))


def _rising(samples):
    """Indices just before each rising crossing of the mean."""
    samples = samples - samples.mean()
    return samples, np.flatnonzero((samples[:-1] < 0) & (samples[1:] >= 0))


def frequency(t, x, t0, t1):
    """Frequency from the interpolated rising crossings of x about its mean."""
    grid, samples = uniform(t, x, t0, t1)
    samples, rising = _rising(samples)
    if len(rising) < 3:
        raise MeasurementError(f"{len(rising)} rising crossings from {t0:g} to {t1:g} s, at least 3 are needed")
    before, after = samples[rising], samples[rising + 1]
    step = grid[1] - grid[0]
    crossings = grid[rising] - before * step / (after - before)
    return float((len(crossings) - 1) / (crossings[-1] - crossings[0]))


def _degrees(value):
    """Wrap an angle in degrees into (-180, 180]."""
    wrapped = math.fmod(value, 360.0)
    if wrapped <= -180:
        wrapped += 360
    elif wrapped > 180:
        wrapped -= 360
    return wrapped


# FIGURES

def tones(t, x, f_in, t0, t1, span=4):
    """Largest tone of x that is no harmonic of f_in, in dB against the tone at 2 f_in, and its frequency.

    The window holds a whole number of input periods and is shaped by a periodic Hann window, so
    each harmonic of f_in falls on a bin and spreads only into its two neighbours. Those three bins
    are left out about every harmonic, and the rest are searched up to span times the carrier.
    """
    t, x, periods = _whole_periods(t, x, f_in, t0, t1, 8)
    grid, samples = _period_grid(t, x, f_in, t1 - periods / f_in, periods)
    shaped = (samples - samples.mean()) * (0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(grid)) / len(grid)))
    spectrum = np.abs(np.fft.rfft(shaped))

    carrier = spectrum[2 * periods]
    if carrier == 0:
        raise MeasurementError(f"no carrier at {2 * f_in:g} Hz")
    bins = np.arange(min(len(spectrum), 2 * span * periods + 1))
    distance = np.abs((bins + periods // 2) % periods - periods // 2)
    others = bins[distance > 1]
    worst = others[np.argmax(spectrum[others])]
    level = max(spectrum[worst], 1e-300 * carrier)
    return 20 * math.log10(level / carrier), worst * f_in / periods


def lock(t, outp, outn, f_in, t_end, window=100e-9, drift_max_deg=5, floor_v=0.05, tone_max_dbc=-40):
    """Lock of outp - outn to 2 f_in over the last window before t_end, amplitude in differential peak volts.

    Locked means the crossings count 2 f_in, the phase against the input's second harmonic holds
    still over four sub-windows, and no tone other than a harmonic of f_in comes within 40 dB of the
    carrier. Near the lower edge the oscillator can keep its own tone beside a strong forced carrier:
    the crossings then follow the carrier, and a sub-window as long as the beat period hides the
    beat from the phase test, so only the spectrum shows it.
    """
    t, outp = _signal(t, outp)
    t, outn = _signal(t, outn)
    _positive(f_in)
    differential = outp - outn
    carrier = 2 * f_in

    # Whole input periods in every window, so no harmonic of f_in leaks into the carrier's phasor.
    quarter = math.floor(window * f_in / 4 + 1e-9)
    if quarter < 1:
        raise MeasurementError(f"window of {window:g} s is shorter than four input periods")
    t0 = t_end - 4 * quarter / f_in

    f_out = frequency(t, differential, t0, t_end)
    amplitude = abs(phasor(t, differential, carrier, t0, t_end))
    tone_dbc, tone_hz = tones(t, differential, f_in, t0, t_end)

    # Sub-windows in absolute time, so the phase is against the input's second harmonic.
    edges = t_end - quarter / f_in * np.arange(4, -1, -1)
    phases = [np.angle(phasor(t, differential, carrier, start, stop)) for start, stop in zip(edges[:-1], edges[1:])]
    drift_deg = float(np.degrees(np.ptp(np.unwrap(phases))))

    locked = (abs(f_out / carrier - 1) <= 0.002 and drift_deg < drift_max_deg and amplitude > floor_v
              and tone_dbc < tone_max_dbc)
    return {"locked": bool(locked), "f_out": f_out, "drift_deg": drift_deg, "amplitude": amplitude,
            "tone_dbc": tone_dbc, "tone_hz": tone_hz}


# LOCK ENDINGS
# Beyond an edge of the lock range the output ends its lock in one of three ways, looked for in this order:
# a phase slip, a slow oscillation of the envelope, and the oscillator's own tone beside the forced carrier.

# No tone weaker than the carrier can turn their sum by more than 90 degrees either way, so a phase span
# beyond half a cycle means the phase runs away (Adler's beat) rather than wobbles.
SLIP_DEG = 180.0

# The carrier is read over each input period, so that a slip's fastest turn unwraps without a lost cycle
# (a phase turning at 300 MHz moves about 90 degrees a period). The unwrapped phase is then averaged over 12
# periods (9.8 ns at 1.22 GHz in), which takes out the wobble of a tone 100 MHz or more from the carrier and
# keeps a slip.
SMOOTH_PERIODS = 12

# The own tone lies near the free-running frequency, so beyond an edge it beats with the carrier at about the
# edge's distance from that frequency (128 MHz or more at the sign-off corners of this design). The envelope's
# own oscillation is looked for below 100 MHz, where an own tone would be read as one, and at two cycles in the
# window or more, since a slower change is a drift.
ENVELOPE_MAX_HZ = 100e6
ENVELOPE_MIN_CYCLES = 2

# A tone is counted from 40 dB under the carrier, the lock measure's limit. An envelope whose depth is 2 %
# puts its two sidebands at that level.
TONE_DBC = -40.0
ENVELOPE_DEPTH = 2 * 10 ** (TONE_DBC / 20)

# Close to an edge the own tone can still be dying away after 250 ns, the lock bench's run. Its level is
# therefore also read over the last third of the window (over 300 ns, the lock bench's own 100 ns), and only
# a tone still within 40 dB of the carrier there is an own tone.
LAST_FRACTION = 1 / 3

# The envelope band from two cycles in the window must start well below 100 MHz, and the averaged phase needs
# many averaging lengths, so the window holds at least 120 input periods (98 ns at 1.22 GHz in).
LEAST_PERIODS = 120


def carrier_track(t, x, f_in, t0, t1):
    """Phasor of the carrier at 2 f_in over each whole input period up to t1, with each period's middle.

    Every phase is against the input's second harmonic in absolute time, as phasor gives it.
    """
    t, x, periods = _whole_periods(t, x, f_in, t0, t1, 1)
    grid, samples = _period_grid(t, x, f_in, t1 - periods / f_in, periods)
    grid, samples = grid.reshape(periods, -1), samples.reshape(periods, -1)
    phasors = 2 * np.mean(samples * np.exp(-4j * np.pi * f_in * grid), axis=1)
    return grid[:, 0] + 0.5 / f_in, phasors


def phase_span(phasors, smooth=SMOOTH_PERIODS):
    """Span in degrees of the unwrapped phase of per-period phasors after a moving mean over smooth of them."""
    phasors = np.asarray(phasors, dtype=complex)
    if len(phasors) < smooth:
        raise MeasurementError(f"{len(phasors)} periods cannot be averaged over {smooth}")
    if np.any(np.abs(phasors) == 0):
        raise MeasurementError("the carrier vanishes in an input period, so its phase is not defined")
    track = np.convolve(np.unwrap(np.angle(phasors)), np.ones(smooth) / smooth, mode="valid")
    return float(np.degrees(np.ptp(track)))


def envelope_oscillation(times, amplitudes, least_hz, most_hz):
    """Main frequency of the envelope from least_hz to most_hz, and its depth there.

    A straight line is taken out first. The frequency is the peak of the Hann-windowed spectrum, padded
    sixteen times, and the depth is the peak of a sine fitted there with the line, over the mean.
    """
    times, amplitudes = np.asarray(times, dtype=float), np.asarray(amplitudes, dtype=float)
    centred = times - times.mean()
    line = np.polyfit(centred, amplitudes, 1)
    if not line[1] > 0:
        raise MeasurementError(f"the envelope's mean of {line[1]:g} V is not above 0")
    rest = amplitudes - np.polyval(line, centred)
    count = len(times)
    size = 16 * count
    spectrum = np.abs(np.fft.rfft(rest * np.hanning(count), size))
    frequencies = np.fft.rfftfreq(size, times[1] - times[0])
    band = np.flatnonzero((frequencies >= least_hz) & (frequencies <= most_hz))
    if not len(band):
        raise MeasurementError(f"no envelope frequency from {least_hz:g} to {most_hz:g} Hz")
    frequency = float(frequencies[band[np.argmax(spectrum[band])]])

    angle = 2 * np.pi * frequency * centred
    design = np.column_stack((np.ones(count), centred, np.cos(angle), np.sin(angle)))
    (mean, _, cosine, sine), *_ = np.linalg.lstsq(design, amplitudes, rcond=None)
    return frequency, float(math.hypot(cosine, sine) / mean)


def lock_end_kind(span_deg, depth, tone_dbc):
    """How lock ends, from the phase span, the envelope's depth and the strongest non-harmonic tone at the window's end."""
    for name, value in (("phase span", span_deg), ("envelope depth", depth), ("tone level", tone_dbc)):
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise MeasurementError(f"the {name} {value!r} is not a number")
    if span_deg >= SLIP_DEG:
        return "phase slip"
    if depth >= ENVELOPE_DEPTH:
        return "envelope oscillation"
    if tone_dbc >= TONE_DBC:
        return "own tone"
    return "locked"


def lock_end(t, outp, outn, f_in, t0, t1):
    """How lock of outp - outn to 2 f_in ends over the whole input periods from t0 to t1.

    Gives the kind with the carrier's mean peak amplitude (V), the span of its averaged phase (degrees),
    the envelope's main frequency (Hz) and depth (ratio), the strongest non-harmonic tone's offset from the
    carrier (Hz, positive above it) and level (dBc), and that level over the window's last third (dBc).
    """
    t, outp = _signal(t, outp)
    t, outn = _signal(t, outn)
    differential = outp - outn
    t, differential, periods = _whole_periods(t, differential, f_in, t0, t1, LEAST_PERIODS)

    middles, phasors = carrier_track(t, differential, f_in, t0, t1)
    amplitudes = np.abs(phasors)
    span = phase_span(phasors)
    least = ENVELOPE_MIN_CYCLES / (periods / f_in)
    envelope_hz, depth = envelope_oscillation(middles, amplitudes, least, ENVELOPE_MAX_HZ)
    tone_dbc, tone_hz = tones(t, differential, f_in, t0, t1)
    last_dbc, _ = tones(t, differential, f_in, t1 - math.floor(periods * LAST_FRACTION) / f_in, t1)
    return {"kind": lock_end_kind(span, depth, last_dbc), "amplitude": float(amplitudes.mean()), "phase_span_deg": span,
            "envelope_hz": envelope_hz, "depth": depth, "tone_offset_hz": float(tone_hz - 2 * f_in), "tone_dbc": tone_dbc,
            "tone_last_dbc": last_dbc, "periods": periods}


def swing(t, x, f, t0, t1):
    """Peak volts of the tone at f."""
    return abs(phasor(t, x, f, t0, t1))


def balance(t, outp, outn, f, t0, t1):
    """Amplitude ratio outp/outn in dB and the departure of their phase difference from 180 degrees."""
    positive = phasor(t, outp, f, t0, t1)
    negative = phasor(t, outn, f, t0, t1)
    if positive == 0 or negative == 0:
        raise MeasurementError(f"no tone at {f:g} Hz on one side")
    imbalance_db = 20 * math.log10(abs(positive) / abs(negative))
    phase_error_deg = _degrees(math.degrees(np.angle(positive / negative)) - 180)
    return imbalance_db, phase_error_deg


def spur(t, outp, outn, f_in, t0, t1):
    """The f_in tone against the 2 f_in carrier in dBc, on the worse side."""
    levels = []
    for side in (outp, outn):
        carrier = abs(phasor(t, side, 2 * f_in, t0, t1))
        if carrier == 0:
            raise MeasurementError(f"no carrier at {2 * f_in:g} Hz")
        levels.append(20 * math.log10(max(abs(phasor(t, side, f_in, t0, t1)), 1e-300) / carrier))
    return max(levels)


def settle_time(t, x, f, t_start, t_end, amp_db=1.0, phase_deg=10.0, cycles=4):
    """Time from t_start until the tone at f stays within amp_db and phase_deg of its final value (0 if always inside)."""
    t, x = _signal(t, x)
    _positive(f)
    _window(t, t_start, t_end)
    final = phasor(t, x, f, t_end - 10e-9, t_end)
    if abs(final) < 0.01:
        raise MeasurementError(f"final amplitude of {abs(final) * 1e3:.3g} mV is below 10 mV")

    periods = math.floor((t_end - t_start) * f + 1e-9)
    if periods < cycles:
        raise MeasurementError(f"{periods} periods from t_start to t_end, at least {cycles} are needed")
    grid, samples = _period_grid(t, x, f, t_start, periods)
    length = cycles * (len(grid) // periods)

    # Sliding phasor by a running sum, stamped at the middle of its window.
    products = np.concatenate(([0], np.cumsum(samples * np.exp(-2j * np.pi * f * grid))))
    running = 2 * (products[length:] - products[:-length]) / length
    middle = grid[: len(running)] + 0.5 * length * (grid[1] - grid[0])

    ratio = running / final
    with np.errstate(divide="ignore"):
        amplitude_error = np.abs(20 * np.log10(np.abs(ratio)))
    phase_error = np.abs(np.degrees(np.angle(ratio)))
    outside = np.flatnonzero(~((amplitude_error <= amp_db) & (phase_error <= phase_deg)))
    if len(outside) and outside[-1] == len(running) - 1:
        raise MeasurementError(f"the tone at {f:g} Hz is not inside {amp_db} dB and {phase_deg} degrees by {t_end:g} s")
    if not len(outside):
        return 0.0
    return float(middle[outside[-1]] - t_start)


def steady(t, x, t_end, window=50e-9, tol_db=1.0, floor_v=0.02):
    """Whether the cycle-by-cycle amplitude over the last window is steady, and its mean."""
    grid, samples = uniform(t, x, t_end - window, t_end)
    samples, rising = _rising(samples)
    if len(rising) < 3:
        return False, float(np.ptp(samples) / 2)

    amplitudes = np.array([np.ptp(samples[start:stop + 1]) / 2 for start, stop in zip(rising[:-1], rising[1:])])
    mean = float(amplitudes.mean())
    if mean <= floor_v or np.any(amplitudes <= 0):
        return False, mean
    spread = np.abs(20 * np.log10(amplitudes / mean))
    return bool(np.all(spread <= tol_db)), mean


# WORST CASE

def _values(values):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"a value that is not a number: {error}") from error
    if not values:
        raise MeasurementError("no values to pick from")
    if any(math.isnan(value) for value in values):
        raise MeasurementError(f"NaN among the values {values}")
    return values


def worst_magnitude(values):
    """The signed value of largest magnitude."""
    return max(_values(values), key=abs)


def smallest(values):
    return min(_values(values))
