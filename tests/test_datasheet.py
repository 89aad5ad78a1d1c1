import math
from pathlib import Path

import numpy as np
import pytest

from sasilo import datasheet, results
from sasilo.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"
LOCK_LOW = {"name": "lock_low", "max": 2.38}
SWING = {"name": "swing", "min": 250}
IMBALANCE = {"name": "imbalance", "min": -1, "max": 1}


def values(*pairs):
    return [{"where": where, "value": value, "unit": "", "netlist": "schematic"} for where, value in pairs]


# WORST FIGURE AND MARGIN

@pytest.mark.parametrize("row, group, where, value, margin", [
    (LOCK_LOW, values(("tt", 2.23), ("ss_cold", 2.30)), "ss_cold", 2.30, 0.08),
    (LOCK_LOW, values(("ss_cold", 2.30), ("tt", 2.23)), "ss_cold", 2.30, 0.08),
    (SWING, values(("tt", 435.7), ("ff_hot", 347.4)), "ff_hot", 347.4, 97.4),
    (SWING, values(("ff_hot", 347.4), ("tt", 435.7)), "ff_hot", 347.4, 97.4),
    (IMBALANCE, values(("low", -0.49), ("high", 0.12)), "low", -0.49, 0.51),
    (IMBALANCE, values(("high", 0.12), ("low", -0.49)), "low", -0.49, 0.51),
    (IMBALANCE, values(("ss_hot", 0.7), ("ff_hot", -0.9)), "ff_hot", -0.9, 0.1),
    (IMBALANCE, values(("ff_hot", -0.9), ("ss_hot", 0.7)), "ff_hot", -0.9, 0.1),
])
def test_worst_figure_in_either_order(row, group, where, value, margin):
    chosen, distance = datasheet.worst(row, group)
    assert chosen["where"] == where
    assert chosen["value"] == value  # exact: one of the figures given
    assert distance == pytest.approx(margin)


