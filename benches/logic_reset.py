import atexit
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench, logic

KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# the RTL, and the synthesised netlist with the kit's functional cell models
DESIGNS = {
    "rtl": (["rtl/flash_logic.sv"], []),
    "gates": (["build/logic/flash_logic.v"], ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.01",
                                             str(KIT_MODELS / "primitives.v"), str(KIT_MODELS / "sky130_fd_sc_hd.v")]),
}


def unknown_outputs(folder, name, sources, options):
    paths = [bench.ROOT / source for source in sources]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise bench.BenchError(f"{', '.join(missing)} missing: run make first")
    image = folder / f"logic_reset_{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *options, *map(str, paths),
                            str(bench.ROOT / "benches/logic_reset.sv")], capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise bench.BenchError(f"iverilog failed on the {name} design: " + build.stderr[-2000:])
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / f"logic_reset_{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise bench.BenchError(f"vvp exited with {run.returncode} on the {name} design")
    return logic.unknown_outputs(run.stdout)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise bench.BenchError("run by signoff: SIGNOFF_DIR not set")
    atexit.register(bench.report_cpu)
    folder = Path(os.environ["SIGNOFF_DIR"])
    total = 0
    for name, (sources, options) in DESIGNS.items():
        count = unknown_outputs(folder, name, sources, options)
        print(f"# {name}: {count} output bits unknown at some check", file=sys.stderr)
        total += count
    bench.figure("unknown_outputs", total)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, subprocess.TimeoutExpired) as error:
        bench.fail(str(error))
