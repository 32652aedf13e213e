import pytest

from sorrel.measure import MeasurementError
from sorrel.model import RESOLUTION, weight_search
from sorrel.search import bits


def comparator(zero, up, down):
    """A noiseless slice: code +0 at zero, each bit of the up array moving the threshold up by its
    weight and each bit of the down array moving it down by its own."""
    def threshold(code):
        sign, *magnitude = bits(code)
        weights = up if sign else down
        shift = sum(weights[bit] for bit, on in zip(range(4, -1, -1), magnitude) if on)
        return zero + shift if sign else zero - shift
    return threshold


def run(threshold, answer=None):
    search = weight_search()
    code, level = next(search)
    trials = 0
    try:
        while True:
            decision = int(level > threshold(code)) if answer is None else answer
            code, level = search.send(decision)
            trials += 1
    except StopIteration as stop:
        return stop.value, trials


UP = [2.1e-3, 4.3e-3, 8.4e-3, 16.9e-3, 33.5e-3]
DOWN = [1.9e-3, 3.8e-3, 7.7e-3, 15.2e-3, 31.0e-3]


def test_binary_weights_with_a_zero_off_centre():
    (zero, weights), _ = run(comparator(-7.3e-3, UP, DOWN))
    assert zero == pytest.approx(-7.3e-3, abs=RESOLUTION)
    # up and down differ by about a tenth, so a swapped side or a factor of 2 fails
    for found, true in zip(weights["up"], UP):
        assert found == pytest.approx(true, abs=max(RESOLUTION, 0.01 * true))
    for found, true in zip(weights["down"], DOWN):
        assert found == pytest.approx(true, abs=max(RESOLUTION, 0.01 * true))


def test_a_bit_far_from_twice_the_one_before_is_searched_again_from_a_wide_bracket(capsys):
    up = [1.2e-3, 2.4e-3, 25e-3, 50e-3, 100e-3]
    (zero, weights), _ = run(comparator(3e-3, up, DOWN))
    assert weights["up"][2] == pytest.approx(25e-3, abs=0.02 * 25e-3)
    assert weights["up"][4] == pytest.approx(100e-3, abs=0.02 * 100e-3)
    assert "bit 2 of the up array" in capsys.readouterr().err


def test_a_bit_that_moves_the_wrong_way_is_kept_as_zero():
    down = [-1.5e-3, 0.4e-3, 1.1e-3, 2.3e-3, 4.4e-3]
    (_, weights), _ = run(comparator(0.0, UP, down))
    assert weights["down"][0] == 0.0
    assert weights["down"][1] == pytest.approx(0.4e-3, abs=RESOLUTION)
    assert weights["down"][4] == pytest.approx(4.4e-3, abs=max(RESOLUTION, 0.01 * 4.4e-3))


def test_a_garbled_decision_fails():
    with pytest.raises(MeasurementError):
        run(comparator(0.0, UP, DOWN), answer=2)


def test_a_comparator_that_never_turns_fails():
    with pytest.raises(MeasurementError):
        run(comparator(0.0, UP, DOWN), answer=0)
