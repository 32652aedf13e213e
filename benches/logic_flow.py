import atexit
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench, logic

METRICS = "logs/sky130hd/flash_logic/base/5_2_route.json"


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise bench.BenchError("run by signoff: SIGNOFF_DIR not set")
    atexit.register(bench.report_cpu)
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    run = subprocess.run(["sh", str(bench.ROOT / "logic/flow.sh"), str(work)], capture_output=True, text=True, timeout=3000)
    if run.returncode != 0:
        raise bench.BenchError("the flow failed: " + (run.stdout + run.stderr)[-2000:])
    report = work / "report.log"
    metrics = work / METRICS
    for path in (report, metrics):
        if not path.exists():
            raise bench.BenchError(f"the flow wrote no {path}")
    figures = logic.flow_figures(report.read_text(), metrics.read_text())
    for name, value in figures.items():
        bench.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, subprocess.TimeoutExpired) as error:
        bench.fail(str(error))
