import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, measure, model

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
OUTPUTS = np.round(np.arange(2.10e9, 2.86e9, 10e6), -6)
DRIVES = (0.02, 0.035, 0.05, 0.075, 0.106, 0.15, 0.212, 0.3)
BEGIN, END = ".. model records begin", ".. model records end"
MODEL_KEYS = ("f_code0", "f_code1", "f_code2", "f_code3", "q_loaded", "tank_ratio", "tank_re", "tank_im", "q_wide",
              "wide_ratio", "wide_re", "wide_im", "q_drive", "drive_ratio", "r_drive", "q_injected", "passive_ratio",
              "r_tank", "g_start", "a_free", "stiffness", "knee", "i_tail", "v_knee", "c_in", "g_in", "t_wake",
              "follower_gain", "v_out", "i_supply")


# RUN FILES

def load(run, corner):
    path = Path(run) / "spec/model" / corner / "model.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise bench.BenchError(f"cannot read the model's parameters in {path}: {error}") from None
    scalars = MODEL_KEYS + ("code", "f0", "amplitude", "vdd")
    missing = [key for key in scalars if key not in record]
    if missing:
        raise bench.BenchError(f"{path} has no {', '.join(missing)}")
    if not all(isinstance(record[key], (int, float)) and math.isfinite(record[key]) for key in scalars):
        raise bench.BenchError(f"{path} holds a value that is not a finite number")
    return record


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
AGREEMENT = ("model_single_sided_pct", "single_sided_pct", "lock_error_pct", "model_low_ghz", "model_high_ghz",
             "low_ghz", "high_ghz", "i_inj_ma", "i_osc_ma", "i_osc_tank_ma", "amplitude_v", "gain_at_rest",
             "limiter_misfit", "stiffness_at_a0", "inj_ratio", "held_pct")


def figures(run, corner):
    """The model bench's printed figures at a corner."""
    path = Path(run) / "spec/model" / corner / "command.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise bench.BenchError(f"cannot read {path}: {error}") from None
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise bench.BenchError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in AGREEMENT if name not in found]
    if missing:
        raise bench.BenchError(f"{path} has no {', '.join(missing)}")
    return found


def workspace(corner, record):
    folder = ROOT / "build/records" / corner
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(SIGNOFF_HEADER="none", SIGNOFF_NETLIST="none", SIGNOFF_DIR=str(folder),
                      SIGNOFF_VDD=f"{record['vdd']:.6g}")
    return model.model_fixture({key: record[key] for key in MODEL_KEYS}, folder)


# SWEEPS

def frequency_sweep(corner, record):
    """Lock and swing per side at nominal drive over the output frequencies."""
    fixture = workspace(corner, record)
    rows = []
    for f_out in OUTPUTS:
        waves, locked = bench.locked_at("frequency", record["code"], f_out / 2, 250e-9, fixture=fixture)
        time = waves["time"]
        swing = min(measure.swing(time, waves[probe], f_out, 250e-9 - 40e-9, 250e-9) for probe in bench.OUTPUTS)
        rows.append((float(f_out), int(locked), swing))
    return corner, rows


def drive_sweep(corner, record):
    """Single-sided locking range of the model against the drive per side."""
    fixture = workspace(corner, record)
    rows = []
    for drive in DRIVES:
        def locked(f_out):
            params = dict(code=record["code"], fin=f_out / 2, ain=drive)
            waves = bench.simulate("drive", 250e-9, params, list(bench.OUTPUTS), save_from=140e-9,
                                   step=bench.SEARCH_STEP, fixture=fixture)
            try:
                return measure.lock(waves["time"], waves["v(outp)"], waves["v(outn)"], f_out / 2, 250e-9)["locked"]
            except measure.MeasurementError:
                return False

        # A weak drive can need longer than a run to pull the model in even at its own frequency, and a
        # strong one can hold it beyond the search.
        try:
            low, high = model.contiguous_edges(bench.cached(locked), record["f0"], model.MODEL_STEP, model.RESOLUTION)
        except bench.BenchError as error:
            rows.append((drive, math.nan, math.nan, math.nan, str(error)))
            continue
        rows.append((drive, low, high, bench.single_sided(low, high), ""))
    return corner, rows


