import math

import numpy as np
import pytest

from sorrel.measure import (MeasurementError, bisect, ramp_transitions, code_errors, code_table, decisions_of, inl_dnl, lockstep,
                            reached_codes, searched, spectrum_sfdr, sweep, threshold_search, transitions, trim_steps,
                            window_average, worst, worst_residual)
from sorrel.search import signed, word


def ideal_record(offsets=None, points=3201):
    levels = np.linspace(-0.4, 0.4, points)
    edges = (np.arange(15) - 7) * 0.05 + (0 if offsets is None else np.asarray(offsets))
    codes = np.searchsorted(edges, levels, side="right")
    return levels, codes


def test_code_errors_clean_ramp():
    _, codes = ideal_record()
    assert code_errors(codes) == 0


def test_code_errors_counts_missing_and_reversed():
    _, codes = ideal_record()
    dropped = np.where(codes == 9, 8, codes)
    assert code_errors(dropped) == 1
    swapped = codes.copy()
    index = np.nonzero(codes == 5)[0][0]
    swapped[index] = 4
    swapped[index - 1] = 5
    assert code_errors(swapped) == 1


def test_code_errors_rejects_garbage():
    with pytest.raises(MeasurementError):
        code_errors([])
    with pytest.raises(MeasurementError):
        code_errors([0, 3, 16])
    with pytest.raises(MeasurementError):
        code_errors([0, 1.5, 2])


def test_code_table_runs():
    assert code_table([0, 0, 1, 1, 1, 3]) == [(0, 0, 2), (1, 2, 3), (3, 5, 1)]


def test_transitions_known_levels():
    offsets = np.zeros(15)
    offsets[3] = 0.012
    offsets[11] = -0.020
    levels, codes = ideal_record(offsets)
    found = transitions(levels, codes)
    expected = (np.arange(15) - 7) * 0.05 + offsets
    assert np.max(np.abs(found - expected)) < 0.5 * (levels[1] - levels[0]) + 1e-12
    assert found[3] == pytest.approx(-0.2 + 0.012, abs=3e-4)


def test_transitions_fail_on_bad_records():
    levels, codes = ideal_record()
    with pytest.raises(MeasurementError):
        transitions(levels[:-1], codes)
    with pytest.raises(MeasurementError):
        transitions(levels[::-1], codes)
    with pytest.raises(MeasurementError):
        transitions(levels, np.minimum(codes, 14))
    garbled = levels.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        transitions(garbled, codes)


def quantize(levels, thresholds):
    return np.searchsorted(np.asarray(thresholds), levels, side="right")


BOWED = (np.arange(15) - 7) * 0.05 + 0.004 * np.sin(np.arange(15) * 0.7)


def test_ramp_transitions_known_levels():
    levels = np.linspace(-0.45, 0.45, 16384)
    found = ramp_transitions(quantize(levels, BOWED), -0.45, 0.45)
    step = 0.9 / 16383
    assert np.max(np.abs(found - BOWED)) <= step
    inl = inl_dnl(found)[0]
    assert np.max(np.abs(inl - inl_dnl(BOWED)[0])) < 0.002


def test_ramp_transitions_average_noise():
    generator = np.random.default_rng(3)
    levels = np.linspace(-0.45, 0.45, 16384)
    codes = quantize(levels + generator.normal(0, 0.003, levels.size), BOWED)
    found = ramp_transitions(codes, -0.45, 0.45)
    assert np.max(np.abs(found - BOWED)) < 1.5e-3


def test_ramp_transitions_follow_the_ramp_direction_and_span():
    levels = np.linspace(-0.45, 0.45, 16384)
    codes = quantize(levels, BOWED)
    # the same record read as a ramp of twice the span, or the wrong way round, gives other levels
    assert np.max(np.abs(ramp_transitions(codes, -0.9, 0.9) - BOWED)) > 0.1
    with pytest.raises(MeasurementError):
        ramp_transitions(codes, 0.45, -0.45)


