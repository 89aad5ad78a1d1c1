import argparse
import re
import shlex
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import measure, results
from .bench import LOCK_RESOLUTION, LOCK_STOP, ROOT, SEARCH_STEP, guarded, show, simulate
from .drivesweep import SweepError, corners, library_cells, now, saved, timed

CONFIG = "sweeps/edges.toml"
BENCH = "beyond"
EDGES = ("low", "high")
# Longer than the lock bench's 250 ns runs and 100 ns reading, to see whether the own tone dies away.
STOP = 400e-9
READ = 300e-9
PROBES = ("v(outp)", "v(outn)")
LOCK_FIGURES = ("band_code", "low_ghz", "high_ghz")
BEYOND_FIGURES = ("band_code", "f_out_ghz", "amplitude_mv", "phase_span_deg", "envelope_mhz", "envelope_depth_pct",
                  "tone_offset_mhz", "tone_dbc", "tone_last_dbc")
# A beyond-edge run must be at the frequency asked for, to within the printed figure's rounding.
FREQUENCY_MATCH_HZ = 1e3
OUT = "build/signoff/edges"
LOGS = "build/sweeps/edges"
DOC = "doc/datasheet/edges.rst"
PLOT = "doc/plots/edge_spectrum.png"
PLOT_LIMIT = 100_000
PLOT_SPAN_HZ = 600e6
SCRIPT = "python/sasilo/edges.py"


class EdgeError(RuntimeError):
    pass


# BENCH, RUN THROUGH SIGNOFF

def beyond(arguments):
    """One transient at a band code and output frequency with the nominal drive; how its lock ends over the last 300 ns."""
    f_in = arguments.f_out / 2
    start = STOP - READ

    # At the lock search's time step, as the runs that found the edge. Saved from 10 ns early, because
    # ngspice writes its first saved point one step after the start of the save.
    waves = simulate(BENCH, STOP, dict(code=arguments.code, fin=f_in), list(PROBES), save_from=start - 10e-9,
                     step=SEARCH_STEP)
    found = measure.lock_end(waves["time"], *(waves[probe] for probe in PROBES), f_in, start, STOP)
    show("band_code", arguments.code)
    show("f_out_ghz", arguments.f_out / 1e9, digits=9)
    show("amplitude_mv", found["amplitude"] * 1e3)
    show("phase_span_deg", found["phase_span_deg"])
    show("envelope_mhz", found["envelope_hz"] / 1e6)
    show("envelope_depth_pct", found["depth"] * 100)
    show("tone_offset_mhz", found["tone_offset_hz"] / 1e6)
    show("tone_dbc", found["tone_dbc"])
    show("tone_last_dbc", found["tone_last_dbc"])
    print(f"lock ends in: {found['kind']}", flush=True)


# READING THE LOCK BENCH

def lock_edges(path):
    """Band code and both edges (Hz) that the lock bench printed in one command.log."""
    figures = results.read_figures(path, EdgeError)
    missing = [name for name in LOCK_FIGURES if name not in figures]
    if missing:
        raise EdgeError(f"{path} holds no {', '.join(missing)}")
    code = figures["band_code"]
    if code not in (0, 1, 2, 3):
        raise EdgeError(f"{path}: band_code {code:g} is not a 2-bit code")
    low, high = figures["low_ghz"] * 1e9, figures["high_ghz"] * 1e9
    if not 0 < low < high:
        raise EdgeError(f"{path}: the edges {figures['low_ghz']:g} and {figures['high_ghz']:g} GHz are not in order")
    return dict(code=int(code), low=low, high=high)


def lock_log(runs, corner):
    """The lock bench's command.log of a corner, which exactly one of the run folders must hold."""
    found = [Path(run) / "spec" / "lock" / corner / "command.log" for run in runs]
    found = [path for path in found if path.exists()]
    if not found:
        raise EdgeError(f"no lock bench log for {corner} under {', '.join(map(str, runs))}")
    if len(found) > 1:
        raise EdgeError(f"more than one lock bench log for {corner}: {', '.join(map(str, found))}")
    return found[0]


