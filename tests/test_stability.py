import math
import shutil

import numpy as np
import pytest

from sasilo import stability
from sasilo.bench import BenchError

FREQUENCY = np.logspace(1, 11, 401)
DC_GAIN = 1000.0
POLES = (1e5, 1.2e8)  # Hz


def two_pole(frequency=FREQUENCY, scale=1.0):
    s = 2j * math.pi * frequency
    return scale * DC_GAIN / ((1 + s / (2 * math.pi * POLES[0])) * (1 + s / (2 * math.pi * POLES[1])))


def exact_margin(scale=1.0):
    """Unity frequency and margin of the two-pole loop, solved in closed form."""
    a, b = POLES
    # |T|^2 = 1 gives x^2 + (a^2 + b^2) x + a^2 b^2 (1 - (scale A0)^2) = 0 in x = f^2
    x = (-(a * a + b * b) + math.sqrt((a * a + b * b) ** 2 - 4 * a * a * b * b * (1 - (scale * DC_GAIN) ** 2))) / 2
    unity = math.sqrt(x)
    return 180 - math.degrees(math.atan(unity / a) + math.atan(unity / b)), unity


def runs(gain, source, load):
    """Both probe runs at a cut between a Thevenin source (EMF -A vb, impedance source) and a load.

    A is chosen so that the return ratio is gain whatever the two impedances.
    """
    amplifier = gain * (1 + source / load)
    # Voltage run: vb = va + 1, all of the probe's current goes into the load
    vb = 1 / (1 + amplifier + source / load)
    voltage = dict(a=vb - 1, b=vb, probe=-vb / load, injected=np.zeros_like(vb))
    # Current run: 1 A into the junction, split between the source side and the load
    v = 1 / ((1 + amplifier) / source + 1 / load)
    current = dict(a=v, b=v, probe=(1 + amplifier) * v / source, injected=np.ones_like(v))
    return voltage, current


def rc_load(frequency=FREQUENCY, resistance=20e3, capacitance=1e-12):
    return resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


# TIAN'S METHOD AND THE MARGIN

def test_two_pole_loop_gives_its_known_margin():
    margin, unity = exact_margin()
    found, at = stability.phase_margin(FREQUENCY, stability.loop_gain(*runs(two_pole(), 10e3, rc_load())))
    assert found == pytest.approx(margin, abs=0.05)
    assert at == pytest.approx(unity, rel=0.002)
    assert 40 < margin < 60


def test_loading_at_the_cut_does_not_move_the_margin():
    margins = [stability.phase_margin(FREQUENCY, stability.loop_gain(*runs(two_pole(), source, rc_load())))[0]
               for source in (10.0, 10e3, 1e6)]
    assert margins == pytest.approx([exact_margin()[0]] * 3, abs=0.05)


def test_voltage_run_alone_would_miss():
    load = np.full_like(FREQUENCY, 20e3)
    voltage, current = runs(two_pole(), 10e3, load)
    alone = stability.phase_margin(FREQUENCY, -voltage["a"] / voltage["b"])[0]
    both = stability.phase_margin(FREQUENCY, stability.loop_gain(voltage, current))[0]
    assert alone - exact_margin()[0] > 10
    assert both == pytest.approx(exact_margin()[0], abs=0.05)


def test_factor_of_two_in_the_gain_moves_the_margin_beyond_tolerance():
    doubled = stability.phase_margin(FREQUENCY, stability.loop_gain(*runs(two_pole(scale=2), 10e3, rc_load())))[0]
    assert doubled == pytest.approx(exact_margin(scale=2)[0], abs=0.05)
    assert exact_margin()[0] - doubled > 5


def test_probe_turned_round_fails():
    voltage, current = runs(two_pole(), 10e3, rc_load())
    voltage["a"], voltage["b"] = voltage["b"], voltage["a"]
    with pytest.raises(BenchError, match="across the cut"):
        stability.loop_gain(voltage, current)


def test_doubled_injection_fails():
    voltage, current = runs(two_pole(), 10e3, rc_load())
    current["injected"] = 2 * current["injected"]
    with pytest.raises(BenchError, match="injected"):
        stability.loop_gain(voltage, current)


