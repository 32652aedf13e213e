flash4 datasheet
================

flash4 is a 4-bit, 200 MS/s flash quantizer hard macro in SKY130 for the multi-bit loop of a
delta-sigma ADC. Sixteen Lewis-Gray dynamic comparators serve fifteen thresholds taken from a
res_high_po ladder. One comparator at a time leaves the signal path and has its offset trimmed in
the background by MOS-capacitor arrays on its latch nodes, while its neighbour covers its
threshold, so every transition stays within 0.3 LSB of ideal although the comparators have
minimum-length nfet_01v8 inputs. A thermometer-to-binary encoder with bubble correction forms the
code. Full scale is 0.8 Vpp differential around 1.0 V, so 1 LSB is 50 mV.

Block diagram
-------------

::

   inp, inn ──────────────────────────┬───────────── ... ─────────┐
   refp ──┐                           │                           │
          ladder ── taps 1..15 ── slice 0 ── slice 1 ... slice 15 ── q[15:0] ──► flash_logic ──► dout[3:0]
   refn ──┘   ▲                           ▲  10 plate enables, cal, nbr per slice ◄──┤
   clk ──► clkdrv ──── clks to slices ────┘                                          │
              └──────── clk_dig ─────────────────────────────────────────────────────┘
   pd ───► ladder switch, clkdrv gate, flash_logic

Pins
----

========== ========= ============================================================================
Pin        Direction Function
========== ========= ============================================================================
avdd       supply    comparators, clock driver, ladder switch
dvdd       supply    logic and its boundary cells; equal to avdd
vss        ground    common to both supplies
inp, inn   input     differential signal, 1.0 V common mode, 0.8 Vpp differential full scale
refp, refn input     ladder ends, 1.2 V and 0.8 V
clk        input     200 MHz, dvdd CMOS; comparators evaluate while clk is high
pd         input     power-down, active high, asynchronous
rst_n      input     reset, active low, asynchronous: trims to +0, calibration pointer to 15
cal_en     input     background calibration runs while high; low freezes every trim
dout[3:0]  output    offset binary, the number of thresholds below the input; 0 in power-down
========== ========= ============================================================================

Operating conditions
--------------------

=========================== ===================== ==============================================
Parameter                   Value                 Note
=========================== ===================== ==============================================
avdd, dvdd                  1.62 to 1.98 V        equal to each other
temperature                 -40 to 85 C
clock                       200 MHz, 50 % duty    edges of 100 ps through 50 ohm in the benches
input common mode           1.0 V
full scale                  +-0.4 V differential  codes 0 and 15 beyond it
refp, refn                  1.2 V, 0.8 V          through 10 ohm in the benches
=========================== ===================== ==============================================

Characteristics
---------------

The figures come from the ``.ci/run`` of commit 2ed2300 on a clean clone (``signoff run`` of
``signoff/flash.toml``) unless a row names another run. Transistor figures are simulated with the
drawn slice's capacitance-only extraction and the ladder and clock driver as schematics; model
figures come from the real-number model with its parameters from slice runs of the same bench run.
Typical is tt (1.8 V, 27 C); the corners are ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V,
85 C). Where a row has mismatch samples, each corner's figure is its worst sample.

================================== ========== ======= ======= ======= ============ ============
Figure                             Limit      Min     Typ     Max     Unit         Netlist
================================== ========== ======= ======= ======= ============ ============
codes missing or out of order      0          0       0       0       codes        extracted
transition error after calibration 0.3        0.09    0.09    0.11    LSB          extracted
end-point INL of a rotation state  0.2        0.067   0.067   0.095   LSB          extracted
offset left after trim             5          4.6     5.2     5.6     mV           extracted
decision time, 1 mV overdrive      2.0        0.85    1.17    1.89    ns           extracted
untrimmed offset sigma (tt)        20                 17.8            mV           extracted
wake-up                            100        4       5       6       cycles       extracted
power-down current                 5          0.12    0.12    4.25    uA           extracted
power at 200 MS/s (tt)             3.0                4.66            mW           extracted
clock edge into the slices         100        74.7    74.7    98.1    ps           schematic
INL, supply ramping                0.2        0.050   0.092   0.092   LSB          model
SFDR near Nyquist                  30 (min)   35.7    36.0    36.4    dB           model
model against transistors          3          2.69    2.69    5.11    mV           model
================================== ========== ======= ======= ======= ============ ============

The codes row misses its ff_hot figure in that run, because ngspice stopped with a protection fault
before writing a line; the power-down current at ss_cold, 0.18 uA, comes from the CI run of commit
052d5b6, where the pd run at ss_cold passed on its retry. The logic of this revision is placed
timing-driven at 30 % utilization and leaks 3.70 uA at ff_hot, and the pd bench gave 3.97 uA
there (``signoff sim``, extracted slices). The offset
left after trim, the power and the model's agreement at ss_cold miss their limits and stay open in
``signoff/pending``. The logic's own checks: its testbench around the model and its reset test
found no failure and no unknown output, and the routed netlist has no route violation and a worst
slack of +0.09 ns (setup) and +0.19 ns (hold) at the slow and fast corners with a 5 % derate
(``make logic-routed`` of this revision, doc/logic.rst).

