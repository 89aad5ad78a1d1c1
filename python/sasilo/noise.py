import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bench, measure, pinet, stability, tank
from .bench import ERRORS, MACRO, ROOT, BenchError, environment, guarded, restated, show

BOLTZMANN = 1.380649e-23
NOISE_BAND = (2.0e9, 2.9e9, 91)
OFFSETS = (1e6, 10e6)
F_IN = 1.22e9
STOP = 200e-9
READ = 40e-9  # the last 40 ns of each transient
NODES = ("v(xdut.v1)", "v(xdut.v2)")
RESISTOR_CHECK = dict(w=1.0, l=14.2, temperature=27.0)  # the buffer's bias resistor
COMPONENTS = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(thermal|1overf))$")


# LEESON'S EXPRESSION

def leeson(density, resistance, amplitude, f0, q, offset):
    """Single-sideband phase noise in dBc/Hz of a tank of peak resistance R and loaded Q.

    density is the single-sided noise current across the tank (A^2/Hz), amplitude the peak voltage
    across it. Half of the noise is taken as phase noise, and no flicker corner is added.
    """
    values = dict(density=density, resistance=resistance, amplitude=amplitude, f0=f0, q=q)
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"Leeson's expression needs a positive {name}, got {value!r}")
    offset = np.asarray(offset, dtype=float)
    if not np.all(np.isfinite(offset)) or np.any(offset <= 0):
        raise BenchError(f"offsets must be positive, got {offset}")
    floor = density * resistance ** 2 / amplitude ** 2
    return 10 * np.log10(floor * (1 + (f0 / (2 * q * offset)) ** 2))


# NOISE TABLES

def read_noise(path):
    """Columns of a wrdata file of ngspice's noise1 plot written with 'all', the frequency once."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if len(rows) < 3 or rows[0][:1] != ["frequency"]:
        raise BenchError(f"{path} holds no noise table with frequency first")
    names = rows[0]
    if any(len(row) != len(names) for row in rows[1:]):
        raise BenchError(f"{path}: a row without {len(names)} fields")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value that is not finite")
    columns = {}
    for index, name in enumerate(names):
        if name in columns and not np.array_equal(columns[name], table[:, index]):
            raise BenchError(f"{path}: two columns named {name} differ")
        columns[name] = table[:, index]
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise BenchError(f"{path} holds no {name}")
    if np.any(np.diff(columns["frequency"]) <= 0):
        raise BenchError(f"{path}: the frequency does not increase")
    return columns


def contributions(columns, tolerance=0.01):
    """Input-referred noise current density of every generator (A^2/Hz), and the total.

    ngspice writes spectral densities as V or A per root hertz. Each device's total is taken (its
    parts carry a suffix), squared, and divided by the squared gain of the output over the input.
    """
    output, total = columns["onoise_spectrum"], columns["inoise_spectrum"]
    if np.any(output <= 0) or np.any(total <= 0):
        raise BenchError("the noise run gives no output or input noise")
    gain = (output / total) ** 2
    found = {}
    for name, value in columns.items():
        device = re.sub(r"^onoise[._]", "", name)
        if device == name or name == "onoise_spectrum" or COMPONENTS.search(name):
            continue
        found[device] = value ** 2 / gain
    if not found:
        raise BenchError("the noise run holds no generator: the breakdown needs pts_per_summary")
    summed = sum(found.values())
    if np.max(np.abs(summed / total ** 2 - 1)) > tolerance:
        raise BenchError(f"the generators add up to {np.max(summed / total ** 2):.3f} of the total noise")
    return found, total ** 2


def groups(found, devices):
    """Noise density of each group of generators; devices maps the core's named devices to a group."""
    rules = [
        ("inductor losses", r"^r\.xdut\.x(tank|choke)\."),
        *((group, rf"^m\.xdut\.xcore\.{re.escape(name.lower())}\.") for name, group in devices.items()),
        ("bank switches and other core devices", r"^m\.xdut\.xcore\."),
        ("output buffer", r"^\w\.xdut\.xbuf\."),
        ("input bias", r"^\w\.xdut\.xinbias\."),
        ("bias block", r"^\w\.xdut\.xbias\."),
        ("drive source, 50 ohm a side", r"^rsource[pn]$"),
        ("other bench resistors", r"^r(enable|band\d|load[pn])$"),
    ]
    totals = {group: 0.0 for group, _ in rules}
    for device, value in found.items():
        group = next((group for group, rule in rules if re.search(rule, device.lower())), None)
        if group is None:
            raise BenchError(f"the noise generator {device} belongs to no group")
        totals[group] = totals[group] + value
    return {group: value for group, value in totals.items() if np.any(np.asarray(value) > 0)}