def test_ramp_transitions_reject_bad_records():
    levels = np.linspace(-0.3, 0.45, 16384)
    with pytest.raises(MeasurementError):
        ramp_transitions(quantize(levels, BOWED), -0.3, 0.45)
    with pytest.raises(MeasurementError):
        ramp_transitions([0, 1, 2, 16] * 100, -0.45, 0.45)
    with pytest.raises(MeasurementError):
        ramp_transitions([], -0.45, 0.45)
    with pytest.raises(MeasurementError):
        ramp_transitions([0.5] * 100, -0.45, 0.45)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.1, -0.3, 0.2]) == (-0.3, 1)
    assert worst([0.2, -0.3, 0.1][::-1]) == (-0.3, 1)
    assert worst([0.25, -0.05]) == (0.25, 0)
    assert worst([-0.05, 0.25]) == (0.25, 1)
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([0.1, math.nan])


def test_inl_dnl_known_bow():
    thresholds = np.arange(15) * 0.05
    thresholds[7] += 0.01
    inl, dnl = inl_dnl(thresholds)
    assert inl[7] == pytest.approx(0.2)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0)
    assert dnl[6] == pytest.approx(0.2)
    assert dnl[7] == pytest.approx(-0.2)


def test_inl_dnl_gain_and_offset_removed():
    inl, dnl = inl_dnl(0.3 + 1.1 * np.arange(15) * 0.05)
    assert np.max(np.abs(inl)) < 1e-12 and np.max(np.abs(dnl)) < 1e-12


def test_inl_dnl_rejects_bad_rows():
    with pytest.raises(MeasurementError):
        inl_dnl([0.1, 0.2])
    with pytest.raises(MeasurementError):
        inl_dnl(np.arange(15)[::-1])
    with pytest.raises(MeasurementError):
        inl_dnl([0.0, math.nan, 0.2, 0.3])


def test_bisect_finds_threshold_and_edge_direction():
    found = bisect(lambda level: int(level > 0.0123), -0.1, 0.1, 1e-5)
    assert found == pytest.approx(0.0123, abs=1e-5)
    with pytest.raises(MeasurementError):
        bisect(lambda level: int(level < 0.0123), -0.1, 0.1, 1e-5)
    with pytest.raises(MeasurementError):
        bisect(lambda level: 1, -0.1, 0.1, 1e-5)


def quantized_sine(amplitude, cycles, n=4096):
    t = np.arange(n)
    return np.round(amplitude * np.sin(2 * np.pi * cycles * t / n))


def test_sfdr_of_pure_tone_with_known_spur():
    n, cycles = 4096, 401
    t = np.arange(n)
    signal = np.sin(2 * np.pi * cycles * t / n) + 0.01 * np.sin(2 * np.pi * 3 * cycles * t / n)
    assert spectrum_sfdr(signal) == pytest.approx(40.0, abs=0.2)
    assert spectrum_sfdr(signal, cycles=cycles) == pytest.approx(40.0, abs=0.2)
    louder = np.sin(2 * np.pi * cycles * t / n) + 0.02 * np.sin(2 * np.pi * 5 * cycles * t / n % (2 * np.pi))
    assert spectrum_sfdr(louder) == pytest.approx(34.0, abs=0.3)


def test_sfdr_four_bit_quantizer_is_near_theory():
    sfdr = spectrum_sfdr(quantized_sine(7.5, 1999, 16384))
    assert 28 < sfdr < 40


def test_sfdr_rejects_bad_records():
    with pytest.raises(MeasurementError):
        spectrum_sfdr(np.zeros(10))
    with pytest.raises(MeasurementError):
        spectrum_sfdr(np.zeros(4096))
    bad = np.sin(np.arange(4096.0))
    bad[5] = math.inf
    with pytest.raises(MeasurementError):
        spectrum_sfdr(bad)


def test_window_average_known_waveforms():
    time = np.linspace(0, 10e-9, 1001)
    assert window_average(time, np.full_like(time, 2.5e-6), 2e-9, 8e-9) == pytest.approx(2.5e-6)
    ramp = time * 1e9
    assert window_average(time, ramp, 2e-9, 8e-9) == pytest.approx(5.0)
    assert window_average(time, ramp, 0, 4e-9) == pytest.approx(2.0)
    square = np.where(time < 5e-9, 1.0, 0.0)
    assert window_average(time, square, 0, 10e-9) == pytest.approx(0.5, abs=0.01)


