Comparator slice
================

The slice is a Lewis-Gray dynamic comparator with its own selector, offset
trim and output latch. Two cross-coupled clocked inverters form the latch
(nodes N1 and N2). The NMOS sources of the latch reach ground through a
clocked NMOS switch and two nfet_01v8 input devices on each side: In+ beside
Ref- under N1 (drain node x1), and In- beside Ref+ under N2 (drain node
x2). N1 falls when the current of (In+, Ref-) exceeds that of (In-, Ref+),
that is when v(inp) - v(inn) exceeds v(Ref+) - v(Ref-).

While clk is low, N1, N2 and the latch NMOS sources are precharged to avdd
and the clocked switches are open, so no current flows. The comparator
evaluates while clk is high. Inverters buffer N1 and N2 into a NOR SR latch,
which holds q from the resolved decision through precharge and the next
evaluation. q is 1 when N1 has fallen.

Input devices
-------------

The four inputs are nfet_01v8 at minimum length, each a separate instance,
with their width set by the kit's mismatch model. When the clocked switch
closes, the precharged source node of the latch NMOS shares its charge with
x1 and x2, and N1 and N2 separate while x1 and x2 are still at 0.15 to
0.5 V. The inputs therefore decide in saturation, not in triode. At the
threshold 0 and 14 pairs one gate of each side sits at 0.825 V, close to the
threshold voltage of nfet_01v8 at ss_cold, and that device gives little
transconductance. The input-referred effect of a trim capacitance then grows
at the outer pairs, and more for the sign whose codes push that gate lower.

Each pair of inputs sits in an isolated p-well (deep n-well at avdd) whose
body is tied to the pair's own drain node, x1 for In+ and Ref-, x2 for In-
and Ref+. During evaluation x1 and x2 forward-bias the body by their own
voltage and lower the threshold of the inputs exactly while the decision
forms. In precharge x1 and x2 return to 0 V through the inputs, so the body
is unbiased between decisions and in power-down, and no bias circuit is
needed. The source-to-body junction conducts only while x1 or x2 is up,
within the evaluation.

The clocked switches are 24 um wide. With 12 um switches the ratio of the
widest to the narrowest trim step over the three pairs and corners was
2.25 with the tied bodies, and 24 um brings it to 1.84 (48 um gave 1.29, at
3.7 times the clock load of the first cut).

The source nodes of the latch NMOS are precharged as well as N1 and N2.
Without that precharge they charge in subthreshold to different levels
depending on the previous decision. The precharge PMOS are 2 um wide,
because with the 24 um switches a 0.42 um device left the source node short
of avdd at ss_cold, and the threshold found after a 1 differed from the
one found after a 0 by 2.2 to 3.1 mV.

The latch PMOS are pfet_01v8_lvt 1.0/0.35 um. At 1.62 V and -40 C a
pfet_01v8 pair regenerated with a time constant of about 0.8 ns and left
N1 and N2 only about 25 mV apart at the falling edge for inputs within 1 mV
of the threshold, so the SR latch kept the previous decision.

Selector
--------

Transmission gates with nfet_01v8 and pfet_01v8_lvt halves connect the four
input gate nodes. At ss_cold a node at 1.0 V is carried mostly by the PMOS,
and a node near 0.8 V by the PMOS alone. Every PMOS half is 8 um wide. With
2 um halves, the In node of the threshold 0 pair at code -31 (near 0.77 V)
settled with a time constant of about 0.76 ns against its 16.6 fF of drawn
wiring, so an input step 2 ns before the clock edge was still 4 mV short of
its level, and the decision testbench read that as 3 mV of decision memory.
The Ref halves are as wide as the In halves, because with only the In
halves widened the kickback left In through a lower impedance than Ref, and
the threshold 0 and 14 pairs took code 0 offsets of -14.7 and +12.6 mV at
ss_cold (trim testbench, extracted slice), against 0.2 mV or less with all
eight widened.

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
(the plate) driven by an inverter pair from the bit's active-low enable
(up_bk for array 1, down_bk for array 2). Bit k of array 1, which serves
sign 1, holds four devices:

