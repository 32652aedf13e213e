flash_logic
===========

flash_logic captures the decisions of the sixteen comparators, removes the one that is out of
service, corrects single bubbles and registers the 4-bit code. It also runs the background
calibration: a sequencer steps the calibration pointer, drives the cal and nbr selects of every
slice from flops, searches the trim word of the comparator under calibration and keeps the
sixteen trim words in latches, decoded into the slices' plate enables.

The RTL is ``rtl/flash_logic.sv``. It is synthesised to sky130_fd_sc_hd, placed and routed by the
stock OpenROAD flow, and runs inside the transistor-level benches through d_cosim with Icarus
Verilog.

Ports
-----

======== ========= ===== =====================================================================
Port     Direction Width Function
======== ========= ===== =====================================================================
clk      input     1     clk_dig from clkdrv; comparators evaluate while it is high
rst_n    input     1     asynchronous reset, active low: trims to +0, pointer to 15
pd       input     1     power-down, asynchronous, active high
cal_en   input     1     background calibration runs while high; low freezes every trim
q        input     16    decisions held by the slices' SR latches, q[i] from comparator i
dout     output    4     offset binary code, the number of thresholds below the input; 0 in
                         power-down
cal      output    16    cal[i] is high while comparator i is under calibration
nbr      output    16    nbr[i] is high while comparator i serves its neighbour threshold i-1;
                         nbr[0] is always low
trim_b   output    160   plate enables, active low; slice k takes trim_b[10k+9:10k] =
                         {up_b4 .. up_b0, down_b4 .. down_b0}
======== ========= ===== =====================================================================

Registers
---------

============ ===== ========== ======= ============================================================
Register     Width Edge       Reset   Contents
============ ===== ========== ======= ============================================================
pointer      4     falling    15      comparator c under calibration, or the comparator whose
                                      selects changed last while none calibrates
step         4     falling    0       sequencer step (table below)
trial        6     falling    +0      trim word under trial, then the final word of the search
cal          16    falling    bit 15  selects, straight to the outputs
nbr          15    falling    0       selects of comparators 15 to 1, straight to the outputs
run_sync     2     falling    0       cal_en synchronizer
settle       5     falling    0       falling edges left of the hold after a power-down
pd_flag      1     rising     set     power-down flag, set asynchronously by pd or reset
pd_seen      2     rising     set     pd_flag synchronized, and one cycle later
pointer_eval 4     rising     15      pointer in force during the evaluation now ending
code_cap     4     rising     none    code of the evaluation now ending
decision_cap 1     rising     none    decision of comparator c in that evaluation
dout         4     falling    0       registered code, cleared asynchronously by pd and reset
word         6x16  latch      +0      trim words, sign in bit 5 and magnitude below
============ ===== ========== ======= ============================================================

Conversion
----------

Decision n is taken while clk is high after rising edge n and is held by the slice's SR latch
until decision n+1 forms. The code is formed straight from q during that time and captured on
rising edge n+1, together with the decision of comparator c for the search. pointer_eval, loaded
on rising edge n from the pointer applied on the falling edge before it, names the comparator
that is removed. dout takes the code on the falling edge after the capture, so it is valid
1.5 clock cycles plus clock-to-output after the sampling edge.

The encoder forms a 15-bit thermometer code t without the excluded comparator e, where t[j] is
q[j] for j < e and q[j+1] otherwise. Each bit is replaced by the majority of itself and its two
neighbours, with a 1 assumed below t[0] and a 0 above t[14]. The code is the number of ones after
the majority. An isolated wrong bit two or more positions from the transition is removed; one
next to the transition, or one position away from it, moves the code by one.

Sequencer
---------

With comparator c under calibration, comparator i serves threshold i for i < c and threshold
i-1 for i > c (nbr[i] = 1), and comparator 15 always serves threshold 14. The sequencer moves on
falling edges only, one step per edge, and changes the selects of at most one comparator on an
edge. Every select change is made before break: the comparator whose selects changed is the one
that the encoder removes during the evaluation that follows, so no first decision after a select
change reaches the code, and cal and nbr have 1.5 cycles to settle.

===== ===================================================================================
Step  Action on the falling edge that leaves the step
===== ===================================================================================
0     trial = +0; cal[c] rose on the edge before, so that first decision is never used
1     none; the +0 trial is decided in the evaluation that follows
2     sign = decision of the +0 trial, magnitude bit 4 set
3     none
4-10  even steps keep the bit under trial if the decision still equals the sign, and set
      the next lower bit; odd steps wait for the decision
