import pytest

from sasilo import results


def run(folder, bench, where, text, name="command.log"):
    path = folder / "spec" / bench / where
    path.mkdir(parents=True)
    (path / name).write_text(text)


def test_cpu_table_sums_corners_and_samples(tmp_path):
    run(tmp_path, "locked", "tt", "locked = 1\ncpu time 120.0 s\n")
    run(tmp_path, "locked", "ff_hot", "locked = 1\ncpu time 60.0 s\n")
    run(tmp_path, "locked", "tt_sample_1", "cpu time 30.0 s\n")
    run(tmp_path, "idle", "tt", "off_ua = 0.2\nTotal elapsed time (seconds) = 90.000 \n", name="run.log")
    text = results.cpu_table([tmp_path], "a run")
    assert f"| {tmp_path.name} | locked | 2 | 1 | 3.5 |" in text
    assert f"| {tmp_path.name} | idle | 1 | 0 | 1.5 |" in text
    assert "| all | | | | 5.0 |" in text
    assert "(idle)" in text


def test_cpu_table_of_two_folders_adds_both(tmp_path):
    for name, seconds in (("first", 60), ("second", 240)):
        run(tmp_path / name, "core", "tt", f"cpu time {seconds} s\n")
    text = results.cpu_table([tmp_path / "first", tmp_path / "second"], "a run")
    assert "| first | core | 1 | 0 | 1.0 |" in text and "| second | core | 1 | 0 | 4.0 |" in text
    assert "| all | | | | 5.0 |" in text


@pytest.mark.parametrize("text", ["locked = 1\n", "cpu time 1.0 s\ncpu time 2.0 s\n", "cpu time fast s\n"])
def test_cpu_table_with_a_missing_or_garbled_time_fails(tmp_path, text):
    run(tmp_path, "locked", "tt", text)
    with pytest.raises(SystemExit):
        results.cpu_table([tmp_path], "a run")


def test_cpu_table_without_logs_fails(tmp_path):
    (tmp_path / "spec" / "locked" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        results.cpu_table([tmp_path], "a run")
    with pytest.raises(SystemExit):
        results.cpu_table([tmp_path / "nowhere"], "a run")


def test_cpu_table_counts_a_fault_rerun_apart(tmp_path):
    run(tmp_path, "locked", "tt", "cpu time 60 s\n")
    run(tmp_path / "faults" / "pair_tail_ratio" / "run", "locked", "tt", "cpu time 30 s\n")
    text = results.cpu_table([tmp_path], "a run")
    assert f"| {tmp_path.name} | locked (fault pair_tail_ratio) | 1 | 0 | 0.5 |" in text
    assert "| all | | | | 1.5 |" in text
