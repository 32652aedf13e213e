import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench, logic, top
from sorrel.measure import MeasurementError, window_average
from sorrel.search import word
from sorrel.spice import SimulationError

CYCLES = 20
ASLEEP_FROM = 4
AVERAGE_FROM = 12


def main():
    corner = bench.Corner.from_environment()
    pd_changes = [(bench.rise_time(ASLEEP_FROM) + 3.75e-9, 1)]
    saves = ["i(vavdd)", "i(vdvdd)", "i(vrefp)"]
    trims = [word(0, 0)] * bench.COMPARATORS
    deck = top.flash4_deck(corner, CYCLES, [(0.0, 0.125)], [], trims, pd_changes, saves, title="power-down current")
    vectors = top.run_flash4(corner, deck, "pd")
    start, stop = bench.rise_time(AVERAGE_FROM), bench.rise_time(CYCLES - 1)

    def current_ua(source):
        return -1e6 * window_average(vectors["time"], top.waveform(vectors, f"i({source})"), start, stop)

    analog_ua, digital_ua, reference_ua = current_ua("vavdd"), current_ua("vdvdd"), current_ua("vrefp")
    _, leakage_ua = logic.figures(corner.name, corner.folder)
    result = {"avdd_ua": analog_ua, "dvdd_ua": digital_ua, "refp_ua": reference_ua, "logic_leakage_ua": leakage_ua}
    (corner.folder / "pd.json").write_text(json.dumps(result))
    print("# " + ", ".join(f"{key} {value:.4f}" for key, value in result.items()), file=sys.stderr)
    bench.figure("current_ua", analog_ua + digital_ua + leakage_ua)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