def test_probe_current_with_the_wrong_sign_fails():
    voltage, current = runs(two_pole(), 10e3, rc_load())
    current["probe"] = -current["probe"]
    with pytest.raises(BenchError):
        stability.phase_margin(FREQUENCY, stability.loop_gain(voltage, current))


def test_positive_feedback_fails():
    with pytest.raises(BenchError, match="not negative feedback"):
        stability.phase_margin(FREQUENCY, -two_pole())


def test_loop_below_unity_fails():
    with pytest.raises(BenchError, match="no unity crossing"):
        stability.phase_margin(FREQUENCY, two_pole(scale=0.5e-3))


def test_loop_still_above_unity_at_the_top_fails():
    with pytest.raises(BenchError, match="top of the sweep"):
        stability.phase_margin(FREQUENCY[:200], two_pole(FREQUENCY[:200]))


def test_lag_past_180_degrees_gives_a_negative_margin():
    s = 2j * math.pi * FREQUENCY
    four_pole = two_pole() / (1 + s / (2 * math.pi * 3e6)) ** 2
    margin, _ = stability.phase_margin(FREQUENCY, four_pole)
    assert margin < 0


def test_positive_path_above_the_bandwidth_is_judged_at_its_crossing():
    # A main loop of 1000 with one pole, and a positive path of 3 that has not rolled off when
    # the main loop falls through 3, so |T| stays above 1 while its phase runs to 180 degrees.
    s = 2j * math.pi * FREQUENCY
    gain = DC_GAIN / (1 + s / (2 * math.pi * 1e4)) - 3 / (1 + s / (2 * math.pi * 1e9)) ** 2
    margin, unity = stability.phase_margin(FREQUENCY, gain)
    assert margin < 0
    assert unity > 1e9


@pytest.mark.parametrize("margins, name", [
    ({"reference": (66.0, 4e7), "follower_bias": (52.0, 3e7)}, "follower_bias"),
    ({"follower_bias": (52.0, 3e7), "reference": (66.0, 4e7)}, "follower_bias"),
    ({"reference": (-10.0, 4e7), "follower_bias": (52.0, 3e7)}, "reference"),
    ({"follower_bias": (52.0, 3e7), "reference": (-10.0, 4e7)}, "reference"),
])
def test_worst_loop_in_either_order(margins, name):
    assert stability.worst(margins) == (name, margins[name][0])  # exact: one of the margins given


def test_no_loop_fails():
    with pytest.raises(BenchError):
        stability.worst({})


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_gain_that_is_not_finite_fails(bad):
    gain = two_pole()
    gain[50] = bad
    with pytest.raises(BenchError):
        stability.phase_margin(FREQUENCY, gain)


def test_short_or_unordered_sweep_fails():
    with pytest.raises(BenchError):
        stability.phase_margin(FREQUENCY[:5], two_pole(FREQUENCY[:5]))
    with pytest.raises(BenchError):
        stability.phase_margin(FREQUENCY[::-1], two_pole()[::-1])


def test_run_without_a_vector_fails():
    voltage, current = runs(two_pole(), 10e3, rc_load())
    del current["probe"]
    with pytest.raises(BenchError, match="lacks probe"):
        stability.loop_gain(voltage, current)


# READING

NAMES = ["v(a)", "i(v.vloop)"]


def write_ac(path, rows, header=None):
    header = header or ["frequency"] + [name for name in NAMES for _ in range(2)]
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def good_rows(count=12):
    return [[10.0 ** (1 + k), 1.0 + k, -0.5, 1e-6, 2e-6] for k in range(count)]


def test_ac_file_is_read_as_complex_columns(tmp_path):
    table = stability.read_ac(write_ac(tmp_path / "run.txt", good_rows()), NAMES)
    # exact: parsed from text
    assert table["v(a)"][2] == complex(3.0, -0.5)
    assert table["i(v.vloop)"][0] == complex(1e-6, 2e-6)
    assert table["frequency"][-1] == pytest.approx(1e12)