12    bit 0 kept or dropped; a search whose sign is 1 adds one to the magnitude, saturating
      at 31 (one-sided finish); trial now holds the final word
13    cal[c] falls; comparator c serves threshold c beside comparator c+1, and the encoder
      still removes c; nbr[15] rises (a change in name only, comparator 15 has the same taps)
14    for c < 15: pointer c+1, cal[c+1] rises and nbr[c+1] falls, step 0
14    for c = 15: the walk begins: pointer 14, nbr[14] rises, step 15
15    walk: pointer p-1 and nbr[p-1] rises, until pointer 1 is left for pointer 0 with cal[0]
      rising, step 0
===== ===================================================================================

A trial code is applied on a falling edge, decided while clk is high after the next rising
edge and captured on the rising edge after that, so a trial takes two cycles and the plate
enables have half a cycle to settle. A search therefore takes 13 falling edges from the rise of
cal, a comparator 15 edges in all, and a rotation 16 x 15 + 14 = 254 cycles (1.27 us).

The walk exists because the wrap from 15 to 0 moves every comparator from 1 to 14 to its
neighbour threshold. Done at once, fourteen first decisions after a select change would reach
the code. The walk moves one comparator a cycle, from 14 down to 1, while its lower neighbour
still covers the threshold it takes over.

Reset leaves comparator 15 under calibration at step 0, so the first search after reset is
comparator 15's, and the wrap to comparator 0 follows it.

Trim words
----------

Each trim word is six dlrtp_1 latches (reset to +0 by rst_n) behind a dlclkp_1 clock gate on
the inverted clock, whose enable is the slice's cal flop. The latch is transparent in every low
clock phase that follows a falling edge with cal[k] high, so it follows the trial register while
comparator k calibrates and for one phase after cal[k] falls, which the final word, written one
edge before, has settled for. The words of the other fifteen comparators are never written.
Each word is decoded after its latch: sign 1 switches in the up array (raises the threshold),
sign 0 the down array, every enable of a unit that is in is low, and the other array's enables
are all high.

Note that while a search is held (cal_en low, or the hold after a power-down), the latch of
comparator c keeps following the trial register, which then holds still. Between the rise of
cal[c] and step 0 it shows the final word of the comparator searched before.

cal_en
------

cal_en passes two falling-edge flops. While their output is low the sequencer holds in its step,
and every trim holds: the fifteen serving comparators' latches are closed, and comparator c's
follows a trial register that does not move. A hold that finds a search under way (steps 0 to 12)
sets the step to 0, so that the search of comparator c restarts from +0 on the second falling
edge after the synchronized cal_en returns. A hold at step 13, 14 or 15 resumes where it stopped.
Comparator c stays out of the code throughout, covered by its neighbour.

Power-down and reset
--------------------

clkdrv gates clk at the pin with a latch that passes pd only while clk is low, so clk_dig stops
low after a whole high phase and nothing in the logic moves in power-down. pd sets pd_flag
asynchronously and clears dout at once. Every other flop sees a power-down only through pd_seen,
which changes on rising edges: a pd edge near a falling edge cannot update some sequencer flops
and not others. After a release, pd_seen is high from the first rising edge to the second, which
holds the sequencer, restarts a search under way and loads the settling counter, and dout stays
0 until the second falling edge. The code of the first edge after a release comes from decisions
held through the power-down.

The sequencer then holds for 32 falling edges (160 ns) after the release before the restarted
search takes its first trial. The slowest ladder mode is about 15 ns at ss_cold, and the largest
tap step on release, tap 15 rising by 375 mV from refn, is left under 10 uV after 160 ns, far
inside a trim step. Every stored word is kept through a power-down, and the search of comparator
c restarts from +0.

rst_n clears every register and latch at once, sets pd_flag and pd_seen, and holds dout at 0
until the second falling edge after its release. The settling hold does not follow a reset.
Because pd_seen holds the sequencer on the first falling edge after a release, no sequencer flop
leaves reset on a clock edge with a new state.

Co-simulation
-------------

``rtl/flash_cosim.sv`` wraps flash_logic for d_cosim with one input vector and output vectors of
at most 32 bits, because the Icarus shim of d_cosim hangs as soon as a bit of a wider port
changes. d_cosim joins the ports in declaration order, and in every port the first node listed is
the most significant bit.

======== ===== ===========================================
Vector   Width Bits, most significant first
======== ===== ===========================================
din      20    clk, rst_n, pd, cal_en, q[15:0]
dout     4     dout[3:0]
selects  32    cal[15:0], nbr[15:0]
trims4   32    trim_b[159:128]
trims3   32    trim_b[127:96]
trims2   32    trim_b[95:64]
trims1   32    trim_b[63:32]
trims0   32    trim_b[31:0]
======== ===== ===========================================