========= ===================== ================== ==========================
Device    Gate                  Width (um)         Plate at 0 when the bit is
========= ===================== ================== ==========================
A         N1                    0.42 + 0.285 w_k   enabled
B         N1                    0.42               disabled
C         N2                    0.42 + 0.285 w_k   disabled
D         N2                    0.42               enabled
========= ===================== ================== ==========================

Array 2, for sign 0, is the mirror image with N1 and N2 exchanged. A device
whose plate is at avdd is not inverted and adds little capacitance, so
enabling a bit moves the gate capacitance of 0.285 w_k um from N2 to N1.
N1 then falls later and the threshold rises. The sum of the N1 and N2
capacitances does not change with the code.

The weights w_k are 1, 1.974, 3.9, 7.736 and 15.28 for bits 0 to 4, 1.3 to
4.5 % under the binary values, which keeps every carry within the spread of
the plain steps at both ss_cold and ff_hot. Widths are rounded to the
5 nm grid (A and C: 0.705, 0.985, 1.53, 2.625 and 4.775 um).

Each plate is driven by an inverter whose NMOS is twice the width of the
devices on that plate, because the plate is kicked by the falling latch node
and a weak driver changes the effective step.

The unit sets the step at every pair and corner at once, so it is chosen
between two bounds. The widest step among the codes that offsets within
+-80 mV reach is at ff_hot, at the threshold 0 pair for sign 0 and the
threshold 14 pair for sign 1, and must stay under 5 mV. The narrowest reach
of code 31 is at ss_cold at the threshold 7 pair, and must stay over 80 mV.
Full trim sweeps gave these ends:

============ ===================== ========================== ==============
Unit (um)    Widest step, ff_hot   Reach, ss_cold, pair 7     Netlist
============ ===================== ========================== ==============
0.245        5.95 mV               98.7 mV                    schematic
0.2021       5.13 mV               86.1 mV                    schematic
0.1866       4.77 mV               81.1 mV                    schematic
0.1866       not run               59 mV                      extracted
0.315        5.43 mV               77.4 mV                    extracted
============ ===================== ========================== ==============

The schematic rows carry 2 fF wire estimates and the earlier selector and
output stage. The drawn wiring adds about 20 fF to N1 and N2 and takes the
reach of the 0.1866 um unit from 81.1 to 59 mV, so the unit is now
0.315 um. The widest step on the threshold 0 and 14 pairs at ff_hot is then
1/14.3 of the threshold 7 reach at ss_cold, where a residual of 5 mV at both
corners needs 1/15 (a reach of 75 mV with steps of 5 mV). No unit meets
both, and 0.315 um keeps ss_cold within the limit and leaves tt and ff_hot
0.18 and 0.40 mV over it (see Trim window below and doc/failures.rst).

Power-down
----------

In power-down clk is held low, so the latch stays in precharge and only
leakage flows. N1 and N2 sit at avdd and set and reset at 0, and every
static gate whose output is low has its PMOS off with the full supply
across it. At ff_hot such a PMOS leaks, per um of width:

======================= ========= ================= ===========================
Device                  L (um)    Leakage (nA/um)   Drive at ss_cold (uA/um)
======================= ========= ================= ===========================
pfet_01v8               0.15      43.9              80.0
pfet_01v8               0.18      2.56              62.7
pfet_01v8               0.2       0.20              54.8
pfet_01v8               0.25      0.007             43.3
pfet_01v8_hvt           0.15      0.087             54.0
======================= ========= ================= ===========================

The figures come from single devices 0.84 um wide in ngspice: leakage with
the gate at the source and 1.98 V across the device at 85 C, drive with
1.62 V on the gate and 0.81 V across the device at -40 C. Narrow fingers of
pfet_01v8 leak less (8.8 nA/um at 0.42/0.15 um, 0.58 nA/um at 0.42/0.2 um).

