import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .bench import ERRORS, BenchError, environment, guarded, restated

ROOT = Path(__file__).resolve().parents[2]
SWEEP = (10.0, 100e9, 40)  # start and stop in Hz, points per decade
REFERENCE_UA = (30.0, 90.0)  # the 50 uA unit runs 45 to 72 uA over the corners and their crossings
FOLLOWER_OFFSET_V = 0.05  # vfb against the replica on ifb
LOWEST_PHASE_DEG = 45.0
INJECTION_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Loop:
    name: str
    cell: str
    device: object  # a device's name, or a transistor's gate and channel nets, (gate, (drain, source))
    terminal: int  # which of the device's nodes is cut, 0 for the first (for a transistor, the drain)
    drives: bool = False  # the cut terminal drives its net (a drain) rather than being driven (a gate)


# LOOPS
# Each cut sits where every path of its loop passes. The reference is cut at the gate of xm5, which
# carries the main loop through xm2 and ref, the positive loop through xm4 and the start-up path.
# Cut at the drain of xm2 instead, the xm4 loop would stay closed, and it is unstable on its own.
# Extracted leaves name their devices afresh, so every transistor is found by its nets.
LOOPS = (
    Loop("reference", "sasilo_bias", ("sense", ("pbias", "vss")), 1),  # xm5
    Loop("follower_bias", "sasilo_buf", ("x", ("pull", "vdd")), 1),  # xm2, flipped voltage follower onto vfb
    Loop("nbias_line", "sasilo_bias", ("nbias", ("tail_drain", "vss")), 1),  # xm9, gate-line diodes behind their poly drops
    Loop("nbias_low_line", "sasilo_bias", ("nbias_low", ("low_drain", "vss")), 1),  # xm12
    Loop("pbias_rep_line", "sasilo_bias", ("pbias_rep", ("rep_drain", "vdd")), 1),  # xm13
    Loop("pbias_fb_line", "sasilo_bias", ("pbias_fb", ("fb_drain", "vdd")), 1),  # xm14
    Loop("pair_replica", "sasilo_inbias", ("irep", ("tail", "vss")), 1),  # xmtail, xmrep over its triode tail
)

# The reference current is read through a 0 V source in series with the drain of xm1, which carries one unit
# (the resistor xr1 carries only the reference's Vgs/R part).
REFERENCE_SENSE = Loop("reference_current", "sasilo_bias", ("ref", ("sense", "vss")), 0)


# NETLIST SURGERY

def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def first(line):
    fields = line.split()
    return fields[0].lower() if fields else ""


def subcircuit_span(lines, cell):
    starts = [number for number, line in enumerate(lines)
              if first(line) == ".subckt" and line.split()[1:2] == [cell]]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} definitions of {cell}, expected one")
    for number in range(starts[0] + 1, len(lines)):
        if first(lines[number]) == ".ends":
            return starts[0], number
    raise BenchError(f"{cell} has no .ends")


def ports(lines, cell):
    start, _ = subcircuit_span(lines, cell)
    return [name for name in lines[start].split()[2:] if "=" not in name]


def transistor_field(fields, device, terminal):
    """The field of a transistor's line that holds its drain (0), gate (1) or source (2), or None if not this device."""
    gate, channel = device
    if len(fields) < 6 or "fet" not in fields[5].lower() or fields[2] != gate or {fields[1], fields[3]} != set(channel):
        return None
    if terminal == 1:
        return 2
    if terminal in (0, 2):
        return 1 if fields[1] == channel[terminal // 2] else 3
    raise BenchError(f"a transistor has no terminal {terminal} to cut")


def split_node(text, loop, new_node):
    """Move one node of one device onto new_node; returns the new text and the node it left."""
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, loop.cell)
    if isinstance(loop.device, str):
        found = [(number, 1 + loop.terminal) for number in range(start + 1, end)
                 if first(lines[number]) == loop.device.lower()]
    else:
        found = [(number, field) for number in range(start + 1, end)
                 for field in [transistor_field(lines[number].split(), loop.device, loop.terminal)] if field]
    if len(found) != 1:
        raise BenchError(f"{loop.cell} holds {len(found)} devices {loop.device}, expected one")
    number, field = found[0]
    fields = lines[number].split()
    if len(fields) < field + 2 or "=" in fields[field]:
        raise BenchError(f"{loop.device} in {loop.cell} has no node {loop.terminal}: {lines[number]}")
    old_node = fields[field]
    fields[field] = new_node
    lines[number] = " ".join(fields)
    return "\n".join(lines) + "\n", old_node


def add_lines(text, cell, extra):
    lines = logical_lines(text)
    _, end = subcircuit_span(lines, cell)
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