def core_groups(netlist):
    """The core's devices that get their own group, found by their nets."""
    named = {}
    for group, gate, channel in (("M1", "v1", ("v2", "s1")), ("cascode", "vdd", ("v1", "pd")),
                                 ("push-push pair", "gp", ("pd", "s2")), ("push-push pair", "gn", ("pd", "s2"))):
        for name, _, _ in bench.core_devices(netlist, gate, channel):
            named[name] = group
    return named


# NGSPICE RUNS

def run_deck(name, lines):
    header, _, folder = environment()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(restated(lines, header)) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}); see {folder / name}.log")
    # KLU gives wrong noise, so a run that did not use the sparse solver is refused
    if "klu" in log.lower() or "using sparse" not in log.lower():
        raise BenchError(f"{name} did not run on the sparse solver; see {folder / name}.log")
    return log


def noise_run(name, params, band=NOISE_BAND, fixture=MACRO):
    """.noise of v1 - v2 at the operating point, referred to a current from v2 into v1."""
    header, netlist, folder = environment()
    start, stop, points = band
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    run_deck(name, [
        f"* sasilo noise run {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{ROOT / file}"' for file in fixture.files),
        *(f".param {key}={value:.9g}" for key, value in params.items()),
        "itest xdut.v2 xdut.v1 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"noise v(xdut.v1, xdut.v2) itest lin {points} {start:.6g} {stop:.6g} 1",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data.name} all",
        ".endc",
        ".end",
    ])
    return read_noise(data)


def resistor_check(header):
    """Thermal noise of one res_high_po against 4kT/R at low frequency: the ratio, and R from the operating point."""
    name = "resistor_noise"
    _, _, folder = environment()
    data, value = folder / f"{name}.txt", folder / f"{name}_ohm.txt"
    data.unlink(missing_ok=True)
    value.unlink(missing_ok=True)
    run_deck(name, [
        "* res_high_po thermal noise",
        f'.include "{header}"',
        f"xr a 0 0 sky130_fd_pr__res_high_po w={RESISTOR_CHECK['w']} l={RESISTOR_CHECK['l']}",
        "itest 0 a dc 1u ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "let resistance = v(a) / 1u",
        f"print resistance > {value.name}",
        "noise v(a) itest lin 11 1e6 2e6 1",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data.name} onoise_spectrum",
        ".endc",
        ".end",
    ])
    resistance = stability.read_print(value, ["resistance"])["resistance"]
    table = measure.read_wrdata(data, scale="frequency")
    if "onoise_spectrum" not in table or resistance <= 0:
        raise BenchError(f"{name} gives no output noise or no resistance")
    temperature = float(os.environ.get("SIGNOFF_TEMP", RESISTOR_CHECK["temperature"])) + 273.15
    expected = 4 * BOLTZMANN * temperature * resistance
    return float(np.mean(table["onoise_spectrum"] ** 2) / expected), resistance


# BENCH

