import json
import math
import os
import re
import subprocess
from pathlib import Path

from .bench import ROOT, BenchError
from .levels import bridge_ports
from .search import TrimSearch

NETLIST = ROOT / "build/logic/flash_logic_routed.v"
DELAYS = ROOT / "build/logic/bridge_delays_{corner}.txt"
PARASITICS = ROOT / "build/logic/flash_logic_routed.spef"
ROUTE_VIOLATIONS = "detailedroute__route__drc_errors"


def figures(corner_name, folder, vcd=None):
    """Logic power (mW) and leakage (uA) from OpenSTA on the routed netlist and its parasitics at the corner's Liberty view."""
    for path in (NETLIST, PARASITICS):
        if not path.exists():
            raise BenchError(f"{path} is missing: run make first")
    environment = os.environ | {"LOGIC_CORNER": corner_name, "LOGIC_NETLIST": str(NETLIST), "LOGIC_SPEF": str(PARASITICS),
                                "LOGIC_VCD": str(vcd or "")}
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


def flow_figures(report_text, route_metrics_text):
    """Route violations and the worst setup and hold slack (ns) over the slow and fast corners of the flow."""
    found = {}
    for line in report_text.splitlines():
        match = re.fullmatch(r"(setup|hold)_slack_ns (slow|fast) = (\S+)", line.strip())
        if match:
            key = (match.group(1), match.group(2))
            if key in found:
                raise BenchError(f"repeated line: {line}")
            try:
                found[key] = float(match.group(3))
            except ValueError:
                raise BenchError(f"unparsed line: {line}") from None
            if not math.isfinite(found[key]):
                raise BenchError(f"no finite slack: {line}")
    missing = [f"{kind} {corner}" for kind in ("setup", "hold") for corner in ("slow", "fast") if (kind, corner) not in found]
    if missing:
        raise BenchError("the timing report has no slack for " + ", ".join(missing))
    try:
        metrics = json.loads(route_metrics_text)
    except json.JSONDecodeError as error:
        raise BenchError(f"the route metrics are not JSON: {error}") from None
    violations = metrics.get(ROUTE_VIOLATIONS) if isinstance(metrics, dict) else None
    if not isinstance(violations, int) or isinstance(violations, bool) or violations < 0:
        raise BenchError(f"the route metrics have no count {ROUTE_VIOLATIONS}")
    return {"route_violations": violations,
            "setup_slack_ns": min(found["setup", corner] for corner in ("slow", "fast")),
            "hold_slack_ns": min(found["hold", corner] for corner in ("slow", "fast"))}


def bridge_delays(text, ports):
    """Rising and falling delays (ns) of each port named in ports from logic/delays.tcl's file.

    Every port must be there once, with two finite delays of at least 1 ps; a line that is neither a
    comment nor 'port rise fall' fails.
    """
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3:
            raise BenchError(f"unparsed bridge delay line: {line}")
        try:
            rise, fall = float(words[1]), float(words[2])
        except ValueError:
            raise BenchError(f"unparsed bridge delay line: {line}") from None
        if not (math.isfinite(rise) and math.isfinite(fall)) or min(rise, fall) < 0.001:
            raise BenchError(f"a bridge delay under 1 ps or not finite: {line}")
        if words[0] in found:
            raise BenchError(f"repeated bridge delay: {line}")
        found[words[0]] = (rise, fall)
    missing = [port for port in ports if port not in found]
    if missing:
        raise BenchError(f"no bridge delay for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return {port: found[port] for port in ports}


def corner_delays(corner_name):
    """The bridge delays of the routed logic at a corner, from make logic-routed."""
    path = Path(str(DELAYS).format(corner=corner_name))
    if not path.exists():
        raise BenchError(f"{path} is missing: run make first")
    return bridge_delays(path.read_text(), list(bridge_ports().values()))
