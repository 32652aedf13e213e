import re

import pytest

from sorrel import top
from sorrel.bench import BenchError, includes, KIT_CELLS, Corner
from sorrel.search import word
from sorrel.measure import MeasurementError
from sorrel.spice import SimulationError
from sorrel.top import analysis_usage, settled_average, wakeup_cycles


def test_wakeup_counts_from_the_first_read_that_stays():
    assert wakeup_cycles([0, 0, 15, 15, 14, 14, 14, 14, 14], 4) == (14, 4)
    # a code that passes the settled one on its way does not count
    assert wakeup_cycles([0, 14, 15, 14, 14, 14, 14], 4) == (14, 3)
    assert wakeup_cycles([0, 0, 0, 3, 3, 3, 3, 3, 3, 3], 4) == (3, 3)


def test_wakeup_fails_on_a_record_still_moving():
    with pytest.raises(MeasurementError, match="no code held"):
        wakeup_cycles([0, 15, 15, 15, 14, 14, 14], 4)


def test_wakeup_fails_when_the_release_is_not_seen():
    with pytest.raises(MeasurementError, match="held in power-down"):
        wakeup_cycles([0, 0, 0, 0, 0, 0], 4)
    with pytest.raises(MeasurementError, match="not seen"):
        wakeup_cycles([14, 14, 14, 14, 14], 4)


def test_wakeup_fails_on_a_short_record():
    with pytest.raises(MeasurementError):
        wakeup_cycles([0, 14, 14], 4)
    with pytest.raises(MeasurementError):
        wakeup_cycles([], 4)


LOG = """Total iterations = 20251
Transient iterations = 20248
Transient timepoints = 10125
Accepted timepoints = 10125
Rejected timepoints = 0
Total analysis time (seconds) = 0.0710752
Transient analysis time = 123.5
"""


def test_analysis_usage_reads_rusage_lines():
    assert analysis_usage(LOG) == {"seconds": 123.5, "points": 10125}


def test_analysis_usage_fails_without_rusage():
    with pytest.raises(SimulationError):
        analysis_usage("Total iterations = 20251\n")
    with pytest.raises(SimulationError):
        analysis_usage(LOG.replace("Accepted timepoints", "Accepted points"))


def test_settled_average_of_a_steady_current_with_clock_spikes():
    import numpy as np

    time = np.linspace(0, 100e-9, 20001)
    spikes = 2e-6 * (np.mod(time, 5e-9) < 0.2e-9)
    average = settled_average(time, -1e-6 + spikes, 20e-9, 70e-9)
    assert average == pytest.approx(-1e-6 + 2e-6 * 0.2 / 5, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_average_fails_while_the_current_moves(sign):
    import numpy as np

    time = np.linspace(0, 400e-9, 4001)
    current = 1e-6 + sign * 1.07e-6 * np.exp(-time / 55e-9)
    with pytest.raises(MeasurementError, match="still moving"):
        settled_average(time, current, 50e-9, 100e-9)
    assert settled_average(time, current, 340e-9, 390e-9) == pytest.approx(1e-6, rel=0.01)


def test_settled_average_fails_outside_the_waveform():
    import numpy as np

    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        settled_average(time, np.ones(101), 90e-9, 120e-9)


@pytest.mark.skipif(not (KIT_CELLS.exists() and top.IMAGE.exists()), reason="needs the kit's cells and the logic image")
def test_trims_reach_the_wrapper_as_a_file_and_flash4_comes_first(tmp_path):
    corner = Corner("tt", 1.8, 1.8, 27.0, "", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    trims = [word(1, 0b00101)] + [word(0, 0)] * 14 + [word(0, 31)]
    deck = top.flash4_deck(corner, 4, [(0.0, 0.0)], trims=trims, vcd=True)
    assert (tmp_path / top.TRIM_FILE).read_text().split() == ["25"] + ["00"] * 14 + ["1f"]
    assert (tmp_path / "flash_cosim.args").read_text().split() == ["vcd", "trims"]
    assert 'sim_args=["./flash_cosim.vvp"]' in (tmp_path / "flash4.spice").read_text()
    lines = deck.splitlines()
    assert lines.index(".option reltol=0.001") > lines.index(f'.include "{corner.header}"')
    instances = [line for line in lines if line[:1].lower() == "x"]
    assert instances[0].startswith("xtop ") and instances[0].endswith(" flash4")
    top.flash4_deck(corner, 4, [(0.0, 0.0)])
    assert (tmp_path / "flash_cosim.args").read_text() == ""
    with pytest.raises(SimulationError):
        top.flash4_deck(corner, 4, [(0.0, 0.0)], options=["trim"])


@pytest.mark.parametrize("words", [[0] * 15, [0] * 16 + [1], [64] + [0] * 15, [-1] + [0] * 15])
def test_trim_file_takes_sixteen_six_bit_words(tmp_path, words):
    with pytest.raises(SimulationError):
        top.write_trims(tmp_path, words)


def test_a_bench_reltol_follows_the_header_and_stays_in_range(tmp_path):
    corner = Corner("tt", 1.8, 1.8, 27.0, "", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = includes(corner, ["level.spice"], 3e-4)
    assert lines == [f'.include "{corner.header}"', f'.include "{corner.netlist}"', '.include "level.spice"', ".option reltol=0.0003"]
    assert includes(corner) == lines[:2]
    for wrong in (1e-2, 1e-6):
        with pytest.raises(BenchError):
            includes(corner, [], wrong)
