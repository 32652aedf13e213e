Clock driver
============

clkdrv gates the clk pin for power-down and drives the comparator clock
``clks`` and the logic clock ``clk_dig``. The gate is the first stage after
the pin, so while pd is high and the bench clock keeps running nothing inside
clkdrv switches. Only the gates tied to the clk pin are charged, and the bench
source supplies that charge.

pd passes through a master latch that is open while clk is high and a slave
latch that is open while clk is low. Both are single-phase latches that need
no inverted clock, so no node toggles while pd is static. The slave output
``pd_sync`` can change only while clk is low, and a NAND of clk with its
inverse ``clk_enable`` then passes or blocks whole clock pulses. A pd edge at
any phase of the clock takes effect at the next falling edge, and the first
blocked or passed pulse is the one after that. The enable inverter has
1 um long devices, so the enable changes only after the NAND has seen clk
low. A pd edge just before a falling clk edge can leave the master latch
metastable, but its output still changes only while clk is low, so a pulse is
cut only if the latch stays undecided for a whole low phase.

Three inverters follow the NAND. The last stage drives ``clks`` and a parallel
smaller stage drives ``clk_dig``, so the two outputs share every stage but the
last. Every PMOS is pfet_01v8_hvt, because pfet_01v8 leaks about 57 nA per um
of width at ff_hot and the final stage alone has 560 um of PMOS that is off in
power-down.

Ports
-----

======== ========= =====================================================
Port     Direction Function
======== ========= =====================================================
avdd     supply    all devices
vss      ground
clk      input     200 MHz clock, avdd level
pd       input     power-down, active high; clocks stop low
clks     output    clock of the 16 slices, in phase with clk
clk_dig  output    clock of the logic, in phase with clk
======== ========= =====================================================

Devices
-------

==================== ====================================== ===========================================
Device               Size (W in um, L 0.15 um unless given)  Reason
==================== ====================================== ===========================================
MNM1, MNM2, MNM3,    nfet 0.42, pfet_01v8_hvt 0.42           master latch; pd timing is relaxed
MNM4, MPM1, MPM2
MPS1 to MPS4,        pfet_01v8_hvt 0.84, nfet 0.42           slave latch, stacked PMOS
MNS1, MNS2
MPEN, MNEN           pfet_01v8_hvt 0.42, nfet 0.42, L 1      enable changes after the NAND sees clk low
MPG1, MPG2           pfet_01v8_hvt 4                         clock gate, first stage of the clock path
MNG1, MNG2           nfet 4 (stacked)                        clock gate
MPD1, MND1           pfet_01v8_hvt 16 (2 fingers), nfet 5    taper of 5
MPD2, MND2           pfet_01v8_hvt 112 (8 fingers), nfet 36  taper of 8 into both outputs
                     (6 fingers)
MPD3, MND3           pfet_01v8_hvt 560 (32 fingers), nfet    16 slices at about 82 fF each and 80 fF of
                     120 (24 fingers)                        wire, edge under 100 ps at ss_cold
MPD4, MND4           pfet_01v8_hvt 9, nfet 3                 one buf_1 input and its wire
==================== ====================================== ===========================================

nfet_01v8 at W 6 um with two or three fingers (2 or 3 um a finger) fails the
model's parameter check at ff_hot (BSIM4 reports a negative mobility), so
every nfet_01v8 finger of the driver is 5 or 6 um wide.

Measured results
----------------

The figures come from the clock bench (benches/clock.sp) on the schematic
netlists, run with ``signoff sim`` at each corner. clkdrv drives the 16
slices themselves, with 80 fF of clock wire estimate on ``clks``, and
``clk_dig`` drives one sky130_fd_sc_hd__buf_1 and 20 fF of wire. The clock
comes through 50 ohm with 100 ps edges at 200 MHz. Edges are 10 to 90 % and
delays are from the clk pin at 50 %. The master-slave gate starts from the
operating point, so the bench measures the third cycle.

============================================ ======== ======= ========
Figure                                       ss_cold  tt      ff_hot
============================================ ======== ======= ========
clks edge, rising / falling (ps)             84/76    67/66   66/72
clks delay, rising (ps)                      426      297     253
clk_dig edge, rising (ps)                    100      72      68
============================================ ======== ======= ========

The project row clock_edge holds the slower ``clks`` edge at 100 ps at
every corner. A slice takes about 82 fF of clock load, most of it the gates
of its two 24 um clocked switches. The first driver was sized for 320 fF in
all and gave a 289 ps rising edge into sixteen slices of half that load at
ss_cold. The falling delay is about 100 ps longer than the rising one at
ss_cold, so the evaluation phase at the slices is 2.4 ns instead of 2.5 ns
there.

A transient of clkdrv alone with 700 fF on ``clks``, pd asserted and the
clock running, drew 6.3 nA from avdd at ff_hot, averaged over 20 ns after
the gate had closed (a deck outside the benches, on the present sizes).

The pd edge timing of the gate was checked on the first sizing, whose gate
and latches are unchanged: in each corner pd moved at 0.2, 1.25, 2.4, 2.6
and 3.75 ns after a rising clk edge and 0.1 ns before one, in both
directions, and every pulse on ``clks`` and ``clk_dig`` was either whole or
absent. That run was not repeated with the larger drivers.

All 16 slices hang on one ``clks`` net, so the simulation has no skew
between them. The wire estimate assumes the net is fed at the centre of the
row, which keeps the RC skew to the ends at a few ps. This has to be checked
on the drawn array.
