from pathlib import Path

import pytest

from sasilo import crossings

CASES = Path(__file__).parent / "cases"


def test_flat_q_configuration_runs_every_sign_off_bench_at_its_own_corners():
    settings = crossings.load("crossings/flat_q.toml")
    jobs = crossings.plan(settings)
    benches = list(dict.fromkeys(bench for bench, _ in jobs))
    assert benches[0] == "locked"
    assert sorted(benches) == sorted(["freerun", "lock", "locked", "wake", "drive", "idle", "bias", "stability", "model"])
    corners = list(dict.fromkeys(corner["name"] for _, corner in jobs))
    assert corners == ["tt_flatq", "ss_cold_flatq", "ss_hot_flatq", "ff_hot_flatq"]
    assert all(corner["params"] == {"inductor_tc1": 0} for _, corner in jobs)
    assert (settings["name"], settings["column"]) == ("flat_q", "corner")
    assert crossings.markers(settings) == (".. flat_q results begin", ".. flat_q results end")


def test_flat_q_corners_match_the_sign_off_corners_but_for_the_parameter():
    settings = crossings.load("crossings/flat_q.toml")
    sign_off = {corner["name"]: corner for corner in settings["corner"] if corner not in settings["own"]}
    for corner in settings["own"]:
        twin = dict(sign_off[corner["name"].removesuffix("_flatq")])
        assert {key: value for key, value in corner.items() if key not in ("name", "params")} == \
               {key: value for key, value in twin.items() if key != "name"}


def test_crossings_keep_their_names_and_leave_out_the_longer_benches():
    settings = crossings.load("crossings/sasilo.toml")
    benches = {bench for bench, _ in crossings.plan(settings)}
    assert "lock" not in benches and "model" not in benches and "enable" in benches
    assert (settings["name"], settings["column"]) == ("crossings", "crossing")
    assert crossings.markers(settings) == (".. crossings results begin", ".. crossings results end")


def test_plan_of_one_corner_and_two_benches():
    jobs = crossings.plan(crossings.load("crossings/flat_q.toml"), ["freerun", "locked"], ["ss_hot_flatq"])
    assert [(bench, corner["name"]) for bench, corner in jobs] == [("locked", "ss_hot_flatq"), ("freerun", "ss_hot_flatq")]


@pytest.mark.parametrize("only, where", [(["nobench"], None), (None, ["ss_hot"]), (None, ["nocorner"])])
def test_plan_of_an_unknown_bench_or_corner_fails(only, where):
    with pytest.raises(SystemExit):
        crossings.plan(crossings.load("crossings/flat_q.toml"), only, where)


def test_copy_into_a_document_without_its_markers_fails(tmp_path):
    document = tmp_path / "note.rst"
    document.write_text("Title\n\n.. crossings results begin\n\nold\n\n.. crossings results end\n")
    with pytest.raises(SystemExit):
        crossings.copy_into(document, ["new"], ".. flat_q results begin", ".. flat_q results end")
    crossings.copy_into(document, ["new"], ".. crossings results begin", ".. crossings results end")
    assert "new" in document.read_text() and "old" not in document.read_text()


def test_rows_set_at_tt_count_at_tt_flatq_alone():
    settings = crossings.load("crossings/flat_q.toml")
    found = {corner["name"]: crossings.twins(settings, corner) for corner in settings["own"]}
    assert found == {"tt_flatq": {"tt"}, "ss_cold_flatq": {"ss_cold"}, "ss_hot_flatq": {"ss_hot"}, "ff_hot_flatq": {"ff_hot"}}


def test_crossings_have_no_twin_among_the_sign_off_corners():
    settings = crossings.load("crossings/sasilo.toml")
    assert all(crossings.twins(settings, corner) == set() for corner in settings["own"])


def test_row_set_at_tt_counts_at_tt_flatq_and_is_listed_at_ss_hot_flatq():
    settings = crossings.load("crossings/flat_q.toml")
    rows = {corner["name"]: crossings.result("lock", corner, {"exit": 1}, CASES / "crossings", settings)
            for corner in settings["own"] if corner["name"] in ("tt_flatq", "ss_hot_flatq")}
    assert rows["tt_flatq"]["rows"] == ["lock_wide_low, missed on the schematic: 2.31 GHz (at most 2.3) at tt_flatq"]
    assert rows["tt_flatq"]["aside"] == []
    assert rows["ss_hot_flatq"]["rows"] == []
    assert rows["ss_hot_flatq"]["aside"][0].endswith("(the row is set at tt only)")