def amplitudes():
    """Differential peak of v1 - v2 free-running at code 10 and locked at 1.22 GHz in, and the free frequency."""
    waves = bench.simulate("free", STOP, dict(code=pinet.CODE, ain=0, kick=1e-3), list(NODES), save_from=STOP / 2)
    time, tank_voltage = waves["time"], waves[NODES[0]] - waves[NODES[1]]
    steady, _ = measure.steady(time, tank_voltage, STOP)
    if not steady:
        raise BenchError("the free run at code 10 has no steady amplitude")
    free = measure.frequency(time, tank_voltage, STOP - READ, STOP)
    free_amplitude = abs(measure.phasor(time, tank_voltage, free, STOP - READ, STOP))

    waves, state = bench.locked_at("locked", pinet.CODE, F_IN, STOP, bench.OUTPUTS + list(NODES))
    if not state:
        raise BenchError(f"the macro is not locked at {F_IN / 1e9:.2f} GHz in")
    time, tank_voltage = waves["time"], waves[NODES[0]] - waves[NODES[1]]
    locked_amplitude = abs(measure.phasor(time, tank_voltage, 2 * F_IN, STOP - READ, STOP))
    return free, free_amplitude, locked_amplitude


def phase_noise(arguments):
    """Estimate of the free-running phase noise from .noise, the passive tank and the tank amplitude."""
    header, netlist, folder = environment()
    text = netlist.read_text()
    if "g5v0" in text.lower():
        raise BenchError("the netlist holds a g5v0 device, whose noise this kit gives wrongly")
    record = dict(
        command=" ".join(sys.argv), date=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        commit=pinet.commit(), corner=os.environ.get("SIGNOFF_CORNER", "unknown"), code=pinet.CODE,
        netlist=pinet.netlist_kind(text))

    ratio, resistance = resistor_check(header)
    show("res_high_po_noise_ratio", ratio)
    if abs(ratio - 1) > 0.05:
        raise BenchError(f"res_high_po makes {ratio:.3f} of 4kTR of thermal noise")

    frequency, z4 = pinet.impedance_matrix("noise_tank", dict(code=pinet.CODE), netlist)
    y3, _, _ = pinet.passive(z4)
    peak = tank.resonator(frequency, pinet.differential(pinet.impedance(y3)))

    columns = noise_run("noise", dict(code=pinet.CODE))
    found, total = contributions(columns)
    grouped = groups(found, core_groups(netlist))

    free, free_amplitude, locked_amplitude = amplitudes()
    density = float(np.interp(free, columns["frequency"], total))
    shares = {group: float(np.interp(free, columns["frequency"], value)) / density for group, value in grouped.items()}
    estimates = {}
    for label, amplitude in (("free", free_amplitude), ("locked", locked_amplitude)):
        estimates[label] = [float(value) for value in leeson(density, peak["r_ohm"], amplitude, free, peak["q"], OFFSETS)]

    show("tank_q", peak["q"])
    show("tank_differential_ohm", peak["r_ohm"])
    show("noise_density_pa2_hz", density * 1e24)
    show("free_ghz", free / 1e9)
    show("free_amplitude_mv", free_amplitude * 1e3)
    show("locked_amplitude_mv", locked_amplitude * 1e3)
    for label, values in estimates.items():
        for offset, value in zip(OFFSETS, values):
            show(f"estimate_{label}_{offset / 1e6:g}mhz_dbc_hz", value)
    record.update(
        q=peak["q"], resistance_ohm=peak["r_ohm"], tank_f_hz=peak["f_hz"], density=density,
        shares=shares, free_hz=free, free_amplitude=free_amplitude, locked_amplitude=locked_amplitude,
        estimates=estimates, offsets=list(OFFSETS), res_high_po_ratio=ratio, res_high_po_ohm=resistance)
    (folder / "phase_noise_run.json").write_text(json.dumps(record, indent=1) + "\n")


# REPORT

BEGIN, END = ".. phase noise results begin", ".. phase noise results end"


