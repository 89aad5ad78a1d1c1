import argparse
import dataclasses
import datetime
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import tank
from .bench import MACRO, ROOT, BenchError, corner_parameters, environment, guarded, show
from .stability import first, logical_lines, subcircuit_span

NODES = ("xdut.v1", "xdut.v2", "xdut.ct", "xdut.s1")  # M1's gate, drain and source are v1, v2 and s1
BAND = (1.5e9, 3.5e9, 401)
PLOT_BAND = (2.0e9, 2.9e9)
FIT_BAND = (2.2e9, 2.7e9)
CHANNELS = (2.38e9, 2.44e9, 2.50e9)
CODE = 2
CASES = ("with", "without")  # C_CM in place, C_CM taken out of a copy of the netlist
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# A zero element comes out of the inversion and the node fit as round-off of either sign, near eps times
# the largest capacitance, so a capacitance is negative only beyond 256 eps of that.
ROUND_OFF = 256 * np.finfo(float).eps


# CLOSED FORM

@dataclasses.dataclass(frozen=True)
class Network:
    c1: float  # every capacitance on v1 to ground, F
    c2: float
    cct: float  # C_CM, the ct bank and the wiring on the centre tap
    lhalf: float = 6e-9
    lchoke: float = 10e-9
    q: float = 8.0  # of each inductor, from a series resistance fixed at q_frequency
    q_frequency: float = 2.44e9
    g1: float = 0.0  # losses of the loads on each node, S, negative where a load gives energy back
    g2: float = 0.0
    gct: float = 0.0
    c12: float = 0.0  # bridging v1 and v2
    g12: float = 0.0

    def __post_init__(self):
        values = dataclasses.asdict(self)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values.values()):
            raise BenchError(f"a pi network needs finite numbers: {values}")
        if min(self.c1, self.c2, self.lhalf, self.lchoke, self.q, self.q_frequency) <= 0:
            raise BenchError(f"C1, C2, both inductances, Q and its frequency must be positive: {values}")
        slack = ROUND_OFF * max(abs(self.c1), abs(self.c2), abs(self.cct), abs(self.c12))
        if min(self.cct, self.c12) < -slack:
            raise BenchError(f"no capacitance may be negative beyond round-off ({slack:.1e} F): {values}")

    def resistance(self, inductance):
        return 2 * math.pi * self.q_frequency * inductance / self.q


def branches(network, frequency):
    """Admittances of one inductor half, of the choke, of the centre tap to ground (choke included),
    of v1 and v2 to ground and of the bridge between them."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    half = 1 / (s * network.lhalf + network.resistance(network.lhalf))
    choke = 1 / (s * network.lchoke + network.resistance(network.lchoke))
    centre = network.gct + s * network.cct + choke
    return half, choke, centre, network.g1 + s * network.c1, network.g2 + s * network.c2, network.g12 + s * network.c12


def matrix(network, frequency):
    """Z of the pi network at v1 and v2, z[k, i, j], with the centre tap eliminated."""
    half, _, centre, node1, node2, bridge = branches(network, frequency)
    shunt = half ** 2 / (2 * half + centre)
    y11 = node1 + half + bridge - shunt
    y22 = node2 + half + bridge - shunt
    y12 = -bridge - shunt
    determinant = y11 * y22 - y12 ** 2
    return np.stack([np.stack([y22, -y12], axis=-1), np.stack([-y12, y11], axis=-1)], axis=-2) / determinant[..., None, None]


def resonance(c, lhalf):
    """Differential resonance of C on each node with two uncoupled halves, sqrt(2 / (L C)) with L = 2 lhalf."""
    return math.sqrt(2 / (2 * lhalf * c)) / (2 * math.pi)


def balancing_capacitance(c, lhalf, lchoke):
    """The centre-tap capacitance that puts the common-mode null on the differential resonance, 2C + 1/(w0^2 Lck)."""
    omega = 2 * math.pi * resonance(c, lhalf)
    return 2 * c + 1 / (omega ** 2 * lchoke)


def null_frequency(cct, lhalf, lchoke):
    """Where the two halves in parallel (L/4) resonate in series with the centre tap's C and choke, lossless."""
    return math.sqrt((2 / lhalf + 1 / lchoke) / cct) / (2 * math.pi)


