import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench, top
from sorrel.measure import MeasurementError
from sorrel.search import word
from sorrel.spice import SimulationError

INPUT = 0.325
ASLEEP = 5
AWAKE = 20
STABLE = 6
# release phases after the rising edge: mid-high, mid-low, just after the edge
PHASES = [1.25e-9, 3.75e-9, 0.3e-9]
FIRST = 8


def main():
    corner = bench.Corner.from_environment()
    windows, pd_changes, cycle = [], [], FIRST
    for phase in PHASES:
        down = bench.rise_time(cycle) + phase
        release = bench.rise_time(cycle + ASLEEP) + phase
        pd_changes += [(down, 1), (release, 0)]
        windows.append((cycle + ASLEEP, release))
        cycle += ASLEEP + AWAKE
    cycles = cycle + 1
    trims = [word(0, 0)] * bench.COMPARATORS
    deck = top.flash4_deck(corner, cycles, [(0.0, INPUT)], [], trims, pd_changes, title="power-down release")
    vectors = top.run_flash4(corner, deck, "wakeup")

    results = []
    for start, release in windows:
        reads = [bench.rise_time(start + k) - 0.3e-9 for k in range(1, AWAKE + 1)]
        codes = top.codes_at(vectors, reads, corner.dvdd)
        settled = codes[-1]
        if any(code != settled for code in codes[-STABLE:]):
            raise MeasurementError(f"no settled code in the last {STABLE} cycles after the release at {release:.4e} s: {codes}")
        if settled == 0:
            raise MeasurementError("the settled code is 0, the code held in power-down, so wake-up can't be seen")
        first = len(codes) - STABLE
        while first > 0 and codes[first - 1] == settled:
            first -= 1
        count = math.ceil((reads[first] - release) / bench.PERIOD)
        results.append({"release_s": release, "settled": settled, "cycles": count, "codes": codes})
    (corner.folder / "wakeup.json").write_text(json.dumps(results))
    for result in results:
        print(f"# release at {result['release_s'] * 1e9:.2f} ns: code {result['settled']} after {result['cycles']} cycles", file=sys.stderr)
    bench.figure("cycles", max(result["cycles"] for result in results))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
