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
pointer      4     gated      15      comparator c under calibration, or the comparator whose
                                      selects changed last while none calibrates
step         4     gated      0       sequencer step (table below)
waited       1     gated      0       the first edge of an odd search step has passed
restart      1     falling    0       a held search restarts: step reads 0 until the next edge
                                      that is not held
trial        6     gated      +0      trim word under trial, then the final word of the search
cal          16    gated      bit 15  selects, straight to the outputs
nbr          15    gated      0       selects of comparators 15 to 1, straight to the outputs
run_sync     2     falling    0       cal_en synchronizer
settle       5     falling    0       falling edges left of the hold after a power-down
settling     1     falling    0       settle is not 0
pd_flag      1     rising     set     power-down flag, set asynchronously by pd or reset
pd_seen      2     rising     set     pd_flag synchronized, and one cycle later
running      1     rising     0       the next falling edge is not held; enables the clock gate
pointer_eval 4     rising     15      pointer in force during the evaluation now ending
code_cap     4     rising     none    code of the evaluation now ending
decision_cap 1     rising     none    decision of comparator c in that evaluation
dout         4     falling    0       registered code, cleared asynchronously by pd and reset
word         6x16  latch      +0      trim words, sign in bit 5 and magnitude below; open
                                      while cal[k] is high
============ ===== ========== ======= ============================================================

Gated registers take the falling edges that the sequencer's two clock gates (dlclkp_4 on the
inverted clock, enabled by running) let through, which are the edges on which the sequencer is
not held. One gate clocks step, waited, pointer and trial, the other cal and nbr, so that the pointer,
which pointer_eval takes half a cycle later, has a light clock net. pointer, pointer_eval and pd_seen are stored inverted, in flops that reset to 0,
because the flops that set are about 0.6 ns slower at ss_n40C_1v60.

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
neighbours, with a 1 assumed below t[0] and a 0 above t[14], which gives the corrected code m.
Every position k from 0 to 15 where m steps from 1 (at k-1, or below m[0]) to 0 (at k, or
above m[14]) marks code k, and each bit of the code is the OR of the marks whose code has that
bit set. An isolated wrong bit two or more positions from the transition is removed; one next
to the transition, or one position away from it, moves the code by one.

After a single bubble the majority leaves one step, and the code equals the number of ones in
m. Several bubbles can leave more than one step, and the code is then the OR of their codes:
steps at 4 and 12 give 12 where m holds 8 ones, and the alternating t = 1010...1 gives 14. The
ones count took 9.5 ns through a ripple of full adders at ss_n40C_1v60, and the marks and OR
trees take three gate levels (doc/failures.rst). A code from several bubbles is wrong in either
form, and such bubbles need two comparators far from the transition to fail at once.

Sequencer
---------

With comparator c under calibration, comparator i serves threshold i for i < c and threshold
i-1 for i > c (nbr[i] = 1), and comparator 15 always serves threshold 14. The sequencer moves on
falling edges only, at most one step per edge, and changes the selects of at most one comparator on an
edge. Every select change is made before break: the comparator whose selects changed is the one
that the encoder removes during the evaluation that follows, so no first decision after a select
change reaches the code, and cal and nbr have 1.5 cycles to settle.

===== ===================================================================================
Step  Action on the falling edge that leaves the step
===== ===================================================================================
0     trial = +0; cal[c] rose on the edge before, so that first decision is never used
1     none; the step lasts two edges, and the +0 trial is decided in the evaluation after
      its second rising edge
2     sign = decision of the +0 trial, magnitude bit 4 set
3-11  odd steps last two edges and wait for the decision; even steps keep the bit under
      trial if the decision still equals the sign, and set the next lower bit
12    bit 0 kept or dropped; a search whose sign is 1 adds one to the magnitude, saturating
      at 31 (one-sided finish); trial now holds the final word
13    cal[c] falls; comparator c serves threshold c beside comparator c+1, and the encoder
      still removes c; nbr[15] rises (a change in name only, comparator 15 has the same taps)
14    for c < 15: pointer c+1, cal[c+1] rises and nbr[c+1] falls, step 0
14    for c = 15: the walk begins: pointer 14, nbr[14] rises, step 15
15    walk: pointer p-1 and nbr[p-1] rises, until pointer 1 is left for pointer 0 with cal[0]
      rising, step 0
===== ===================================================================================

