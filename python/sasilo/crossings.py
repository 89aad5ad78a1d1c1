import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import measure
from .bench import ERRORS

ROOT = Path(__file__).resolve().parents[2]
FIRST = "locked"
GATE, DRAIN = "v(xdut.v1)", "v(xdut.v2)"  # M1
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
STEPPING = re.compile(r"stepping failed", re.I)
MET = re.compile(r"row \S+, met\b")
SUMMARY = re.compile(r"\w+=\S+(, \w+=\S+)*( and \d+ more)?$")


# CONFIGURATION

def load(path):
    """The settings of a configuration with its includes, in the order signoff adds them up."""
    path = Path(path)
    settings = tomllib.loads((ROOT / path).read_text())
    merged = {"bench": [], "corner": [], "spec": []}
    if "include" in settings:
        for one in [settings["include"]] if isinstance(settings["include"], str) else settings["include"]:
            included = load(one)
            merged["bench"] += included["bench"]
            merged["corner"] += included["corner"]
            merged["spec"] += included["spec"]
    merged["bench"] += settings.get("bench", [])
    merged["spec"] += settings.get("spec", [])
    merged["own"] = settings.get("corner", [])
    merged["corner"] += merged["own"]
    merged["vars"] = settings.get("vars", {})
    merged["name"] = settings.get("name", path.stem)
    merged["column"] = merged["vars"].get("column", "crossing")
    return merged


def plan(settings, only=None, where=None):
    """Every bench at every corner of the configuration's own, the locked bench first; benches in [vars] longer are left out."""
    names = [corner["name"] for corner in settings["corner"]]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise SystemExit(f"corner names used twice: {', '.join(doubled)}")
    if not settings["own"]:
        raise SystemExit("the configuration adds no [[corner]]")
    longer = settings["vars"].get("longer", "").split()
    benches = [bench["name"] for bench in settings["bench"] if bench["name"] not in longer]
    if only:
        unknown = [name for name in only if name not in benches]
        if unknown:
            raise SystemExit(f"no bench {', '.join(unknown)} among {', '.join(benches)}")
        benches = list(dict.fromkeys(only))
    own = settings["own"]
    if where:
        unknown = [name for name in where if name not in [corner["name"] for corner in own]]
        if unknown:
            raise SystemExit(f"no corner {', '.join(unknown)} among {', '.join(corner['name'] for corner in own)}")
        own = [corner for corner in own if corner["name"] in where]
    benches.sort(key=lambda name: name != FIRST)
    return [(bench, corner) for bench in benches for corner in own]


def markers(settings):
    return f".. {settings['name']} results begin", f".. {settings['name']} results end"


# RUNS

def folder(bench, corner, name):
    return ROOT / "build/signoff" / name / f"{bench}.{corner['name']}"


def command(config, bench, corner, name):
    return ["signoff", "sim", str(config), bench, "--corner", corner["name"], "--samples", "0", "-j", "1",
            "--out", str(folder(bench, corner, name).relative_to(ROOT))]


