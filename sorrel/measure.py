import math

import numpy as np

from .search import FULL, TrimSearch, signed, word

LEVELS = 16


class MeasurementError(ValueError):
    pass


def _codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("no codes")
    if not np.all(np.isfinite(codes.astype(float))) or np.any(codes != np.round(codes)):
        raise MeasurementError("codes must be whole numbers")
    codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= LEVELS:
        raise MeasurementError(f"code out of 0..{LEVELS - 1}")
    return codes


def code_errors(codes):
    """Codes missing from a rising full-scale ramp plus steps where the code falls."""
    codes = _codes(codes)
    missing = LEVELS - len(set(codes.tolist()))
    reversals = int(np.sum(np.diff(codes) < 0))
    return missing + reversals


def code_table(codes):
    """(code, first index, run length) for each run of equal codes."""
    codes = _codes(codes)
    runs, start = [], 0
    for index in range(1, codes.size + 1):
        if index == codes.size or codes[index] != codes[start]:
            runs.append((int(codes[start]), start, index - start))
            start = index
    return runs


def transitions(levels, codes):
    """Input level of each code transition 1..15 in a record of a rising ramp.

    Transition k lies halfway between the last sample below code k and the first sample at or above it.
    """
    levels = np.asarray(levels, dtype=float)
    codes = _codes(codes)
    if levels.shape != codes.shape:
        raise MeasurementError("levels and codes differ in length")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must rise")
    found = []
    for k in range(1, LEVELS):
        above = np.nonzero(codes >= k)[0]
        if above.size == 0 or above[0] == 0:
            raise MeasurementError(f"transition {k} is not inside the record")
        found.append(0.5 * (levels[above[0] - 1] + levels[above[0]]))
    return np.array(found)


def ramp_transitions(codes, start, stop):
    """Transition levels 1..15 from the code histogram of a linear ramp from start to stop.

    Sample n of N lies at start + (stop - start) n / (N - 1), so transition k lies where the count of
    samples below code k runs out, half a sample step before the first sample at code k or above on
    average. Noise and a code that moves back and forth between samples are averaged that way.
    """
    codes = _codes(codes)
    if not stop > start or codes.size < 2 * LEVELS:
        raise MeasurementError("a rising ramp of at least 32 samples is needed")
    counts = np.bincount(codes, minlength=LEVELS)
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasurementError("the ramp does not reach both end codes")
    step = (stop - start) / (codes.size - 1)
    below = np.cumsum(counts)[:-1]
    return start + (below - 0.5) * step


def worst(errors):
    """The error of largest magnitude, with its sign, and its index."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("no finite errors")
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), index


def inl_dnl(thresholds):
    """End-point INL and DNL of a row of rising transition levels, in LSB of the fitted step."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.size < 3 or not np.all(np.isfinite(thresholds)):
        raise MeasurementError("at least three finite transitions are needed")
    step = (thresholds[-1] - thresholds[0]) / (thresholds.size - 1)
    if step <= 0:
        raise MeasurementError("transitions do not rise")
    dnl = np.diff(thresholds) / step - 1
    inl = (thresholds - thresholds[0]) / step - np.arange(thresholds.size)
    return inl, dnl


