import pytest

from sorrel.search import ENABLE_PINS, TrimSearch, bits, enables, parallel, search, signed, word

STEP = 3.6


def comparator(offset_mv, step=STEP):
    """Calibrating-state decision of a comparator whose threshold lies offset_mv from its taps."""
    def decide(code):
        return int(offset_mv + step * signed(code) < 0)
    return decide


def residual(offset_mv, code, step=STEP):
    return offset_mv + step * signed(code)


@pytest.mark.parametrize("offset", [-80.0, -44.9, -3.0, -0.1, 0.1, 3.0, 44.9, 56.3, 80.0])
def test_residual_within_one_step_and_never_negative(offset):
    code = search(comparator(offset))
    assert 0 <= residual(offset, code) < STEP + 1e-9


def test_sign_follows_first_decision():
    assert search(comparator(-20.0)) >> 5 == 1
    assert search(comparator(20.0)) >> 5 == 0


def test_known_codes():
    assert signed(search(comparator(-44.9))) == 13
    assert signed(search(comparator(44.9))) == -12


def test_saturates_at_full_scale():
    assert signed(search(comparator(-200.0))) == 31
    assert signed(search(comparator(200.0))) == -31


def test_six_decisions_a_search():
    seen = []

    def decide(code):
        seen.append(code)
        return comparator(-30.0)(code)

    search(decide)
    assert len(seen) == TrimSearch().trials == 6
    assert seen[0] == word(0, 0) and seen[1] == word(1, 16)


def test_parallel_matches_single_in_both_orders():
    offsets = [-61.0, 17.5, 2.2, -5.0]
    single = [search(comparator(offset)) for offset in offsets]
    for order in (offsets, offsets[::-1]):
        codes = parallel(lambda codes: [comparator(o)(c) for o, c in zip(order, codes)], len(order))
        expected = single if order is offsets else single[::-1]
        assert codes == expected


def test_bad_inputs_fail():
    state = TrimSearch()
    with pytest.raises(ValueError):
        state.feed(2)
    with pytest.raises(ValueError):
        word(0, 32)
    with pytest.raises(ValueError):
        bits(64)
    with pytest.raises(ValueError):
        parallel(lambda codes: [0], 2)
    finished = TrimSearch()
    for decision in (1, 1, 1, 1, 1, 1):
        finished.feed(decision)
    with pytest.raises(RuntimeError):
        finished.feed(0)


def test_bits_order():
    assert bits(word(1, 0b10110)) == (1, 1, 0, 1, 1, 0)


def test_enables_pick_the_array_by_sign():
    levels = dict(zip(ENABLE_PINS, enables(word(1, 0b10110))))
    assert [levels[f"up_b{bit}"] for bit in range(4, -1, -1)] == [0, 1, 0, 0, 1]
    assert all(levels[f"down_b{bit}"] == 1 for bit in range(5))
    levels = dict(zip(ENABLE_PINS, enables(word(0, 0b00011))))
    assert [levels[f"down_b{bit}"] for bit in range(4, -1, -1)] == [1, 1, 1, 0, 0]
    assert all(levels[f"up_b{bit}"] == 1 for bit in range(5))


def test_enables_of_zero_are_all_high():
    assert enables(word(0, 0)) == enables(word(1, 0)) == (1,) * 10


def test_enables_reject_a_wide_word():
    with pytest.raises(ValueError):
        enables(64)
