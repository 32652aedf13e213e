import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench
from sorrel.measure import MeasurementError, bisect
from sorrel.search import word
from sorrel.slicebench import SliceBench
from sorrel.spice import SimulationError

WINDOW = 0.2
RESOLUTION = 2e-5


def main():
    corner = bench.Corner.from_environment()
    slice_bench = SliceBench(corner, stop_cycles=30)
    try:
        slice_bench.set_trim(word(0, 0))
        slice_bench.decide(0.0)
        threshold = bisect(slice_bench.decide, -WINDOW, WINDOW, RESOLUTION)
    finally:
        slice_bench.close()
    bench.figure("untrimmed_mv", threshold * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
