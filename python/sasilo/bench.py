import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parents[2]
CENTRE = 2.44e9
CHANNELS = (1.19e9, 1.22e9, 1.25e9)
SEARCH = (2.20e9, 2.70e9)
BISECTIONS = 7
OUTPUTS = ["v(outp)", "v(outn)"]
GATES = ["v(xdut.gp)", "v(xdut.gn)"]
# Drain and source of every core device whose drain-source voltage is held to the kit's 1.95 V.
CORE_NODES = ["v(xdut.v1)", "v(xdut.v2)", "v(xdut.s1)", "v(xdut.s2)", "v(xdut.xcore.pd)"]
# Drain currents of the cascode (the injected current) and of M1 (the oscillator's current).
INJECTED = "@m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id]"
OSCILLATOR = "@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]"
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class BenchError(RuntimeError):
    pass


# NGSPICE

def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run the bench through signoff") from None


def simulate(name, stop, params, probes, save_from=0.0, step=4e-12):
    """One transient of the macro in its application; returns the saved waveforms."""
    header, netlist, folder = environment()
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    lines = [
        f"* sasilo bench run {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "cells/sasilo.spice"}"',
        f'.include "{ROOT / "benches/macro.sp"}"',
        *(f".param {key}={value:.9g}" for key, value in params.items()),
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes)}",
        f"tran {step:.3g} {stop:.6g} {save_from:.6g} {step:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data.name} {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log) or not data.exists():
        found = ERRORS.search(log)
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}"
                         + (f", '{found.group(0).strip()}'" if found else "") + f"); see {folder / name}.log")
    waves = measure.read_wrdata(data)
    missing = [probe for probe in probes if probe not in waves]
    if missing:
        raise BenchError(f"{name} wrote no {', '.join(missing)}")
    return waves


def differential(waves):
    return waves["time"], waves["v(outp)"] - waves["v(outn)"]


def show(name, value, digits=6):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:.{digits}g}", flush=True)


# BAND TRIM

def trim(verbose):
    """Free-run every code from the operating point with en high and a kick, and keep the one nearest 2.44 GHz."""
    stop = 200e-9
    found = {}
    for code in range(4):
        waves = simulate(f"trim{code}", stop, dict(code=code, ain=0, kick=1e-3), OUTPUTS, save_from=100e-9)
        time, out = differential(waves)
        try:
            found[code] = measure.frequency(time, out, stop - 40e-9, stop)
        except measure.MeasurementError:
            continue
        if verbose:
            show(f"trim_f_code{code}_ghz", found[code] / 1e9)
    code = nearest_code(found)
    show("band_code", code)
    return code, found[code]


def nearest_code(found):
    """The band code whose free-running frequency is nearest the centre of the band."""
    if not found:
        raise BenchError("no band code oscillates")
    return min(found, key=lambda one: abs(found[one] - CENTRE))


def single_sided(low, high):
    """Half the locking range as a percentage of its middle."""
    if not 0 < low < high:
        raise BenchError(f"the locking edges {low:g} and {high:g} Hz are not in order")
    return (high - low) / (high + low) * 100


# BENCHES

def freerun(arguments):
    """Each code started from the enable edge with no drive, 300 ns, read over the last 50 ns."""
    stop, edge = 300e-9, 5e-9
    started, swings, found = 1, [], {}
    for code in range(4):
        waves = simulate(f"freerun{code}", stop, dict(code=code, ain=0, en0=0, ton=edge), OUTPUTS, save_from=150e-9)
        time, out = differential(waves)
        steady, _ = measure.steady(time, out, stop)
        if not steady:
            started = 0
            print(f"code {code} did not reach a steady amplitude", flush=True)
            continue
        found[code] = measure.frequency(time, out, stop - 50e-9, stop)
        swings.append(min(measure.swing(time, waves[probe], found[code], stop - 50e-9, stop) for probe in OUTPUTS))
        show(f"f_code{code}_ghz", found[code] / 1e9)
    show("started", started)
    if swings:
        show("swing_mv", min(swings) * 1e3)
    if found:
        show("band_code", nearest_code(found))


def locked_at(name, code, f_in, stop, probes=OUTPUTS):
    waves = simulate(name, stop, dict(code=code, fin=f_in), probes, save_from=stop - 60e-9)
    time = waves["time"]
    try:
        state = measure.lock(time, waves["v(outp)"], waves["v(outn)"], f_in, stop)
    except measure.MeasurementError as error:
        print(f"{name}: {error}", flush=True)
        return waves, False
    return waves, bool(state["locked"])


