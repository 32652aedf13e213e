import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench
from sorrel.measure import (MeasurementError, lockstep, reached_codes, threshold_search, trim_steps,
                            worst_residual)
from sorrel.search import FULL, TrimSearch, signed, word
from sorrel.slicebench import PairBench
from sorrel.spice import SimulationError

PAIRS = (0, 7, 14)
RANGE_MV = 80.0
BRACKET = 6.4e-3
PREDICTED = 0.2e-3
RESOLUTION = 5e-5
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


def sweep():
    """Threshold of every signed code, outward from code 0.

    A code with one bit set is bracketed above its neighbour's threshold, and any other code is bracketed
    around the sum of its bits' measured shifts. Returns the thresholds found and the first code that
    moved the threshold the wrong way, if any.
    """
    levels = {0: (yield from coded(word(0, 0), threshold_search(-BRACKET, BRACKET, RESOLUTION)))}
    wrong = None
    for side in (1, -1):
        for magnitude in range(1, FULL + 1):
            code = side * magnitude
            previous = levels[code - side]
            rest = magnitude & (magnitude - 1)
            if rest:
                guess = levels[side * rest] + levels[side * (magnitude - rest)] - levels[0]
                low, high = guess - PREDICTED, guess + PREDICTED
            else:
                low, high = (previous, previous + BRACKET) if side > 0 else (previous - BRACKET, previous)
            level = yield from coded(word(int(side > 0), magnitude), threshold_search(low, high, RESOLUTION))
            levels[code] = level
            if side * (level - previous) <= 0:
                wrong = wrong if wrong is not None else code
                if magnitude <= START_CODES:
                    return levels, code
    return levels, wrong


def searched(offset, zero):
    """The trim search run with the decisions of a slice whose threshold lies offset beyond its own, then the
    threshold at the code it ends on. Returns that code and the offset left."""
    state = TrimSearch()
    while not state.done:
        decision = yield state.code, zero - offset
        state.feed(decision)
    level = yield from coded(state.code, threshold_search(zero - 0.2, zero + 0.2, 2e-4))
    return state.code, offset + level - zero


class Trials:
    """Sends each pair's (code, level) trial to the bench, and passes a decision back with its code."""

    def __init__(self, slice_bench):
        self.bench = slice_bench
        self.count = 0

    def __call__(self, trials):
        for pair, (code, _) in zip(self.bench.pairs, trials):
            self.bench.set_trim(pair, code)
        self.count += 1
        return self.bench.decide([level for _, level in trials])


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


def idle():
    return word(0, 0), 0.0


def main():
    corner = bench.Corner.from_environment()
    cycles = 2 * len(PAIRS) * (2 * FULL + 1) * 10
    slice_bench = PairBench(corner, PAIRS, stop_cycles=cycles, name="trim")
    trials = Trials(slice_bench)
    try:
        for pair in PAIRS:
            slice_bench.set_select(pair, 0, 0)
        results = lockstep([decisions_of(sweep()) for _ in PAIRS], trials, idle())
        wrong = [(pair, code) for pair, (_, code) in zip(PAIRS, results) if code is not None]
        early = [(pair, code) for pair, code in wrong if abs(code) <= START_CODES]
        if early:
            residuals = []
            for sign in (-1, 1):
                searches = [decisions_of(searched(sign * RANGE_MV * 1e-3, levels[0])) for levels, _ in results]
                residuals += lockstep(searches, trials, idle())
    finally:
        slice_bench.close()
    print(f"# {trials.count} trials, {slice_bench.cycle + 1} cycles", file=sys.stderr)

    if early:
        for pair, code in early:
            print(f"# pair {pair}: code {code:+d} moved the threshold the wrong way; sweep stopped", file=sys.stderr)
        for (sign, pair), (code, left) in zip([(s, p) for s in (-1, 1) for p in PAIRS], residuals):
            print(f"# pair {pair}: search from {sign * RANGE_MV:+.0f} mV ended at code {signed(code):+d}, "
                  f"leaving {left * 1e3:+.2f} mV", file=sys.stderr)
        bench.figure("residual_mv", max(abs(left) for _, left in residuals) * 1e3)
        return

    worst = 0.0
    record = {}
    for pair, (levels, _) in zip(PAIRS, results):
        codes = sorted(levels)
        thresholds = [levels[code] * 1e3 for code in codes]
        steps = trim_steps(codes, thresholds)
        judged = reached_codes(codes, thresholds, RANGE_MV)
        judged_steps = [steps[code + FULL - 1] for code in judged if code > codes[0]]
        residual = worst_residual(codes, thresholds, RANGE_MV, 0.05)
        zero = thresholds[FULL]
        record[pair] = {"codes": codes, "threshold_mv": thresholds, "residual_mv": residual}
        print(f"# pair {pair}: code 0 at {zero:+.2f} mV, reach {thresholds[0] - zero:+.1f} / {thresholds[-1] - zero:+.1f} mV, "
              f"judged codes {judged[0]:+d}..{judged[-1]:+d}, steps {min(judged_steps):.2f} to {max(judged_steps):.2f} mV "
              f"(all codes {min(steps):.2f} to {max(steps):.2f}), residual {residual:.2f} mV", file=sys.stderr)
        worst = max(worst, residual)
    (corner.folder / "trim.json").write_text(json.dumps(record))
    bench.figure("residual_mv", worst)
    if wrong:
        raise MeasurementError("the threshold falls at " + ", ".join(f"code {code:+d} of pair {pair}" for pair, code in wrong))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
