import math
import shutil
from pathlib import Path

import pytest

from sasilo import bench, bias

CASES = Path(__file__).parent / "cases" / "bias"
NGSPICE = shutil.which("ngspice") is not None


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A run folder with a header of the typical corner, as signoff sets one up."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "block.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# CURRENT DIFFERENCES
def test_difference_has_the_sign_of_the_drawn_block():
    assert bias.difference_pct(1.1e-3, 1.0e-3) == pytest.approx(10.0)
    assert bias.difference_pct(0.9e-3, 1.0e-3) == pytest.approx(-10.0)


def test_worst_difference_is_the_larger_in_either_order():
    pairs = [(1.0e-3, 1.05e-3), (2.1e-3, 2.0e-3)]
    assert bias.worst_pct(pairs) == pytest.approx(5.0)
    assert bias.worst_pct(pairs[::-1]) == pytest.approx(5.0)
    assert bias.worst_pct([(0.5e-3, 1.0e-3), (2.1e-3, 2.0e-3)]) == pytest.approx(50.0)


@pytest.mark.parametrize("reference", [0.0, -1e-3, math.nan])
def test_a_reference_that_carries_no_current_fails(reference):
    with pytest.raises(bench.BenchError):
        bias.difference_pct(1e-3, reference)


def test_no_currents_fail():
    with pytest.raises(bench.BenchError):
        bias.worst_pct([])


# WRDATA FILES
def test_values_are_read_without_their_scales(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 0.00000000e+00  1.05e-03  0.00000000e+00  2.00e-03 \n")
    assert bias.read_values(path, 2) == [1.05e-3, 2.0e-3]


@pytest.mark.parametrize("text", ["", "0 1.0 0 abc\n", "0 1.0\n", "0 1.0 0 nan\n", "0 1 0 2\n0 1 0 2\n"])
def test_a_garbled_or_short_file_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bias.read_values(path, 2)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bias.read_values(tmp_path / "absent.txt", 2)


# SIMULATION OF A BLOCK WITH KNOWN ANSWERS
@pytest.mark.skipif(not NGSPICE, reason="needs ngspice")
def test_tails_and_series_resistance_of_a_known_block(signoff_run):
    found = bias.run("known", CASES / "block.spice", 1.5)
    assert found["i_s1"] == pytest.approx(1e-3, rel=1e-6)
    assert found["i_s2"] == pytest.approx(2e-3, rel=1e-6)
    assert found["z_real"] == pytest.approx(9.5, rel=1e-6)
    assert found["z_imag"] == pytest.approx(-1 / (2 * math.pi * bias.FREQUENCY * 1.7e-12), rel=1e-6)


@pytest.mark.skipif(not NGSPICE, reason="needs ngspice")
def test_the_bench_prints_the_worst_tail_against_the_schematic(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "block_shifted.spice"))
    monkeypatch.setattr(bias, "SCHEMATIC", CASES / "block.spice")
    monkeypatch.setattr(bias, "path_resistance", lambda: 2.0)
    bias.tails(None)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["s1_difference_pct"]) == pytest.approx(-3.0, rel=1e-4)
    assert float(printed["s2_difference_pct"]) == pytest.approx(1.0, rel=1e-4)
    assert float(printed["tail_error_pct"]) == pytest.approx(3.0, rel=1e-4)
    assert float(printed["s1_series_ohm"]) == pytest.approx(10.0, rel=1e-6)
    assert float(printed["r_s1_bias_ohm"]) == pytest.approx(2.0)


@pytest.mark.skipif(not NGSPICE, reason="needs ngspice")
def test_a_failed_simulation_fails_the_bench(signoff_run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "block_broken.spice"))
    monkeypatch.setattr(bias, "path_resistance", lambda: 2.0)
    monkeypatch.setattr("sys.argv", ["sasilo.bias"])
    with pytest.raises(bench.BenchError):
        bias.tails(None)
    assert bias.main() == 1


def test_the_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bias.deck("drawn", CASES / "block.spice", 1.0)


# PATH RESISTANCE FROM THE LAYOUT SCRIPT
def test_the_drawn_path_resistance_is_a_few_ohm():
    value = bias.path_resistance()
    assert 0.5 < value < 8.0
