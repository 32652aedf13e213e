import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bench
from .bench import COMMON, COMPARATORS, PERIOD, REFN, REFP, ROOT
from .measure import MeasurementError, coded, decisions_of, lockstep, threshold_search
from .search import ENABLE_PINS, MAGNITUDE_BITS, bits, word
from .slicebench import CLOCK_EDGE, PairBench
from .spice import Session, SimulationError

SUPPLIES = (1.62, 1.98)
PAIRS = (0, 7, 14)
SIDES = ("up", "down")
MODEL = ROOT / "model" / "flash_model.sv"

# code +0 to 0.2 mV, as the trim bench, and each bit to 0.2 mV or 1 % of its shift. A bit's
# bracket is its shift predicted from the bit below and the binary weights, +-6 %, and the first
# bit's spans a unit of 1.5 to 7.5 mV; a bracket that misses is widened.
RESOLUTION = 2e-4
ZERO_BRACKET = 0.032
# a bisected threshold scatters by up to 0.8 mV with the path of the time steps, so a shift under
# 1 mV is no weight to build the model on
SMALLEST_SHIFT = 1e-3
FIRST_BIT = (1.5e-3, 7.5e-3)
SPREAD = 0.06
# overdrives of the two timed decisions
OVERDRIVES = (1e-3, 100e-3)
PRESET = 50e-3


def weight_search(finest=RESOLUTION):
    """Threshold of code +0, then the shift of each single bit of the up and the down array, as a
    generator of (code, level) trials. Code +0 is found to RESOLUTION, since every shift is taken
    from it, and each bit to finest or 1 % of its shift."""
    zero = yield from coded(word(0, 0), threshold_search(-ZERO_BRACKET, ZERO_BRACKET, RESOLUTION))
    weights = {}
    for side, sign in (("up", 1), ("down", -1)):
        shifts = []
        for bit in range(MAGNITUDE_BITS):
            if bit == 0 or shifts[-1] < SMALLEST_SHIFT:
                low, high = FIRST_BIT
            else:
                low, high = 2 * shifts[-1] * (1 - SPREAD), 2 * shifts[-1] * (1 + SPREAD)
            resolution = max(finest, 0.01 * low)
            code = word(int(sign > 0), 1 << bit)
            bracket = (zero + low, zero + high) if sign > 0 else (zero - high, zero - low)
            try:
                level = yield from coded(code, threshold_search(*bracket, resolution))
            except MeasurementError as error:
                # a bit far from twice the one before, as in a trim with a unit of the wrong size,
                # is searched again from a bracket around code +0 as wide as the zero search's
                print(f"# bit {bit} of the {side} array: {error}; searched again around code +0", file=sys.stderr, flush=True)
                level = yield from coded(code, threshold_search(zero - 2 * ZERO_BRACKET, zero + 2 * ZERO_BRACKET, resolution))
            shifts.append(sign * (level - zero))
            # Such a bit is kept in the model as measured, or as zero where it came out the wrong
            # way, so that a trim too weak to calibrate shows in the model's figures.
            if shifts[-1] < SMALLEST_SHIFT:
                print(f"# bit {bit} of the {side} array moves the threshold by {shifts[-1] * 1e3:+.2f} mV, under the "
                      f"{SMALLEST_SHIFT * 1e3:g} mV that a bisection can tell from scatter", file=sys.stderr, flush=True)
                shifts[-1] = max(shifts[-1], 0.0)
        weights[side] = shifts
    return zero, weights


def trim_shift(weights, pair, code):
    """Threshold shift of a six-bit trim word at a pair, as the model has it: each bit's weight is
    the parabola through its weights at pairs 0, 7 and 14."""
    sign, *magnitude = bits(code)
    side = "up" if sign else "down"
    x = pair - 7
    total = 0.0
    for bit, on in zip(range(MAGNITUDE_BITS - 1, -1, -1), magnitude):
        if on:
            w0, w7, w14 = (weights[p][side][bit] for p in PAIRS)
            total += w7 + (w14 - w0) / 14 * x + (w0 + w14 - 2 * w7) / 98 * x * x
    return total if sign else -total