The output inverters and the gates that only switch between decisions
(control inverters and plate drivers) therefore use pfet_01v8_hvt, made
1.26 to 1.32 um wide to match 0.84 um of pfet_01v8 at ss_cold. The hvt
output PMOS starts to pull set or reset up later in the fall of N1 or N2,
which costs about 55 ps of decision time at ss_cold. A pfet_01v8 of the
same drive at L 0.2 um (1.22 um) was no faster and puts more gate area on
the latch node. The precharge and latch PMOS are either on or have no
voltage across them while clk is low, and keep pfet_01v8.

The SR latch must keep pfet_01v8. With pfet_01v8_hvt the NOR gates have
almost no gain near mid-supply at ss_cold, so a latch that starts there
stays there, and the trim testbench read q at 0.72 V after its first
decision. The PMOS whose gate is fed back from the other output (MPQB and
MPQBB) is instead made of 0.42 um fingers with a 0.2 um channel. Those give
77 % of the drive of 0.15 um fingers, so MPQB has nine fingers and MPQBB
six, and MPQA, in series with MPQB where q rises, is 3 um wide. Started at
its mid-supply balance point with set and reset at 0, a lone SR latch with
10 fF on q and 8 fF on q_b resolved in 11.9 ns at ss_cold, against 7.2 ns
with the 0.15 um fingers.

In a transient of one extracted slice at ff_hot (clk held at 0 V, inputs
at 1.0 V, every tap pin at 0.8 V, cal and nbr at 0, the plate enables at
avdd, q loaded by a buf_1, the mean of the avdd current over 100 ns) the
slice draws 9.5 nA with q at 1 and 10.3 nA with q at 0, against 96.5 and
100.2 nA with the 0.84 um pfet_01v8 output PMOS and the 0.15 um fed-back
fingers. The largest remaining leaks are those of the clocked switches
(1.4 nA each), MPQBB (1.5 nA with q at 1) or MPQB (2.1 nA with q at 0),
and the plate driver NMOS of bit 4 (1.0 nA for each array). The clocked
switches keep L 0.15 um, since a longer switch would add clock load.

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
up_b4   input     0 switches bit 4 of array 1 in (raises the threshold)
...     input
up_b0   input     0 switches bit 0 of array 1 in
down_b4 input     0 switches bit 4 of array 2 in (lowers the threshold)
...     input
down_b0 input     0 switches bit 0 of array 2 in
q       output    1 when v(inp) - v(inn) exceeds the selected reference difference
======= ========= =============================================================

cal and nbr each drive one inverter inside the slice (nfet_01v8 0.42 um,
pfet_01v8_hvt 1.26 um), which gives the other polarity. Each plate enable
drives the first inverter of its bit's plate driver (MNEN and MPEN). The
sign-magnitude decode that turns a trim word into the ten enables lies
outside the slice, so at most one array has bits switched in.

Devices
-------

=================== ========================= =============================================
Device              Size (W / L in um)        Reason
=================== ========================= =============================================
MINP MINN MREFP     nfet_01v8 4.5 / 0.15      minimum L, W from the mismatch model
MREFN                                         (6.4 mV each), separate instances; body on
                                              the own drain (x1 or x2) in an isolated
                                              p-well, so the threshold drops while the
                                              decision forms
MNL1 MNL2           nfet_01v8 6.0 / 0.3       refers to the input with a gain of about 2
MPL1 MPL2           pfet_01v8_lvt 1.0 / 0.35  regenerates fast at ss_cold, no decision
                                              memory
MSW1 MSW2           nfet_01v8 24 / 0.15       evens the trim step over pairs and corners
MPRE1 MPRE2         pfet_01v8 2.0 / 0.15      N1 and N2 settle within precharge at ss_cold
MPRES1 MPRES2       pfet_01v8 2.0 / 0.15      source nodes settle within precharge at
                                              ss_cold, no decision memory
