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

FIGURES

![transfer curve at tt](doc/transfer_tt.png)

The transfer curve above was written by `benches/ramp.py` in a `signoff sim` run of the ramp bench at
tt on 2026-12-19 (schematic, logic co-simulated): trim codes from the parallel search on
flash_array, then flash4 with a slow ramp and the pointer crossing the wrap from 15 to 0. The same
run at ss_cold and ff_hot also gave every code in order.

Figures that are not rows of the specification:

| Figure | Value | Run |
|---|---|---|
| untrimmed offset sigma (stretch, at most 20 mV) | OFFSET | offset bench, 20 fixed-seed samples, tt |
| trim reach at code 31 | 118.9 / 80.0 / 140.8 mV at tt / ss_cold / ff_hot | trim bench on the final slice (doc/slice.rst) |
| slice leakage, clk low | 0.42 nA at tt, 29 nA at ff_hot | transient of one slice (doc/slice.rst) |
| flash_array run time | about 9 to 15 s of ngspice a 5 ns cycle, 11 s to load, 2.3 GB | transitions bench |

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
| `spice/` | hand-written levels: `flash_array`, `flash_core`, `flash4_analog`, `flash4` |
| `rtl/` | `flash_logic` and its co-simulation wrapper |
| `logic/` | Yosys synthesis and OpenSTA power scripts |
| `benches/` | the sign-off benches (ngspice decks and Python command benches) |
| `sorrel/` | Python package: ngspice session driver, trim search, measurements |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them |
| `doc/` | block pages, the design review table and the failure notes |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
