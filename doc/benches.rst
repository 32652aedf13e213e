Benches
=======

Every bench is a ``[[bench]]`` of ``signoff/flash.toml`` and runs under ``signoff`` at the corners and
mismatch samples that its rows name. The Python benches include the header and the cell netlists
that ``signoff`` writes for each run, work in the run folder and print their figures as
``name = value``. A simulation error, a decision that stays between the rails, a measurement that
finds no event or a missing output file ends the bench with a nonzero exit, so the row fails.

Sources and loads
-----------------

Inputs are driven through 50 ohm per side around a 1.0 V common mode. refp and refn come through
10 ohm each from 1.2 V and 0.8 V, and ideal thresholds use those open-circuit values. The clock
comes through 50 ohm with 100 ps edges at 200 MHz. Control pins of a slice (cal, nbr, trim) are
driven through 200 ohm into the slice's own input inverters. Every q output is loaded by a
sky130_fd_sc_hd__buf_1 input. On a lone slice the tap pins sit behind 2 kohm with 1 pF of
cap_mim_m3_1, close to the ladder's Thevenin resistance at its middle.

Every simulation runs with reltol = 1e-4 and a maximum step of 200 ps, and array runs use KLU. The
searches keep one libngspice session for the whole run and continue the transient between steps.
Inputs and controls change just after the falling edge. A decision is read 2.6 ns after the rising
edge, and one still resolving then is read again 4.8 ns after the edge, with the next evaluation
skipped. A comparator whose inputs are exactly at its threshold can hold its latch near half the
supply even then, because the simulation has no noise. Its q is then read against half the supply,
as a capturing flop would resolve it, and the log says so. This happens only within microvolts of
a threshold, at the first decision of a search without mismatch or at the end of a bisection.

Bench list
----------

.. list-table::
   :header-rows: 1
   :widths: 12 18 50 20

   * - Bench
     - Circuit
     - Run
     - Figure
   * - trim
     - slice
     - threshold 7 pair; the threshold is bisected to 20 uV at every signed code from -31 to +31
       (about 1100 cycles); the trim search is then run on the measured thresholds for untrimmed
       offsets from -80 to +80 mV in 0.05 mV steps
     - residual_mv: the largest offset left
   * - offset
     - slice
     - threshold at code +0, bisected to 20 uV, one value a mismatch sample
     - untrimmed_mv
   * - decision
     - slice
     - threshold bisected at sign 1 and sign 0 with magnitude 31, then the input 1 mV beyond it in
       both directions
     - t_decide_ns: clock edge at 50 % to q at 50 %, worst of four
   * - transitions
     - flash_array, a source on every slice input
     - the sixteen trim searches in parallel (7 cycles), then every serving comparator bisected to
       0.08 mV within 40 mV of ideal with the pointer at 15 and at 0 (about 28 cycles)
     - error_lsb: worst distance from ideal; inl_lsb: end-point INL of each rotation state
   * - ramp
     - flash_array for the search, then flash4 with the logic co-simulated
     - trim codes from the parallel search; a ramp from -420 to +420 mV over 80 cycles with the
       pointer pins at 15, then 0 from cycle 30 and 1 from cycle 56, so the wrap happens during the
       ramp; dout read before each rising edge
     - code_errors: codes missing plus steps where the code falls
   * - wakeup
     - flash4
     - DC input at +325 mV (code 14); power-down for 5 cycles and release three times, mid-high,
       mid-low and 0.3 ns after the rising edge, with 20 cycles after each release and the code
       required to hold for the last 6
     - cycles: from release to the first code equal to the settled code that stays
   * - pd
     - flash4, OpenSTA
     - power-down from cycle 4 with the clock running; supply current averaged over cycles 12 to 19,
       plus the synthesised logic's library leakage at the corner's Liberty view
     - current_ua
   * - power
     - flash4, OpenSTA
     - 60 cycles, a 10 MHz sine of 350 mV amplitude, the pointer stepping every 10 cycles; power of
       avdd, dvdd, the references and the clock pin over cycles 10 to 59, plus the logic's power
       from OpenSTA with the switching activity of the co-simulation
     - total_mw