def balance(z):
    """|Z_T / Z| in dB and the phase of Z_T / Z less 180 degrees, from z[k, 2, 2] at v1."""
    z = np.asarray(z, dtype=complex)
    if z.ndim != 3 or z.shape[1:] != (2, 2) or not np.all(np.isfinite(z)):
        raise BenchError(f"a balance needs finite 2x2 matrices, got shape {z.shape}")
    ratio = z[:, 1, 0] / z[:, 0, 0]
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(-ratio))


def differential(z):
    """Impedance between v1 and v2 for a current into v1 and out of v2."""
    z = np.asarray(z)
    return z[:, 0, 0] - z[:, 0, 1] - z[:, 1, 0] + z[:, 1, 1]


def resonances(frequency, z):
    """The differential resonance from the differential response, and Z at v1 at the same pole, from z[k, 2, 2].

    Z at v1 holds the common-mode poles as well, and one of them can stand higher than the differential
    peak (near 3.4 GHz with C_CM) or lie below the band so that Z climbs to its lower edge (without C_CM).
    The common mode cancels in the differential response, so its peak places the pole, and Z at v1 gives
    only its residue there.
    """
    z = np.asarray(z)
    if z.ndim != 3 or z.shape[1:] != (2, 2):
        raise BenchError(f"the resonances need 2x2 matrices of v1 and v2, got shape {z.shape}")
    across = tank.resonator(frequency, differential(z))
    return {"Z at v1": tank.resonator(frequency, z[:, 0, 0], at=across["pole"]), "differential": across}


# NODE ELEMENTS FROM THE AC RUN
# The inductors are the netlist's own elements, so their admittance is taken out of the three-port Y
# of v1, v2 and ct. What is left is every load of the resonator: a shunt to ground on each node and a
# bridge between each pair. Each is fitted as G + sC over FIT_BAND.

def passive(z4):
    """Y of v1, v2 and ct with M1 made passive, from Z of v1, v2, ct and s1; and the asymmetry left over.

    M1's drain current gm vgs + gmbs vbs is a current from v2 to s1 controlled by v1 and s1. It shows in
    the antisymmetric part of Y as gm = Y(v2, v1) - Y(v1, v2) and gx = Y(v2, s1) - Y(s1, v2), and it also
    adds gm + gmbs to Y(s1, s1). With s1 on its bypass that diagonal term reaches v1 through Cgs as a
    negative conductance, which Y21 = Y12 on the 2x2 alone leaves in place. The whole stamp is taken out
    here, and s1 is eliminated after.
    """
    y, left, gm = without_m1(z4)
    source = 3
    y3 = y[:, :3, :3] - y[:, :3, source:] @ y[:, source:, :3] / y[:, source, source][:, None, None]
    return y3, left, gm


def without_m1(z4):
    """Y of v1, v2, ct and s1 with M1's drain current stamp taken out, as passive() describes, before s1 goes."""
    z4 = np.asarray(z4, dtype=complex)
    if z4.ndim != 3 or z4.shape[1:] != (4, 4) or not np.all(np.isfinite(z4)):
        raise BenchError(f"M1's removal needs finite 4x4 matrices of v1, v2, ct and s1, got shape {z4.shape}")
    y = np.linalg.inv(z4)
    gate, drain, source = 0, 1, 3
    gm = y[:, drain, gate] - y[:, gate, drain]
    gx = y[:, drain, source] - y[:, source, drain]
    y[:, drain, gate] -= gm
    y[:, drain, source] -= gx
    y[:, source, gate] += gm
    y[:, source, source] += gx
    left = asymmetry(y)
    return (y + np.swapaxes(y, 1, 2)) / 2, left, gm


def loop(z4):
    """M1's gate-source voltage for a unit drain current, from v2 into s1, through the network with M1 made passive."""
    z = np.linalg.inv(without_m1(z4)[0])
    gate, drain, source = 0, 1, 3
    return -z[:, gate, drain] + z[:, gate, source] + z[:, source, drain] - z[:, source, source]


