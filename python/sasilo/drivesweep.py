import argparse
import csv
import datetime
import math
import os
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import measure, pinet, tank
from .bench import CHANNELS, INJECTED, SEARCH, BenchError, channel_current, core_devices

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "sweeps/drive.toml"
TANK_CONFIG = "sweeps/tank.toml"
TANK_BENCHES = {code: f"pi_network_{code:02b}" for code in range(4)}
NOMINAL = 0.15
LOCK_FIGURES = ("band_code", "low_ghz", "high_ghz", "single_sided_pct")
LOCKED_FIGURES = ("band_code", "locked", "swing_mv", "i_inj_ma", "i_osc_ma", "inj_ratio")
TANK_FIGURES = ("with_q",)
COMPARED = ("loaded_q", "eq47_pct", "eq47_dev_pct", "held_pct", "held_dev_pct")
NORTON = ("i_norton_ma", "y_cascode_ms", "norton_residual_ma", "norton_ratio")
NORTON_COMPARED = ("eq47_norton_pct", "eq47_norton_dev_pct", "held_norton_pct", "held_norton_dev_pct")
CSV_COLUMNS = ("corner", "level", "drive", "attenuation_db", "status", "band_code", "free_ghz", "low_ghz", "high_ghz",
               "single_sided_pct", "i_inj_ma", "i_osc_ma", "inj_ratio", "swing_mv", "swing_1p22_mv", "locked", "locked_1p22",
               *COMPARED, *NORTON, *NORTON_COMPARED, "reason", "notes")
# A fit whose largest residual exceeds this fraction of the injection is noted.
NORTON_RESIDUAL = 0.05
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
DRIVE = re.compile(r"\s--drive\s+(\S+)")
BEGIN, END = ".. drive sweep begin", ".. drive sweep end"
SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of ([^;]+);", re.M)
PLOT_LIMIT = 100_000


class SweepError(RuntimeError):
    pass


# CONFIGURATION

def levels(config=CONFIG):
    """Drive levels of the configuration's own lock and locked benches, highest drive first.

    Each level is named by its benches' common suffix (lock_3db and locked_3db make level 3db),
    and its drive is read from their --drive option, so the levels are written down once.
    """
    settings = tomllib.loads((ROOT / config).read_text())
    found = {}
    for bench in settings.get("bench", []):
        kind, _, level = bench["name"].partition("_")
        match = DRIVE.search(" " + bench.get("command", ""))
        if kind not in ("lock", "locked") or not level or not match:
            continue
        drive = float(match[1])
        entry = found.setdefault(level, dict(level=level, drive=drive))
        if entry["drive"] != drive:
            raise SweepError(f"lock_{level} and locked_{level} drive {entry['drive']:g} and {drive:g} V")
        entry[kind] = bench["name"]
    if not found:
        raise SweepError(f"{config} has no lock_LEVEL or locked_LEVEL bench with a --drive option")
    unpaired = [level for level, entry in found.items() if "lock" not in entry or "locked" not in entry]
    if unpaired:
        raise SweepError(f"levels without both a lock and a locked bench: {', '.join(unpaired)}")
    return sorted(found.values(), key=lambda entry: -entry["drive"])


def settings_chain(config):
    """A configuration and every file it includes, depth first."""
    settings = tomllib.loads((ROOT / config).read_text())
    included = settings.get("include", [])
    chain = [settings]
    for one in [included] if isinstance(included, str) else included:
        chain += settings_chain(one)
    return chain


def library_cells(config=CONFIG):
    """The [library] cells of a configuration and its includes."""
    return [cell for settings in settings_chain(config) for cell in settings.get("library", {}).get("cells", [])]


def corners(config=CONFIG):
    """The [[corner]] names of a configuration and its includes, in their order."""
    found = [corner["name"] for settings in settings_chain(config) for corner in settings.get("corner", [])]
    if not found:
        raise SweepError(f"{config} and its includes name no corner")
    if len(set(found)) != len(found):
        raise SweepError(f"{config} names a corner twice: {', '.join(found)}")
    return found


def attenuation_db(drive):
    return 20 * math.log10(drive / NOMINAL)


# RUNS

def out_folder(corner, bench):
    if bench in TANK_BENCHES.values():
        return ROOT / "build/signoff/tank" / f"{bench}_{corner}"
    return ROOT / "build/signoff/drive" / corner / bench


def command(config, corner, bench):
    config = TANK_CONFIG if bench in TANK_BENCHES.values() else config
    return ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", str(out_folder(corner, bench).relative_to(ROOT))]


