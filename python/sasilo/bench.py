import argparse
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parents[2]
CENTRE = 2.44e9
CHANNELS = (1.19e9, 1.22e9, 1.25e9)
SEARCH = (2.20e9, 2.70e9)
FIGURE_STEP = 4e-12
# Trims and lock searches only decide a code or a lock, so they run at twice the figures' step.
SEARCH_STEP = 8e-12

# BAND TRIM
# The codes run about 4 % apart. The oscillator is steady within 10 ns of its kick, so 100 ns leave
# 50 ns to settle and 50 ns for the steadiness test.
TRIM_STOP = 100e-9
FIRST_CODE = 2

# LOCK SEARCH
# Near either edge the oscillator's own tone takes about 200 ns to fall 40 dB below the forced carrier,
# so a lock run lasts 250 ns and the lock test reads the last 100 ns.
LOCK_STOP = 250e-9
# Each edge to within 5 MHz, 0.2 % of the band's centre.
LOCK_RESOLUTION = 5e6

# FREE RUNS
# From the enable edge, the bias comes up and the oscillator is steady by about 90 ns at ss_hot, the
# slowest corner. A squegging code shows a cycle of 7 to 11 ns, so each code runs to 500 ns and its
# amplitude must hold within 1 dB over the last 200 ns. These runs only decide start-up and a
# frequency, so they run at the search step.
FREERUN_STOP = 500e-9
FREERUN_STEADY = 200e-9

# FIGURE RUNS
# Locked runs lock within about 20 ns and read the last 100 ns for lock, the last 40 ns for the figures.
LOCKED_STOP = 130e-9
# A wake-up is read from the enable edge to past the specification's 250 ns, against the last 10 ns.
# Its times are resolved to about a carrier cycle (0.4 ns), so it runs at the search step.
WAKE_EDGE = 20e-9
WAKE_STOP = 300e-9

# DRIVE MARGIN
# 3 dB under the deck's 0.15 V peak a side, for a synthesizer output that falls short of its nominal level.
LOW_DRIVE = 0.15 / math.sqrt(2)

OUTPUTS = ["v(outp)", "v(outn)"]
GATES = ["v(xdut.gp)", "v(xdut.gn)"]
LOCK_WINDOW = 100e-9

# Gate, drain and source of every device whose terminal voltages are held to the kit's 1.95 V.
# A bank switch counts by its drain junction alone, which the bank MIM drives from the resonator when the
# switch is off; its gate sees the supply like any logic gate's.
STRESSED = {
    "M1": ("xdut.v1", "xdut.v2", "xdut.s1"),
    "cascode": ("vdd", "xdut.v1", "xdut.xcore.pd"),
    "M2": ("xdut.gp", "xdut.xcore.pd", "xdut.s2"),
    "M2'": ("xdut.gn", "xdut.xcore.pd", "xdut.s2"),
    "follower p": ("xdut.xbuf.gatep", "vdd", "outp"),
    "follower n": ("xdut.xbuf.gaten", "vdd", "outn"),
    **{f"bank switch {bit}{side}": (None, f"xdut.xcore.b{bit}{side}", "0") for bit in "01" for side in "abc"},
}
STRESS_NODES = sorted({f"v({node})" for terminals in STRESSED.values() for node in terminals if node not in (None, "0")})
# A device counts in a wake-up from the first instant its drain current reaches this fraction of its settled
# value. Until then it holds its power-down state or is being biased up from the rails, and at 1.98 V a
# follower turning on into its grounded load has nearly the whole supply from drain to source.
ON_CURRENT = 0.1
SETTLED_WINDOW = 10e-9
# Drain current of each gated device of STRESSED: a channel found by its gate and channel nets in its cell.
STRESS_CURRENTS = {
    "M1": ("v1", ("v2", "s1")),
    "cascode": ("vdd", ("v1", "pd")),
    "M2": ("gp", ("pd", "s2")),
    "M2'": ("gn", ("pd", "s2")),
    "follower p": ("gatep", ("vdd", "outp"), "sasilo_buf"),
    "follower n": ("gaten", ("vdd", "outn"), "sasilo_buf"),
}
# Where the macro places each leaf, for probes of its devices.
INSTANCES = {"sasilo_core": "xcore", "sasilo_buf": "xbuf", "sasilo_inbias": "xinbias", "sasilo_bias": "xbias"}

