import sys
from pathlib import Path

from . import bench
from .bench import COMMON, PERIOD
from .search import bits
from .spice import Session, SimulationError

TAP_OHMS = 2000
TAP_FARADS_W = 22
READ_AFTER_RISE = 2.6e-9
LATE_READ = 4.8e-9


def slice_deck(corner, stop_cycles):
    """One slice serving threshold 7, its tap pins on the ladder's Thevenin resistance and decoupling."""
    vdd = corner.vdd
    kit = bench.kit_cells(["sky130_fd_sc_hd__buf_1"], corner.folder)
    lines = [f"* slice bench at {corner.name}"] + bench.includes(corner, [kit])
    lines += ["vavdd avdd 0 {vdd}", "vvss vss 0 0"]
    lines += bench.clock_source("vclk", "clk", vdd)
    lines += bench.driven("inp", "inp", COMMON, 50) + bench.driven("inn", "inn", COMMON, 50)
    for tap in ("ownp", "ownn", "nbrp", "nbrn"):
        lines += bench.driven(tap, tap, COMMON, TAP_OHMS)
        lines.append(f"xc{tap} {tap} vss sky130_fd_pr__cap_mim_m3_1 w={TAP_FARADS_W} l={TAP_FARADS_W} m=1")
    for node in ("cal", "nbr", "sign", "mag4", "mag3", "mag2", "mag1", "mag0"):
        lines += bench.driven(node, node, 0, 200)
    lines.append("xdut avdd vss clk inp inn ownp ownn nbrp nbrn cal nbr sign mag4 mag3 mag2 mag1 mag0 q slice")
    lines.append("xload q vss vss avdd avdd qload sky130_fd_sc_hd__buf_1")
    lines.append(".save v(q)")
    lines.append(f".tran 200p {bench.FIRST_RISE + stop_cycles * PERIOD:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


class SliceBench:
    def __init__(self, corner, stop_cycles):
        self.corner = corner
        deck = slice_deck(corner, stop_cycles)
        (Path(corner.folder) / "slice.sp").write_text(deck)
        self.session = Session(deck, log=Path(corner.folder) / "slice.log")
        self.cycle = -1
        self.levels = {}
        self.stop_cycles = stop_cycles
        self.late = False

    def set(self, node, value):
        if self.levels.get(node) != value:
            self.session.alter(f"v{node}", value)
            self.levels[node] = value

    def set_trim(self, code):
        for node, level in zip(("sign", "mag4", "mag3", "mag2", "mag1", "mag0"), bits(code)):
            self.set(node, self.corner.vdd * level)

    def decide(self, differential):
        """Decision of the next evaluation with the input at the given differential level.

        A decision still resolving after the falling edge is read again late in precharge. The input then
        changes too close to the next evaluation, so that evaluation is skipped.
        """
        self.set("inp", COMMON + differential / 2)
        self.set("inn", COMMON - differential / 2)
        self.cycle += 2 if self.late else 1
        if self.cycle >= self.stop_cycles:
            raise SimulationError(f"the slice bench ran out of its {self.stop_cycles} cycles")
        start = bench.FIRST_RISE + self.cycle * PERIOD
        self.session.run_until(start + READ_AFTER_RISE)
        self.late = not self.rail(self.session.value("q"))
        if self.late:
            self.session.run_until(start + LATE_READ)
        level = self.session.value("q")
        if not self.rail(level):
            print(f"# still resolving at cycle {self.cycle}: q = {level:.3f} V, read against half the supply", file=sys.stderr)
        return int(level > self.corner.vdd / 2)

    def rail(self, level):
        return abs(level - self.corner.vdd / 2) > 0.3 * self.corner.vdd

    def close(self):
        self.session.close()
