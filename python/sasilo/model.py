import argparse
import json
import math
import os
import sys

import numpy as np

from . import bench, measure, pinet, tank
from .bench import CENTRE, LOCK_STOP, MACRO, ROOT, SEARCH, SEARCH_STEP, BenchError, Fixture, show

OSDI = ROOT / "build/model/sasilo.osdi"
NOMINAL_IN = CENTRE / 2
DRIVE = 0.15
SOURCE = 50.0
HOLD = Fixture(MACRO.files + ("benches/hold.sp",), MACRO.outputs)
SHUNT = Fixture(MACRO.files + ("benches/shunt.sp",), MACRO.outputs)
# Shunts from v1 to v2 in units of r_tank. They bring the amplitude down to about half of A0, below the
# 0.6 to 0.7 A0 at which the transistors lose lock at nominal drive.
SHUNTS = (20, 10, 6, 4.5)
# Largest rms error of ln I_osc that the limiter's form may leave over the shunted runs
LIMITER_FIT = 0.03
# The shunted runs reach down to about half of A0 and cannot tell a sharper knee from a larger gain at
# rest, so the knee is held at that of a square law and the gain and the stiffness are fitted.
KNEE = 2.0
TANK = ("v(xdut.v1)", "v(xdut.v2)")
MODEL_STEP = 20e6
# Each edge, the model's and the transistors', to within 2.5 MHz. The transistors' range is then known
# to within 5 MHz, 1.8 % of the narrowest range so far (5.8 % single-sided, 280 MHz) and under a fifth of
# the row's 10 %.
RESOLUTION = 2.5e6
# The model is searched wider than the transistors, so that its own edges are found wherever they are.
MODEL_SEARCH = (1.90e9, 3.10e9)
# The loop's phase slope is read over +-1 % of f0, about one AC step of the band on each side of it.
LOOP_SPAN = 0.01
# M1's loop is fitted over f0 +- 20 %, which holds every lock edge so far (within 8 % of f0) and the image
# of the own tone about the carrier at each edge (within 16 %).
LOOP_BAND = 0.2
# Bounds of the two sections, in resonance over f0 and in Q. The second stands for the network's other
# poles and sits on its bounds at every corner, where it is a broad background over the band.
SECTION_RESONANCE = (0.7, 1.6)
SECTION_Q = (0.7, 30.0)
SECTION_START = ((0.99, 5.5), (1.15, 2.0))
# Largest error of the two sections against the loop over the band, as a fraction of its value at f0; the
# runs so far leave 0.06 to 0.09
LOOP_FIT = 0.12


# BLOCK RUNS

def code_frequencies(verbose):
    """The band trim of the lock bench, and every code's free-running frequency, steady or not."""
    code, free = bench.trim(verbose, every=True)
    _, _, folder = bench.environment()
    found = {}
    for one in range(4):
        waves = measure.read_wrdata(folder / f"trim{one}.txt")
        time, out = bench.differential(waves)
        found[one] = measure.frequency(time, out, time[-1] - 40e-9, time[-1])
    return code, free, found


def free_running(code, f0, shunt=None):
    """Amplitude, follower gain, output level, M1's current and supply current of the chosen code running free.

    i_osc is M1's fundamental and i_in its part in phase with v1 - v2, which alone balances the loss.
    With a shunt (ohm) the run has a resistor from v1 to v2.
    """
    stop = bench.TRIM_STOP
    _, netlist, _ = bench.environment()
    oscillator = bench.core_devices(netlist, bench.OSCILLATOR[0], bench.OSCILLATOR[1])
    probes = list(MACRO.outputs) + list(TANK) + ["i(vsupply)"] + bench.current_probes(oscillator)
    params = dict(code=code, ain=0, kick=1e-3)
    name, fixture = "free", MACRO
    if shunt is not None:
        params["rshunt"], name, fixture = shunt, f"shunt{round(shunt)}", SHUNT
    waves = bench.simulate(name, stop, params, probes, save_from=stop - 60e-9, fixture=fixture)
    time = waves["time"]
    tank_voltage = waves[TANK[0]] - waves[TANK[1]]
    steady, _ = measure.steady(time, tank_voltage, stop)
    if not steady:
        raise BenchError(f"code {code} is not steady by the end of its free run {name}")
    start = stop - 40e-9
    f_run = measure.frequency(time, tank_voltage, start, stop)
    voltage = measure.phasor(time, tank_voltage, f_run, start, stop)
    current = measure.phasor(time, bench.channel_current(waves, oscillator), f_run, start, stop)
    output = measure.phasor(time, waves[MACRO.outputs[0]] - waves[MACRO.outputs[1]], f_run, start, stop)
    _, common = measure.uniform(time, (waves[MACRO.outputs[0]] + waves[MACRO.outputs[1]]) / 2, start, stop)
    _, supply = measure.uniform(time, -waves["i(vsupply)"], start, stop)
    return dict(amplitude=abs(voltage), follower_gain=abs(output) / abs(voltage), v_out=float(np.mean(common)),
                i_osc=abs(current), i_in=abs((current * np.conj(voltage)).real) / abs(voltage),
                i_supply=float(np.mean(supply)), f_hz=f_run)


