import re
import subprocess
from pathlib import Path

import pytest

from sorrel import logic
from sorrel.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "flash_logic.sv", ROOT / "tests" / "logic" / "encoder_tb.sv"]


def test_encoder_bench(tmp_path):
    image = tmp_path / "encoder_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "benches"), "-o", str(image), *map(str, SOURCES)],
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


# searches of a comparator with offset below and above its tap pair: 0 1 1 0 1 0 from +0 keeps
# bits 2 and 0 of a sign-0 search; 1 1 0 1 1 1 keeps bits 4, 2, 1 and 0 of a sign-1 search, plus one
BENCH_OUTPUT = """search 3 decisions 0 1 1 0 1 0 word 5
search 4 decisions 1 1 0 1 1 1 word 56
FAIL 10.2 ns: dout 3, expected 4
checks = 120
bench_failures = 1
"""


def test_bench_failures_known_answer():
    assert logic.bench_failures(BENCH_OUTPUT) == (1, 2)


def test_bench_failures_counts_a_word_against_the_search_rule():
    wrong = BENCH_OUTPUT.replace("word 56", "word 55").replace("word 5", "word 37")
    assert logic.bench_failures(wrong) == (3, 2)


@pytest.mark.parametrize("text", [
    "",
    BENCH_OUTPUT.replace("bench_failures = 1\n", ""),
    BENCH_OUTPUT.replace("checks = 120", "checks = 0"),
    BENCH_OUTPUT.replace("decisions 0 1 1 0 1 0", "decisions 0 1 1 0 1"),
    BENCH_OUTPUT.replace("bench_failures = 1", "bench_failures = one"),
    BENCH_OUTPUT + "bench_failures = 0\n",
    "checks = 10\nbench_failures = 0\n",
])
def test_bench_failures_garbled(text):
    with pytest.raises(BenchError):
        logic.bench_failures(text)


def test_unknown_outputs():
    assert logic.unknown_outputs("reset_checks = 857\nunknown_outputs = 10\n") == 10
    assert logic.unknown_outputs("unknown_outputs = 0\nreset_checks = 5\n") == 0


@pytest.mark.parametrize("text", ["", "reset_checks = 857\n", "unknown_outputs = 0\n",
                                  "reset_checks = 0\nunknown_outputs = 0\n",
                                  "reset_checks = 9\nunknown_outputs = x\n"])
def test_unknown_outputs_garbled(text):
    with pytest.raises(BenchError):
        logic.unknown_outputs(text)


FLOW_REPORT = """setup_slack_ns slow = 0.2100
hold_slack_ns slow = 0.5000
setup_slack_ns fast = 1.9000
hold_slack_ns fast = 0.0400
"""


def test_flow_figures_take_the_worst_corner():
    figures = logic.flow_figures(FLOW_REPORT, '{"detailedroute__route__drc_errors": 3}')
    assert figures == {"route_violations": 3, "setup_slack_ns": 0.21, "hold_slack_ns": 0.04}
    swapped = FLOW_REPORT.replace("slow = 0.2100", "slow = 1.9000").replace("fast = 1.9000", "fast = 0.2100")
    swapped = swapped.replace("slow = 0.5000", "slow = 0.0400").replace("fast = 0.0400", "fast = 0.5000")
    assert logic.flow_figures(swapped, '{"detailedroute__route__drc_errors": 0}') == {
        "route_violations": 0, "setup_slack_ns": 0.21, "hold_slack_ns": 0.04}
    negative = FLOW_REPORT.replace("hold_slack_ns fast = 0.0400", "hold_slack_ns fast = -0.1200")
    assert logic.flow_figures(negative, '{"detailedroute__route__drc_errors": 0}')["hold_slack_ns"] == -0.12


@pytest.mark.parametrize("report, metrics", [
    ("", '{"detailedroute__route__drc_errors": 0}'),
    (FLOW_REPORT.replace("hold_slack_ns fast = 0.0400\n", ""), '{"detailedroute__route__drc_errors": 0}'),
    (FLOW_REPORT.replace("0.2100", "nan0"), '{"detailedroute__route__drc_errors": 0}'),
    (FLOW_REPORT.replace("0.2100", "nan"), '{"detailedroute__route__drc_errors": 0}'),
    (FLOW_REPORT + "setup_slack_ns slow = 0.3\n", '{"detailedroute__route__drc_errors": 0}'),
    (FLOW_REPORT, ""),
    (FLOW_REPORT, "{}"),
    (FLOW_REPORT, '{"detailedroute__route__drc_errors": "none"}'),
    (FLOW_REPORT, '{"detailedroute__route__drc_errors": -1}'),
])
def test_flow_figures_garbled(report, metrics):
    with pytest.raises(BenchError):
        logic.flow_figures(report, metrics)


BRIDGE_TEXT = """# bridge delays in ns at tt
clk 0.2725 0.2725
q[0] 0.7795 0.9115
cal[3] 0.9455 0.9265
"""


def test_bridge_delays_read_every_port_with_its_rise_and_fall():
    from sorrel.logic import bridge_delays

    found = bridge_delays(BRIDGE_TEXT, ["q[0]", "clk", "cal[3]"])
    assert found == {"q[0]": (0.7795, 0.9115), "clk": (0.2725, 0.2725), "cal[3]": (0.9455, 0.9265)}
    assert list(found) == ["q[0]", "clk", "cal[3]"]


@pytest.mark.parametrize("text, message", [
    (BRIDGE_TEXT.replace("cal[3] 0.9455 0.9265\n", ""), "no bridge delay for cal"),
    (BRIDGE_TEXT + "q[0] 0.7 0.7\n", "repeated"),
    (BRIDGE_TEXT.replace("0.9115", "0.91x5"), "unparsed"),
    (BRIDGE_TEXT.replace(" 0.9115", ""), "unparsed"),
    (BRIDGE_TEXT.replace("0.9115", "0.0000"), "under 1 ps"),
    (BRIDGE_TEXT.replace("0.9115", "nan"), "not finite"),
    ("", "no bridge delay"),
])
def test_bridge_delays_fail_on_a_missing_or_garbled_file(text, message):
    from sorrel.bench import BenchError
    from sorrel.logic import bridge_delays

    with pytest.raises(BenchError, match=message):
        bridge_delays(text, ["q[0]", "clk", "cal[3]"])