def bisect(decide, low, high, resolution):
    """Threshold of decide(level) -> 0 or 1 between low (0) and high (1) to within resolution."""
    if not high > low or resolution <= 0:
        raise MeasurementError("bad bisection interval")
    if decide(low) != 0 or decide(high) != 1:
        raise MeasurementError(f"the threshold is not between {low} and {high}")
    steps = math.ceil(math.log2((high - low) / resolution))
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def spectrum_sfdr(samples, cycles=None, guard=3):
    """SFDR in dB of a record: the fundamental against the largest other bin, Blackman-Harris window.

    cycles, where given, is the coherent signal bin; otherwise the largest bin above DC is taken.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64 or not np.all(np.isfinite(samples)):
        raise MeasurementError("at least 64 finite samples are needed")
    n = samples.size
    k = np.arange(n)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * k / n) + 0.14128 * np.cos(4 * np.pi * k / n)
              - 0.01168 * np.cos(6 * np.pi * k / n))
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    power[: guard + 1] = 0
    signal = int(np.argmax(power)) if cycles is None else int(cycles)
    if not guard < signal < power.size - 1:
        raise MeasurementError("no signal bin in the spectrum")
    low, high = max(signal - guard, 0), min(signal + guard + 1, power.size)
    fundamental = power[low:high].sum()
    rest = power.copy()
    rest[low:high] = 0
    spurs = [rest[max(b - guard, 0):b + guard + 1].sum() for b in range(guard + 1, rest.size)]
    spur = max(spurs)
    if fundamental <= 0:
        raise MeasurementError("the record holds no signal")
    if spur <= 0:
        return math.inf
    return 10 * math.log10(fundamental / spur)



def window_average(time, values, start, stop):
    """Time average of a sampled waveform between start and stop, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError("time and values differ in shape")
    if not stop > start or np.any(np.diff(time) < 0) or not np.all(np.isfinite(values)):
        raise MeasurementError("bad averaging window or waveform")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError("the waveform does not cover the averaging window")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def worst_residual(codes, thresholds, span, resolution):
    """Largest offset left by the trim search over untrimmed offsets within +-span.

    codes are the signed trim codes at which thresholds were bisected; the code 0 threshold is the
    untrimmed one. The search of sorrel.search runs on the measured shift of each code, so a step that
    falls or a reach short of span shows up as a residual, not as an error.
    """
    codes = [int(code) for code in codes]
    thresholds = np.asarray(thresholds, dtype=float)
    if sorted(codes) != list(range(-FULL, FULL + 1)) or thresholds.shape != (len(codes),):
        raise MeasurementError(f"need one threshold for each code -{FULL}..{FULL}")
    if not np.all(np.isfinite(thresholds)) or not span > 0 or not resolution > 0:
        raise MeasurementError("bad thresholds, span or resolution")
    shift = {code: level - thresholds[codes.index(0)] for code, level in zip(codes, thresholds)}
    worst = 0.0
    for offset in np.arange(-span, span + resolution / 2, resolution):
        state = TrimSearch()
        while not state.done:
            state.feed(int(offset + shift[signed(state.code)] < 0))
        residual = offset + shift[signed(state.code)]
        worst = max(worst, abs(residual))
    return worst


def threshold_search(low, high, resolution, expansions=4):
    """Bisection of the level at which a decision turns from 0 to 1, as a generator.

    It yields trial levels and is sent their decisions, and returns the threshold. The ends of the bracket
    are only tried when the bisection hugs one of them. A threshold outside is followed by a bracket
    beyond that end, twice as wide each time, at most expansions times. The end that the new bracket
    shares with the old one is known and not tried again: a comparator whose threshold moves with its
    last decision could otherwise answer the other way there and send the bracket back and forth.
    """
    if not high > low or not resolution > 0:
        raise MeasurementError("bad bisection interval")
    low_known = high_known = False
    for _ in range(expansions + 1):
        width = high - low
        bottom, top = low, high
        for _ in range(math.ceil(math.log2(width / resolution) - 1e-9)):
            middle = 0.5 * (bottom + top)
            decision = yield middle
            if decision not in (0, 1):
                raise MeasurementError(f"decision {decision!r} is not 0 or 1")
            if decision:
                top = middle
            else:
                bottom = middle
        if top == high and not high_known and not (yield high):
            low, high = high, high + 2 * width
            low_known, high_known = True, False
        elif bottom == low and not low_known and (yield low):
            low, high = low - 2 * width, low
            low_known, high_known = False, True
        else:
            return 0.5 * (bottom + top)
    raise MeasurementError(f"no threshold within {expansions} widened brackets of the start")


def lockstep(searches, decide_all, idle=0.0):
    """Run one generator search for each channel, one trial of every channel a call of decide_all(levels).

    A channel whose search has ended is given its last level (idle before its first). Returns the values
    that the searches returned.
    """
    results = [None] * len(searches)
    requests = []
    for index, search in enumerate(searches):
        try:
            requests.append(next(search))
        except StopIteration as stop:
            results[index] = stop.value
            requests.append(None)
    last = [idle] * len(searches)
    while any(request is not None for request in requests):
        for index, request in enumerate(requests):
            if request is not None:
                last[index] = request
        decisions = decide_all(list(last))
        if len(decisions) != len(searches):
            raise MeasurementError(f"{len(decisions)} decisions for {len(searches)} channels")
        for index, search in enumerate(searches):
            if requests[index] is None:
                continue
            try:
                requests[index] = search.send(decisions[index])
            except StopIteration as stop:
                results[index] = stop.value
                requests[index] = None
    return results


