from pathlib import Path

import pytest

from sasilo.merge import MergeError, merge

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            values = dict(field.split("=") for field in fields[6:])
            found[tuple(fields[1:4])] = {key: float(value) for key, value in values.items()}
    return found


def test_fingers_become_one_device_with_their_junctions_on_the_right_side():
    merged = devices(merge((CASES / "fingers.spice").read_text()))
    m1 = merged[("v2", "v1", "s1")]
    assert m1["w"] == pytest.approx(21)
    assert m1["nf"] == 3  # exact: a count, parsed from text
    assert m1["l"] == pytest.approx(0.15)
    assert m1["ad"] == pytest.approx(3)    # drain junctions on v2, one of them written as the source
    assert m1["as"] == pytest.approx(6)
    assert m1["pd"] == pytest.approx(21)
    assert m1["ps"] == pytest.approx(27)


def test_switch_fingers_in_either_order():
    merged = devices(merge((CASES / "fingers.spice").read_text()))
    switch = merged[("b0a", "bit0", "vss")]
    assert switch["w"] == pytest.approx(10)
    assert switch["nf"] == 2
    assert switch["ad"] == pytest.approx(0.725 + 1.45)
    assert switch["as"] == pytest.approx(1.45)


def test_other_lines_are_kept():
    text = merge((CASES / "fingers.spice").read_text())
    assert "X5 v1 b0a sky130_fd_pr__cap_mim_m3_1 l=6 w=6" in text
    assert "Cw0 v1 vss 2.5e-14" in text
    assert text.count("XM") == 2


@pytest.mark.parametrize("name", ["fingers_no_length.spice", "fingers_multiplied.spice"])
def test_fingers_that_cannot_add_up_fail(name):
    with pytest.raises(MergeError):
        merge((CASES / name).read_text())


@pytest.mark.parametrize("text, value", [("3.33348k", 3333.48), ("2.5", 2.5), ("1e-3", 1e-3), ("4u", 4e-6),
                                         ("1.5meg", 1.5e6), ("2M", 2e-3), ("-0.5f", -0.5e-15)])
def test_numbers_with_spice_suffixes(text, value):
    from sasilo.merge import number
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["3.3x", "k", "", "1.2.3", "nan"])
def test_garbled_numbers_fail(text):
    from sasilo.merge import number
    with pytest.raises(MergeError):
        number(text)


def test_a_dummy_with_a_suffixed_perimeter_merges():
    text = (".subckt cell vss\nX0 vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1 as=1 pd=5 ps=3.33348k\n"
            "X1 vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1 as=1 pd=5 ps=5\n.ends\n")
    dummy = devices(merge(text))[("vss", "vss", "vss")]
    assert dummy["ps"] == pytest.approx(3338.48)
    assert dummy["nf"] == 2


def test_small_couplings_move_to_ground_and_keep_each_nets_capacitance():
    from sasilo.merge import lump_couplings
    text = (".subckt cell a b c vss\nC0 a b 5e-17\nC1 a c 3e-17\nC2 b c 2e-15\nC3 a vss 1e-15\nC4 vss c 4e-17\n.ends\n")
    lines = lump_couplings(text).splitlines()
    assert "C2 b c 2e-15" in lines and "C3 a vss 1e-15" in lines and "C4 vss c 4e-17" in lines
    assert not any(line.startswith(("C0 ", "C1 ")) for line in lines)
    lumped = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Clump_")}
    assert lumped == pytest.approx({"a": 8e-17, "b": 5e-17, "c": 3e-17})
    assert lines.index(".ends") > max(index for index, line in enumerate(lines) if line.startswith("Clump_"))


def test_negative_or_garbled_capacitor_fails():
    from sasilo.merge import lump_couplings
    for bad in ("C0 a b -5e-17", "C0 a b 5x"):
        with pytest.raises(MergeError):
            lump_couplings(f".subckt cell a b vss\n{bad}\n.ends\n")
