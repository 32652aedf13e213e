Comparator slice
================

The slice is a Lewis-Gray dynamic comparator with its own selector, offset
trim and output latch. Two cross-coupled clocked inverters form the latch
(nodes N1 and N2). The NMOS sources of the latch reach ground through a
clocked NMOS switch and two nfet_01v8 input devices in triode on each side:
In+ beside Ref- under N1, and In- beside Ref+ under N2. N1 falls when the
conductance of (In+, Ref-) exceeds that of (In-, Ref+), that is when
v(inp) - v(inn) exceeds v(Ref+) - v(Ref-).

While clk is low, N1, N2 and the latch NMOS sources are precharged to avdd
and the clocked switches are open, so no current flows. The comparator
evaluates while clk is high. Inverters buffer N1 and N2 into a NOR SR latch,
which holds q from the resolved decision through precharge and the next
evaluation. q is 1 when N1 has fallen.

The source nodes of the latch NMOS are precharged as well as N1 and N2.
Without that precharge they charge in subthreshold to different levels
depending on the previous decision, and the resulting hysteresis exceeded
1 mV at ss_cold.

The latch NMOS and the clocked switches start each evaluation in saturation
above the triode inputs, so their threshold errors reach the input with a
gain of about 2. They are made wide (latch NMOS 6/0.3 um, switches
12/0.15 um) so that the four inputs set most of the offset.

Selector
--------

Transmission gates with nfet_01v8 and pfet_01v8_lvt halves connect the four
input gate nodes. At ss_cold a node at 1.0 V is carried mostly by the PMOS.

=========== ================ ================
Gate node   select low       select high
=========== ================ ================
In+         inp (cal = 0)    ownp (cal = 1)
In-         inn (cal = 0)    ownn (cal = 1)
Ref+        ownp (nbr = 0)   nbrp (nbr = 1)
Ref-        ownn (nbr = 0)   nbrn (nbr = 1)
=========== ================ ================

Trim
----

The trim has one 5-bit array for each sign, and the sign enables one of
them while the other stays at code 0. Every bit is made of nfet_01v8 gate
capacitors with their gates on the latch nodes and their source and drain
(the plate) driven by the decode. Bit k of the array for sign 1 holds four
devices:

========= ===================== ================ ==========================
Device    Gate                  Width (um)       Plate at 0 when the bit is
========= ===================== ================ ==========================
A         N1                    0.42 + 0.245 w_k enabled
B         N1                    0.42             disabled
C         N2                    0.42 + 0.245 w_k disabled
D         N2                    0.42             enabled
========= ===================== ================ ==========================

The array for sign 0 is the mirror image with N1 and N2 exchanged. A device
whose plate is at avdd is not inverted and adds little capacitance, so
enabling a bit moves the gate capacitance of 0.245 w_k um from N2 to N1.
N1 then falls later and the threshold rises. The sum of the N1 and N2
capacitances does not change with the code. With an array on one node only,
the enabled plates added to the capacitance that the step is divided by, and
the step at ff_hot shrank by 20 % from code 0 to code 31.

The weights w_k are 1, 1.974, 3.9, 7.736 and 15.28 for bits 0 to 4. They lie
1.3 to 4.5 % under the binary values because the wider bits gave carries
that were too large at ff_hot, which is the corner with the widest step.
A single minimum-size nfet_01v8 as the unit gave a step of 25 mV, because
its whole gate capacitance is about 2 % of the latch node, so the width
difference is used instead.

Each plate is driven by an inverter whose NMOS is twice the width of the
devices on that plate, because the plate is kicked by the falling latch node
and a weak driver changes the effective step. With 0.42 um drivers the
carries of bits 3 and 4 fell.

The step scales with the overdrive of the triode input devices (1.0 V minus
Vt), so it is about 1.8 times larger at ff_hot than at ss_cold. The weights
are therefore set by two corners: the widest step at ff_hot must stay under
5 mV and code 31 must reach 80 mV at ss_cold.

Power-down
----------

In power-down clk is held low, so the latch stays in precharge and only
leakage flows. Every static gate whose output is low has its PMOS off with
the full supply across it, and pfet_01v8 at L 0.15 um leaks about 57 nA per
um at ff_hot. The gates that only switch between decisions (control
inverters, sign and magnitude decode, plate drivers) therefore use
pfet_01v8_hvt, which leaks about 0.1 nA per um there. It gives 64 % of the
drive of pfet_01v8 at ss_cold, so the control inverters (1.26 um) and the
plate drivers (1.32 um) are made wide enough to match 0.84 um of pfet_01v8.
The precharge and latch PMOS are either on or have no voltage across them
while clk is low, and keep pfet_01v8.