def impedance(y3):
    """Z of v1 and v2, z[k, i, j], from the three-port Y of v1, v2 and ct."""
    return np.linalg.inv(y3)[:, :2, :2]


def asymmetry(y):
    """Largest |Y_ij - Y_ji| against the largest |Y_ij| over the band."""
    y = np.asarray(y)
    return float(np.max(np.abs(y - np.swapaxes(y, 1, 2))) / np.max(np.abs(y)))


def loads(frequency, y3, network):
    """Shunt admittance of v1, v2 and ct and the bridges v1-v2, v1-ct and v2-ct, with the inductors taken out."""
    half, choke, _, _, _, _ = branches(network, frequency)
    inductors = np.zeros_like(y3)
    inductors[:, 0, 0] = inductors[:, 1, 1] = half
    inductors[:, 0, 2] = inductors[:, 2, 0] = inductors[:, 1, 2] = inductors[:, 2, 1] = -half
    inductors[:, 2, 2] = 2 * half + choke
    rest = y3 - inductors
    rest = (rest + np.swapaxes(rest, 1, 2)) / 2
    return {
        "v1": rest[:, 0].sum(axis=1), "v2": rest[:, 1].sum(axis=1), "ct": rest[:, 2].sum(axis=1),
        "v1-v2": -rest[:, 0, 1], "v1-ct": -rest[:, 0, 2], "v2-ct": -rest[:, 1, 2],
    }


def fit_element(frequency, admittance, band=FIT_BAND):
    """Conductance and capacitance of G + sC fitted to an admittance over the band."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 5:
        raise BenchError(f"fewer than 5 points from {band[0]:.4g} to {band[1]:.4g} Hz for a node fit")
    omega = 2 * np.pi * frequency[inside]
    conductance = float(np.mean(admittance[inside].real))
    capacitance = float(np.sum(omega * admittance[inside].imag) / np.sum(omega ** 2))
    return conductance, capacitance


def lumped(frequency, z4, network):
    """The closed form's network with the node elements fitted to an AC run, and every fitted element."""
    elements = {name: fit_element(frequency, value) for name, value in loads(frequency, passive(z4)[0], network).items()}
    fitted = dataclasses.replace(
        network,
        c1=elements["v1"][1], c2=elements["v2"][1], cct=elements["ct"][1],
        g1=elements["v1"][0], g2=elements["v2"][0], gct=elements["ct"][0], c12=elements["v1-v2"][1],
        g12=elements["v1-v2"][0])
    return fitted, elements


# ELEMENT VALUES FROM THE NETLISTS

def number(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise BenchError(f"cannot read {text!r} as a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def parameters(text, cell, model):
    """The parameters of the one instance of model inside cell, with its subcircuit's defaults."""
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, cell)
    found = [line for line in lines[start + 1:end] if first(line).startswith("x")
             and [name for name in line.split() if "=" not in name][-1:] == [model]]
    if len(found) != 1:
        raise BenchError(f"{cell} holds {len(found)} instances of {model}, expected one")
    values = {}
    defaults = lines[subcircuit_span(lines, model)[0]]
    for source in (defaults, found[0]):
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", source):
            values[key.lower()] = number(value)
    return values


def global_parameter(text, name):
    """The value of one top-level .param of a model file, outside every subcircuit."""
    found, depth = [], 0
    for line in logical_lines(text):
        word = first(line)
        depth += (word == ".subckt") - (word == ".ends")
        if word == ".param" and depth == 0:
            found += [value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line) if key.lower() == name.lower()]
    if len(found) != 1:
        raise BenchError(f"the inductor models give {name} {len(found)} times at the top level, expected once")
    return number(found[0])


