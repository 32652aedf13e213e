import math
import sys
import time
from pathlib import Path

from . import bench
from .bench import COMMON, COMPARATORS, PERIOD, REFN, REFP, ROOT
from .search import ENABLE_PINS, enables
from .spice import Session, SimulationError

CONTROL_OHMS = 200
INPUT_OHMS = 50
READ_AFTER_RISE = 2.6e-9
LATE_READ = 4.8e-9


def trim_nodes(k):
    return [pin.replace("_", f"{k}_", 1) for pin in ENABLE_PINS]


def array_ports():
    ports = ["avdd", "vss", "refp", "refn", "clk", "pd", "clk_dig"]
    ports += [node for k in range(COMPARATORS) for node in (f"inp{k}", f"inn{k}")]
    ports += [f"cal{k}" for k in range(COMPARATORS)] + [f"nbr{k}" for k in range(COMPARATORS)]
    ports += [node for k in range(COMPARATORS) for node in trim_nodes(k)]
    ports += [f"q{k}" for k in range(COMPARATORS)]
    return ports


def array_deck(corner, stop_cycles, reltol):
    """flash_array with a source a pin: every slice searched and bisected on its own input."""
    vdd = corner.vdd
    kit = bench.kit_cells(["sky130_fd_sc_hd__buf_1"], corner.folder)
    lines = [f"* flash_array bench at {corner.name}"]
    lines += bench.includes(corner, [kit, ROOT / "spice/flash_array.spice"], reltol)
    lines += ["vavdd avdd 0 {vdd}", "vvss vss 0 0"]
    lines += bench.driven("refp", "refp", REFP, 10) + bench.driven("refn", "refn", REFN, 10)
    lines += bench.clock_source("vclk", "clk", vdd)
    lines += bench.driven("pd", "pd", 0, CONTROL_OHMS)
    for k in range(COMPARATORS):
        lines += bench.driven(f"inp{k}", f"inp{k}", COMMON, INPUT_OHMS) + bench.driven(f"inn{k}", f"inn{k}", COMMON, INPUT_OHMS)
        lines += bench.driven(f"cal{k}", f"cal{k}", 0, CONTROL_OHMS) + bench.driven(f"nbr{k}", f"nbr{k}", 0, CONTROL_OHMS)
        lines += [line for node in trim_nodes(k) for line in bench.driven(node, node, vdd, CONTROL_OHMS)]
        lines.append(f"xload{k} q{k} vss vss avdd avdd qload{k} sky130_fd_sc_hd__buf_1")
    lines.append("xclkload clk_dig vss vss avdd avdd clk_dig_load sky130_fd_sc_hd__buf_1")
    lines.append("xarray " + " ".join(array_ports()) + " flash_array")
    lines.append(".save " + " ".join(f"v(q{k})" for k in range(COMPARATORS)))
    lines.append(".option klu")
    lines.append(f".tran 200p {bench.FIRST_RISE + stop_cycles * PERIOD:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def analog_deck(corner, stop_cycles, reltol):
    """flash4_analog with a source on every logic pin and one shared input.

    flash4_analog is the deck's first instance, as flash4 is in a flash4 deck, so its devices take
    the same mismatch draw as there: the draws follow the order in which devices are expanded.
    """
    from .levels import analog_ports

    vdd, dvdd = corner.vdd, corner.dvdd
    kit = bench.kit_cells(["sky130_fd_sc_hd__buf_1"], corner.folder)
    levels = [ROOT / f"spice/{name}.spice" for name in ("flash_array", "flash_core", "flash4_analog")]
    lines = [f"* flash4_analog bench at {corner.name}"] + bench.includes(corner, [kit] + levels, reltol)
    lines.append("xtop " + " ".join(analog_ports()) + " flash4_analog")
    lines += ["vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}", "vvss vss 0 0"]
    lines += bench.driven("refp", "refp", REFP, 10) + bench.driven("refn", "refn", REFN, 10)
    lines += bench.clock_source("vclk", "clk", dvdd)
    lines += bench.driven("pd", "pd", 0, CONTROL_OHMS)
    lines += bench.driven("inp", "inp", COMMON, INPUT_OHMS) + bench.driven("inn", "inn", COMMON, INPUT_OHMS)
    for k in range(COMPARATORS):
        lines += bench.driven(f"cal{k}", f"cal{k}", 0, CONTROL_OHMS) + bench.driven(f"nbr{k}", f"nbr{k}", 0, CONTROL_OHMS)
        lines += [line for node in trim_nodes(k) for line in bench.driven(node, node, dvdd, CONTROL_OHMS)]
        lines.append(f"xload{k} qd{k} vss vss dvdd dvdd qload{k} sky130_fd_sc_hd__buf_1")
    lines.append("xclkload clkd vss vss dvdd dvdd clkd_load sky130_fd_sc_hd__buf_1")
    lines.append(".save " + " ".join(f"v(qd{k})" for k in range(COMPARATORS)))
    lines.append(".option klu")
    lines.append(f".tran 200p {bench.FIRST_RISE + stop_cycles * PERIOD:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


class ArrayBench:
    """A running flash_array: controls and inputs are altered in precharge, decisions read after the falling edge.

    With analog, the circuit is flash4_analog (analog_deck), whose slices share one input.
    """

    def __init__(self, corner, stop_cycles, reltol, analog=False):
        self.corner = corner
        self.analog = analog
        self.outputs = [f"qd{k}" if analog else f"q{k}" for k in range(COMPARATORS)]
        deck = (analog_deck if analog else array_deck)(corner, stop_cycles, reltol)
        (Path(corner.folder) / ("analog.sp" if analog else "array.sp")).write_text(deck)
        started = time.monotonic()
        self.session = Session(deck, log=Path(corner.folder) / ("analog.log" if analog else "array.log"))
        self.clock = time.monotonic()
        print(f"# {'flash4_analog' if analog else 'flash_array'} loaded in {self.clock - started:.0f} s", file=sys.stderr, flush=True)
        self.cycle = -1
        self.levels = {}
        self.late = False

    def set(self, node, value):
        if self.levels.get(node) != value:
            self.session.alter(f"v{node}", value)
            self.levels[node] = value

    def set_logic(self, node, level):
        self.set(node, self.corner.vdd if level else 0.0)

    def set_trims(self, codes):
        for k, code in enumerate(codes):
            for node, level in zip(trim_nodes(k), enables(code)):
                self.set_logic(node, level)

    def set_selects(self, cal, nbr):
        for k in range(COMPARATORS):
            self.set_logic(f"cal{k}", cal[k])
            self.set_logic(f"nbr{k}", nbr[k])

    def set_shared_input(self, differential):
        if not self.analog:
            raise SimulationError("every slice of flash_array has an input of its own")
        self.set("inp", COMMON + differential / 2)
        self.set("inn", COMMON - differential / 2)

    def set_input(self, k, differential):
        if self.analog:
            raise SimulationError("the slices of flash4_analog share one input")
        self.set(f"inp{k}", COMMON + differential / 2)
        self.set(f"inn{k}", COMMON - differential / 2)

    def step(self):
        """One clock cycle with the values set now; returns the sixteen decisions.

        Decisions still resolving after the falling edge are read again late in precharge, and the
        evaluation after such a late read is skipped, because its inputs changed too close to it.
        """
        self.cycle += 2 if self.late else 1
        start = bench.FIRST_RISE + self.cycle * PERIOD
        self.session.run_until(start + READ_AFTER_RISE)
        now = time.monotonic()
        print(f"# cycle {self.cycle} after {now - self.clock:.1f} s", file=sys.stderr, flush=True)
        self.clock = now
        levels = self.levels_of_q()
        self.late = not all(self.rail(level) for level in levels)
        if self.late:
            self.session.run_until(start + LATE_READ)
            levels = self.levels_of_q()
        undecided = [k for k, level in enumerate(levels) if not self.rail(level)]
        if undecided:
            # a flop capturing q now would resolve it the same way; noiseless inputs at the exact
            # threshold can hold the latch this long
            print(f"# comparators {undecided} still resolving at cycle {self.cycle}, read against half the supply", file=sys.stderr)
        return [int(level > self.corner.vdd / 2) for level in levels]

    def settle(self, cycles=1):
        """Cycles whose decisions are not read, after power-up or a change of state."""
        for _ in range(cycles):
            self.cycle += 2 if self.late else 1
            self.late = False
            self.session.run_until(bench.FIRST_RISE + self.cycle * PERIOD + READ_AFTER_RISE)

    def levels_of_q(self):
        return [self.session.value(node) for node in self.outputs]

    def rail(self, level):
        return abs(level - self.corner.vdd / 2) > 0.3 * self.corner.vdd

    def close(self):
        self.session.close()


def parallel_search(array):
    """Every comparator searched at once on its own tap pair; returns the sixteen trim words."""
    from .search import TrimSearch

    array.set_selects([1] * COMPARATORS, [0] * COMPARATORS)
    array.set_trims([0] * COMPARATORS)
    array.settle(2)
    states = [TrimSearch() for _ in range(COMPARATORS)]
    while not all(state.done for state in states):
        array.set_trims([state.code for state in states])
        for state, decision in zip(states, array.step()):
            state.feed(decision)
    return [state.code for state in states]


def parallel_bisect(array, pointer, below, above, resolution, widenings=2):
    """Transition of every serving comparator under the pointer, all bisected at once.

    Each comparator starts from the bracket ideal - below to ideal + above. An end of the bracket is
    only tried once the bisection has left it untouched, and a transition found outside moves the
    bracket by its width, at most widenings times. Returns {comparator: differential input at its
    transition}.
    """
    cal, nbr = bench.selects(pointer)
    serving = {k: bench.served_threshold(k, pointer) for k in range(COMPARATORS) if bench.served_threshold(k, pointer) is not None}
    brackets = {k: (bench.ideal_threshold(j) - below, bench.ideal_threshold(j) + above) for k, j in serving.items()}
    return bisect_brackets(array, cal, nbr, brackets, resolution, widenings)


def bisect_brackets(array, cal, nbr, brackets, resolution, widenings=2):
    """Transitions of the comparators in brackets {comparator: (low, high)}, all bisected at once
    with the selects given, after one settling cycle."""
    array.set_selects(cal, nbr)
    widths = {k: high - low for k, (low, high) in brackets.items()}
    if not all(width > 0 for width in widths.values()) or resolution <= 0:
        raise SimulationError("bad bisection bracket")
    steps = max(1, math.ceil(math.log2(max(widths.values()) / resolution) - 1e-9))
    brackets = {k: Bracket(low, high) for k, (low, high) in brackets.items()}
    array.settle()

    def decide(levels):
        for k, level in levels.items():
            array.set_input(k, level)
        decided = array.step()
        return {k: decided[k] for k in levels}

    pending = set(brackets)
    for _ in range(widenings + 1):
        for _ in range(steps):
            middles = {k: brackets[k].middle for k in pending}
            for k, decision in decide(middles).items():
                brackets[k].narrow(decision)
        ends = {k: brackets[k].unchecked_end for k in pending if brackets[k].unchecked_end is not None}
        pending = set()
        if ends:
            for k, decision in decide(ends).items():
                if brackets[k].check_end(decision):
                    continue
                brackets[k].widen(widths[k])
                pending.add(k)
        if not pending:
            return {k: brackets[k].middle for k in brackets}
    far = ", ".join(f"{k} ({brackets[k].low * 1e3:+.1f} to {brackets[k].high * 1e3:+.1f} mV)" for k in sorted(pending))
    raise SimulationError(f"transitions of comparators {far} not found within {widenings} widenings of the bracket")


class Bracket:
    """Bisection bracket of one transition: decision 0 at low, 1 at high, each end either tried or not."""

    def __init__(self, low, high):
        self.low, self.high = low, high
        self.low_known = self.high_known = False

    @property
    def middle(self):
        return 0.5 * (self.low + self.high)

    def narrow(self, decision):
        if decision:
            self.high, self.high_known = self.middle, True
        else:
            self.low, self.low_known = self.middle, True

    @property
    def unchecked_end(self):
        """The end still to be tried; the bisection moves one end each step, so at most one is left."""
        if not self.low_known:
            return self.low
        if not self.high_known:
            return self.high
        return None

    def check_end(self, decision):
        """Record the decision at the unchecked end; False if the transition lies beyond it."""
        if not self.low_known:
            self.low_known = decision == 0
            return self.low_known
        self.high_known = decision == 1
        return self.high_known

    def widen(self, width):
        """Move the bracket by width past the end that failed its check."""
        if not self.low_known:
            self.low, self.high = self.low - width, self.low
            self.low_known, self.high_known = False, True
        else:
            self.low, self.high = self.high, self.high + width
            self.low_known, self.high_known = True, False