A trial code is applied on a falling edge, and the plate enables change only then, in
precharge. The step after a trial lasts two falling edges, counted by waited. The evaluation
after the first rising edge can see the plate enables still settling and is discarded. The
evaluation after the second decides the trial, and its decision is captured on the rising edge
after it and used on the falling edge that follows, three cycles after the trial was applied.
The plate enables therefore have 1.5 cycles to settle. A search takes 19 falling edges from the
rise of cal, a comparator 21 edges in all, and a rotation 16 x 21 + 14 = 350 cycles (1.75 us).

The decision is captured on a rising edge and used on the falling edge after it. Both trials
that can follow, one for each decision, are formed from the trial and step registers during the
cycle before, so the captured decision only selects between them, through a kit multiplexer,
on its half-cycle path. In the same way the hold of each falling edge is decided on the rising
edge before it (running), and only reaches the two clock gates and the restart flop. A hold in
mid-search stops the step register and sets restart, and step reads 0 until the first edge that
is not held.

The walk exists because the wrap from 15 to 0 moves every comparator from 1 to 14 to its
neighbour threshold. Done at once, fourteen first decisions after a select change would reach
the code. The walk moves one comparator a cycle, from 14 down to 1, while its lower neighbour
still covers the threshold it takes over.

Reset leaves comparator 15 under calibration at step 0, so the first search after reset is
comparator 15's, and the wrap to comparator 0 follows it.

Trim words
----------

Each trim word is six dlrtp_1 latches (reset to +0 by rst_n) whose enable is the slice's cal
flop. The latch is open while cal[k] is high, so it follows the trial register while comparator
k calibrates. cal[k] falls on step 13, one edge after the final word was written, and the trial
register holds that word until step 0 of the next search, so the latch closes on a settled
input. The words of the other fifteen comparators are never written. Each word is decoded after
its latch: sign 1 switches in the up array (raises the threshold), sign 0 the down array, every
enable of a unit that is in is low, and the other array's enables are all high.

Because cal[c] rises on the handover, one falling edge before step 0, the latch of comparator c
shows the final word of the comparator searched before from the rise of cal[c] until step 0
applies +0. No decision of comparator c is used in that time. While a search is held (cal_en
low, or the hold after a power-down), the latch of comparator c keeps following the trial
register, which then holds still.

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
trim_b       multicycle 2 (setup), 1 (hold);    the evaluation half a cycle after a trial is
             output delay max 1.0 ns            discarded; 1.0 ns for the plate drivers into the
                                                trim plates is an estimate at ss_cold, not a
                                                measured figure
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

``logic/flow.sh FOLDER`` synthesises the RTL with ``logic/synth.tcl`` (Yosys with the slang front
end and ``-D SYNTHESIS``, so the trim latches, the clock gates and the trial's multiplexers are
kit cells) and runs the stock OpenROAD-flow-scripts flow ($FLOW_HOME, platform sky130hd) on that
netlist with ``logic/config.mk``. On one version of the RTL the flow's own synthesis gave cells
whose Liberty leakage at ff_100C_1v95 summed to 4.45 uA, against 3.94 uA for ``logic/synth.tcl``,
which also leaves out the slow stacked gates (maj3, or3, or4, and4, nor4). The core is at 25 % utilization, with no port buffers
(DONT_BUFFER_PORTS = 1, since every port meets a kit buffer in flash4) and timing-driven placement
at a density of 0.55. The slow (ss_n40C_1v60) and fast (ff_100C_1v95) corners are repaired together
with a hold margin of 50 ps.

The clock tree is built on clk alone, from clkbuf_8 and clkbuf_16 in clusters of up to 30 sinks,
with no delay added to match the clock gates' branches and no dummy loads. ``logic/post_cts.tcl``
then moves the root buffer beside the clock pin, moves the four dout flops onto the root
buffer's output, one level ahead of the leaves, reads the SDC again and repairs timing.
``logic/report.tcl`` times the routed design with its extracted parasitics at both corners and prints the worst setup
and hold slack, and the worst setup slack to the plate enables, to dout and to the flops. It
times the trim latches as open, because their enables are the cal flops and not a clock.

``make logic-routed`` (part of ``make all``) runs the flow in build/logic/flow and copies the
routed netlist and its parasitics to build/logic/flash_logic_routed.v and .spef, which the pd and
power benches read through ``logic/power.tcl``.

The figures below come from ``make logic-routed`` with the configuration of this revision (30 %
utilization, timing-driven placement at a density of 0.60; OpenROAD 26Q2, about 6 minutes of wall
time on two cores). The routed design has no violation:

============================================ ============= =============
Figure                                       slow          fast
============================================ ============= =============
detailed-route violations                    0
worst setup slack                            0.09 ns        1.06 ns
  to trim_b                                  1.38 ns        4.98 ns
  to dout                                    0.15 ns        1.06 ns
  to the flops                               0.09 ns        1.81 ns
