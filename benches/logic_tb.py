import atexit
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench, logic

SOURCES = ["rtl/flash_logic.sv", "model/flash_model.sv", "benches/logic_tb.sv"]
PARAMETERS = "tests/cases/model_typical.txt"


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise bench.BenchError("run by signoff: SIGNOFF_DIR not set")
    atexit.register(bench.report_cpu)
    folder = Path(os.environ["SIGNOFF_DIR"])
    image = folder / "logic_tb.vvp"
    sources = [str(bench.ROOT / source) for source in SOURCES]
    define = f'-DMODEL_PARAMETERS="{bench.ROOT / PARAMETERS}"'
    build = subprocess.run(["iverilog", "-g2012", define, "-I", str(bench.ROOT / "benches"), "-o", str(image), *sources],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise bench.BenchError("iverilog failed: " + build.stderr[-2000:])
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "logic_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise bench.BenchError(f"vvp exited with {run.returncode}; see {folder / 'logic_tb.log'}")
    failures, searches = logic.bench_failures(run.stdout)
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print("# " + line, file=sys.stderr)
    print(f"# {searches} searches checked against sorrel.search.TrimSearch", file=sys.stderr)
    bench.figure("failures", failures)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, subprocess.TimeoutExpired) as error:
        bench.fail(str(error))