The SR latch must keep pfet_01v8. With pfet_01v8_hvt the NOR gates have
almost no gain near mid-supply at ss_cold, so a latch that starts there
stays there, and the trim testbench read q at 0.72 V after its first
decision. The PMOS whose gate is fed back from the other output is instead
made of 0.42 um fingers, which leak about 9 nA per um at ff_hot in the kit's
model against about 50 nA per um for one wide device, and keep 86 % of its
drive at ss_cold. The output inverters are 0.42 um wide already and leak 3.7
nA each.

Ports
-----

======= ========= =============================================================
Port    Direction Function
======= ========= =============================================================
avdd    supply    1.62 to 1.98 V
vss     ground
clk     input     evaluate while high, precharge while low
inp     input     signal, positive side
inn     input     signal, negative side
ownp    input     Ref+ of the own threshold, and In+ while calibrated
ownn    input     Ref- of the own threshold, and In- while calibrated
nbrp    input     Ref+ of the neighbour threshold
nbrn    input     Ref- of the neighbour threshold
cal     input     1 connects the In pair to (ownp, ownn)
nbr     input     1 selects (nbrp, nbrn) as the Ref pair
sign    input     1 raises the threshold (capacitance to N1), 0 lowers it (to N2)
mag4    input     trim magnitude, most significant bit
...     input
mag0    input     trim magnitude, least significant bit
q       output    1 when v(inp) - v(inn) exceeds the selected reference difference
======= ========= =============================================================

Every control pin drives one inverter inside the slice (nfet_01v8 0.42 um,
pfet_01v8_hvt 1.26 um), and a second inverter of the same size gives the
other polarity.

Devices
-------

=================== ========================= =============================================
Device              Size (W / L in um)        Reason
=================== ========================= =============================================
MINP MINN MREFP     nfet_01v8 4.5 / 0.15      minimum L, W from the mismatch model
MREFN                                         (6.4 mV each), separate instances
MNL1 MNL2           nfet_01v8 6.0 / 0.3       refers to the input with a gain of about 2
MPL1 MPL2           pfet_01v8 1.0 / 0.3       long L to limit latch offset
MSW1 MSW2           nfet_01v8 12 / 0.15       refers to the input with a gain of about 2
MPRE1 MPRE2         pfet_01v8 2.0 / 0.15      N1 and N2 settle within precharge at ss_cold
MPRES1 MPRES2       pfet_01v8 0.42 / 0.15     precharge of the latch NMOS sources
MTRIMA*_k           nfet_01v8 0.665, 0.904,   on when bit k is enabled
MTRIMC*_k           1.375, 2.315, 4.164
                    / 0.15                    on when bit k is disabled, opposite node
MTRIMB*_k           nfet_01v8 0.42 / 0.15     on when bit k is disabled
MTRIMD*_k                                     on when bit k is enabled, opposite node
MNDRV*_k            nfet_01v8 2 x (W(A) +     holds the A and D plates at 0 against the
                    0.42) / 0.15              kick
MNEN*_k             nfet_01v8 2 x (W(C) +     holds the B and C plates at 0 against the
                    0.42) / 0.15              kick
MPDRV*_k MPEN*_k    pfet_01v8_hvt 1.32 / 0.15 plate to avdd, low leakage, drive of
                                              0.84 um pfet_01v8 at ss_cold
MNDEC*              nfet_01v8 0.42 / 0.15     sign and magnitude decode (NAND2)
MPDEC*              pfet_01v8_hvt 0.42 / 0.15 low leakage
control inverters   nfet_01v8 0.42 / 0.15,    low leakage, drive of 0.84 um pfet_01v8
                    pfet_01v8_hvt 1.26 / 0.15 at ss_cold
TG NMOS / PMOS      nfet_01v8 1.0 / 0.15,     PMOS carries 1 V at ss_cold
                    pfet_01v8_lvt 2.0 / 0.35
