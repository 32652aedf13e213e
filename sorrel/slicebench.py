import sys
from pathlib import Path

from . import bench
from .bench import COMMON, PERIOD, REFN, REFP
from .search import ENABLE_PINS, enables
from .spice import Session, SimulationError

CLOCK_EDGE = 150e-12
READ_AFTER_RISE = 2.6e-9
LATE_READ = 4.8e-9
CONTROLS = ("cal", "nbr") + ENABLE_PINS

# own and neighbour taps of the slice serving each threshold, as flash_array wires them
PAIR_TAPS = {
    0: ("tap1", "tap15", "tap1", "tap15"),
    7: ("tap8", "tap8", "tap7", "tap9"),
    14: ("tap15", "tap1", "tap14", "tap2"),
}


def pair_deck(corner, pairs, stop_cycles, supply=None, reltol=None):
    """One slice for each threshold pair, each on a ladder of its own, serving its own threshold.

    supply, where given, is the avdd of the deck in place of the corner's.
    """
    kit = bench.kit_cells(["sky130_fd_sc_hd__buf_1"], corner.folder)
    lines = [f"* slice pairs {' '.join(map(str, pairs))} at {corner.name}"] + bench.includes(corner, [kit], reltol)
    level = "{vdd}" if supply is None else f"{supply:g}"
    high = corner.vdd if supply is None else supply
    lines += [f"vavdd avdd 0 {level}", "vvss vss 0 0", f"vrefp refp_src 0 {REFP}", f"vrefn refn_src 0 {REFN}", "vpd pd 0 0"]
    lines.append(f"vclk clk_src 0 pulse(0 {level} {bench.FIRST_RISE:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                 f"{PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})")
    taps = " ".join(f"tap{k}_{{p}}" for k in range(1, 16))
    for pair in pairs:
        own_p, own_n, nbr_p, nbr_n = (f"{tap}_{pair}" for tap in PAIR_TAPS[pair])
        lines += [f"rrefp{pair} refp_src refp_{pair} 10", f"rrefn{pair} refn_src refn_{pair} 10",
                  f"xladder{pair} avdd vss refp_{pair} refn_{pair} pd {taps.format(p=pair)} ladder",
                  f"rclk{pair} clk_src clk_{pair} 50"]
        lines += bench.driven(f"inp{pair}", f"inp_{pair}", COMMON, 50) + bench.driven(f"inn{pair}", f"inn_{pair}", COMMON, 50)
        for node in CONTROLS:
            # trim +0 until the bench sets a code: every plate enable high
            lines += bench.driven(f"{node}{pair}", f"{node}_{pair}", high if node in ENABLE_PINS else 0, 200)
        lines.append(f"xslice{pair} avdd vss clk_{pair} inp_{pair} inn_{pair} {own_p} {own_n} {nbr_p} {nbr_n} "
                     + " ".join(f"{node}_{pair}" for node in CONTROLS) + f" q_{pair} slice")
        lines.append(f"xload{pair} q_{pair} vss vss avdd avdd qload_{pair} sky130_fd_sc_hd__buf_1")
    lines.append(".save " + " ".join(f"v(q_{pair})" for pair in pairs))
    # KLU factors the matrix of three slices and their ladders in about a third of the time of
    # ngspice's default solver, which cut the trim bench by 9 % at tt and 30 % at ss_cold
    lines.append(".option klu")
    lines.append(f".tran 200p {bench.FIRST_RISE + stop_cycles * PERIOD:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ideal(pair):
    """Differential threshold of a pair in volts: tap j+1 against tap 15-j, 25 mV a tap."""
    return bench.ideal_threshold(pair)


class PairBench:
    """Slices at several threshold pairs clocked together, one decision of each a cycle.

    Levels are given against the ideal threshold of each pair, in volts.
    """

    def __init__(self, corner, pairs, stop_cycles, name="pairs", supply=None, reltol=None):
        self.corner = corner
        self.pairs = list(pairs)
        self.vdd = corner.vdd if supply is None else supply
        deck = pair_deck(corner, self.pairs, stop_cycles, supply, reltol)
        (Path(corner.folder) / f"{name}.sp").write_text(deck)
        self.session = Session(deck, log=Path(corner.folder) / f"{name}.log")
        self.cycle = -1
        self.levels = {}
        self.stop_cycles = stop_cycles
        self.late = False

    def set(self, node, value):
        if self.levels.get(node) != value:
            self.session.alter(f"v{node}", value)
            self.levels[node] = value

    def set_trim(self, pair, code):
        for node, level in zip(ENABLE_PINS, enables(code)):
            self.set(f"{node}{pair}", self.vdd * level)

    def set_select(self, pair, cal, nbr):
        self.set(f"cal{pair}", self.vdd * cal)
        self.set(f"nbr{pair}", self.vdd * nbr)

    def decide(self, levels):
        """Decisions of the next evaluation, one for each pair, with the inputs at the given levels.

        A decision still resolving after the falling edge is read again late in precharge. The inputs then
        change too close to the next evaluation, so that evaluation is skipped.
        """
        if len(levels) != len(self.pairs):
            raise SimulationError(f"{len(levels)} levels for {len(self.pairs)} pairs")
        for pair, level in zip(self.pairs, levels):
            differential = ideal(pair) + level
            self.set(f"inp{pair}", COMMON + differential / 2)
            self.set(f"inn{pair}", COMMON - differential / 2)
        self.cycle += 2 if self.late else 1
        if self.cycle >= self.stop_cycles:
            raise SimulationError(f"the slice bench ran out of its {self.stop_cycles} cycles")
        start = bench.FIRST_RISE + self.cycle * PERIOD
        self.session.run_until(start + READ_AFTER_RISE)
        outputs = [self.session.value(f"q_{pair}") for pair in self.pairs]
        self.late = not all(self.rail(level) for level in outputs)
        if self.late:
            self.session.run_until(start + LATE_READ)
            outputs = [self.session.value(f"q_{pair}") for pair in self.pairs]
        for pair, level in zip(self.pairs, outputs):
            if not self.rail(level):
                print(f"# pair {pair} still resolving at cycle {self.cycle}: q = {level:.3f} V", file=sys.stderr)
        return [int(level > self.vdd / 2) for level in outputs]

    def rail(self, level):
        return abs(level - self.vdd / 2) > 0.3 * self.vdd

    def close(self):
        self.session.close()
