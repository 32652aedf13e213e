flash_logic
===========

flash_logic captures the sixteen comparator decisions, removes the decision of the
comparator under calibration, corrects single bubbles and registers the 4-bit code. It
also holds the calibration pointer and drives the cal and nbr selects of every slice.
In this version the pointer is loaded from pins and the trim codes are pins of flash4.
The sequencer and the trim registers are not yet part of the logic.

The RTL is ``rtl/flash_logic.sv``. It is synthesised to sky130_fd_sc_hd and runs inside
the transistor-level benches through d_cosim with Icarus Verilog.

Ports
-----

======== ========= ===== ================================================================
Port     Direction Width Function
======== ========= ===== ================================================================
clk      input     1     clk_dig from clkdrv; comparators evaluate while it is high
rst_n    input     1     asynchronous reset, active low
pd       input     1     power-down, active high
cal_en   input     1     pointer loads from ptr_in while high
q        input     16    decisions held by the slice SR latches, q[i] from comparator i
ptr_in   input     4     pointer value to load
dout     output    4     offset binary code, the number of thresholds below the input
cal      output    16    cal[i] is high when comparator i is under calibration
nbr      output    16    nbr[i] is high when comparator i serves its neighbour threshold
======== ========= ===== ================================================================

Registers
---------

========= ===== ============ ========== ===================================================
Register  Width Clock edge   Reset      Contents
========= ===== ============ ========== ===================================================
ptr       4     falling      15         pointer c, loaded from ptr_in while cal_en is high
                                        and the power-down flag is clear
ptr_eval  4     rising       15         pointer in force during the evaluation that starts
ptr_cap   4     rising       15         pointer of the evaluation whose decisions are in
                                        q_cap
q_cap     16    rising       0          decisions of the previous evaluation
pd_sync   2     rising       set        power-down flag, set asynchronously
dout_reg  4     falling      0          registered code
========= ===== ============ ========== ===================================================

Operation
---------

Decision n is taken while clk is high after rising edge n. The slice SR latch holds it
until the next decision resolves, so rising edge n+1 captures it into q_cap. On the same
edge ptr_cap takes the pointer that was in force during evaluation n, so a new pointer
applied between an evaluation and the capture of its decisions does not shift the code.
The encoder works from q_cap and ptr_cap, and the code is registered on the falling edge
that follows. dout is therefore valid 1.5 clock cycles plus clock-to-output after the
sampling edge.

The selects decode the pointer c directly: cal[i] is high for i = c and nbr[i] is high for
i > c. nbr[0] is always low. The pointer only changes on the falling edge, at the start
of precharge, so every select is stable through an evaluation.

The encoder forms a 15-bit thermometer code t from q_cap without comparator c, where
t[j] is q_cap[j] for j < c and q_cap[j+1] otherwise. Each bit is then replaced by the
majority of itself and its two neighbours, with a 1 assumed below t[0] and a 0 above
t[14]. The code is the number of ones after the majority. An isolated wrong bit is
removed when it lies at least two positions from the transition. A wrong bit next to the
transition, or one position away from it, moves the code by one.

Power-down and reset
--------------------

pd sets the power-down flag at once. The flag clears on the second rising edge of clk
after pd falls. While the flag is set, dout is held at 0, the pointer does not load, and
cal and nbr keep their values. dout is gated by the flag as well as cleared in its
register because clkdrv stops clk_dig during power-down.

rst_n sets the pointer registers to 15, clears q_cap and dout, and also sets the
power-down flag. After reset the first code therefore comes from the first evaluation
after release, like the first code after power-down.

Co-simulation
-------------

``rtl/flash_cosim.sv`` wraps flash_logic for d_cosim with one input vector and two output
vectors. The Icarus shim of d_cosim handles ports of up to 32 bits and hangs as soon as a
bit of a wider port changes, so the 36 outputs are split into ``dout`` and ``selects``.
d_cosim joins the ports in declaration order, and in every port the first node listed is
the most significant bit.

============= ====== ============================================
Vector        Width  Bits, most significant first
============= ====== ============================================
din           24     clk, rst_n, pd, cal_en, ptr_in[3:0], q[15:0]
dout, selects 4 + 32 dout[3:0], cal[15:0], nbr[15:0]
============= ====== ============================================

``spice/flash4.spice`` contains the subcircuit flash4. flash4_analog receives the trim
pins directly and drives qd0 to qd15 and clkd through kit cells on dvdd. One adc_bridge
instance brings clkd, rst_n, pd, cal_en, the pointer pins and the decisions into the logic
with both thresholds at dvdd/2. One dac_bridge instance drives dout, cal and nbr between 0
and dvdd with 100 ps edges. Every bridge has a 10 ps delay and d_cosim has ``delay=10p``.
Bridge levels use the parameter dvdd, which the deck must define (1.8, 1.62 or 1.98 V).
flash4 has no parameter of its own, because a default on the subcircuit would override
the corner value. The image path is written as ``$ROOT/build/logic/flash_cosim.vvp``, with
$ROOT replaced by the project root before the deck runs.

The wrapper dumps a VCD of flash_logic for power analysis when the simulator arguments
contain ``+vcd`` (file flash_logic.vcd in the working folder) or ``+vcd=FILE``, or when the
image is built with ``-DFLASH_VCD``. A d_cosim model line can only pass the plain ``+vcd``,
because ngspice reads an equals sign there as an expression. In the VCD the logic sits
under the scope flash_cosim/core.