worst hold slack                             0.22 ns        0.19 ns
============================================ ============= =============

The plate enables' path runs from the falling edge through the clock tree, the search's clock
gate, the trial register, the buffers to its sixteen latches, the open latch and the decode, and
has 1.5 cycles less the SDC's 1.0 ns for the plate drivers. The least margin is on the code
capture (0.09 ns) and on dout (0.15 ns).

Library leakage of the routed netlist (logic/power.tcl on build/logic/flash_logic_routed.v with
its parasitics, q at 0.1 toggles a cycle) is 3.70 uA (3.698) at ff_100C_1v95, inside the budget of
3.7 uA, 0.0014 uA at tt_025C_1v80 and 0.0003 uA at ss_n40C_1v60, with 0.58, 0.48 and 0.37 mW. By the
cells' Liberty leakage, the 96 trim latches account for about 0.9 uA, the 72 flops for about
1.3 uA and the 59 buf_4 and 2 buf_6 that the placer's repair and the repairs after the tree and
after global routing inserted for about 0.4 uA. With placement that was not timing-driven the same
RTL leaked 3.97 uA, and at 25 % utilization and a density of 0.55 it leaked 3.74 uA
(doc/failures.rst). The margin to the budget is 2 nA, so a change of the RTL or the flow must be
measured again.

The co-simulation's bridges carry the routed delays at each corner (doc/cosim.rst):
``make logic-routed`` runs ``logic/delays.tcl`` on the routed netlist and its parasitics at
tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95, without the derate, and every flash4 deck takes the
file of its corner. On the netlist of this RTL (make logic-routed on this machine):

=========================================== ============= ============= =============
Path, from the clock edge at the clk pin    tt_025C_1v80  ss_n40C_1v60  ff_100C_1v95
=========================================== ============= ============= =============
falling edge to dout                        0.45-0.52 ns  0.99-1.12 ns  0.30-0.35 ns
falling edge to cal and nbr, slowest        1.48 ns       3.31 ns       0.97 ns
falling edge to trim_b, slowest             2.11 ns       4.70 ns       1.38 ns
q to its register, less the clock latency   0.45-0.97 ns  1.19-2.40 ns  0.25-0.56 ns
clock latency at the q registers            0.27 ns       0.48 ns       0.20 ns
=========================================== ============= ============= =============

Verification
------------

====================================== ====================================================
Testbench                              Checks
====================================== ====================================================
tests/logic/encoder_tb.sv (pytest)     dout after every edge against a reference encoder,
                                       with the excluded comparator taken from the select
                                       changes seen on the outputs; at most one comparator's
                                       selects change on an edge; cal_en low; the wrap; every
                                       code at every state; removable bubbles; two patterns
                                       of several bubbles with their codes given; power-down
                                       at six phases with the clock running and stopped;
                                       3000 cycles of random decisions; reset at six phases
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
the present pointer instead of pointer_eval. The logic bench then fails (523 failures).

The results below were obtained with Icarus Verilog 13.0, Yosys 0.69 and OpenSTA on this
version of the RTL. CPU times are those of one run.

========================================================== ============================ ======
Run                                                        Result                       CPU
========================================================== ============================ ======
encoder testbench on the RTL                               96028 checks passed          2 s
encoder testbench on the synthesised netlist, kit models   96028 checks passed          3 s
logic_tb (signoff sim, RTL around the model)               0 failures in 108135 checks, 9 s
                                                           104 searches
logic_tb on the synthesised netlist, kit models            0 failures in 108135 checks  6 s
logic_reset (signoff sim, RTL and synthesised netlist)     0 unknown output bits        2 s
logic_tb with tests/faults/encoder_pointer.patch           523 failures                 6 s
synthesis (logic/synth.tcl)                                640 cells: 72 flops, 96      2 s
                                                           latches, 2 clock gates
make logic-routed (logic/flow.sh, commit f0d493c)          0 route violations; setup    500 s
                                                           0.10 ns, hold 0.20 ns
========================================================== ============================ ======

Library leakage of the synthesised netlist (logic/power.tcl with LOGIC_NETLIST set to it and
LOGIC_SPEF=none, q at 0.1 toggles a cycle): 3.13 uA at ff_100C_1v95, 0.0012 uA at tt_025C_1v80
and 0.0002 uA at ss_n40C_1v60, with 0.34, 0.28 and 0.22 mW. Routing adds the clock tree, the
buffers of rst_n and of the trial register's sixteen loads, and the repair's upsizing.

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
