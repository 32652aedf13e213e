import json
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench
from sorrel.array import ArrayBench, bisect_brackets, parallel_bisect, parallel_search
from sorrel.measure import MeasurementError, inl_dnl, worst
from sorrel.model import model_levels, slice_run, trim_shift, write_match_parameters
from sorrel.search import signed
from sorrel.spice import SimulationError

# Levels are found to 1 mV (0.02 LSB), a tenth of the 0.2 LSB INL limit. The search
# leaves each comparator at or up to one trim step above its own pair, so that bracket is narrower;
# on the neighbour pair it spans the 15 mV limit on both sides. A bracket that misses is moved.
RESOLUTION = 1e-3
BRACKETS = {15: (6e-3, 10e-3), 0: (16e-3, 16e-3)}

# The model's weights come from a slice run at the slice benches' time step (at the array's, a
# threshold moves by 1.2 mV on average), each bit to 0.5 mV. Each comparator's code +0 threshold
# is then bisected in the array to 0.5 mV from a bracket that its search code predicts: the search
# left it at most a step above its taps, so its offset lies within a step of minus its trim. The
# offset at the neighbour pair follows, since it moves by several mV at ss_cold.
WEIGHT_RESOLUTION = 5e-4
OFFSET_BRACKET = (-4e-3, 8e-3)
OFFSET_RESOLUTION = 5e-4
# the offset at the neighbour pair, from a bracket around the one at the own pair
NEIGHBOUR_BRACKET = 4e-3


def main():
    corner = bench.Corner.from_environment()

    # the slice run ends before the array loads, so that the two never hold memory at once
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        weights_run = pool.submit(slice_run, corner, corner.vdd, None, WEIGHT_RESOLUTION).result()
    print(f"# slice weights: {weights_run['cycles']} cycles, {weights_run['cpu']:.0f} CPU-s", file=sys.stderr)

    array = ArrayBench(corner, stop_cycles=100, reltol=bench.RELTOL_LEVELS)
    try:
        codes = parallel_search(array)
        array.set_trims(codes)
        found = {pointer: parallel_bisect(array, pointer, *BRACKETS[pointer], RESOLUTION) for pointer in (15, 0)}
        array.set_trims([0] * bench.COMPARATORS)
        predicted = {k: -trim_shift(weights_run["weights"], bench.own_threshold(k), code) for k, code in enumerate(codes)}
        brackets = {k: (bench.ideal_threshold(bench.own_threshold(k)) + offset + OFFSET_BRACKET[0],
                        bench.ideal_threshold(bench.own_threshold(k)) + offset + OFFSET_BRACKET[1]) for k, offset in predicted.items()}
        zeros = bisect_brackets(array, [0] * bench.COMPARATORS, [0] * bench.COMPARATORS, brackets, OFFSET_RESOLUTION)
        offsets = [zeros[k] - bench.ideal_threshold(bench.own_threshold(k)) for k in range(bench.COMPARATORS)]
        neighbours = [max(k - 1, 0) for k in range(bench.COMPARATORS)]
        brackets = {k: (bench.ideal_threshold(j) + offsets[k] - NEIGHBOUR_BRACKET, bench.ideal_threshold(j) + offsets[k] + NEIGHBOUR_BRACKET)
                    for k, j in enumerate(neighbours)}
        levels = bisect_brackets(array, [0] * bench.COMPARATORS, [1] * bench.COMPARATORS, brackets, OFFSET_RESOLUTION)
        neighbour_offsets = [levels[k] - bench.ideal_threshold(j) for k, j in enumerate(neighbours)]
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

    # the model at the same trim codes, from this run's offsets and slice weights
    parameters = corner.folder / "model_match_parameters.txt"
    write_match_parameters(parameters, weights_run, offsets, neighbour_offsets)
    cases = [(row["pointer"], row["comparator"], codes[row["comparator"]]) for row in rows]
    modelled = model_levels(corner.folder, parameters, corner.vdd, cases)
    differences = []
    for row in rows:
        level = modelled[(row["pointer"], row["comparator"])]
        row["model_mv"] = level * 1e3
        differences.append(row["model_mv"] - row["level_mv"])
        print(f"# c={row['pointer']:2d} comparator {row['comparator']:2d} model {row['model_mv']:+8.2f} mV, "
              f"transistors {row['level_mv']:+8.2f} mV, difference {differences[-1]:+.2f} mV", file=sys.stderr)
    (corner.folder / "transitions.json").write_text(json.dumps(rows, indent=1))
    bench.figure("model_error_mv", abs(worst(differences)[0]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