def report(arguments):
    try:
        record = json.loads((arguments.run / "phase_noise_run.json").read_text())
        free, density, q, resistance = record["free_hz"], record["density"], record["q"], record["resistance_ohm"]
        shares, estimates, offsets = record["shares"], record["estimates"], record["offsets"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"the run in {arguments.run} cannot be read: {error}") from error
    if abs(sum(shares.values()) - 1) > 0.01:
        raise BenchError(f"the noise shares add up to {sum(shares.values()):.3f}")
    if [round(offset) for offset in offsets] != [round(offset) for offset in OFFSETS]:
        raise BenchError(f"the run has offsets {offsets}, not {list(OFFSETS)}")
    for label, amplitude in (("free", record["free_amplitude"]), ("locked", record["locked_amplitude"])):
        again = leeson(density, resistance, amplitude, free, q, OFFSETS)
        if np.max(np.abs(again - np.asarray(estimates[label]))) > 0.01:
            raise BenchError(f"the {label} estimate does not follow from the run's own figures")

    tank_rows = [
        ["free-running frequency, code 10", f"{free / 1e9:.4f} GHz", "free run"],
        ["passive tank, differential pole", f"{record['tank_f_hz'] / 1e9:.4f} GHz", "AC run, M1 taken out"],
        ["loaded Q", f"{q:.2f}", "AC run, M1 taken out"],
        ["differential peak resistance R_d", f"{resistance:.0f} ohm", "AC run, M1 taken out"],
        ["noise current across the tank", f"{math.sqrt(density) * 1e12:.2f} pA/sqrt(Hz)", ".noise at the free-running frequency"],
        ["v1 - v2, free-running", f"{record['free_amplitude'] * 1e3:.0f} mV peak", "free run, last 40 ns"],
        ["v1 - v2, locked at 1.22 GHz in", f"{record['locked_amplitude'] * 1e3:.0f} mV peak", "locked run, last 40 ns"],
        ["res_high_po noise against 4kTR", f"{record['res_high_po_ratio']:.4f}", f"{record['res_high_po_ohm']:.0f} ohm, 1 to 2 MHz"],
    ]
    share_rows = [[group, f"{share * 100:.1f}"] for group, share in sorted(shares.items(), key=lambda item: -item[1])]
    estimate_rows = [
        ["free-running, at its own amplitude", f"{record['free_amplitude'] * 1e3:.0f}"]
        + [f"{value:.1f}" for value in estimates["free"]],
        ["same noise, at the locked amplitude", f"{record['locked_amplitude'] * 1e3:.0f}"]
        + [f"{value:.1f}" for value in estimates["locked"]],
    ]
    text = "\n".join([
        f"Figures of ``{arguments.command}``, run {record['date']} on {record['commit']} at {record['corner']} "
        f"with band code 10, {record['netlist']}. Written by python/sasilo/noise.py, so it is not edited by hand.",
        "",
        pinet.table(["item", "value", "from"], tank_rows),
        "",
        pinet.table(["noise source", "share of the noise density (%)"], share_rows),
        "",
        pinet.table(["estimate", "v1 - v2 (mV peak)"] + [f"L at {offset / 1e6:g} MHz (dBc/Hz)" for offset in OFFSETS],
                    estimate_rows),
    ])
    pinet.replace_block(arguments.document, text, BEGIN, END)
    for label, values in estimates.items():
        for offset, value in zip(OFFSETS, values):
            show(f"estimate_{label}_{offset / 1e6:g}mhz_dbc_hz", value)


def main():
    parser = argparse.ArgumentParser(description="Phase-noise estimate from .noise: run through signoff, then the report.")
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("bench", help=".noise, the passive tank and the amplitudes, run through signoff")
    writing = commands.add_parser("report", help="the results block of the document from a run")
    writing.add_argument("run", type=Path, help="the bench's run folder, which holds phase_noise_run.json")
    writing.add_argument("document", type=Path)
    writing.add_argument("--command", required=True, help="the command that made the run, for the record")
    arguments = parser.parse_args()
    return guarded({"bench": phase_noise, "report": report}[arguments.action], arguments)


if __name__ == "__main__":
    sys.exit(main())
