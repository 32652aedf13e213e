import math
import os
import subprocess
import sys
import textwrap

import pytest

from sorrel.spice import SimulationError, run_batch

SCRIPT = textwrap.dedent('''
    import sys
    from sorrel.spice import Session, SimulationError
    deck = """* rc step
    v1 a 0 dc 0
    r1 a b 1k
    c1 b 0 1n
    .tran 10n 100u
    .end
    """
    session = Session(deck)
    session.run_until(1e-6, overshoot=20e-9)
    print("before", session.value("b"))
    print("reached", session.time)
    session.alter("v1", 1.0)
    session.run_until(2e-6, overshoot=20e-9)
    print("after", session.value("b"))
    session.alter("v1", 0.0)
    session.run_until(3e-6, overshoot=20e-9)
    print("down", session.value("b"))
    try:
        session.vector("nowhere")
    except SimulationError:
        print("missing vector refused")
    try:
        session.run_until(2.5e-6)
    except SimulationError:
        print("backwards refused")
''')

BROKEN = textwrap.dedent('''
    from sorrel.spice import Session, SimulationError
    try:
        Session("* broken\\nx1 a b nosuchcell\\n.tran 1n 10n\\n.end\\n").run_until(5e-9)
    except SimulationError as error:
        print("refused", error)
''')


def run(script):
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return dict(line.split(" ", 1) for line in done.stdout.strip().split("\n"))


def test_session_continues_transient_after_alter():
    said = run(SCRIPT)
    assert abs(float(said["before"])) < 1e-6
    assert 1e-6 <= float(said["reached"]) <= 1.02e-6
    assert float(said["after"]) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert float(said["down"]) == pytest.approx((1 - math.exp(-1)) * math.exp(-1), abs=0.01)
    assert "missing" in said and "backwards" in said


def test_session_refuses_broken_deck():
    said = run(BROKEN)
    assert "refused" in said


def test_batch_run_past_its_time_fails(tmp_path):
    from sorrel.spice import SimulationError, run_batch

    deck = "* long rc\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 1m\n.print tran v(b)\n.end\n"
    with pytest.raises(SimulationError, match="ran past"):
        run_batch(deck, tmp_path, minutes=0.02)


def test_cpu_seconds_counts_finished_children():
    import subprocess
    import sys

    from sorrel.bench import cpu_seconds

    before = cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"], check=True)
    spent = cpu_seconds() - before
    assert 0.3 < spent < 2.0


def test_small_time_reversals_are_counted_and_large_ones_stay():
    from sorrel.spice import split_reversals

    lines = ["Error: time reversal (6.0535e-08->6.053195009e-08) in Icarus Shim VPI!",
             "Error: time reversal (1.05532e-07->1.055297973e-07) in Icarus Shim VPI!",
             "Error: time reversal (6.0535e-08->6.0475e-08) in Icarus Shim VPI!",
             "Error: time reversal (6.0500e-08->6.0535e-08) in Icarus Shim VPI!",
             "Error: time reversal (garbled) in Icarus Shim VPI!",
             "Error: singular matrix"]
    kept, sizes = split_reversals(lines)
    assert [round(size * 1e12, 2) for size in sizes] == [3.05, 2.2]
    assert kept == lines[2:]
    assert split_reversals([]) == ([], [])


def fake_ngspice(tmp_path, monkeypatch, crashes):
    """An ngspice on PATH that kills itself with SIGSEGV, writing nothing, on its first crashes calls."""
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text(f"""#!/bin/sh
count=$(cat {tmp_path}/calls 2>/dev/null || echo 0)
echo $((count + 1)) > {tmp_path}/calls
if [ "$count" -lt {crashes} ]; then kill -SEGV $$; fi
echo "ran $2 with HOME=$HOME"
""")
    (tool / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:" + os.environ["PATH"])


def test_a_deck_that_crashes_before_a_line_runs_again_with_another_home(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, crashes=2)
    deck = tmp_path / "ramp.sp"
    deck.write_text("* title\n.end\n")
    text = run_batch(deck, tmp_path, "ramp.log")
    assert f"ran {deck.with_name('ramp_retry2.sp')} with HOME=/tmp/ngspice-home\n" in text
    assert (tmp_path / "calls").read_text().strip() == "3"


def test_a_deck_that_keeps_crashing_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, crashes=5)
    deck = tmp_path / "ramp.sp"
    deck.write_text("* title\n.end\n")
    with pytest.raises(SimulationError, match="exited -11"):
        run_batch(deck, tmp_path, "ramp.log")
    assert (tmp_path / "calls").read_text().strip() == "4"
