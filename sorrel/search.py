MAGNITUDE_BITS = 5
FULL = (1 << MAGNITUDE_BITS) - 1


def word(sign, magnitude):
    """Six-bit trim word: sign in bit 5, magnitude below."""
    if sign not in (0, 1) or not 0 <= magnitude <= FULL:
        raise ValueError(f"no trim word for sign {sign}, magnitude {magnitude}")
    return sign << MAGNITUDE_BITS | magnitude


def bits(code):
    """(sign, mag4, mag3, mag2, mag1, mag0) of a six-bit trim word."""
    if not 0 <= code < 1 << (MAGNITUDE_BITS + 1):
        raise ValueError(f"{code} is not a six-bit trim word")
    return tuple((code >> shift) & 1 for shift in range(MAGNITUDE_BITS, -1, -1))


# the slice's active-low plate enables: array up raises the threshold, array down lowers it
ENABLE_PINS = tuple(f"{side}_b{bit}" for side in ("up", "down") for bit in range(MAGNITUDE_BITS - 1, -1, -1))


def enables(code):
    """Levels of the slice's plate enables for a six-bit trim word, in the order of ENABLE_PINS.

    The sign picks the array and the magnitude bits switch its units in, with every pin low when its
    unit is in.
    """
    sign, *magnitude = bits(code)
    up = [1 - (sign & bit) for bit in magnitude]
    down = [1 - ((1 - sign) & bit) for bit in magnitude]
    return tuple(up + down)


def signed(code):
    sign, magnitude = code >> MAGNITUDE_BITS, code & FULL
    return magnitude if sign else -magnitude


class TrimSearch:
    """The comparator's own successive-approximation search of its trim word.

    Decisions are taken in the calibrating state, where q = 1 says the threshold lies below its tap pair.
    Sign 1 raises the threshold. A search that started from q = 1 ends one step past the last code that
    kept q = 1, so every comparator is left with its threshold at or just above its tap pair.
    """

    def __init__(self):
        self.first = None
        self.sign = 0
        self.magnitude = 0
        self.bit = None
        self.done = False

    @property
    def code(self):
        if self.done:
            return word(self.sign, self.magnitude)
        if self.first is None:
            return word(0, 0)
        return word(self.sign, self.magnitude | 1 << self.bit)

    def feed(self, decision):
        if self.done:
            raise RuntimeError("the search has ended")
        if decision not in (0, 1, True, False):
            raise ValueError(f"decision {decision!r} is not 0 or 1")
        decision = int(decision)
        if self.first is None:
            self.first = decision
            self.sign = decision
            self.bit = MAGNITUDE_BITS - 1
            return
        if decision == self.first:
            self.magnitude |= 1 << self.bit
        if self.bit == 0:
            if self.first == 1:
                self.magnitude = min(self.magnitude + 1, FULL)
            self.done = True
        else:
            self.bit -= 1

    @property
    def trials(self):
        return MAGNITUDE_BITS + 1


def search(decide):
    """Run one search with decide(code) -> 0 or 1 and return the final trim word."""
    state = TrimSearch()
    while not state.done:
        state.feed(decide(state.code))
    return state.code


def parallel(decide_all, count):
    """Search count comparators at once; decide_all(codes) returns one decision a comparator."""
    states = [TrimSearch() for _ in range(count)]
    while not all(state.done for state in states):
        decisions = decide_all([state.code for state in states])
        if len(decisions) != count:
            raise ValueError(f"{len(decisions)} decisions for {count} comparators")
        for state, decision in zip(states, decisions):
            state.feed(decision)
    return [state.code for state in states]


def word_of(levels):
    """The trim word that a slice's plate enables, in the order of ENABLE_PINS, stand for."""
    levels = [int(level) for level in levels]
    if len(levels) != len(ENABLE_PINS) or any(level not in (0, 1) for level in levels):
        raise ValueError(f"{levels} are not the levels of ten plate enables")
    up = [1 - level for level in levels[:MAGNITUDE_BITS]]
    down = [1 - level for level in levels[MAGNITUDE_BITS:]]
    if any(up) and any(down):
        raise ValueError(f"both arrays have units in: {levels}")
    magnitude = int("".join(map(str, up if any(up) else down)), 2)
    return word(int(any(up)), magnitude)