def insert_probe(text, loop):
    """Cut the loop with Tian's probe, a series voltage source and a shunt current source, both 0 at DC.

    Returns the new text and the local nodes on the driving and the driven side of the cut.
    """
    cut = f"loop_{loop.name}_cut"
    text, net = split_node(text, loop, cut)
    driving, driven = (cut, net) if loop.drives else (net, cut)
    return add_lines(text, loop.cell, [
        f"vloop_{loop.name} {driven} {driving} dc 0 ac 0",
        f"iloop_{loop.name} 0 loop_{loop.name}_inj dc 0 ac 0",
        f"vinj_{loop.name} loop_{loop.name}_inj {driven} dc 0",
    ]), driving, driven


def insert_sense(text, loop):
    text, node = split_node(text, loop, f"{loop.name}_sense")
    return add_lines(text, loop.cell, [f"vsense_{loop.name} {node} {loop.name}_sense dc 0"])


@dataclass(frozen=True)
class Block:
    path: str  # instance path in the bench, such as xdut.xbias
    nets: dict = field(default_factory=dict)  # the bench's net on each port

    def net(self, name):
        return self.nets.get(name, f"{self.path}.{name}")


def blocks(netlist_text, top_text, bench_text, top="sasilo"):
    """Where each block sits in the bench, and which bench net each of its ports is on."""
    cells = logical_lines(netlist_text)
    macro = logical_lines(top_text)
    uses = [line.split() for line in logical_lines(bench_text)
            if first(line).startswith("x") and line.split()[-1] == top]
    if len(uses) != 1:
        raise BenchError(f"the bench holds {len(uses)} instances of {top}, expected one")
    outside = dict(zip(ports(macro, top), uses[0][1:-1]))
    prefix = uses[0][0].lower()

    start, end = subcircuit_span(macro, top)
    found = {}
    for line in macro[start + 1:end]:
        fields = [name for name in line.split() if "=" not in name]
        if not first(line).startswith("x"):
            continue
        cell, nodes = fields[-1], fields[1:-1]
        if not any(first(other) == ".subckt" and other.split()[1:2] == [cell] for other in cells):
            continue
        if cell in found:
            raise BenchError(f"{top} holds {cell} twice, so its loops are ambiguous")
        names = ports(cells, cell)
        if len(names) != len(nodes):
            raise BenchError(f"{fields[0]} connects {len(nodes)} nodes to the {len(names)} ports of {cell}")
        found[cell] = Block(f"{prefix}.{fields[0].lower()}",
                            {port: outside.get(net, f"{prefix}.{net}") for port, net in zip(names, nodes)})
    return found


@dataclass(frozen=True)
class Cut:
    loop: Loop
    path: str
    driving: str  # the bench's nets on either side of the cut
    driven: str

    @property
    def vectors(self):
        return {
            "a": f"v({self.driving})",
            "b": f"v({self.driven})",
            "probe": f"i(v.{self.path}.vloop_{self.loop.name})",
            "injected": f"i(v.{self.path}.vinj_{self.loop.name})",
        }


def probe(netlist_text, found, loops):
    """The cells with a probe at every cut, and the cuts."""
    text, cuts = netlist_text, []
    for loop in loops:
        if loop.cell not in found:
            raise BenchError(f"the bench holds no instance of {loop.cell}")
        text, driving, driven = insert_probe(text, loop)
        block = found[loop.cell]
        cuts.append(Cut(loop, block.path, block.net(driving), block.net(driven)))
    return text, cuts


def ac_runs(cuts, sweep=SWEEP):
    """Control lines for the two AC runs of each cut, each writing its own file."""
    start, stop, points = sweep
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for cut in cuts:
        name, where = cut.loop.name, cut.path
        columns = " ".join(cut.vectors.values())
        lines += [
            f"alter @v.{where}.vloop_{name}[acmag] = 1",
            f"ac dec {points} {start:.6g} {stop:.6g}",
            f"wrdata stability_{name}_v.txt {columns}",
            f"alter @v.{where}.vloop_{name}[acmag] = 0",
            f"alter @i.{where}.iloop_{name}[acmag] = 1",
            f"ac dec {points} {start:.6g} {stop:.6g}",
            f"wrdata stability_{name}_i.txt {columns}",
            f"alter @i.{where}.iloop_{name}[acmag] = 0",
        ]
    return lines


def operating_point(found):
    """Vectors that show the enabled state: the reference current, enb, and the follower bias on its replica."""
    bias, buffer = found["sasilo_bias"], found["sasilo_buf"]
    return {
        "reference": f"i(v.{bias.path}.vsense_{REFERENCE_SENSE.name})",
        "enb": f"v({bias.net('enb')})",
        "ifb": f"v({buffer.net('ifb')})",
        "vfb": f"v({buffer.net('vfb')})",
    }


