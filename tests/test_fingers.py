from pathlib import Path

import pytest

from sorrel.fingers import NetlistError, merge

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_fold_into_copies_of_one_finger():
    text, summary = merge(CASE.read_text())
    found = devices(text)
    assert summary == (5, 3, 1, 3, 2)
    nets, sizes = found["X0"]
    assert nets == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(sizes["w"]) == 2 and float(sizes["l"]) == 0.15
    assert sizes["m"] == "2" and sizes["mult"] == "2"
    # X1 is the same device drawn the other way round: its as belongs to X0's drain
    assert float(sizes["ad"]) == pytest.approx((0.6 + 0.6) / 2)
    assert float(sizes["as"]) == pytest.approx((0.3 + 0.2) / 2)
    assert float(sizes["pd"]) == pytest.approx((5 + 5) / 2)
    assert float(sizes["ps"]) == pytest.approx((2.5 + 1.5) / 2)


def test_unequal_fingers_and_lengths_stay_apart_and_dummies_go():
    found = devices(merge(CASE.read_text())[0])
    assert set(found) == {"X0", "X2", "X4"}
    assert found["X2"][1]["m"] == "1" and float(found["X2"][1]["w"]) == 1
    assert found["X4"][0][:4] == ["b", "g", "b", "vss"] and float(found["X4"][1]["l"]) == 0.3


def test_capacitors_between_two_nets_are_summed_in_either_order():
    text = merge(CASE.read_text())[0]
    values = {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
    assert values == {("a", "vss"): pytest.approx(3e-15), ("a", "b"): pytest.approx(0.5e-15)}
    assert text.splitlines()[1].startswith(".subckt cell ") and text.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("broken", [
    "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.6 w=2",
    "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=zero w=2 l=0.15",
    "X0 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2",
    "R0 a b 100",
    "C0 a vss big",
    "+ w=2",
])
def test_a_line_it_cannot_read_stops_it(broken):
    with pytest.raises(NetlistError):
        merge(f".subckt cell a g vss\nX9 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n{broken}\n.ends cell\n")


@pytest.mark.parametrize("broken", ["", "* nothing\n", ".subckt cell a\nC0 a 0 1e-15\n.ends cell\n",
                                    ".subckt cell a g\nX0 a g a a n w=1 l=1 ad=0 as=0 pd=0 ps=0\n"])
def test_a_netlist_without_a_whole_cell_of_devices_stops_it(broken):
    with pytest.raises(NetlistError):
        merge(broken)


HELD_CASE = """.subckt cell a b en vdd vss
X0 a en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.1 as=0.1 pd=1 ps=1
C0 a en 2e-15
C1 en vdd 3e-15
C2 a b 5e-15
C3 a vss 7e-15
C4 b vdd 11e-15
.ends cell
"""


def capacitor_values(text):
    return {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}


def test_a_held_net_keeps_its_load_and_passes_none_on():
    values = capacitor_values(merge(HELD_CASE, "en", "vss", ["vdd"])[0])
    assert values == {("a", "vss"): pytest.approx(9e-15), ("en", "vss"): pytest.approx(5e-15),
                      ("a", "b"): pytest.approx(5e-15), ("b", "vdd"): pytest.approx(11e-15)}
    assert capacitor_values(merge(HELD_CASE)[0]) == {("a", "en"): pytest.approx(2e-15), ("en", "vdd"): pytest.approx(3e-15),
                                                     ("a", "b"): pytest.approx(5e-15), ("a", "vss"): pytest.approx(7e-15),
                                                     ("b", "vdd"): pytest.approx(11e-15)}


@pytest.mark.parametrize("held, ground, supplies", [("nothing", "vss", ["vdd"]), ("en", "gnd", ["vdd"]), ("en|vdd", "vss", ["vdd"])])
def test_a_held_pattern_that_names_no_net_or_a_rail_stops_it(held, ground, supplies):
    with pytest.raises(NetlistError):
        merge(HELD_CASE, held, ground, supplies)
