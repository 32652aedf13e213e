import pytest

from sorrel import bench
from sorrel.array import Bracket, parallel_bisect
from sorrel.spice import SimulationError


class FakeArray:
    """Sixteen ideal comparators whose transitions sit at given offsets from their served thresholds."""

    def __init__(self, offsets, inverted=()):
        self.offsets = offsets
        self.inverted = set(inverted)
        self.inputs = [0.0] * bench.COMPARATORS
        self.pointer = None
        self.cycles = 0

    def set_selects(self, cal, nbr):
        self.pointer = cal.index(1)
        assert nbr == [int(i > self.pointer) for i in range(bench.COMPARATORS)]

    def set_input(self, k, level):
        self.inputs[k] = level

    def settle(self, cycles=1):
        self.cycles += cycles

    def step(self):
        self.cycles += 1
        decided = []
        for k in range(bench.COMPARATORS):
            threshold = bench.served_threshold(k, self.pointer)
            if threshold is None:
                decided.append(0)
                continue
            above = self.inputs[k] > bench.ideal_threshold(threshold) + self.offsets[k]
            decided.append(int(above != (k in self.inverted)))
        return decided


def test_bisect_finds_known_offsets():
    offsets = [(k - 6) * 0.9e-3 for k in range(bench.COMPARATORS)]
    array = FakeArray(offsets)
    found = parallel_bisect(array, 15, 6e-3, 10e-3, 0.5e-3)
    assert sorted(found) == list(range(15))
    for k, level in found.items():
        assert level == pytest.approx(bench.ideal_threshold(k) + offsets[k], abs=0.25e-3 + 1e-9)
    # one settling cycle and five steps, with no end left to try
    assert array.cycles == 6


def test_bisect_neighbour_state_serves_the_lower_threshold():
    offsets = [0.0] + [2.1e-3] * 15
    array = FakeArray(offsets)
    found = parallel_bisect(array, 0, 16e-3, 16e-3, 0.5e-3)
    assert sorted(found) == list(range(1, 16))
    assert found[1] == pytest.approx(bench.ideal_threshold(0) + 2.1e-3, abs=0.25e-3 + 1e-9)
    assert found[15] == pytest.approx(bench.ideal_threshold(14) + 2.1e-3, abs=0.25e-3 + 1e-9)


@pytest.mark.parametrize("offset", [-9.1e-3, 13.3e-3, -20.2e-3, 31.4e-3])
def test_bisect_moves_a_bracket_that_misses(offset):
    offsets = [1.1e-3] * bench.COMPARATORS
    offsets[4] = offset
    array = FakeArray(offsets)
    found = parallel_bisect(array, 15, 6e-3, 10e-3, 0.5e-3)
    assert found[4] == pytest.approx(bench.ideal_threshold(4) + offset, abs=0.25e-3 + 1e-9)
    assert found[3] == pytest.approx(bench.ideal_threshold(3) + 1.1e-3, abs=0.25e-3 + 1e-9)
    assert array.cycles > 7


def test_bisect_fails_beyond_its_widenings():
    offsets = [0.0] * bench.COMPARATORS
    offsets[7] = 0.2
    with pytest.raises(SimulationError, match="comparators 7"):
        parallel_bisect(FakeArray(offsets), 15, 6e-3, 10e-3, 0.5e-3)


def test_bisect_fails_on_an_inverted_comparator():
    offsets = [0.0] * bench.COMPARATORS
    with pytest.raises(SimulationError, match="comparators 5"):
        parallel_bisect(FakeArray(offsets, inverted=[5]), 15, 6e-3, 10e-3, 0.5e-3)


def test_bracket_checks_the_end_left_untouched():
    bracket = Bracket(0.0, 1.0)
    for _ in range(3):
        bracket.narrow(1)
    assert bracket.unchecked_end == 0.0
    assert not bracket.check_end(1)
    bracket.widen(1.0)
    assert (bracket.low, bracket.high) == (-1.0, 0.0)
    assert bracket.unchecked_end == -1.0
    bracket = Bracket(0.0, 1.0)
    bracket.narrow(0)
    bracket.narrow(1)
    assert bracket.unchecked_end is None
    assert bracket.middle == pytest.approx(0.625)
