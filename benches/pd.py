import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench, logic, top
from sorrel.measure import MeasurementError, window_average
from sorrel.spice import SimulationError

ASLEEP_FROM = 4
# With the refp end open the taps discharge through refn with a time constant of about 55 ns at tt
# and 67 ns at ss_cold, and the ladder switch's drain junction draws from avdd while they fall
# (1.07 uA 25 ns after pd at tt, 0.04 uA 250 ns after pd at ss_cold). The current is taken from 50
# cycles (250 ns) after pd over 6 whole clock cycles with the clock running, and the two halves of
# the window must agree within 0.05 uA, 1 % of the limit.
AVERAGE_FROM = ASLEEP_FROM + 51
AVERAGE_CYCLES = 6
CYCLES = AVERAGE_FROM + AVERAGE_CYCLES + 1
SETTLED_UA = 0.05
TAP = "v(xtop.xanalog.xcore.xarray.tap15)"


def main():
    corner = bench.Corner.from_environment()
    pd_changes = [(bench.rise_time(ASLEEP_FROM) + 3.75e-9, 1)]
    saves = ["i(vavdd)", "i(vdvdd)", "i(vrefp)", "v(refn)", TAP]
    deck = top.flash4_deck(corner, CYCLES, [(0.0, 0.125)], pd_changes, saves, title="power-down current")
    vectors = top.run_flash4(corner, deck, "pd")
    start, stop = bench.rise_time(AVERAGE_FROM), bench.rise_time(AVERAGE_FROM + AVERAGE_CYCLES)

    def current_ua(source):
        return -1e6 * top.settled_average(vectors["time"], top.waveform(vectors, f"i({source})"), start, stop,
                                           absolute=SETTLED_UA * 1e-6)

    analog_ua, digital_ua = current_ua("vavdd"), current_ua("vdvdd")
    reference_ua = -1e6 * window_average(vectors["time"], top.waveform(vectors, "i(vrefp)"), start, stop)
    tap_mv = 1e3 * (np.interp(start, vectors["time"], top.waveform(vectors, TAP) - top.waveform(vectors, "v(refn)")))
    _, leakage_ua = logic.figures(corner.name, corner.folder)
    result = {"avdd_ua": analog_ua, "dvdd_ua": digital_ua, "refp_ua": reference_ua, "logic_leakage_ua": leakage_ua,
              "window_ns": [start * 1e9, stop * 1e9], "tap15_mv": tap_mv}
    (corner.folder / "pd.json").write_text(json.dumps(result))
    print(f"# average from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, pd at {pd_changes[0][0] * 1e9:.2f} ns, "
          f"tap 15 then {tap_mv:.2f} mV above refn", file=sys.stderr)
    print("# " + ", ".join(f"{key} {value:.4f}" for key, value in result.items() if key not in ("window_ns", "tap15_mv")), file=sys.stderr)
    bench.figure("current_ua", analog_ua + digital_ua + leakage_ua)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
