import re
import subprocess
from pathlib import Path

from sorrel.replay import read_events, replay
from sorrel.search import enables

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "flash_logic.sv", ROOT / "rtl" / "flash_cosim.sv", ROOT / "tests" / "logic" / "cosim_tb.sv"]
WORDS = [0x25, 0x00, 0x1F, 0x3F, 0x01, 0x02, 0x03, 0x04, 0x05, 0x06, 0x07, 0x08, 0x09, 0x0A, 0x0B, 0x2C]


def run_wrapper(folder, *options):
    image = folder / "cosim_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    (folder / "flash_trims.hex").write_text("".join(f"{word:02x}\n" for word in WORDS))
    (folder / "flash_cosim.args").write_text("".join(f"{option}\n" for option in options))
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return dict(re.findall(r"(?m)^word (\d+) ([01]{10})$", run.stdout))


def test_loaded_words_reach_the_plate_enables(tmp_path):
    shown = run_wrapper(tmp_path, "trims")
    # comparator 15 calibrates from reset, so its word is the sequencer's trial
    for k in range(15):
        assert shown[str(k)] == "".join(map(str, enables(WORDS[k]))), k
    assert not (tmp_path / "flash_trials.log").exists()


def test_without_the_load_every_word_is_plus_zero(tmp_path):
    shown = run_wrapper(tmp_path)
    assert all(shown[str(k)] == "1" * 10 for k in range(15))


def test_the_trial_log_replays_on_the_python_search(tmp_path):
    run_wrapper(tmp_path, "trims", "trials")
    completed, mismatches = replay(read_events((tmp_path / "flash_trials.log").read_text()))
    assert completed[:3] == [15, 0, 1]
    assert mismatches == []