def inductors(top_text, model_text, given=()):
    """L/2, the choke, Q at 27 C, the frequency at which each model's series resistance gives that Q, and its tc1.

    tc1 is a number or a {parameter} of the model file, and the tank and the choke must give it alike, so that
    a corner that sets the parameter moves both. given holds a corner's (name, value) parameters, which win
    over the model file's default.
    """
    text = top_text + "\n" + model_text
    values = {}
    for cell, key in (("sasilo_tank", "lhalf"), ("sasilo_choke", "lchoke")):
        inductance = parameters(text, "sasilo", cell).get(key)
        if inductance is None:
            raise BenchError(f"the top level gives no {key}")
        lines = logical_lines(model_text)
        start, end = subcircuit_span(lines, cell)
        found = {re.sub(r"\s", "", line.split(None, 3)[3]) for line in lines[start + 1:end] if first(line).startswith("r")}
        losses = [re.fullmatch(r"\{2\*3\.14159265\*([^*]+)\*" + key + r"/([^}]+)\}(?:tc1=(\S+))?", one) for one in found]
        if len(losses) != 1 or not losses[0]:
            raise BenchError(f"{cell}'s series resistance is not one 2 pi f {key} / Q: {sorted(found)}")
        values[key] = (inductance, number(losses[0].group(2)), number(losses[0].group(1)), losses[0].group(3) or "0")
    if values["lhalf"][1:] != values["lchoke"][1:]:
        raise BenchError("the tank and the choke have different Q, Q frequencies or temperature coefficients")
    (lhalf, q, q_frequency, coefficient), (lchoke, *_) = values["lhalf"], values["lchoke"]
    named = re.fullmatch(r"\{(\w+)\}", coefficient)
    tc1 = global_parameter(model_text, named[1]) if named else number(coefficient)
    corner = {name.lower(): value for name, value in given}
    if named and named[1].lower() in corner:
        tc1 = number(corner[named[1].lower()])
    return dict(lhalf=lhalf, lchoke=lchoke, q=q, q_frequency=q_frequency, tc1=tc1)


def without_centre_capacitors(text, cell="sasilo_core"):
    """A copy of the netlist with the two C_CM MIMs (ct to vss) of the core taken out, and the lines taken."""
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, cell)
    taken = []
    for index in range(start + 1, end):
        fields = [name for name in lines[index].split() if "=" not in name]
        if first(lines[index]).startswith("x") and fields[-1:] == [MIM] and set(fields[1:3]) == {"ct", "vss"}:
            taken.append(index)
    if len(taken) != 2:
        raise BenchError(f"{cell} holds {len(taken)} MIMs from ct to vss, expected the two halves of C_CM")
    removed = [lines[index] for index in taken]
    kept = [line for index, line in enumerate(lines) if index not in taken]
    return "\n".join(kept) + "\n", removed


def starting_network(elements):
    """The network that the node fit starts from, with the netlists' inductors and 1 pF on each side."""
    # The inductors' tc1 stays out, because the fit takes their resistance at 27 C.
    return Network(c1=1e-12, c2=1e-12, cct=2e-12, **{key: elements[key] for key in ("lhalf", "lchoke", "q", "q_frequency")})


# AC RUNS

def impedance_matrix(name, params, netlist, band=BAND, fixture=MACRO):
    """Z of v1, v2, ct and s1 at the operating point, z[k, i, j] = v_i / i_j, one AC run per driven node."""
    return tank.impedance_matrix(name, params, band=band, fixture=fixture, nodes=NODES, netlist=netlist)


def commit():
    found = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if found.returncode != 0:
        raise BenchError("the run's commit cannot be read")
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"],
                             capture_output=True, text=True).stdout.strip()
    return found.stdout.strip() + (" with uncommitted changes" if changed else "")


def netlist_kind(text):
    """Which cells the netlist holds extracted, from the comment that signoff writes above each."""
    extracted = sorted(set(re.findall(r"^\*\s*(\w+), extracted\b", text, re.M)))
    if not extracted:
        return "every block as schematic"
    return f"{' and '.join(extracted)} extracted and the other blocks as schematic"


