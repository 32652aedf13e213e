import pytest

from sorrel.measure import MeasurementError
from sorrel.plots import state_inl


def rows_of(pointer, levels_mv):
    return [{"pointer": pointer, "threshold": j, "level_mv": level} for j, level in enumerate(levels_mv)]


def test_state_inl_of_a_bowed_line():
    # ideal thresholds with the middle one 5 mV high: 0.1 LSB of INL at transition 8, none at the ends
    levels = [(j - 7) * 50.0 for j in range(15)]
    levels[7] += 5.0
    inl, dnl = state_inl(rows_of(15, levels))[15]
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)
    assert inl[7] == pytest.approx(0.1, abs=1e-9)
    assert dnl[6] == pytest.approx(0.1, abs=1e-9) and dnl[7] == pytest.approx(-0.1, abs=1e-9)


def test_state_inl_keeps_the_states_apart():
    levels = [(j - 7) * 50.0 for j in range(15)]
    bowed = list(levels)
    bowed[3] -= 10.0
    result = state_inl(rows_of(15, levels) + rows_of(0, bowed))
    assert max(abs(value) for value in result[15][0]) == pytest.approx(0, abs=1e-9)
    assert min(result[0][0]) == pytest.approx(-0.2, abs=1e-9)


def test_state_inl_fails_on_a_missing_threshold():
    levels = [(j - 7) * 50.0 for j in range(15)]
    with pytest.raises(MeasurementError):
        state_inl(rows_of(15, levels)[:-1])