def describing_function(code, f0, free, r_tank):
    """M1's in-phase fundamental against the amplitude of v1 - v2, from the free run and the shunted ones."""
    runs = [free] + [free_running(code, f0, shunt=ratio * r_tank) for ratio in SHUNTS]
    return np.array([run["amplitude"] for run in runs]), np.array([run["i_in"] for run in runs])


def resonator(code, f0):
    """The pi network with M1's drain current stamp taken out, as the pair and as M1's own loop see it.

    The pair's current into v1 gives the loaded Q, the passive resonance and the peak of (v1 - v2) / i(v1),
    which the model's output uses. M1 follows its gate, so the model's oscillator is written at the gate:
    M1's loop, from its drain current back to its gate, in two sections over the band, and the pair's current
    at the same gate, as one resonator. Both are scaled to volts of v1 - v2 as M1's own current gives them
    at f0, where the limiter was fitted.
    """
    frequency, z = tank.impedance_matrix("tank", dict(code=code, ain=0), nodes=pinet.NODES)
    y3, _, _ = pinet.passive(z)
    found = tank.resonator(frequency, tank.injected(pinet.impedance(y3)))
    loop, gate, swing = gate_responses(z)
    found["loop_q"] = loop_q(frequency, loop, f0)
    found["sections"], found["loop_misfit"] = loop_sections(frequency, loop, f0)
    found["drive"] = tank.resonator(frequency, referred(frequency, gate, loop, swing, f0))
    return found


def gate_responses(z4):
    """M1's loop, the pair's drive of M1's gate, and v1 - v2 for M1's drain current, with M1 made passive.

    M1's gate-source voltage is v1 - s1 and its drain current flows from v2 into s1; the pair's current
    enters v1.
    """
    z = np.linalg.inv(pinet.without_m1(z4)[0])
    gate, drain, source = 0, 1, 3
    loop = pinet.loop(z4)
    pair = z[:, gate, gate] - z[:, source, gate]
    swing = -z[:, gate, drain] + z[:, gate, source] + z[:, drain, drain] - z[:, drain, source]
    return loop, pair, swing


def value_at(frequency, response, f0):
    return complex(np.interp(f0, frequency, response.real) + 1j * np.interp(f0, frequency, response.imag))


def referred(frequency, pair, loop, swing, f0):
    """The pair's drive of M1's gate in volts of v1 - v2 as M1's own current gives them at f0."""
    frequency, pair = np.asarray(frequency, dtype=float), np.asarray(pair, dtype=complex)
    loop, swing = np.asarray(loop, dtype=complex), np.asarray(swing, dtype=complex)
    if not (pair.shape == loop.shape == swing.shape == frequency.shape and np.all(np.isfinite(pair * loop * swing))):
        raise BenchError("the gate responses must be finite and as long as their frequencies")
    if not frequency[0] <= f0 <= frequency[-1]:
        raise BenchError(f"the gate responses do not reach {f0 / 1e9:.3f} GHz")
    at_loop, at_swing = value_at(frequency, loop, f0), value_at(frequency, swing, f0)
    if not (abs(at_loop) > 0 and abs(at_swing) > 0):
        raise BenchError("M1's loop or its swing is zero at f0")
    scale = at_swing / at_loop
    return abs(scale) * pair