def bench(arguments):
    """The resonator's four-port at the operating point at one band code, with and without C_CM; the data go to the run folder."""
    header, netlist, folder = environment()
    text = netlist.read_text()
    elements = inductors((ROOT / "cells/sasilo.spice").read_text(), (ROOT / "models/inductors.spice").read_text(),
                         corner_parameters(header.read_text()))
    nominal = starting_network(elements)
    open_netlist = folder / "cells_without_ccm.spice"
    open_text, removed = without_centre_capacitors(text)
    open_netlist.write_text(open_text)

    record = dict(
        command=" ".join(sys.argv), date=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        commit=commit(), corner=os.environ.get("SIGNOFF_CORNER", "unknown"), code=arguments.code, netlist=netlist_kind(text),
        removed=removed, **elements)
    for case, path in zip(CASES, (netlist, open_netlist)):
        frequency, z4 = impedance_matrix(f"pinet_{case}", dict(code=arguments.code), path)
        np.savez(folder / f"pi_network_{case}.npz", frequency=frequency, z4=z4)
        y3, left, gm = passive(z4)
        z = impedance(y3)
        peak = resonances(frequency, z)["Z at v1"]
        fitted, _ = lumped(frequency, z4, nominal)
        at = int(np.argmin(np.abs(frequency - 2.44e9)))
        ratio, phase = balance(z)
        show(f"{case}_f0_ghz", peak["f_hz"] / 1e9)
        show(f"{case}_q", peak["q"])
        show(f"{case}_z_peak_ohm", peak["r_ohm"])
        show(f"{case}_c1_ff", fitted.c1 * 1e15)
        show(f"{case}_c2_ff", fitted.c2 * 1e15)
        show(f"{case}_cct_ff", fitted.cct * 1e15)
        show(f"{case}_gm_ms", abs(gm[at]) * 1e3)
        show(f"{case}_asymmetry", left)
        show(f"{case}_ratio_2g44_db", ratio[at])
        show(f"{case}_phase_2g44_deg", phase[at])
    (folder / "pi_network_run.json").write_text(json.dumps(record, indent=1) + "\n")


# REPORT

BEGIN, END = ".. pi network results begin", ".. pi network results end"
LABELS = {"with": "with C_CM", "without": "without C_CM"}