The wrapper dumps a VCD of flash_logic for power analysis when the simulator arguments contain
``+vcd`` (file flash_logic.vcd in the working folder) or ``+vcd=FILE``, or when the image is built
with ``-DFLASH_VCD``. A d_cosim model line can only pass the plain ``+vcd``, because ngspice reads
an equals sign there as an expression. In the VCD the logic sits under the scope flash_cosim/core.

Timing constraints
------------------

``logic/flash_logic.sdc`` constrains the flow with a 5 ns clock on clk, a 5 % derate on every cell
and net (early and late), a buf_1 driving every input and 5 fF on every output.

============ ================================== ===============================================
Ports        Constraint                         Reason
============ ================================== ===============================================
q            input delay max 1.81 ns, min       slowest decision 1.808 ns (ss_cold) on the
             0.24 ns                            extracted slice; fastest 0.237 ns (ff_hot) on
                                                the schematic, below the extraction's 0.341 ns
cal, nbr     multicycle 2 (setup), 1 (hold);    no first decision after a select change is used;
             output delay max 2.9 ns            the In node settled to 0.46 mV 2.35 ns after a
                                                select change at ss_cold, 0.1 mV needs 2.9 ns
trim_b       output delay max 1.0 ns, half a    plate drivers into the trim plates, an estimate
             cycle from the falling edge        at ss_cold, not a measured figure
dout         output delay max 1.0 ns to the     the loop takes the code on the rising edge
             next rising edge
rst_n, pd,   max delay 5 ns, no hold check      asynchronous sets and clears, pd changes with
cal_en                                          clk_dig stopped, cal_en enters a synchronizer
============ ================================== ===============================================

The decision figures come from ``signoff run signoff/slice.toml`` on the extracted slice and from
the decision bench on the schematic (doc/slice.rst). The selector figure is the ss_cold run of
doc/slice.rst, Selector settling, with 2 um selector PMOS.

Flow
----

``logic/flow.sh FOLDER`` runs the stock OpenROAD-flow-scripts flow ($FLOW_HOME, platform sky130hd)
with ``logic/config.mk``: Yosys with the slang front end and ``-D SYNTHESIS`` (so the trim latches
and clock gates are kit cells), area-oriented ABC, 25 % core utilization, no port buffers
(DONT_BUFFER_PORTS = 1, since every port meets a kit buffer in flash4), the slow
(ss_n40C_1v60) and fast (ff_100C_1v95) corners repaired together with a hold margin of 50 ps,
and timing repaired once more after the clock tree with the SDC read again
(``logic/post_cts.tcl``). ``logic/report.tcl`` then times the routed design with its extracted
parasitics at both corners and prints the worst setup and hold slack. ``make logic-routed`` (part
of ``make all``) runs the flow in build/logic/flow and copies the routed netlist and its
parasitics to build/logic/flash_logic_routed.v and .spef, which the pd and power benches read
through ``logic/power.tcl``.

The flow was run once on this version of the RTL (logic/flow.sh on the worktree's build folder,
OpenROAD 26Q2, about 15 minutes on two cores and 1041 CPU-s). The routed design has no
violation, and misses its timing at both corners:

============================================ ============= =============
Figure                                       slow          fast
============================================ ============= =============
detailed-route violations                    0
worst setup slack                            -6.84 ns      -0.44 ns
worst hold slack                             -0.93 ns      -0.20 ns
============================================ ============= =============

The setup misses are the code (the ones count of 15 bits through fa_1 cells) and the search's
next trial on its half-cycle path. The hold misses are the capture of the code and of comparator
c's decision, which the fastest decision reaches before the clock tree has delivered the edge.
The first run at 40 % utilization overflowed in global routing and was stopped.

Library leakage of the routed netlist (logic/power.tcl on build/logic/flash_logic_routed.v with
its parasitics, q at 0.1 toggles a cycle) is 6.87 uA at ff_100C_1v95, 0.0034 uA at tt_025C_1v80
and 0.0009 uA at ss_n40C_1v60, with 3.45, 2.80 and 2.14 mW. Of the 6.87 uA, 84 clkbuf_16 of the
clock tree take 1.56 uA, and the buffers and upsized gates of the setup repair most of the rest.
The figure is over the budget of 3.7 uA (about twice the 3.39 uA of the synthesised netlist)
until timing closes without that repair and the tree is built from smaller buffers.

