import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench, logic, top
from sorrel.measure import MeasurementError, window_average
from sorrel.spice import SimulationError

# one whole period of the sine, from reset with the sequencer searching comparator 15 and then 0
SINE_PERIOD_CYCLES = 20
AMPLITUDE = 0.35
AVERAGE_FROM = 6
CYCLES = AVERAGE_FROM + SINE_PERIOD_CYCLES + 1


def main():
    corner = bench.Corner.from_environment()
    saves = ["i(vavdd)", "i(vdvdd)", "i(vrefp)", "i(vrefn)", "i(vclk)", "v(clk_src)"]
    deck = top.flash4_deck(corner, CYCLES, [], saves=saves, title="power at 200 MS/s", vcd=True,
                           sine=(AMPLITUDE, 1 / (SINE_PERIOD_CYCLES * bench.PERIOD)))
    vectors = top.run_flash4(corner, deck, "power")
    start, stop = bench.rise_time(AVERAGE_FROM), bench.rise_time(AVERAGE_FROM + SINE_PERIOD_CYCLES)

    def delivered_mw(source, volts):
        power = -top.waveform(vectors, f"i({source})") * volts
        return 1e3 * window_average(vectors["time"], power, start, stop)

    parts = {
        "avdd_mw": delivered_mw("vavdd", corner.vdd),
        "dvdd_mw": delivered_mw("vdvdd", corner.dvdd),
        "references_mw": delivered_mw("vrefp", bench.REFP) + delivered_mw("vrefn", bench.REFN),
        "clock_pin_mw": delivered_mw("vclk", top.waveform(vectors, "v(clk_src)")),
    }
    vcd = corner.folder / "flash_logic.vcd"
    if not vcd.exists():
        raise bench.BenchError("the co-simulation wrote no flash_logic.vcd")
    parts["logic_mw"], _ = logic.figures(corner.name, corner.folder, vcd)
    (corner.folder / "power.json").write_text(json.dumps(parts))
    print("# " + ", ".join(f"{key} {value:.4f}" for key, value in parts.items()), file=sys.stderr)
    bench.figure("total_mw", sum(parts.values()))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