def run(config, bench, corner, out, made, name):
    log = out / f"{bench}.{corner['name']}.log"
    record = out / f"{bench}.{corner['name']}.run"
    record.unlink(missing_ok=True)
    started = now()
    with open(log, "w") as stream:
        done = subprocess.run(command(config, bench, corner, name), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    fields = dict(started=started, finished=now(), exit=done.returncode, commit=made, command=" ".join(command(config, bench, corner, name)))
    record.write_text("".join(f"{key}: {value}\n" for key, value in fields.items()))
    return fields


def recorded(bench, corner, out):
    """The record that run() left beside the log, or nothing for a run made without this script."""
    path = out / f"{bench}.{corner['name']}.run"
    if not path.exists():
        return {}
    fields = dict(line.split(": ", 1) for line in path.read_text().splitlines() if ": " in line)
    fields["exit"] = int(fields["exit"])
    return fields


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "models", "python", "signoff", "crossings"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + " with local changes" * bool(changed)


# RESULTS

def figures(text):
    """The 'name = value' lines of a bench's own log, in order, last value kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and not line.lstrip().lower().startswith(("error", "warning")):
            found[match[1]] = match[2]
    return found


def result(bench, corner, record, out, settings):
    """One run's figures, rows and errors from its signoff log and the bench's own log."""
    log = out / f"{bench}.{corner['name']}.log"
    row = dict(bench=bench, corner=corner["name"], process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
               rc=corner.get("res", "typical"), aside=[], exit=record.get("exit", ""), started=record.get("started", ""),
               finished=record.get("finished", ""), commit=record.get("commit", ""), log=str(log.relative_to(ROOT)), figures={}, rows=[], errors=[])
    if not log.exists():
        row["status"] = "not run"
        return row
    text = log.read_text(errors="replace")
    if not record and "Not a sign-off." not in text and "SIGNOFF" not in text:
        row["status"] = "running"
        return row
    if not row["finished"]:
        row["finished"] = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    summary = next((line for line in text.splitlines() if line.startswith(f"{bench} ")), "")
    missed = [line.removeprefix("row ") for line in text.splitlines() if line.startswith("row ") and not MET.match(line)]
    same = twins(settings, corner)
    fewer = {spec["name"] for spec in settings["spec"] if "corners" in spec and not same & set(spec["corners"])}
    row["rows"] = [line for line in missed if line.split(",")[0] not in fewer]
    row["aside"] = [f"{line} (the row is set at {', '.join(corners(settings, line.split(',')[0]))} only)"
                    for line in missed if line.split(",")[0] in fewer]
    if "SIGNOFF ERROR" in text:
        row["errors"] += [line for line in text.splitlines() if "SIGNOFF ERROR" in line]
    run_folder = folder(bench, corner, settings["name"]) / "spec" / bench
    own = sorted(run_folder.glob(f"{corner['name']}*/command.log")) + sorted(run_folder.glob(f"{corner['name']}*/run.log"))
    for path in own:
        own_text = path.read_text(errors="replace")
        row["figures"].update(figures(own_text))
        row["errors"] += [line.strip() for line in own_text.splitlines() if ERRORS.search(line)]
        # Gmin stepping that fails before source stepping succeeds still gives an operating point, so it is listed only.
        row["aside"] += sorted({line.strip() for line in own_text.splitlines() if STEPPING.search(line)})
    body = summary.split(": ", 1)[-1]
    if not summary:
        row["errors"].append("signoff sim printed no line for the run")
    elif not SUMMARY.match(body):
        row["errors"].append(body)
    else:
        # Names as signoff read them, values at the bench's own precision.
        judged = dict(word.split("=", 1) for word in re.sub(r" and \d+ more$", "", body).split(", "))
        row["figures"] = {name: row["figures"].get(name, value) for name, value in judged.items()} | \
                         {name: value for name, value in row["figures"].items() if name not in judged and " and " in body}
    if not own:
        row["errors"].append(f"no bench log under {run_folder.relative_to(ROOT)}")
    if "Not a sign-off." not in text:
        row["errors"].append("signoff sim did not finish")
    if bench == FIRST:
        gate_drain(row, run_folder)
    if any(not NUMBER.match(value) for value in row["figures"].values()):
        row["errors"].append("a figure is not a number")
    row["status"] = "error" if row["errors"] or row["exit"] not in ("", 0, 1) else "fail" if row["rows"] or row["exit"] == 1 else "pass"
    return row


def twins(settings, corner):
    """The included corners with this one's process, supply, temperature and passives, whose rows count here too."""
    keys = ("process", "vdd", "temp", "res", "cap")
    return {other["name"] for other in settings["corner"]
            if other not in settings["own"] and all(other.get(key) == corner.get(key) for key in keys)}


def corners(settings, name):
    return next(spec["corners"] for spec in settings["spec"] if spec["name"] == name)


def gate_drain(row, run_folder):
    """M1's largest gate-drain magnitude over the saved window of each channel."""
    peaks = {}
    for path in sorted(run_folder.glob(f"{row['corner']}*/locked*.txt")):
        try:
            waves = measure.read_wrdata(path)
        except measure.MeasurementError as error:
            row["errors"].append(str(error))
            continue
        if GATE not in waves or DRAIN not in waves:
            row["errors"].append(f"{path.name} holds no {GATE} and {DRAIN}")
            continue
        peaks[path.stem.removeprefix("locked").replace(".", "")] = float(np.max(np.abs(waves[GATE] - waves[DRAIN])))
    if len(peaks) == 3:
        row["figures"]["m1_vgd_v"] = f"{max(peaks.values()):.4g}"
        row["figures"] |= {f"m1_vgd_{channel}_v": f"{peak:.4g}" for channel, peak in peaks.items()}
    else:
        row["errors"].append(f"M1 gate-drain read from {len(peaks)} of 3 channel waveforms")


# TABLES

def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["bench", "corner", "process", "vdd", "temp", "res_cap", "status", "figure", "value",
                        "exit", "started", "finished", "commit", "log"])
        for row in rows:
            common = [row["bench"], row["corner"], row["process"], row["vdd"], row["temp"], row["rc"], row["status"]]
            after = [row["exit"], row["started"], row["finished"], row["commit"] or "not recorded", row["log"]]
            entries = list(row["figures"].items()) + [("row", text) for text in row["rows"] + row["aside"]] + [("error", text) for text in row["errors"]]
            for name, value in entries or [("", "")]:
                table.writerow(common + [name, value] + after)


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    show = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, show(header), rule, *map(show, lines), rule]


def escape(text):
    return re.sub(r"([*`|_\\])", r"\\\1", text)


def provenance(rows):
    """The commits of the runs, and those runs that left no record."""
    commits = sorted({row["commit"] for row in rows if row["commit"]})
    bare = [f"{row['bench']} at {row['corner']}" for row in rows if row["status"] not in ("not run", "running") and not row["commit"]]
    words = [f"Runs made on {', '.join(commits)}."] if commits else []
    if bare:
        words.append(f"The runs of {', '.join(bare)} were started outside this script and left no record of their commit.")
    return " ".join(words) or "No run has finished."