def beyond_frequency(edges, edge):
    """Output frequency one lock-search step outside an edge."""
    if edge == "low":
        return edges["low"] - LOCK_RESOLUTION
    if edge == "high":
        return edges["high"] + LOCK_RESOLUTION
    raise EdgeError(f"no edge called {edge!r}")


# RUNS BEYOND THE EDGES

def out_folder(corner, edge):
    return ROOT / OUT / f"{corner}_{edge}"


def command(corner, edge, code, f_out):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
            "-D", f"code={code}", "-D", f"f_out={f_out:.0f}", "--out", str(out_folder(corner, edge).relative_to(ROOT))]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "models", "python", "signoff",
                              "sweeps"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + " with local changes" * bool(changed)


def run(corner, edge, code, f_out, made):
    """One signoff sim run with its output and a record of its times, exit status and CPU time in LOGS."""
    logs = ROOT / LOGS
    logs.mkdir(parents=True, exist_ok=True)
    return timed(command(corner, edge, code, f_out), logs / f"{corner}_{edge}.log", logs / f"{corner}_{edge}.run", made)


def recorded(corner, edge):
    path = ROOT / LOGS / f"{corner}_{edge}.run"
    if not path.exists():
        raise EdgeError(f"{corner} {edge}: no record of a run in {path}")
    return dict(line.split(": ", 1) for line in path.read_text().splitlines() if ": " in line)


def beyond_log(corner, edge):
    return out_folder(corner, edge) / "spec" / BENCH / corner / "command.log"


def read_beyond(path, code, f_out):
    """Figures of one beyond-edge run, checked against the code and frequency it was asked for, and the kind."""
    figures = results.read_figures(path, EdgeError)
    missing = [name for name in BEYOND_FIGURES if name not in figures]
    if missing:
        raise EdgeError(f"{path} holds no {', '.join(missing)}")
    if figures["band_code"] != code:
        raise EdgeError(f"{path}: the run is at code {figures['band_code']:g}, not {code}")
    if abs(figures["f_out_ghz"] * 1e9 - f_out) > FREQUENCY_MATCH_HZ:
        raise EdgeError(f"{path}: the run is at {figures['f_out_ghz']:.9g} GHz, not {f_out / 1e9:.9g} GHz")
    try:
        kind = measure.lock_end_kind(figures["phase_span_deg"], figures["envelope_depth_pct"] / 100,
                                     figures["tone_last_dbc"])
    except measure.MeasurementError as error:
        raise EdgeError(f"{path}: {error}") from None
    return figures | dict(kind=kind)


def rows(runs, corner_names):
    """One row for each corner and edge, with the lock bench's edge and the beyond-edge run's figures."""
    found = []
    for corner in corner_names:
        path = lock_log(runs, corner)
        edges = lock_edges(path)
        for edge in EDGES:
            f_out = beyond_frequency(edges, edge)
            record = recorded(corner, edge)
            if record.get("exit") != "0":
                raise EdgeError(f"{corner} {edge}: the run exited {record.get('exit')}, see {ROOT / LOGS / corner}_{edge}.log")
            found.append(dict(corner=corner, edge=edge, edge_hz=edges[edge], f_out=f_out, code=edges["code"], lock_log=path,
                              record=record, **read_beyond(beyond_log(corner, edge), edges["code"], f_out)))
    return found


# DOCUMENT

def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out


def table_lines(found):
    header = ["corner", "edge (GHz)", "run at (GHz)", "kind", "tone offset (MHz)", "tone (dBc)", "tone, last third (dBc)",
              "envelope depth (%)", "envelope frequency (MHz)", "phase span (deg)"]
    lines = []
    for row in found:
        oscillates = row["envelope_depth_pct"] / 100 >= measure.ENVELOPE_DEPTH
        lines.append([row["corner"], f"{row['edge']} {row['edge_hz'] / 1e9:.4f}", f"{row['f_out'] / 1e9:.4f}",
                      row["kind"], f"{row['tone_offset_mhz']:+.0f}", f"{row['tone_dbc']:.1f}", f"{row['tone_last_dbc']:.1f}",
                      f"{row['envelope_depth_pct']:.2f}", f"{row['envelope_mhz']:.1f}" if oscillates else "–",
                      f"{row['phase_span_deg']:.1f}"])
    return list_table(header, lines)