MTRIMA*_k           nfet_01v8 0.705, 0.985,   on when bit k is enabled
MTRIMC*_k           1.53, 2.625, 4.775        on when bit k is disabled, opposite node
                    / 0.15
MTRIMB*_k           nfet_01v8 0.42 / 0.15     on when bit k is disabled
MTRIMD*_k                                     on when bit k is enabled, opposite node
MNDRV*_k            nfet_01v8 2 x (W(A) +     holds the A and D plates at 0 against the
                    0.42) / 0.15              kick
MNEN*_k             nfet_01v8 2 x (W(C) +     holds the B and C plates at 0 against the
                    0.42) / 0.15              kick
MPDRV*_k MPEN*_k    pfet_01v8_hvt 1.32 / 0.15 plate to avdd, low leakage, drive of
                                              0.84 um pfet_01v8 at ss_cold
control inverters   nfet_01v8 0.42 / 0.15,    low leakage, drive of 0.84 um pfet_01v8
                    pfet_01v8_hvt 1.26 / 0.15 at ss_cold
TG NMOS / PMOS      nfet_01v8 1.0 / 0.15,     PMOS carries the gate nodes at ss_cold;
                    pfet_01v8_lvt 8.0 / 0.35  In settles within a cycle at 0.77 V, and
                                              every PMOS is as wide, so In and Ref see
                                              the same path for kickback
MNOUT MPOUT         nfet_01v8 2.0 / 0.15,     trips late in the common dip of N1 and N2,
                    pfet_01v8_hvt 1.32 / 0.15 drives set and reset through their wiring;
                                              PMOS off in power-down, drive of 0.84 um
                                              pfet_01v8 at ss_cold
NOR latch           NMOS 1.0 (MNQBA), 0.42    q drives one buf_1 input; MNQBA pulls q_b
                    (MNQBB) and 0.65,         down fast, and MPQA is wide, so q rises in
                    PMOS at set and reset     time through the long MPQB
                    1.68 and 3.0 / 0.15
MPQBB MPQB          pfet_01v8 6 and 9 x       fed-back PMOS, off in power-down; narrow
                    0.42 / 0.2 (m)            fingers with a longer channel leak little
=================== ========================= =============================================

Every MOS carries junction areas and perimeters. The figures on this page
were taken with wire estimates of 2 fF on N1, N2 and the four gate nodes and
3 fF on q. The schematic now carries none, and every bench simulates the
drawn slice's extraction instead (doc/layout.rst). The deep n-well of the two
input p-wells is tied to avdd in the layout. Its junction capacitance on x1
and x2 is not in the schematic and comes in with extraction.

Trim window
-----------

Each fF on N1 or N2 costs about 1.6 mV of reach at ss_cold, so the
schematic was aimed at 88 mV of reach for code 31 of each sign, and at most
4.5 mV for every step (carries included) among the codes that offsets within
+-80 mV reach, at the threshold 0, 7 and 14 pairs and every corner. With
steps of even size that needs a ratio of the widest step to the narrowest
mean step of at most 4.5 / (88 / 31) = 1.58. Scaling the trim unit moves
both ends together, so only a change in the circuit can close the ratio.
Three changes were measured, each on top of the one before unless stated.
Reaches below come from thresholds bisected at codes 0, +-15, +-16 and +-31
on the three pairs at once, and the ratio compares the largest mean step of
any pair and sign with the smallest.

============================== =========== =========== =========== ========
Circuit                        ss_cold     ss_cold     ff_hot      Ratio
                               pair 7      pair 0/14   pair 0/14
                               reach       reach       reach
============================== =========== =========== =========== ========
first cut with lvt latch PMOS  80.4        110.6 /     not run     2.16 at
(trim bench)                               173.3                   ss_cold
bodies on own drains,          142.2       162.3 /     225.0 /     2.25
12 um switches                             247.4       319.9
and 24 um switches             100.9       114.3 /     153.3 /     1.84
                                           140.9       185.2
bodies on own drains,          95.3        97.9 /      110.1 /     1.29
48 um switches                             102.1       123.0
============================== =========== =========== =========== ========

