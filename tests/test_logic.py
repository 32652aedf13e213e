import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "flash_logic.sv", ROOT / "tests" / "logic" / "encoder_tb.sv"]


def test_encoder_bench(tmp_path):
    image = tmp_path / "encoder_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    assert "error" not in build.stderr.lower(), build.stderr

    run = subprocess.run(
        ["vvp", "-n", str(image)], cwd=tmp_path,
        capture_output=True, text=True, timeout=300,
    )
    lines = run.stdout.splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    assert not failures, "\n".join(failures[:20])

    passed = [line for line in lines if re.fullmatch(r"\d+ checks passed", line.strip())]
    assert len(passed) == 1, run.stdout[-2000:] + run.stderr[-2000:]
    assert int(passed[0].split()[0]) > 1000
