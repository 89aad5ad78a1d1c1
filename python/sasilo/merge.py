import argparse
import re
from collections import defaultdict
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def parameters(fields):
    values = {}
    for field in fields:
        key, sign, value = field.partition("=")
        if not sign:
            raise MergeError(f"'{field}' is no parameter")
        values[key.lower()] = value
    return values


# SPICE scale suffixes that Magic writes, such as the perimeter of a dummy tied to its ring (3.33348k)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.I)


def number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise MergeError(f"'{text}' is no number")
    value, suffix = found.groups()
    return float(value) * SUFFIXES[suffix.lower()] if suffix else float(value)


def merge(text):
    """The netlist with the parallel fingers of each transistor as one device of nf fingers.

    Magic writes one device a finger. Fingers with the same gate, bulk, model and length and the
    same pair of channel nets are one transistor, and their widths and junctions add up.
    """
    text = re.sub(r"\n\+", " ", text)
    lines, groups, order = [], defaultdict(list), []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xXmM" and "fet" in fields[5]:
            name, drain, gate, source, bulk, model = fields[:6]
            values = parameters(fields[6:])
            channel = tuple(sorted((drain, source)))
            key = (channel, gate, bulk, model, values.get("l"))
            if key not in groups:
                order.append(key)
                lines.append(key)
            groups[key].append((drain, source, values))
        else:
            lines.append(line)

    merged = []
    for index, key in enumerate(order):
        channel, gate, bulk, model, length = key
        fingers = groups[key]
        if length is None:
            raise MergeError(f"a finger of {model} on {channel[0]}-{channel[1]} has no length")
        drain, source = fingers[0][0], fingers[0][1]
        total = {name: 0.0 for name in SUMMED}
        for finger_drain, _, values in fingers:
            if set(values) - set(SUMMED) - {"l", "nf", "m"} or values.get("m", "1") != "1":
                raise MergeError(f"a finger of {model} on {drain}-{source} has parameters that cannot add up: {values}")

            # A finger drawn the other way round brings its drain junction to the source side.
            reversed_finger = finger_drain != drain
            for name in SUMMED:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if reversed_finger else name
                total[target] += number(values.get(name, "0"))
        nf = sum(int(number(values.get("nf", "1"))) for _, _, values in fingers)
        sizes = " ".join(f"{name}={total[name]:.6g}" for name in SUMMED)
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} l={length} nf={nf} {sizes}")

    out, next_device = [], iter(merged)
    for line in lines:
        out.append(next(next_device) if isinstance(line, tuple) else line)
    return "\n".join(out) + "\n"


# SMALL COUPLING CAPACITORS
# Couplings below 0.1 fF, about 40 % of the bias block's capacitors, doubled each transient's time while
# they moved the locked swing at tt by 0.07 % (locked run at tt with all of them against none). Each is
# moved to ground at both of its nets, so every net keeps its whole capacitance.
SMALL_COUPLING = 1e-16


def lump_couplings(text, ground="vss", below=SMALL_COUPLING):
    """The netlist with every coupling capacitor under below moved to ground, one capacitor a net and subcircuit."""
    out, lumped, inside = [], {}, False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside, lumped = True, {}
        elif fields and fields[0].lower() == ".ends":
            out += [f"Clump_{net} {net} {ground} {value:.6g}" for net, value in lumped.items()]
            inside = False
        elif inside and len(fields) == 4 and fields[0][0] in "cC" and ground not in fields[1:3]:
            value = number(fields[3])
            if value < 0:
                raise MergeError(f"a negative capacitor: {line}")
            if value < below:
                for net in fields[1:3]:
                    lumped[net] = lumped.get(net, 0.0) + value
                continue
        out.append(line)
    if inside:
        raise MergeError("a subcircuit has no .ends")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Merges the fingers of an extracted netlist into multi-finger transistors "
                                                 "and moves its smallest couplings to ground.")
    parser.add_argument("netlist")
    parser.add_argument("out")
    arguments = parser.parse_args()
    text = Path(arguments.netlist).read_text()
    Path(arguments.out).write_text(lump_couplings(merge(text)))


if __name__ == "__main__":
    main()