def test_window_average_rejects_bad_input():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        window_average(time, time[:-1], 0, 5e-9)
    with pytest.raises(MeasurementError):
        window_average(time, time, 5e-9, 2e-9)
    with pytest.raises(MeasurementError):
        window_average(time, time, 0, 20e-9)
    garbled = time.copy()
    garbled[3] = math.nan
    with pytest.raises(MeasurementError):
        window_average(time, garbled, 0, 5e-9)


CODES = list(range(-31, 32))


def test_worst_residual_uniform_steps():
    assert worst_residual(CODES, [3.0 * c for c in CODES], 80.0, 0.05) == pytest.approx(3.0, abs=0.06)
    assert worst_residual(CODES[::-1], [3.0 * c for c in CODES[::-1]], 80.0, 0.05) == pytest.approx(3.0, abs=0.06)


def test_worst_residual_short_reach_and_wide_carry():
    assert worst_residual(CODES, [2.0 * c for c in CODES], 80.0, 0.05) == pytest.approx(80.0 - 62.0, abs=0.06)
    carry = [3.0 * c + (4.5 if c >= 16 else 0.0) - (4.5 if c <= -16 else 0.0) for c in CODES]
    assert worst_residual(CODES, carry, 80.0, 0.05) == pytest.approx(7.5, abs=0.06)


def test_worst_residual_swapped_sign_is_large():
    assert worst_residual(CODES, [-3.0 * c for c in CODES], 80.0, 0.05) > 80.0


def test_worst_residual_rejects_bad_input():
    with pytest.raises(MeasurementError):
        worst_residual(CODES[:-1], [0.0] * 62, 80.0, 0.05)
    with pytest.raises(MeasurementError):
        worst_residual(CODES, [math.nan] * 63, 80.0, 0.05)


def run_search(search, decide):
    level = next(search)
    count = 1
    try:
        while True:
            level = search.send(decide(level))
            count += 1
    except StopIteration as stop:
        return stop.value, count


@pytest.mark.parametrize("true", [0.0123, -0.0031, 0.0639, 0.0001])
def test_threshold_search_finds_level_inside_bracket(true):
    found, count = run_search(threshold_search(-0.064, 0.064, 5e-4), lambda level: int(level > true))
    assert found == pytest.approx(true, abs=2.5e-4)
    assert count <= 9


@pytest.mark.parametrize("true", [0.15, -0.2])
def test_threshold_search_follows_a_threshold_outside(true):
    found, _ = run_search(threshold_search(0.0, 0.064, 5e-4), lambda level: int(level > true))
    assert found == pytest.approx(true, abs=3e-4)


def hysteretic(threshold, memory):
    """Decisions of a comparator whose threshold is raised by memory after a 0 and lowered after a 1."""
    last = [0]

    def decide(level):
        last[0] = int(level > threshold + (memory if last[0] == 0 else -memory))
        return last[0]
    return decide


@pytest.mark.parametrize("low, high", [(0.0, 0.01), (0.01, 0.02)])
def test_threshold_search_settles_on_a_shared_end_of_a_hysteretic_comparator(low, high):
    found, count = run_search(threshold_search(low, high, 1e-4), hysteretic(0.01, 2e-4))
    assert found == pytest.approx(0.01, abs=3e-4)
    assert count < 20


def test_threshold_search_fails_on_reversed_or_absent_edge():
    with pytest.raises(MeasurementError):
        run_search(threshold_search(0.0, 0.01, 1e-4, expansions=3), lambda level: int(level < 0.005))
    with pytest.raises(MeasurementError):
        run_search(threshold_search(0.0, 0.01, 1e-4, expansions=3), lambda level: 1)
    with pytest.raises(MeasurementError):
        run_search(threshold_search(0.0, 0.01, 1e-4), lambda level: 0.5)
    with pytest.raises(MeasurementError):
        next(threshold_search(0.01, 0.0, 1e-4))


