# flash4

flash4 is a 4-bit, 200 MS/s flash quantizer hard macro in SKY130 for the multi-bit loop of a
delta-sigma ADC. Sixteen Lewis-Gray dynamic comparators serve fifteen thresholds taken from a
res_high_po ladder. One comparator at a time leaves the signal path and has its offset trimmed in the
background by MOS-capacitor arrays on its latch nodes, while its neighbour covers its threshold. A
thermometer-to-binary encoder with bubble correction forms the code. Full scale is 0.8 Vpp
differential around 1.0 V (1 LSB = 50 mV), and the supply is 1.62 to 1.98 V.

```
 inp, inn ──────────────────────────┬───────────── ... ─────────┐
 refp ──┐                           │                           │
        ladder ── taps 1..15 ── slice 0 ── slice 1 ... slice 15 ── q[15:0] ──► flash_logic ──► dout[3:0]
 refn ──┘   ▲                           ▲  trim[5:0], cal, nbr per slice ◄─────────┤
 clk ──► clkdrv ──── clk to slices ─────┘                                          │
            └──────── clk_dig ─────────────────────────────────────────────────────┘
 pd ───► ladder switch, clkdrv gate, flash_logic
```

## Results

Every figure below is from the schematic (xschem leaf cells under the hand-written levels, kit
devices with junction areas and estimated wire loads), simulated in ngspice with the logic
co-simulated in Icarus where the circuit is flash4. No block is drawn yet, so no figure comes from
an extracted layout, and the real-number model is not built yet. The figures come from the CI run
named under the table; `signoff/pending` lists what is open.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, function: codes missing or out of order on a slow ramp (flash4, logic co-simulated) | 0 | 0 | 0 | 0 | met on the schematic |
| residual_offset: offset left after trim for offsets within +-80 mV | 5 mV | 3.96 | 3.69 | 4.61 | met on the schematic; slice not drawn |
| decision_time: 1 mV overdrive, full trim array | 2.0 ns | 1.07 | 1.68 | 0.75 | met on the schematic; slice not drawn |
| transitions: worst serving transition from ideal after calibration, 3 samples | 0.3 LSB | 0.14 | 0.15 | 0.17 | met on the schematic |
| transition_inl (project row): end-point INL of each rotation state, 3 samples | 0.2 LSB | 0.14 | 0.12 | 0.12 | met on the schematic |
| wakeup: power-down release to the settled code | 100 cycles | 4 | 4 | 4 | met on the schematic |
| pd_current: transistors plus the logic's library leakage | 5 uA | 0.84 | 0.85 | 2.33 | met on the schematic |
| power at 200 MS/s | 3.0 mW | 2.37 | | | met on the schematic (tt only, as the specification states) |
| model_match, model_inl, model_sfdr (stretch), cosim_codes, logic_bench, logic_reset, logic_route, logic_setup_slack, logic_hold_slack | | | | | pending: parts not built |

The figures come from the CI run (`.ci/run` on a clean clone of commit f7a9adb, 2026-12-19),
schematic, with the worst sample where a row has samples.

![transfer curve at tt](doc/transfer_tt.png)

The transfer curve above was written by `benches/ramp.py` in a `signoff sim` run of the ramp bench at
tt on 2026-12-19 (schematic, logic co-simulated): trim codes from the parallel search on
flash_array, then flash4 with a slow ramp and the pointer crossing the wrap from 15 to 0. The same
run at ss_cold and ff_hot also gave every code in order.

Figures that are not rows of the specification:

| Figure | Value | Run |
|---|---|---|
| untrimmed offset sigma (stretch, at most 20 mV) | 16.6 mV (-21.6 to +29.7 mV) | CI run above, offset bench, 20 fixed-seed samples, tt |
| trim reach at code 31 | 118.9 / 80.0 / 140.8 mV at tt / ss_cold / ff_hot | trim bench on the final slice (doc/slice.rst) |
| slice leakage, clk low | 0.42 nA at tt, 29 nA at ff_hot | transient of one slice (doc/slice.rst) |
| power at tt, by supply | avdd 1.64 mW (slices, clock driver), logic 0.71 mW, references 0.02 mW, dvdd boundary cells 0.003 mW | CI run above, power bench; logic from OpenSTA on the synthesised netlist with the co-simulation's activity |
| flash_array run time | about 9 to 15 s of ngspice a 5 ns cycle, 11 s to load, 2.3 GB | transitions bench |

## CI

`.ci/run` took 74 minutes (4418 s) on a clean clone with 8 cores and 23 GB (the run named above), against the plan's
35 minutes. The array has about 2800 MOS rather than the planned 1600, a flash_array cycle takes 9 to
15 s of ngspice and a flash4 cycle with the co-simulation about 25 s, so the ramp and wake-up runs
take 40 to 45 minutes each. Every transistor run of the array holds about 2.3 GB, so `.ci/run` gives
signoff one job for each 3 GB of memory (7 here).

## Use

Two commands set up everything on a fresh machine and run:

| Command | What it does |
|---|---|
| `make ramp` | the main job: builds the netlists and the logic, searches the trim codes on flash_array, runs a slow full-scale ramp through flash4 with the logic co-simulated at the typical corner, prints the code table and writes the transfer curve to `build/ramp/transfer.png` |
| `make test` | builds everything and passes the unit tests (measurement code, trim search, ngspice session driver, the encoder testbench in Icarus) |

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it installs the Python
packages into `.venv`, builds, runs the tests, runs `signoff run` on every configuration in `signoff/`
and prints `signoff/pending`.

The project needs the `signoff` command, which judges every row of the specification at every corner.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints. The other tools are ngspice (with libngspice and its
Icarus co-simulation library), xschem, Icarus Verilog, Yosys and OpenSTA, with the sky130A PDK under
`$PDK_ROOT`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: `slice`, `ladder`, `clkdrv` |
| `layout/` | the Magic script that draws the slice (doc/layout.rst) and the script of its picture |
| `spice/` | hand-written levels: `flash_array`, `flash_core`, `flash4_analog`, `flash4` |
| `rtl/` | `flash_logic` and its co-simulation wrapper |
| `logic/` | Yosys synthesis and OpenSTA power scripts |
| `benches/` | the sign-off benches (ngspice decks and Python command benches) |
| `sorrel/` | Python package: ngspice session driver, trim search, measurements |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them |
| `doc/` | block pages, the design review table and the failure notes |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
