import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench
from sorrel.measure import MeasurementError, bisect, worst_residual
from sorrel.search import FULL, word
from sorrel.slicebench import SliceBench
from sorrel.spice import SimulationError

RANGE_MV = 80.0
WINDOW = 0.16
RESOLUTION = 2e-5


def main():
    corner = bench.Corner.from_environment()
    codes = [word(0 if m < 0 else 1, abs(m)) for m in range(-FULL, FULL + 1)]
    steps = math.ceil(math.log2(2 * WINDOW / RESOLUTION)) + 2
    slice_bench = SliceBench(corner, stop_cycles=3 * len(codes) * steps // 2 + 8)
    thresholds = []
    try:
        slice_bench.decide(0.0)
        for code in codes:
            slice_bench.set_trim(code)
            slice_bench.decide(0.0)
            thresholds.append(bisect(slice_bench.decide, -WINDOW, WINDOW, RESOLUTION) * 1e3)
    finally:
        slice_bench.close()

    # magnitude m on sign 0 is trim -m, so the list runs from -31 to +31
    signed_codes = list(range(-FULL, FULL + 1))
    widths = [high - low for low, high in zip(thresholds, thresholds[1:])]
    (corner.folder / "trim.json").write_text(json.dumps({"codes": signed_codes, "threshold_mv": thresholds}))
    falling = [signed_codes[k + 1] for k, width in enumerate(widths) if width <= 0]
    zero = thresholds[FULL]
    print(f"# widest step {max(widths):.3f} mV, narrowest {min(widths):.3f} mV, "
          f"reach {thresholds[0] - zero:+.1f} / {thresholds[-1] - zero:+.1f} mV, falling at {falling or 'no code'}", file=sys.stderr)
    bench.figure("residual_mv", worst_residual(signed_codes, thresholds, RANGE_MV, 0.05))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