def build(header, netlist_text, top_text, bench_text, folder):
    """Write the probed cells and the deck; returns the cuts, the operating-point vectors and the deck."""
    found = blocks(netlist_text, top_text, bench_text)
    for cell in ("sasilo_bias", "sasilo_buf"):
        if cell not in found:
            raise BenchError(f"the bench holds no instance of {cell}")
    text, cuts = probe(insert_sense(netlist_text, REFERENCE_SENSE), found, LOOPS)
    cells = folder / "stability_cells.spice"
    cells.write_text(text)
    point = operating_point(found)

    # The operating point is printed before and after the AC runs, which each solve it afresh
    lines = [
        "* sasilo loop gains, Tian's probe at each cut",
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{ROOT / "cells/sasilo.spice"}"',
        f'.include "{ROOT / "benches/macro.sp"}"',
        ".control",
        "set num_threads=1",
        "op",
        f"print {' '.join(point.values())} > stability_op.txt",
        *ac_runs(cuts),
        "op",
        f"print {' '.join(point.values())} > stability_op_end.txt",
        ".endc",
        ".end",
    ]
    deck = folder / "stability.sp"
    deck.write_text("\n".join(restated(lines, header)) + "\n")
    return cuts, point, deck


# TIAN'S METHOD
# The probe holds v(b) = v(a) + Vi between the driving side a and the driven side b, and injects Ii
# into b. The voltage run gives Tv = -v(a)/v(b), the current run Ti = ia/ib with each current flowing
# from the junction into its own side. The return ratio T, with the closed loop going as 1/(1 + T),
# follows from 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) whatever the impedances on either side of the cut.

def loop_gain(voltage_run, current_run):
    """Return ratio from the two runs; each maps a, b, probe (its current from b to a) and injected."""
    for run, label in ((voltage_run, "voltage"), (current_run, "current")):
        missing = {"a", "b", "probe", "injected"} - set(run)
        if missing:
            raise BenchError(f"the {label} run lacks {', '.join(sorted(missing))}")
        for key in ("a", "b", "probe", "injected"):
            if not np.all(np.isfinite(run[key])):
                raise BenchError(f"the {label} run's {key} holds a value that is not finite")

    # Checks of the injections, which catch a probe turned round or scaled
    step = voltage_run["b"] - voltage_run["a"]
    if np.max(np.abs(step - 1)) > INJECTION_TOLERANCE:
        raise BenchError(f"the voltage run put {step[0]:.4g} V across the cut, not 1 V")
    if np.max(np.abs(voltage_run["injected"])) > INJECTION_TOLERANCE:
        raise BenchError("the voltage run also injected current")
    if np.max(np.abs(current_run["injected"] - 1)) > INJECTION_TOLERANCE:
        raise BenchError(f"the current run injected {current_run['injected'][0]:.4g} A, not 1 A")
    scale = max(np.max(np.abs(current_run["a"])), 1e-30)
    if np.max(np.abs(current_run["b"] - current_run["a"])) > INJECTION_TOLERANCE * scale:
        raise BenchError("the current run left a voltage across the cut")

    # Ti = ia/ib is cleared of fractions, because ib vanishes at a gate at low frequency
    voltage_gain = -voltage_run["a"] / voltage_run["b"]
    into_a = current_run["probe"]
    into_b = current_run["injected"] - current_run["probe"]
    return (voltage_gain * into_a - into_b) / ((voltage_gain + 2) * into_b + into_a)


# PHASE MARGIN
# The phase of T is unwrapped from the lowest frequency, where the loop must be negative feedback
# (T near the positive real axis). At each frequency where |T| crosses 1 the margin is 180 degrees
# less the magnitude of that unwrapped phase, so a lag or a lead of more than 180 degrees at a
# crossing gives a negative margin. A positive-feedback path that takes over above the main loop's
# bandwidth shows up this way, as the phase running towards 180 degrees while |T| is still above 1.
# The loop's margin is the smallest over all its crossings. A loop that starts below 1 or is still
# above 1 at the top of the sweep has no margin and fails. The reading holds when the circuit with
# the cut open is stable, which is why each cut takes every path of its loop.

