import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench
from sorrel.measure import (START_CODES, MeasurementError, decisions_of, lockstep, reached_codes, searched,
                            sweep, trim_steps, worst_residual)
from sorrel.search import FULL, signed, word
from sorrel.slicebench import PairBench
from sorrel.spice import SimulationError

PAIRS = (0, 7, 14)
RANGE_MV = 80.0
# thresholds to 0.2 mV, a 25th of the 5 mV residual limit
RESOLUTION = 2e-4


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


def idle():
    return word(0, 0), 0.0


def main():
    corner = bench.Corner.from_environment()
    cycles = (2 * FULL + 1) * 10
    slice_bench = PairBench(corner, PAIRS, stop_cycles=cycles, name="trim")
    trials = Trials(slice_bench)
    try:
        # trials follow each other without a preset decision, since the threshold after a 0 and after a 1
        # differ by under 0.5 mV (decision bench)
        for pair in PAIRS:
            slice_bench.set_select(pair, 0, 0)
        results = lockstep([decisions_of(sweep(resolution=RESOLUTION)) for _ in PAIRS], trials, idle())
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
        bench.figure("wrong_way_codes", len(wrong))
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
    bench.figure("wrong_way_codes", len(wrong))
    if wrong:
        raise MeasurementError("the threshold falls at " + ", ".join(f"code {code:+d} of pair {pair}" for pair, code in wrong))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
