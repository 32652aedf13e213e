import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench
from sorrel.measure import MeasurementError, lockstep, threshold_search
from sorrel.search import word
from sorrel.slicebench import PairBench
from sorrel.spice import SimulationError

PAIR = 7
BRACKET = 0.064
# 0.5 mV against a sigma of about 15 mV
RESOLUTION = 5e-4


def main():
    corner = bench.Corner.from_environment()
    slice_bench = PairBench(corner, [PAIR], stop_cycles=40, name="offset")
    try:
        slice_bench.set_select(PAIR, 0, 0)
        slice_bench.set_trim(PAIR, word(0, 0))
        slice_bench.decide([0.0])
        [threshold] = lockstep([threshold_search(-BRACKET, BRACKET, RESOLUTION)], slice_bench.decide)
    finally:
        slice_bench.close()
    print(f"# {slice_bench.cycle + 1} cycles", file=sys.stderr)
    bench.figure("untrimmed_mv", threshold * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
