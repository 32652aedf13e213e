import os
import re
from pathlib import Path

from . import bench
from .array import trim_nodes
from .bench import COMPARATORS, PERIOD, REFN, REFP, ROOT
from .search import bits
from .spice import SimulationError, read_raw, run_batch

LEVELS_SPICE = ["spice/flash_array.spice", "spice/flash_core.spice", "spice/flash4_analog.spice"]
KIT = ["sky130_fd_sc_hd__buf_1"]
IMAGE = ROOT / "build/logic/flash_cosim.vvp"


def flash4_ports():
    ports = ["avdd", "dvdd", "vss", "refp", "refn", "clk", "pd", "rst_n", "cal_en", "inp", "inn", "ptr3", "ptr2", "ptr1", "ptr0"]
    ports += [node for k in range(COMPARATORS) for node in trim_nodes(k)]
    return ports + ["dout3", "dout2", "dout1", "dout0"]


def flash4_levels(folder, vcd=False):
    """The hand-written levels, with the Icarus image linked into the run folder.

    ngspice lowers the case of a path given to d_cosim, so the image is reached by a short relative link.
    With vcd the logic writes flash_logic.vcd into the run folder.
    """
    if not IMAGE.exists():
        raise SimulationError(f"{IMAGE} is missing: run make first")
    link = Path(folder) / "flash_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE)
    text = (ROOT / "spice/flash4.spice").read_text()
    text = re.sub(r"\$\{?ROOT\}?/build/logic/flash_cosim\.vvp", "./flash_cosim.vvp", text)
    if '"./flash_cosim.vvp"' not in text:
        raise SimulationError("spice/flash4.spice does not name $ROOT/build/logic/flash_cosim.vvp")
    if vcd:
        text = text.replace('"./flash_cosim.vvp"', '"./flash_cosim.vvp" "+vcd"')
    path = Path(folder) / "flash4.spice"
    path.write_text(text)
    return [ROOT / level for level in LEVELS_SPICE] + [path]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {value:.6g}" for time, value in points) + ")"


def logic_steps(changes, vdd, initial):
    """PWL points of a logic pin that takes new levels at the given times, with 100 ps edges."""
    points, level = [(0.0, vdd * initial)], initial
    for time, new in changes:
        if new != level:
            points += [(time, vdd * level), (time + bench.EDGE, vdd * new)]
            level = new
    return points


def flash4_deck(corner, cycles, inputs, pointer_changes, trims, pd_changes=(), saves=(), title="flash4 bench", vcd=False):
    """flash4 with co-simulated logic. inputs is a list of (time, differential) points."""
    vdd, dvdd = corner.vdd, corner.dvdd
    kit = bench.kit_cells(KIT, corner.folder)
    lines = [f"* {title} at {corner.name}"] + bench.includes(corner, [kit] + flash4_levels(corner.folder, vcd))
    lines += ["vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}", "vvss vss 0 0"]
    lines += bench.driven("refp", "refp", REFP, 10) + bench.driven("refn", "refn", REFN, 10)
    lines += bench.clock_source("vclk", "clk", dvdd)
    lines += [f"vrst rst_n_src 0 {pwl([(0, 0), (3e-9, 0), (3.1e-9, dvdd)])}", "rrst rst_n_src rst_n 50"]
    lines += bench.driven("calen", "cal_en", dvdd, 50)
    lines += [f"vpd pd_src 0 {pwl(logic_steps(pd_changes, dvdd, 0))}", "rpd pd_src pd 50"]
    lines += [f"vinp inp_src 0 {pwl([(t, bench.COMMON + d / 2) for t, d in inputs])}", "rinp inp_src inp 50"]
    lines += [f"vinn inn_src 0 {pwl([(t, bench.COMMON - d / 2) for t, d in inputs])}", "rinn inn_src inn 50"]
    for bit in range(4):
        changes = [(time, (pointer >> bit) & 1) for time, pointer in pointer_changes]
        lines += [f"vptr{bit} ptr{bit}_src 0 {pwl(logic_steps(changes, dvdd, (15 >> bit) & 1))}", f"rptr{bit} ptr{bit}_src ptr{bit} 50"]
    for k, code in enumerate(trims):
        for node, level in zip(trim_nodes(k), bits(code)):
            lines += bench.driven(node, node, dvdd * level, 50)
    lines.append("xtop " + " ".join(flash4_ports()) + " flash4")
    lines += [f"cdout{b} dout{b} vss 5f" for b in range(4)]
    lines.append(".save " + " ".join([f"v(dout{b})" for b in range(4)] + list(saves)))
    lines.append(".option klu")
    lines.append(f".tran 200p {bench.FIRST_RISE + cycles * PERIOD:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_flash4(corner, deck, name="flash4"):
    folder = Path(corner.folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    text = path.read_text().replace(".end\n", f".control\nset num_threads=1\nrun\nwrite {raw.name}\n.endc\n.end\n")
    path.write_text(text)
    run_batch(path, folder, f"{name}.log", minutes=100)
    if not raw.exists():
        raise SimulationError(f"{name}: ngspice wrote no {raw.name}")
    return read_raw(raw)


def codes_at(vectors, times, vdd):
    """dout as a number at each of the given times; an output between the rails fails."""
    import numpy as np

    time = vectors["time"]
    found = []
    for instant in times:
        code = 0
        for b in range(4):
            level = float(np.interp(instant, time, waveform(vectors, f"v(dout{b})")))
            if abs(level - vdd / 2) < 0.3 * vdd:
                raise SimulationError(f"dout{b} between the rails at {instant:.4e} s: {level:.3f} V")
            code |= int(level > vdd / 2) << b
        found.append(code)
    return found


def waveform(vectors, name):
    """A saved vector by its deck name; a source current i(v) is stored as v#branch."""
    key = name.lower()
    if key.startswith("i(") and key not in vectors:
        key = key[2:-1] + "#branch"
    if key.startswith("v(") and key not in vectors:
        key = key[2:-1]
    if key not in vectors:
        raise SimulationError(f"no vector {name} in the raw file")
    return vectors[key]
