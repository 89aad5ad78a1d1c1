import argparse
import math
import re
from pathlib import Path

import pytest

from sasilo import bench, drivesweep

ROOT = Path(__file__).resolve().parents[1]

LOCK_LOG = """band_code = 2
low_ghz = 2.23047
high_ghz = 2.69297
single_sided_pct = 9.39839
"""

LOCKED_LOG = """band_code = 2
channel 1.19 GHz in: f_in 1.19e+09, locked 1, swing 0.39
channel 1.22 GHz in: f_in 1.22e+09, locked 1, swing 0.41, injected 0.00095, oscillator 0.00065
channel 1.25 GHz in: f_in 1.25e+09, locked 0, swing 0.38
locked = 0
i_inj_ma = 0.952
i_osc_ma = 0.651
inj_ratio = 1.46237
"""


# EQUATION (4.7)

def test_reference_at_half_ratio():
    assert drivesweep.reference_pct(0.5, 5.0) == pytest.approx(5.77, abs=0.005)


def test_reference_grows_without_bound_towards_one():
    assert drivesweep.reference_pct(0.999, 5.0) > 10 * drivesweep.reference_pct(0.5, 5.0)


@pytest.mark.parametrize("ratio", [1.0, 1.46, 3.0])
def test_reference_has_no_value_from_one_up(ratio):
    assert drivesweep.reference_pct(ratio, 5.0) is None
    assert drivesweep.implied_q(ratio, 9.4) is None


@pytest.mark.parametrize("ratio, q", [(-0.1, 5.0), (math.nan, 5.0), (0.5, 0.0), (0.5, -5.0), (0.5, math.inf)])
def test_reference_refuses_what_is_no_ratio_or_q(ratio, q):
    with pytest.raises(drivesweep.SweepError):
        drivesweep.reference_pct(ratio, q)


def test_implied_q_gives_back_the_q():
    pct = drivesweep.reference_pct(0.6, 4.2)
    assert drivesweep.implied_q(0.6, pct) == pytest.approx(4.2)


@pytest.mark.parametrize("pct", [0.0, -1.0, math.nan])
def test_implied_q_refuses_an_empty_range(pct):
    with pytest.raises(drivesweep.SweepError):
        drivesweep.implied_q(0.5, pct)


# BENCH LOGS

def test_figures_of_a_lock_log():
    found = drivesweep.figures(LOCK_LOG, drivesweep.LOCK_FIGURES)
    assert found == {"low_ghz": "2.23047", "high_ghz": "2.69297", "single_sided_pct": "9.39839"}


def test_figures_keep_the_last_value():
    found = drivesweep.figures(LOCK_LOG + "high_ghz = 2.7\n", ["high_ghz"])
    assert found == {"high_ghz": "2.7"}


def test_missing_figure_fails():
    with pytest.raises(drivesweep.SweepError, match="single_sided_pct is missing"):
        drivesweep.figures(LOCK_LOG.replace("single_sided_pct = 9.39839\n", ""), drivesweep.LOCK_FIGURES)


@pytest.mark.parametrize("value", ["9.39x", "", "nan", "inf", "--"])
def test_garbled_figure_fails(value):
    with pytest.raises(drivesweep.SweepError):
        drivesweep.figures(LOCK_LOG.replace("9.39839", value), drivesweep.LOCK_FIGURES)


def test_error_line_is_no_figure():
    text = "error: the macro does not lock at its own free-running frequency, 2.4712 GHz\n"
    with pytest.raises(drivesweep.SweepError):
        drivesweep.figures(text, drivesweep.LOCK_FIGURES)
    assert drivesweep.bench_error(text).startswith("error: the macro does not lock")


def test_middle_channel_lock_state():
    assert drivesweep.channel_locked(LOCKED_LOG) == 1
    assert drivesweep.channel_locked(LOCKED_LOG, 1.25) == 0


def test_missing_channel_lock_state_fails():
    with pytest.raises(drivesweep.SweepError):
        drivesweep.channel_locked(LOCKED_LOG.replace("channel 1.22", "channel 1.23"))


# RUNS

@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(drivesweep, "out_folder", lambda name: tmp_path / "signoff" / name)
    logs = tmp_path / "logs"
    logs.mkdir()

    def make(name, log, exit_status=0):
        folder = tmp_path / "signoff" / name / "spec" / name / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
        (logs / f"{name}.run").write_text(f"started: 2026-01-01 00:00:00 UTC\nfinished: 2026-01-01 00:10:00 UTC\n"
                                          f"exit: {exit_status}\ncommit: abc1234\ncommand: signoff sim\n")
    return logs, make


ENTRY = dict(level="6db", drive=0.075, lock="lock_6db", locked="locked_6db")


def test_collect_reads_both_benches(runs):
    logs, make = runs
    make("lock_6db", LOCK_LOG)
    make("locked_6db", LOCKED_LOG)
    (row,), records = drivesweep.collect([ENTRY], logs)
    assert row["status"] == "ok" and row["reason"] == ""
    assert row["single_sided_pct"] == "9.39839" and row["inj_ratio"] == "1.46237" and row["locked_1p22"] == "1"
    assert row["attenuation_db"] == "-6.0"
    assert len(records) == 2