# M1's channel (the oscillator's current) and the cascode's (the injected current), by their nets in the core.
OSCILLATOR = ("v1", ("v2", "s1"))
INJECTED = ("vdd", ("v1", "pd"))
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Fixture:
    files: tuple     # included after the cells, from the project's root
    outputs: tuple   # the two nodes whose difference is the LO
    osdi: str = ""   # a compiled model that stands in for the kit and the cells


MACRO = Fixture(("cells/sasilo.spice", "benches/macro.sp", "benches/kick.sp"), ("v(outp)", "v(outn)"))


# NGSPICE

def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run the bench through signoff") from None


def library(fixture=MACRO, netlist=None):
    """The deck lines that bring in the kit and the cells, or the compiled model that stands in for both."""
    header, own, _ = environment()
    netlist = netlist or own
    if not fixture.osdi:
        return [f'.include "{header}"', f'.include "{netlist}"']
    if not os.environ.get("SIGNOFF_VDD"):
        raise BenchError("SIGNOFF_VDD is not set, so the model has no supply")
    return [".control", f"pre_osdi {fixture.osdi}", ".endc", f".param vdd={os.environ['SIGNOFF_VDD']}"]


def corner_parameters(text):
    """The corner's own .param lines of a signoff header, those after its .temp line other than vdd, in order."""
    lines = [line.strip() for line in text.splitlines()]
    temperature = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
    if len(temperature) != 1:
        raise BenchError(f"the header holds {len(temperature)} .temp lines, expected one")
    found = []
    for line in lines[temperature[0] + 1:]:
        if not line.lower().startswith(".param"):
            break
        pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):])
        if not pairs or re.sub(r"\w+\s*=\s*\S+", "", line[len(".param"):]).strip():
            raise BenchError(f"cannot read the header's line '{line}'")
        found += [(name, value) for name, value in pairs if name.lower() != "vdd"]
    return found


def restated(lines, header):
    """The deck's lines with the corner's own parameters given again before its .end, where it includes the header.

    The header gives them before its [spice] include files, whose defaults would then win, so they are given
    again last, as signoff does for its own decks. ngspice forgets one of the last parameters for each that is
    defined more than once, so spares follow them.
    """
    if f'.include "{header}"' not in lines:
        return list(lines)
    try:
        given = corner_parameters(header.read_text())
    except OSError as error:
        raise BenchError(f"cannot read the header {header}: {error}") from None
    if not given:
        return list(lines)
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError("a deck that includes the header has no .end line")
    added = [f".param {name}={value}" for name, value in given]
    added.append(".param " + " ".join(f"sasilo_spare{index}=0" for index in range(2 * len(given))))
    return list(lines[:ends[-1]]) + added + list(lines[ends[-1]:])


def run_deck(name, lines, data):
    """Writes the deck into the bench's folder, runs it and returns the path of the data file it must write."""
    header, _, folder = environment()
    data = folder / data
    data.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(restated(lines, header)) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log) or not data.exists():
        found = ERRORS.search(log)
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}"
                         + (f", '{found.group(0).strip()}'" if found else "") + f"); see {folder / name}.log")
    return data


def simulate(name, stop, params, probes, save_from=0.0, step=FIGURE_STEP, fixture=MACRO):
    """One transient of the fixture; returns the saved waveforms."""
    lines = [
        f"* sasilo bench run {name}",
        *library(fixture),
        *(f'.include "{ROOT / file}"' for file in fixture.files),
        *(f".param {key}={value:.9g}" for key, value in params.items()),
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes)}",
        f"tran {step:.3g} {stop:.6g} {save_from:.6g} {step:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    waves = measure.read_wrdata(run_deck(name, lines, f"{name}.txt"))
    missing = [probe for probe in probes if probe not in waves]
    if missing:
        raise BenchError(f"{name} wrote no {', '.join(missing)}")
    return waves


