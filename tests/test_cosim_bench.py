import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402

from sorrel.search import word  # noqa: E402


def test_model_decision_follows_the_offset_and_the_trim():
    _, offsets, weights, supply = cosim.rotation_parameters(3)
    offsets = {k: 0.0 for k in range(16)}
    offsets[7] = 10.0
    # a positive offset puts the threshold above the pair, so q = 0 until the down array takes it below
    assert cosim.model_decision(7, word(0, 0), offsets, weights, supply) == 0
    assert cosim.model_decision(7, word(1, 31), offsets, weights, supply) == 0
    step = cosim.model_decision
    units = [code for code in range(1, 32) if step(7, word(0, code), offsets, weights, supply) == 1]
    # the down array's plain unit is about 3.6 mV at 1.8 V, so three units stay above and four pass
    assert units[0] == 3
    offsets[7] = -10.0
    assert cosim.model_decision(7, word(0, 0), offsets, weights, supply) == 1
    assert cosim.model_decision(7, word(1, 3), offsets, weights, supply) == 0


def test_a_rotation_on_the_model_agrees_with_the_python_search(tmp_path):
    assert cosim.model_rotation(tmp_path, 5) == []


def test_a_write_select_with_two_pointer_bits_exchanged_is_seen(tmp_path, monkeypatch):
    copy = tmp_path / "rtl"
    copy.mkdir()
    for name in ("flash_logic.sv", "flash_cosim.sv"):
        shutil.copy(ROOT / "rtl" / name, copy / name)
    text = (copy / "flash_logic.sv").read_text()
    assert ".enable  (cal[k])" in text
    (copy / "flash_logic.sv").write_text(text.replace(".enable  (cal[k])", ".enable  (cal[(k & 12) | (k & 1) << 1 | (k & 2) >> 1])"))
    monkeypatch.setattr(cosim, "ROTATION_SOURCES", [str(copy / "flash_logic.sv"), str(copy / "flash_cosim.sv"),
                                                    "model/flash_model.sv", "benches/rotation_tb.sv"])
    mismatches = cosim.model_rotation(tmp_path, 5)
    assert len(mismatches) >= 4
