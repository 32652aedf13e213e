import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench, top
from sorrel.measure import MeasurementError, window_average
from sorrel.replay import ReplayError, read_events, replay
from sorrel.search import MAGNITUDE_BITS, signed
from sorrel.spice import SimulationError

# reset, the search of comparator 15, the walk to pointer 0, and the searches of 0 and 1
CYCLES = 82
INPUT = 0.125
ROTATION_CYCLES = 386
TYPICAL = bench.ROOT / "tests/cases/model_typical.txt"
ROTATION_SOURCES = ["rtl/flash_logic.sv", "rtl/flash_cosim.sv", "model/flash_model.sv", "benches/rotation_tb.sv"]
# the spread of the model's offsets for the rotation, near the untrimmed sigma of the offset bench
OFFSET_SIGMA_MV = 12.0


def transistors(corner):
    """Mismatches of the co-simulated sequencer against the Python search replaying its decisions, the
    stored words, and the average avdd current over the searches."""
    deck = top.flash4_deck(corner, CYCLES, [(0.0, INPUT)], saves=["i(vavdd)"], title="sequencer from reset", options=["trials"])
    vectors = top.run_flash4(corner, deck, "cosim", minutes=29)
    current = -window_average(vectors["time"], top.waveform(vectors, "i(vavdd)"), bench.rise_time(4), bench.rise_time(CYCLES - 1))
    log = corner.folder / "flash_trials.log"
    if not log.exists():
        raise SimulationError("the co-simulation wrote no flash_trials.log")
    events = read_events(log.read_text())
    completed, mismatches = replay(events)
    if completed[:3] != [15, 0, 1]:
        raise MeasurementError(f"the searches of comparators 15, 0 and 1 did not all end: {completed}")
    stored = {event[1]: event[2] for event in events if event[0] == "store"}
    return completed, mismatches, stored, current


def rotation_parameters(seed):
    """The typical model with seeded offsets and no decision noise, as text and as the model's cal-state terms."""
    draw = random.Random(seed)
    offsets = {k: draw.gauss(0.0, OFFSET_SIGMA_MV) for k in range(16)}
    lines, weights, supply = [], {}, None
    for line in TYPICAL.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            lines.append(line)
        elif words[0] == "offset_mv":
            k = int(words[1])
            lines.append(f"offset_mv {k} {offsets[k]:+.4f} {offsets[k]:+.4f}")
        elif words[0] == "noise_mv":
            lines.append("noise_mv 0 0")
        else:
            lines.append(line)
            if words[0] == "supply_v":
                supply = (float(words[1]), float(words[2]))
            elif words[0] == "weight_mv":
                weights[(int(words[1]), words[2], int(words[3]))] = (float(words[4]), float(words[5]))
    if supply is None or len(weights) != 3 * 2 * MAGNITUDE_BITS:
        raise bench.BenchError(f"{TYPICAL} lacks the supply or weight lines")
    return "\n".join(lines) + "\n", offsets, weights, supply


def model_decision(comparator, code, offsets, weights, supply, vdd=1.8):
    """q of a comparator calibrating on its own pair, by the model's equation with no noise.

    The threshold is its tap pair plus the offset plus the up array's units less the down array's, and
    the comparator sees its own tap pair, so q = 1 while offset + up - down is below zero.
    """
    def at_supply(low, high):
        return low + (vdd - supply[0]) / (supply[1] - supply[0]) * (high - low)

    def weight(side, bit):
        x = min(comparator, 14) - 7
        w0, w7, w14 = (at_supply(*weights[(pair, side, bit)]) for pair in (0, 7, 14))
        return w7 + (w14 - w0) / 14 * x + (w0 + w14 - 2 * w7) / 98 * x * x

    sign, magnitude = code >> MAGNITUDE_BITS, code & ((1 << MAGNITUDE_BITS) - 1)
    trim = sum(weight("up" if sign else "down", bit) for bit in range(MAGNITUDE_BITS) if magnitude >> bit & 1)
    level = offsets[comparator] + (trim if sign else -trim)
    return int(level < 0)


def model_rotation(folder, seed):
    """Mismatches of a whole rotation of the sequencer on the model against the Python search on the same offsets."""
    from sorrel.search import search

    text, offsets, weights, supply = rotation_parameters(seed)
    (folder / "rotation_parameters.txt").write_text(text)
    image = folder / "rotation_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(bench.ROOT / source) for source in ROTATION_SOURCES],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise SimulationError("iverilog failed on the rotation bench: " + (build.stdout + build.stderr)[-2000:])
    run = subprocess.run(["vvp", "-n", str(image), f"+cycles={ROTATION_CYCLES}"], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    (folder / "rotation.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^(error|fatal)", run.stdout + run.stderr):
        raise SimulationError("the rotation bench failed; see rotation.log")
    events = read_events((folder / "flash_trials.log").read_text())
    completed, _ = replay(events)
    if set(completed) != set(range(16)):
        raise MeasurementError(f"the rotation did not search every comparator once: {completed}")

    mismatches, trials = [], {}
    for event in events:
        if event[0] == "start":
            trials[event[1]] = []
        elif event[0] == "trial":
            trials[event[1]].append(event[2])
        else:
            comparator, stored = event[1], event[2]
            tried = []
            expected = search(lambda code: tried.append(code) or model_decision(comparator, code, offsets, weights, supply))
            if tried != trials[comparator] or stored != expected:
                mismatches.append(f"comparator {comparator}: trials {[signed(code) for code in trials[comparator]]} "
                                  f"stored {signed(stored):+d}, Python {[signed(code) for code in tried]} ending {signed(expected):+d}")
    return mismatches


def main():
    corner = bench.Corner.from_environment()
    seed = int(corner.seed or 1)
    completed, replayed, stored, current = transistors(corner)
    rotated = model_rotation(corner.folder, seed)
    (corner.folder / "cosim.json").write_text(json.dumps({"completed": completed, "replayed": replayed, "rotation": rotated,
                                                          "stored": {k: signed(word) for k, word in stored.items()}}))
    for line in replayed + rotated:
        print(f"# {line}", file=sys.stderr)
    print(f"# transistors: searches of {completed} replayed, {len(replayed)} mismatches; model rotation of seed {seed}: "
          f"{len(rotated)} mismatches", file=sys.stderr)
    bench.figure("code_mismatches", len(replayed) + len(rotated))
    # the searched words and the supply current during the searches show the sample's mismatch at work
    for k in (15, 0, 1):
        bench.figure(f"trim_{k}", signed(stored[k]))
    bench.figure("avdd_ma", current * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ReplayError, bench.BenchError) as error:
        bench.fail(str(error))