MNOUT MPOUT         1.0 and 0.42 / 0.15       trips late in the common dip of N1 and N2
NOR latch           NMOS 0.42 and 0.65,       q drives one buf_1 input
                    PMOS at set and reset
                    1.68 and 2.0 / 0.15
MPQBB MPQB          pfet_01v8 4 and 5 x       fed-back PMOS, off in power-down,
                    0.42 / 0.15 (m)           narrow fingers leak less
=================== ========================= =============================================

Every MOS carries junction areas and perimeters. The figures below were
taken with wire estimates of 2 fF on N1, N2 and the four gate nodes and 3 fF
on q. The schematic no longer carries them, because the drawn slice
(doc/layout.rst) supplies its wiring capacitance from extraction.

Results
-------

All figures are from the schematic netlist in ngspice. The decision time
comes from the decision testbench (benches/decision.sp) with q loaded by a
sky130_fd_sc_hd__buf_1 and the taps behind 1.5 kohm with 1 pF of
cap_mim_m3_1. Each threshold is bisected after a 50 mV preset decision the
other way, which is the history its 1 mV decision run has. The trim figures
come from the trim testbench (benches/trim.py), which bisects the threshold
at every signed code from -31 to +31 in one continuous run. Its figure
(residual_mv) is the largest offset that the trim search leaves for any
untrimmed offset within 80 mV.

=========================================== ========= ========= ========= ========
Figure                                      tt        ss_cold   ff_hot    Target
=========================================== ========= ========= ========= ========
trim figure (residual_mv)                   3.96 mV   3.69 mV   4.61 mV   5.0 mV
trim step, widest                           4.00 mV   3.69 mV   4.77 mV
trim step, narrowest                        3.67 mV   1.39 mV   4.43 mV   > 0
trim reach at code -31 / +31                118.9 mV  80.0 mV   140.8 mV  80 mV
threshold at code 0                         0.03 mV   -0.01 mV  0.05 mV
decision time, 1 mV, code 31 either sign    1.09 ns   1.68 ns   0.76 ns   2.0 ns
=========================================== ========= ========= ========= ========

Every step rose at every corner. The widest ff_hot step is 1.05 times the
mean step at that corner. The reach at ss_cold is 80.0 mV with no margin.

The supply current in power-down was taken from a transient of the slice
alone, with clk held at 0 V through 50 ohm, the inputs and the four tap pins
at 1.0 V, the control pins driven directly, and q loaded by a
sky130_fd_sc_hd__buf_1. The figure is the mean of the avdd current from 20
to 40 ns. The SR latch settles in either state, which is given with each
figure.

=============================================== ============ ============ ============
Control pins                                    tt           ss_cold      ff_hot
=============================================== ============ ============ ============
all at 0                                        0.42 nA, q 0 0.19 nA, q 1 28.7 nA, q 0
all at 1                                        0.37 nA, q 1 0.20 nA, q 1 29.0 nA, q 0
cal 0, nbr 1, sign 1, magnitude 10110                                     25.1 nA, q 1
=============================================== ============ ============ ============

Sixteen slices draw at most 0.47 uA at ff_hot. With pfet_01v8 in every
static gate one slice drew 777 nA there.

The offset testbench (benches/offset.py, 20 seeds of tt_mm) gave an
untrimmed offset sigma of 16.9 mV with single-node trim arrays of the same
latch, inputs and switches. It was not rerun on the arrays above. A deck
that bisects the code-0 threshold of 20 tt_mm seeds gave a sigma
of 10.75 mV with these arrays and 10.73 mV with the single-node arrays,
and no seed moved by more than 2.4 mV.

Open items
----------

The following are not met or not run on this schematic:

* The decision time at ss_cold is 1.68 ns, under the 2.0 ns limit but over
  the 1.5 ns design value. On the extracted layout it is 1.93 ns, and code 31
  reaches only 60 to 63 mV at ss_cold (doc/layout.rst).
* The supply current at 200 MHz has not been measured with these arrays. The plates are static, so only the latch nodes, which carry
  about 12 fF more each, add switching current.
* The selector settling misses its target at ss_cold. In a transient with
  the selects switched 50 ps after the falling edge, a change into the
  calibrating state on the threshold 0 and 14 pairs left the In pair 1.5 to
  2.0 mV from its settled value at the next rising edge, against 0.1 mV.
  That run used pfet_01v8 control inverters and was not repeated with the
  pfet_01v8_hvt ones, which have about the same drive at ss_cold.