@pytest.mark.parametrize("damage", ["missing", "empty", "header", "letter", "nan", "short_row", "few_rows"])
def test_damaged_ac_file_fails(tmp_path, damage):
    path = tmp_path / "run.txt"
    rows = good_rows()
    if damage == "empty":
        path.write_text("")
    elif damage == "header":
        write_ac(path, rows, header=["frequency", "v(b)", "v(b)", "i(v.vloop)", "i(v.vloop)"])
    elif damage == "letter":
        rows[3][1] = "1.0x"
        write_ac(path, rows)
    elif damage == "nan":
        rows[3][2] = "nan"
        write_ac(path, rows)
    elif damage == "short_row":
        rows[3] = rows[3][:-1]
        write_ac(path, rows)
    elif damage == "few_rows":
        write_ac(path, rows[:5])
    with pytest.raises(BenchError):
        stability.read_ac(path, NAMES)


def test_printed_values_are_read(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("i(v.x.vsense) = 5.2e-05\nv(x.enb) = 1.0e-09\n")
    # exact: parsed from text
    assert stability.read_print(path, ["i(v.x.vsense)", "v(x.enb)"]) == {"i(v.x.vsense)": 5.2e-05, "v(x.enb)": 1e-09}


@pytest.mark.parametrize("text", ["", "i(v.x.vsense) = 5.2e-05\n", "i(v.x.vsense) = 5.2e-05\nv(x.enb) = low\n",
                                  "i(v.x.vsense) = nan\nv(x.enb) = 0\n"])
def test_damaged_print_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        stability.read_print(path, ["i(v.x.vsense)", "v(x.enb)"])


def test_missing_print_fails(tmp_path):
    with pytest.raises(BenchError):
        stability.read_print(tmp_path / "op.txt", ["v(x.enb)"])


# OPERATING POINT

POINT = {"reference": "i", "enb": "enb", "ifb": "ifb", "vfb": "vfb"}


def test_enabled_point_passes():
    values = {"i": 52e-6, "enb": 0.0, "ifb": 1.47, "vfb": 1.48}
    reference, offset = stability.check_operating_point(values, POINT, 1.8)
    assert reference == pytest.approx(52)
    assert offset == pytest.approx(0.01)


@pytest.mark.parametrize("change", [{"i": 1e-9}, {"i": -52e-6}, {"i": 120e-6}, {"enb": 1.8}, {"vfb": 1.6}])
def test_collapsed_or_disabled_point_fails(change):
    values = {"i": 52e-6, "enb": 0.0, "ifb": 1.47, "vfb": 1.48} | change
    with pytest.raises(BenchError):
        stability.check_operating_point(values, POINT, 1.8)


# NETLIST SURGERY

CELLS = """.subckt amp vdd vss in out
xm1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 out mid
+ vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
"""
TOP = """.subckt top vdd vss in out
xamp vdd vss in out amp
xfilter out vss filter k=2
.ends top
"""
BENCH = "xdut supply 0 drive load top\n"


def test_probe_cuts_a_gate():
    loop = stability.Loop("first", "amp", "xm1", 1)
    text, driving, driven = stability.insert_probe(CELLS, loop)
    lines = text.splitlines()
    assert "xm1 mid loop_first_cut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines
    assert (driving, driven) == ("in", "loop_first_cut")
    assert lines.index("vloop_first loop_first_cut in dc 0 ac 0") < lines.index(".ends")
    assert "vinj_first loop_first_inj loop_first_cut dc 0" in lines


def test_probe_cuts_a_drain_on_a_continued_line():
    loop = stability.Loop("second", "amp", "xm2", 0, drives=True)
    text, driving, driven = stability.insert_probe(CELLS, loop)
    assert "xm2 loop_second_cut mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15" in text.splitlines()
    assert (driving, driven) == ("loop_second_cut", "out")


@pytest.mark.parametrize("loop", [
    stability.Loop("gone", "amp", "xm9", 1),
    stability.Loop("gone", "nothing", "xm1", 1),
    stability.Loop("gone", "amp", "xm1", 6),
])
def test_probe_that_cannot_be_placed_fails(loop):
    with pytest.raises(BenchError):
        stability.insert_probe(CELLS, loop)


def test_twice_defined_device_fails():
    with pytest.raises(BenchError):
        stability.insert_probe(CELLS.replace(".ends", "xm1 a b c d nfet\n.ends"), stability.Loop("x", "amp", "xm1", 1))


def test_block_ports_are_named_as_in_the_bench():
    found = stability.blocks(CELLS, TOP, BENCH, top="top")
    assert set(found) == {"amp"}
    amp = found["amp"]
    assert amp.path == "xdut.xamp"
    assert amp.net("in") == "drive"
    assert amp.net("vss") == "0"
    assert amp.net("mid") == "xdut.xamp.mid"


# END TO END IN NGSPICE
# Two transconductors with RC loads and a resistive divider make a loop whose return ratio
# (that of the first transconductor) is known in closed form. The cut sits on the divider,
# where both sides have finite impedance, so both runs of the probe matter.

TOY = """.subckt toy
g1 n1 0 in 0 0.1m
r1 n1 0 100k
c1 n1 0 1.59155p
g2 0 n2 n1 0 1m
r2 n2 0 10k
c2 n2 0 0.159155p
rs n2 in 10k
rin in 0 10k
cin in 0 0.5p
.ends
xtoy toy
"""


def toy_gain(frequency):
    s = 2j * math.pi * frequency
    z1 = 1 / (1 / 100e3 + s * 1.59155e-12)
    z_in = 1 / (1 / 10e3 + s * 0.5e-12)
    z2 = 1 / (1 / 10e3 + s * 0.159155e-12 + 1 / (10e3 + z_in))
    return 1e-4 * z1 * 1e-3 * z2 * z_in / (10e3 + z_in)


def test_probe_in_ngspice_gives_the_known_loop(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the probe cannot be checked")
    loop = stability.Loop("toy", "toy", "rs", 1, drives=True)
    text, driving, driven = stability.insert_probe(TOY, loop)
    cut = stability.Cut(loop, "xtoy", f"xtoy.{driving}", f"xtoy.{driven}")
    deck = tmp_path / "toy.sp"
    deck.write_text("\n".join(["* toy loop", text, ".control", "set num_threads=1",
                               *stability.ac_runs([cut], sweep=(10.0, 1e10, 40)), ".endc", ".end"]) + "\n")
    stability.simulate(deck)
    frequency, gain = stability.read_cut(tmp_path, cut)
    assert np.max(np.abs(gain / toy_gain(frequency) - 1)) < 1e-4
    margin, unity = stability.phase_margin(frequency, gain)
    expected, at = stability.phase_margin(frequency, toy_gain(frequency))
    assert margin == pytest.approx(expected, abs=0.01)
    assert unity == pytest.approx(at, rel=1e-4)
    assert 20 < margin < 80


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nr1 a 0 1k\n.control\nac dec 10 1 10\nwrdata out.txt v(nowhere)\n.endc\n.end\n")
    with pytest.raises(BenchError):
        stability.simulate(deck)


# TRANSISTORS FOUND BY THEIR NETS
# An extracted leaf names its devices afresh and may hold a device with drain and source swapped.

EXTRACTED = """.subckt amp vdd vss in out
XM4 vss in mid vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=2
XM7 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 nf=1 w=2
.ends
"""


def test_probe_cuts_the_gate_of_a_transistor_found_by_its_nets():
    loop = stability.Loop("first", "amp", ("in", ("mid", "vss")), 1)
    text, driving, driven = stability.insert_probe(EXTRACTED, loop)
    assert "XM4 vss loop_first_cut mid vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=2" in text.splitlines()
    assert (driving, driven) == ("in", "loop_first_cut")


def test_probe_cuts_the_drain_of_a_transistor_drawn_the_other_way_round():
    loop = stability.Loop("second", "amp", ("in", ("mid", "vss")), 0, drives=True)
    text, driving, driven = stability.insert_probe(EXTRACTED, loop)
    assert "XM4 vss in loop_second_cut vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=2" in text.splitlines()
    assert (driving, driven) == ("loop_second_cut", "mid")


@pytest.mark.parametrize("device", [("in", ("mid", "vdd")), ("mid", ("mid", "vss")), ("out", ("mid", "vdd"))])
def test_transistor_not_found_by_its_nets_fails(device):
    with pytest.raises(BenchError):
        stability.insert_probe(EXTRACTED, stability.Loop("gone", "amp", device, 1))


def test_two_transistors_on_the_same_nets_fail():
    twice = EXTRACTED.replace(".ends", "XM9 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=2\n.ends")
    with pytest.raises(BenchError):
        stability.insert_probe(twice, stability.Loop("x", "amp", ("in", ("mid", "vss")), 1))
