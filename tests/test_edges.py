import shutil
from pathlib import Path

import pytest

from sasilo import edges
from sasilo.edges import EdgeError, beyond_frequency, lock_edges, lock_log, read_beyond

CASES = Path(__file__).parent / "cases" / "edges"


def run_folder(root, name, corner, case):
    """A run folder in the layout of signoff, with a case file as the corner's lock bench log."""
    folder = root / name / "spec" / "lock" / corner
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "command.log")
    return root / name


# LOCK BENCH LOG

def test_lock_edges_good():
    found = lock_edges(CASES / "lock_good.log")
    assert found == dict(code=3, low=pytest.approx(2.28342e9, abs=1), high=pytest.approx(2.63195e9, abs=1))


@pytest.mark.parametrize("case", ["lock_garbled.log", "lock_no_high.log", "lock_swapped.log", "lock_code.log",
                                  "lock_twice.log", "lock_nan.log", "lock_empty.log", "no_such.log"])
def test_lock_edges_garbled_or_missing_fails(case):
    with pytest.raises(EdgeError):
        lock_edges(CASES / case)


def test_beyond_frequency_lies_outside_each_edge():
    found = lock_edges(CASES / "lock_good.log")
    assert beyond_frequency(found, "low") == pytest.approx(2.27842e9, abs=1)
    assert beyond_frequency(found, "high") == pytest.approx(2.63695e9, abs=1)
    with pytest.raises(EdgeError):
        beyond_frequency(found, "middle")


# RUN FOLDERS

def test_lock_log_from_two_run_folders(tmp_path):
    runs = [run_folder(tmp_path, "run_ff", "ff_hot", "lock_good.log"), run_folder(tmp_path, "run_tt", "tt", "lock_tt.log")]
    assert lock_edges(lock_log(runs, "tt"))["code"] == 2
    assert lock_edges(lock_log(runs, "ff_hot"))["code"] == 3


def test_lock_log_missing_corner_fails(tmp_path):
    runs = [run_folder(tmp_path, "run_ff", "ff_hot", "lock_good.log")]
    with pytest.raises(EdgeError):
        lock_log(runs, "tt")


def test_lock_log_in_two_folders_fails(tmp_path):
    runs = [run_folder(tmp_path, "run_a", "tt", "lock_tt.log"), run_folder(tmp_path, "run_b", "tt", "lock_tt.log")]
    with pytest.raises(EdgeError):
        lock_log(runs, "tt")


def test_command_carries_code_and_frequency():
    command = edges.command("ff_hot", "low", 3, 2.27842e9)
    assert command[:4] == ["signoff", "sim", "sweeps/edges.toml", "beyond"]
    assert command[command.index("--corner") + 1] == "ff_hot"
    assert "code=3" in command and "f_out=2278420000" in command
    assert command[-1] == "build/signoff/edges/ff_hot_low"


# BEYOND-EDGE LOG

def test_read_beyond_own_tone():
    found = read_beyond(CASES / "beyond_own_tone.log", 3, 2.27842e9)
    assert found["kind"] == "own tone"
    assert found["tone_offset_mhz"] == pytest.approx(157.017)
    assert found["tone_last_dbc"] == pytest.approx(-13.6447)


def test_read_beyond_judges_the_tone_at_the_end():
    # The tone reads -37 dBc over the window but -47 dBc over its last third, so the run locks.
    found = read_beyond(CASES / "beyond_dying_tone.log", 3, 2.63695e9)
    assert found["kind"] == "locked"
    assert found["tone_dbc"] == pytest.approx(-37.1182)


@pytest.mark.parametrize("case", ["beyond_garbled.log", "beyond_no_last.log", "beyond_infinite.log", "no_such.log"])
def test_read_beyond_garbled_or_missing_fails(case):
    with pytest.raises(EdgeError):
        read_beyond(CASES / case, 3, 2.27842e9)


@pytest.mark.parametrize("code, f_out", [(2, 2.27842e9), (3, 2.28342e9), (3, 2.27942e9)])
def test_read_beyond_of_another_run_fails(code, f_out):
    with pytest.raises(EdgeError):
        read_beyond(CASES / "beyond_own_tone.log", code, f_out)


# WHICH EDGES EQUATION (4.7) DESCRIBES

def test_reference_names_only_slips():
    found = [dict(corner="ss_cold", edge="low", kind="phase slip"), dict(corner="ss_cold", edge="high", kind="own tone"),
             dict(corner="ff_hot", edge="high", kind="locked")]
    text = edges.reference_lines(found)[0]
    assert "In this run those are ss_cold's low edge." in text
    assert "It does not describe ss_cold's high edge, where the oscillator's own tone" in text
    assert "It does not describe ff_hot's high edge, where the run 5 MHz beyond locks" in text


def test_reference_without_slips():
    found = [dict(corner="tt", edge="low", kind="own tone"), dict(corner="tt", edge="high", kind="own tone")]
    text = edges.reference_lines(found)[0]
    assert "No edge of this run ends in a phase slip" in text
    assert "tt's low edge and tt's high edge" in text


def test_section_refuses_a_run_without_its_cpu_time(tmp_path):
    found = [dict(corner="tt", edge="low", record=dict(commit="abc1234", started="s", finished="f"))]
    with pytest.raises(edges.EdgeError, match="no CPU time"):
        edges.write_doc(found, tmp_path / "edges.rst", None, "a lock run", "python3 -m sasilo.edges", "")
