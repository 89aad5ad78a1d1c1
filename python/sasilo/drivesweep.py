import argparse
import csv
import datetime
import math
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .bench import SEARCH

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "sweeps/drive.toml"
CORNER = "tt"
NOMINAL = 0.15
LOCK_FIGURES = ("low_ghz", "high_ghz", "single_sided_pct")
LOCKED_FIGURES = ("i_inj_ma", "i_osc_ma", "inj_ratio")
CSV_COLUMNS = ("level", "drive", "attenuation_db", "status", *LOCK_FIGURES, *LOCKED_FIGURES, "locked_1p22", "reason", "notes")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
DRIVE = re.compile(r"\s--drive\s+(\S+)")
BEGIN, END = ".. drive sweep begin", ".. drive sweep end"
SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of ([^;]+);", re.M)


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


def library_cells(config=CONFIG):
    """The [library] cells of a configuration and its includes."""
    settings = tomllib.loads((ROOT / config).read_text())
    included = settings.get("include", [])
    cells = settings.get("library", {}).get("cells", [])
    for one in [included] if isinstance(included, str) else included:
        cells += library_cells(one)
    return cells


def attenuation_db(drive):
    return 20 * math.log10(drive / NOMINAL)


# RUNS

def out_folder(bench):
    return ROOT / "build/signoff/drive" / bench


def command(config, bench):
    return ["signoff", "sim", config, bench, "--corner", CORNER, "--samples", "0", "-j", "1",
            "--out", str(out_folder(bench).relative_to(ROOT))]


