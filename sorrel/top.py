import re
import sys
from pathlib import Path

from . import bench
from .bench import COMPARATORS, PERIOD, REFN, REFP, ROOT
from . import levels
from .levels import bridge_ports, flash4_ports
from .logic import corner_delays
from .measure import MeasurementError, window_average
from .spice import SimulationError, read_raw, run_batch

LEVELS_SPICE = ["spice/flash_array.spice", "spice/flash_core.spice", "spice/flash4_analog.spice"]
KIT = ["sky130_fd_sc_hd__buf_1"]
IMAGE = ROOT / "build/logic/flash_cosim.vvp"
TRIM_FILE = "flash_trims.hex"
ARGS_FILE = "flash_cosim.args"
OPTIONS = {"trims", "trials", "vcd"}


# Outputs that switch a few hundred ps apart each need small analog steps of their own: with every
# port at its own delay a ramp at ss_cold took 4069 time points and 636 s against 3419 and 461 s.
OUTPUT_GROUPS = {"dout": ("dout",), "selects": ("cal", "nbr"), "plate enables": ("trim_b",)}


def output_group(port):
    """The group of a logic output port, by the name of its vector."""
    vector = port.split("[")[0]
    for group, vectors in OUTPUT_GROUPS.items():
        if vector in vectors:
            return group
    return None


def delay_parameters(delays):
    """.param lines that give each bridged node of spice/flash4.spice its routed delays (ns by port).

    Each input keeps its rising and falling delay. Every output of a group switches at the group's
    latest delay of either edge, so the slices get no select or plate enable earlier than the routed
    logic delivers it.
    """
    latest = {}
    for port, (rise, fall) in delays.items():
        group = output_group(port)
        if group:
            latest[group] = max(latest.get(group, 0.0), rise, fall)
    lines = []
    for node, port in bridge_ports().items():
        rise, fall = delays[port]
        group = output_group(port)
        if group:
            rise = fall = latest[group]
        names = levels.delay_parameters(node)
        lines.append(f".param {names[0]}={rise:.4f}n {names[1]}={fall:.4f}n")
    return lines


