import re

from .search import TrimSearch, signed

EVENT = re.compile(r"^(start|trial|store) +(\d+)(?: +(\d+))?(?: +([01]))? *$")


class ReplayError(ValueError):
    pass


def read_events(text):
    """Events of the co-simulation wrapper's trial log: ("start", c), ("trial", c, code, decision), ("store", c, word)."""
    events = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = EVENT.match(line.strip())
        if not found:
            raise ReplayError(f"line {number} of the trial log can't be read: {line!r}")
        kind, comparator, value, decision = found.groups()
        comparator = int(comparator)
        if comparator > 15 or (kind == "start") != (value is None) or (kind == "trial") != (decision is not None):
            raise ReplayError(f"line {number} of the trial log is not a {kind} event: {line!r}")
        if value is not None and int(value) > 63:
            raise ReplayError(f"line {number} holds no six-bit word: {line!r}")
        events.append((kind, comparator) + tuple(int(field) for field in (value, decision) if field is not None))
    return events


def replay(events):
    """Each search of the log replayed by the Python search on the decisions that the sequencer took.

    Returns (completed comparators in order, mismatches). A trial whose code differs from the Python
    search's next code, a stored word that differs from its end, and a search stored before its end
    or tried past it each count as one mismatch. A search that the record leaves unfinished is not
    counted as completed.
    """
    searches, completed, mismatches = {}, [], []
    for event in events:
        kind, comparator = event[:2]
        if kind == "start":
            searches[comparator] = TrimSearch()
            continue
        if comparator not in searches:
            raise ReplayError(f"a {kind} event of comparator {comparator} comes before its search starts")
        state = searches[comparator]
        if kind == "trial":
            code, decision = event[2:]
            if state.done:
                mismatches.append(f"comparator {comparator}: trial {signed(code):+d} after the Python search ended")
                continue
            if code != state.code:
                mismatches.append(f"comparator {comparator}: trial {signed(code):+d} where the Python search tries {signed(state.code):+d}")
            state.feed(decision)
        else:
            word = event[2]
            if not state.done:
                mismatches.append(f"comparator {comparator}: stored {signed(word):+d} before the Python search ended")
            elif word != state.code:
                mismatches.append(f"comparator {comparator}: stored {signed(word):+d} where the Python search ends at {signed(state.code):+d}")
            completed.append(comparator)
            del searches[comparator]
    return completed, mismatches
