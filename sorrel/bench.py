import atexit
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 5e-9
EDGE = 100e-12
FIRST_RISE = 2.5e-9
COMPARATORS = 16
THRESHOLDS = 15
LSB = 0.05
COMMON = 1.0
REFP, REFN = 1.2, 0.8

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    dvdd: float
    temp: float
    seed: str
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(key)]
        if missing:
            raise BenchError("run by signoff: " + ", ".join(missing) + " not set")
        atexit.register(report_cpu)
        vdd = float(os.environ["SIGNOFF_VDD"])
        return cls(os.environ["SIGNOFF_CORNER"], vdd, float(os.environ.get("SIGNOFF_DVDD", vdd)), float(os.environ["SIGNOFF_TEMP"]),
                   os.environ.get("SIGNOFF_SEED", ""), Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]))


def cpu_seconds():
    """CPU time of this process and of the finished processes it started, libngspice included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report_cpu():
    print(f"# cpu {cpu_seconds():.1f} s", file=sys.stderr, flush=True)


def ideal_threshold(j):
    return (j - 7) * LSB


def own_threshold(comparator):
    return min(comparator, THRESHOLDS - 1)


def served_threshold(comparator, pointer):
    """Threshold that a comparator serves under pointer c, or None while it is calibrated."""
    if comparator == pointer:
        return None
    return comparator if comparator < pointer else comparator - 1


def selects(pointer):
    cal = [int(i == pointer) for i in range(COMPARATORS)]
    nbr = [int(i > pointer) for i in range(COMPARATORS)]
    return cal, nbr


def kit_cells(names, folder):
    """The kit's transistor netlists of the named standard cells, written to one file in the run folder."""
    text = KIT_CELLS.read_text()
    parts = []
    for name in names:
        start = text.find(f".subckt {name} ")
        end = text.find(".ends", start)
        if start < 0 or end < 0:
            raise BenchError(f"{name} is not in {KIT_CELLS}")
        parts.append(text[start:end] + ".ends\n")
    path = Path(folder) / "kit_cells.spice"
    path.write_text("\n".join(parts))
    return path


# The time step's accuracy that each kind of figure needs. The benches that bisect a lone slice's
# threshold to 0.2 to 0.5 mV (trim, offset, decision) keep the header's reltol of 1e-4 (the [spice]
# options of signoff/*.toml): at 3e-4 the trim bench's thresholds moved by 1.2 mV on average and by
# up to 3.4 mV, where at 1e-4 a change of solver moved them by 0.2 mV on average and 0.8 mV at most.
# A transition level is found to 1 mV, and at 3e-4 the transitions bench at tt gave the same trim
# codes and every level within that 1 mV. Codes of flash4 and its currents need less: at 1e-3 the
# ramp, wake-up, pd and power benches gave the figures that doc/benches.rst compares with those at
# 1e-4. A later .option line overrides the header's.
RELTOL_LEVELS = 3e-4
RELTOL_CODES = 1e-3


def includes(corner, extra=(), reltol=None):
    """Header, cells and the project's hand-written levels, as .include lines, and a reltol of the bench's own."""
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{path}"' for path in extra]
    if reltol is not None:
        if not 1e-5 <= reltol <= 1e-3:
            raise BenchError(f"reltol {reltol} is outside 1e-5 to 1e-3")
        lines.append(f".option reltol={reltol:g}")
    return lines


def clock_source(name, node, vdd, delay=FIRST_RISE):
    return [f"{name} {node}_src 0 pulse(0 {vdd} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
            f"r{name} {node}_src {node} 50"]


def driven(name, node, value, resistance):
    """A DC bench source that reaches its node through a real source resistance."""
    return [f"v{name} {node}_src 0 dc {value:.6g}", f"r{name} {node}_src {node} {resistance}"]


def rise_time(cycle):
    return FIRST_RISE + cycle * PERIOD + EDGE / 2


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