def write_rst(rows, path, made, when, config, column="crossing"):
    lines = [f"Figures of ``signoff sim {config} BENCH --corner {column.upper()} --samples 0``, {when}. {made}",
             f"Written by python/sasilo/crossings.py from {path.parent.relative_to(ROOT)}/results.csv, so it is not edited by hand.", ""]
    notes = []
    for bench in dict.fromkeys(row["bench"] for row in rows):
        group = [row for row in rows if row["bench"] == bench]
        names = list(dict.fromkeys(name for row in group for name in row["figures"]))
        lines += [bench, "~" * len(bench), ""]
        table = []
        for row in group:
            marks = []
            for text in row["rows"] + row["aside"] + row["errors"]:
                notes.append(f"{bench} at {row['corner']}: {text}")
                marks.append(f"[{len(notes)}]")
            table.append([row["corner"], row["status"], *(row["figures"].get(name, "") for name in names), " ".join(marks)])
        lines += rst_table([column, "status", *names, "notes"], table) + [""]
    if notes:
        lines += ["Notes", "~~~~~", ""] + [f"{number}. {escape(text)}" for number, text in enumerate(notes, 1)] + [""]
    path.write_text("\n".join(lines))
    return lines


def copy_into(document, lines, begin, end):
    text = document.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise SystemExit(f"{document} needs one '{begin}' line before one '{end}' line")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    document.write_text(head + begin + "\n\n" + "\n".join(lines).rstrip() + "\n\n" + end + tail)


def baseline(rows, path, made, column="crossing"):
    header = [column, "status", "locked", "swing_mv", "imbalance_db", "phase_error_deg", "spur_dbc", "power_mw",
              "vds_max_v", "m1_vgd_v", "m1_vgd_119_v", "m1_vgd_122_v", "m1_vgd_125_v", "i_inj_ma", "i_osc_ma", "inj_ratio"]
    lines = [f"locked bench at each {column}, written {now()}. {made}", "m1_vgd_v is M1's largest |v(xdut.v1) - v(xdut.v2)| over the saved end of the three channel runs (their last 110 ns); m1_vgd_119_v, _122_v and _125_v are each channel's (1.19, 1.22, 1.25 GHz in).", ""]
    lines += rst_table(header, [[row["corner"], row["status"], *(row["figures"].get(name, "-") for name in header[2:])] for row in rows])
    for row in rows:
        lines += [f"{row['corner']}: {text}" for text in row["rows"] + row["aside"] + row["errors"]]
    path.write_text("\n".join(lines) + "\n")


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Runs each bench once at each corner of a configuration's own and tabulates every figure.")
    parser.add_argument("config", nargs="?", default="crossings/sasilo.toml")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--collect", action="store_true", help="tabulate the logs already in build/NAME, run nothing")
    parser.add_argument("--doc", default="doc/crossings.rst", help="note that gets a copy of the RST table")
    arguments = parser.parse_args()

    settings = load(arguments.config)
    name, column = settings["name"], settings["column"]
    jobs = plan(settings, arguments.bench, arguments.corner)
    out = ROOT / "build" / name
    out.mkdir(parents=True, exist_ok=True)
    made = commit()
    first = [(bench, corner) for bench, corner in jobs if bench == FIRST]

    if not arguments.collect:
        with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            running = {pool.submit(run, arguments.config, bench, corner, out, made, name): (bench, corner) for bench, corner in jobs}
            waiting = set(running)
            for future in as_completed(running):
                bench, corner = running[future]
                waiting.discard(future)
                print(f"{bench} at {corner['name']}: exit {future.result()['exit']}", flush=True)
                if first and not any(running[one][0] == FIRST for one in waiting):
                    done = [result(bench, corner, recorded(bench, corner, out), out, settings) for bench, corner in first]
                    baseline(done, out / "locked_baseline.txt", provenance(done), column)
                    first = []

    rows = [result(bench, corner, recorded(bench, corner, out), out, settings) for bench, corner in jobs]
    made = provenance(rows)
    write_csv(rows, out / "results.csv")
    started = [row["started"] for row in rows if row["started"]]
    finished = [row["finished"] for row in rows if row["finished"]]
    when = (f"started {min(started)}, " if started else "") + (f"last run finished {max(finished)}" if finished else "no run finished")
    lines = write_rst(rows, out / "results.rst", made, when, arguments.config, column)
    if any(bench == FIRST for bench, _ in jobs):
        baseline([row for row in rows if row["bench"] == FIRST], out / "locked_baseline.txt", made, column)
    if arguments.doc and not arguments.bench and not arguments.corner:
        copy_into(ROOT / arguments.doc, lines, *markers(settings))
    for row in rows:
        print(f"{row['bench']:8} {row['corner']:17} {row['status']:7} " + ", ".join(f"{name}={value}" for name, value in row["figures"].items()))
    return int(any(row["status"] != "pass" for row in rows))


if __name__ == "__main__":
    sys.exit(main())
