import json
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorrel import bench
from sorrel.measure import MeasurementError, inl_dnl, ramp_transitions, spectrum_sfdr, worst
from sorrel.model import SUPPLIES, compile_model, noise_run, record, row_run, slice_run, write_parameters
from sorrel.spice import RETRY_HOMES, SimulationError

LOGIC = bench.ROOT / "rtl" / "flash_logic.sv"

# A slow ramp past both ends of full scale over 16384 samples finds every transition from the code
# histogram, noise and rotation included, with about 900 samples a code. The sine sits near
# Nyquist at 98.5 MHz (2017 cycles, prime, in 4096 samples, so the record is coherent and its
# harmonics fold at least 62 bins from the carrier), 0.3 dB under full scale. The supply ramps
# from 1.98 to 1.62 V over each record.
RAMP = (-0.45, 0.45)
RAMP_SAMPLES = 16384
SINE_SAMPLES = 4096
SINE_CYCLES = 2017
SINE_AMPLITUDE = 0.385


def run_jobs(corner, jobs):
    """Each job (function, *arguments) called with the corner in a process of its own, two at a time.

    A process that ngspice ends with a signal breaks the pool; its jobs and those not yet done run
    once more in a new pool, with HOME of another length (sorrel/spice.py, RETRY_HOMES).
    """
    results = [None] * len(jobs)
    pending = list(range(len(jobs)))
    for home in (None, RETRY_HOMES[0]):
        if home:
            print(f"# a simulation process died; jobs {pending} run again with HOME={home}", file=sys.stderr, flush=True)
            os.environ["HOME"] = home
        try:
            # A process that has held one circuit is not given another: libngspice reused that way
            # aborted with a corrupted heap at ss_cold.
            with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("spawn"), max_tasks_per_child=1) as pool:
                futures = {index: pool.submit(jobs[index][0], corner, *jobs[index][1:]) for index in pending}
                for index, future in futures.items():
                    results[index] = future.result()
            return results
        except BrokenProcessPool:
            pending = [index for index in pending if results[index] is None]
    raise SimulationError(f"a simulation process died twice; jobs {pending} gave no result")


def main():
    corner = bench.Corner.from_environment()
    try:
        seed = int(corner.seed or 1)
    except ValueError:
        raise bench.BenchError(f"mismatch seed {corner.seed!r} is not a number") from None

    # libngspice holds one circuit a process, so every run has a process of its own; two at a time
    jobs = [(slice_run, supply) for supply in SUPPLIES] + [(row_run,)] + [(noise_run, supply) for supply in SUPPLIES]
    slice_low, slice_high, rows, *noises = run_jobs(corner, jobs)
    slices = [slice_low, slice_high]
    for run in slices:
        print(f"# slices at {run['supply']:g} V: {run['cycles']} cycles, {run['cpu']:.0f} CPU-s", file=sys.stderr)
    print(f"# row of sixteen at both ends: {rows['cycles']} cycles, {rows['cpu']:.0f} CPU-s", file=sys.stderr)
    for run in noises:
        print(f"# noise at {run['supply']:g} V: {run['density'] * 1e9:.1f} nV/rtHz over 1/(2 x {run['integration'] * 1e12:.0f} ps), "
              f"{run['sigma'] * 1e3:.2f} mV rms, {run['cpu']:.0f} CPU-s", file=sys.stderr)
    parameters = corner.folder / "model_parameters.txt"
    write_parameters(parameters, slices, rows["supplies"], [run["sigma"] for run in noises])
    (corner.folder / "model_runs.json").write_text(json.dumps({"slices": slices, "rows": rows, "noise": noises}, indent=1))

    image = compile_model(corner.folder, parameters, seed, LOGIC)
    ramp = record(corner.folder, image, "ramp", RAMP_SAMPLES, ["+ramp", f"+start={RAMP[0]}", f"+stop={RAMP[1]}"])
    sine = record(corner.folder, image, "sine", SINE_SAMPLES, [f"+cycles={SINE_CYCLES}", f"+amplitude={SINE_AMPLITUDE}"])

    levels = ramp_transitions(ramp, *RAMP)
    inl, dnl = inl_dnl(levels)
    for k, (level, error) in enumerate(zip(levels, inl), start=1):
        print(f"# transition {k:2d}: {level * 1e3:+8.2f} mV, INL {error:+.3f} LSB", file=sys.stderr)
    bench.figure("inl_lsb", abs(worst(inl)[0]))
    bench.figure("dnl_lsb", abs(worst(dnl)[0]))
    bench.figure("sfdr_db", spectrum_sfdr(sine, cycles=SINE_CYCLES))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, bench.BenchError) as error:
        bench.fail(str(error))