def named(found):
    names = [f"{row['corner']}'s {row['edge']} edge" for row in found]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def reference_lines(found):
    """Which edges equation (4.7) describes, from their kinds."""
    slips = [row for row in found if row["kind"] == "phase slip"]
    lines = ["Equation (4.7) gives the detuning at which Adler's beat begins, so it describes only an edge beyond which "
             "the phase slips."]
    if slips:
        lines.append(f"In this run those are {named(slips)}.")
    else:
        lines.append("No edge of this run ends in a phase slip, so the equation describes none of them.")
    others = {
        "own tone": "the oscillator's own tone stays beside a carrier whose phase holds. Adler's equation follows the "
                    "phase of a single tone and has no such state",
        "envelope oscillation": "the envelope oscillates while the carrier's phase holds, whereas the equation takes "
                                "the amplitude as steady",
        "locked": f"the run {LOCK_RESOLUTION / 1e6:.0f} MHz beyond locks within {STOP * 1e9:.0f} ns. The lock bench's "
                  f"edge there is set by the own tone still dying away at the end of its {LOCK_STOP * 1e9:.0f} ns run, "
                  f"not by a loss of lock",
    }
    for kind, reason in others.items():
        these = [row for row in found if row["kind"] == kind]
        if these:
            lines.append(f"It does not describe {named(these)}, where {reason}.")
    return [" ".join(lines)]


