import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import bench
from .measure import MeasurementError, inl_dnl

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (5, 3.2)


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=SIZE, dpi=100)


def read_json(path):
    if not path.exists():
        raise MeasurementError(f"{path} is missing: run the sign-off first")
    return json.loads(path.read_text())


def draw_transfer(levels, codes, path):
    """dout against the differential input at each sampling edge, with the ideal thresholds."""
    plot, axes = figure()
    axes.step([level * 1e3 for level in levels], codes, where="post", color="tab:blue")
    for j in range(bench.THRESHOLDS):
        axes.axvline(bench.ideal_threshold(j) * 1e3, color="0.85", lw=0.6, zorder=0)
    axes.set_xlabel("differential input at the sampling edge (mV)")
    axes.set_ylabel("dout")
    axes.set_yticks(range(0, 16, 3))
    plot.tight_layout()
    plot.savefig(path)


def transfer(run, out):
    record = read_json(run / "ramp/tt/ramp.json")
    draw_transfer(record["levels"], record["codes"], out / "transfer_tt.png")


def state_inl(rows):
    """End-point INL (LSB) of each rotation state, threshold by threshold, from the transitions bench's rows."""
    states = {}
    for row in rows:
        states.setdefault(row["pointer"], {})[row["threshold"]] = row["level_mv"] * 1e-3
    result = {}
    for pointer, levels in states.items():
        if sorted(levels) != list(range(bench.THRESHOLDS)):
            raise MeasurementError(f"rotation state {pointer} lacks thresholds: {sorted(levels)}")
        inl, dnl = inl_dnl([levels[j] for j in range(bench.THRESHOLDS)])
        result[pointer] = (list(inl), list(dnl))
    return result


def linearity(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    styles = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for corner in CORNERS:
        rows = read_json(run / f"transitions/{corner}_sample_1/transitions.json")
        for pointer, (inl, dnl) in sorted(state_inl(rows).items()):
            style = "-" if pointer == 15 else "--"
            label = f"{corner}, c = {pointer}"
            upper.plot(range(1, 16), inl, style, color=styles[corner], marker=".", label=label)
            lower.plot(range(1, 15), dnl, style, color=styles[corner], marker=".")
    upper.set_ylabel("INL (LSB)")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("transition")
    upper.legend(fontsize=6, ncol=3)
    for axes in (upper, lower):
        axes.axhline(0, color="0.6", lw=0.6)
    plot.tight_layout()
    plot.savefig(out / "linearity.png")


def trim_curves(run, out):
    plot, axes = figure()
    colours = {"0": "tab:blue", "7": "tab:orange", "14": "tab:green"}
    for corner, style in zip(CORNERS, ("-", ":", "--")):
        record = read_json(run / f"trim/{corner}/trim.json")
        for pair, curve in sorted(record.items(), key=lambda item: int(item[0])):
            zero = curve["threshold_mv"][curve["codes"].index(0)]
            axes.plot(curve["codes"], [level - zero for level in curve["threshold_mv"]], style, color=colours[pair],
                      lw=1, label=f"threshold {pair} pair, {corner}")
    axes.set_xlabel("signed trim code")
    axes.set_ylabel("threshold shift (mV)")
    axes.legend(fontsize=6, ncol=2)
    plot.tight_layout()
    plot.savefig(out / "trim_curves.png")


def spectrum(run, out):
    path = run / "model/tt_sample_1/sine.txt"
    if not path.exists():
        raise MeasurementError(f"{path} is missing: run the sign-off first")
    codes = np.array([int(line, 2) for line in path.read_text().split()], dtype=float)
    window = codes - codes.mean()
    power = np.abs(np.fft.rfft(window)) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) / len(codes) * 200.0
    plot, axes = figure()
    axes.plot(frequency, 10 * np.log10(np.maximum(power, 1e-14)), lw=0.5, color="tab:blue")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB below the carrier)")
    axes.set_ylim(-120, 5)
    plot.tight_layout()
    plot.savefig(out / "spectrum_tt.png")


PLOTS = {"transfer": transfer, "linearity": linearity, "trim": trim_curves, "spectrum": spectrum}


def main():
    parser = argparse.ArgumentParser(description="the datasheet's plots from a sign-off run's spec folder")
    parser.add_argument("run", type=Path, help="for example build/signoff/flash/spec")
    parser.add_argument("out", type=Path)
    parser.add_argument("--only", nargs="*", choices=sorted(PLOTS), default=sorted(PLOTS))
    arguments = parser.parse_args()
    failed = []
    for name in arguments.only:
        try:
            PLOTS[name](arguments.run, arguments.out)
            print(f"wrote the {name} plot", file=sys.stderr)
        except MeasurementError as error:
            failed.append(f"{name}: {error}")
    if failed:
        print("\n".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
