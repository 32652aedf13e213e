import json
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench, top
from sorrel.array import ArrayBench
from sorrel.measure import MeasurementError, threshold_search
from sorrel.replay import ReplayError, read_events, replay
from sorrel.search import TrimSearch, signed
from sorrel.spice import SimulationError

# reset, sixteen searches and the walk at the wrap
CYCLES = 371
INPUT = 0.125
RESOLUTION = 0.2e-3
BRACKET = 20e-3


def sequencer_rotation(corner):
    """The stored word of every comparator and its trials, from one rotation of the co-simulated sequencer."""
    deck = top.flash4_deck(corner, CYCLES, [(0.0, INPUT)], title="one rotation from reset", options=["trials"])
    top.run_flash4(corner, deck, "rotation", minutes=90)
    events = read_events((corner.folder / "flash_trials.log").read_text())
    completed, mismatches = replay(events)
    if set(completed) != set(range(16)):
        raise MeasurementError(f"the rotation did not search every comparator: {completed}")
    stored, trials = first_searches(events)
    return stored, trials, mismatches


def first_searches(events):
    """The stored word and the (code, decision) trials of each comparator's first whole search."""
    stored, trials = {}, {}
    for event in events:
        comparator = event[1]
        if comparator in stored:
            continue
        if event[0] == "start":
            trials[comparator] = []
        elif event[0] == "trial":
            trials[comparator].append((event[2], event[3]))
        else:
            stored[comparator] = event[2]
    return stored, trials


def parting_codes(codes, decided, stored, trials):
    """For each comparator whose words differ, the code of the first trial whose decisions differ."""
    parting = {}
    for k in range(16):
        if codes[k] == stored[k]:
            continue
        for (code, ours), (_, theirs) in zip(decided[k], trials[k]):
            if ours != theirs:
                parting[k] = code
                break
    return parting


def python_search(corner, stored, trials):
    """The Python search of every comparator on flash4_analog, the same draw; then, for each comparator
    whose word differs from the sequencer's, its threshold bisected at the code where the two searches
    parted."""
    array = ArrayBench(corner, stop_cycles=200, reltol=bench.RELTOL_LEVELS, analog=True)
    try:
        array.set_selects([1] * 16, [0] * 16)
        array.set_trims([0] * 16)
        array.settle(2)
        states, decided = [TrimSearch() for _ in range(16)], [[] for _ in range(16)]
        while not all(state.done for state in states):
            array.set_trims([state.code for state in states])
            for k, (state, decision) in enumerate(zip(states, array.step())):
                if not state.done:
                    decided[k].append((state.code, decision))
                    state.feed(decision)
        codes = [state.code for state in states]
        parting = parting_codes(codes, decided, stored, trials)
        levels = {}
        if parting:
            trims = list(codes)
            for k, code in parting.items():
                trims[k] = code
            array.set_trims(trims)
            # the slices share one input, so each parted comparator is bisected on its own, serving
            # its own threshold (comparator 15 serves threshold 14 under pointer 0)
            for k in sorted(parting):
                pointer = 15 if k < 15 else 0
                array.set_selects(*bench.selects(pointer))
                array.settle()
                ideal = bench.ideal_threshold(bench.served_threshold(k, pointer))
                levels[k] = shared_bisect(array, k, ideal - BRACKET, ideal + BRACKET)
        return codes, parting, levels
    finally:
        array.close()


def shared_bisect(array, comparator, low, high):
    search = threshold_search(low, high, RESOLUTION)
    level = next(search)
    while True:
        array.set_shared_input(level)
        try:
            level = search.send(array.step()[comparator])
        except StopIteration as stop:
            return stop.value


def record(corner, stored, trials, replayed):
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        codes, parting, levels = pool.submit(python_search, corner, stored, trials).result()
    rows = []
    for k in range(16):
        row = {"comparator": k, "sequencer": signed(stored[k]), "python": signed(codes[k])}
        if k in parting:
            threshold = bench.served_threshold(k, 15 if k < 15 else 0)
            row.update({"parting_code": signed(parting[k]),
                        "distance_mv": (levels[k] - bench.ideal_threshold(threshold)) * 1e3})
        rows.append(row)
        print("# " + " ".join(f"{key} {value:+.2f}" if isinstance(value, float) else f"{key} {value}" for key, value in row.items()),
              file=sys.stderr)
    (corner.folder / "rotation.json").write_text(json.dumps({"rows": rows, "replay_mismatches": replayed}, indent=1))
    bench.figure("replay_mismatches", len(replayed))
    bench.figure("differing_codes", sum(1 for row in rows if row["sequencer"] != row["python"]))


def main():
    corner = bench.Corner.from_environment()
    stored, trials, replayed = sequencer_rotation(corner)
    record(corner, stored, trials, replayed)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ReplayError, bench.BenchError) as error:
        bench.fail(str(error))