class CodedTrials:
    """One (code, level) trial for each pair of a PairBench a call."""

    def __init__(self, slice_bench):
        self.bench = slice_bench

    def __call__(self, trials):
        for pair, (code, _) in zip(self.bench.pairs, trials):
            self.bench.set_trim(pair, code)
        return self.bench.decide([level for _, level in trials])


def crossing(time, values, level, after):
    """First time after `after` at which values cross level, interpolated."""
    index = np.nonzero(time > after)[0]
    if index.size == 0:
        raise MeasurementError("no waveform after the clock edge")
    start = index[0]
    above = values[start:] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise MeasurementError("q did not move after the clock edge")
    k = start + changes[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def slice_run(corner, supply, reltol=None, resolution=RESOLUTION):
    """Trim weights at the threshold 0, 7 and 14 pairs and the decision time, at one supply."""
    started = bench.cpu_seconds()
    name = f"slices_{supply:g}"
    slice_bench = PairBench(corner, PAIRS, stop_cycles=200, name=name, supply=supply, reltol=reltol)
    try:
        for pair in PAIRS:
            slice_bench.set_select(pair, 0, 0)
        found = lockstep([decisions_of(weight_search(resolution)) for _ in PAIRS], CodedTrials(slice_bench), (word(0, 0), 0.0))
        for pair in PAIRS:
            slice_bench.set_trim(pair, word(0, 0))

        # decision time, each after a decision the other way
        zeros = [zero for zero, _ in found]
        timed = []
        for overdrive in OVERDRIVES:
            for direction in (1, -1):
                slice_bench.decide([zero - direction * PRESET for zero in zeros])
                slice_bench.decide([zero + direction * overdrive for zero in zeros])
                timed.append((overdrive, direction, slice_bench.cycle))
        time = slice_bench.session.vector("time")
        delays = {overdrive: 0.0 for overdrive in OVERDRIVES}
        for overdrive, _, cycle in timed:
            edge = bench.FIRST_RISE + cycle * PERIOD + CLOCK_EDGE / 2
            for pair in PAIRS:
                moved = crossing(time, slice_bench.session.vector(f"q_{pair}"), supply / 2, edge) - edge
                delays[overdrive] = max(delays[overdrive], moved)
        cycles = slice_bench.cycle + 1
    finally:
        slice_bench.close()
    weights = {pair: shifts for pair, (_, shifts) in zip(PAIRS, found)}
    return {"supply": supply, "weights": weights, "zeros": dict(zip(PAIRS, zeros)), "delays": delays,
            "cycles": cycles, "cpu": bench.cpu_seconds() - started}


def row_deck(corner, stop_cycles, reltol):
    """Sixteen slices on one ladder, wired to its taps as in flash_array, each input on a source of its own.

    Every slice is at code +0 and serves its own threshold, or its neighbour's while the shared nbr
    source is high. The clock and nbr follow avdd, so that the supply can move within the run.
    """
    kit = bench.kit_cells(["sky130_fd_sc_hd__buf_1"], corner.folder)
    lines = [f"* sixteen slices on one ladder at {corner.name}"]
    lines += bench.includes(corner, [kit], reltol)
    lines += [f"vavdd avdd 0 {SUPPLIES[0]:g}", "vvss vss 0 0", "vpd pd 0 0"]
    lines += bench.driven("refp", "refp", REFP, 10) + bench.driven("refn", "refn", REFN, 10)
    lines += [f"vphase phase 0 pulse(0 1 {bench.FIRST_RISE:.4e} {bench.EDGE:.3e} {bench.EDGE:.3e} "
              f"{PERIOD / 2 - bench.EDGE:.4e} {PERIOD:.4e})",
              "bclk clk_src 0 v = v(avdd) * v(phase)", "rclk clk_src clk 50",
              "vneighbour neighbour 0 0", "bnbr nbr_src 0 v = v(avdd) * v(neighbour)"]
    taps = " ".join(f"tap{k}" for k in range(1, 16))
    lines.append(f"xladder avdd vss refp refn pd {taps} ladder")
    for k in range(COMPARATORS):
        own = min(k, 14)
        neighbour = max(k - 1, 0)
        own_taps = f"tap{own + 1} tap{15 - own}"
        neighbour_taps = f"tap{neighbour + 1} tap{15 - neighbour}"
        lines += bench.driven(f"inp{k}", f"inp{k}", COMMON, 50) + bench.driven(f"inn{k}", f"inn{k}", COMMON, 50)
        lines += [f"rcal{k} cal{k} vss 200", f"rnbr{k} nbr{k} nbr_src 200"]
        enable_nodes = [f"{pin}_{k}" for pin in ENABLE_PINS]
        lines += [f"r{node} {node} avdd 200" for node in enable_nodes]
        lines.append(f"xslice{k} avdd vss clk inp{k} inn{k} {own_taps} {neighbour_taps} cal{k} nbr{k} "
                     + " ".join(enable_nodes) + f" q{k} slice")
        lines.append(f"xload{k} q{k} vss vss avdd avdd qload{k} sky130_fd_sc_hd__buf_1")
    lines.append(".save " + " ".join(f"v(q{k})" for k in range(COMPARATORS)) + " " + " ".join(f"v(tap{k})" for k in range(1, 16)))
    lines.append(".option klu")
    lines.append(f".tran 200p {bench.FIRST_RISE + stop_cycles * PERIOD:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# Each offset only sets where its comparator's search ends within a trim step, and the offset's
# change over a rotation (about 5 mV of supply) is a small part of a step, so offsets to a few mV
# will do: the row runs at reltol = 1e-3, which moved flash_array's thresholds by up to 4.3 mV, at
# half the CPU of 3e-4.
ROW_RESOLUTION = 1e-3
ROW_BRACKET = 0.064
NEIGHBOUR_BRACKET = 0.008
ROW_RELTOL = 1e-3
ROW_SETTLING = 2


class RowBench:
    """The sixteen slices of row_deck, one decision of each a cycle, at the supply set last."""

    def __init__(self, corner, stop_cycles):
        deck = row_deck(corner, stop_cycles, ROW_RELTOL)
        (Path(corner.folder) / "row.sp").write_text(deck)
        self.session = Session(deck, log=Path(corner.folder) / "row.log")
        self.supply = SUPPLIES[0]
        self.neighbour = 0
        self.cycle = -1
        self.stop_cycles = stop_cycles

    def set_supply(self, supply, settling=ROW_SETTLING):
        self.session.alter("vavdd", supply)
        self.supply = supply
        self.cycle += settling

    def set_neighbour(self, neighbour, settling=1):
        self.session.alter("vneighbour", neighbour)
        self.neighbour = neighbour
        self.cycle += settling

    def threshold(self, k):
        return max(k - 1, 0) if self.neighbour else min(k, 14)

    def decide(self, levels):
        """Decisions at the given levels against each comparator's ideal threshold.

        A decision still resolving late in evaluation is read again in precharge, and the next
        evaluation is skipped, because its input changed too close to it.
        """
        self.cycle += 1
        if self.cycle + 1 >= self.stop_cycles:
            raise SimulationError(f"the row bench ran out of its {self.stop_cycles} cycles")
        for k, level in enumerate(levels):
            differential = bench.ideal_threshold(self.threshold(k)) + level
            self.session.alter(f"vinp{k}", COMMON + differential / 2)
            self.session.alter(f"vinn{k}", COMMON - differential / 2)
        start = bench.FIRST_RISE + self.cycle * PERIOD
        self.session.run_until(start + 2.6e-9)
        outputs = [self.session.value(f"q{k}") for k in range(COMPARATORS)]
        if not all(abs(level - self.supply / 2) > 0.3 * self.supply for level in outputs):
            self.session.run_until(start + 4.8e-9)
            outputs = [self.session.value(f"q{k}") for k in range(COMPARATORS)]
            self.cycle += 1
        return [int(level > self.supply / 2) for level in outputs]

    def taps(self):
        """Each tap's mean over the last cycle."""
        self.cycle += 1
        self.session.run_until(bench.FIRST_RISE + self.cycle * PERIOD + 2.6e-9)
        time = self.session.vector("time")
        window = time >= time[-1] - PERIOD
        span = time[window][-1] - time[window][0]
        return {k: float(np.trapezoid(self.session.vector(f"tap{k}")[window], time[window]) / span) for k in range(1, 16)}

    def close(self):
        self.session.close()


def row_run(corner):
    """Offset of every comparator at code +0 at its own pair and at its neighbour's, and the ladder's
    taps, at both supply ends. The neighbour pair is bracketed around the own pair's offset."""
    started = bench.cpu_seconds()
    row = RowBench(corner, stop_cycles=70)
    results = []
    try:
        for supply in SUPPLIES:
            row.set_supply(supply)
            row.set_neighbour(0)
            own = lockstep([threshold_search(-ROW_BRACKET, ROW_BRACKET, ROW_RESOLUTION) for _ in range(COMPARATORS)],
                           row.decide)
            taps = row.taps()
            row.set_neighbour(1)
            neighbour = lockstep([threshold_search(level - NEIGHBOUR_BRACKET, level + NEIGHBOUR_BRACKET, ROW_RESOLUTION)
                                  for level in own], row.decide)
            offsets = {}
            for name, pairs, found in (("offsets", [min(k, 14) for k in range(COMPARATORS)], own),
                                       ("neighbour_offsets", [max(k - 1, 0) for k in range(COMPARATORS)], neighbour)):
                offsets[name] = [bench.ideal_threshold(j) + level - (taps[j + 1] - taps[15 - j]) for j, level in zip(pairs, found)]
            results.append({"supply": supply, "taps": taps, **offsets})
        cycles = row.cycle + 1
    finally:
        row.close()
    return {"supplies": results, "cycles": cycles, "cpu": bench.cpu_seconds() - started}


def write_parameters(path, slices, rows, noise, source="this run's slice, row and noise runs"):
    """The model's parameter file from the slice and row runs at the two supply ends (low first)."""
    low, high = slices
    row_low, row_high = rows
    if len(noise) != 2 or not all(sigma >= 0 for sigma in noise):
        raise MeasurementError("need a noise figure at each supply end")
    if not (low["supply"] == row_low["supply"] < high["supply"] == row_high["supply"]):
        raise MeasurementError("the runs do not pair up at two supply ends")
    lines = [f"# flash_model parameters, written by sorrel/model.py from {source}",
             f"supply_v {low['supply']:g} {high['supply']:g}"]
    lines += [f"tap_v {k} {row_low['taps'][k]:.6f} {row_high['taps'][k]:.6f}" for k in range(1, 16)]
    lines += [f"offset_mv {k} {row_low['offsets'][k] * 1e3:+.3f} {row_high['offsets'][k] * 1e3:+.3f}" for k in range(COMPARATORS)]
    lines += [f"neighbour_offset_mv {k} {row_low['neighbour_offsets'][k] * 1e3:+.3f} {row_high['neighbour_offsets'][k] * 1e3:+.3f}"
              for k in range(COMPARATORS)]
    for pair in PAIRS:
        for side in SIDES:
            for bit in range(MAGNITUDE_BITS):
                a, b = low["weights"][pair][side][bit], high["weights"][pair][side][bit]
                if a < 0 or b < 0:
                    raise MeasurementError(f"bit {bit} of the {side} array moves the threshold {pair} pair the wrong way")
                lines.append(f"weight_mv {pair} {side} {bit} {a * 1e3:.3f} {b * 1e3:.3f}")
    for overdrive in OVERDRIVES:
        lines.append(f"decision_ns {overdrive * 1e3:g} {low['delays'][overdrive] * 1e9:.4f} {high['delays'][overdrive] * 1e9:.4f}")
    lines.append(f"noise_mv {noise[0] * 1e3:.3f} {noise[1] * 1e3:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def noise_decks(corner, supply):
    """The slice at the threshold 7 pair at the end of its integration, for .noise, and its transient.

    The .noise deck holds N1 and N2 at avdd - 0.3 V with sources, so that the latch can't regenerate
    and the inputs sit where they decide; its output is the difference of the two holding currents.
    The transient times the clock edge to N1 reaching that level with a balanced input.
    """
    kit = bench.kit_cells(["sky130_fd_sc_hd__buf_1"], corner.folder)
    common = bench.includes(corner, [kit])
    common += [f"vavdd avdd 0 {supply:g}", "vvss vss 0 0", "vpd pd 0 0"]
    common += bench.driven("refp", "refp", REFP, 10) + bench.driven("refn", "refn", REFN, 10)
    common.append("xladder avdd vss refp refn pd " + " ".join(f"tap{k}" for k in range(1, 16)) + " ladder")
    common += ["vcommon common 0 1.0", "einp inp_src common difference 0 0.5", "einn inn_src common difference 0 -0.5",
               "rinp inp_src inp 50", "rinn inn_src inn 50"]
    common += bench.driven("cal", "cal", 0, 200) + bench.driven("nbr", "nbr", 0, 200)
    common += [line for pin in ENABLE_PINS for line in bench.driven(pin, pin, supply, 200)]
    common.append("xslice avdd vss clk inp inn tap8 tap8 tap7 tap9 cal nbr " + " ".join(ENABLE_PINS) + " q slice")
    common.append("xload q vss vss avdd avdd qload sky130_fd_sc_hd__buf_1")

    hold = supply - 0.3
    noise = [f"* slice noise at the end of integration at {corner.name}, avdd {supply:g} V"] + common
    noise += [f"vclk clk 0 {supply:g}", "vdifference difference 0 dc 0 ac 1",
              f"vhold1 xslice.n1 hold1 0", f"vsource1 hold1 0 {hold:.4f}",
              f"vhold2 xslice.n2 hold2 0", f"vsource2 hold2 0 {hold:.4f}",
              "hcurrent1 output middle vhold1 1", "hcurrent2 middle 0 vhold2 -1",
              ".noise v(output) vdifference dec 20 1e7 1e10",
              ".control", "run", "setplot noise1", "print inoise_spectrum", ".endc", ".end"]
    clocked = [f"* slice integration time at {corner.name}, avdd {supply:g} V"] + common
    clocked += ["vdifference difference 0 0", f"vclk clk_src 0 pulse(0 {supply:g} 1n {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} 2.35n 5n)",
                "rclk clk_src clk 50", ".tran 2p 4n",
                f".meas tran edge when v(clk)={supply / 2:.4f} rise=1",
                f".meas tran settled when v(xslice.n1)={hold:.4f} fall=1",
                ".option klu", ".end"]
    return "\n".join(noise) + "\n", "\n".join(clocked) + "\n"


# the white part of the input-referred density, between the flicker corner and the roll-off
WHITE_BAND = (1e8, 1e9)


def noise_run(corner, supply):
    """Input-referred noise of a decision, the white density integrated over 1/(2 T)."""
    from .spice import run_batch

    started = bench.cpu_seconds()
    noise_deck, clocked_deck = noise_decks(corner, supply)
    folder = Path(corner.folder)
    text = run_batch(noise_deck, folder, f"noise_{supply:g}.log")
    values = re.findall(r"^\s*\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", text, re.M)
    if not values:
        raise MeasurementError("the .noise run printed no inoise_spectrum")
    frequency, density = np.array(values, dtype=float).T
    band = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if band.sum() < 5 or not np.all(np.isfinite(density[band])) or np.any(density[band] <= 0):
        raise MeasurementError("no white band in the noise density")
    white = float(np.sqrt(np.mean(density[band] ** 2)))

    (folder / f"integration_{supply:g}.sp").write_text(clocked_deck)
    text = run_batch(folder / f"integration_{supply:g}.sp", folder, f"integration_{supply:g}.log")
    found = dict(re.findall(r"(?m)^\s*(edge|settled)\s*=\s*([-+0-9.eE]+)", text))
    if set(found) != {"edge", "settled"}:
        raise MeasurementError("the integration time was not measured")
    integration = float(found["settled"]) - float(found["edge"])
    if not 0 < integration < 1e-9:
        raise MeasurementError(f"integration time {integration:.3e} s is not between 0 and 1 ns")
    return {"supply": supply, "density": white, "integration": integration,
            "sigma": white * math.sqrt(1 / (2 * integration)), "cpu": bench.cpu_seconds() - started}


TESTBENCH = ROOT / "benches" / "model_tb.sv"


def compile_model(folder, parameters, seed, logic):
    image = Path(folder) / "model_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", f'-DMODEL_PARAMETERS="{parameters}"', f"-DMODEL_SEED={int(seed)}",
                            "-o", str(image), str(MODEL), str(logic), str(TESTBENCH)],
                           capture_output=True, text=True, timeout=300)
    (Path(folder) / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        raise SimulationError("iverilog failed on the model and the logic: " + " | ".join((build.stdout + build.stderr).split("\n")[:5]))
    return image


def record(folder, image, name, samples, arguments):
    """dout of one record of the model testbench, one code a sample."""
    path = Path(folder) / f"{name}.txt"
    path.unlink(missing_ok=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+out={path}", f"+samples={samples}", *arguments], cwd=folder,
                         capture_output=True, text=True, timeout=1200)
    (Path(folder) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or f"{samples} samples written" not in run.stdout:
        raise SimulationError(f"the model testbench failed on the {name} record; see {name}.log")
    lines = path.read_text().split()
    if len(lines) != samples or not all(re.fullmatch(r"[01]{4}", line) for line in lines):
        raise SimulationError(f"the {name} record holds {len(lines)} samples or unknown codes")
    return np.array([int(line, 2) for line in lines])


LEVELS_TESTBENCH = ROOT / "benches" / "model_levels_tb.sv"


def write_match_parameters(path, weights_run, offsets, neighbour_offsets):
    """Parameters for comparing the model with one flash_array run at the corner's supply.

    Offsets are the array's code +0 thresholds against the ideal ones at the own and the neighbour
    pair, so the taps are ideal and the ladder's error at each pair sits in the offset. Everything is measured at one supply, so both
    ends of the file carry the same values. The transistor runs are noiseless, and so is the model here.
    """
    supply = weights_run["supply"]
    both = {"supply": supply, "weights": weights_run["weights"], "delays": weights_run["delays"]}
    taps = {k: REFN + (REFP - REFN) * k / 16 for k in range(1, 16)}
    rows = [{"supply": supply, "offsets": offsets, "neighbour_offsets": neighbour_offsets, "taps": taps}] * 2
    write_parameters(path, [both, dict(both, supply=supply + 0.1)], [rows[0], dict(rows[1], supply=supply + 0.1)], [0.0, 0.0],
                     "this run's slice weights and the array's code +0 thresholds, at one supply")


def model_levels(folder, parameters, vdd, cases):
    """The model's transition for each (pointer, comparator, trim word), bisected in Icarus."""
    folder = Path(folder)
    image = folder / "model_levels.vvp"
    build = subprocess.run(["iverilog", "-g2012", f'-DMODEL_PARAMETERS="{parameters}"', "-o", str(image), str(MODEL),
                            str(LEVELS_TESTBENCH)], capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise SimulationError("iverilog failed on the model: " + " | ".join((build.stdout + build.stderr).split("\n")[:5]))
    listing = folder / "model_cases.txt"
    listing.write_text("".join(f"{pointer} {comparator} {code}\n" for pointer, comparator, code in cases))
    run = subprocess.run(["vvp", "-n", str(image), f"+cases={listing}", f"+vdd={vdd}"], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    (folder / "model_levels.log").write_text(run.stdout + run.stderr)
    found = {(int(p), int(c)): float(mv) * 1e-3 for p, c, mv in re.findall(r"(?m)^level (\d+) (\d+) ([-+0-9.eE]+)$", run.stdout)}
    if run.returncode != 0 or f"model_levels_tb: {len(cases)} levels" not in run.stdout or len(found) != len(cases):
        raise SimulationError("the model's levels were not all found; see model_levels.log")
    return found