def phase_margin(frequency, gain):
    """Worst phase margin in degrees over the unity crossings of T, and the frequency of that crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 10:
        raise BenchError(f"the sweep needs at least 10 points of frequency and gain, got {frequency.shape} and {gain.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise BenchError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError("the sweep's frequencies must be positive and increasing")

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise BenchError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > LOWEST_PHASE_DEG:
        raise BenchError(f"the loop is not negative feedback at {frequency[0]:.3g} Hz (phase {phase[0]:.1f} deg)")
    if magnitude[0] <= 1:
        raise BenchError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so it has no unity crossing")
    if magnitude[-1] >= 1:
        raise BenchError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, the top of the sweep")

    level = np.log(magnitude)
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    margins = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        at = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        lag = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 - abs(lag), at))
    return min(margins)


def worst(margins):
    """The loop with the smallest margin; margins maps each loop to its (margin, unity frequency)."""
    if not margins:
        raise BenchError("no loop was measured")
    name = min(margins, key=lambda one: margins[one][0])
    return name, margins[name][0]


# READING

def read_ac(path, names):
    """Complex columns of a wrdata file of an AC run, written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if not rows:
        raise BenchError(f"{path} is empty")
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if rows[0] != expected:
        raise BenchError(f"{path}: the header is {rows[0]}, expected {expected}")
    if any(len(row) != len(expected) for row in rows[1:]):
        raise BenchError(f"{path}: a row without {len(expected)} fields")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]], dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if table.shape[0] < 10:
        raise BenchError(f"{path}: {table.shape[0]} rows, at least 10 are needed")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value that is not finite")
    columns = {"frequency": table[:, 0]}
    for number, name in enumerate(names):
        columns[name] = table[:, 1 + 2 * number] + 1j * table[:, 2 + 2 * number]
    return columns


def read_print(path, names):
    """Values of an ngspice print sent to a file, one 'name = value' a line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        try:
            values[parts[0].strip()] = float(parts[1])
        except ValueError:
            raise BenchError(f"{path}: cannot read {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} holds no {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in names):
        raise BenchError(f"{path}: a value that is not finite")
    return values


def read_cut(folder, cut):
    """Frequency and return ratio of one cut from its voltage and current runs."""
    names = list(cut.vectors.values())
    tables = [read_ac(Path(folder) / f"stability_{cut.loop.name}_{suffix}.txt", names) for suffix in ("v", "i")]
    if not np.array_equal(tables[0]["frequency"], tables[1]["frequency"]):
        raise BenchError("the voltage and current runs have different frequencies")
    runs = [{key: table[vector] for key, vector in cut.vectors.items()} for table in tables]
    return tables[0]["frequency"], loop_gain(*runs)


# CHECKS OF THE OPERATING POINT

def check_operating_point(values, point, vdd):
    """The enabled state: enb low, the reference at its unit, vfb on the replica."""
    reference = values[point["reference"]] * 1e6
    enb = values[point["enb"]]
    offset = values[point["vfb"]] - values[point["ifb"]]
    if enb > 0.1 * vdd:
        raise BenchError(f"enb sits at {enb:.3f} V, so the macro is not enabled")
    low, high = REFERENCE_UA
    if not low <= reference <= high:
        raise BenchError(f"the reference current is {reference:.3g} uA, outside {low:g} to {high:g} uA")
    if abs(offset) > FOLLOWER_OFFSET_V:
        raise BenchError(f"vfb sits {offset * 1e3:.1f} mV from the replica on ifb")
    return reference, offset


# BENCH

def show(name, value, digits=6):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:.{digits}g}", flush=True)


def simulate(deck):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (deck.parent / f"{deck.stem}.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        raise BenchError(f"ngspice failed (exit {done.returncode}"
                         + (f", '{found.group(0).strip()}'" if found else "") + f"); see {deck.parent / deck.stem}.log")


def run():
    header, netlist, folder = environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise BenchError("SIGNOFF_VDD is not set")
    for stale in folder.glob("stability_*.txt"):
        stale.unlink()
    cuts, point, deck = build(header, netlist.read_text(), (ROOT / "cells/sasilo.spice").read_text(),
                              (ROOT / "benches/macro.sp").read_text(), folder)
    simulate(deck)

    for name in ("stability_op.txt", "stability_op_end.txt"):
        reference, offset = check_operating_point(read_print(folder / name, point.values()), point, vdd)
    show("reference_ua", reference)
    show("follower_offset_mv", offset * 1e3)

    # Every loop is read before a failure is raised, so the log names each one that failed
    margins, failures = {}, []
    for cut in cuts:
        try:
            frequency, gain = read_cut(folder, cut)
            np.savetxt(folder / f"stability_{cut.loop.name}_gain.txt",
                       np.column_stack([frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))]),
                       header="frequency gain_db phase_deg", comments="")
            margin, unity = phase_margin(frequency, gain)
        except BenchError as error:
            failures.append(f"{cut.loop.name}: {error}")
            continue
        margins[cut.loop.name] = (margin, unity)
        show(f"{cut.loop.name}_pm_deg", margin)
        show(f"{cut.loop.name}_unity_mhz", unity / 1e6)
        show(f"{cut.loop.name}_dc_gain_db", 20 * math.log10(abs(gain[0])))
    if failures:
        raise BenchError("; ".join(failures))
    name, margin = worst(margins)
    print(f"worst loop: {name}", flush=True)
    show("phase_margin_deg", margin)


def main():
    return guarded(run)


if __name__ == "__main__":
    sys.exit(main())
