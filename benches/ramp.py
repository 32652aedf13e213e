import json
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench, top
from sorrel.array import ArrayBench, parallel_search
from sorrel.measure import MeasurementError, code_errors, code_table
from sorrel.plots import draw_transfer
from sorrel.search import signed
from sorrel.spice import SimulationError

# 20 mV a cycle (2.5 samples a code), while the sequencer searches comparator 15 from reset, wraps to
# 0 and searches it, and moves on to 1
RAMP_START, RAMP_END = 3, 43
SPAN = 0.40
CYCLES = RAMP_END + 2


def plot(folder, levels, codes):
    draw_transfer(levels, codes, Path(folder) / "ramp.png")


def search(corner):
    # flash4_analog expanded first, so the searched slices carry the mismatch of the ramp's flash4
    array = ArrayBench(corner, stop_cycles=16, reltol=bench.RELTOL_CODES, analog=True)
    try:
        return parallel_search(array)
    finally:
        array.close()


def main():
    corner = bench.Corner.from_environment()
    # libngspice keeps the circuit's 2.3 GB after the session ends, so the search runs in its own process
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        trims = pool.submit(search, corner).result()
    print("# trims " + " ".join(f"{signed(code):+d}" for code in trims), file=sys.stderr, flush=True)

    start, end = bench.rise_time(RAMP_START), bench.rise_time(RAMP_END)
    inputs = [(0.0, -SPAN), (start, -SPAN), (end, SPAN)]
    deck = top.flash4_deck(corner, CYCLES, inputs, title="slow full-scale ramp", trims=trims)
    vectors = top.run_flash4(corner, deck, "ramp", minutes=29)

    # dout of the decision sampled at rising edge n is read just before rising edge n + 2
    samples = list(range(RAMP_START, RAMP_END + 1))
    codes = top.codes_at(vectors, [bench.rise_time(n + 2) - 0.3e-9 for n in samples], corner.dvdd)
    levels = [-SPAN + 2 * SPAN * (n - RAMP_START) / (RAMP_END - RAMP_START) if n < RAMP_END else SPAN for n in samples]
    table = code_table(codes)
    (corner.folder / "ramp.json").write_text(json.dumps({"trims": [signed(code) for code in trims], "levels": levels, "codes": codes}))
    for code, first, length in table:
        print(f"# code {code:2d} from {levels[first] * 1e3:+7.1f} mV for {length} cycles", file=sys.stderr)
    plot(corner.folder, levels, codes)
    bench.figure("code_errors", code_errors(codes))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