Conversion and timing
---------------------

The comparators decide while clk is high after rising edge n. Each slice's SR latch holds the
decision until the next one resolves, and the logic forms the code from the held decisions and
captures it on rising edge n+1, with the calibrating comparator removed and single bubbles
corrected by a three-input majority. dout is registered on the falling edge that follows, so the
code of the sample taken at rising edge n is valid 1.5 clock cycles plus the register's
clock-to-output after that edge. On the routed logic dout follows the falling edge at the logic's
clock pin by 0.45 to 0.52 ns at tt, 0.99 to 1.12 ns at ss_cold and 0.30 to 0.35 ns at ff_hot
(OpenSTA without derate, doc/logic.rst), and the flash4 benches run with these delays.

Calibration
-----------

One comparator at a time is calibrated while the others serve. With comparator c under
calibration, comparator i serves threshold i when i < c and threshold i-1 when i > c, and
comparator 15 always serves threshold 14. The calibrating comparator sees its own tap pair on
both inputs, so its decision gives the sign of its offset. Its trim word (a sign and a 5-bit
magnitude, binary weighted) is found by successive approximation in six trials of three cycles
each:

1. Apply +0 and take the decision d0.
2. Set the sign that moves the threshold against d0.
3. For magnitude bits 4 down to 0, set the bit and keep it while the decision still equals d0.
4. A search whose first decision was 1 adds one to the magnitude, saturating at 31, so every
   threshold is left at or just above its taps.

A comparator takes 21 cycles, including a make-before-break handover: the comparator returning
from calibration serves beside its neighbour for one cycle, and neither its first decision after
a select change nor that of the next comparator to calibrate reaches the code. After comparator
15, the serving comparators move to their neighbour thresholds one a cycle before comparator 0
calibrates. A whole rotation takes 350 cycles (1.75 us).

=========== ========================================================================================
Mode        Behaviour
=========== ========================================================================================
reset       every trim word +0; comparator 15 calibrates first
cal_en high background calibration runs; each word changes only while its comparator calibrates
cal_en low  the sequencer holds and every trim word is frozen; the comparator that was calibrating
            stays out of the code, and its search restarts from +0 when cal_en returns
power-down  every trim word is kept; after the release the sequencer waits 32 cycles for the
            ladder to settle and restarts the search under way from +0
=========== ========================================================================================

Power-down and wake-up
----------------------

pd stops the clock at the clk pin with a latch that passes pd only while clk is low, so no clock
pulse is cut, opens the ladder at refp and forces dout to 0 at once. The trim words are kept
in latches. On release the taps recharge through the ladder, and the first code equal to the
settled code for a DC input follows within the wake-up time below.

Plots
-----

Each plot is drawn by ``make datasheet-plots`` (``sorrel/plots.py``) from the spec folder of a sign-off
run, here the ``.ci/run`` of commit 052d5b6 (the spectrum from its model run at tt, sample 1), whose figures equal those of the 2ed2300 run where both
finished, except the layout, which ``make layout-png`` draws from the slice's GDS.

.. figure:: transfer_tt.png

   dout against the differential input at each sampling edge, ramp bench at tt: extracted slices,
   the logic co-simulated with the sequencer searching in the background.

.. figure:: linearity.png

   End-point INL and DNL of the fifteen served transitions in both rotation states (comparator 15
   and comparator 0 under calibration), transitions bench, mismatch sample 1 at each corner: flash_array
   with the extracted slices after the Python search.

.. figure:: trim_curves.png

   Threshold shift against the signed trim code at the threshold 0, 7 and 14 pairs, trim bench at
   the three corners, extracted slice.

.. figure:: spectrum_tt.png

   Spectrum of a coherent sine near Nyquist (98.5 MHz, 0.3 dB under full scale), model bench at tt,
   mismatch sample 1: the model with the sequencer calibrating while the supply ramps.

.. figure:: slice_layout.png

   The drawn comparator slice (``layout/slice.tcl``).

Runs
----

============================ ======================================================================
Run                          What it gives
============================ ======================================================================
``.ci/run``, commit 2ed2300  the characteristics above
``.ci/run``, commit 052d5b6  the transfer, linearity, trim and spectrum plots, and the same figures
``signoff sim``, e35f656     the sequencer against the Python search (cosim bench): no mismatch in
                             either sample, with two cycles a trial
``make ramp-mismatch``       all codes in order with two mismatch samples at ss_cold (doc/cosim.rst)
``make rotation``            a whole rotation on the transistors against the Python search on the
                             same draw (doc/cosim.rst)
``make crossed``             decision, clock and ladder at six crossed corners (doc/crossed.rst),
                             run on the slice before its low-leakage output stage
============================ ======================================================================