def trim_steps(codes, thresholds):
    """Threshold shift between each signed code and the next, in the units of thresholds."""
    codes = [int(code) for code in codes]
    thresholds = np.asarray(thresholds, dtype=float)
    if codes != list(range(codes[0], codes[0] + len(codes))) or thresholds.shape != (len(codes),) or len(codes) < 2:
        raise MeasurementError("codes must be consecutive, one threshold each")
    if not np.all(np.isfinite(thresholds)):
        raise MeasurementError("thresholds must be finite")
    return np.diff(thresholds)


def reached_codes(codes, thresholds, span):
    """Signed codes that the trim search ends on for some untrimmed offset within +-span.

    An offset o is trimmed by the code whose shift brings o nearest to or just past zero, so these are the
    codes up to the first whose shift covers span, on each side.
    """
    codes = [int(code) for code in codes]
    thresholds = np.asarray(thresholds, dtype=float)
    if 0 not in codes or thresholds.shape != (len(codes),):
        raise MeasurementError("need the code 0 threshold and one threshold a code")
    zero = thresholds[codes.index(0)]
    reached = [0]
    for side in (1, -1):
        code = side
        while code in codes:
            reached.append(code)
            if side * (thresholds[codes.index(code)] - zero) >= span:
                break
            code += side
    return sorted(reached)


# a code within this many of code 0 that moves the threshold the wrong way stops the sweep
START_CODES = 2


def coded(code, search):
    """A threshold search whose trials are all taken at one trim code."""
    try:
        level = next(search)
        while True:
            decision = yield code, level
            level = search.send(decision)
    except StopIteration as stop:
        return stop.value
    except MeasurementError as error:
        raise MeasurementError(f"code {signed(code):+d}: {error}") from error


def sweep(bracket=6.4e-3, predicted=0.2e-3, resolution=5e-5):
    """Threshold of every signed code, outward from code 0.

    A code with one bit set is bracketed above its neighbour's threshold. Any other code is bracketed
    around its neighbour's threshold plus the step measured at the last code with the same carry.
    Returns the thresholds found and the first code that moved the threshold the wrong way, if any.
    """
    levels = {0: (yield from coded(word(0, 0), threshold_search(-bracket, bracket, resolution)))}
    wrong = None
    for side in (1, -1):
        for magnitude in range(1, FULL + 1):
            code = side * magnitude
            previous = levels[code - side]
            lowest = magnitude & -magnitude
            if magnitude != lowest:
                earlier = magnitude - 2 * lowest
                guess = previous + levels[side * earlier] - levels[side * (earlier - 1)]
                low, high = guess - predicted, guess + predicted
            else:
                low, high = (previous, previous + bracket) if side > 0 else (previous - bracket, previous)
            level = yield from coded(word(int(side > 0), magnitude), threshold_search(low, high, resolution))
            levels[code] = level
            if side * (level - previous) <= 0:
                wrong = wrong if wrong is not None else code
                if magnitude <= START_CODES:
                    return levels, code
    return levels, wrong


def searched(offset, zero, span=0.2, resolution=2e-4):
    """The trim search run with the decisions of a slice whose threshold lies offset beyond its own, then the
    threshold at the code it ends on. Returns that code and the offset left."""
    state = TrimSearch()
    while not state.done:
        decision = yield state.code, zero - offset
        state.feed(decision)
    level = yield from coded(state.code, threshold_search(zero - span, zero + span, resolution))
    return state.code, offset + level - zero


def decisions_of(search):
    """Adapts a generator that yields (code, level) and wants decisions to lockstep, which sends the
    decision alone; the code travels with the level."""
    request = next(search)
    try:
        while True:
            decision = yield request
            request = search.send(decision)
    except StopIteration as stop:
        return stop.value