@pytest.mark.parametrize("group", [values(("tt", 1.3), ("ss_cold", -0.2)), values(("ss_cold", -0.2), ("tt", 1.3))])
def test_figure_outside_its_limit_has_a_negative_margin(group):
    chosen, distance = datasheet.worst(IMBALANCE, group)
    assert chosen["where"] == "tt"
    assert distance == pytest.approx(-0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst(LOCK_LOW, [])


# ROW TABLE

def test_row_lines_read_the_worst_and_the_report():
    found = datasheet.read_values(CASES / "values_good.csv")
    items = {"lock_low": {"name": "lock_low", "status": "pass"}}
    lines = datasheet.row_lines([LOCK_LOW], found, items, {"spec.lock_low": 2.3005}, ["sasilo_core"])
    assert lines == [["lock_low", "≤ 2.38", "2.3", "GHz", "ss_cold (of 2 corners)", "+0.0795",
                      "schematic, sasilo_core extracted", "met"]]


def test_row_lines_with_a_report_from_another_run_fail():
    found = datasheet.read_values(CASES / "values_good.csv")
    items = {"lock_low": {"name": "lock_low", "status": "pass"}}
    with pytest.raises(DatasheetError):
        datasheet.row_lines([LOCK_LOW], found, items, {"spec.lock_low": 2.22963}, [])


def test_row_without_figure_is_shown_as_such():
    row = {"name": "model_agreement", "max": 10, "unit": "%"}
    items = {"model_agreement": {"name": "model_agreement", "status": "fail", "pending": "no model bench yet"}}
    lines = datasheet.row_lines([row], [], items, {}, [])
    assert lines[0][2] == "no figure"
    assert lines[0][-1] == "no figure, pending: no model bench yet"


def test_stretch_row_gates_nothing():
    row = {"name": "spur_stretch", "max": -35, "stretch": True}
    assert datasheet.status(row, None) == "stretch, gates nothing"


def test_row_missing_from_the_report_fails():
    with pytest.raises(DatasheetError):
        datasheet.status(LOCK_LOW, None)


# WORST SPUR SAMPLE

@pytest.mark.parametrize("spurs, sample", [
    ({"tt_sample_1": -51.0, "tt_sample_2": -40.8}, "tt_sample_2"),
    ({"tt_sample_2": -40.8, "tt_sample_1": -51.0}, "tt_sample_2"),
    ({"tt_sample_1": -36.0, "tt_sample_2": -62.1, "tt_sample_3": -45.5}, "tt_sample_1"),
])
def test_worst_spur_sample_in_either_order(spurs, sample):
    assert datasheet.worst_spur_sample(spurs) == sample


def test_worst_spur_sample_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst_spur_sample({})


def test_spur_samples_read_every_sample_and_no_corner():
    spurs = datasheet.spur_samples(CASES / "samples", 3)
    assert spurs == {"tt_sample_1": -51.0168, "tt_sample_2": -40.7743, "tt_sample_10": -46.0074}  # exact: parsed from text
    assert datasheet.worst_spur_sample(spurs) == "tt_sample_2"


@pytest.mark.parametrize("folder, count", [("samples", 20), ("samples_missing_spur", 1), ("no_such_folder", 3)])
def test_spur_samples_missing_or_short_fail(folder, count):
    with pytest.raises(DatasheetError):
        datasheet.spur_samples(CASES / folder, count)


def locked_run(folder, f_in, spur_p, spur_n, stop=200e-9):
    """A locked-bench deck and its waveforms, with the f_in tone of each side at the given dBc."""
    name = f"locked{f_in / 1e9:.2f}"
    (folder / f"{name}.sp").write_text(f".param code=2\n.param fin={f_in:.9g}\n.control\ntran 4e-12 {stop:g} 9e-08 4e-12\n")
    time = np.arange(90e-9, stop + 1e-13, 4e-12)
    columns = [time]
    for sign, dbc in ((1, spur_p), (-1, spur_n)):
        columns.append(0.8 + sign * 0.45 * np.cos(2 * math.pi * 2 * f_in * time)
                       + 0.45 * 10 ** (dbc / 20) * np.sin(2 * math.pi * f_in * time))
    lines = [" time v(outp) v(outn)"] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def test_spur_channel_finds_the_worst_channel_and_side(tmp_path):
    locked_run(tmp_path, 1.19e9, -60.0, -55.0)
    locked_run(tmp_path, 1.25e9, -52.0, -41.0)
    f_in, stop, probe, _ = datasheet.spur_channel(tmp_path, -41.0)
    assert (f_in, stop, probe) == (1.25e9, 200e-9, "v(outn)")  # exact: parsed from the deck


def test_spur_channel_that_disagrees_with_the_log_fails(tmp_path):
    locked_run(tmp_path, 1.22e9, -50.0, -45.0)
    with pytest.raises(DatasheetError):
        datasheet.spur_channel(tmp_path, -50.0)


# READING FIGURES AND FILES

def test_read_figures_skips_remarks():
    figures = datasheet.read_figures(CASES / "command_good.log")
    # exact: parsed from text
    assert figures == {"trim_f_code0_ghz": 2.69284, "band_code": 2, "low_ghz": 2.22963, "high_ghz": 2.69284}


@pytest.mark.parametrize("name", ["command_garbled.log", "command_twice.log", "command_nan.log", "no_such.log"])
def test_garbled_or_missing_command_log_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.read_figures(CASES / name)


def test_missing_figure_fails():
    path = CASES / "command_good.log"
    with pytest.raises(DatasheetError):
        datasheet.figure(datasheet.read_figures(path), "single_sided_pct", path)


@pytest.mark.parametrize("code", [-1, 1.5, 4])
def test_band_code_outside_two_bits_fails(code):
    with pytest.raises(DatasheetError):
        datasheet.band_code(code, "command.log")


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short_row.csv", "values_columns.csv", "no_such.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(DatasheetError):
        datasheet.read_values(CASES / name)


@pytest.mark.parametrize("name", ["report_garbled.json", "no_such.json"])
def test_garbled_or_missing_report_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.read_report(CASES / name)


def test_deck_settings():
    settings = datasheet.deck_settings(CASES / "wake_no_waveform" / "wake1.22.sp")
    assert settings == {"code": 2, "fin": 1.22e9, "en0": 0, "ton": 20e-9, "stop": 500e-9}  # exact: parsed from the deck


@pytest.mark.parametrize("folder", ["wake_no_waveform", "wake_no_edge", "no_such_folder"])
def test_wake_without_waveform_or_edge_fails(folder):
    with pytest.raises(DatasheetError):
        datasheet.wake_waveform(CASES / folder)


def test_extracted_cells_of_a_run_without_netlists_fail():
    with pytest.raises(DatasheetError):
        datasheet.extracted_cells(CASES)


def test_read_swing():
    points = datasheet.read_swing(CASES / "swing_good.log")
    assert points == {2380: (435.733, 1), 2440: (476.818, 0), 2500: (401.2, 1)}  # exact: parsed from text


@pytest.mark.parametrize("name", ["swing_no_lock.log", "command_good.log", "no_such.log"])
def test_swing_without_lock_state_or_points_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.read_swing(CASES / name)


# SPECTRUM

def test_spectrum_levels_against_the_carrier():
    f_in, stop = 1.22e9, 200e-9
    time = np.arange(0, stop + 1e-12, 4e-12)
    signal = (0.4 * np.cos(2 * math.pi * 2 * f_in * time + 0.3) + 0.004 * np.sin(2 * math.pi * f_in * time)
              + 0.04 * np.cos(2 * math.pi * 4 * f_in * time))
    frequencies, levels, periods = datasheet.spectrum(time, signal, f_in, stop)
    assert periods == 48
    assert frequencies[2 * periods] == pytest.approx(2 * f_in)
    assert levels[2 * periods] == pytest.approx(0.0)  # the carrier over itself, 0 dB but for the last bit of log10
    assert levels[periods] == pytest.approx(-40.0, abs=0.01)
    assert levels[4 * periods] == pytest.approx(-20.0, abs=0.01)


def test_spectrum_of_a_waveform_shorter_than_its_window_fails():
    time = np.arange(0, 20e-9, 4e-12)
    with pytest.raises(DatasheetError):
        datasheet.spectrum(time, np.cos(2 * math.pi * 2.44e9 * time), 1.22e9, 20e-9)


# GENERATED BLOCKS

def test_replace_block_keeps_the_rest():
    begin, end = datasheet.BEGIN.format(block="rows"), datasheet.END.format(block="rows")
    text = f"Title\n\n{begin}\n\nold table\n\n{end}\n\nAfter.\n"
    replaced = datasheet.replace_block(text, "rows", "new table", "doc")
    assert replaced == f"Title\n\n{begin}\n\nnew table\n\n{end}\n\nAfter.\n"


def test_kept_swing_block_names_its_sweep_and_says_it_does_not_hold(tmp_path):
    (tmp_path / "swing.png").write_bytes(b"")
    block = datasheet.kept_swing_block("make swing-sweep on a1", "signoff run on b2", [SWING], tmp_path, Path("plots"))
    assert ".. figure:: plots/swing.png" in block
    assert "From ``make swing-sweep on a1``" in block
    assert "does not hold" in block and "``signoff run on b2``" in block
    assert "250 mV" in block


def test_kept_swing_block_without_a_curve_or_a_swing_row_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.kept_swing_block("sweep", "run", [SWING], tmp_path, Path("plots"))
    (tmp_path / "swing.png").write_bytes(b"")
    with pytest.raises(DatasheetError):
        datasheet.kept_swing_block("sweep", "run", [], tmp_path, Path("plots"))


def test_replace_block_without_markers_fails():
    with pytest.raises(DatasheetError):
        datasheet.replace_block("Title\n", "rows", "new table", "doc")


def test_empty_table_cell_fails():
    with pytest.raises(DatasheetError):
        datasheet.list_table(["row", "worst"], [["swing", ""]])


def test_netlist_label_names_what_stays_schematic():
    assert results.netlist_label("schematic", ["sasilo_core"], ["sasilo_buf"]) == "schematic, sasilo_core extracted"
    assert results.netlist_label("schematic", ["sasilo_core", "sasilo_buf"], []) == "every leaf extracted"
    assert results.netlist_label("schematic", ["sasilo_core"]) == "schematic, sasilo_core extracted"
    assert results.netlist_label("schematic", [], []) == "schematic"
    assert results.netlist_label("extracted", ["sasilo_core"], []) == "extracted"


def test_schematic_cells_of_a_run(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("sasilo_core.spice", "sasilo_buf.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert datasheet.schematic_cells(tmp_path) == ["sasilo_buf"]
    assert datasheet.extracted_cells(tmp_path) == ["sasilo_core"]