def core_devices(netlist, gate, channel, cell="sasilo_core"):
    """Transistors of the cell with this gate and this channel, each with its sign in a sum of drain currents.

    An extracted leaf holds its devices under names of its own, so they are found by their nets. The sign
    is +1 for every device, also one drawn with drain and source the other way round, because ngspice
    gives a sky130 transistor's drain current in the direction it conducts whichever way it is listed
    (an op run of an nfet and a pfet in both orders read the same current for each).
    """
    text = Path(netlist).read_text().replace("\n+", " ")
    found, inside = [], False
    for line in text.lower().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            inside = fields[1] == cell
        elif fields[0] == ".ends":
            inside = False
        elif inside and len(fields) > 5 and "fet" in fields[5]:
            drain, gate_net, source = fields[1:4]
            if gate_net == gate and {drain, source} == set(channel):
                found.append((fields[0], 1, fields[5]))
    if not found:
        raise BenchError(f"no transistor of {cell} has gate {gate} and channel {channel[0]}-{channel[1]}")
    return found


def current_probes(devices, cell="sasilo_core"):
    return [f"@m.xdut.{INSTANCES[cell]}.{name}.m{model}[id]" for name, _, model in devices]


def channel_current(waves, devices):
    return sum(sign * waves[probe] for (_, sign, _), probe in zip(devices, current_probes(devices)))


def terminal_stress(waves):
    """Largest magnitude of gate-source, gate-drain and drain-source voltage over STRESSED, and its device."""
    def node(name):
        return waves[f"v({name})"] if name != "0" else 0.0
    worst = {}
    for device, (gate, drain, source) in STRESSED.items():
        d, s = node(drain), node(source)
        pairs = [d - s] if gate is None else [node(gate) - s, node(gate) - d, d - s]
        worst[device] = float(max(np.max(np.abs(pair)) for pair in pairs))
    device = max(worst, key=worst.get)
    return worst[device], device


PAIRS = {"gs": "gate-source", "gd": "gate-drain", "ds": "drain-source", "junction": "drain junction"}


def wake_pairs(gate, drain, source, current=None, settled=None, fraction=ON_CURRENT):
    """The terminal voltages of one device that count in a wake-up, by the keys of PAIRS.

    A gated device counts from the first instant the magnitude of its drain current reaches fraction of
    settled, the magnitude of its mean current at the end of the run, and every pair is 0 before it.
    Until then the device holds its power-down state or is still being biased up, with its terminals at
    the rails or on its own bias ramp: at 1.98 V an off device has the whole supply across it, as every
    switch and buffer of the macro has, and so has a follower that starts to conduct into its grounded
    load. Once on, gate-source, gate-drain and drain-source all count to the end, so a trough that turns
    the device off again is still read. A device with no gate (None), a bank switch, counts its drain
    junction throughout. A gated device with no current, or one that never reaches the fraction, fails.
    """
    if gate is None:
        return {"junction": drain - source}
    if current is None or settled is None or not settled > 0:
        raise BenchError(f"a gated device needs its drain current and a settled current above 0, not {settled}")
    on = np.nonzero(np.abs(current) >= fraction * settled)[0]
    if not len(on):
        raise BenchError(f"the drain current never reaches {fraction:g} of its settled {settled:.3g} A")
    counted = np.arange(len(gate)) >= on[0]
    return {pair: np.where(counted, voltage, 0.0)
            for pair, voltage in (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source))}


