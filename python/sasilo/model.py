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
SOURCE_BAND = (10e6, 1e9, 100)
HOLD = Fixture(MACRO.files + ("benches/hold.sp",), MACRO.outputs)
TANK = ("v(xdut.v1)", "v(xdut.v2)")
MODEL_STEP = 20e6
# Each edge, the model's and the transistors', to within 2.5 MHz. The transistors' range is then known
# to within 5 MHz, 1.5 % of the narrowest range so far (7 % single-sided, 340 MHz) and under a sixth of the
# row's 10 %.
RESOLUTION = 2.5e6
# The model is searched wider than the transistors, so that its own edges are found wherever they are.
MODEL_SEARCH = (1.90e9, 3.10e9)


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


def free_running(code, f0):
    """Amplitude, follower gain, output level, M1's current and supply current of the chosen code running free."""
    stop = bench.TRIM_STOP
    _, netlist, _ = bench.environment()
    oscillator = bench.core_devices(netlist, bench.OSCILLATOR[0], bench.OSCILLATOR[1])
    probes = list(MACRO.outputs) + list(TANK) + ["i(vsupply)"] + bench.current_probes(oscillator)
    waves = bench.simulate("free", stop, dict(code=code, ain=0, kick=1e-3), probes, save_from=stop - 60e-9)
    time = waves["time"]
    tank_voltage = waves[TANK[0]] - waves[TANK[1]]
    steady, _ = measure.steady(time, tank_voltage, stop)
    if not steady:
        raise BenchError(f"code {code} is not steady by the end of its free run")
    start = stop - 40e-9
    amplitude = abs(measure.phasor(time, tank_voltage, f0, start, stop))
    output = measure.phasor(time, waves[MACRO.outputs[0]] - waves[MACRO.outputs[1]], f0, start, stop)
    _, common = measure.uniform(time, (waves[MACRO.outputs[0]] + waves[MACRO.outputs[1]]) / 2, start, stop)
    _, supply = measure.uniform(time, -waves["i(vsupply)"], start, stop)
    return dict(amplitude=amplitude, follower_gain=abs(output) / amplitude, v_out=float(np.mean(common)),
                i_osc=abs(measure.phasor(time, bench.channel_current(waves, oscillator), f0, start, stop)),
                i_supply=float(np.mean(supply)))


def resonator(code):
    """Loaded Q and peak impedance of the pi network with M1's drain current stamp taken out, the growth rate
    with it in, and the time constant of M1's source node."""
    frequency, z = tank.impedance_matrix("tank", dict(code=code, ain=0), nodes=pinet.NODES)
    y3, _, _ = pinet.passive(z)
    loaded = tank.resonator(frequency, tank.injected(pinet.impedance(y3)))
    active, _ = tank.pole(frequency, tank.injected(z[:, :2, :2]))
    if active.real <= 0:
        raise BenchError(f"the oscillator's pole at the operating point, {active:.4g}, does not grow")
    frequency, z = tank.impedance_matrix("source", dict(code=code, ain=0), band=SOURCE_BAND, nodes=("xdut.s1",))
    return dict(loaded, growth=active.real, t_source=tank.node_time_constant(frequency, z[:, 0, 0]))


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


def limiter(q_loaded, r_tank, growth, amplitude, f0):
    """M1's small-signal current per volt and its mean current from the growth rate and the free-running amplitude.

    The amplitude grows at loss (r_tank g_start - 1) from rest. An exponential device whose mean the tail
    holds gives a fundamental of 2 i_m1 I1(u) / I0(u) with u = g_start amplitude / i_m1, and the amplitude
    stops where r_tank times that equals it.
    """
    loss = 2 * math.pi * f0 / (2 * q_loaded)
    g_start = (1 + growth / loss) / r_tank
    target = 1 / (r_tank * g_start)
    low, high = 1e-6, 60.0
    for _ in range(80):
        middle = (low + high) / 2
        if harmonic_ratio(middle, 1, np.exp) / middle > target:
            low = middle
        else:
            high = middle
    return g_start, g_start * amplitude / middle


def parameters(frequencies, free, loaded, pair):
    f_code = [frequencies[code] for code in range(4)]
    return dict(
        f_code0=f_code[0], f_code1=f_code[1], f_code2=f_code[2], f_code3=f_code[3],
        q_loaded=loaded["q"], r_tank=loaded["r_ohm"],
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
    loaded = resonator(code)
    pair = injection(code)
    values = parameters(frequencies, free, loaded, pair)
    values["g_start"], values["i_m1"] = limiter(loaded["q"], loaded["r_ohm"], loaded["growth"], free["amplitude"], f0)
    values["t_source"] = loaded["t_source"]
    _, _, folder = bench.environment()

    for key in ("q_loaded", "r_tank", "g_start", "i_m1", "t_source", "i_tail", "v_knee", "c_in", "g_in", "t_wake",
                "follower_gain", "v_out", "i_supply"):
        show(f"model_{key}", values[key])
    show("f0_ghz", f0 / 1e9)
    show("growth_per_ns", loaded["growth"] * 1e-9)
    show("amplitude_v", free["amplitude"])
    show("i_osc_ma", free["i_osc"] * 1e3)
    show("i_osc_tank_ma", free["amplitude"] / loaded["r_ohm"] * 1e3)
    show("i_inj_ma", pair["i_inj"] * 1e3)
    show("inj_ratio", pair["i_inj"] * loaded["r_ohm"] / free["amplitude"])

    # MODEL EDGES
    record = dict(values, code=code, f0=f0, amplitude=free["amplitude"], v_pin=pair["v_pin"], i_inj=pair["i_inj"],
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
