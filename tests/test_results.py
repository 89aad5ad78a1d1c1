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


# CORNER TABLE

LOGS = {
    "freerun": "f_code0_ghz = 2.691\nf_code1_ghz = 2.574\nf_code2_ghz = 2.47\nf_code3_ghz = 2.378\nstarted = 1\n"
               "swing_mv = 301.2\nchosen_swing_mv = 355.4\nband_code = 2\ncpu time 80 s\n",
    "lock": "band_code = 2\nlow_ghz = 2.23\nhigh_ghz = 2.695\nsingle_sided_pct = 9.4502\ncpu time 200 s\n",
    "locked": "band_code = 2\nlocked = 1\nswing_mv = 476.001\ni_inj_ma = 0.951\ni_osc_ma = 0.652\ninj_ratio = 1.4586\n"
              "cpu time 90 s\n",
    "drive": "band_code = 2\nlocked = 0\nswing_mv = 476.001\nswing_low_mv = 413.867\nswing_fall_db = 1.21494\n"
             "cpu time 81.6 s\n",
    "wake": "band_code = 2\ntime_ns = 40.1\ngate_settle_ns = 70.2\nterminal_max_v = 1.80566\nm1_terminal_max_v = 1.5\n"
            "cpu time 77 s\n",
}
ROW = ("| tt | 2.691 GHz | 2.574 GHz | 2.470 GHz | 2.378 GHz | 10 | 2.230 to 2.695 GHz | 9.45 % | 355 mV | 476 mV "
       "| 0.95 mA | 0.65 mA | 1.46 | 1.21 dB | no | 1.806 V |")


def corner_logs(folder, corner, logs=LOGS):
    for bench, text in logs.items():
        run(folder, bench, corner, text)


def test_corner_table_with_a_known_answer(tmp_path):
    corner_logs(tmp_path, "tt")
    corner_logs(tmp_path, "ff_hot", LOGS | {"drive": LOGS["drive"].replace("locked = 0", "locked = 1")})
    text = results.corner_table(tmp_path, ["tt", "ff_hot"], "a run")
    lines = text.splitlines()
    assert "`a run`" in lines[0]
    assert lines[2].count("|") == lines[3].count("|") == ROW.count("|") == 17
    assert lines[4] == ROW
    assert lines[5] == ROW.replace("| tt |", "| ff_hot |").replace("| no |", "| yes |")


def test_corner_table_names_a_bench_that_trimmed_another_code(tmp_path):
    corner_logs(tmp_path, "tt", LOGS | {"wake": LOGS["wake"].replace("band_code = 2", "band_code = 1")})
    assert "| 10 (wake 01) |" in results.corner_table(tmp_path, ["tt"], "a run")


@pytest.mark.parametrize("bench, name", [("freerun", "chosen_swing_mv"), ("freerun", "f_code3_ghz"), ("lock", "high_ghz"),
                                         ("locked", "inj_ratio"), ("drive", "swing_fall_db"), ("drive", "locked"),
                                         ("wake", "terminal_max_v"), ("wake", "band_code")])
def test_corner_table_with_a_missing_figure_fails(tmp_path, bench, name):
    text = "\n".join(line for line in LOGS[bench].splitlines() if not line.startswith(f"{name} ="))
    corner_logs(tmp_path, "tt", LOGS | {bench: text})
    with pytest.raises(SystemExit):
        results.corner_table(tmp_path, ["tt"], "a run")


@pytest.mark.parametrize("bench", sorted(LOGS))
def test_corner_table_with_a_missing_log_fails(tmp_path, bench):
    corner_logs(tmp_path, "tt", {key: text for key, text in LOGS.items() if key != bench})
    with pytest.raises(SystemExit):
        results.corner_table(tmp_path, ["tt"], "a run")


def test_corner_table_with_a_missing_corner_fails(tmp_path):
    corner_logs(tmp_path, "tt")
    with pytest.raises(SystemExit):
        results.corner_table(tmp_path, ["tt", "ss_cold"], "a run")
    with pytest.raises(SystemExit):
        results.corner_table(tmp_path, [], "a run")


@pytest.mark.parametrize("bench, old, new", [
    ("wake", "terminal_max_v = 1.80566", "terminal_max_v = high"),
    ("wake", "terminal_max_v = 1.80566", "terminal_max_v = nan"),
    ("locked", "inj_ratio = 1.4586", "inj_ratio = 1.4586\ninj_ratio = 1.5"),
    ("drive", "locked = 0", "locked = 0.5"),
    ("lock", "band_code = 2", "band_code = 5"),
])
def test_corner_table_with_a_garbled_figure_fails(tmp_path, bench, old, new):
    corner_logs(tmp_path, "tt", LOGS | {bench: LOGS[bench].replace(old, new)})
    with pytest.raises(SystemExit):
        results.corner_table(tmp_path, ["tt"], "a run")


def test_corner_names_in_the_configuration_order(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ff_hot"\n\n[[corner]]\nname = "ss_cold"\n')
    assert results.corner_names([path]) == ["tt", "ff_hot", "ss_cold"]


def test_corner_block_replaces_only_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{results.CORNERS_BEGIN}\nold table\n{results.CORNERS_END}\nafter\n"
                      f"{results.CPU_BEGIN}\ncpu\n{results.CPU_END}\n")
    text = results.replace(readme.read_text(), results.CORNERS_BEGIN, results.CORNERS_END, "new table", readme)
    assert text == (f"before\n{results.CORNERS_BEGIN}\nnew table\n{results.CORNERS_END}\nafter\n"
                    f"{results.CPU_BEGIN}\ncpu\n{results.CPU_END}\n")


def test_main_writes_the_corner_block_at_the_configuration_corners(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "lock_drive"\nfigure = "drive.locked"\nmin = 1\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nlock_drive,tt,0.0,1 = locked,schematic\n")
    corner_logs(tmp_path / "run", "tt")
    readme = tmp_path / "README.md"
    readme.write_text(f"{results.BEGIN}\n{results.END}\n\n{results.CORNERS_BEGIN}\nold\n{results.CORNERS_END}\n")
    monkeypatch.setattr("sys.argv", ["results", str(values), str(readme), "--limits", str(limits),
                                     "--corners", str(tmp_path / "run"), "--run", "a run"])
    results.main()
    text = readme.read_text()
    assert "| lock_drive | ≥ 1 | 0 | 1 = locked | tt | schematic | missed |" in text
    assert ROW in text and "\nold\n" not in text
    limits.write_text(limits.read_text().replace('name = "tt"', 'name = "tt"\n\n[[corner]]\nname = "ss_cold"'))
    with pytest.raises(SystemExit):
        results.main()