def run(config, corner, bench, logs, made):
    """One signoff sim run, with its output in logs and a record of its times, exit status and CPU time."""
    folder = logs / corner
    folder.mkdir(parents=True, exist_ok=True)
    return timed(command(config, corner, bench), folder / f"{bench}.log", folder / f"{bench}.run", made)


def timed(arguments, log, record, made):
    """Runs a command from the project's root with its output in log; its times, exit status and CPU time go to record."""
    record.unlink(missing_ok=True)
    started, clock = now(), datetime.datetime.now(datetime.timezone.utc)
    with open(log, "w") as stream:
        process = subprocess.Popen(arguments, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 rather than wait, because its usage counts every process of the run that was waited for
        _, status, usage = os.wait4(process.pid, 0)
    fields = dict(started=started, finished=now(), exit=os.waitstatus_to_exitcode(status), commit=made,
                  wall_s=f"{(datetime.datetime.now(datetime.timezone.utc) - clock).total_seconds():.1f}",
                  cpu_s=f"{usage.ru_utime + usage.ru_stime:.1f}", command=shlex.join(arguments))
    record.write_text("".join(f"{key}: {value}\n" for key, value in fields.items()))
    return fields


def recorded(corner, bench, logs):
    path = logs / corner / f"{bench}.run"
    if not path.exists():
        return {}
    return dict(line.split(": ", 1) for line in path.read_text().splitlines() if ": " in line)


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "models", "python", "signoff", "sweeps"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + " with local changes" * bool(changed)


def schedule(corner_names, entries):
    """The lock and locked runs of the sweep as (corner, bench), the long lock searches first."""
    return ([(corner, entry["lock"]) for corner in corner_names for entry in entries]
            + [(corner, entry["locked"]) for corner in corner_names for entry in entries])


def tank_schedule(corner_names, entries, logs):
    """The pi-network run of each band code that a trim chose, as (corner, bench), from the bench logs at hand.

    The code is known only once a bench has trimmed, so these runs follow the lock and locked runs.
    """
    found = []
    for corner, bench in schedule(corner_names, entries):
        try:
            code = int(float(figures(bench_log(corner, bench), ["band_code"])["band_code"]))
        except SweepError:
            continue
        if code in TANK_BENCHES and (corner, TANK_BENCHES[code]) not in found:
            found.append((corner, TANK_BENCHES[code]))
    return found


# BENCH LOGS

def figures(text, names):
    """The named 'name = value' figures of a bench's log, last value kept; each must be a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise SweepError(f"{name} is missing")
        try:
            number = float(found[name])
        except ValueError:
            raise SweepError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(number):
            raise SweepError(f"{name} = {found[name]} is not a finite number")
        values[name] = found[name]
    return values


def channel_locked(text, f_in_ghz=1.22):
    """Lock state of one channel from the locked bench's verbose line for it."""
    match = re.search(rf"^channel {f_in_ghz:.2f} GHz in: .*?\blocked ([01])\b", text, re.M)
    if not match:
        raise SweepError(f"no lock state for {f_in_ghz:.2f} GHz in")
    return int(match[1])


def channel_swing_mv(text, f_in_ghz=1.22):
    """Smaller side's swing of one channel in mV, from the locked bench's verbose line for it (printed in V)."""
    match = re.search(rf"^channel {f_in_ghz:.2f} GHz in: .*?\bswing (\S+?),", text, re.M)
    if not match:
        raise SweepError(f"no swing for {f_in_ghz:.2f} GHz in")
    try:
        value = float(match[1]) * 1e3
    except ValueError:
        raise SweepError(f"the swing {match[1]} for {f_in_ghz:.2f} GHz in is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise SweepError(f"the swing {match[1]} for {f_in_ghz:.2f} GHz in is not above 0")
    return f"{value:.4g}"


def free_running_ghz(text, code):
    """The trim's free-running frequency of a code, from a verbose bench log."""
    return figures(text, [f"trim_f_code{code}_ghz"])[f"trim_f_code{code}_ghz"]


def bench_error(text):
    return next((line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")), "")


def run_folder(corner, bench):
    folder = out_folder(corner, bench) / "spec" / bench / corner
    if not folder.is_dir():
        raise SweepError(f"no run folder for {bench} at {corner} under {out_folder(corner, bench)}")
    return folder


def bench_log(corner, bench):
    path = run_folder(corner, bench) / "command.log"
    if not path.exists():
        raise SweepError(f"no bench log in {path.parent}")
    return path.read_text(errors="replace")


def run_records(corner_names, entries, logs):
    """The record of every run of the sweep that has one, with the netlists that signoff named for it."""
    found = []
    tanks = [(corner, bench) for corner in corner_names for bench in TANK_BENCHES.values()]
    for corner, bench in schedule(corner_names, entries) + tanks:
        record = recorded(corner, bench, logs)
        if record:
            told = logs / corner / f"{bench}.log"
            text = told.read_text(errors="replace") if told.exists() else ""
            found.append(record | dict(corner=corner, bench=bench, schematic=next(iter(SCHEMATIC.findall(text)), "")))
    return found


def read_run(corner, bench, names, logs):
    """Figures of one signoff sim run, or the reason it gave none."""
    record = recorded(corner, bench, logs)
    if not record:
        raise SweepError("not run")
    try:
        text = bench_log(corner, bench)
    except SweepError as error:
        raise SweepError(f"exit {record['exit']}, {error}") from None
    if record["exit"] != "0":
        raise SweepError(f"exit {record['exit']}" + (f", {bench_error(text)}" if bench_error(text) else ""))
    try:
        values = figures(text, names)
    except SweepError as error:
        raise SweepError(f"{error}" + (f" ({bench_error(text)})" if bench_error(text) else "")) from None
    return values, text, record


# LOADED Q

def loaded_q(folder, corner):
    """Pole of (v1 - v2) / i(v1) with C_CM and M1 taken out, from a pi_network run, and the run's own record.

    This is the impedance that the pair's current sees, as in the model bench.
    """
    try:
        record, cases = pinet.load_run(folder)
        frequency, z4 = cases["with"]
        y3, _, _ = pinet.passive(z4)
        found = tank.resonator(frequency, tank.injected(pinet.impedance(y3)))
    except BenchError as error:
        raise SweepError(str(error)) from None
    if record.get("corner") != corner:
        raise SweepError(f"the run in {folder} is at {record.get('corner')}, not at {corner}")
    if not (math.isfinite(found["q"]) and found["q"] > 0):
        raise SweepError(f"the pole fit gives a loaded Q of {found['q']}")
    return found, record


def code_q(corner, code, logs):
    """The loaded Q of one band code at a corner with the pi network's records, or the reason it has none."""
    bench = TANK_BENCHES[code]
    try:
        _, _, record = read_run(corner, bench, TANK_FIGURES, logs)
        found, bench_record = loaded_q(run_folder(corner, bench), corner)
        if bench_record.get("code") != code:
            raise SweepError(f"the run is at code {bench_record.get('code')}")
    except SweepError as error:
        return dict(reason=f"{bench}: {error}")
    return dict(found, record=bench_record, run=record)


# INJECTION WITH V1 HELD
# The cascode's current at 2 f_in is the pair's injection plus a current that v1 drives through the cascode
# itself. Referred to the square of the drive's phase, i = A + y v1 at every channel, so a least-squares
# fit over the three channels of the locked bench gives the Norton injection A and the cascode's y.

def channel_phasors(folder, channels=CHANNELS):
    """v1 and the cascode's current at 2 f_in of each channel's locked run, referred to the drive's phase squared."""
    try:
        devices = core_devices(folder / "cells.spice", *INJECTED)
        found = []
        for f_in in channels:
            waves = measure.read_wrdata(folder / f"locked{f_in / 1e9:.2f}.txt")
            time = waves["time"]
            stop = time[-1]
            start = stop - 40e-9
            drive = measure.phasor(time, waves["v(xdut.gp)"] - waves["v(xdut.gn)"], f_in, start, stop)
            if abs(drive) == 0:
                raise SweepError(f"no drive at {f_in / 1e9:.2f} GHz in")
            reference = (drive / abs(drive)) ** 2
            found.append((measure.phasor(time, waves["v(xdut.v1)"], 2 * f_in, start, stop) / reference,
                          measure.phasor(time, channel_current(waves, devices), 2 * f_in, start, stop) / reference))
    except (BenchError, measure.MeasurementError, KeyError) as error:
        raise SweepError(f"waveforms: {error}") from None
    return found


def injection_fit(phasors):
    """Norton injection A and the cascode's admittance y of i = A + y v1, and the largest residual, all complex but the last."""
    if len(phasors) < 3:
        raise SweepError(f"{len(phasors)} channels cannot fit both A and y and check them")
    design = np.array([[1, voltage] for voltage, _ in phasors], dtype=complex)
    current = np.array([one for _, one in phasors], dtype=complex)
    if not np.all(np.isfinite(design)) or not np.all(np.isfinite(current)):
        raise SweepError("a channel's phasor is not finite")
    if np.linalg.cond(design) > 1e3:
        raise SweepError("v1 is nearly the same at every channel, so A and y cannot be told apart")
    (injection, admittance), *_ = np.linalg.lstsq(design, current, rcond=None)
    return complex(injection), complex(admittance), float(np.max(np.abs(design @ [injection, admittance] - current)))


# EQUATION (4.7) AND THE HELD AMPLITUDE

def reference_pct(ratio, q):
    """Single-sided locking range of equation (4.7) in percent, or None where I_inj/I_osc >= 1 gives it no value."""
    if not (math.isfinite(ratio) and ratio >= 0):
        raise SweepError(f"I_inj/I_osc of {ratio} is not a ratio")
    if not (math.isfinite(q) and q > 0):
        raise SweepError(f"a Q of {q} is not a quality factor")
    if ratio >= 1:
        return None
    return 100 / (2 * q) * ratio / math.sqrt(1 - ratio ** 2)


def held_pct(ratio, q):
    """Single-sided locking range r/(2Q) in percent of an oscillator whose amplitude is held."""
    if not (math.isfinite(ratio) and ratio >= 0):
        raise SweepError(f"I_inj/I_osc of {ratio} is not a ratio")
    if not (math.isfinite(q) and q > 0):
        raise SweepError(f"a Q of {q} is not a quality factor")
    return 100 / (2 * q) * ratio


def deviation_pct(measured, predicted):
    """How far the transistors' range lies from a prediction, in percent of the prediction."""
    if predicted is None:
        return None
    if not (math.isfinite(predicted) and predicted > 0):
        raise SweepError(f"a predicted range of {predicted} % cannot be compared")
    return 100 * (measured / predicted - 1)


def compare(row, q):
    """The compared columns of a row at a loaded Q, left empty where the row was not read in lock.

    Both expressions are taken with the locked bench's I_inj/I_osc and with the Norton injection's.
    """
    fields = dict.fromkeys(COMPARED + NORTON_COMPARED, "")
    if q is None:
        return fields
    fields["loaded_q"] = f"{q:.4g}"
    measured = number(row, "single_sided_pct")
    if not in_lock(row) or measured is None:
        return fields
    for ratio, suffix in ((number(row, "inj_ratio"), ""), (number(row, "norton_ratio"), "_norton")):
        if ratio is None:
            continue
        for name, value in (("eq47", reference_pct(ratio, q)), ("held", held_pct(ratio, q))):
            if value is not None:
                fields[f"{name}{suffix}_pct"] = f"{value:.4g}"
                fields[f"{name}{suffix}_dev_pct"] = f"{deviation_pct(measured, value):.4g}"
    return fields


# TABLE OF RUNS

def collect(corner_names, entries, logs):
    """One row for each corner and drive level; a run that gave no figures leaves its columns empty and says why."""
    rows, tanks = [], {}
    for corner in corner_names:
        tanks[corner] = {}
        for entry in entries:
            row = level_row(corner, entry, logs)
            reasons = [row["reason"]] if row["reason"] else []
            q = None
            if row["band_code"]:
                code = int(row["band_code"])
                found = tanks[corner].setdefault(code, code_q(corner, code, logs))
                q = found.get("q")
                if q is None:
                    reasons.append(f"pi network: {found['reason']}")
            row |= compare(row, q)
            row["status"] = "failed" if reasons else "ok"
            row["reason"] = "; ".join(reasons)
            rows.append(row)
    return rows, tanks


def level_row(corner, entry, logs):
    row = dict.fromkeys(CSV_COLUMNS, "") | dict(corner=corner, level=entry["level"], drive=f"{entry['drive']:g}",
                                                attenuation_db=f"{attenuation_db(entry['drive']):.1f}")
    reasons, notes, codes = [], [], {}
    try:
        values, _, _ = read_run(corner, entry["lock"], LOCK_FIGURES, logs)
        codes["lock"] = values.pop("band_code")
        row |= values
        if any(abs(float(values[name]) * 1e9 - limit) < 1e3 for name, limit in zip(("low_ghz", "high_ghz"), SEARCH)):
            notes.append("an edge at the end of the search range, so the range is at least this")
    except SweepError as error:
        reasons.append(f"lock: {error}")
    try:
        values, text, _ = read_run(corner, entry["locked"], LOCKED_FIGURES, logs)
        codes["locked"] = values.pop("band_code")
        row |= values
        row["locked_1p22"] = str(channel_locked(text))
        row["swing_1p22_mv"] = channel_swing_mv(text)
        row["free_ghz"] = free_running_ghz(text, int(float(codes["locked"])))
        injection, admittance, residual = injection_fit(channel_phasors(run_folder(corner, entry["locked"])))
        row |= dict(i_norton_ma=f"{abs(injection) * 1e3:.4g}", y_cascode_ms=f"{abs(admittance) * 1e3:.4g}",
                    norton_residual_ma=f"{residual * 1e3:.3g}", norton_ratio=f"{abs(injection) * 1e3 / float(row['i_osc_ma']):.4g}")
        if residual > NORTON_RESIDUAL * abs(injection):
            notes.append(f"the Norton fit leaves {residual * 1e3:.3f} mA at a channel")
        if row["locked_1p22"] != "1":
            notes.append("not locked at 1.22 GHz in, so the currents are not those of lock")
        elif row["locked"] != "1":
            notes.append("not every channel of the locked bench locked, so its worst swing may be of an unlocked output")
    except SweepError as error:
        reasons.append(f"locked: {error}")
    if codes:
        row["band_code"] = str(int(float(codes.get("locked", codes.get("lock")))))
    if len({int(float(code)) for code in codes.values()}) > 1:
        notes.append(f"the lock bench trimmed to code {int(float(codes['lock'])):02b} and the locked bench to "
                     f"{int(float(codes['locked'])):02b}")
    row["reason"] = "; ".join(reasons)
    row["notes"] = "; ".join(notes)
    return row


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, CSV_COLUMNS)
        table.writeheader()
        table.writerows(rows)


def read_csv(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SweepError(f"{path} holds no drive level")
    missing = [name for name in CSV_COLUMNS if name not in rows[0]]
    if missing:
        raise SweepError(f"{path} has no column {', '.join(missing)}")
    return rows


def number(row, name):
    """A figure of a row as a float, or None where its run gave none."""
    return float(row[name]) if row.get(name) else None


def in_lock(row):
    """Whether the row's I_inj/I_osc was read in lock, at 1.22 GHz in."""
    return row["locked_1p22"] == "1" and number(row, "inj_ratio") is not None


# NOTE

def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    show = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, show(header), rule, *map(show, lines), rule]


def shown(row, name, digits, signed=False):
    value = number(row, name)
    return "-" if value is None else f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def figure_lines(rows):
    header = ["corner", "drive (dB)", "code", "f0 (GHz)", "low (GHz)", "high (GHz)", "single-sided (%)", "I_inj (mA)",
              "I_osc (mA)", "I_inj/I_osc", "swing (mV)", "swing 1.22 (mV)", "status"]
    lines, notes = [], []
    for row in rows:
        marks = []
        for text in filter(None, (row["reason"], row["notes"])):
            notes.append(f"{row['corner']}, {row['attenuation_db']} dB: {text}")
            marks.append(f"[{len(notes)}]")
        lines.append([row["corner"], row["attenuation_db"], f"{int(row['band_code']):02b}" if row["band_code"] else "-",
                      shown(row, "free_ghz", 3), shown(row, "low_ghz", 3), shown(row, "high_ghz", 3),
                      shown(row, "single_sided_pct", 2), shown(row, "i_inj_ma", 3), shown(row, "i_osc_ma", 3),
                      shown(row, "inj_ratio", 3), shown(row, "swing_mv", 1), shown(row, "swing_1p22_mv", 1),
                      " ".join([row["status"], *marks])])
    return rst_table(header, lines), notes


def expression_cells(row, ratio_name, suffix=""):
    """The (4.7) and r/(2Q) cells of a row for one ratio, or why there are none."""
    ratio = number(row, ratio_name)
    missing = "not in lock" if ratio is not None and not in_lock(row) else "-"
    reference = "no value" if in_lock(row) and ratio is not None and ratio >= 1 and row["loaded_q"] else missing
    return [shown(row, f"eq47{suffix}_pct", 2) if row[f"eq47{suffix}_pct"] else reference,
            shown(row, f"eq47{suffix}_dev_pct", 1, True) if row[f"eq47{suffix}_dev_pct"] else reference,
            shown(row, f"held{suffix}_pct", 2) if row[f"held{suffix}_pct"] else missing,
            shown(row, f"held{suffix}_dev_pct", 1, True) if row[f"held{suffix}_dev_pct"] else missing]


def comparison_lines(rows):
    header = ["corner", "drive (dB)", "Q", "I_inj/I_osc", "transistors (%)", "(4.7) (%)", "from (4.7) (%)",
              "r/(2Q) (%)", "from r/(2Q) (%)"]
    lines = [[row["corner"], row["attenuation_db"], shown(row, "loaded_q", 2), shown(row, "inj_ratio", 3),
              shown(row, "single_sided_pct", 2), *expression_cells(row, "inj_ratio")] for row in rows]
    return rst_table(header, lines)


def norton_lines(rows):
    header = ["corner", "drive (dB)", "A (mA)", "y (mS)", "residual (uA)", "A/I_osc", "(4.7) (%)", "from (4.7) (%)",
              "r/(2Q) (%)", "from r/(2Q) (%)"]
    lines = [[row["corner"], row["attenuation_db"], shown(row, "i_norton_ma", 3), shown(row, "y_cascode_ms", 3),
              f"{number(row, 'norton_residual_ma') * 1e3:.1f}" if row["norton_residual_ma"] else "-",
              shown(row, "norton_ratio", 3), *expression_cells(row, "norton_ratio", "_norton")] for row in rows]
    return rst_table(header, lines)


def standing(measured, held, held_off, reference, reference_off):
    """Where a range lies against r/(2Q) and (4.7), and the nearer of the two."""
    nearer = "r/(2Q)" if abs(held_off) <= abs(reference_off) else "equation (4.7)"
    place = "between the two" if held <= measured <= reference else "below both" if measured < held else "above both"
    return place, nearer


def verdict(row):
    """What the transistors follow at one corner and level, in two sentences."""
    where = f"At {row['corner']}"
    if row["status"] != "ok":
        return f"{where} the level failed, so it gives no comparison."
    if not in_lock(row):
        return f"{where} the 1.22 GHz channel did not lock, so the currents give no comparison."
    ratio, measured = number(row, "inj_ratio"), number(row, "single_sided_pct")
    held, held_off = number(row, "held_pct"), number(row, "held_dev_pct")
    said = f"{where} (Q {number(row, 'loaded_q'):.2f}, I_inj/I_osc {ratio:.3f}) the transistors lock over {measured:.2f} %"
    if not row["eq47_pct"]:
        said += f". Equation (4.7) has no value there, and r/(2Q) gives {held:.2f} % ({held_off:+.1f} %)."
    else:
        reference, reference_off = number(row, "eq47_pct"), number(row, "eq47_dev_pct")
        place, nearer = standing(measured, held, held_off, reference, reference_off)
        said += (f", {place}, and follow {nearer}. r/(2Q) gives {held:.2f} % ({held_off:+.1f} %) and (4.7) "
                 f"{reference:.2f} % ({reference_off:+.1f} %), {1 / math.sqrt(1 - ratio ** 2):.3f} times r/(2Q).")
    if row["held_norton_pct"] and row["eq47_norton_pct"]:
        values = [number(row, name) for name in ("held_norton_pct", "held_norton_dev_pct", "eq47_norton_pct",
                                                 "eq47_norton_dev_pct")]
        place, nearer = standing(measured, *values)
        said += (f" With the Norton injection (A/I_osc {number(row, 'norton_ratio'):.3f}) they lie {place} and follow "
                 f"{nearer}, at {values[1]:+.1f} % from r/(2Q) and {values[3]:+.1f} % from (4.7).")
    return said


def provenance(records):
    commits = sorted({record.get("commit", "") for record in records if record.get("commit")})
    started = min((record["started"] for record in records if record.get("started")), default="")
    finished = max((record["finished"] for record in records if record.get("finished")), default="")
    cpu = sum(float(record["cpu_s"]) for record in records if record.get("cpu_s"))
    return commits, started, finished, cpu


def failed_runs(records, expected):
    failed = [f"{record['corner']} {record['bench']}" for record in records if record.get("exit") != "0"]
    said = f"Of these, {', '.join(failed)} exited non-zero" if failed else "Each exited 0"
    if len(records) < expected:
        said += f", and {expected - len(records)} of the sweep's {expected} runs have no record"
    return said + "."


def wall_minutes(started, finished):
    if not (started and finished):
        return None
    moments = [datetime.datetime.strptime(text, "%Y-%m-%d %H:%M:%S UTC") for text in (started, finished)]
    return (moments[1] - moments[0]).total_seconds() / 60


def tank_lines(tanks):
    lines = []
    for corner, codes in tanks.items():
        for code, found in sorted(codes.items()):
            if "q" not in found:
                lines.append(f"- {escape(corner)}, code {code:02b}: no loaded Q ({escape(found['reason'])}).")
                continue
            record = found["record"]
            lines.append(f"- {escape(corner)}, code {code:02b}: Q {found['q']:.3f}, pole at {found['f_hz'] / 1e9:.4f} GHz, "
                         f"peak {found['r_ohm']:.0f} ohm, from ``{found['run']['command']}`` (bench run "
                         f"{record.get('date', 'undated')} on {record.get('commit', 'no recorded commit')}).")
    return lines


def write_note(rows, records, tanks, document, config, tabulated, expected):
    commits, started, finished, cpu = provenance(records)
    wall = wall_minutes(started, finished)
    schematic = sorted({record.get("schematic", "") for record in records})
    if len(schematic) == 1 and schematic[0]:
        named = schematic[0].split(", ")
        extracted = [cell for cell in library_cells(config) if cell not in named]
        netlists = (f"Signoff reports {', '.join(extracted) or 'no cell'} extracted and {', '.join(named)} as schematics "
                    f"in every run.")
    else:
        netlists = ("Signoff did not report the netlists alike for every run: "
                    + "; ".join(one or "not reported" for one in schematic) + ".")
    figures_table, notes = figure_lines(rows)
    nominal = [row for row in rows if float(row["drive"]) == NOMINAL]
    lines = [f"Written by python/sasilo/drivesweep.py from build/sweeps/drive.csv, so it is not edited by hand.",
             "",
             f"The sweep made {len(records)} runs of ``signoff sim``. Each lock and locked bench ran as "
             f"``signoff sim {config} BENCH --corner CORNER --samples 0 -j 1 --out build/signoff/drive/CORNER/BENCH``, "
             f"and the pi network of the band code that the trim chose at each corner as ``signoff sim {TANK_CONFIG} "
             f"pi_network_CODE --corner CORNER --samples 0 -j 1 --out build/signoff/tank/pi_network_CODE_CORNER``. "
             f"{failed_runs(records, expected)} "
             f"The runs were made on {', '.join(commits) or 'no recorded commit'} from {started or 'no recorded start'} "
             f"to {finished or 'no recorded end'}" + (f" ({wall:.1f} minutes)" if wall is not None else "")
             + f" and took {cpu / 60:.1f} CPU-minutes of user and system time. {netlists} "
             f"Tabulated by ``{tabulated}`` on {now()}.",
             "",
             "The loaded Q is the pole of (v1 - v2) / i(v1) with C_CM in place and M1 taken out on four nodes, "
             "from the pi-network bench of the band code that the trim chose at that corner:",
             "", *tank_lines(tanks), "",
             *figures_table, ""]
    if notes:
        lines += [f"{index}. {escape(text)}" for index, text in enumerate(notes, 1)] + [""]
    lines += ["The transistors' range against the two expressions with the locked bench's I_inj/I_osc, each deviation "
              "in percent of the expression:", "", *comparison_lines(rows), "",
              "The same with the Norton injection A, fitted with the cascode's admittance y to the locked bench's three "
              "channels (residual is the fit's largest miss):", "", *norton_lines(rows), "",
              "At the nominal drive of 150 mV peak per side:", ""]
    lines += [f"- {escape(verdict(row))}" for row in nominal]
    pinet.replace_block(document, "\n".join(lines).rstrip(), BEGIN, END)


def quoted(word):
    return f'"{word}"' if re.search(r"[\s']", word) and not re.search(r'["$`\\]', word) else shlex.quote(word)


def escape(text):
    return re.sub(r"([*`|_\\])", r"\\\1", text)


# PLOT

def plot(rows, records, path, config=CONFIG):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawn = [row for row in rows if row["status"] == "ok" and in_lock(row)]
    if not drawn:
        raise SweepError("no corner and level was read in lock, so there is nothing to plot")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.4), sharex=True, dpi=100,
                                          gridspec_kw=dict(height_ratios=(1, 1.6)))
    colours = dict(zip(dict.fromkeys(row["corner"] for row in rows), ("tab:blue", "tab:green", "tab:red", "tab:orange")))
    for corner, colour in colours.items():
        points = sorted((float(row["attenuation_db"]), row) for row in drawn if row["corner"] == corner)
        if not points:
            continue
        levels_db = [level for level, _ in points]
        upper.plot(levels_db, [number(row, "swing_1p22_mv") for _, row in points], "o-", color=colour, markersize=4,
                   label=corner)
        lower.plot(levels_db, [number(row, "single_sided_pct") for _, row in points], "o-", color=colour, markersize=4)
        for name, style in (("eq47_pct", "--"), ("held_pct", ":")):
            values = [(level, number(row, name)) for level, row in points if row[name]]
            lower.plot([level for level, _ in values], [value for _, value in values], style, color=colour, linewidth=1.2)
    lower.plot([], [], "o-", color="0.3", markersize=4, label="transistors")
    lower.plot([], [], "--", color="0.3", label="equation (4.7)")
    lower.plot([], [], ":", color="0.3", label="r/(2Q), amplitude held")
    left_out = [f"{row['corner']} {row['attenuation_db']} dB: {'failed' if row['status'] != 'ok' else 'not locked at 1.22 GHz in'}"
                for row in rows if row not in drawn]
    if left_out:
        lower.text(0.02, 0.97, "not drawn:\n" + "\n".join(left_out), transform=lower.transAxes, fontsize=7, va="top",
                   color="tab:red")

    upper.set_ylabel("swing at 1.22 GHz in (mV)", fontsize=8)
    upper.legend(fontsize=7, ncol=4, loc="lower right")
    lower.set_ylabel("single-sided locking range (%)", fontsize=8)
    lower.set_xlabel("drive against 150 mV peak per side (dB)", fontsize=8)
    lower.legend(fontsize=7, loc="upper left" if not left_out else "lower right")
    lower.set_ylim(bottom=0)
    for axes in (upper, lower):
        axes.grid(color="0.85", linewidth=0.5)
        axes.tick_params(labelsize=8)
    commits, started, _, _ = provenance(records)
    saved(figure, path, f"signoff sim {config} and {TANK_CONFIG} at each corner, core extracted, "
                        f"{', '.join(commits)}, {started[:10]}", PLOT_LIMIT, SweepError, bottom=0.03, width=200)


def saved(figure, path, footer, most_bytes, error, bottom=0.05, width=140, size=6):
    """Writes the figure to path with footer wrapped at its foot, and fails with error where the file is over most_bytes."""
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(footer, width)), fontsize=size, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    if path.stat().st_size > most_bytes:
        raise error(f"{path} is {path.stat().st_size} bytes, more than {most_bytes}")


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Runs the pi network and the lock and locked benches at each drive level "
                                                 "at every sign-off corner, and compares the single-sided locking range "
                                                 "with equation (4.7) and with r/(2Q).")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--jobs", type=int, choices=(1, 2, 3), default=3, help="signoff sim runs at once")
    parser.add_argument("--collect", action="store_true", help="tabulate the runs already in build/, run nothing")
    parser.add_argument("--plot", default="doc/plots/drive_sweep.png")
    parser.add_argument("--doc", default="doc/datasheet/drive.rst")
    arguments = parser.parse_args()
    tabulated = " ".join(map(quoted, ["python3", "-m", "sasilo.drivesweep", *sys.argv[1:]]))

    try:
        entries = levels(arguments.config)
        corner_names = corners(arguments.config)
    except SweepError as error:
        sys.exit(f"error: {error}")
    logs = ROOT / "build/sweeps/drive"
    logs.mkdir(parents=True, exist_ok=True)

    if not arguments.collect:
        made = commit()
        for runs in (lambda: schedule(corner_names, entries), lambda: tank_schedule(corner_names, entries, logs)):
            with ThreadPoolExecutor(arguments.jobs) as pool:
                running = {pool.submit(run, arguments.config, corner, bench, logs, made): (corner, bench)
                           for corner, bench in runs()}
                for future in as_completed(running):
                    corner, bench = running[future]
                    print(f"{corner} {bench}: exit {future.result()['exit']}", flush=True)

    rows, tanks = collect(corner_names, entries, logs)
    records = run_records(corner_names, entries, logs)
    table = ROOT / "build/sweeps/drive.csv"
    write_csv(rows, table)
    try:
        rows = read_csv(table)
        expected = len(schedule(corner_names, entries)) + len(tank_schedule(corner_names, entries, logs))
        write_note(rows, records, tanks, ROOT / arguments.doc, arguments.config, tabulated, expected)
        plot(rows, records, ROOT / arguments.plot, arguments.config)
    except (SweepError, BenchError) as error:
        sys.exit(f"error: {error}")
    for row in rows:
        print(f"{row['corner']:8} {row['attenuation_db']:>6} dB {row['drive']:>6} V {row['status']:7} "
              + ", ".join(f"{name}={row[name] or '-'}" for name in CSV_COLUMNS[5:-2])
              + (f"  {row['reason']}" if row["reason"] else ""))
    return int(any(row["status"] != "ok" for row in rows) or any(record.get("exit") != "0" for record in records))


if __name__ == "__main__":
    sys.exit(main())