def locked(arguments):
    """Trim, then 1.19, 1.22 and 1.25 GHz in; every figure is the worst of the three channels."""
    code, _ = trim(arguments.verbose)
    stop = 200e-9
    probes = OUTPUTS + CORE_NODES + ["i(vsupply)", INJECTED, OSCILLATOR]
    results = []
    for f_in in CHANNELS:
        waves, is_locked = locked_at(f"locked{f_in / 1e9:.2f}", code, f_in, stop, probes)
        time, start = waves["time"], stop - 40e-9
        carrier = 2 * f_in
        imbalance, phase = measure.balance(time, waves["v(outp)"], waves["v(outn)"], carrier, start, stop)
        core = {probe: waves[probe] for probe in CORE_NODES}
        stress = max(np.max(core["v(xdut.v2)"] - core["v(xdut.s1)"]),       # M1
                     np.max(core["v(xdut.v1)"] - core["v(xdut.xcore.pd)"]),  # cascode
                     np.max(core["v(xdut.xcore.pd)"] - core["v(xdut.s2)"]))   # pair
        window = measure.uniform(time, -waves["i(vsupply)"], start, stop)
        results.append(dict(
            f_in=f_in, locked=int(is_locked),
            swing=min(measure.swing(time, waves[probe], carrier, start, stop) for probe in OUTPUTS),
            imbalance=imbalance, phase=phase,
            spur=measure.spur(time, waves["v(outp)"], waves["v(outn)"], f_in, start, stop),
            power=float(np.mean(window[1])) * float(os.environ.get("SIGNOFF_VDD", "nan")),
            stress=float(stress),
            injected=abs(measure.phasor(time, waves[INJECTED], carrier, start, stop)),
            oscillator=abs(measure.phasor(time, waves[OSCILLATOR], carrier, start, stop))))
        if arguments.verbose:
            print(f"channel {f_in / 1e9:.2f} GHz in: " + ", ".join(f"{key} {value:.4g}" for key, value in results[-1].items()), flush=True)
    show("locked", min(one["locked"] for one in results))
    show("swing_mv", min(one["swing"] for one in results) * 1e3)
    show("imbalance_db", measure.worst_magnitude([one["imbalance"] for one in results]))
    show("phase_error_deg", measure.worst_magnitude([one["phase"] for one in results]))
    show("spur_dbc", max(one["spur"] for one in results))
    show("power_mw", next(one["power"] for one in results if one["f_in"] == 1.22e9) * 1e3)
    show("vds_max_v", max(one["stress"] for one in results))
    middle = next(one for one in results if one["f_in"] == 1.22e9)
    show("i_inj_ma", middle["injected"] * 1e3)
    show("i_osc_ma", middle["oscillator"] * 1e3)
    show("inj_ratio", middle["injected"] / middle["oscillator"])


def lock(arguments):
    """Trim, then bisect each locking edge between the trimmed frequency and the ends of the search range."""
    code, free = trim(arguments.verbose)
    stop = 250e-9
    runs = 0

    def is_locked(f_out):
        nonlocal runs
        runs += 1
        _, state = locked_at(f"lock{runs:02d}", code, f_out / 2, stop)
        if arguments.verbose:
            print(f"lock run {runs}: {f_out / 1e9:.5f} GHz out, {'locked' if state else 'not locked'}", flush=True)
        return state

    if not is_locked(free):
        raise BenchError(f"the macro does not lock at its own free-running frequency, {free / 1e9:.4f} GHz")
    edges = []
    for far in SEARCH:
        if is_locked(far):
            edges.append(far)
            continue
        inside, outside = free, far
        for _ in range(BISECTIONS):
            middle = (inside + outside) / 2
            if is_locked(middle):
                inside = middle
            else:
                outside = middle
        edges.append(inside)
    low, high = edges
    show("low_ghz", low / 1e9)
    show("high_ghz", high / 1e9)
    show("single_sided_pct", single_sided(low, high))


def wake(arguments):
    """Trim, then three wake-ups from power-down with the drive on; the worst channel's settling time."""
    code, _ = trim(arguments.verbose)
    stop, edge = 500e-9, 20e-9
    times, gates = [], []
    for f_in in CHANNELS:
        waves = simulate(f"wake{f_in / 1e9:.2f}", stop, dict(code=code, fin=f_in, en0=0, ton=edge), OUTPUTS + GATES)
        time, out = differential(waves)
        times.append(measure.settle_time(time, out, 2 * f_in, edge, stop))
        gates.append(max(bias_settle_time(time, waves[gate], f_in, edge, stop) for gate in GATES))
        if arguments.verbose:
            print(f"channel {f_in / 1e9:.2f} GHz in: {times[-1] * 1e9:.2f} ns, gate bias {gates[-1] * 1e9:.2f} ns", flush=True)
    show("time_ns", max(times) * 1e9)
    show("gate_settle_ns", max(gates) * 1e9)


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


BENCHES = {"freerun": freerun, "locked": locked, "lock": lock, "wake": wake}


def main():
    parser = argparse.ArgumentParser(description="Runs one bench of the whole macro in ngspice and prints its figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("-v", "--verbose", action="store_true", help="print each run's figures too")
    arguments = parser.parse_args()
    try:
        BENCHES[arguments.bench](arguments)
    except (BenchError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
