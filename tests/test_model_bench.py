import pytest

from sorrel import bench
from sorrel.array import bisect_brackets
from sorrel.measure import MeasurementError
from sorrel.model import PAIRS, model_levels, trim_shift, write_parameters
from sorrel.search import word
from sorrel.spice import SimulationError
from test_model import CHECK, figures, simulate

BINARY = [1, 2, 4, 8, 16]


def weights(up, down):
    return {pair: {"up": [up[index] * b for b in BINARY], "down": [down[index] * b for b in BINARY]}
            for index, pair in enumerate(PAIRS)}


def test_trim_shift_parabola_and_sign():
    table = weights(up=(4e-3, 2.5e-3, 2e-3), down=(1e-3, 1.25e-3, 5e-3))
    assert trim_shift(table, 7, word(1, 13)) == pytest.approx(13 * 2.5e-3)
    assert trim_shift(table, 7, word(0, 2)) == pytest.approx(-2 * 1.25e-3)
    assert trim_shift(table, 0, word(1, 1)) == pytest.approx(4e-3)
    assert trim_shift(table, 14, word(0, 1)) == pytest.approx(-5e-3)
    # bit 2 up at pair 3: 16, 10 and 8 mV at pairs 0, 7 and 14
    assert trim_shift(table, 3, word(1, 4)) == pytest.approx((10 + 8 / 14 * 4 + 4 / 98 * 16) * 1e-3)
    assert trim_shift(table, 5, word(0, 0)) == 0


def slice_result(supply, scale):
    return {"supply": supply, "weights": weights(up=(4e-3 * scale, 3e-3 * scale, 4.5e-3 * scale), down=(4.5e-3 * scale, 3e-3 * scale, 4e-3 * scale)),
            "delays": {1e-3: 1.2e-9 / scale, 100e-3: 0.5e-9 / scale}}


def row_result(supply):
    offsets = [(k - 8) * 2e-3 + (supply - 1.6) * 1e-2 for k in range(16)]
    return {"supply": supply, "offsets": offsets, "neighbour_offsets": [offset + 1e-3 for offset in offsets],
            "taps": {k: 0.8 + 0.025 * k for k in range(1, 16)}}