The routed paths that the co-simulation's bridges stand for were not reported, because the
timing is not closed.

Verification
------------

====================================== ====================================================
Testbench                              Checks
====================================== ====================================================
tests/logic/encoder_tb.sv (pytest)     dout after every edge against a reference encoder,
                                       with the excluded comparator taken from the select
                                       changes seen on the outputs; at most one comparator's
                                       selects change on an edge; cal_en low; the wrap; every
                                       code at every state; removable bubbles; power-down at
                                       six phases with the clock running and stopped; 3000
                                       cycles of random decisions; reset at six phases
benches/logic_tb.sv (signoff row       flash_logic around flash_model with
logic_bench)                           tests/cases/model_typical.txt; every output after every
                                       edge against a reference of the sequencer; the first
                                       decision of a comparator after its selects change
                                       reaches the logic inverted against the code, with the
                                       input near that comparator's threshold; inputs beyond
                                       full scale; every ended search checked against
                                       sorrel.search.TrimSearch; cal_en low at twelve points;
                                       power-down at six phases, during the settling hold and
                                       with cal_en low; reset at six phases
benches/logic_reset.sv (signoff row    every output bit after each clock edge from power-up
logic_reset)                           with unknown inputs, reset with the clock stopped and
                                       running and with pd high, on the RTL and on the
                                       synthesised netlist with the kit's functional models
====================================== ====================================================

The planted fault tests/faults/encoder_pointer.patch makes the encoder remove the comparator of
the present pointer instead of pointer_eval. The logic bench then fails (655 failures).

The results below were obtained with Icarus Verilog 13.0, Yosys 0.69 and OpenSTA on this
version of the RTL. CPU times are those of one run.

========================================================== ============================ ======
Run                                                        Result                       CPU
========================================================== ============================ ======
encoder testbench on the RTL                               92506 checks passed          4 s
encoder testbench on the synthesised netlist, kit models   92506 checks passed          4 s
logic_tb (signoff sim, RTL around the model)               0 failures in 101320 checks, 9 s
                                                           139 searches
logic_tb on the synthesised netlist, kit models            0 failures                   (not a
                                                                                        row)
logic_reset (signoff sim, RTL and synthesised netlist)     0 unknown output bits        2 s
logic_tb with tests/faults/encoder_pointer.patch           655 failures                 8 s
synthesis (logic/synth.tcl)                                641 cells: 68 flops, 96      2 s
                                                           latches, 16 clock gates
========================================================== ============================ ======

Library leakage of the synthesised netlist (logic/power.tcl with LOGIC_NETLIST set to it and
LOGIC_SPEF=none, q at 0.1 toggles a cycle): 3.39 uA at ff_100C_1v95, 0.0013 uA at tt_025C_1v80
and 0.0002 uA at ss_n40C_1v60, with 1.13, 0.94 and 0.73 mW. The routed figure, which the budget
of 3.7 uA at ff_100C_1v95 binds, adds the clock tree and the hold buffers.

Build
-----

All commands run from the project root.

======================== ==========================================================================
Product                  Command
======================== ==========================================================================
Icarus image for d_cosim ``make build/logic/flash_cosim.vvp``
gate netlist             ``make build/logic/flash_logic.v`` (logic/synth.tcl, for the gate-level tests)
routed netlist           ``make logic-routed`` (logic/flow.sh, two cores)
power at a corner        ``LOGIC_CORNER=tt sta -no_init -no_splash -exit logic/power.tcl``
testbenches              ``signoff sim signoff/flash.toml logic_tb`` (and logic_reset, logic_flow)
======================== ==========================================================================

d_cosim loads ``ivlng.so`` and ``ivlng.vpi`` from /usr/local/lib/ngspice and libvvp from the
library path. The power script takes its settings from the environment:

=============== ============================================== ======================================
Variable        Meaning                                        Default
=============== ============================================== ======================================
LOGIC_CORNER    tt, ss_cold, ff_hot or a Liberty view name     tt
LOGIC_NETLIST   gate netlist                                   build/logic/flash_logic_routed.v
LOGIC_SPEF      parasitics, or none                            build/logic/flash_logic_routed.spef
LOGIC_VCD       VCD of the co-simulation                       none
LOGIC_VCD_SCOPE scope of flash_logic in the VCD                flash_cosim/core
LOGIC_ACTIVITY  toggles per cycle of every q bit without a VCD 0.1
=============== ============================================== ======================================

The script prints ``logic_power_mw = X`` and ``logic_leakage_ua = Y``. Leakage current is the
library leakage power divided by the supply of the Liberty view.
