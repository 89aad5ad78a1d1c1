import math

import numpy as np

from . import measure
from .bench import MACRO, ROOT, BenchError, library, run_deck

NODES = ("xdut.v1", "xdut.v2")
BAND = (1.5e9, 3.5e9, 401)
RESIDUE_FIT = 0.01


# AC RUNS

def impedance_matrix(name, params, band=BAND, fixture=MACRO, nodes=NODES, netlist=None):
    """Z of the resonator nodes v1 and v2 at the operating point: z[k, i, j] = v_i / i_j at the k-th frequency.

    Each column comes from its own AC run with a unit current into one node.
    """
    nodes = tuple(nodes)
    start, stop, points = band
    columns = []
    for column, node in enumerate(nodes):
        run = f"{name}_{column + 1}"
        lines = [
            f"* sasilo AC run {run}",
            *library(fixture, netlist),
            *(f'.include "{ROOT / file}"' for file in fixture.files),
            *(f".param {key}={value:.9g}" for key, value in params.items()),
            f"itest 0 {node} dc 0 ac 1",
            ".control",
            "set num_threads=1",
            f"save {' '.join(f'v({one})' for one in nodes)}",
            f"ac lin {points} {start:.6g} {stop:.6g}",
            *(f"let {part}{index} = {part}(v({one}))" for index, one in enumerate(nodes, 1) for part in ("real", "imag")),
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {run}.txt {' '.join(f'real{index} imag{index}' for index in range(1, len(nodes) + 1))}",
            ".endc",
            ".end",
        ]
        table = measure.read_wrdata(run_deck(run, lines, f"{run}.txt"), scale="frequency")
        if columns and not np.array_equal(table["frequency"], frequency):
            raise BenchError(f"{run} has other frequencies than the first run")
        frequency = table["frequency"]
        columns.append(np.stack([table[f"real{index}"] + 1j * table[f"imag{index}"] for index in range(1, len(nodes) + 1)],
                                axis=1))
    return frequency, np.stack(columns, axis=2)


# PASSIVE PART

def passive(z):
    """The reciprocal part of a two-port: Y21 set to Y12, which takes out M1's transconductance.

    M1 has its gate on v1 and its drain on v2, so its gm sits in Y21 alone, while its capacitances,
    output conductance and every other load of the resonator are reciprocal and stay.
    """
    y = np.linalg.inv(np.asarray(z, dtype=complex))
    y[:, 1, 0] = y[:, 0, 1]
    return np.linalg.inv(y)


def injected(z):
    """Differential voltage v1 - v2 for a unit current into v1, the node of the push-push pair."""
    z = np.asarray(z)
    return z[:, 0, 0] - z[:, 1, 0]


# POLE FIT

def checked(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 8:
        raise BenchError("a pole fit needs matching frequency and response vectors of 8 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(np.diff(frequency) <= 0):
        raise BenchError("a pole fit needs finite values at increasing frequencies")
    return frequency, response


def window(frequency, centre, span):
    near = np.abs(frequency / centre - 1) <= span
    if np.count_nonzero(near) < 5:
        raise BenchError(f"fewer than 5 points within {span:.0%} of {centre:.4g} Hz")
    return near


def pole(frequency, response, span=0.03):
    """Pole p and residue r of response ~ r / (s - p), fitted within span of the response's peak.

    Near a single pole 1/response is linear in s, so a straight line through it gives both.
    """
    frequency, response = checked(frequency, response)
    peak = int(np.argmax(np.abs(response)))
    if peak in (0, len(frequency) - 1):
        raise BenchError(f"the response peaks at the edge of the band, {frequency[peak]:.4g} Hz")
    near = window(frequency, frequency[peak], span)
    s = 2j * np.pi * frequency[near]
    design = np.stack([np.ones_like(s), s], axis=1)
    (offset, slope), *_ = np.linalg.lstsq(design, 1 / response[near], rcond=None)
    p = complex(-offset / slope)

    # A line through a stretch that another pole shapes can put the pole anywhere, so it must land inside
    if abs(p.imag / (2 * np.pi * frequency[peak]) - 1) > span:
        raise BenchError(f"the pole fitted within {span:.0%} of the peak at {frequency[peak]:.4g} Hz lies at "
                         f"{p.imag / (2 * np.pi):.4g} Hz")
    return p, complex(1 / slope)


def residue(frequency, response, p, span=0.03):
    """Residue of response at a known pole p, fitted within span of the pole as r / (s - p) + a + b s.

    The straight line a + b s stands in for the other poles of the response, which lie outside the window.
    """
    frequency, response = checked(frequency, response)
    omega = p.imag
    if not (math.isfinite(p.real) and math.isfinite(omega) and omega > 0):
        raise BenchError(f"a residue needs a pole at a positive frequency, got {p}")
    near = window(frequency, omega / (2 * np.pi), span)
    s = 2j * np.pi * frequency[near]
    design = np.stack([omega / (s - p), np.ones_like(s), s / omega], axis=1)
    terms, *_ = np.linalg.lstsq(design, response[near], rcond=None)

    # The runs fit within 0.1 %, so 1 % means another pole inside the window, which the line cannot stand for
    left = np.max(np.abs(design @ terms - response[near])) / np.max(np.abs(response[near]))
    if left > RESIDUE_FIT:
        raise BenchError(f"the residue at {omega / (2 * np.pi):.4g} Hz leaves {left:.1%} of the response unfitted, "
                         f"more than {RESIDUE_FIT:.0%}")
    return complex(terms[0] * omega)


def resonator(frequency, response, at=None):
    """Resonance, loaded Q and peak impedance of a passive response, from its own pole or from the pole at."""
    if at is None:
        p, found = pole(frequency, response)
    else:
        p, found = at, residue(frequency, response, at)
    decay = -p.real
    if decay <= 0:
        raise BenchError(f"the passive resonator has a pole at {p:.4g}, which does not decay")
    return dict(f_hz=p.imag / (2 * np.pi), q=p.imag / (2 * decay), r_ohm=abs(found) / decay, residue=abs(found), pole=p)
