import argparse
import importlib.util
import math
import os
import sys

import numpy as np

from .bench import ROOT, BenchError, environment, guarded, restated, show
from .stability import read_ac, read_print, simulate

CARRIER = 2.44e9
SOURCE_OHM = 250.0
# The resonator's swing at each node; the AC run is linear, so it only scales the saved vectors.
SWING = 0.5
# The sweep brackets the carrier, which falls on its middle point.
SWEEP = (2.34e9, 2.54e9, 21)
LOAD = {"capacitance": 200e-15, "resistance": 2e3}
NODES = ("v(v1)", "v(v2)", "i(vprobe1)", "i(vprobe2)", "v(outp)", "v(outn)")
OPERATING = ("v(outp)", "v(outn)", "v(xdut.vfb)", "v(ifb)", "v(enb)")
# The outputs sit near 0.75 V at tt; a follower that is off or clipped sits far from there.
OUTPUT_DC = (0.4, 1.2)


def layout_module():
    """layout/buf.py, which draws the leaf and gives its junction estimates."""
    path = ROOT / "layout" / "buf.py"
    sys.path.insert(0, str(path.parent))
    try:
        spec = importlib.util.spec_from_file_location("sasilo_buf_layout", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(path.parent))
    return module


def junctions(netlist):
    """The follower wells' junction capacitance that the simulated netlist does not already hold."""
    found = layout_module().estimates(ROOT / "cells" / "sasilo_buf.spice", extracted=netlist)
    values = {}
    for name in ("cj_outp", "cj_outn"):
        if name not in found:
            raise BenchError(f"the layout script gives no {name}")
        value = found[name][0]
        if not (math.isfinite(value) and 0 < value < 1e-12):
            raise BenchError(f"{name} is {value!r} F, not a capacitance of the follower's well")
        values[name] = value
    return values


def deck(header, netlist, loads, sweep=SWEEP):
    """The leaf between two 250 ohm sources in antiphase and its real loads, with an AC run about the carrier."""
    start, stop, points = sweep
    return [
        "* sasilo_buf between the resonator's sources and its loads",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* SUPPLY AND ENABLE",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "venable enb 0 0",
        "",
        "* RESONATOR NODES, AT VDD THROUGH THE CHOKE, DRIVEN IN ANTIPHASE",
        f"vsource1 drive1 0 dc {{vdd}} ac {SWING} 0",
        f"vsource2 drive2 0 dc {{vdd}} ac {SWING} 180",
        f"rsource1 drive1 sense1 {SOURCE_OHM:g}",
        f"rsource2 drive2 sense2 {SOURCE_OHM:g}",
        "vprobe1 sense1 v1 0",
        "vprobe2 sense2 v2 0",
        "",
        "* FOLLOWER BIAS: ONE UNIT OF THE BIAS BLOCK",
        "iunit vdd ifb 50u",
        "",
        "* TAILS: THE BIAS BLOCK'S MIRROR, 30 UNITS A SIDE",
        "ireference vdd nbias 50u",
        "xdrop nbias tail_drain vss sky130_fd_pr__res_high_po w=1 l=12",
        "xdiode tail_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16",
        "xtailp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=30",
        "xtailn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=30",
        "",
        "* OUTPUT LOADS AND THE WELL JUNCTIONS",
        f"cloadp outp vss {LOAD['capacitance']:g}",
        f"cloadn outn vss {LOAD['capacitance']:g}",
        f"rloadp outp vss {LOAD['resistance']:g}",
        f"rloadn outn vss {LOAD['resistance']:g}",
        f"cjunctionp outp vdd {loads['cj_outp']:.6g}",
        f"cjunctionn outn vdd {loads['cj_outn']:.6g}",
        "",
        "xdut vdd vss v1 v2 ifb enb outp outn sasilo_buf",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"print {' '.join(OPERATING)} > buf_op.txt",
        f"ac lin {points} {start:.6g} {stop:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata buf_ac.txt {' '.join(NODES)}",
        ".endc",
        ".end",
    ]


