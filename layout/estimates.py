#!/usr/bin/env python3
import argparse
import importlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

BEGIN = "* ESTIMATES FROM THE DRAWN LEAVES"
END = "* END OF ESTIMATES"
NOTE = "* Written by layout/estimates.py (make estimates) from each leaf's layout script; not edited by hand."

# Each estimate's element in sasilo, by the script that computes it. The source paths run from the
# core's port (M1's or the pair's source) through the route to the bias block's port.
ELEMENTS = {
    "core": {
        "rs1_core": ("r", "s1", "s1_edge"),
        "rs2_core": ("r", "s2", "s2_edge"),
    },
    "bias": {
        "r_s1_bias": ("r", "s1_route", "s1_bias"),
        "r_s2_bias": ("r", "s2_route", "s2_bias"),
    },
    "buf": {
        "cj_outp": ("c", "outp", "vdd"),
        "cj_outn": ("c", "outn", "vdd"),
    },
    "inbias": {
        "rgp_inbias": ("r", "gp", "gp_inbias"),
        "rgn_inbias": ("r", "gn", "gn_inbias"),
    },
}


# Tracks and vias warm up as the kit's met3 does (tc1 of its metal resistor models), about 20 % from 27 to 85 C.
METAL_TC1 = 3.424e-3


class EstimateError(ValueError):
    pass


def collect(elements=ELEMENTS, netlists=None):
    """Each element's line and comment, from the estimates() of every leaf script that ELEMENTS names."""
    lines = []
    for script, wanted in elements.items():
        netlist = (netlists or {}).get(script, ROOT / f"cells/sasilo_{script}.spice")
        found = importlib.import_module(script).estimates(str(netlist))
        unknown = sorted(set(found) - set(wanted))
        missing = sorted(set(wanted) - set(found))
        if unknown or missing:
            raise EstimateError(f"layout/{script}.py gives {', '.join(unknown) or 'nothing'} unplaced "
                                f"and leaves {', '.join(missing) or 'nothing'} out")
        for name, (kind, node_a, node_b) in wanted.items():
            value, text = found[name]
            if not value > 0:
                raise EstimateError(f"{name} from layout/{script}.py is {value}")
            element = f"{name} {node_a} {node_b} " + (f"{value:.4g} tc1={METAL_TC1}" if kind == "r" else f"{value * 1e15:.4g}f")
            lines += [f"* {text} (layout/{script}.py)", element]
    return lines


def block(lines):
    return [BEGIN, NOTE] + lines + [END]


def replace(text, lines):
    """The netlist text with its block of estimates written afresh."""
    start, end = text.find(BEGIN), text.find(END)
    if start < 0 or end < start:
        raise EstimateError(f"the netlist has no block from '{BEGIN}' to '{END}'")
    return text[:start] + "\n".join(block(lines)) + text[end + len(END):]


def main():
    parser = argparse.ArgumentParser(description="Writes the leaves' estimates into the macro's netlist.")
    parser.add_argument("--netlist", default=str(ROOT / "cells/sasilo.spice"))
    parser.add_argument("--check", action="store_true", help="fail if the netlist holds other values")
    arguments = parser.parse_args()
    path = Path(arguments.netlist)
    text = path.read_text()
    fresh = replace(text, collect())
    if arguments.check:
        if fresh != text:
            print(f"{path} holds estimates that its leaves' scripts no longer give: run make estimates", file=sys.stderr)
            return 1
        return 0
    path.write_text(fresh)
    return 0


if __name__ == "__main__":
    sys.exit(main())
