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
of width at ff_hot and the final stage alone has 72 um of PMOS that is off in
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
MPG1, MPG2           pfet_01v8_hvt 2                         clock gate, first stage of the clock path
MNG1, MNG2           nfet 2 (stacked)                        clock gate
MPD1, MND1           pfet_01v8_hvt 4.5, nfet 1.5             taper of 4
MPD2, MND2           pfet_01v8_hvt 18, nfet 6                taper of 4 into both outputs
MPD3, MND3           pfet_01v8_hvt 72, nfet 20 (4 fingers)   about 320 fF of slices and wire
MPD4, MND4           pfet_01v8_hvt 4.5, nfet 1.5             one buf_1 input and its wire
==================== ====================================== ===========================================

nfet_01v8 at W 6 um with two or three fingers fails the model's parameter
check at ff_hot (BSIM4 reports a negative mobility), so MND2 is one finger.

Measured results
----------------

The figures come from the schematic netlist in ngspice. The clock comes
through 50 ohm with 100 ps edges at 200 MHz, and pd through 50 ohm.
``clks`` is loaded with 240 fF standing in for the 16 slice clock inputs
and 80 fF of clock wire estimate, and ``clk_dig`` with one
sky130_fd_sc_hd__buf_1 on its own supply and 20 fF of wire estimate. Edges
are 10 to 90 %, delays are from the clk pin at 50 %.

============================================ ======== ======= ========
Figure                                       ss_cold  tt      ff_hot
============================================ ======== ======= ========
clks delay, rising / falling (ps)            379/439  257/305 252/260
clks edge, rising / falling (ps)             136/97   92/82   85/80
clk_dig delay, rising / falling (ps)         390/440  262/305 278/260
clk_dig edge, rising / falling (ps)          155/96   102/80  134/74
clks pulse width, 2.500 ns at the pin (ns)   2.56     2.55    2.51
avdd current at 200 MHz (uA)                 186      211     239
avdd current in power-down, clock running    31       38      44
(nA)
============================================ ======== ======= ========

At tt the driver takes 0.38 mW at 200 MHz, of which about 0.21 mW charges
the 320 fF load. In each corner the bench moved pd at 0.2, 1.25, 2.4, 2.6 and
3.75 ns after a rising clk edge and 0.1 ns before one, in both directions.
Every pulse on ``clks`` and ``clk_dig`` was either whole or absent, with
no runt and no pulse shorter than the steady pulses.

All 16 slices hang on one ``clks`` net, so the simulation has no skew
between them. The wire estimate assumes the net is fed at the centre of the
row, which keeps the RC skew to the ends at a few ps. This has to be checked
on the drawn layout.