def test_lockstep_runs_channels_of_unequal_length():
    truths = [0.002, -0.03, 0.05]
    calls = []

    def decide_all(levels):
        calls.append(list(levels))
        return [int(level > truth) for level, truth in zip(levels, truths)]

    searches = [threshold_search(-0.01, 0.01, 1e-4) for _ in truths]
    found = lockstep(searches, decide_all)
    assert found == pytest.approx(truths, abs=1e-4)
    alone = [run_search(threshold_search(-0.01, 0.01, 1e-4), lambda level, truth=truth: int(level > truth))[1]
             for truth in truths]
    assert len(calls) == max(alone) and min(alone) < max(alone)
    assert calls[-1][0] == calls[min(alone) - 1][0]


def test_lockstep_rejects_wrong_decision_count():
    with pytest.raises(MeasurementError):
        lockstep([threshold_search(0, 1, 0.1)], lambda levels: [0, 1])


def test_trim_steps_and_reached_codes():
    codes = list(range(-31, 32))
    step = np.where(np.arange(-31, 31) < 0, 5.0, 2.0)
    thresholds = np.concatenate(([0.0], np.cumsum(step)))
    thresholds -= thresholds[31]
    assert trim_steps(codes, thresholds) == pytest.approx(step)
    reached = reached_codes(codes, thresholds, 80.0)
    assert reached[0] == -16 and reached[-1] == 31
    assert reached_codes(codes[::-1], thresholds[::-1], 80.0) == reached
    with pytest.raises(MeasurementError):
        trim_steps([0, 2, 3], [0, 1, 2])
    with pytest.raises(MeasurementError):
        trim_steps(codes, thresholds[:-1])
    with pytest.raises(MeasurementError):
        reached_codes([1, 2, 3], [0, 1, 2], 80.0)


def trimmed_slice(unit=3.2e-3, bend=0.3, swapped=False, falling_at=None):
    """Threshold of a slice at each six-bit word: binary weights, a gain that grows away from zero."""
    def threshold(code):
        shift = unit * signed(code)
        if swapped:
            shift = -shift
        if falling_at is not None and signed(code) == falling_at:
            shift -= 1.5 * unit
        return 1.2e-3 + shift * (1 + bend * abs(shift) / 0.1)
    return threshold


def run_coded(search, threshold):
    count = 0
    request = next(search)
    try:
        while True:
            code, level = request
            count += 1
            request = search.send(int(level > threshold(code)))
    except StopIteration as stop:
        return stop.value, count


def test_sweep_finds_every_code_with_few_trials():
    threshold = trimmed_slice()
    (levels, wrong), count = run_coded(sweep(), threshold)
    assert wrong is None
    assert sorted(levels) == list(range(-31, 32))
    for code, level in levels.items():
        assert level == pytest.approx(threshold(word(int(code > 0), abs(code))), abs=5e-5)
    assert count < 63 * 6


def test_sweep_stops_at_a_wrong_way_code_near_zero():
    (levels, wrong), count = run_coded(sweep(), trimmed_slice(swapped=True))
    assert wrong == 1
    assert count < 40


def test_sweep_reports_a_falling_code_further_out_and_goes_on():
    threshold = trimmed_slice(falling_at=9)
    (levels, wrong), _ = run_coded(sweep(), threshold)
    assert wrong == 9
    assert sorted(levels) == list(range(-31, 32))
    assert levels[9] == pytest.approx(threshold(word(1, 9)), abs=5e-5)


@pytest.mark.parametrize("offset", [-0.08, 0.08, 0.0131])
def test_searched_leaves_what_the_trim_curve_says(offset):
    threshold = trimmed_slice()
    zero = threshold(word(0, 0))
    (code, left), count = run_coded(searched(offset, zero), threshold)
    shift = threshold(code) - zero
    assert left == pytest.approx(offset + shift, abs=2e-4)
    assert 0 <= left < 6e-3
    assert count < 25


def test_searched_on_a_swapped_slice_walks_away():
    threshold = trimmed_slice(swapped=True)
    (code, left), _ = run_coded(searched(-0.08, threshold(word(0, 0))), threshold)
    assert signed(code) == 31 and left < -0.08


def test_decisions_of_passes_decisions_and_result():
    def inner():
        first = yield "a"
        second = yield "b"
        return first, second

    outer = decisions_of(inner())
    assert next(outer) == "a"
    assert outer.send(1) == "b"
    with pytest.raises(StopIteration) as stop:
        outer.send(0)
    assert stop.value.value == (1, 0)