def wake_stress(waves, start, currents, fraction=ON_CURRENT, window=SETTLED_WINDOW):
    """Largest terminal voltage of each device of STRESSED from start to the run's end, as wake_pairs counts them.

    currents holds the drain current of every gated device over the run's time, and its settled value
    is the magnitude of its mean over the last window. Returns {device: (volts, pair, time)}, with pair a
    key of PAIRS and time the instant of the largest magnitude. A missing or unequal node or current, a
    value that is not a finite number, time that does not increase or a window with no sample fails.
    """
    def checked(name, values):
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise BenchError(f"{name} holds a value that is not a number: {error}") from None
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise BenchError(f"{name} is not a finite series as long as the run's time")
        return values

    if "time" not in waves:
        raise BenchError("the wake-up run wrote no time")
    try:
        time = np.asarray(waves["time"], dtype=float)
    except (TypeError, ValueError) as error:
        raise BenchError(f"the wake-up run's time is not a number: {error}") from None
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise BenchError("the wake-up run's time is not a strictly increasing series of finite values")
    inside = time >= start
    if not np.any(inside):
        raise BenchError(f"the wake-up run ends at {time[-1]:g} s, before {start:g} s")
    end = time >= time[-1] - window

    def node(name):
        if name is None:
            return None
        if name == "0":
            return np.zeros(int(np.count_nonzero(inside)))
        probe = f"v({name})"
        if probe not in waves:
            raise BenchError(f"the wake-up run wrote no {probe}")
        return checked(probe, waves[probe])[inside]

    moments = time[inside]
    found = {}
    for device, terminals in STRESSED.items():
        current = settled = None
        if terminals[0] is not None:
            if device not in currents:
                raise BenchError(f"no drain current of {device} in the wake-up run")
            current = checked(f"the drain current of {device}", currents[device])
            settled = abs(float(np.mean(current[end])))
            current = current[inside]
        try:
            pairs = wake_pairs(*(node(name) for name in terminals), current, settled, fraction)
        except BenchError as error:
            raise BenchError(f"{device}: {error}") from None
        worst = None
        for pair, voltage in pairs.items():
            index = int(np.argmax(np.abs(voltage)))
            if worst is None or abs(voltage[index]) > worst[0]:
                worst = (float(abs(voltage[index])), pair, float(moments[index]))
        found[device] = worst
    return found


def stress_probes(netlist):
    """The current probes of each gated device of STRESSED, each with its sign, for drain_currents."""
    found = {}
    for device, (gate, channel, *cell) in STRESS_CURRENTS.items():
        cell = cell[0] if cell else "sasilo_core"
        devices = core_devices(netlist, gate, channel, cell)
        found[device] = [(probe, sign) for (_, sign, _), probe in zip(devices, current_probes(devices, cell))]
    return found


def drain_currents(waves, probes):
    """Each device's drain current, the signed sum of its probes."""
    found = {}
    for device, terms in probes.items():
        missing = [probe for probe, _ in terms if probe not in waves]
        if missing:
            raise BenchError(f"the wake-up run wrote no {', '.join(missing)}")
        found[device] = sum(sign * np.asarray(waves[probe], dtype=float) for probe, sign in terms)
    return found


def worst_stress(runs, devices):
    """The largest of wake_stress's figures over runs, a list of (f_in, figures), among devices.

    Returns (volts, pair, time, device, f_in); a device missing from a run fails.
    """
    found = []
    for f_in, figures in runs:
        for device in devices:
            if device not in figures:
                raise BenchError(f"no terminal voltage of {device} with {f_in / 1e9:.2f} GHz in")
            found.append((*figures[device], device, f_in))
    if not found:
        raise BenchError("no terminal voltage to pick from")
    return max(found, key=lambda one: one[0])


def side_swing(waves, carrier, stop, window=40e-9):
    """The smaller of the two outputs' peak swing at the carrier over the last window before stop."""
    time = waves["time"]
    return min(measure.swing(time, waves[probe], carrier, stop - window, stop) for probe in OUTPUTS)


def differential(waves, fixture=MACRO):
    positive, negative = fixture.outputs
    return waves["time"], waves[positive] - waves[negative]


def show(name, value, digits=6):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:.{digits}g}", flush=True)


# BAND TRIM

def trim(verbose, fixture=MACRO, every=False):
    """Free-run codes from the operating point with en high and a kick, and keep the steady one nearest 2.44 GHz.

    Each code adds bank capacitance, so the frequency falls from code to code. The trim starts at
    FIRST_CODE and walks towards the centre until it has passed it or run out of codes. A code that is
    not steady, or a frequency out of that order, sends the trim through every code, as does every.
    """
    found, ran = {}, set()

    def frequency(code):
        if code not in ran:
            ran.add(code)
            waves = simulate(f"trim{code}", TRIM_STOP, dict(code=code, ain=0, kick=1e-3), list(fixture.outputs),
                             save_from=TRIM_STOP - 60e-9, step=SEARCH_STEP, fixture=fixture)
            found.update(steady_frequencies({code: differential(waves, fixture)}, TRIM_STOP))
        return found.get(code)

    if every or not walk(frequency):
        for code in range(4):
            frequency(code)
    if verbose:
        for code in sorted(found):
            show(f"trim_f_code{code}_ghz", found[code] / 1e9)
    code = nearest_code(found)
    show("band_code", code)
    return code, found[code]


