Ladder
======

The ladder is a string of 16 equal res_high_po segments between refp and
refn. Taps 1 to 15 are numbered from refn and lie 25 mV apart, and each tap
carries 1 pF of cap_mim_m3_1 to vss. A pfet_01v8_lvt switch sits in series
at the refp end. It opens while pd is high, so no current flows and every tap
falls to refn. The switch gate is driven from pd through two inverters on
avdd, so the pd pin sees a minimum-size gate instead of the 2 pF switch gate.

Threshold j (j = 0 to 14) is the difference between tap j+1 and tap 15-j, so
a common shift of the string cancels and only gain error and segment mismatch
move the thresholds. The source resistance of the references and the switch
on-resistance add in series with the 8 kohm string and cause a gain error.
The switch is therefore sized for under 10 ohm at ss_cold, where its
gate-source voltage is only -1.2 V.

Ports
-----

====== ========= ==========================================================
Port   Direction Function
====== ========= ==========================================================
avdd   supply    switch well and the pd buffer
vss    ground    capacitor bottom plates, resistor body terminals
refp   inout     upper reference, 1.2 V
refn   inout     lower reference, 0.8 V
pd     input     power-down, active high, avdd level
tap1   output    refn + 25 mV
...    output    one tap every 25 mV
tap15  output    refn + 375 mV
====== ========= ==========================================================

Devices
-------

=========== ==================================== ==========================================
Device      Size                                 Reason
=========== ==================================== ==========================================
R0 to R15   res_high_po, W 2.85 um, L 3.15 um    about 500 ohm each, 0.7 % mismatch sigma
C1 to C15   cap_mim_m3_1, 22 um x 22 um          about 1 pF, holds the taps against kickback
MSW         pfet_01v8_lvt, W 800 um (80 x 10 um), under 10 ohm at ss_cold
            L 0.35 um
MBP1, MBN1  pfet_01v8_hvt 0.84 um, nfet 0.42 um  minimum load on pd
MBP2, MBN2  pfet_01v8_hvt 4 um, nfet 2 um        switch gate moved within 7 ns
=========== ==================================== ==========================================

res_high_po is legal only at the fixed widths 0.35, 0.69, 1.41, 2.85 and
5.73 um with a length of at least 0.5 um. The 2.85 um width is used
for matching. The PMOS of the pd buffer are pfet_01v8_hvt because pfet_01v8
leaks about 57 nA per um of width at ff_hot.

Measured results
----------------

The figures below come from the schematic netlist simulated in ngspice with
the references fed through 10 ohm each from 1.2 V and 0.8 V, pd through
50 ohm, and 20 fF on each tap as the slice gate load. Errors are taken against
the open-circuit source values.

=============================================== ======== ======= ========
Figure                                          ss_cold  tt      ff_hot
=============================================== ======== ======= ========
largest tap error (mV)                          0.82     0.88    0.98
largest threshold error (mV)                    1.18     1.28    1.44
string current (uA)                             44.9     49.6    56.2
thresholds settled to 2.5 mV after release (ns) 20.6     16.6    13.1
every tap settled to 2.5 mV after release (ns)  76.9     61.9    48.5
avdd current in power-down (nA)                 0.005    0.008   0.19
refp current in power-down (nA)                 0.0004   0.0006  0.004
=============================================== ======== ======= ========

The threshold error is a pure gain error, largest at thresholds 0 and 14.
The threshold pairs settle faster than single taps because the slowest
mode of the string is symmetric about its centre and cancels in the
difference. At ss_cold every tap is within 2.5 mV about 15 cycles of 5 ns
after pd falls.

The resistors are noisy in a .noise analysis. At tt, tap 8 shows
5.78 nV/sqrt(Hz) at 1 kHz, which equals the thermal noise of its 2 kohm
source resistance, and 63 uV rms integrated to 10 GHz. Segment mismatch is
not included in the figures above.