def test_parameters_written_are_read_by_the_model(tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameters(path, [slice_result(1.6, 1.0), slice_result(2.0, 1.2)], [row_result(1.6), row_result(2.0)], [0.0, 2e-3])
    text = path.read_text()
    assert "weight_mv 7 up 3 24.000 28.800" in text
    assert "\noffset_mv 7 -2.000 +2.000" in text
    assert "neighbour_offset_mv 7 -1.000 +3.000" in text
    assert "noise_mv 0.000 2.000" in text
    # the bisections of the known-answer testbench want a noiseless model
    path.write_text(text.replace("noise_mv 0.000 2.000", "noise_mv 0 0"))
    found = figures(simulate(tmp_path, path))
    # comparator 7 at 1.8 V: offset 0 mV; up bit 3 at pair 7: 8 x 3.3 mV
    assert found["code0_c7_mv"] == pytest.approx(0.0, abs=0.5)
    assert found["up3_c7_mv"] == pytest.approx(8 * 3.3, abs=0.5)


def test_parameters_refuse_bad_runs(tmp_path):
    path = tmp_path / "parameters.txt"
    bad = slice_result(1.6, 1.0)
    bad["weights"][14]["down"][2] = -1e-3
    with pytest.raises(MeasurementError):
        write_parameters(path, [bad, slice_result(2.0, 1.0)], [row_result(1.6), row_result(2.0)], [0, 0])
    with pytest.raises(MeasurementError):
        write_parameters(path, [slice_result(2.0, 1.0), slice_result(1.6, 1.0)], [row_result(2.0), row_result(1.6)], [0, 0])
    with pytest.raises(MeasurementError):
        write_parameters(path, [slice_result(1.6, 1.0), slice_result(2.0, 1.0)], [row_result(1.6), row_result(1.8)], [0, 0])
    with pytest.raises(MeasurementError):
        write_parameters(path, [slice_result(1.6, 1.0), slice_result(2.0, 1.0)], [row_result(1.6), row_result(2.0)], [1e-3])


def test_model_levels_known_answers(tmp_path):
    # model_check.txt at 1.8 V: comparator 7 sits at 1.5 mV and up weighs 2.5 mV a unit at pair 7;
    # comparator 5 stands in for threshold 4 at -148.5 mV; comparator 9 serves threshold 9 at +102.5 mV
    cases = [(15, 7, word(1, 13)), (0, 5, word(0, 0)), (0, 9, word(0, 2)), (15, 9, word(0, 0))]
    found = model_levels(tmp_path, CHECK, 1.8, cases)
    assert found[(15, 7)] == pytest.approx((1.5 + 13 * 2.5) * 1e-3, abs=1e-6)
    assert found[(0, 5)] == pytest.approx(-148.5e-3, abs=1e-6)
    assert found[(15, 9)] == pytest.approx(102.5e-3, abs=1e-6)
    # comparator 9 under pointer 0 serves threshold 8, where down bit 1 weighs about 2 x 1.37 mV
    assert found[(0, 9)] < 53.5e-3 - 2e-3


def test_model_levels_fail_on_a_bad_parameter_file(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text(CHECK.read_text().replace("noise_mv 0 0\n", ""))
    with pytest.raises(SimulationError):
        model_levels(tmp_path, bad, 1.8, [(15, 7, 0)])


class OwnArray:
    """Sixteen ideal comparators at their own thresholds, each with an offset."""

    def __init__(self, offsets):
        self.offsets = offsets
        self.inputs = [0.0] * 16
        self.cycles = 0

    def set_selects(self, cal, nbr):
        assert cal == [0] * 16 and nbr == [0] * 16

    def set_input(self, k, level):
        self.inputs[k] = level

    def settle(self, cycles=1):
        self.cycles += cycles

    def step(self):
        self.cycles += 1
        return [int(self.inputs[k] > bench.ideal_threshold(bench.own_threshold(k)) + self.offsets[k]) for k in range(16)]


def test_bisect_brackets_each_its_own_bracket():
    offsets = [(k - 7) * 1.3e-3 for k in range(16)]
    array = OwnArray(offsets)
    centre = {k: bench.ideal_threshold(bench.own_threshold(k)) + offsets[k] for k in range(16)}
    # brackets off centre both ways, one of them missing the transition
    brackets = {k: (centre[k] - 3e-3, centre[k] + 9e-3) if k % 2 else (centre[k] - 9e-3, centre[k] + 3e-3) for k in range(16)}
    brackets[4] = (centre[4] + 1e-3, centre[4] + 13e-3)
    found = bisect_brackets(array, [0] * 16, [0] * 16, brackets, 1e-3)
    for k in range(16):
        assert found[k] == pytest.approx(centre[k], abs=0.5e-3 + 1e-9)


def test_bisect_brackets_fail_far_away():
    array = OwnArray([0.2] * 16)
    with pytest.raises(SimulationError):
        bisect_brackets(array, [0] * 16, [0] * 16, {k: (-6e-3, 6e-3) for k in range(16)}, 1e-3)
    with pytest.raises(SimulationError):
        bisect_brackets(array, [0] * 16, [0] * 16, {0: (1e-3, 1e-3)}, 1e-3)


def _job(corner, value):
    return (corner, value)


def _dies_unless_home_changed(corner, value):
    import os
    import signal

    from sorrel.spice import RETRY_HOMES

    if os.environ.get("HOME") != RETRY_HOMES[0]:
        os.kill(os.getpid(), signal.SIGKILL)
    return (corner, value)


def _always_dies(corner, value):
    import os
    import signal

    os.kill(os.getpid(), signal.SIGKILL)


def _model_bench():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import model

    return model


def test_model_bench_jobs_keep_their_order(monkeypatch):
    monkeypatch.setenv("HOME", "/nonexistent-home")
    jobs = [(_job, 3), (_job, 1), (_job, 2)]
    assert _model_bench().run_jobs("c", jobs) == [("c", 3), ("c", 1), ("c", 2)]


def test_model_bench_runs_the_jobs_of_a_dead_process_again(monkeypatch, capsys):
    monkeypatch.setenv("HOME", "/nonexistent-home")
    jobs = [(_job, 1), (_dies_unless_home_changed, 2), (_job, 3)]
    assert _model_bench().run_jobs("c", jobs) == [("c", 1), ("c", 2), ("c", 3)]
    assert "run again with HOME=" in capsys.readouterr().err


def test_model_bench_fails_when_a_process_dies_twice(monkeypatch):
    monkeypatch.setenv("HOME", "/nonexistent-home")
    with pytest.raises(SimulationError, match="died twice"):
        _model_bench().run_jobs("c", [(_job, 1), (_always_dies, 2)])
