import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench
from sorrel.array import ArrayBench, parallel_bisect, parallel_search
from sorrel.measure import MeasurementError, inl_dnl, worst
from sorrel.search import signed
from sorrel.spice import SimulationError

# Levels are found to 1 mV (0.02 LSB), a tenth of the 0.2 LSB INL limit. The search
# leaves each comparator at or up to one trim step above its own pair, so that bracket is narrower;
# on the neighbour pair it spans the 15 mV limit on both sides. A bracket that misses is moved.
RESOLUTION = 1e-3
BRACKETS = {15: (6e-3, 10e-3), 0: (16e-3, 16e-3)}


def main():
    corner = bench.Corner.from_environment()
    array = ArrayBench(corner, stop_cycles=100, reltol=bench.RELTOL_LEVELS)
    try:
        codes = parallel_search(array)
        array.set_trims(codes)
        found = {pointer: parallel_bisect(array, pointer, *BRACKETS[pointer], RESOLUTION) for pointer in (15, 0)}
    finally:
        array.close()

    rows, errors = [], []
    for pointer, levels in found.items():
        for comparator, level in sorted(levels.items()):
            threshold = bench.served_threshold(comparator, pointer)
            error = (level - bench.ideal_threshold(threshold)) / bench.LSB
            errors.append(error)
            rows.append({"pointer": pointer, "comparator": comparator, "threshold": threshold,
                         "trim": signed(codes[comparator]), "level_mv": level * 1e3, "error_lsb": error})
    (corner.folder / "transitions.json").write_text(json.dumps(rows, indent=1))
    for row in rows:
        print(f"# c={row['pointer']:2d} comparator {row['comparator']:2d} threshold {row['threshold']:2d} "
              f"trim {row['trim']:+3d} level {row['level_mv']:+8.2f} mV error {row['error_lsb']:+.3f} LSB", file=sys.stderr)
    bench.figure("error_lsb", abs(worst(errors)[0]))

    # end-point INL of the fifteen served thresholds in each rotation state
    inl = []
    for pointer, levels in found.items():
        ordered = [level for _, level in sorted((bench.served_threshold(k, pointer), level) for k, level in levels.items())]
        inl += list(inl_dnl(ordered)[0])
    bench.figure("inl_lsb", abs(worst(inl)[0]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
