Real-number model
=================

``model/flash_model.sv`` is a real-number SystemVerilog model of the analog part of flash4: the
ladder and the sixteen comparator slices with their selectors and trim arrays. It runs in Icarus
(``-g2012``) next to the RTL of ``flash_logic`` and is not for synthesis. It carries the records that
are too long for transistors: linearity after background calibration while the supply ramps, and a
spectrum near Nyquist. Every parameter comes from transistor runs that the same bench makes at the
same corner and mismatch sample.

Equations
---------

Comparator i decides on each rising edge of clk. Its input and the threshold it is compared with
are

.. code-block:: text

   u_i = Vref(own_i)           if cal_i = 1
       = vin                   otherwise
   j   = max(i - 1, 0)         if nbr_i = 1
       = min(i, 14)            otherwise (own_i)
   T_i = Vref(j) + offset_i(j) + sum_k up_k(j) U_ik - sum_k down_k(j) D_ik
   q_i = 1 when u_i + n_i > T_i

where Vref(j) = tap(j + 1) - tap(15 - j) is the differential reference of threshold j, offset_i(j)
is the comparator's offset at its own or at its neighbour pair, U_ik and D_ik
are 1 while plate enable up_bk or down_bk of slice i is low, and n_i is a normal draw of standard
deviation sigma for each decision (``$dist_normal`` on one seed, from the SEED parameter). While a
comparator calibrates, its input pair sits on its own taps, so q = 1 says that its threshold lies
below its tap pair. Comparator 15 serves threshold 14 in either select state.

The weight of bit k at pair j is the parabola through its weights at pairs 0, 7 and 14:

.. code-block:: text

   w(j) = w7 + (w14 - w0) / 14 (j - 7) + (w0 + w14 - 2 w7) / 98 (j - 7)^2

Every parameter p (taps, offsets, weights, decision times, sigma) follows the supply linearly
between its values at the two supply ends: p(vdd) = p_low + (vdd - v_low) / (v_high - v_low)
(p_high - p_low).

q moves a decision time t after the rising edge, with t logarithmic in the overdrive
x = |u_i + n_i - T_i| between the two measured points, as for a latch that regenerates
exponentially:

.. code-block:: text

   t(x) = t_1 + (t_100 - t_1) ln(x / 1 mV) / ln(100)    for x < 100 mV
        = t_100                                          otherwise

A decision that has not resolved by the falling edge is lost, and q keeps its previous value, as
the slice's SR latch does when N1 and N2 are still apart by less than a gate threshold at
precharge. q holds between decisions. An unknown select or plate enable makes that comparator's
next decision unknown.

Ports
-----

========= ========= ============================================================
Port      Direction Function
========= ========= ============================================================
clk       input     decisions start on the rising edge
vin       input     differential input inp - inn (real, V)
vdd       input     supply (real, V)
cal       input     [15:0], 1 puts comparator i's input pair on its own taps
nbr       input     [15:0], 1 makes comparator i compare with threshold i - 1
trim_b    input     [159:0], slice k takes trim_b[10 k +: 10] = {up_b4 .. up_b0,
                    down_b4 .. down_b0}, active low
q         output    [15:0], each held until its next decision
========= ========= ============================================================

========== ========================= ========================================
Parameter  Default                   Function
========== ========================= ========================================
PARAMETERS "model_parameters.txt"    parameter file
SEED       1                         seed of the decision noise
========== ========================= ========================================

