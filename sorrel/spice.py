import ctypes
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

LIBRARY = os.environ.get("SORREL_LIBNGSPICE", "/usr/local/lib/libngspice.so")

ERROR = re.compile(r"(?i)\berror\b|singular matrix|timestep too small|no such vector|could not find|unknown (sub)?circuit|aborted")


REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")

# largest co-simulation time reversal taken as harmless: half the logic's 100 ps input bridge
LARGEST_REVERSAL = 50e-12


class SimulationError(RuntimeError):
    pass


def split_reversals(lines):
    """Error lines less the small co-simulation time reversals, and the sizes of those in seconds.

    The Icarus shim of d_cosim reports a reversal when ngspice rejects a time step after the logic has
    run past it. The logic then waits for the analog time to catch up, so its events come late by the
    reversal. A reversal above LARGEST_REVERSAL, or one whose line can't be read, stays an error.
    """
    kept, sizes = [], []
    for line in lines:
        found = REVERSAL.search(line)
        size = float(found.group(1)) - float(found.group(2)) if found else None
        if size is not None and 0 < size <= LARGEST_REVERSAL:
            sizes.append(size)
        else:
            kept.append(line)
    return kept, sizes


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def init_lines():
    """The start-up lines that the ngspice binary reads from .spiceinit, which libngspice does not.

    Without ngbehavior=hsa the kit's models take over 200 s to load instead of about 10 s.
    """
    folder = os.environ.get("SPICE_USERINIT_DIR")
    path = Path(folder) / ".spiceinit" if folder else None
    lines = path.read_text().split("\n") if path and path.exists() else []
    lines = [line.strip() for line in lines if line.strip() and not line.strip().startswith("*")]
    for default in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
        if default.split("=")[0] not in " ".join(lines):
            lines.append(default)
    return lines


class Session:
    """One libngspice instance holding one loaded circuit whose transient is continued step by step.

    libngspice keeps global state, so a process holds one session at a time. A search that needs two
    circuits at once runs them in two processes.
    """

    _open = False

    def __init__(self, deck, log=None):
        if Session._open:
            raise SimulationError("a libngspice session is already open in this process")
        self.lines = []
        self.log = open(log, "a") if log else None
        self.exited = False
        self.lib = ctypes.CDLL(LIBRARY)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit), _BACKGROUND(lambda *_: 0))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, self._callbacks[3], None)
        Session._open = True
        for line in init_lines():
            self.command(line)
        self.time = 0.0
        self.started = False
        self.load(deck)

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        if self.lib.ngSpice_Command(text.encode()) != 0 or self.exited:
            raise SimulationError(f"ngspice refused '{text}'")
        said = self.lines[start:]
        bad = [line for line in said if ERROR.search(line) and "warning" not in line.lower()]
        if bad:
            raise SimulationError(f"ngspice, after '{text}': " + " | ".join(bad[:5]))
        return said

    def load(self, deck):
        text = Path(deck).read_text() if isinstance(deck, Path) else deck
        lines = [line for line in text.split("\n")]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        if self.lib.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice could not load the circuit")
        bad = [line for line in self.lines[start:] if ERROR.search(line) and "warning" not in line.lower()]
        if bad:
            raise SimulationError("loading the circuit: " + " | ".join(bad[:5]))

    def run_until(self, stop, overshoot=0.2e-9):
        """Continue the transient set up by the deck's .tran card to the first time point after stop.

        A 'stop when time = t' condition can be stepped over, so the condition is a crossing and the
        point reached is checked.
        """
        if stop <= self.time:
            raise SimulationError(f"run_until({stop}) is not after {self.time}")
        self.command("delete all")
        self.command(f"stop when time > {stop:.9e}")
        self.command("resume" if self.started else "run")
        self.started = True
        reached = self.value("time")
        if not stop <= reached <= stop + overshoot:
            raise SimulationError(f"the transient stopped at {reached:.6e} s, asked for {stop:.6e} s")
        self.time = reached

    def alter(self, device, value, parameter="dc"):
        self.command(f"alter {device} {parameter} = {value:.9g}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        data = info.contents
        if not data.realdata or data.length <= 0:
            raise SimulationError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(data.realdata, shape=(data.length,)).copy()

    def value(self, name):
        return float(self.vector(name)[-1])

    def close(self):
        try:
            self.lib.ngSpice_Command(b"quit")
        finally:
            Session._open = False
            if self.log:
                self.log.close()


# ngspice 45 can stop with a protection fault while it sets up a flash4 deck. Whether it does
# follows the lengths of strings it holds, not the circuit: the same deck crashed or ran with the
# run folder's path, the d_cosim sim_args and the length of HOME, which it only reads for its
# history file. A run killed by a signal before it wrote a line is therefore tried again under
# another deck name and with HOME of other lengths.
RETRY_HOMES = ("/tmp", "/tmp/ngspice-home", "/tmp/ngspice-home-of-another-length")


def run_batch(deck, folder, log_name="run.log", minutes=30):
    """Run a deck with the ngspice binary in batch mode; a nonzero exit or an error line fails."""
    folder = Path(folder)
    path = folder / "deck.sp" if not isinstance(deck, Path) else deck
    if not isinstance(deck, Path):
        path.write_text(deck)
    log = folder / log_name
    for attempt, home in enumerate((None,) + RETRY_HOMES):
        run, environment = path, None
        if home:
            run = path.with_name(f"{path.stem}_retry{attempt}{path.suffix}")
            run.write_text(path.read_text())
            print(f"# ngspice exited {done.returncode} on {path.name} before writing a line; running it again as {run.name} "
                  f"with HOME={home}", file=sys.stderr, flush=True)
            environment = os.environ | {"HOME": home}
        with open(log, "w") as out:
            try:
                done = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                      timeout=minutes * 60, env=environment)
            except subprocess.TimeoutExpired:
                raise SimulationError(f"ngspice ran past its {minutes} minutes on {run.name}") from None
        if done.returncode >= 0 or log.stat().st_size > 0:
            break
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if ERROR.search(line) and "warning" not in line.lower()]
    bad, reversals = split_reversals(bad)
    if reversals:
        print(f"# {len(reversals)} co-simulation time reversals, the largest {max(reversals) * 1e12:.1f} ps", file=sys.stderr)
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice exited {done.returncode}: " + " | ".join(bad[:5]))
    return text


def read_raw(path):
    """Vectors of a binary or ascii ngspice raw file holding one real transient plot."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n" if b"Binary:\n" in data else b"Values:\n"
    head, _, body = data.partition(marker)
    header = head.decode(errors="replace").split("\n")
    count = points = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [header[index + 1 + k].split()[1] for k in range(count)]
        elif line.startswith("Flags:") and "complex" in line:
            raise SimulationError(f"{path} holds complex data")
    if not names or points is None:
        raise SimulationError(f"{path} has no readable header")
    if marker == b"Binary:\n":
        values = np.frombuffer(body[: 8 * count * points], dtype="<f8")
        if values.size != count * points:
            raise SimulationError(f"{path} is cut short")
        table = values.reshape(points, count)
    else:
        numbers = [float(word.split()[-1]) for word in body.decode().split("\n") if word.strip()]
        if len(numbers) != count * points:
            raise SimulationError(f"{path} is cut short")
        table = np.array(numbers).reshape(points, count)
    return {name.lower(): table[:, k] for k, name in enumerate(names)}
