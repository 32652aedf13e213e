import re
from pathlib import Path

import pytest

from sorrel.bench import KIT_CELLS, Corner
from sorrel.slicebench import PAIR_TAPS, ideal, pair_deck

pytestmark = pytest.mark.skipif(not KIT_CELLS.exists(), reason="needs the kit's standard-cell netlist")


def corner(folder):
    return Corner("tt", 1.8, 1.8, 27.0, "", Path(folder), Path(folder) / "header.spice", Path(folder) / "cells.spice")


def slice_lines(deck):
    return {line.split()[0]: line.split() for line in deck.split("\n") if line.startswith("xslice")}


def test_pairs_sit_on_the_array_taps(tmp_path):
    deck = pair_deck(corner(tmp_path), [0, 7, 14], 10)
    slices = slice_lines(deck)
    assert slices["xslice0"][6:10] == ["tap1_0", "tap15_0", "tap1_0", "tap15_0"]
    assert slices["xslice7"][6:10] == ["tap8_7", "tap8_7", "tap7_7", "tap9_7"]
    assert slices["xslice14"][6:10] == ["tap15_14", "tap1_14", "tap14_14", "tap2_14"]
    assert all(len(words) == 24 and words[-1] == "slice" for words in slices.values())
    for pair in (0, 7, 14):
        assert re.search(rf"^xladder{pair} avdd vss refp_{pair} refn_{pair} pd tap1_{pair} .* tap15_{pair} ladder$", deck, re.M)


def test_deck_leaves_the_supply_to_the_header(tmp_path):
    deck = pair_deck(corner(tmp_path), [7], 10)
    assert ".param vdd" not in deck
    assert "vavdd avdd 0 {vdd}" in deck
    assert re.search(r"^vclk clk_src 0 pulse\(0 \{vdd\} 2\.5000e-09 1\.500e-10 1\.500e-10 ", deck, re.M)


def test_ideal_thresholds_of_the_outer_and_middle_pairs():
    assert ideal(0) == pytest.approx(-0.35)
    assert ideal(7) == pytest.approx(0.0)
    assert ideal(14) == pytest.approx(0.35)
    assert set(PAIR_TAPS) == {0, 7, 14}
