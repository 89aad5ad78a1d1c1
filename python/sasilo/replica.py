import argparse
import math
import sys

from . import bench
from .bench import ROOT, BenchError

# DEVICES
# Each by its cell, gate and channel as the schematic names them (drain first), since the extracted
# leaves name their devices afresh.
DEVICES = {
    "reference": ("sasilo_bias", "pbias", ("ref", "vdd")),  # xm2
    "feed": ("sasilo_bias", "pbias_fb", ("ifb", "vdd")),  # xfb
    "feed_diode": ("sasilo_bias", "pbias_fb", ("fb_drain", "vdd")),  # xm14
    "tail": ("sasilo_bias", "nbias", ("tp", "vss")),  # xtp
    "top": ("sasilo_buf", "enb", ("top", "vdd")),  # xmtop
    "shift": ("sasilo_buf", "vin", ("ifb", "vin")),  # xm3
    "sink": ("sasilo_buf", "ifb", ("x", "vss")),  # xm6
    "replica": ("sasilo_buf", "ifb", ("ifb", "rep")),  # xmrep
    "follower": ("sasilo_buf", "gatep", ("vdd", "outp")),  # xmfp
}

# The reference must have started, so the operating point is the enabled one.
LOWEST_REFERENCE_UA = 10.0

# FIGURES, EACH AN NGSPICE EXPRESSION OF THE PROBES {name} (drain current in the schematic's sense) AND {name_vdsat}
FIGURES = {
    "i_ref_ua": "1e6 * {reference}",
    "i_fb_ua": "1e6 * {feed}",
    "fb_ratio": "{feed} / {reference}",
    "v_xfb": "v(vdd) - v(xdut.ifb)",
    "vdsat_xfb": "abs({feed_vdsat})",
    "xfb_margin_mv": "1e3 * (v(vdd) - v(xdut.ifb) - abs({feed_vdsat}))",
    "v_xm14": "v(vdd) - v(xdut.xbias.fb_drain)",
    "xm14_margin_mv": "1e3 * (v(vdd) - v(xdut.xbias.fb_drain) - abs({feed_diode_vdsat}))",
    "i_top_ua": "1e6 * {top}",
    "i_shift_ua": "-1e6 * {shift}",
    "i_sink_ua": "1e6 * {sink}",
    "i_replica_ua": "1e6 * {replica}",
    "v_ifb": "v(xdut.ifb)",
    "v_rep": "v(xdut.xbuf.rep)",
    "vfb_offset_mv": "1e3 * (v(xdut.xbuf.vfb) - v(xdut.ifb))",
    "v_outp": "v(outp)",
    "output_offset_mv": "1e3 * (v(outp) - v(xdut.xbuf.rep))",
    "i_follower_ma": "1e3 * {follower}",
    "i_tail_ma": "1e3 * {tail}",
    "tail_margin_mv": "1e3 * (v(outp) - abs({tail_vdsat}))",
}


def probes(netlist):
    """Each device's drain current and saturation voltage as ngspice expressions.

    ngspice gives a transistor's drain current in the direction it conducts whichever way the extraction
    lists it, so the figures read as they do on the schematic."""
    found = {}
    for name, (cell, gate, channel) in DEVICES.items():
        devices = bench.core_devices(netlist, gate, channel, cell)
        if len(devices) != 1:
            raise BenchError(f"{cell} holds {len(devices)} transistors for {name}, expected one")
        device, sign, model = devices[0]
        path = f"@m.xdut.{bench.INSTANCES[cell]}.{device}.m{model}"
        found[name] = f"({sign} * {path}[id])"
        found[f"{name}_vdsat"] = f"{path}[vdsat]"
    return found


def deck(found, header, netlist):
    """The operating-point deck that prints every figure as 'name = value'."""
    lines = [
        "* sasilo follower bias replica and the headroom of its ifb source, enabled operating point",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "cells/sasilo.spice"}"',
        f'.include "{ROOT / "benches/macro.sp"}"',
        ".control",
        "set num_threads=1",
        "op",
        f"let i_ref_ua = {FIGURES['i_ref_ua'].format(**found)}",
        f"if i_ref_ua < {LOWEST_REFERENCE_UA:g}",
        '  echo "ERROR: the reference did not start"',
        "  quit 1",
        "end",
    ]
    for name, expression in FIGURES.items():
        lines += [f"let {name} = {expression.format(**found)}", f'echo "{name} = $&{name}" >> replica.txt']
    return lines + [".endc", ".end"]


def run(arguments):
    header, netlist, folder = bench.environment()
    found = probes(netlist)
    data = bench.run_deck("replica", deck(found, header, netlist), "replica.txt")
    values = {}
    for line in data.read_text().splitlines():
        name, sign, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"cannot read '{line}' in {data}") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"{data} holds no {', '.join(missing)}")
    for name in FIGURES:
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not a finite number")
        bench.show(name, values[name])


def main():
    parser = argparse.ArgumentParser(description="Prints the follower bias replica's operating point.")
    return bench.guarded(run, parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