def walk(frequency, first=FIRST_CODE, codes=4):
    """Codes from first towards the centre until one falls on its other side; False where the walk cannot decide."""
    previous = frequency(first)
    if previous is None:
        return False
    step = 1 if previous > CENTRE else -1
    code = first + step
    while 0 <= code < codes:
        current = frequency(code)
        if current is None or (current - previous) * step >= 0:
            return False
        if (current - CENTRE) * step <= 0:
            break
        previous, code = current, code + step
    return True


def steady_frequencies(runs, stop):
    """Frequency over the last 40 ns of each code whose amplitude is steady over the last 50 ns."""
    found = {}
    for code, (time, out) in runs.items():
        steady, _ = measure.steady(time, out, stop)
        if not steady:
            print(f"code {code} is not steady by the end of its trim run, so it cannot be chosen", flush=True)
            continue
        found[code] = measure.frequency(time, out, stop - 40e-9, stop)
    return found


def nearest_code(found):
    """The band code whose free-running frequency is nearest the centre of the band."""
    if not found:
        raise BenchError("no band code oscillates")
    return min(found, key=lambda one: abs(found[one] - CENTRE))


# LOCK SEARCH

def cached(is_locked):
    """is_locked that runs each frequency once."""
    seen = {}

    def once(frequency):
        if frequency not in seen:
            seen[frequency] = is_locked(frequency)
        return seen[frequency]
    return once


def edge(is_locked, centre, far, resolution, guess=None, width=None):
    """The last locked frequency from centre towards far, to within resolution.

    Without a guess the edge is bisected between centre and far. With one, steps that start at width
    and double walk from the guess, outwards while it locks and inwards while it does not, until they
    bracket the edge, and the bracket is then bisected. Only where no locked frequency turns up is the
    centre itself run, and it must lock.
    """
    direction = 1 if far > centre else -1

    def clip(frequency):
        return centre + direction * min(max((frequency - centre) * direction, 0.0), (far - centre) * direction)

    inside, outside = centre, far
    if guess is not None and clip(guess) != centre:
        if not width > 0:
            raise BenchError(f"a guessed edge needs a positive first step, not {width}")
        start, step = clip(guess), width
        if is_locked(start):
            inside = start
            while inside != far:
                outside = clip(inside + direction * step)
                if not is_locked(outside):
                    break
                inside, step = outside, 2 * step
            else:
                return far
        else:
            outside = start
            while True:
                inside = clip(outside - direction * step)
                if inside == centre or is_locked(inside):
                    break
                outside, step = inside, 2 * step
    while abs(outside - inside) > resolution:
        middle = (inside + outside) / 2
        if is_locked(middle):
            inside = middle
        else:
            outside = middle
    if inside == centre and not is_locked(centre):
        raise BenchError(f"no lock at the free-running frequency, {centre / 1e9:.4f} GHz")
    return inside


def single_sided(low, high):
    """Half the locking range as a percentage of its middle."""
    if not 0 < low < high:
        raise BenchError(f"the locking edges {low:g} and {high:g} Hz are not in order")
    return (high - low) / (high + low) * 100


# BENCHES

def freerun(arguments):
    """Each code started from the enable edge with no drive, steady over the last FREERUN_STEADY and read over the last 50 ns.

    swing_mv is the smallest swing of every code, chosen_swing_mv that of the code nearest the centre.
    """
    stop, enable = FREERUN_STOP, 5e-9
    started, swings, found = 1, {}, {}
    for code in range(4):
        waves = simulate(f"freerun{code}", stop, dict(code=code, ain=0, en0=0, ton=enable), OUTPUTS,
                         save_from=stop - FREERUN_STEADY - 10e-9, step=SEARCH_STEP)
        time, out = differential(waves)
        steady, _ = measure.steady(time, out, stop, window=FREERUN_STEADY)
        if not steady:
            started = 0
            print(f"code {code} did not reach a steady amplitude", flush=True)
            continue
        found[code] = measure.frequency(time, out, stop - 50e-9, stop)
        swings[code] = min(measure.swing(time, waves[probe], found[code], stop - 50e-9, stop) for probe in OUTPUTS)
        show(f"f_code{code}_ghz", found[code] / 1e9)
    show("started", started)
    if swings:
        show("swing_mv", min(swings.values()) * 1e3)
    if found:
        code = nearest_code(found)
        show("chosen_swing_mv", swings[code] * 1e3)
        show("band_code", code)