def run(config, bench, logs, made):
    log = logs / f"{bench}.log"
    record = logs / f"{bench}.run"
    record.unlink(missing_ok=True)
    started = now()
    with open(log, "w") as stream:
        done = subprocess.run(command(config, bench), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    fields = dict(started=started, finished=now(), exit=done.returncode, commit=made, command=shlex.join(command(config, bench)))
    record.write_text("".join(f"{key}: {value}\n" for key, value in fields.items()))
    return fields


def recorded(bench, logs):
    path = logs / f"{bench}.run"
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


def bench_error(text):
    return next((line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")), "")


def bench_log(bench):
    found = sorted((out_folder(bench) / "spec" / bench).glob(f"{CORNER}*/command.log"))
    if len(found) != 1:
        raise SweepError(f"{len(found)} bench logs for {bench} at {CORNER} under {out_folder(bench).relative_to(ROOT)}")
    return found[0].read_text(errors="replace")


def read_run(bench, names, logs):
    """Figures of one signoff sim run, or the reason it gave none."""
    record = recorded(bench, logs)
    if not record:
        raise SweepError("not run")
    told = (logs / f"{bench}.log").read_text(errors="replace") if (logs / f"{bench}.log").exists() else ""
    record["schematic"] = next(iter(SCHEMATIC.findall(told)), "")
    try:
        text = bench_log(bench)
    except SweepError as error:
        raise SweepError(f"exit {record['exit']}, {error}") from None
    if record["exit"] != "0":
        raise SweepError(f"exit {record['exit']}" + (f", {bench_error(text)}" if bench_error(text) else ""))
    try:
        values = figures(text, names)
    except SweepError as error:
        raise SweepError(f"{error}" + (f" ({bench_error(text)})" if bench_error(text) else "")) from None
    return values, text, record


def collect(entries, logs):
    """One row for each drive level; a run that gave no figures leaves its columns empty and says why."""
    rows, records = [], []
    for entry in entries:
        row = dict.fromkeys(CSV_COLUMNS, "") | dict(level=entry["level"], drive=f"{entry['drive']:g}",
                                                    attenuation_db=f"{attenuation_db(entry['drive']):.1f}")
        reasons, notes = [], []
        try:
            values, _, record = read_run(entry["lock"], LOCK_FIGURES, logs)
            row |= values
            records.append(record)
            if any(abs(float(values[name]) * 1e9 - limit) < 1e3 for name, limit in zip(("low_ghz", "high_ghz"), SEARCH)):
                notes.append("an edge at the end of the search range, so the range is at least this")
        except SweepError as error:
            reasons.append(f"lock: {error}")
        try:
            values, text, record = read_run(entry["locked"], LOCKED_FIGURES, logs)
            row |= values
            records.append(record)
            row["locked_1p22"] = str(channel_locked(text))
            if row["locked_1p22"] != "1":
                notes.append("not locked at 1.22 GHz in, so the currents are not those of lock")
        except SweepError as error:
            reasons.append(f"locked: {error}")
        row["status"] = "failed" if reasons else "ok"
        row["reason"] = "; ".join(reasons)
        row["notes"] = "; ".join(notes)
        rows.append(row)
    return rows, records


# EQUATION (4.7)

def reference_pct(ratio, q):
    """Single-sided locking range of equation (4.7) in percent, or None where I_inj/I_osc >= 1 gives it no value."""
    if not (math.isfinite(ratio) and ratio >= 0):
        raise SweepError(f"I_inj/I_osc of {ratio} is not a ratio")
    if not (math.isfinite(q) and q > 0):
        raise SweepError(f"a Q of {q} is not a quality factor")
    if ratio >= 1:
        return None
    return 100 / (2 * q) * ratio / math.sqrt(1 - ratio ** 2)


def implied_q(ratio, pct):
    """The Q at which equation (4.7) gives the measured range, or None where it has no value."""
    if not (math.isfinite(pct) and pct > 0):
        raise SweepError(f"a locking range of {pct} % cannot be compared")
    unit = reference_pct(ratio, 1.0)
    return None if unit is None else unit / pct


# TABLES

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


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    show = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, show(header), rule, *map(show, lines), rule]


def table_lines(rows, q):
    header = ["drive (mV peak)", "level (dB)", "low (GHz)", "high (GHz)", "single-sided (%)", "I_inj (mA)", "I_osc (mA)",
              "I_inj/I_osc", f"(4.7) at Q {q:g} (%)", "implied Q", "status"]
    lines, notes = [], []
    for row in rows:
        ratio, measured = number(row, "inj_ratio"), number(row, "single_sided_pct")
        predicted = reference_pct(ratio, q) if in_lock(row) else None
        fitted = implied_q(ratio, measured) if in_lock(row) and measured is not None else None
        marks = []
        for text in filter(None, (row["reason"], row["notes"])):
            notes.append(text)
            marks.append(f"[{len(notes)}]")
        no_value = "not in lock" if ratio is not None and not in_lock(row) else "no value" if ratio is not None and ratio >= 1 else "-"
        lines.append([f"{float(row['drive']) * 1e3:g}", row["attenuation_db"],
                      *(f"{float(row[name]):.3f}" if row[name] else "-" for name in ("low_ghz", "high_ghz")),
                      f"{measured:.2f}" if measured is not None else "-",
                      *(f"{float(row[name]):.3f}" if row[name] else "-" for name in ("i_inj_ma", "i_osc_ma")),
                      f"{ratio:.3f}" if ratio is not None else "-",
                      f"{predicted:.2f}" if predicted is not None else no_value,
                      f"{fitted:.2f}" if fitted is not None else no_value,
                      " ".join([row["status"], *marks])])
    return rst_table(header, lines), notes


def provenance(records):
    commits = sorted({record.get("commit", "") for record in records if record.get("commit")})
    started = min((record["started"] for record in records if record.get("started")), default="")
    finished = max((record["finished"] for record in records if record.get("finished")), default="")
    return commits, started, finished


def write_note(rows, records, q, q_from, document, config):
    commits, started, finished = provenance(records)
    schematic = sorted({record.get("schematic", "") for record in records})
    if len(schematic) == 1 and schematic[0]:
        named = schematic[0].split(", ")
        extracted = [cell for cell in library_cells(config) if cell not in named]
        netlists = f"with {', '.join(extracted) or 'no cell'} extracted and {', '.join(named)} as schematics, as signoff reports"
    else:
        netlists = "with netlists that signoff did not report alike for every run: " + "; ".join(one or "not reported" for one in schematic)
    table, notes = table_lines(rows, q)
    lines = [f"Written by python/sasilo/drivesweep.py from build/sweeps/drive.csv, so it is not edited by hand.",
             f"Each level is ``signoff sim {config} BENCH --corner {CORNER} --samples 0 -j 1`` for its lock and locked benches, "
             f"on {', '.join(commits) or 'no recorded commit'}, from {started or 'no recorded start'} to {finished or 'no recorded end'}, "
             f"{netlists}.",
             f"Tabulated by ``{' '.join(map(quoted, ['python3', '-m', 'sasilo.drivesweep', *sys.argv[1:]]))}`` on {now()}.",
             f"Equation (4.7) is evaluated at a loaded Q of {q:g} ({q_from}). "
             "Implied Q is the Q at which it gives the measured range.", "", *table, ""]
    if notes:
        lines += [f"{index}. {escape(text)}" for index, text in enumerate(notes, 1)] + [""]
    text = document.read_text()
    if BEGIN not in text or END not in text:
        raise SweepError(f"{document} has no '{BEGIN}' and '{END}' lines")
    head, rest = text.split(BEGIN, 1)
    document.write_text(head + BEGIN + "\n\n" + "\n".join(lines).rstrip() + "\n\n" + END + rest.split(END, 1)[1])


def quoted(word):
    return f'"{word}"' if re.search(r"[\s']", word) and not re.search(r'["$`\\]', word) else shlex.quote(word)


def escape(text):
    return re.sub(r"([*`|_\\])", r"\\\1", text)


# PLOT

def plot(rows, records, q, q_from, path, config=CONFIG):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = [(number(row, "inj_ratio"), number(row, "single_sided_pct"), row) for row in rows
             if in_lock(row) and number(row, "single_sided_pct") is not None]
    if not shown:
        raise SweepError("no drive level has both a locking range and I_inj/I_osc to plot")
    right = max(1.2, 1.1 * max(ratio for ratio, _, _ in shown))
    top = 1.3 * max(pct for _, pct, _ in shown)

    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    ratios = np.linspace(0, 0.999, 400)
    curve = [reference_pct(ratio, q) for ratio in ratios]
    axes.plot(ratios, curve, color="0.2", linewidth=1.2, label=f"equation (4.7), Q = {q:g}")
    axes.axvspan(1, right, color="0.9", linewidth=0)
    axes.text(1.02, 0.95 * top, "I_inj/I_osc ≥ 1:\n(4.7) has no value", fontsize=7, va="top")
    axes.plot([ratio for ratio, _, _ in shown], [pct for _, pct, _ in shown], "o", color="tab:blue", markersize=5,
              label="transistors at tt, core extracted")
    for ratio, pct, row in shown:
        axes.annotate(f"{row['attenuation_db']} dB", (ratio, pct), textcoords="offset points", xytext=(4, -10), fontsize=7)
    left_out = [f"{row['attenuation_db']} dB: failed" for row in rows if row["status"] != "ok"]
    left_out += [f"{row['attenuation_db']} dB: {float(row['single_sided_pct']):.2f} %, not locked at 1.22 GHz in"
                 for row in rows if row["status"] == "ok" and not in_lock(row)]
    if left_out:
        axes.text(0.02, 0.97 * top, "not drawn:\n" + "\n".join(left_out), fontsize=7, va="top", color="tab:red")

    commits, started, _ = provenance(records)
    axes.set_xlim(0, right)
    axes.set_ylim(0, top)
    axes.set_xlabel("I_inj/I_osc at 1.22 GHz in (2.44 GHz out)")
    axes.set_ylabel("single-sided locking range (%)")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(color="0.85", linewidth=0.5)
    axes.tick_params(labelsize=8)
    figure.text(0.01, 0.01, f"signoff sim {config} at {CORNER}, {', '.join(commits)}, {started[:10]}; Q {q:g}: {q_from}",
                fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Runs the lock and locked benches at each drive level at tt and "
                                                 "compares the single-sided locking range with equation (4.7).")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="signoff sim runs at once")
    parser.add_argument("--q", type=float, required=True, help="loaded Q of the pi network for equation (4.7)")
    parser.add_argument("--q-from", default="given on the command line", help="where that Q comes from, for the plot and the note")
    parser.add_argument("--collect", action="store_true", help="tabulate the runs already in build/, run nothing")
    parser.add_argument("--plot", default="doc/plots/drive_sweep.png")
    parser.add_argument("--doc", default="doc/datasheet/drive.rst")
    arguments = parser.parse_args()

    try:
        reference_pct(0.5, arguments.q)
        entries = levels(arguments.config)
    except SweepError as error:
        sys.exit(f"error: {error}")
    logs = ROOT / "build/sweeps/drive"
    logs.mkdir(parents=True, exist_ok=True)

    if not arguments.collect:
        made = commit()
        jobs = [entry["lock"] for entry in entries] + [entry["locked"] for entry in entries]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            running = {pool.submit(run, arguments.config, bench, logs, made): bench for bench in jobs}
            for future in as_completed(running):
                print(f"{running[future]}: exit {future.result()['exit']}", flush=True)

    rows, records = collect(entries, logs)
    table = ROOT / "build/sweeps/drive.csv"
    write_csv(rows, table)
    try:
        rows = read_csv(table)
        write_note(rows, records, arguments.q, arguments.q_from, ROOT / arguments.doc, arguments.config)
        plot(rows, records, arguments.q, arguments.q_from, ROOT / arguments.plot, arguments.config)
    except SweepError as error:
        sys.exit(f"error: {error}")
    for row in rows:
        print(f"{row['attenuation_db']:>6} dB {row['drive']:>7} V {row['status']:7} "
              + ", ".join(f"{name}={row[name] or '-'}" for name in (*LOCK_FIGURES, *LOCKED_FIGURES, "locked_1p22"))
              + (f"  {row['reason']}" if row["reason"] else ""))
    return int(any(row["status"] != "ok" for row in rows))


if __name__ == "__main__":
    sys.exit(main())