def test_failed_run_is_kept_with_its_reason(runs):
    logs, make = runs
    make("lock_6db", "band_code = 2\nerror: the macro does not lock at its own free-running frequency, 2.4712 GHz\n", 1)
    make("locked_6db", LOCKED_LOG)
    (row,), _ = drivesweep.collect([ENTRY], logs)
    assert row["status"] == "failed"
    assert "lock: exit 1" in row["reason"] and "does not lock" in row["reason"]
    assert row["low_ghz"] == "" and row["inj_ratio"] == "1.46237"


def test_garbled_log_of_a_finished_run_fails(runs):
    logs, make = runs
    make("lock_6db", LOCK_LOG.replace("2.69297", "2.69?97"))
    make("locked_6db", LOCKED_LOG.replace("i_osc_ma = 0.651\n", ""))
    (row,), _ = drivesweep.collect([ENTRY], logs)
    assert row["status"] == "failed"
    assert "lock: high_ghz" in row["reason"] and "locked: i_osc_ma is missing" in row["reason"]


def test_run_that_never_ran_fails(runs):
    logs, _ = runs
    (row,), records = drivesweep.collect([ENTRY], logs)
    assert row["status"] == "failed" and row["reason"] == "lock: not run; locked: not run"
    assert records == []


def test_edge_at_the_search_limit_is_noted(runs):
    logs, make = runs
    make("lock_6db", LOCK_LOG.replace("2.69297", "2.7"))
    make("locked_6db", LOCKED_LOG)
    (row,), _ = drivesweep.collect([ENTRY], logs)
    assert row["status"] == "ok" and "at least" in row["notes"]


def test_table_marks_no_value_and_failures():
    rows = [dict(level="0db", drive="0.15", attenuation_db="0.0", status="ok", low_ghz="2.23", high_ghz="2.69",
                 single_sided_pct="9.4", i_inj_ma="0.95", i_osc_ma="0.65", inj_ratio="1.46", locked_1p22="1", reason="", notes=""),
            dict(level="12db", drive="0.0375", attenuation_db="-12.0", status="failed", low_ghz="", high_ghz="",
                 single_sided_pct="", i_inj_ma="0.3", i_osc_ma="0.6", inj_ratio="0.5", locked_1p22="1",
                 reason="lock: exit 1", notes="")]
    lines, notes = drivesweep.table_lines(rows, 5.0)
    assert "no value" in lines[3] and "5.77" in lines[4]
    assert "failed [1]" in lines[4] and notes == ["lock: exit 1"]


# CONFIGURATION

def test_sweep_levels_of_the_configuration():
    found = drivesweep.levels()
    assert [entry["drive"] for entry in found] == [0.15, 0.106, 0.075, 0.053, 0.0375]  # exact: parsed from text
    assert [round(drivesweep.attenuation_db(entry["drive"])) for entry in found] == [0, -3, -6, -9, -12]


def test_level_without_its_locked_bench_fails(tmp_path):
    config = tmp_path / "sweep.toml"
    config.write_text('[[bench]]\nname = "lock_3db"\ncommand = "python3 -m sasilo.bench lock --drive 0.106"\n')
    with pytest.raises(drivesweep.SweepError, match="3db"):
        drivesweep.levels(config)


def test_nominal_drive_is_the_deck_default():
    deck = (ROOT / "benches/macro.sp").read_text()
    assert float(re.search(r"^\.param .*\bain=(\S+)", deck, re.M)[1]) == drivesweep.NOMINAL  # exact: parsed from text


# BENCH DRIVE OPTION

class Stop(Exception):
    pass


@pytest.mark.parametrize("drive, params", [(None, {"code": 2, "fin": 1.22e9}), (0.075, {"code": 2, "fin": 1.22e9, "ain": 0.075})])
def test_locked_run_passes_the_drive(monkeypatch, drive, params):
    seen = {}

    def simulate(name, stop, given, probes, **keywords):
        seen.update(given)
        raise Stop

    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(Stop):
        bench.locked_at("locked1.22", 2, 1.22e9, 200e-9, drive=drive)
    assert seen == params  # exact: the values given, passed on


@pytest.mark.parametrize("text", ["0", "-0.1", "1.5", "nan"])
def test_drive_out_of_range_is_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        bench.drive_level(text)


# CSV

def test_csv_round_trip_keeps_empty_figures(runs, tmp_path):
    logs, make = runs
    make("locked_6db", LOCKED_LOG)
    rows, _ = drivesweep.collect([ENTRY], logs)
    drivesweep.write_csv(rows, tmp_path / "drive.csv")
    (row,) = drivesweep.read_csv(tmp_path / "drive.csv")
    assert row == rows[0]
    assert drivesweep.number(row, "low_ghz") is None and drivesweep.number(row, "inj_ratio") == pytest.approx(1.46237)


def test_csv_without_a_column_fails(tmp_path):
    path = tmp_path / "drive.csv"
    path.write_text("level,drive\n0db,0.15\n")
    with pytest.raises(drivesweep.SweepError, match="no column"):
        drivesweep.read_csv(path)