At tt the first cut gave reaches of 122.8 mV at pair 7 and 141.8 / 214.4 mV
at pair 0 (ratio 1.74 at one corner), and the tied bodies alone 200.2 and
205.9 / 300.4 mV (1.50).

The 48 um switches meet the window, but each slice then loads the clock
with 155 fF instead of 42 fF (charge of the rising edge at tt), and its
avdd power rises from 82 to 126 uW at 200 MHz. Over sixteen slices that is
about 1.9 mW more against the 3.0 mW power limit. The slice keeps 24 um
switches, with a clock load of 82 fF, and meets the 5 mV residual limit on
the schematic at every corner but not the margin for extraction. A 32 um
switch, measured with the 2 um precharge PMOS below, gave a ratio of 1.72
at 106 fF.

The 24 um and 48 um rows were measured with the first cut's 0.42 um
precharge PMOS. Those left the latch NMOS source nodes short of avdd at
ss_cold with the wider switches, which made the threshold depend
on the previous decision (2.2 to 3.1 mV with 24 um, 34 to 42 mV with
48 um, at the threshold 0 pair with code 31). Precharge PMOS of 2 um bring
that to 0.3 mV or less in both cases. The 48 um reaches are therefore only
indicative, since their bisections carried that memory.

Results
-------

Every figure below, up to the section on the drawn wiring, is from the
schematic netlist with 2 fF wire estimates in ngspice, run on 2026-12-20,
with the sizes the slice had before it was sized for its drawn wiring (trim
unit 0.1866 um, 2 um selector PMOS, output inverters of 1.0 / 0.42 um and a
0.42 um MNQBA). The trim figures at tt, the decision and
offset figures come from ``signoff sim`` runs of the benches named. The trim
figures at ss_cold and ff_hot come from runs of benches/trim.py with the
same corner headers outside ``signoff``. The other figures come from single
decks of the slice run for this page.

The trim bench (benches/trim.py) places one slice on each of the threshold
0, 7 and 14 pairs, each behind its own ladder cell, and bisects the
threshold of every signed code on the three at once. The residual is the
largest offset that the trim search leaves for untrimmed offsets within
+-80 mV. The steps shown are those among the codes that such offsets reach.
Every step rose at every pair and corner.

======= ==== ============= ================= ============= ===========
Corner  Pair Code 0 (mV)   Reach -31 / +31   Steps (mV)    Residual
                           (mV)                            (mV)
======= ==== ============= ================= ============= ===========
tt      0    +1.28         -130.1 / +114.1   3.32 to 4.43  4.27
tt      7    +0.03         -109.1 / +109.1   3.23 to 3.67  3.65
tt      14   -1.28         -114.1 / +130.1   3.38 to 4.33  4.30
ss_cold 0    +1.28         -109.5 / +94.1    2.30 to 4.23  3.92
ss_cold 7    -0.03         -81.2 / +81.1     2.08 to 2.90  2.90
ss_cold 14   -1.28         -94.1 / +109.3    2.27 to 3.80  3.77
ff_hot  0    +1.53         -145.5 / +125.6   3.87 to 4.77  4.67
ff_hot  7    +0.03         -113.5 / +113.5   3.42 to 3.85  3.80
ff_hot  14   -1.48         -125.5 / +145.4   3.77 to 4.77  4.77
======= ==== ============= ================= ============= ===========

The residual figure is 4.30 mV at tt, 3.92 mV at ss_cold and 4.77 mV at
ff_hot. The reach at ss_cold leaves about 1 mV over 80 mV at the threshold
7 pair, so about 0.7 fF of extracted load on N1 or N2 will take it under.

The decision bench (benches/decision.sp) holds the slice of the threshold 0
pair with its taps behind res_high_po of 15/16 of a ladder segment and 1 pF
of cap_mim_m3_1, a clock ramp of 150 ps through 50 ohm, and q loaded by a
sky130_fd_sc_hd__buf_1. Each polarity is bisected after a 50 mV decision the
other way, and the two thresholds differ by the decision memory. The
fastest decision is taken with the input 400 mV beyond the threshold, for
the hold check of the logic.

