import argparse
import importlib.util
import math
import sys

from . import bench

SCHEMATIC = bench.ROOT / "cells" / "sasilo_bias.spice"
LAYOUT_SCRIPT = bench.ROOT / "layout" / "bias.py"
FREQUENCY = 2.3e9

# OPERATING POINT IN THE MACRO
# Means over the last 40 ns of the locked run at 1.22 GHz in, tt, code 10. ifb is held below vdd, so
# the feedback pfet keeps its 0.39 V at every supply.
HELD = {"s1": 1.02, "s2": 0.37, "tp": 0.78, "tn": 0.78, "irep": 1.09}
IFB_BELOW_VDD = 0.39


def path_resistance(netlist=SCHEMATIC):
    """r_s1_bias in ohm, as the layout script computes it from its own geometry."""
    sys.path.insert(0, str(LAYOUT_SCRIPT.parent))
    try:
        spec = importlib.util.spec_from_file_location("bias_layout", LAYOUT_SCRIPT)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        value = module.estimates(netlist)["r_s1_bias"][0]
    except (OSError, KeyError, ValueError) as error:
        raise bench.BenchError(f"no r_s1_bias from {LAYOUT_SCRIPT}: {error}") from None
    finally:
        sys.path.remove(str(LAYOUT_SCRIPT.parent))
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise bench.BenchError(f"r_s1_bias from {LAYOUT_SCRIPT} is {value!r}")
    return float(value)


def deck(name, netlist, r_path):
    """The block with en high and code 10, its outputs held, an op and an AC run into s1 through r_path."""
    header, _, _ = bench.environment()
    return [
        f"* sasilo bias block tails and s1 impedance, {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vsupply vdd 0 {vdd}",
        "ven en_source 0 {vdd}",
        "ren en_source en 100",
        "vband1 band1_source 0 {vdd}",
        "rband1 band1_source band1 100",
        "vband0 band0_source 0 0",
        "rband0 band0_source band0 100",
        "cenb enb 0 60f",
        "cbit1 bit1 0 150f",
        "cbit0 bit0 0 80f",
        "xdut vdd 0 en band1 band0 enb bit1 bit0 s1 s2 tp tn irep ifb sasilo_bias",
        f"vs1 s1_source 0 dc {HELD['s1']} ac 1",
        f"rs1_path s1_source s1 {r_path:.6g}",
        f"vs2 s2 0 {HELD['s2']}",
        f"vtp tp 0 {HELD['tp']}",
        f"vtn tn 0 {HELD['tn']}",
        f"virep irep 0 {HELD['irep']}",
        f"vifb vdd ifb {IFB_BELOW_VDD}",
        ".control",
        "set num_threads=1",
        "op",
        "let i_s1 = -i(vs1)",
        "let i_s2 = -i(vs2)",
        f"wrdata {name}_op.txt i_s1 i_s2",
        f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
        "let z = 1 / (-i(vs1))",
        "let z_real = real(z)",
        "let z_imag = imag(z)",
        f"wrdata {name}_ac.txt z_real z_imag",
        ".endc",
        ".end",
    ]


def read_values(path, count):
    """The values of wrdata's single row, with the scale columns dropped: count numbers, all finite."""
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise bench.BenchError(f"cannot read {path}: {error}") from None
    if len(lines) != 1:
        raise bench.BenchError(f"{path} holds {len(lines)} rows, expected one")
    try:
        fields = [float(field) for field in lines[0].split()]
    except ValueError:
        raise bench.BenchError(f"cannot read {path}: '{lines[0]}'") from None
    if len(fields) != 2 * count:
        raise bench.BenchError(f"{path} holds {len(fields)} columns, expected {2 * count}")
    values = fields[1::2]
    if not all(math.isfinite(value) for value in values):
        raise bench.BenchError(f"{path} holds {values}")
    return values


def run(name, netlist, r_path):
    """Tail currents in A and the impedance into s1 in ohm, on one netlist."""
    _, _, folder = bench.environment()
    data = bench.run_deck(name, deck(name, netlist, r_path), f"{name}_ac.txt")
    i_s1, i_s2 = read_values(folder / f"{name}_op.txt", 2)
    z_real, z_imag = read_values(data, 2)
    return {"i_s1": i_s1, "i_s2": i_s2, "z_real": z_real, "z_imag": z_imag}


def difference_pct(value, reference):
    """Signed difference of value from reference, in % of reference."""
    if not reference > 0:
        raise bench.BenchError(f"the reference current is {reference} A")
    return 100 * (value / reference - 1)


def worst_pct(pairs):
    """Largest magnitude of difference over (value, reference) pairs, in %."""
    if not pairs:
        raise bench.BenchError("no currents to compare")
    return max(abs(difference_pct(value, reference)) for value, reference in pairs)


def tails(arguments):
    _, netlist, _ = bench.environment()
    r_path = path_resistance()
    drawn = run("drawn", netlist, r_path)
    schematic = run("schematic", SCHEMATIC, r_path)
    for tail in ("s1", "s2"):
        bench.show(f"i_{tail}_ma", 1e3 * drawn[f"i_{tail}"])
        bench.show(f"i_{tail}_schematic_ma", 1e3 * schematic[f"i_{tail}"])
        bench.show(f"{tail}_difference_pct", difference_pct(drawn[f"i_{tail}"], schematic[f"i_{tail}"]))
    bench.show("tail_error_pct", worst_pct([(drawn[f"i_{tail}"], schematic[f"i_{tail}"]) for tail in ("s1", "s2")]))
    bench.show("r_s1_bias_ohm", r_path)
    bench.show("s1_series_ohm", drawn["z_real"])
    bench.show("s1_reactance_ohm", drawn["z_imag"])
    bench.show("s1_series_schematic_ohm", schematic["z_real"])


def main():
    parser = argparse.ArgumentParser(description="Runs the bias block's tail and s1 bench in ngspice and prints its figures.")
    arguments = parser.parse_args()
    return bench.guarded(tails, arguments)


if __name__ == "__main__":
    sys.exit(main())