def expression(record, drive):
    """Single-sided range of the reference's expression at this drive, or nan where I_inj/I_osc >= 1."""
    ratio = injection(record, drive) * record["r_tank"] / record["amplitude"]
    if ratio >= 1:
        return float("nan")
    return ratio / math.sqrt(1 - ratio ** 2) / (2 * record["q_injected"]) * 100


def injection(record, drive):
    admittance = record["g_in"] + 2j * math.pi * record["f0"] / 2 * record["c_in"]
    pin = 2 * drive / abs(1 + model.SOURCE * admittance)
    return record["i_tail"] * model.harmonic_ratio(pin / record["v_knee"])


# OUTPUT

def plots(records, frequency, drive, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, rows in frequency.items():
        f_out = np.array([row[0] for row in rows]) / 1e9
        swing = np.array([row[2] for row in rows]) * 1e3
        locked = np.array([row[1] for row in rows], dtype=bool)
        line, = axis.plot(f_out, np.where(locked, swing, np.nan), label=corner)
        axis.plot(f_out, np.where(locked, np.nan, swing), ":", color=line.get_color())
    axis.axvspan(2.38, 2.50, color="0.9")
    axis.axhline(250, color="0.5", linewidth=0.8)
    axis.set_xlabel("output frequency (GHz)")
    axis.set_ylabel("swing per side (mV)")
    axis.set_title("Model at nominal drive: solid where locked", fontsize=10)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, f"behavioural model, parameters from {run}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "model_frequency.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, rows in drive.items():
        drives = np.array([row[0] for row in rows]) * 1e3
        line, = axis.plot(drives, [row[3] for row in rows], "o-", label=f"{corner} model")
        axis.plot(drives, [expression(records[corner], row[0]) for row in rows], "--", color=line.get_color())
    axis.axvline(150, color="0.5", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("drive per side (mV peak)")
    axis.set_ylabel("single-sided range (%)")
    axis.set_title("Model (solid) and the reference expression (dashed)", fontsize=10)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, f"behavioural model, parameters from {run}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "model_drive.png")
    plt.close(figure)


def table(records, printed, frequency, drive, run):
    lines = [BEGIN, "", f"Generated by python/sasilo/records.py from the model bench of {run}.", ""]
    lines += [".. list-table:: Model against the transistors at nominal drive", "   :header-rows: 1", "",
              "   * - corner", "     - model", "     - transistors", "     - single-sided, model", "     - single-sided, transistors",
              "     - lock_error_pct", "     - equation (4.7)", "     - r/(2Q)"]
    for corner, found in printed.items():
        expression = f"{found['expression_pct']:.2f} %" if "expression_pct" in found else "none, r >= 1"
        lines += [f"   * - {corner}",
                  f"     - {found['model_low_ghz']:.3f} to {found['model_high_ghz']:.3f} GHz",
                  f"     - {found['low_ghz']:.3f} to {found['high_ghz']:.3f} GHz",
                  f"     - {found['model_single_sided_pct']:.2f} %", f"     - {found['single_sided_pct']:.2f} %",
                  f"     - {found['lock_error_pct']:.1f}", f"     - {expression}", f"     - {found['held_pct']:.2f} %"]
    rows = [("f0 of the chosen code", "GHz", lambda r, f: f"{r['f0'] / 1e9:.3f}"),
            ("code", "", lambda r, f: f"{r['code']:02b}"),
            ("loaded Q seen by the pair", "", lambda r, f: f"{r['q_injected']:.2f}"),
            ("Q of the main section of M1's loop, fitted over f0 +- 20 %", "", lambda r, f: f"{r['q_loaded']:.2f}"),
            ("passive resonance over f0", "", lambda r, f: f"{r['passive_ratio']:.4f}"),
            ("peak impedance (v1 - v2) / i(v1)", "ohm", lambda r, f: f"{r['r_tank']:.0f}"),
            ("free-running amplitude, v1 - v2", "V", lambda r, f: f"{r['amplitude']:.3f}"),
            ("I_osc, M1's drain current", "mA", lambda r, f: f"{f['i_osc_ma']:.3f}"),
            ("I_osc, amplitude over impedance", "mA", lambda r, f: f"{f['i_osc_tank_ma']:.3f}"),
            ("r_tank G at rest", "", lambda r, f: f"{f['gain_at_rest']:.2f}"),
            ("stiffness", "", lambda r, f: f"{r['stiffness']:.2f}"),
            ("stiffness at A0, -d ln G / d ln A", "", lambda r, f: f"{f['stiffness_at_a0']:.2f}"),
            ("r = R I_inj / A0", "", lambda r, f: f"{f['inj_ratio']:.3f}"),
            ("knee", "", lambda r, f: f"{r['knee']:.2f}"),
            ("rms error of ln I_osc in the limiter's fit", "", lambda r, f: f"{f['limiter_misfit']:.4f}"),
            ("I_inj into v1 held", "mA", lambda r, f: f"{f['i_inj_ma']:.3f}"),
            ("pair tail", "mA", lambda r, f: f"{r['i_tail'] * 1e3:.3f}"),
            ("v_knee", "mV", lambda r, f: f"{r['v_knee'] * 1e3:.1f}"),
            ("input capacitance per pin", "fF", lambda r, f: f"{r['c_in'] * 1e15:.0f}"),
            ("input conductance per pin", "mS", lambda r, f: f"{r['g_in'] * 1e3:.3f}"),
            ("wake-up time constant", "ns", lambda r, f: f"{r['t_wake'] * 1e9:.1f}"),
            ("follower gain", "", lambda r, f: f"{r['follower_gain']:.3f}"),
            ("output level", "V", lambda r, f: f"{r['v_out']:.3f}"),
            ("supply current", "mA", lambda r, f: f"{r['i_supply'] * 1e3:.2f}")]
    lines += ["", ".. list-table:: Model parameters from the block runs", "   :header-rows: 1", "",
              "   * - parameter", "     - unit", *(f"     - {corner}" for corner in printed)]
    for name, unit, cell in rows:
        lines += [f"   * - {name}", f"     - {unit}", *(f"     - {cell(records[corner], printed[corner])}" for corner in printed)]
    lines += [""]
    lines += [".. list-table:: Model at nominal drive", "   :header-rows: 1", "",
              "   * - corner", "     - code", "     - locked band", "     - single-sided range",
              "     - smallest swing in 2.38 to 2.50 GHz"]
    for corner, rows in frequency.items():
        locked = [row[0] for row in rows if row[1]]
        band = [row[2] for row in rows if 2.38e9 <= row[0] <= 2.50e9]
        nominal = next(row for row in drive[corner] if row[0] == model.DRIVE)
        lines += [f"   * - {corner}", f"     - {records[corner]['code']:02b}",
                  f"     - {min(locked) / 1e9:.2f} to {max(locked) / 1e9:.2f} GHz" if locked else "     - none",
                  f"     - {nominal[3]:.2f} %", f"     - {min(band) * 1e3:.0f} mV"]
    lines += ["", ".. list-table:: Model's single-sided range against drive (percent)", "   :header-rows: 1", "",
              "   * - drive per side", *(f"     - {corner}" for corner in drive)]
    for index, level in enumerate(DRIVES):
        cells = []
        for corner, rows in drive.items():
            row = rows[index]
            if math.isnan(row[3]):
                cells.append("no lock at the centre in 250 ns" if "free-running" in row[4] else "beyond the search")
            else:
                cells.append(f"{row[3]:.2f}")
        lines += [f"   * - {level * 1e3:.0f} mV", *(f"     - {cell}" for cell in cells)]
    return "\n".join(lines + ["", END])


def splice(path, block):
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{path} has no '{BEGIN}' and '{END}' markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(head + block + tail)


def main():
    parser = argparse.ArgumentParser(description="Long records of the behavioural model from the parameters of a sign-off run.")
    parser.add_argument("run", type=Path, help="the run's folder, e.g. build/signoff/sasilo")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/datasheet/model.rst")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("--jobs", type=int, default=2, help="model runs at once")
    arguments = parser.parse_args()
    try:
        records = {corner: load(arguments.run, corner) for corner in CORNERS}
        printed = {corner: figures(arguments.run, corner) for corner in CORNERS}
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            frequency = dict(pool.map(frequency_sweep, records, records.values()))
            drive = dict(pool.map(drive_sweep, records, records.values()))
    except (bench.BenchError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.plots.mkdir(parents=True, exist_ok=True)
    plots(records, frequency, drive, arguments.plots, arguments.name)
    splice(arguments.doc, table(records, printed, frequency, drive, arguments.name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