=================================================== ======== ======== ========
Figure                                              tt       ss_cold  ff_hot
=================================================== ======== ======== ========
decision time, 1 mV beyond, code 31 of either sign  0.716 ns 1.183 ns 0.517 ns
fastest decision, 400 mV beyond                     0.298 ns 0.412 ns 0.237 ns
decision memory, threshold after a 0 against a 1    0.000 mV 0.320 mV 0.000 mV
=================================================== ======== ======== ========

The memory at ss_cold is 0.009 mV with sign 1 and 0.320 mV with sign 0.
With code 0 (a copy of the deck with the magnitude pins at 0, run once at
ss_cold) it is 0.04 mV. The trim bench therefore takes its trials one after
the other without a preset decision.

The offset bench (benches/offset.py, 20 fixed-seed samples at tt on the
threshold 7 pair) gave an untrimmed offset sigma of 15.26 mV, with samples
from -27.2 to +35.2 mV.

With the drawn wiring
---------------------

The drawn slice (doc/layout.rst) carries 20.1 fF of wiring on each latch
node, 18.5 to 18.6 fF on each of the four gate nodes and 8 to 10 fF on the
output nodes. The slice was sized for that wiring: the trim unit grew from 0.1866
to 0.315 um, every selector PMOS from 2 to 8 um, the output inverters from
1.0 / 0.42 to 2.0 / 0.84 um and MNQBA from 0.42 to 1.0 um. The attempts on
the way are in doc/failures.rst.

The decision figures come from ``signoff run signoff/slice.toml`` on the
extraction of the layout of that time. The trim figures come from ``signoff sim``
runs of the trim testbench at each corner with a scratch configuration that
gives the slice its layout, extracted with capacitance only. Every figure in
this section is from the extracted slice.

========================================== ========= ========= =========
Figure                                     tt        ss_cold   ff_hot
========================================== ========= ========= =========
decision time, 1 mV beyond, code 31 of     1.084 ns  1.808 ns  0.796 ns
either sign
fastest decision, 400 mV beyond            0.426 ns  0.590 ns  0.341 ns
decision memory, threshold after a 0       0.009 mV  0.320 mV  0.009 mV
against a 1
code 31 threshold from ideal, threshold 0  +119.5 /  +94.6 /   +136.5 /
pair (mV)                                  -137.6    -117.1    -154.3
========================================== ========= ========= =========

======= ==== ============= ================= ============= ===========
Corner  Pair Code 0 (mV)   Reach -31 / +31   Steps (mV)    Residual
                           (mV)                            (mV)
======= ==== ============= ================= ============= ===========
tt      0    +1.03         -136.4 / +119.3   3.17 to 4.70  4.57
tt      7    +0.23         -109.8 / +110.0   2.98 to 3.80  3.77
tt      14   -0.12         -119.5 / +137.3   3.33 to 5.20  5.17
ss_cold 0    -0.38         -114.9 / +95.6    2.35 to 4.35  4.32
ss_cold 7    -0.23         -78.0 / +77.4     1.88 to 3.03  3.00
ss_cold 14   +0.18         -95.1 / +114.5    2.42 to 4.20  4.17
ff_hot  0    +2.43         -155.0 / +136.0   3.63 to 5.15  5.12
ff_hot  7    +0.57         -126.5 / +127.2   3.73 to 4.45  4.42
ff_hot  14   -0.93         -136.1 / +154.6   4.07 to 5.43  5.40
======= ==== ============= ================= ============= ===========