def locked_at(name, code, f_in, stop, probes=OUTPUTS, fixture=MACRO, step=FIGURE_STEP, drive=None):
    # Without a drive no .param line is added, and the deck's own ain of 0.15 V stands.
    params = dict(code=code, fin=f_in) | ({} if drive is None else dict(ain=drive))
    waves = simulate(name, stop, params, probes, save_from=stop - LOCK_WINDOW - 10e-9, step=step, fixture=fixture)
    time = waves["time"]
    positive, negative = fixture.outputs
    try:
        state = measure.lock(time, waves[positive], waves[negative], f_in, stop, window=LOCK_WINDOW)
    except measure.MeasurementError as error:
        print(f"{name}: {error}", flush=True)
        return waves, False
    return waves, bool(state["locked"])


def locked(arguments):
    """Trim, then 1.19, 1.22 and 1.25 GHz in; every figure is the worst of the three channels."""
    code, _ = trim(arguments.verbose)
    stop = LOCKED_STOP
    _, netlist, _ = environment()
    injected = core_devices(netlist, INJECTED[0], INJECTED[1])
    oscillator = core_devices(netlist, OSCILLATOR[0], OSCILLATOR[1])
    probes = OUTPUTS + STRESS_NODES + ["i(vsupply)"] + current_probes(injected) + current_probes(oscillator)
    probes = list(dict.fromkeys(probes))
    results = []
    for f_in in CHANNELS:
        waves, is_locked = locked_at(f"locked{f_in / 1e9:.2f}", code, f_in, stop, probes, drive=getattr(arguments, "drive", None))
        time, start = waves["time"], stop - 40e-9
        carrier = 2 * f_in
        imbalance, phase = measure.balance(time, waves["v(outp)"], waves["v(outn)"], carrier, start, stop)
        stress, stressed = terminal_stress(waves)
        window = measure.uniform(time, -waves["i(vsupply)"], start, stop)
        results.append(dict(
            f_in=f_in, locked=int(is_locked),
            swing=side_swing(waves, carrier, stop),
            imbalance=imbalance, phase=phase,
            spur=measure.spur(time, waves["v(outp)"], waves["v(outn)"], f_in, start, stop),
            power=float(np.mean(window[1])) * float(os.environ.get("SIGNOFF_VDD", "nan")),
            stress=stress,
            injected=abs(measure.phasor(time, channel_current(waves, injected), carrier, start, stop)),
            oscillator=abs(measure.phasor(time, channel_current(waves, oscillator), carrier, start, stop))))
        if arguments.verbose:
            print(f"channel {f_in / 1e9:.2f} GHz in: " + ", ".join(f"{key} {value:.4g}" for key, value in results[-1].items())
                  + f", most stressed {stressed}", flush=True)
    show("locked", min(one["locked"] for one in results))
    show("swing_mv", min(one["swing"] for one in results) * 1e3)
    show("imbalance_db", measure.worst_magnitude([one["imbalance"] for one in results]))
    show("phase_error_deg", measure.worst_magnitude([one["phase"] for one in results]))
    show("spur_dbc", max(one["spur"] for one in results))
    show("power_mw", next(one["power"] for one in results if one["f_in"] == 1.22e9) * 1e3)
    show("terminal_max_v", max(one["stress"] for one in results))
    middle = next(one for one in results if one["f_in"] == 1.22e9)
    show("i_inj_ma", middle["injected"] * 1e3)
    show("i_osc_ma", middle["oscillator"] * 1e3)
    show("inj_ratio", middle["injected"] / middle["oscillator"])


