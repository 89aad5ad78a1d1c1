import argparse
import math
import sys

import numpy as np

from . import measure
from .bench import MACRO, SEARCH_STEP, BenchError, Fixture, guarded, show, simulate

STEP_FIXTURE = Fixture(MACRO.files + ("benches/source_step.sp",), MACRO.outputs)
TANK = ("v(xdut.v1)", "v(xdut.v2)")
# The free run is steady by about 90 ns at the slowest corner. 50 uA is 5 % of M1's tail, small enough
# that the locked or free-running state stays where it was.
STEP_AT = 200e-9
STOP = 350e-9
STEP = 50e-6
# The ring is read from the step to SETTLED before the end, and the last SETTLED gives its final value.
SETTLED = 30e-9
# Grid of the fit, then a finer one about its best point
FREQUENCIES = np.arange(0.0, 1.0e9 + 1, 5e6)
DECAYS = np.geomspace(1e6, 2e10, 240)


def ring(time, envelope, settled=SETTLED):
    """Frequency, decay rate and damping ratio of the ring in envelope after time[0], by a damped-sine fit.

    envelope rings about its mean over the last settled seconds. The fit is exp(-decay t) (a cos 2 pi f t +
    b sin 2 pi f t) by least squares, over a grid of f and decay and then a finer one; f of 0 is a plain
    exponential, which gives a damping of 1. Returns frequency_hz, decay, damping, rms and span (the ring's
    peak-to-peak), all in the units of time and envelope.
    """
    time, envelope = np.asarray(time, dtype=float), np.asarray(envelope, dtype=float)
    if time.ndim != 1 or envelope.shape != time.shape or len(time) < 20:
        raise BenchError("a ring needs at least 20 samples of envelope, as many as of time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(envelope)) and np.all(np.diff(time) > 0)):
        raise BenchError("a ring needs finite samples over increasing time")
    tail = time >= time[-1] - settled
    if np.count_nonzero(tail) < 3 or np.count_nonzero(~tail) < 10:
        raise BenchError(f"a ring of {time[-1] - time[0]:.3g} s is too short for {settled:.3g} s of settling")
    t = time[~tail] - time[0]
    y = envelope[~tail] - float(np.mean(envelope[tail]))
    span = float(np.ptp(y))
    if not span > 0:
        raise BenchError("the envelope does not move after the step")

    def error(frequency, decay):
        basis = np.exp(-decay * t)[:, None] * np.stack([np.cos(2 * np.pi * frequency * t),
                                                         np.sin(2 * np.pi * frequency * t)], axis=1)
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return float(np.sum((basis @ coefficients - y) ** 2))

    def search(frequencies, decays):
        return min((error(f, d), f, d) for f in frequencies for d in decays)

    _, frequency, decay = search(FREQUENCIES, DECAYS[::4])
    _, frequency, decay = search(np.clip(frequency + np.arange(-10e6, 10.1e6, 1e6), 0, None),
                                 decay * np.geomspace(0.7, 1.4, 41))
    residual, frequency, decay = search([frequency], decay * np.geomspace(0.95, 1.05, 21))
    omega = 2 * np.pi * frequency
    return dict(frequency_hz=float(frequency), decay=float(decay), damping=float(decay / math.hypot(decay, omega)),
                rms=math.sqrt(residual / len(t)), span=span)


def step(arguments):
    """A free run of the code from the enable edge, a step out of s1, and the envelope mode's ring."""
    params = dict(code=arguments.code, ain=0, en0=0, ton=5e-9, istep=STEP, tstep=STEP_AT)
    waves = simulate("step", STOP, params, list(TANK), save_from=STEP_AT - 80e-9, step=SEARCH_STEP, fixture=STEP_FIXTURE)
    time = waves["time"]
    tank = waves[TANK[0]] - waves[TANK[1]]
    carrier = measure.frequency(time, tank, STEP_AT - 50e-9, STEP_AT - 5e-9)
    period = 1 / carrier
    starts = np.arange(STEP_AT - 70e-9, STOP - 2 * period, period)
    envelope = np.array([abs(measure.phasor(time, tank, carrier, start, start + 2 * period)) for start in starts])
    centres = starts + period
    before = centres < STEP_AT - period
    found = ring(centres[centres > STEP_AT + period], envelope[centres > STEP_AT + period])
    show("band_code", arguments.code)
    show("f0_ghz", carrier / 1e9)
    show("amplitude_v", float(np.mean(envelope[before])))
    show("ring_mhz", found["frequency_hz"] / 1e6)
    show("damping", found["damping"])
    show("fit_rms_mv", found["rms"] * 1e3)
    show("ring_span_mv", found["span"] * 1e3)


def main():
    parser = argparse.ArgumentParser(description="The envelope mode of M1's source node, from a current step out of s1 in a free run.")
    parser.add_argument("--code", type=int, choices=range(4), required=True)
    return guarded(step, parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