The residual figure is 5.175 mV at tt, 4.33 mV at ss_cold and 5.40 mV at
ff_hot, so residual_offset is still missed at tt and ff_hot, by 0.18 and
0.40 mV. Both misses are on the threshold 14 pair, whose widest judged step
exceeds that of the mirrored threshold 0 pair by 0.3 to 0.5 mV. Code 31
reaches 77.4 mV at ss_cold on the threshold 7 pair, under the 80 mV aimed
at. The residual at ss_cold stays within its limit because code 31 leaves an
offset of 80 mV 2.6 mV from zero, less than the widest step there. The
decision time at ss_cold is 1.808 ns, 0.19 ns under its limit, and the
decision memory 0.32 mV at most.

The trim testbench took 1294 CPU-s at ss_cold (368 cycles), 1067 CPU-s at
ff_hot (301 cycles) and 1218 CPU-s at tt (292 cycles) on Magic's extraction,
with the trim bench of that time.

Every bench of the sign-off now simulates the extraction with its fingers
folded and the held nets' capacitance taken to vss (doc/layout.rst). In the CI
run of commit 23371db the trim bench gave a residual of 4.9 mV at tt, 4.4 mV at
ss_cold (code 31 reaching 77.2 mV on the threshold 7 pair) and 5.4 mV at ff_hot
(the threshold 0 pair), in 6.4, 7.5 and 6.7 CPU-minutes. The step that decides
the ff_hot figure moves between the threshold 0 and 14 pairs from run to run,
since a bisected threshold scatters by up to 0.8 mV with the path of the time
steps.

Low-leakage output stage
------------------------

The output inverter PMOS then became pfet_01v8_hvt 1.32 um, and the fed-back
SR latch PMOS nine and six fingers of 0.42/0.2 um with a 3 um MPQA (see
Power-down). The decision figures below come from ``signoff run
signoff/slice.toml``, the others from ``signoff sim`` runs of
signoff/flash.toml, one bench and corner at a time, on the redrawn slice's
extraction. The previous layout was run with the same trim testbench on the
same day for comparison.

=================================== ========== ========== ========== ==========
Figure                              tt         ss_cold    ff_hot     Before
=================================== ========== ========== ========== ==========
decision time (ns)                  1.172      1.891      0.849      1.084,
                                                                     1.808,
                                                                     0.796
decision memory (mV)                0.009      0.375      0.009      0.320 at
                                                                     ss_cold
fastest decision, 400 mV beyond     0.455      0.640      0.376
(ns)
residual_offset (mV)                not run    4.6        5.6        4.4, 5.4
pd_current (uA)                                           1.388      2.80
avdd and dvdd current in                                  0.262      1.67
power-down (uA)
clock_edge (ps)                                98.1                  98.2
=================================== ========== ========== ========== ==========

The fastest decisions are those of the ``signoff sim`` runs. pd_current
adds 1.127 uA of library leakage for the logic without its sequencer to the
transistor current. Own decks account for about 0.20 uA of the 0.262 uA:
0.16 uA in the sixteen slices, about 0.03 uA while the ladder's taps are
still falling towards refn, and 7 nA in clkdrv. The residual moved within
the scatter of a bisected threshold (doc/failures.rst). The trim testbench
took 411 CPU-s at ss_cold and 325 CPU-s at ff_hot, and the power-down
bench 217 CPU-s at ff_hot, so no bench became dearer.

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate. The
slice is held at the end of its integration: clk high, inputs balanced at
the threshold 7 pair, code 0, and N1 and N2 held at avdd - 0.3 V by
sources, so that the latch cannot regenerate and the inputs sit at the
operating point they decide in (x1 at 0.17 to 0.31 V). A .noise analysis
(Sparse solver, KLU off) of the difference of the two holding currents,
referred to the differential input, gives a white floor between 100 MHz and
1 GHz. That density is integrated over a bandwidth of 1/(2 T), where T is
the time from the clock edge at 50 % to N1 reaching avdd - 0.3 V in a
transient with a balanced input.

======================================= ========= ========= =========
Estimate                                tt        ss_cold   ff_hot
======================================= ========= ========= =========
input-referred density (white part)     21.8 nV/  21.6 nV/  18.5 nV/
                                        rtHz      rtHz      rtHz
