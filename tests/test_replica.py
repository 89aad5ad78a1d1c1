from pathlib import Path

import pytest

from sasilo import replica
from sasilo.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / f"cells/{cell}.spice").read_text() for cell in ("sasilo_bias", "sasilo_buf")))
    return netlist


def test_every_device_is_found_in_the_schematic(schematic):
    found = replica.probes(schematic)
    assert found["reference"] == "(1 * @m.xdut.xbias.xm2.msky130_fd_pr__pfet_01v8[id])"
    assert found["follower"] == "(1 * @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[id])"
    assert found["tail_vdsat"] == "@m.xdut.xbias.xtp.msky130_fd_pr__nfet_01v8[vdsat]"


def test_device_drawn_the_other_way_round_reads_the_same_current(schematic):
    text = schematic.read_text().replace("xm6 x ifb vss vss", "xm6 vss ifb x vss")
    schematic.write_text(text)
    assert replica.probes(schematic)["sink"] == "(1 * @m.xdut.xbuf.xm6.msky130_fd_pr__nfet_01v8[id])"


def test_missing_device_fails(schematic):
    schematic.write_text(schematic.read_text().replace("xmtop top enb vdd vdd", "xmtop top enable vdd vdd"))
    with pytest.raises(BenchError):
        replica.probes(schematic)


def test_every_figure_is_printed_by_the_deck(schematic, tmp_path):
    lines = replica.deck(replica.probes(schematic), tmp_path / "header.spice", schematic)
    printed = [line.split('"')[1].split(" = ")[0] for line in lines if line.startswith('echo "') and ">>" in line]
    assert printed == list(replica.FIGURES)
    assert not any("{" in line for line in lines)