def table(header, rows):
    """An RST simple table."""
    cells = [list(map(str, header))] + [list(map(str, row)) for row in rows]
    if any(len(row) != len(cells[0]) for row in cells):
        raise BenchError("a table row has the wrong number of cells")
    widths = [max(len(row[column]) for row in cells) for column in range(len(cells[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def replace_block(path, text, begin, end):
    """Put text between the begin and end markers of a document, which must each appear once."""
    path = Path(path)
    try:
        document = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise BenchError(f"{path} needs one '{begin}' line before one '{end}' line")
    head, rest = document.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{begin}\n\n{text}\n\n{end}{tail}")


def load_run(folder):
    folder = Path(folder)
    try:
        record = json.loads((folder / "pi_network_run.json").read_text())
        cases = {}
        for case in CASES:
            with np.load(folder / f"pi_network_{case}.npz") as data:
                cases[case] = (data["frequency"], data["z4"])
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"the run in {folder} cannot be read: {error}") from error
    return record, cases


def results(record, cases):
    """Both responses of each case, the fitted networks and the pole fits."""
    nominal = starting_network(record)
    found = {}
    for case, (frequency, z4) in cases.items():
        y3, left, gm = passive(z4)
        measured = impedance(y3)
        fitted, elements = lumped(frequency, z4, nominal)
        closed = matrix(fitted, frequency)
        found[case] = dict(
            frequency=frequency, measured=measured, closed=closed, fitted=fitted, elements=elements, left=left,
            gm=gm, two_port=tank.passive(z4[:, :2, :2]),
            poles={(source, port): pole for source, z in (("AC run", measured), ("closed form", closed))
                   for port, pole in resonances(frequency, z).items()})
    return found


def plot(found, record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.6), sharex=True, dpi=90)
    for case, colour in zip(CASES, ("tab:blue", "tab:orange")):
        one = found[case]
        inside = (one["frequency"] >= PLOT_BAND[0]) & (one["frequency"] <= PLOT_BAND[1])
        frequency = one["frequency"][inside] / 1e9
        for source, style in (("measured", "-"), ("closed", "--")):
            z = one[source][inside]
            label = f"{LABELS[case]}, {'AC run' if source == 'measured' else 'closed form'}"
            axes[0].plot(frequency, np.abs(z[:, 0, 0]), style, color=colour, label=label)
            axes[1].plot(frequency, np.abs(z[:, 1, 0]), style, color=colour)
            axes[2].plot(frequency, np.degrees(np.angle(z[:, 1, 0] / z[:, 0, 0])) % 360, style, color=colour)
    axes[0].set_ylabel("|Z| (ohm)")
    axes[1].set_ylabel("|Z_T| (ohm)")
    axes[2].set_ylabel("phase of Z_T/Z (deg)")
    axes[2].set_xlabel("frequency (GHz)")
    axes[0].legend(fontsize=7, loc="upper left")
    for axis in axes:
        axis.grid(True, linewidth=0.4)
        axis.axvspan(CHANNELS[0] / 1e9, CHANNELS[-1] / 1e9, color="0.9", zorder=0)
    axes[0].set_title(f"pi network at {record['corner']}, code {record['code']:02b}, {record['netlist']}\n"
                      f"pinet bench of {record['commit']}, {record['date']}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    if Path(path).stat().st_size > 100_000:
        raise BenchError(f"{path} is larger than 100 kB")


def channel_rows(found):
    rows = []
    for case in CASES:
        one = found[case]
        for source, name in (("measured", "AC run"), ("closed", "closed form")):
            ratio, phase = balance(one[source])
            for channel in CHANNELS:
                at = int(np.argmin(np.abs(one["frequency"] - channel)))
                if abs(one["frequency"][at] - channel) > 1e6:
                    raise BenchError(f"the run has no point within 1 MHz of {channel / 1e9:.2f} GHz")
                z = one[source][at]
                rows.append([LABELS[case], name, f"{channel / 1e9:.2f}", f"{abs(z[0, 0]):.0f}", f"{abs(z[1, 0]):.0f}",
                             f"{ratio[at]:+.2f}", f"{phase[at]:+.1f}"])
    return rows


def element_rows(found):
    one = found["with"]["fitted"]
    rows = [
        ["L/2, each half", f"{one.lhalf * 1e9:.3g} nH", "netlist"],
        ["series R of each half", f"{one.resistance(one.lhalf):.2f} ohm", f"Q of {one.q:g} at {one.q_frequency / 1e9:.2f} GHz"],
        ["choke", f"{one.lchoke * 1e9:.3g} nH", "netlist"],
        ["series R of the choke", f"{one.resistance(one.lchoke):.2f} ohm", f"Q of {one.q:g} at {one.q_frequency / 1e9:.2f} GHz"],
    ]
    rows = [[name, value, value, source] for name, value, source in rows]
    for key, name, scale, unit in (("c1", "C1, all of v1", 1e15, "fF"), ("c2", "C2, all of v2", 1e15, "fF"),
                                   ("cct", "C_ct, all of ct", 1e15, "fF"), ("c12", "C12, v1 to v2", 1e15, "fF"),
                                   ("g1", "G1", 1e6, "uS"), ("g2", "G2", 1e6, "uS"), ("gct", "G_ct", 1e6, "uS"),
                                   ("g12", "G12, v1 to v2", 1e6, "uS")):
        rows.append([name] + [f"{getattr(found[case]['fitted'], key) * scale:.1f} {unit}" for case in CASES]
                    + ["fit to the AC run"])
    return rows


def report(arguments):
    record, cases = load_run(arguments.run)
    found = results(record, cases)
    plot(found, record, arguments.png)

    with_ccm = found["with"]
    fitted = with_ccm["fitted"]
    centre = balancing_capacitance((fitted.c1 + fitted.c2) / 2 + 2 * fitted.c12, fitted.lhalf, fitted.lchoke)
    resonant = resonance((fitted.c1 + fitted.c2) / 2 + 2 * fitted.c12, fitted.lhalf)
    null = null_frequency(fitted.cct, fitted.lhalf, fitted.lchoke)
    what_if = balance(matrix(dataclasses.replace(fitted, cct=centre), np.array(CHANNELS)))
    pole_rows = [[LABELS[case], source, port, f"{pole['f_hz'] / 1e9:.4f}", f"{pole['q']:.2f}", f"{pole['r_ohm']:.0f}"]
                 for case in CASES for (source, port), pole in found[case]["poles"].items()]
    two_port = resonances(with_ccm["frequency"], with_ccm["two_port"])["Z at v1"]
    removed = ", ".join(record["removed"])
    text = "\n".join([
        f"Figures of ``{arguments.command}``, run {record['date']} on {record['commit']} at {record['corner']} "
        f"with band code {record['code']:02b}, {record['netlist']}. The run without C_CM took out {removed} from a copy of "
        f"the netlist. Written by python/sasilo/pinet.py with doc/plots/pi_network.png, so it is not edited by hand.",
        "",
        table(["element", "with C_CM", "without C_CM", "from"], element_rows(found)),
        "",
        table(["case", "source", "f (GHz)", "abs Z (ohm)", "abs Z_T (ohm)", "Z_T/Z (dB)", "phase - 180 (deg)"],
              channel_rows(found)),
        "",
        table(["case", "source", "response", "pole (GHz)", "loaded Q", "peak (ohm)"], pole_rows),
        "",
        f"With C_CM the centre tap carries {fitted.cct * 1e12:.3f} pF, and the lossless common-mode null "
        f"sits at {null / 1e9:.3f} GHz. The differential resonance of the fitted network (C + 2 C12 on each side, with C "
        f"the mean of C1 and C2) "
        f"is at {resonant / 1e9:.3f} GHz, where the balancing value is {centre * 1e12:.3f} pF. C_CM's two MIMs add "
        f"{(fitted.cct - found['without']['fitted'].cct) * 1e12:.3f} pF (the difference between the two runs), where "
        f"{(centre - found['without']['fitted'].cct) * 1e12:.3f} pF would put the null on the differential resonance. "
        f"With C_ct at the balancing "
        f"value, the closed form gives {what_if[0].min():+.2f} to {what_if[0].max():+.2f} dB and "
        f"{what_if[1].min():+.1f} to {what_if[1].max():+.1f} degrees over 2.38 to 2.50 GHz.",
        "",
        f"M1's transconductance was {abs(with_ccm['gm'][np.argmin(np.abs(with_ccm['frequency'] - 2.44e9))]) * 1e3:.2f} mS "
        f"at 2.44 GHz, and {with_ccm['left']:.1e} of the largest admittance was left non-reciprocal after its removal. "
        f"Setting Y21 to Y12 on the 2x2 of v1 and v2 alone reads a loaded Q of {two_port['q']:.2f} and a peak of "
        f"{two_port['r_ohm']:.0f} ohm for Z with C_CM.",
    ])
    replace_block(arguments.document, text, BEGIN, END)
    for case in CASES:
        for (source, port), pole in found[case]["poles"].items():
            if source == "AC run":
                show(f"{case}_{'z' if port == 'Z at v1' else 'differential'}_q", pole["q"])


def main():
    parser = argparse.ArgumentParser(description="The pi network's Z and Z_T: AC runs through signoff, then the report.")
    commands = parser.add_subparsers(dest="action", required=True)
    running = commands.add_parser("bench", help="AC runs with and without C_CM, run through signoff")
    running.add_argument("--code", type=int, choices=range(4), default=CODE, help="band code (default 2, code 10)")
    writing = commands.add_parser("report", help="the plot and the results block of the document from a run")
    writing.add_argument("run", type=Path, help="the bench's run folder, which holds pi_network_run.json")
    writing.add_argument("png", type=Path)
    writing.add_argument("document", type=Path)
    writing.add_argument("--command", required=True, help="the command that made the run, for the record")
    arguments = parser.parse_args()
    return guarded({"bench": bench, "report": report}[arguments.action], arguments)


if __name__ == "__main__":
    sys.exit(main())