def write_doc(found, path, plotted, lock_name, tabulated, netlists):
    commits = sorted({row["record"].get("commit", "") for row in found})
    started = min(row["record"].get("started", "") for row in found)
    finished = max(row["record"].get("finished", "") for row in found)
    missing = [f"{row['corner']} {row['edge']}" for row in found if "cpu_s" not in row["record"]]
    if missing:
        raise EdgeError(f"no CPU time in the record of {', '.join(missing)}")
    cpu = sum(float(row["record"]["cpu_s"]) for row in found)
    lines = [
        f".. generated by {SCRIPT}, do not edit by hand",
        "",
        f"The lock bench finds each edge of the lock range to {LOCK_RESOLUTION / 1e6:.0f} MHz, and an output frequency "
        "counts as locked where "
        "the crossings count twice the input, the phase against the drive's second harmonic holds, and no other "
        "tone comes within 40 dB of the carrier. We ran the macro one search step beyond each edge that it found, "
        "at the band code that its trim chose, to see which of these ends the lock.",
        "",
        f"Written by {SCRIPT} (``{tabulated}``) on {now()}. The edges and band codes are those of the lock bench in "
        f"``{lock_name}``. Each run beyond an edge was ``signoff sim {CONFIG} {BENCH} --corner CORNER --samples 0 -j 1 "
        f"-D code=CODE -D f_out=HZ --out {OUT}/CORNER_EDGE``, on {', '.join(commits)}, from {started} to {finished}, "
        f"and the {len(found)} runs took {cpu / 60:.1f} CPU-minutes of user and system time. {netlists}",
        "",
        "Method",
        "~~~~~~",
        "",
        f"- Each run starts from the operating point with the nominal drive and lasts {STOP * 1e9:.0f} ns at the lock "
        f"search's {SEARCH_STEP * 1e12:.0f} ps step, and outp - outn is read over the whole input periods of its last "
        f"{READ * 1e9:.0f} ns.",
        f"- The carrier's phasor at twice the input frequency is taken over each input period. Its phase, against the "
        f"drive's second harmonic, is unwrapped and averaged over {measure.SMOOTH_PERIODS} periods, and the phase "
        f"span is the range of that average.",
        f"- The envelope is the phasor's magnitude. Its main frequency is looked for from "
        f"{measure.ENVELOPE_MIN_CYCLES} cycles in the window to {measure.ENVELOPE_MAX_HZ / 1e6:.0f} MHz with a straight "
        f"line taken out, and its depth is the peak of the sine fitted there over the mean. Where the depth is under "
        f"{measure.ENVELOPE_DEPTH * 100:.0f} % no frequency is given.",
        "- The tone is the strongest one that is no harmonic of the input, in a Hann-windowed spectrum over the "
        "window and again over its last third, with its offset from the carrier (positive above it).",
        f"- The kind is the first that applies: a phase slip where the phase span reaches {measure.SLIP_DEG:.0f} "
        f"degrees, an envelope oscillation where the depth reaches {measure.ENVELOPE_DEPTH * 100:.0f} %, an own tone "
        f"where the tone over the last third is within {-measure.TONE_DBC:.0f} dB of the carrier, and locked otherwise.",
        "",
        "Results",
        "~~~~~~~",
        "",
        *table_lines(found),
        "",
        f".. figure:: plots/{Path(plotted['path']).name}",
        "",
        *textwrap.wrap(f"Spectrum of outp - outn at {plotted['corner']}, {plotted['f_out'] / 1e9:.4f} GHz out, "
                       f"{LOCK_RESOLUTION / 1e6:.0f} MHz beyond the {plotted['edge']} edge at code "
                       f"{plotted['code']:02b}, Hann window over the whole input periods of the last "
                       f"{READ * 1e9:.0f} ns. From ``{plotted['record']['command']}`` on {plotted['record']['commit']}.",
                       100, initial_indent="   ", subsequent_indent="   "),
        "",
        *reference_lines(found),
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# PLOT

def plot(row, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from .datasheet import DatasheetError, spectrum

    waves = measure.read_wrdata(beyond_log(row["corner"], row["edge"]).parent / f"{BENCH}.txt")
    missing = [probe for probe in PROBES if probe not in waves]
    if missing:
        raise EdgeError(f"the {row['corner']} {row['edge']} run wrote no {', '.join(missing)}")
    time = waves["time"]
    try:
        frequencies, levels, _ = spectrum(time, waves[PROBES[0]] - waves[PROBES[1]], row["f_out"] / 2, time[-1], READ)
    except DatasheetError as error:
        raise EdgeError(f"the {row['corner']} {row['edge']} run: {error}") from None

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    shown = np.abs(frequencies - row["f_out"]) <= PLOT_SPAN_HZ
    axes.plot(frequencies[shown] / 1e9, levels[shown], color="tab:blue", linewidth=0.8)
    tone = row["f_out"] + row["tone_offset_mhz"] * 1e6
    for where, label, colour in ((row["f_out"], "carrier, 0 dBc", "k"),
                                 (tone, f"own tone, {row['tone_offset_mhz']:+.0f} MHz, {row['tone_dbc']:.1f} dBc", "tab:red")):
        level = float(np.interp(where, frequencies, levels))
        axes.plot(where / 1e9, level, "o", color=colour, markersize=4)
        axes.annotate(label, (where / 1e9, level), xytext=(5, 4), textcoords="offset points", fontsize=7)
    axes.set_ylim(-100, 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"{row['corner']}, {row['f_out'] / 1e9:.4f} GHz out, beyond the {row['edge']} edge: {row['kind']}",
                   fontsize=9)
    axes.grid(True, color="0.9")
    saved(figure, path, f"{SCRIPT} from {row['record']['command']} on {row['record']['commit']}", PLOT_LIMIT, EdgeError,
          bottom=0.06, width=130, size=5.5)


def netlist_note(found):
    """Which cells every beyond-edge run simulated as schematics, from what signoff printed for it."""
    said = set()
    for row in found:
        text = (ROOT / LOGS / f"{row['corner']}_{row['edge']}.log").read_text(errors="replace")
        said.add(next(iter(re.findall(r"^Not a sign-off\. Schematic of ([^;]+);", text, re.M)), ""))
    if len(said) != 1 or not next(iter(said)):
        return "Signoff did not report the netlists alike for every run."
    schematic = next(iter(said)).split(", ")
    extracted = [cell for cell in library_cells(CONFIG) if cell not in schematic]
    return (f"Signoff reported {', '.join(extracted) or 'no cell'} extracted and {', '.join(schematic)} as schematics "
            f"in every run.")


# SWEEP

def sweep(arguments):
    runs = [Path(run) for run in arguments.runs]
    try:
        corner_names = arguments.corners or corners(CONFIG)
    except SweepError as error:
        raise EdgeError(str(error)) from None
    planned = []
    for corner in corner_names:
        edges = lock_edges(lock_log(runs, corner))
        planned += [(corner, edge, edges["code"], beyond_frequency(edges, edge)) for edge in EDGES]

    if not arguments.collect:
        made = commit()
        with ThreadPoolExecutor(arguments.jobs) as pool:
            running = {pool.submit(run, *plan, made): plan for plan in planned}
            for future in as_completed(running):
                corner, edge, _, _ = running[future]
                print(f"{corner} {edge}: exit {future.result()['exit']}", flush=True)

    found = rows(runs, corner_names)
    matches = [row for row in found if (row["corner"], row["edge"]) == tuple(arguments.plot_run)]
    if not matches:
        raise EdgeError(f"no run at {' '.join(arguments.plot_run)} to plot")
    plotted = dict(matches[0], path=ROOT / arguments.plot)
    plot(plotted, ROOT / arguments.plot)
    tabulated = shlex.join(["python3", "-m", "sasilo.edges", *sys.argv[1:]])
    write_doc(found, ROOT / arguments.doc, plotted, arguments.run, tabulated, netlist_note(found))
    for row in found:
        print(f"{row['corner']:8} {row['edge']:4} {row['edge_hz'] / 1e9:.5f} GHz, run at {row['f_out'] / 1e9:.5f} GHz: "
              f"{row['kind']}, tone {row['tone_offset_mhz']:+.1f} MHz at {row['tone_dbc']:.1f} dBc "
              f"({row['tone_last_dbc']:.1f} dBc over the last third), envelope {row['envelope_depth_pct']:.2f} % at "
              f"{row['envelope_mhz']:.1f} MHz, phase span {row['phase_span_deg']:.1f} deg, "
              f"{float(row['record']['cpu_s']):.0f} CPU-s", flush=True)


def checked_sweep(arguments):
    try:
        sweep(arguments)
    except (EdgeError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Runs the macro one lock-search step beyond each lock edge and tells "
                                                 "how its lock ends there.")
    commands = parser.add_subparsers(dest="action", required=True)
    running = commands.add_parser("bench", help="one beyond-edge transient, run through signoff")
    running.add_argument("--code", type=int, choices=range(4), required=True)
    running.add_argument("--f-out", type=float, required=True, help="output frequency in Hz, twice the drive's")
    sweeping = commands.add_parser("sweep", help="the runs beyond each edge of a sign-off run's lock bench, and the section")
    sweeping.add_argument("runs", nargs="+", help="run folders holding spec/lock/CORNER/command.log, one per corner")
    sweeping.add_argument("--run", required=True, help="the name of the lock bench's run, for the section")
    sweeping.add_argument("--corners", nargs="+", help=f"default: the corners of {CONFIG}")
    sweeping.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="signoff sim runs at once")
    sweeping.add_argument("--collect", action="store_true", help="tabulate the runs already made, run nothing")
    sweeping.add_argument("--plot-run", nargs=2, default=("ff_hot", "low"), metavar=("CORNER", "EDGE"))
    sweeping.add_argument("--plot", default=PLOT)
    sweeping.add_argument("--doc", default=DOC)
    arguments = parser.parse_args()
    if arguments.action == "bench":
        return guarded(beyond, arguments)
    return checked_sweep(arguments)


if __name__ == "__main__":
    sys.exit(main())
