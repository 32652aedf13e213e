import os
import re
import subprocess
from pathlib import Path

from .bench import ROOT, BenchError
from .search import TrimSearch

NETLIST = ROOT / "build/logic/flash_logic.v"


def figures(corner_name, folder, vcd=None):
    """Logic power (mW) and leakage (uA) from OpenSTA on the synthesised netlist at the corner's Liberty view."""
    if not NETLIST.exists():
        raise BenchError(f"{NETLIST} is missing: run make first")
    environment = os.environ | {"LOGIC_CORNER": corner_name, "LOGIC_NETLIST": str(NETLIST), "LOGIC_VCD": str(vcd or "")}
    log = Path(folder) / f"sta_{corner_name}.log"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "logic/power.tcl")], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=600)
    log.write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"(?m)^(logic_power_mw|logic_leakage_ua) = (\S+)$", done.stdout))
    if done.returncode != 0 or len(found) != 2:
        raise BenchError(f"OpenSTA gave no logic power; see {log}")
    return float(found["logic_power_mw"]), float(found["logic_leakage_ua"])


SEARCH_LINE = re.compile(r"search (\d+) decisions ([01]) ([01]) ([01]) ([01]) ([01]) ([01]) word (\d+)")


def bench_failures(text):
    """Failures of the logic testbench's output: its own count, plus every search whose word differs from TrimSearch."""
    failures = None
    checks = None
    searches = 0
    mismatches = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("search"):
            match = SEARCH_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"unparsed search line: {line}")
            state = TrimSearch()
            for decision in match.groups()[1:7]:
                state.feed(int(decision))
            if not state.done or state.code != int(match.group(8)):
                mismatches += 1
            searches += 1
        elif line.startswith("bench_failures"):
            failures = _count(line, "bench_failures", failures)
        elif line.startswith("checks"):
            checks = _count(line, "checks", checks)
    if failures is None or not checks:
        raise BenchError("the logic testbench printed no count of checks and failures")
    if not searches:
        raise BenchError("the logic testbench ended no search")
    return failures + mismatches, searches


def unknown_outputs(text):
    """Output bits of the reset test that were unknown at some check."""
    unknown = None
    checks = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("unknown_outputs"):
            unknown = _count(line, "unknown_outputs", unknown)
        elif line.startswith("reset_checks"):
            checks = _count(line, "reset_checks", checks)
    if unknown is None or not checks:
        raise BenchError("the reset test printed no count of checks and unknown outputs")
    return unknown


def _count(line, name, previous):
    match = re.fullmatch(rf"{name} = (\d+)", line)
    if not match or previous is not None:
        raise BenchError(f"unparsed or repeated line: {line}")
    return int(match.group(1))