def lock(arguments):
    """Trim, then each locking edge between the trimmed frequency and the ends of the search range.

    The low edge is bisected. The high edge is first looked for at the low one's mirror image about
    the trimmed frequency, where a lock range close to symmetric puts it.
    """
    code, free = trim(arguments.verbose)
    runs = 0

    def is_locked(f_out):
        nonlocal runs
        runs += 1
        _, state = locked_at(f"lock{runs:02d}", code, f_out / 2, LOCK_STOP, step=SEARCH_STEP,
                             drive=getattr(arguments, "drive", None))
        if arguments.verbose:
            print(f"lock run {runs}: {f_out / 1e9:.5f} GHz out, {'locked' if state else 'not locked'}", flush=True)
        return state

    is_locked = cached(is_locked)
    low = edge(is_locked, free, SEARCH[0], LOCK_RESOLUTION)
    high = edge(is_locked, free, SEARCH[1], LOCK_RESOLUTION, guess=2 * free - low, width=2 * LOCK_RESOLUTION)
    show("low_ghz", low / 1e9)
    show("high_ghz", high / 1e9)
    show("single_sided_pct", single_sided(low, high))


def wake(arguments):
    """Trim, then three wake-ups from power-down with the drive on; the worst channel's settling time and terminal voltages.

    The terminal voltages are read from the enable edge to the run's end by wake_stress.
    """
    code, _ = trim(arguments.verbose)
    stop, enable = WAKE_STOP, WAKE_EDGE
    _, netlist, _ = environment()
    currents = stress_probes(netlist)
    probes = list(dict.fromkeys(OUTPUTS + GATES + STRESS_NODES + [probe for terms in currents.values() for probe, _ in terms]))
    times, gates, stresses = [], [], []
    for f_in in CHANNELS:
        waves = simulate(f"wake{f_in / 1e9:.2f}", stop, dict(code=code, fin=f_in, en0=0, ton=enable), probes,
                         step=SEARCH_STEP)
        time, out = differential(waves)
        times.append(measure.settle_time(time, out, 2 * f_in, enable, stop))
        gates.append(max(bias_settle_time(time, waves[gate], f_in, enable, stop) for gate in GATES))
        stresses.append((f_in, wake_stress(waves, enable, drain_currents(waves, currents))))
        if arguments.verbose:
            print(f"channel {f_in / 1e9:.2f} GHz in: {times[-1] * 1e9:.2f} ns, gate bias {gates[-1] * 1e9:.2f} ns", flush=True)
    show("time_ns", max(times) * 1e9)
    show("gate_settle_ns", max(gates) * 1e9)
    for name, devices in (("terminal_max_v", list(STRESSED)), ("m1_terminal_max_v", ["M1"])):
        volts, pair, moment, device, f_in = worst_stress(stresses, devices)
        show(name, volts)
        if arguments.verbose:
            print(f"{name} set by {device}, {PAIRS[pair]}, at {moment * 1e9:.2f} ns "
                  f"({(moment - enable) * 1e9:.2f} ns after the enable edge) with {f_in / 1e9:.2f} GHz in", flush=True)