Build
-----

All commands run from the project root.

======================== ========================================================================================
Product                  Command
======================== ========================================================================================
Icarus image for d_cosim ``iverilog -g2012 -o build/logic/flash_cosim.vvp rtl/flash_logic.sv rtl/flash_cosim.sv``
gate netlist             ``yosys -q -l build/logic/synth.log -c logic/synth.tcl``
power at a corner        ``LOGIC_CORNER=tt sta -no_init -no_splash -exit logic/power.tcl``
encoder testbench        ``python -m pytest tests/test_logic.py``
======================== ========================================================================================

d_cosim loads ``ivlng.so`` and ``ivlng.vpi`` from /usr/local/lib/ngspice and libvvp from
the library path. The synthesis script maps to the tt_025C_1v80 Liberty and keeps power
gating, probe and delay cells out of the netlist. The power script takes its settings from
the environment:

=============== ============================================== =========================
Variable        Meaning                                        Default
=============== ============================================== =========================
LOGIC_CORNER    tt, ss_cold, ff_hot or a Liberty view name     tt
LOGIC_NETLIST   gate netlist                                   build/logic/flash_logic.v
LOGIC_VCD       VCD of the co-simulation                       none
LOGIC_VCD_SCOPE scope of flash_logic in the VCD                flash_cosim/core
LOGIC_ACTIVITY  toggles per cycle of every q bit without a VCD 0.1
=============== ============================================== =========================

The script prints ``logic_power_mw = X`` and ``logic_leakage_ua = Y``. Leakage current is
the library leakage power divided by the supply of the Liberty view.

Verification
------------

``tests/logic/encoder_tb.sv`` drives the RTL with a 200 MHz clock and decisions that
change 1.2 ns after each rising edge. It keeps its own model of the pointer and the flag,
builds the decisions of every evaluation from a code and the pointer in force, and checks
dout, cal and nbr after every falling edge and dout after every rising edge. Every
output is also checked for unknown values from reset on. The sequence covers a pointer
held at 15 with cal_en low, the wrap from 15 to 0 with decisions in flight, every pointer
value with every code, unequal codes in both orders, single removable bubbles, power-down
entry and release at six clock phases with the clock running and with it stopped, a
pointer change during power-down, 3000 cycles of random decisions and pointers, and
reset at six phases. The bench ends with ``N checks passed`` or with ``FAIL`` lines.
``tests/test_logic.py`` compiles and runs it.

The results below were obtained with Icarus Verilog 13.0, Yosys 0.69, OpenSTA 3.1.0 and
ngspice-45.

========================================================= ==================== ======
Run                                                       Result               Time
========================================================= ==================== ======
encoder testbench on the RTL                              174129 checks passed 2 s
encoder testbench on the gate netlist (kit cell models)   174129 checks passed 2 s
testbench with each of 13 altered RTL copies              every copy fails     30 s
synthesis                                                 181 cells, 34 flops  2 s
power script, one corner                                                       1 s
flash4 with a stand-in flash4_analog, tt, ss_cold, ff_hot 41 of 41 checks each 22 s
flash4 with the transistor flash4_analog, tt, 21 cycles   39 of 39 checks      23 min
========================================================= ==================== ======

The altered copies cover the pointer pipeline off by one in both directions, the removal
index, the majority, the flag length, the dout gate and register, the pointer load in
power-down, the nbr decode, the reset value and the edge padding. The stand-in analog
block makes each decision with a kit buffer from the sign pin of its slice and loads
every select with a kit inverter. Over 19 cycles it checks every code against the
reference and the cal and nbr levels on the analog side, with the pointer crossing the
wrap and changing between evaluation and capture, so it fixes the bit order of both
bridges. The transistor run holds a DC input at code 10 for nine evaluations and at code 4
for nine more while the pointer steps through 15, 0, 1, 2, 15, 0 and 3, with every trim
at +0. Both co-simulations used a maximum time step of 10 ps, which sets most of their run
time.

Power
-----

Figures are from OpenSTA on the synthesised netlist, which has no clock tree and no port
buffers. Library leakage is taken at tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95.

============ =============================== ======================== =========
Liberty view Power, q at 0.1 toggles a cycle Power, co-simulation VCD Leakage
============ =============================== ======================== =========
tt_025C_1v80 0.50 mW                         1.55 mW                  0.0004 uA
ss_n40C_1v60 0.38 mW                         1.17 mW                  0.0001 uA
ff_100C_1v95 0.60 mW                         1.88 mW                  1.13 uA
============ =============================== ======================== =========

The VCD comes from the stand-in run, where the code jumps across the range and the
pointer changes on most cycles. It is an upper bound and not a figure for the
specification.

Timing constraints for the flow
-------------------------------

The logic flow is not built yet. Its SDC must constrain more than the captured decisions.
The selects and the trim outputs launch on the falling edge and must reach every slice,
pass its input inverter and settle its selector nodes to 0.1 mV before the next rising
edge, 2.5 ns later. cal, nbr and every trim bit therefore get an output delay to the next
rising edge equal to the slice's input inverter delay plus its selector settling time at
that corner, taken from the slice benches. The co-simulation bridge delays are then set from
the routed path instead of 10 ps. q gets an input delay from the decision time, and hold at
the rising-edge capture is checked against the fastest ff_hot decision.
