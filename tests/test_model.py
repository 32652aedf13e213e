import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "flash_model.sv"
BENCH = ROOT / "tests" / "model" / "flash_model_tb.sv"
CHECK = ROOT / "tests" / "cases" / "model_check.txt"
TYPICAL = ROOT / "tests" / "cases" / "model_typical.txt"


def simulate(folder, parameters, *arguments):
    image = folder / "model_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", f'-DMODEL_PARAMETERS="{parameters}"', "-o", str(image), str(MODEL), str(BENCH)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True, timeout=300)


def figures(run):
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def answers(tmp_path_factory):
    found = figures(simulate(tmp_path_factory.mktemp("model"), CHECK))
    assert found.get("done") == 1
    return found


# model_check.txt: supply ends 1.6 and 2.0 V, so 1.8 V is halfway; comparator i has an offset of
# 0.5 i - 3 mV at 1.6 V and 2 mV more at 2.0 V at its own pair, and 1 mV more at its neighbour
# pair; tap 4 sits 2 mV high
THRESHOLDS = {
    "code0_c7_mv": 1.5,
    "up3_c7_mv": 1.5 + 8 * 2.5,
    "down1_c7_mv": 1.5 - 2 * 1.25,
    "up13_c7_mv": 1.5 + 13 * 2.5,
    # pair 3: reference 902 - 1100 mV; bit 2 up at pairs 0, 7, 14 weighs 16, 10 and 8 mV
    "up2_c3_mv": -198 - 0.5 + 10 + (8 - 16) / 14 * -4 + (16 + 8 - 20) / 98 * 16,
    # comparator 5 standing in for threshold 4, comparator 15 for threshold 14
    "nbr_c5_mv": -150 + 0.5 + 1,
    "nbr_c15_mv": 350 + 5.5 + 1,
    "up3_c7_low_supply_mv": 0.5 + 8 * 2,
}


@pytest.mark.parametrize("name", sorted(THRESHOLDS))
def test_threshold(answers, name):
    assert answers[name] == pytest.approx(THRESHOLDS[name], abs=1e-4)


def test_calibrating_decision_ignores_the_input(answers):
    # comparator 9 at code +0 sits 2.5 mV above its taps, and down bit 2 takes it 7.9 mV lower
    assert (answers["cal_code0_high"], answers["cal_code0_low"]) == (0, 0)
    assert (answers["cal_down2_high"], answers["cal_down2_low"]) == (1, 1)


def test_decision_time(answers):
    # 0.8 ns at 1 mV and 0.25 ns from 100 mV on at 1.8 V, logarithmic between
    assert answers["decide_1mv_ns"] == pytest.approx(0.8, abs=1e-3)
    assert answers["decide_10mv_ns"] == pytest.approx(0.525, abs=1e-3)
    assert answers["decide_200mv_ns"] == pytest.approx(0.25, abs=1e-3)
    assert answers["decide_falling_10mv_ns"] == pytest.approx(0.525, abs=1e-3)


def test_late_decision_is_lost(answers):
    # 10 nV beyond at 1.6 V takes 2.75 ns, past the falling edge, so q holds its 0
    assert answers["lost_q"] == 0
    assert answers["kept_q"] == 1


def test_noise(tmp_path):
    # sigma 4 mV at 1.6 V and 6 mV at 2.0 V; comparator 7 at 1.5 mV, tried at 6.5 mV: 1 sigma above
    noisy = tmp_path / "noisy.txt"
    noisy.write_text(CHECK.read_text().replace("noise_mv 0 0", "noise_mv 4 6"))
    found = figures(simulate(tmp_path, noisy, "+noise"))
    assert found["ones_at_plus_5mv"] == pytest.approx(0.841, abs=0.025)


def test_typical_parameters_load(tmp_path):
    found = figures(simulate(tmp_path, TYPICAL))
    # comparator 7 of the typical file: -13.2 mV at 1.62 V, -14.0 mV at 1.98 V
    assert found["code0_c7_mv"] == pytest.approx(-13.6, abs=0.3)


@pytest.mark.parametrize("change", [
    ("weight_mv 14 down 4 80 80\n", ""),
    ("tap_v 9 1.025 1.025", "tap_v 9 1.025"),
    ("offset_mv 3 -1.5 0.5", "offset_mv 3 -1.5 x"),
    ("neighbour_offset_mv 12 4 6\n", ""),
    ("supply_v 1.6 2.0", "supply_v 2.0 1.6"),
    ("noise_mv 0 0", "noise_mv 0 0\nnoise_volts 0 0"),
])
def test_bad_parameters_fail(tmp_path, change):
    old, new = change
    text = CHECK.read_text()
    assert old in text
    bad = tmp_path / "bad.txt"
    bad.write_text(text.replace(old, new))
    run = simulate(tmp_path, bad)
    assert run.returncode != 0
    assert "flash_model" in run.stdout + run.stderr
    assert "done = 1" not in run.stdout


def test_missing_parameter_file_fails(tmp_path):
    run = simulate(tmp_path, tmp_path / "none.txt")
    assert run.returncode != 0