def carrier_index(frequency, carrier=CARRIER):
    index = int(np.argmin(np.abs(frequency - carrier)))
    if abs(frequency[index] - carrier) > 1e-6 * carrier:
        raise BenchError(f"the sweep holds no point at {carrier / 1e9:g} GHz")
    return index


def port_figures(frequency, v1, v2, i1, i2, outp, outn):
    """Figures of the leaf at one frequency from the node voltages and the currents into v1 and v2.

    Each node's capacitance is the imaginary part of its own admittance, which under antiphase drive
    holds the coupling between v1 and v2 twice. The resistance across the nodes is that of the
    differential admittance, the mean of the two currents over the voltage between the nodes.
    """
    values = [v1, v2, i1, i2, outp, outn]
    if not all(np.isfinite(complex(value)) for value in values) or not frequency > 0:
        raise BenchError("a port value or the frequency is not a finite number")
    if abs(v1) == 0 or abs(v2) == 0:
        raise BenchError("a driven node has no voltage")
    omega = 2 * math.pi * frequency
    c_v1 = (i1 / v1).imag / omega
    c_v2 = (i2 / v2).imag / omega
    conductance = ((i1 - i2) / 2 / (v1 - v2)).real
    if conductance == 0:
        raise BenchError("no conductance across v1 and v2")
    return {
        "c_v1_ff": c_v1 * 1e15,
        "c_v2_ff": c_v2 * 1e15,
        "c_v1_v2_ff": (c_v1 - c_v2) * 1e15,
        "r_v1_v2_kohm": 1 / conductance / 1e3,
        "gain_p": abs(outp / v1),
        "gain_n": abs(outn / v2),
    }


def check_operating_point(values, vdd):
    """The enabled leaf: enb low, both outputs biased, vfb on the replica's gate bias."""
    if values["v(enb)"] > 0.1 * vdd:
        raise BenchError(f"enb sits at {values['v(enb)']:.3f} V, so the leaf is not enabled")
    low, high = OUTPUT_DC
    for name in ("v(outp)", "v(outn)"):
        if not low <= values[name] <= high:
            raise BenchError(f"{name} sits at {values[name]:.3f} V, outside {low:g} to {high:g} V")
    return values["v(xdut.vfb)"] - values["v(ifb)"]


def run(arguments):
    header, netlist, folder = environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise BenchError("SIGNOFF_VDD is not set")
    for stale in ("buf_op.txt", "buf_ac.txt"):
        (folder / stale).unlink(missing_ok=True)
    loads = junctions(netlist)
    path = folder / "buf.sp"
    path.write_text("\n".join(restated(deck(header, netlist, loads), header)) + "\n")
    simulate(path)

    point = read_print(folder / "buf_op.txt", OPERATING)
    offset = check_operating_point(point, vdd)
    table = read_ac(folder / "buf_ac.txt", NODES)
    at = carrier_index(table["frequency"])
    figures = port_figures(table["frequency"][at], *(table[name][at] for name in NODES))
    if arguments.verbose:
        print(f"junctions {loads['cj_outp'] * 1e15:.2f} and {loads['cj_outn'] * 1e15:.2f} fF, "
              f"vfb {offset * 1e3:+.1f} mV from ifb", flush=True)
    show("out_dc_v", min(point["v(outp)"], point["v(outn)"]))
    show("cj_outp_ff", loads["cj_outp"] * 1e15)
    show("cj_outn_ff", loads["cj_outn"] * 1e15)
    for name, value in figures.items():
        show(name, value)
    show("gain", min(figures["gain_p"], figures["gain_n"]))


def main():
    parser = argparse.ArgumentParser(description="Runs the buffer's load bench in ngspice and prints its figures.")
    parser.add_argument("-v", "--verbose", action="store_true", help="print the junctions and the bias offset too")
    arguments = parser.parse_args()
    return guarded(run, arguments)


if __name__ == "__main__":
    sys.exit(main())
