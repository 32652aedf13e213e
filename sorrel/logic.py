import os
import re
import subprocess
from pathlib import Path

from .bench import ROOT, BenchError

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