Icarus passes a string parameter on to an instance only as a literal, so a testbench takes the
file name as a macro (``-DMODEL_PARAMETERS=\"path\"``), as ``benches/model_tb.sv`` does.

Parameter file
--------------

One record a line, ``#`` starts a comment line. Every line below must be there, and the model stops
with ``$fatal`` on a missing, unknown or unreadable line.

=================================== ======================================================
Line                                Meaning
=================================== ======================================================
``supply_v LOW HIGH``               the two supply ends, V
``tap_v K LOW HIGH``                ladder tap K (1 to 15), V, at each end
``offset_mv I LOW HIGH``            offset of comparator I at its own pair, code +0, mV
``neighbour_offset_mv I LOW HIGH``  offset of comparator I at its neighbour pair, max(I - 1,
                                    0), code +0, mV
``weight_mv P SIDE K LOW HIGH``     shift of bit K of array SIDE (up or down) alone at pair
                                    P (0, 7 or 14), mV, positive
``decision_ns 1 LOW HIGH``          decision time at 1 mV overdrive, ns
``decision_ns 100 LOW HIGH``        decision time at 100 mV overdrive, ns
``noise_mv LOW HIGH``               input-referred noise of a decision, mV rms
=================================== ======================================================

``tests/cases/model_typical.txt`` holds typical values for RTL testbenches that need a model but no
transistor run, and ``tests/cases/model_check.txt`` the round values of the model's known-answer
test (``tests/test_model.py``).

Where the parameters come from
------------------------------

The model bench (``benches/model.py``) measures every parameter at 1.62 V and at 1.98 V with the
corner's process and temperature, because the supply ramp of the record visits both ends at every
corner. Each run is a libngspice session in a process of its own, two at a time.

================================ ================================================================
Parameter                        Run
================================ ================================================================
trim weights                     three slices, each on a ladder of its own, at the threshold 0, 7
                                 and 14 pairs (the trim bench's deck, ``sorrel/slicebench.py``).
                                 Code +0 is bisected to 0.2 mV, then each single bit of each
                                 array to 0.2 mV or 1 % of its shift, from a bracket of +-6 %
                                 around twice the bit below. reltol = 1e-4.
decision time                    the same slices at code +0, 1 mV and 100 mV beyond their
                                 thresholds after a decision the other way, clock source at 50 %
                                 to q at 50 %, the slowest of three pairs and two directions
offsets and taps                 sixteen slices on one ladder, wired to the taps as in
                                 flash_array, every one at code +0. At 1.62 V each threshold is
                                 bisected on its own pair to 1 mV at reltol = 1e-3, each tap is
                                 taken as its mean over the next cycle, and each threshold is
                                 bisected again on its neighbour pair within 8 mV of the first. The
                                 supply is then moved to 1.98 V in the same session and the same is
                                 done again. An offset is the threshold less the reference of the
                                 measured taps.
noise                            the .noise estimate of doc/slice.rst at each end: the slice at the
                                 threshold 7 pair with N1 and N2 held at avdd - 0.3 V, the white
                                 input-referred density from 100 MHz to 1 GHz integrated over
                                 1/(2 T), T from a transient of the same slice
================================ ================================================================

A bisected threshold scatters by up to 0.8 mV with the path of the time steps (doc/layout.rst), so
a bit that moves the threshold by under 1 mV is flagged in the log. It is kept in the model as
measured, or as zero where it came out the wrong way, so that a trim too weak to calibrate shows in
the model's INL, and the next bit's bracket starts again from that of bit 0. The offsets need less accuracy than the weights, since an offset only sets where its
comparator's search ends within a trim step.

The kickback of one comparator on the taps of another is in the model only as far as it moved the
measured offsets, and the settling of a selector after a change of state is not in it.

Model bench
-----------

After the parameter file, the bench compiles the model with ``rtl/flash_logic.sv`` and
``benches/model_tb.sv`` and runs two records at 200 MS/s. flash_logic comes out of reset with every
trim at +0 and its pointer at 15 and calibrates in the background, cal_en high, through the whole
run. The supply stays at 1.98 V for 600 cycles, which covers the first rotation (about 240 cycles),
and then ramps linearly to 1.62 V over the record. dout of sample n is read on the second rising
edge after the edge that sampled it, the logic's latency of 1.5 cycles.

============ ========================================================================== =========
Record       Input                                                                      Figure
============ ========================================================================== =========
ramp         -450 to +450 mV over 16384 samples, so that every code holds about 900     inl_lsb,
             samples and both end codes are reached                                     dnl_lsb
sine         2017 cycles in 4096 samples (98.5 MHz), 385 mV amplitude, 0.3 dB under     sfdr_db
             full scale
============ ========================================================================== =========

A slow ramp gives every transition from the code histogram: transition k lies where the count of
samples below code k runs out (``ramp_transitions`` in ``sorrel/measure.py``). Noise and the two
comparators that serve a threshold in turn are averaged that way, as a converter in the loop sees
them. inl_lsb is the largest end-point INL of the fifteen transitions. The sine is coherent, and
2017 is prime, so its harmonics fold at least 62 bins away from the carrier and from DC.
``spectrum_sfdr`` takes the carrier against the largest other bin with a Blackman-Harris window.
An ideal 4-bit quantizer gives 36.0 dB on this record.

Agreement with the transistors
------------------------------

The transitions bench (doc/benches.rst) computes model_match in the same run and mismatch draw as
its transistor figures. Before flash_array loads, a slice run at the corner's supply gives the
trim weights at the threshold 0, 7 and 14 pairs (code +0 to 0.2 mV, each bit to 0.5 mV or 1 %,
reltol = 1e-4) and the decision time. After the transitions at pointer 15 and 0 are found, every
trim is set to +0, every comparator is put on its own pair, and its code +0 threshold is bisected
in the array to 0.5 mV, from a bracket of 4 mV below to 8 mV above minus the trim shift of its
search code, and then on its neighbour pair within 4 mV of that. The model is then given those
offsets (the ladder's error at each pair included), ideal taps, the slice's weights and no noise,
and ``benches/model_levels_tb.sv`` bisects each serving comparator's transition at the trim code
the transistors were given. model_error_mv is the
largest difference from the transistor levels, which are known to 0.5 mV.

Planted fault
-------------

``tests/faults/trim_unit_size.patch`` enters the trim unit as 0.0315 um instead of 0.315 um in the
A and C devices of both arrays. Every bit then moves the threshold by about a tenth of its design
value, and code 31 reaches about 11 mV at tt, where the offsets of the sixteen comparators reach
40 mV. Bit 0 of the up array moved the threshold by 0.47 to 0.84 mV in the faulted slice runs. The
model bench on the faulted slice at tt (``signoff sim`` on commit 682ba10 with the patch applied)
gave an INL of 0.33 and 0.57 LSB in its two samples, so model_inl fails by its figure. The faulted
bench runs whole, 421 and 450 CPU-s at tt, because it must print the INL of the weak trim rather
than stop.

In the landing's CI run of commit 5045d5a two of the six faulted runs exited with an error after
about 4 CPU-minutes, so the fault was not counted as caught, while all six gave a failing figure on
this machine (0.27 to 0.69 LSB, 450 to 590 CPU-s). A bit whose bisection runs out of widened
brackets, as a weak bit far from twice the one before can, is now searched again from a bracket of
+-64 mV around code +0, and the jobs of a worker process that ngspice ends with a signal run once
more in a new pool. The faulted run at tt sample 1 gave 0.285 LSB with these changes.

Results
-------

The figures below come from ``signoff sim signoff/flash.toml model`` at each corner with its two
mismatch samples, on commit 5fba0b1, with the drawn slice's folded extraction and the ladder as a
schematic. They are figures of the model, with parameters from those transistor runs.

========================================== ================= ================= =================
Figure                                     tt                ss_cold           ff_hot
========================================== ================= ================= =================
inl_lsb, samples 1 and 2                   0.097, 0.082      0.051, 0.086      0.102, 0.078
dnl_lsb, samples 1 and 2                   0.097, 0.095      0.062, 0.086      0.098, 0.097
sfdr_db, samples 1 and 2                   36.07, 36.72      36.17, 36.54      36.36, 37.03
noise, 1.62 / 1.98 V, sample 1 (mV rms)    1.45 / 1.20       0.94 / 1.06       2.10 / 1.39
integration time T, 1.62 / 1.98 V          111 / 74 ps       131 / 86 ps       96 / 63 ps
CPU a run                                  371, 372 s        415, 405 s        383, 372 s
========================================== ================= ================= =================

model_inl (0.2 LSB) and model_sfdr (30 dB, stretch) are met at every corner. The noise estimate at
1.8 V in doc/slice.rst (2.0, 1.6 and 2.1 mV) was made on the schematic of that time. The model bench
makes it again on the extracted slice at each supply end, where T is longer at 1.62 V and the
density lower at ss_cold.

model_match comes from ``signoff sim signoff/flash.toml transitions`` with two samples at each
corner, on the same commit:

========================================== ================= ================= =================
Figure                                     tt                ss_cold           ff_hot
========================================== ================= ================= =================
model_error_mv, samples 1 and 2            2.44, 2.56        2.94, 2.60        3.06, 3.31
CPU a transitions run                      462, 461 s        532, 506 s        474, 480 s
========================================== ================= ================= =================

model_match (3 mV) is met at tt and ss_cold and missed at ff_hot, where the model's trim shift falls
short of the transistors' by about a tenth of the comparator's offset (doc/failures.rst). The row
is in ``signoff/pending``.

Cost
----

A model bench run took 371 to 415 CPU-s in the runs above: the two slice runs 89 to 110 s each (57
to 67 cycles), the row of sixteen 137 to 150 s (32 to 34 cycles), the noise decks about 5 s each and
the two Icarus records about 35 s. The six runs of the sign-off come to about 39 CPU-minutes. Under
the planted fault a run now takes 450 to 590 CPU-s, about 52 CPU-minutes for its six runs, because
it runs whole (an earlier bench that stopped after the first weights took 66 CPU-s).

model_match adds to each transitions run a slice run of 86 to 92 CPU-s (52 to 57 cycles at
reltol = 1e-4) and about twelve cycles of flash_array for the code +0 thresholds at both pairs
(about 160 CPU-s). The model's bisections in Icarus take under a second. A transitions run went
from 4.2 to 5.1 CPU-minutes in the CI run of commit 23371db to 7.7 to 8.9 in the runs above, about
30 CPU-minutes more over its nine runs.