def sections(frequency, poles, weights):
    """Sum of w a / (a + j (omega - omega_k)) over sections with poles -a + j omega_k and weights w."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[:, None]
    decay = -np.asarray(poles).real
    return (decay * np.asarray(weights) / (1j * omega - np.asarray(poles))).sum(axis=1)


def loop_sections(frequency, response, f0, span=LOOP_BAND, steps=3000):
    """Two sections fitted to a loop's response over f0 (1 +- span), scaled to one at f0.

    Each section is a resonance (ratio to f0), a Q and a complex weight. The poles are searched inside
    SECTION_RESONANCE and SECTION_Q, and the weights follow from them by least squares. Returns the sections
    and the largest error against the scaled response over the band.
    """
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape or len(frequency) < 8:
        raise BenchError("the loop's sections need a response as long as its frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response)) and np.all(np.diff(frequency) > 0)):
        raise BenchError("the loop's response must be finite over increasing frequencies")
    low, high = f0 * (1 - span), f0 * (1 + span)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise BenchError(f"the loop's response does not cover {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 8:
        raise BenchError("fewer than 8 points of the loop's response inside its band")
    centre = value_at(frequency, response, f0)
    if not abs(centre) > 0:
        raise BenchError("the loop's response is zero at f0")
    target, band = response[inside] / centre, frequency[inside]
    omega0 = 2 * np.pi * f0

    def bounded(value, bounds, logarithmic=False):
        share = 1 / (1 + math.exp(-value))
        if logarithmic:
            return bounds[0] * (bounds[1] / bounds[0]) ** share
        return bounds[0] + (bounds[1] - bounds[0]) * share

    def unbounded(value, bounds, logarithmic=False):
        share = math.log(value / bounds[0]) / math.log(bounds[1] / bounds[0]) if logarithmic else \
            (value - bounds[0]) / (bounds[1] - bounds[0])
        return math.log(share / (1 - share))

    def poles(point):
        found = []
        for k in range(2):
            ratio = bounded(point[2 * k], SECTION_RESONANCE)
            q = bounded(point[2 * k + 1], SECTION_Q, logarithmic=True)
            found.append(complex(-ratio * omega0 / (2 * q), ratio * omega0))
        return np.array(found)

    def solve(point):
        p = poles(point)
        basis = -p.real[None, :] / (2j * np.pi * band[:, None] - p[None, :])
        weights, *_ = np.linalg.lstsq(basis, target, rcond=None)
        return p, weights, basis @ weights

    def cost(point):
        value = float(np.mean(np.abs(solve(point)[2] - target) ** 2))
        return value if math.isfinite(value) else math.inf

    start = []
    for ratio, q in SECTION_START:
        start += [unbounded(ratio, SECTION_RESONANCE), unbounded(q, SECTION_Q, logarithmic=True)]
    point, _ = simplex(cost, start, size=0.5, steps=steps)
    p, weights, _ = solve(point)
    weights = weights / sections(np.array([f0]), p, weights)[0]
    misfit = float(np.max(np.abs(sections(band, p, weights) - target)))
    found = [dict(ratio=pole.imag / omega0, q=pole.imag / (-2 * pole.real), weight=complex(weight))
             for pole, weight in zip(p, weights)]
    return found, misfit


def loop_q(frequency, response, f0, span=LOOP_SPAN):
    """Q of a response from the slope of its phase at f0, -(f0 / 2) d phase / df, over f0 (1 +- span)."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape or len(frequency) < 3:
        raise BenchError("the loop's Q needs a response as long as its frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response)) and np.all(np.diff(frequency) > 0)):
        raise BenchError("the loop's response must be finite over increasing frequencies")
    low, high = f0 * (1 - span), f0 * (1 + span)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise BenchError(f"the loop's response does not cover {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    phase = np.unwrap(np.angle(response))
    q = -(np.interp(high, frequency, phase) - np.interp(low, frequency, phase)) / (high - low) * f0 / 2
    if not q > 0:
        raise BenchError(f"the loop's phase rises through f0 (Q {q:.3g}), so it is no resonator")
    return float(q)


def injection(code, f_in=NOMINAL_IN, drive=DRIVE, edge=5e-9):
    """The pair's current into v1 held at vdd, with the drive on from the enable edge.

    The resonator is held, so the cascode's current is the injected current alone, and its rise from
    the enable edge gives the bias's wake-up time constant.
    """
    stop = 200e-9
    _, netlist, _ = bench.environment()
    injected = bench.core_devices(netlist, bench.INJECTED[0], bench.INJECTED[1])
    probes = ["v(inp)", "v(inn)", "v(drivep)", "v(driven)"] + bench.current_probes(injected)
    waves = bench.simulate("inject", stop, dict(code=code, fin=f_in, ain=drive, en0=0, ton=edge), probes,
                           fixture=HOLD)
    time, current = waves["time"], bench.channel_current(waves, injected)
    start = stop - 40e-9
    carrier = 2 * f_in
    i_inj = abs(measure.phasor(time, current, carrier, start, stop))
    _, tail = measure.uniform(time, current, start, stop)
    pin = measure.phasor(time, waves["v(inp)"], f_in, start, stop)
    source = measure.phasor(time, waves["v(drivep)"], f_in, start, stop)
    admittance = (source - pin) / (SOURCE * pin)
    return dict(i_inj=i_inj, i_tail=float(np.mean(tail)),
                v_pin=abs(measure.phasor(time, waves["v(inp)"] - waves["v(inn)"], f_in, start, stop)),
                c_in=admittance.imag / (2 * np.pi * f_in), g_in=admittance.real,
                t_wake=rise_time(time, current, carrier, edge, stop))


def rise_time(time, current, carrier, edge, stop, periods=4):
    """Time from the edge until the carrier's amplitude first reaches 1 - 1/e of its final value."""
    width = periods / carrier
    starts = np.arange(edge, stop - width, width / 2)
    envelope = np.array([abs(measure.phasor(time, current, carrier, one, one + width)) for one in starts])
    final = float(np.mean(envelope[-8:]))
    if not final > 0:
        raise BenchError("the injected current never comes up after the enable edge")
    reached = np.nonzero(envelope >= (1 - math.exp(-1)) * final)[0]
    return float(starts[reached[0]] + width / 2 - edge)


# PARAMETERS

def harmonic_ratio(a, order=2, wave=np.cosh, points=512):
    """Harmonic of wave(a sin theta) over its mean; for cosh and order 2 that is 2 I2(a) / I0(a)."""
    theta = 2 * np.pi * np.arange(points) / points
    samples = wave(a * np.sin(theta))
    return float(abs(2 * np.mean(samples * np.exp(1j * order * theta))) / np.mean(samples))


def knee(v_pin, i_inj, i_tail):
    """Drive scale of the pair's cosh law that gives i_inj from i_tail at a differential pin amplitude v_pin."""
    target = i_inj / i_tail
    if not (v_pin > 0 and 0 < target < harmonic_ratio(40.0)):
        raise BenchError(f"no cosh law gives {i_inj:.4g} A at 2f from a {i_tail:.4g} A tail")
    low, high = 1e-3, 40.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if harmonic_ratio(middle) < target:
            low = middle
        else:
            high = middle
    return v_pin / math.sqrt(low * high)


def limiter_gain(a, gain, stiffness, knee):
    """r_tank G(A) of the model's limiter at A = a A0, with gain its value at rest and 1 at A0."""
    scale = (gain ** (knee / stiffness) - 1) ** (1 / knee)
    return gain * (1 + (np.asarray(a, dtype=float) * scale) ** knee) ** (-stiffness / knee)


def simplex(cost, start, size=0.3, steps=600):
    """Nelder and Mead's downhill simplex from start, a fixed number of steps."""
    points = [np.asarray(start, dtype=float)]
    points += [points[0] + size * np.eye(len(start))[k] for k in range(len(start))]
    values = [cost(point) for point in points]
    for _ in range(steps):
        order = np.argsort(values)
        points, values = [points[k] for k in order], [values[k] for k in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [cost(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_limiter(amplitudes, currents, knee=KNEE):
    """Gain at rest and stiffness of the limiter, fitted to M1's in-phase fundamental.

    The first point is the free run, where r_tank G = 1 by definition, so only the shape of I_osc(A)
    against that point is fitted, in logarithms. Returns both and the rms error of ln I_osc.
    """
    amplitudes, currents = np.asarray(amplitudes, dtype=float), np.asarray(currents, dtype=float)
    if amplitudes.shape != currents.shape or len(amplitudes) < 3:
        raise BenchError("the limiter needs the free run and at least two shunted runs")
    if not (np.all(amplitudes > 0) and np.all(currents > 0) and np.all(np.isfinite(amplitudes * currents))):
        raise BenchError("every run of the limiter fit needs a positive amplitude and current")
    a, measured = amplitudes / amplitudes[0], np.log(currents / currents[0])

    def unpack(point):
        return 1 + math.exp(point[0]), math.exp(point[1])

    def cost(point):
        with np.errstate(all="ignore"):
            error = np.log(a * limiter_gain(a, *unpack(point), knee)) - measured
        value = float(np.mean(error ** 2))
        return value if math.isfinite(value) else math.inf

    point, value = simplex(cost, [0.0, 0.0])
    gain, stiffness = unpack(point)
    return gain, stiffness, math.sqrt(value)


def local_stiffness(gain, stiffness, knee=KNEE, step=1e-4):
    """-d ln G / d ln A of the limiter at A0; 1 where M1's current is held, more where the amplitude is."""
    upper, lower = limiter_gain([1 + step, 1 - step], gain, stiffness, knee)
    return -math.log(upper / lower) / math.log((1 + step) / (1 - step))


def parameters(frequencies, free, loaded, pair, f0):
    f_code = [frequencies[code] for code in range(4)]
    main, wide = loaded["sections"]
    return dict(
        f_code0=f_code[0], f_code1=f_code[1], f_code2=f_code[2], f_code3=f_code[3],
        q_loaded=main["q"], tank_ratio=main["ratio"], tank_re=main["weight"].real, tank_im=main["weight"].imag,
        q_wide=wide["q"], wide_ratio=wide["ratio"], wide_re=wide["weight"].real, wide_im=wide["weight"].imag,
        q_drive=loaded["drive"]["q"], drive_ratio=loaded["drive"]["f_hz"] / f0, r_drive=loaded["drive"]["r_ohm"],
        q_injected=loaded["q"], passive_ratio=loaded["f_hz"] / f0, r_tank=loaded["r_ohm"],
        i_tail=pair["i_tail"], v_knee=knee(pair["v_pin"], pair["i_inj"], pair["i_tail"]),
        c_in=max(pair["c_in"], 0.0), g_in=max(pair["g_in"], 0.0), t_wake=pair["t_wake"],
        follower_gain=free["follower_gain"], v_out=free["v_out"], i_supply=free["i_supply"])


# MODEL RUNS

def model_fixture(values, folder):
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing: run make first")
    wrapper = folder / "model.spice"
    wrapper.write_text("\n".join([
        ".subckt sasilo vdd vss inp inn en band1 band0 outp outn",
        "nmodel vdd vss inp inn en band1 band0 outp outn sasilo_model",
        ".ends sasilo",
        ".model sasilo_model sasilo " + " ".join(f"{key}={value:.9g}" for key, value in values.items()),
    ]) + "\n")
    return Fixture((str(wrapper), "benches/macro.sp"), MACRO.outputs, osdi=str(OSDI))


def contiguous_edges(is_locked, centre, step, resolution, search=MODEL_SEARCH):
    """Edges of the locked band that holds centre, marched outwards in steps and then bisected to resolution.

    Far from the band a strong forced tone can quench the free-running one, which also reads as locked,
    so the band is followed outwards from its centre instead of tested at the ends of the search.
    """
    if not is_locked(centre):
        raise BenchError(f"no lock at the free-running frequency, {centre / 1e9:.4f} GHz")
    found = []
    for far in search:
        direction = 1 if far > centre else -1
        inside = centre
        while True:
            outside = inside + direction * step
            if (outside - far) * direction >= 0:
                raise BenchError(f"the model is still locked at {inside / 1e9:.3f} GHz, near the end of its search")
            if not is_locked(outside):
                break
            inside = outside
        found.append(bench.edge(is_locked, inside, outside, resolution))
    return found


def lock_error(model_range, transistor_range):
    """Model's single-sided range against the transistors', percent of the transistors'."""
    if not (model_range > 0 and transistor_range > 0):
        raise BenchError(f"single-sided ranges must be positive, not {model_range:g} and {transistor_range:g}")
    return abs(model_range / transistor_range - 1) * 100


# BENCH

def main():
    parser = argparse.ArgumentParser(description="Fits the behavioural model from block runs and compares its locking range with the transistors'.")
    parser.add_argument("-v", "--verbose", action="store_true", help="print each run too")
    arguments = parser.parse_args()
    return bench.guarded(run, arguments)


def run(arguments):
    code, f0, frequencies = code_frequencies(arguments.verbose)
    free = free_running(code, f0)
    loaded = resonator(code, f0)
    pair = injection(code)
    if loaded["loop_misfit"] > LOOP_FIT:
        raise BenchError(f"M1's loop leaves {loaded['loop_misfit']:.3f} of its value at f0 unfitted by two sections, "
                         f"above {LOOP_FIT}")
    values = parameters(frequencies, free, loaded, pair, f0)
    amplitudes, currents = describing_function(code, f0, free, loaded["r_ohm"])
    gain, values["stiffness"], misfit = fit_limiter(amplitudes, currents)
    values["knee"] = KNEE
    if misfit > LIMITER_FIT:
        raise BenchError(f"the limiter's form leaves an rms error of {misfit:.3f} in ln I_osc, above {LIMITER_FIT}")
    values["g_start"], values["a_free"] = gain / loaded["r_ohm"], free["amplitude"]
    _, _, folder = bench.environment()

    for key in ("q_loaded", "tank_ratio", "tank_re", "tank_im", "q_wide", "wide_ratio", "wide_re", "wide_im",
                "q_drive", "drive_ratio", "r_drive", "q_injected", "passive_ratio", "r_tank", "g_start", "a_free",
                "stiffness", "knee", "i_tail", "v_knee", "c_in", "g_in",
                "t_wake", "follower_gain", "v_out", "i_supply"):
        show(f"model_{key}", values[key])
    show("f0_ghz", f0 / 1e9)
    show("loop_q", loaded["loop_q"])
    show("loop_misfit", loaded["loop_misfit"])
    show("gain_at_rest", gain)
    show("limiter_misfit", misfit)
    show("stiffness_at_a0", local_stiffness(gain, values["stiffness"]))
    for index, (amplitude, current) in enumerate(zip(amplitudes, currents)):
        show(f"shunted{index}_amplitude_v", amplitude)
        show(f"shunted{index}_i_in_ma", current * 1e3)
    show("amplitude_v", free["amplitude"])
    show("i_osc_ma", free["i_osc"] * 1e3)
    show("i_osc_tank_ma", free["amplitude"] / loaded["r_ohm"] * 1e3)
    show("i_inj_ma", pair["i_inj"] * 1e3)
    ratio = pair["i_inj"] * loaded["r_ohm"] / free["amplitude"]
    show("inj_ratio", ratio)
    show("held_pct", ratio / (2 * loaded["q"]) * 100)
    if ratio < 1:
        show("expression_pct", ratio / math.sqrt(1 - ratio ** 2) / (2 * loaded["q"]) * 100)

    # MODEL EDGES
    record = dict(values, code=code, f0=f0, amplitude=free["amplitude"], v_pin=pair["v_pin"], i_inj=pair["i_inj"],
                  shunted_amplitudes=amplitudes.tolist(), shunted_currents=currents.tolist(),
                  vdd=float(os.environ.get("SIGNOFF_VDD", "nan")))
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    fixture = model_fixture(values, folder)
    runs = 0

    def model_locked(f_out):
        nonlocal runs
        runs += 1
        _, state = bench.locked_at(f"model{runs:02d}", code, f_out / 2, LOCK_STOP, fixture=fixture, step=SEARCH_STEP)
        if arguments.verbose:
            print(f"model run {runs}: {f_out / 1e9:.5f} GHz out, {'locked' if state else 'not locked'}", flush=True)
        return state

    model_low, model_high = contiguous_edges(bench.cached(model_locked), f0, MODEL_STEP, RESOLUTION)
    model_range = bench.single_sided(model_low, model_high)
    show("model_low_ghz", model_low / 1e9)
    show("model_high_ghz", model_high / 1e9)
    show("model_single_sided_pct", model_range)

    # TRANSISTOR EDGES
    runs = 0

    def transistors_locked(f_out):
        nonlocal runs
        runs += 1
        _, state = bench.locked_at(f"lock{runs:02d}", code, f_out / 2, LOCK_STOP, step=SEARCH_STEP)
        if arguments.verbose:
            print(f"transistor run {runs}: {f_out / 1e9:.5f} GHz out, {'locked' if state else 'not locked'}", flush=True)
        return state

    # The low edge is looked for from the model's, the high edge from the mirror image of the transistors'
    # low edge about f0, which is the nearer guess while the model is wider on both sides.
    transistors_locked = bench.cached(transistors_locked)
    low = bench.edge(transistors_locked, f0, SEARCH[0], RESOLUTION, guess=model_low, width=4 * RESOLUTION)
    high = bench.edge(transistors_locked, f0, SEARCH[1], RESOLUTION, guess=2 * f0 - low, width=4 * RESOLUTION)
    transistor_range = bench.single_sided(low, high)
    show("low_ghz", low / 1e9)
    show("high_ghz", high / 1e9)
    show("single_sided_pct", transistor_range)
    show("lock_error_pct", lock_error(model_range, transistor_range))


if __name__ == "__main__":
    sys.exit(main())