def bias_settle_time(time, gate, f_in, start, stop, tolerance=0.01):
    """Time from start until the gate's mean over each input period stays within 1 % of its final value."""
    grid, values = measure.uniform(time, gate, start, stop)
    period = max(1, int(round(len(grid) / ((stop - start) * f_in))))
    mean = np.convolve(values, np.ones(period) / period, mode="valid")
    final = float(np.mean(mean[-period * 8:]))
    if final < 0.1:
        raise BenchError(f"the pair's gate bias ends at {final:.3f} V, so it never came up")
    outside = np.nonzero(np.abs(mean - final) > tolerance * final)[0]
    return float(grid[outside[-1] + period // 2] - start) if len(outside) else 0.0


def drive(arguments):
    """Trim, then the three channels at LOW_DRIVE and 1.22 GHz in at the deck's drive; the swing's fall between them.

    1.19 and 1.25 GHz in are judged as the lock bench judges a frequency. 1.22 GHz in runs as the locked
    bench runs it, at either drive, and gives both swings. locked is 1 only where all three channels lock
    at LOW_DRIVE, and it is printed before the swings, which fail where a 1.22 GHz run is not locked.
    """
    code, _ = trim(arguments.verbose)
    states, middle = {}, CHANNELS[1]
    for f_in in CHANNELS:
        if f_in == middle:
            low, states[f_in] = locked_at(f"drive_low{f_in / 1e9:.2f}", code, f_in, LOCKED_STOP, drive=LOW_DRIVE)
        else:
            _, states[f_in] = locked_at(f"drive_low{f_in / 1e9:.2f}", code, f_in, LOCK_STOP, step=SEARCH_STEP,
                                        drive=LOW_DRIVE)
    nominal, nominal_locked = locked_at(f"drive_nominal{middle / 1e9:.2f}", code, middle, LOCKED_STOP)
    if arguments.verbose:
        for f_in in CHANNELS:
            print(f"channel {f_in / 1e9:.2f} GHz in at {LOW_DRIVE:.4f} V: {'locked' if states[f_in] else 'not locked'}",
                  flush=True)
        print(f"channel {middle / 1e9:.2f} GHz in at the deck's drive: {'locked' if nominal_locked else 'not locked'}",
              flush=True)
    show("locked", int(all(states.values())))
    swing_nominal = side_swing(nominal, 2 * middle, LOCKED_STOP)
    swing_low = side_swing(low, 2 * middle, LOCKED_STOP)
    fall = swing_fall(swing_nominal, nominal_locked, swing_low, states[middle])
    show("swing_mv", swing_nominal * 1e3)
    show("swing_low_mv", swing_low * 1e3)
    show("swing_fall_db", fall)


def swing_fall(nominal, nominal_locked, low, low_locked):
    """The fall in dB from the nominal drive's swing to the lower drive's, both of a locked output.

    A swing of an unlocked output, or one that is not above 0, gives no figure and fails.
    """
    for swing, locked, drive_name in ((nominal, nominal_locked, "the nominal drive"), (low, low_locked, "3 dB less drive")):
        if not locked:
            raise BenchError(f"1.22 GHz in at {drive_name} is not locked, so its swing has no fall to give")
        if not (math.isfinite(swing) and swing > 0):
            raise BenchError(f"the swing at {drive_name} is {swing:.3g} V, not above 0")
    return 20 * math.log10(nominal / low)


def swing(arguments):
    """Trim, then locked runs at seven output frequencies across 2.38 to 2.50 GHz; the smaller side's swing at each."""
    code, _ = trim(arguments.verbose)
    stop = 200e-9
    swings = []
    for f_out in np.linspace(2.38e9, 2.50e9, 7):
        megahertz = round(f_out / 1e6)
        waves, is_locked = locked_at(f"swing{megahertz}", code, f_out / 2, stop)
        time, start = waves["time"], stop - 40e-9
        sides = [measure.swing(time, waves[probe], f_out, start, stop) for probe in OUTPUTS]
        if arguments.verbose:
            print(f"{megahertz} MHz out: outp {sides[0] * 1e3:.1f} mV, outn {sides[1] * 1e3:.1f} mV", flush=True)
        show(f"locked_{megahertz}", int(is_locked))
        show(f"swing_mv_{megahertz}", min(sides) * 1e3)
        swings.append(min(sides))
    show("swing_mv", min(swings) * 1e3)


BENCHES = {"freerun": freerun, "locked": locked, "lock": lock, "wake": wake, "drive": drive, "swing": swing}


def drive_level(text):
    value = float(text)
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"{text} V is not a peak drive between 0 and 1 V")
    return value


def main():
    parser = argparse.ArgumentParser(description="Runs one bench of the whole macro in ngspice and prints its figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("-v", "--verbose", action="store_true", help="print each run's figures too")
    parser.add_argument("--drive", type=drive_level, metavar="VOLTS",
                        help="peak volts per side of the half-rate drive in the lock and locked benches "
                             "(default 0.15, the deck's ain)")
    arguments = parser.parse_args()
    if arguments.drive is not None and arguments.bench not in ("lock", "locked"):
        parser.error(f"--drive applies to the lock and locked benches, not to {arguments.bench}")
    return guarded(BENCHES[arguments.bench], arguments)


def guarded(action, *arguments):
    """Runs a bench and turns a failed run or measurement into its message and exit status 1.

    The bench's CPU time, its own and that of every ngspice run, is printed last either way.
    """
    try:
        action(*arguments)
    except (BenchError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        print(f"cpu time {cpu_seconds():.1f} s", flush=True)
    return 0


def cpu_seconds():
    """User and system time of this process and of the ngspice runs that it has waited for."""
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


if __name__ == "__main__":
    sys.exit(main())