def flash4_levels(folder, options=(), corner_name="tt"):
    """The levels above the cells, with the Icarus image linked into the run folder.

    The bridge delays are those of the routed logic at the corner (logic/delays.tcl).

    ngspice lowers the case of a path given to d_cosim, so the image is reached by a short relative link.
    The wrapper's simulation-only options go into flash_cosim.args in the run folder, because ngspice
    45 can crash while it reads a d_cosim sim_args list of more than one string.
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
    unknown = set(options) - OPTIONS
    if unknown:
        raise SimulationError(f"the co-simulation wrapper has no option {sorted(unknown)}")
    (Path(folder) / ARGS_FILE).write_text("".join(f"{option}\n" for option in options))
    path = Path(folder) / "flash4.spice"
    parameters = delay_parameters(corner_delays(corner_name))
    path.write_text(f"* bridge delays of the routed logic at {corner_name}\n" + "\n".join(parameters) + "\n\n" + text)
    return [ROOT / level for level in LEVELS_SPICE] + [path]


def write_trims(folder, words):
    """The trim words that the co-simulation wrapper stores in the logic after reset, comparator 0 first."""
    words = [int(word) for word in words]
    if len(words) != COMPARATORS or any(not 0 <= word < 64 for word in words):
        raise SimulationError(f"sixteen six-bit trim words are needed: {words}")
    (Path(folder) / TRIM_FILE).write_text("".join(f"{word:02x}\n" for word in words))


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


def flash4_deck(corner, cycles, inputs, pd_changes=(), saves=(), title="flash4 bench", vcd=False, xtrtol=7, pd_initial=0,
                sine=None, reltol=bench.RELTOL_CODES, trims=None, options=()):
    """flash4 with co-simulated logic.

    inputs is a list of (time, differential) points; sine, where given, is (differential amplitude,
    frequency) and replaces them. trims, where given, are sixteen words that the co-simulation wrapper
    stores in the logic's trim registers after reset.
    """
    vdd, dvdd = corner.vdd, corner.dvdd
    options = list(options) + (["vcd"] if vcd else [])
    if trims is not None:
        write_trims(corner.folder, trims)
        options.append("trims")
    kit = bench.kit_cells(KIT, corner.folder)
    lines = [f"* {title} at {corner.name}"] + bench.includes(corner, [kit] + flash4_levels(corner.folder, options, corner.name), reltol)
    # flash4 comes first, so that its devices draw the mismatch that analog_deck gives them
    lines.append("xtop " + " ".join(flash4_ports()) + " flash4")
    lines += ["vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}", "vvss vss 0 0"]
    lines += bench.driven("refp", "refp", REFP, 10) + bench.driven("refn", "refn", REFN, 10)
    lines += bench.clock_source("vclk", "clk", dvdd)
    lines += [f"vrst rst_n_src 0 {pwl([(0, 0), (3e-9, 0), (3.1e-9, dvdd)])}", "rrst rst_n_src rst_n 50"]
    lines += bench.driven("calen", "cal_en", dvdd, 50)
    lines += [f"vpd pd_src 0 {pwl(logic_steps(pd_changes, dvdd, pd_initial))}", "rpd pd_src pd 50"]
    if sine:
        # a sine source sets no breakpoints, where a fine PWL would force time points every few hundred ps
        amplitude, frequency = sine
        lines += [f"vinp inp_src 0 sin({bench.COMMON} {amplitude / 2:.6g} {frequency:.6g})", "rinp inp_src inp 50"]
        lines += [f"vinn inn_src 0 sin({bench.COMMON} {-amplitude / 2:.6g} {frequency:.6g})", "rinn inn_src inn 50"]
    else:
        lines += [f"vinp inp_src 0 {pwl([(t, bench.COMMON + d / 2) for t, d in inputs])}", "rinp inp_src inp 50"]
        lines += [f"vinn inn_src 0 {pwl([(t, bench.COMMON - d / 2) for t, d in inputs])}", "rinn inn_src inn 50"]
    lines += [f"cdout{b} dout{b} vss 5f" for b in range(4)]
    lines.append(".save " + " ".join([f"v(dout{b})" for b in range(4)] + list(saves)))
    lines.append(".option klu")
    if xtrtol:
        # ngspice sets trtol to 1 for the whole circuit once an XSPICE device is present, which
        # doubles the time points of the transistors. With 7 it rejects more steps after the logic
        # has run past them, and run_batch accepts the shim's reversals of up to 50 ps.
        lines.append(f".option xtrtol={xtrtol}")
    lines.append(f".tran 200p {bench.FIRST_RISE + cycles * PERIOD:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_flash4(corner, deck, name="flash4", minutes=25):
    folder = Path(corner.folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    text = path.read_text().replace(".end\n", f".control\nset num_threads=1\nrun\nwrite {raw.name}\nrusage all\n.endc\n.end\n")
    path.write_text(text)
    log = run_batch(path, folder, f"{name}.log", minutes=minutes)
    if not raw.exists():
        raise SimulationError(f"{name}: ngspice wrote no {raw.name}")
    usage = analysis_usage(log)
    print(f"# {name}: {usage['seconds']:.1f} s of transient analysis, {usage['points']} time points", file=sys.stderr, flush=True)
    return read_raw(raw)


def analysis_usage(log):
    """Transient analysis time (s) and accepted time points from the 'rusage all' lines of a log."""
    seconds = re.findall(r"(?m)^Transient analysis time = (\S+)", log)
    points = re.findall(r"(?m)^Accepted timepoints = (\d+)", log)
    if not seconds or not points:
        raise SimulationError("the log holds no transient analysis time")
    return {"seconds": float(seconds[-1]), "points": int(points[-1])}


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


def wakeup_cycles(codes, stable, held=0):
    """Settled code of a record read once a cycle after a release, and the index of its first read.

    The settled code is the one of the last stable reads; the first read counted is the earliest one
    from which the code stays equal to it. A record that ends still moving, or that settles to the
    code held in power-down, fails.
    """
    codes = [int(code) for code in codes]
    if stable < 2 or len(codes) < stable:
        raise MeasurementError(f"{len(codes)} reads cannot show a code held for {stable}")
    settled = codes[-1]
    if any(code != settled for code in codes[-stable:]):
        raise MeasurementError(f"no code held over the last {stable} reads: {codes}")
    if settled == held:
        raise MeasurementError(f"the record settles to {held}, the code held in power-down, so the release can't be seen")
    first = len(codes) - stable
    while first > 0 and codes[first - 1] == settled:
        first -= 1
    if first == 0:
        raise MeasurementError(f"the first read already holds the settled code, so the power-down was not seen: {codes}")
    return settled, first


def settled_average(time, current, start, stop, absolute=50e-9, share=0.02):
    """Average of a current over a window whose two halves must agree, to absolute plus a share of it."""
    middle = 0.5 * (start + stop)
    whole = window_average(time, current, start, stop)
    first, second = window_average(time, current, start, middle), window_average(time, current, middle, stop)
    if abs(first - second) > absolute + share * abs(whole):
        raise MeasurementError(f"the current is still moving: {first * 1e6:.4f} uA, then {second * 1e6:.4f} uA")
    return whole
