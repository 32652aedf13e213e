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
 refn ──┘   ▲                           ▲  10 plate enables, cal, nbr per slice ◄──┤
 clk ──► clkdrv ──── clk to slices ─────┘                                          │
            └──────── clk_dig ─────────────────────────────────────────────────────┘
 pd ───► ladder switch, clkdrv gate, flash_logic
```

## Status

| Block | Schematic | Layout | DRC | LVS | Extraction | Simulated in signoff/flash.toml as |
|---|---|---|---|---|---|---|
| slice | xschem, 126 MOS | Magic script `layout/slice.tcl` | clean in KLayout and Magic | match | capacitance only | extraction, its fingers folded (`make extraction`) |
| ladder | xschem | not drawn | | | | schematic |
| clkdrv | xschem | not drawn | | | | schematic |
| flash_logic | SystemVerilog: capture, encoder, sequencer with the search, trim latches and their decode | routed by the stock OpenROAD flow (`logic/flow.sh`, sky130hd) | | | SPEF | co-simulated RTL, with the routed netlist's power and leakage |
| model | real-number SystemVerilog `flash_model` (doc/model.rst) | | | | | the model bench, with its parameters from slice runs of the same run |

Every bench of `signoff/flash.toml` and `signoff/slice.toml` simulates the drawn slice's
capacitance-only extraction. `make extraction` takes Magic's netlist and writes each group of
parallel fingers as copies of one finger, and the wiring capacitance of the plate enables and trim
plates, which hold their level through a run, to vss (`sorrel/fingers.py`, doc/layout.rst): the
trim bench at tt then costs 397 CPU-s, against 817 s on Magic's netlist as it comes, with the same
figures to within the scatter of a bisected threshold. `signoff/slice.toml` adds DRC, LVS, the
match of that netlist and the planted layout fault.

## Results

Each figure below comes from the `.ci/run` of commit 2ed2300 on a clean clone, with the worst sample
where a row has samples, unless its row names another run; that run was stopped after its spec
check, before the planted faults. Every transistor figure is simulated with the drawn slice's capacitance-only
extraction (its fingers folded, doc/layout.rst) and the ladder, clock driver and kit cells as
schematics under the levels above them, with the logic co-simulated in Icarus where the circuit is
flash4. signoff prints these rows as "on the schematic" because the ladder and the clock driver
have no layout. Model rows come from the real-number model with its parameters from slice runs of
the same bench run; logic rows from the RTL in Icarus and the routed netlist.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, function: codes missing or out of order on a slow ramp, the sequencer running | 0 | 0 | 0 | no value (ngspice crash) | met at tt and ss_cold |
| residual_offset: offset left after trim for offsets within +-80 mV, threshold 0, 7 and 14 pairs | 5 mV | 5.2 | 4.6 | 5.6 | missed: trim step |
| decision_time: 1 mV overdrive, full trim array | 2.0 ns | 1.17 | 1.89 | 0.85 | met |
| transitions: worst serving transition from ideal after calibration, 3 samples | 0.3 LSB | 0.09 | 0.11 | 0.11 | met |
| model_match: model transitions at the transistors' trim codes, 3 samples | 3 mV | 2.69 | 5.11 | 2.87 | missed at ss_cold |
| wakeup: power-down release to the settled code | 100 cycles | 5 | 6 | 4 | met |
| pd_current: transistors plus the routed logic's library leakage | 5 uA | 0.12 | 0.18 (CI run of 052d5b6) | 4.25 (3.97 in `signoff sim` of this revision) | met |
| power at 200 MS/s, the sequencer running | 3.0 mW | 4.66 | | | missed: clock load |
| model_inl: model, supply ramping 1.98 to 1.62 V, 2 samples | 0.2 LSB | 0.092 | 0.050 | 0.091 | met |
| model_sfdr (stretch): model, 98.5 MHz sine, 2 samples | 30 dB | 36.0 | 35.7 | 36.4 | met |
| cosim_codes: sequencer against the Python search on its decisions, and a rotation on the model, 2 samples | 0 | 0 | | | met in `signoff sim` of commit e35f656, two cycles a trial |
| untrimmed_offset_sigma (stretch), 20 samples | 20 mV | 17.8 | | | met |
| transition_inl (project row): end-point INL of each rotation state, 3 samples | 0.2 LSB | 0.067 | 0.083 | 0.095 | met |
| clock_edge (project row): slower clks edge into sixteen slices | 100 ps | 74.7 | 98.1 | 81.0 | met |
| trim_monotonic (project row): trim codes that move the threshold the wrong way | 0 | 0 | 0 | 0 | met |
| logic_bench, logic_reset: failures of the logic's testbench around the model; unknown outputs after reset | 0 | 0, 0 | | | met |
| logic_route, logic_setup_slack, logic_hold_slack: routed flash_logic, slow and fast corners, 5 % derate | 0, 0 ns, 0 ns | 0, +0.09, +0.19 | | | met in `make logic-routed` of this revision |

The residual is set by the reach of code 31 at ss_cold and by the widest step at ff_hot, and the
trim unit trades one against the other. No unit meets both with the one-sided finish (four recorded
attempts on the unit and two on the latch, doc/failures.rst); the half-step finish of the next
revision is to remove it. The power row misses because the 24 um clocked switches that even the
trim step over the pairs double the clock load; clkdrv and the slices take 4.12 mW of avdd and the
routed logic 0.50 mW. model_match missed at ss_cold (5.11 mV in sample 1) after it had met there in
the model's own runs, which preceded the slice's low-leakage output stage (doc/model.rst). In that run
two flash4 runs, the ramp at ff_hot and the pd bench at ss_cold, stopped with an ngspice protection
fault before writing a line, and cosim stopped on a bench error since mended; ngspice is now run
again under another deck name after such a crash (doc/failures.rst). The power-down current at
ff_hot is 0.26 uA of transistors (the low-leakage output stage, doc/slice.rst) and 3.97 uA of the
routed logic's library leakage in that run. Timing-driven placement at 30 % utilization has since
brought the routed logic to 3.70 uA (doc/logic.rst).

![transfer curve at tt](doc/transfer_tt.png)

The transfer curve above was drawn by the ramp bench (benches/ramp.py) at tt in the CI run named
below: the extracted slices, the logic co-simulated with the sequencer searching in the background,
dout against the input at each sampling edge. doc/datasheet.rst gathers the figures with their
minimum, typical and maximum over the corners.

## CI

`.ci/run` was run on a clean clone of commit 2ed2300 with 8 cores and 23 GB, an empty HOME and a copy
of shared/ beside it. The build, the 205 tests and the lock check passed, and its spec check of
`signoff/flash.toml` took 2177 s of wall time with seven jobs at once. It was stopped there: the cosim
bench had stopped on a bench error, and the ramp at ff_hot and the pd bench at ss_cold on an ngspice
protection fault. A second run on a clean clone of commit 052d5b6, which mends the cosim bench,
passed its build and 207 tests and gave the same figures as the first where both finished, and its
ramp at ff_hot crashed again. The crash follows the length of HOME (doc/failures.rst), and flash4
decks are now run again with HOME of other lengths after such a crash. That run had not ended when
these figures were written. doc/benches.rst gives the cost of each bench. Every transistor run of
the array holds about 2.3 GB, so `.ci/run` gives signoff one job for each 3 GB of memory.

## Use

Two commands set up everything on a fresh machine and run:

| Command | What it does |
|---|---|
| `make ramp` | the main job: builds the netlists, the logic and its routed netlist, searches the trim codes on flash4_analog, runs a slow full-scale ramp through flash4 with the sequencer co-simulated at the typical corner, prints the code table and writes the transfer curve to `build/ramp/transfer.png` |
| `make test` | builds everything and passes the unit tests (measurement code, trim search, replay of the sequencer's trials, ngspice session driver, the model and the encoder testbench in Icarus) |

`make layout` draws the slice (part of `make all`), `make layout-png` renews its picture in `doc/`,
`make extraction` writes the netlist of the drawn slice that the benches simulate (part of `make all`),
`make logic-routed` runs the OpenROAD flow on flash_logic and times the routed netlist at each corner
for the co-simulation's bridge delays (part of `make all`), `make levels` writes
`spice/flash4.spice` and `spice/flash4_analog.spice` from `sorrel/levels.py`, `make crossed` runs the
block benches at the crossed corners, `make ramp-mismatch` the ramp with two mismatch samples at
ss_cold, `make rotation` a whole rotation of the sequencer on the transistors against the Python
search (doc/cosim.rst), `make signoff` the whole sign-off, `make datasheet-plots` renews the
datasheet's plots from the last sign-off run, and `.ci/run` does what CI does: it installs the Python
packages into `.venv`, builds, runs the tests, runs `signoff run` on every configuration in `signoff/`
and prints `signoff/pending`.

The project needs the `signoff` command, which judges every row of the specification at every corner.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints. The other tools are ngspice (with libngspice and its
Icarus co-simulation library), xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenSTA and
OpenROAD with its flow scripts under `$FLOW_HOME`, with the sky130A PDK under `$PDK_ROOT`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: `slice`, `ladder`, `clkdrv` |
| `layout/` | the Magic script that draws the slice (doc/layout.rst), the script of its picture and the configuration with which `signoff extract` writes Magic's netlist of it |
| `spice/` | the levels above the cells: `flash_array` and `flash_core` hand-written, `flash4_analog` and `flash4` generated by `sorrel/levels.py` |
| `rtl/` | `flash_logic` and its co-simulation wrapper with its simulation-only trim load and trial log |
| `model/` | `flash_model`, the real-number SystemVerilog model of the ladder and the sixteen slices (doc/model.rst) |
| `logic/` | Yosys synthesis, the OpenROAD flow's script, configuration and SDC, and the OpenSTA timing, bridge delay and power scripts |
| `benches/` | the sign-off benches (ngspice decks and Python command benches) |
| `sorrel/` | Python package: ngspice session driver, trim search, measurements, and the folding of the slice's extraction |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them |
| `doc/` | the datasheet, block pages, the model, co-simulation and bench pages, the design review table and the failure notes |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