integration time T                      58 ps     91 ps     40 ps
input-referred noise, rms (estimate)    2.0 mV    1.6 mV    2.1 mV
======================================= ========= ========= =========

The selector gates and tap resistances are in the estimate with the input
devices and the latch. Taking the density as white over 1/(2 T) ignores the
filtering of the gate nodes' own capacitance, so the figure is likely
pessimistic.

Selector settling
-----------------

The select was switched 50 ps after the falling edge ended, through
200 ohm with a 100 ps edge, with the taps of the threshold 0 or 14 pair
behind their Thevenin resistance and 1 pF, and the input at full scale
(+-400 mV). At the next rising edge the In gate nodes at ss_cold were within
these distances of their values five cycles later:

=============================== ========= =========
Change                          In+       In-
=============================== ========= =========
pair 0 into calibration, +400   0.46 mV   0.21 mV
pair 0 into calibration, -400   0.06 mV   0.02 mV
pair 0 out of calibration, +400 0.00 mV   0.26 mV
pair 0 out of calibration, -400 0.08 mV   0.00 mV
=============================== ========= =========

The threshold 14 pair gives the mirror image. The worst node is 0.46 mV
from its final value against the 0.1 mV aimed at, so the first decision of
a comparator after its select changes should be kept out of the code. These
figures were taken with the 2 um selector PMOS and 2 fF wire estimates, and
were not measured again with the 8 um PMOS and the drawn wiring.

Supply current
--------------

In power-down the supply current was taken from a transient of the slice
alone, with clk held at 0 V through 50 ohm, the inputs and the four tap pins
at 1.0 V, the control pins driven directly, and q loaded by a
sky130_fd_sc_hd__buf_1. The figure is the mean of the avdd current from 20
to 40 ns. The table was taken while the slice still held the sign and
magnitude decode, with the earlier sizes, and was not run again.

=============================================== ============ ============ ============
Control pins                                    tt           ss_cold      ff_hot
=============================================== ============ ============ ============
all at 0                                        0.35 nA, q 0 0.17 nA, q 1 24.9 nA, q 1
all at 1                                        0.34 nA, q 1 0.18 nA, q 1 25.3 nA, q 1
cal 0, nbr 1, sign 1, magnitude 10110           0.49 nA, q 0 0.17 nA, q 1 29.0 nA, q 0
=============================================== ============ ============ ============

Running at 200 MHz at tt with a 1 mV input, one slice takes 82 fF of clock
charge per rising edge (42 fF with 12 um switches) and 92.6 uW from avdd
(81.9 uW before). Over sixteen slices that adds about 0.6 mW to the power
at tt, clock driver loss not included.

Bench cost
----------

=========== ====================================== ===========================
Bench       Run                                    Cycles, CPU a run
=========== ====================================== ===========================
trim        three pairs, 63 codes each             285 to 331 cycles, 780 to
                                                   1000 s
decision    four bisections of 16 trials and eight 72 transients of 8.5 ns,
            timed decisions, a transient each      about 100 s
offset      one bisection, 13 trials               20 samples in 147 s
=========== ====================================== ===========================

A trim cycle of three slices on three ladders costs 2.4 to 3.2 s of CPU in
a libngspice session on this machine. A code with one bit set takes about
seven trials and any other code about four. Under the planted sign fault
the bench stops after the first wrong code and runs the trim search for
offsets of -80 and +80 mV instead. At tt that took 58 cycles and 156 s and
printed a residual of 210.6 mV.

Open items
----------

* The reach margin for extraction (88 mV, steps of at most 4.5 mV) is not
  met. Three circuit changes were measured (see Trim window). The one that
  meets it, 48 um clocked switches, costs about 1.9 mW of power at tt.
* The deep n-well and p-well capacitance of x1 and x2 is not in the
  schematic.
* A trim run costs 13 to 17 CPU-minutes, against a few minutes aimed at.
* The selector settles to 0.46 mV at ss_cold, not 0.1 mV.
