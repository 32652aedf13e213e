import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench, top
from sorrel.measure import MeasurementError
from sorrel.spice import SimulationError

INPUT = 0.325
# release phases after the rising edge: mid-low, then just after the edge; the first release, from
# the fully discharged ladder, has the phase that gave the longest wake-up at tt
PHASES = [3.75e-9, 0.3e-9]
# The deck starts in power-down, so the taps are fully discharged to refn at the first release. With
# the refp end open they discharge with a time constant of about 55 ns at tt, and the later
# power-downs of 12 cycles leave about a third of the ladder's charge. Power-down cycles cost a
# fraction of an awake cycle. Each release is followed by 12 awake cycles, enough for a wake-up of 8.
FIRST_RELEASE = 3
ASLEEP = 12
AWAKE = 12
STABLE = 4


def schedule():
    """pd edges and, for each release, its time and the rising edge it precedes."""
    changes, releases, cycle = [], [], FIRST_RELEASE
    for index, phase in enumerate(PHASES):
        if index:
            changes.append((bench.rise_time(cycle) + phase, 1))
            cycle += ASLEEP
        release = bench.rise_time(cycle) + phase
        changes.append((release, 0))
        releases.append((cycle, release))
        cycle += AWAKE
    return changes, releases, cycle + 1


def main():
    corner = bench.Corner.from_environment()
    pd_changes, releases, cycles = schedule()
    deck = top.flash4_deck(corner, cycles, [(0.0, INPUT)], pd_changes, title="power-down release", pd_initial=1)
    vectors = top.run_flash4(corner, deck, "wakeup", minutes=29)

    results = []
    for start, release in releases:
        reads = [bench.rise_time(start + k) - 0.3e-9 for k in range(1, AWAKE + 1)]
        codes = top.codes_at(vectors, reads, corner.dvdd)
        settled, first = top.wakeup_cycles(codes, STABLE, held=0)
        count = math.ceil((reads[first] - release) / bench.PERIOD)
        results.append({"release_s": release, "settled": settled, "cycles": count, "codes": codes})
    (corner.folder / "wakeup.json").write_text(json.dumps(results))
    for result in results:
        print(f"# release at {result['release_s'] * 1e9:.2f} ns: code {result['settled']} after {result['cycles']} cycles, "
              f"codes {result['codes']}", file=sys.stderr)
    if len({result["settled"] for result in results}) != 1:
        raise MeasurementError("the releases settled to different codes: " + ", ".join(str(result["settled"]) for result in results))
    bench.figure("cycles", max(result["cycles"] for result in results))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
