import pytest

from sorrel.replay import ReplayError, read_events, replay
from sorrel.search import TrimSearch, enables, word, word_of


def log_of(comparator, offset_mv, step_mv=2.5, tamper=None):
    """A trial log of one search against a threshold of offset_mv and a plain step of step_mv a unit."""
    lines, state = [f"start {comparator}"], TrimSearch()
    while not state.done:
        code = state.code
        sign, magnitude = code >> 5, code & 31
        level = offset_mv + (step_mv if sign else -step_mv) * magnitude
        decision = int(level < 0)
        shown = tamper(code) if tamper else code
        lines.append(f"trial {comparator} {shown} {decision}")
        state.feed(decision)
    lines.append(f"store {comparator} {state.code}")
    return "\n".join(lines), state.code


@pytest.mark.parametrize("offset", [-37.3, -0.4, 0.4, 12.0, 79.0])
def test_a_faithful_log_replays_without_mismatch(offset):
    text, final = log_of(3, offset)
    assert replay(read_events(text)) == ([3], [])
    # the search ends near the offset, on the side the one-sided finish puts it
    sign, magnitude = final >> 5, final & 31
    assert abs(offset + (2.5 if sign else -2.5) * magnitude) <= 2.5 + 1e-9


def test_a_wrong_trial_code_and_a_wrong_stored_word_are_counted():
    text, final = log_of(0, 21.0, tamper=lambda code: code ^ 1 if code == 12 else code)
    completed, mismatches = replay(read_events(text))
    assert completed == [0] and len(mismatches) == 1 and "trial" in mismatches[0]
    text, final = log_of(15, -21.0)
    text = text.replace(f"store 15 {final}", f"store 15 {final ^ 2}")
    assert len(replay(read_events(text))[1]) == 1


def test_interleaved_searches_and_an_unfinished_one():
    first, _ = log_of(15, 5.0)
    second, _ = log_of(0, -5.0)
    third = "\n".join(log_of(1, 30.0)[0].splitlines()[:3])
    completed, mismatches = replay(read_events("\n".join([first, second, third])))
    assert completed == [15, 0] and mismatches == []


def test_a_store_before_the_end_is_a_mismatch():
    text = "start 2\ntrial 2 0 1\nstore 2 32\n"
    assert len(replay(read_events(text))[1]) == 1


@pytest.mark.parametrize("text", ["trial 2 0\n", "start 2 5\n", "trial 16 0 1\n", "trial 2 64 1\n", "store 2\n", "stop 2\n",
                                  "trial 2 0 2\n"])
def test_garbled_lines_fail(text):
    with pytest.raises(ReplayError):
        read_events(text)


def test_an_event_before_its_start_fails():
    with pytest.raises(ReplayError):
        replay(read_events("trial 4 0 1\n"))


@pytest.mark.parametrize("code", [0, 1, 31, 32, 33, 63, word(1, 0b10101), word(0, 0b01010)])
def test_word_of_inverts_enables(code):
    expected = 0 if code in (0, 32) else code
    assert word_of(enables(code)) == expected


def test_word_of_refuses_both_arrays_and_bad_levels():
    with pytest.raises(ValueError):
        word_of([0, 1, 1, 1, 1, 0, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        word_of([1] * 9)
    with pytest.raises(ValueError):
        word_of([1] * 9 + [2])
