import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import estimates  # noqa: E402


def test_netlist_holds_what_the_scripts_give():
    text = (ROOT / "cells/sasilo.spice").read_text()
    assert estimates.replace(text, estimates.collect()) == text


def test_every_estimate_is_placed_once():
    lines = estimates.collect()
    names = [line.split()[0] for line in lines if not line.startswith("*")]
    assert sorted(names) == sorted(name for wanted in estimates.ELEMENTS.values() for name in wanted)


def test_estimates_are_of_their_expected_size():
    found = estimates.collect()
    values = {line.split()[0]: line.split()[3] for line in found if not line.startswith("*")}
    assert 0.3 < float(values["rs1_core"]) < 3
    assert 0.3 < float(values["rs2_core"]) < 3
    assert 1 < float(values["r_s1_bias"]) < 6
    assert values["cj_outp"] == values["cj_outn"]
    assert 10 < float(values["cj_outp"].removesuffix("f")) < 100


def test_unplaced_estimate_fails():
    with pytest.raises(estimates.EstimateError):
        estimates.collect({"core": {"rs1_core": ("r", "s1", "s1_edge")}})


def test_missing_estimate_fails():
    wanted = dict(estimates.ELEMENTS["core"], rs9_core=("r", "a", "b"))
    with pytest.raises(estimates.EstimateError):
        estimates.collect({"core": wanted})


def test_netlist_without_its_block_fails():
    with pytest.raises(estimates.EstimateError):
        estimates.replace(".subckt sasilo a b\n.ends\n", ["r1 a b 1"])


def test_block_is_written_between_its_markers():
    text = f"x\n{estimates.BEGIN}\nold\n{estimates.END}\ny\n"
    assert estimates.replace(text, ["r1 a b 1"]) == f"x\n{estimates.BEGIN}\n{estimates.NOTE}\nr1 a b 1\n{estimates.END}\ny\n"
