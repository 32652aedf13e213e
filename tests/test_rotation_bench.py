import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rotation  # noqa: E402


def test_first_searches_keep_each_comparator_s_first_whole_search():
    events = [("start", 15), ("trial", 15, 0, 1), ("trial", 15, 48, 0), ("store", 15, 40),
              ("start", 0), ("trial", 0, 0, 0), ("store", 0, 3),
              ("start", 15), ("trial", 15, 0, 0)]
    stored, trials = rotation.first_searches(events)
    assert stored == {15: 40, 0: 3}
    assert trials[15] == [(0, 1), (48, 0)] and trials[0] == [(0, 0)]


def test_parting_codes_name_the_first_differing_trial_of_differing_words_only():
    stored = {k: 0 for k in range(16)}
    trials = {k: [(0, 0), (16, 1)] for k in range(16)}
    decided = [[(0, 0), (16, 1)] for _ in range(16)]
    codes = [0] * 16
    stored[4], codes[4] = 17, 16
    decided[4] = [(0, 0), (16, 0)]
    # comparator 9 ends at the same word although one decision differs: not a parting
    decided[9] = [(0, 1), (16, 1)]
    assert rotation.parting_codes(codes, decided, stored, trials) == {4: 16}
