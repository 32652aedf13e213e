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
comes through 50 ohm with 100 ps edges at 200 MHz. Control pins of a slice (cal, nbr and the ten
active-low plate enables) are driven through 200 ohm into the slice's own input inverters. A trim
code reaches the slice as those enables: the sign picks the up or the down array and the magnitude
bits switch its units in. In flash4 decks every plate enable is tied through 50 ohm to vss or to
one source at the dvdd level, whose current the pd and power benches count as the logic's, since
the trim registers will drive these pins. Every q output is loaded by a
sky130_fd_sc_hd__buf_1 input. On a lone slice the tap pins sit behind 2 kohm with 1 pF of
cap_mim_m3_1, close to the ladder's Thevenin resistance at its middle.

Every simulation runs with a maximum step of 200 ps, and with reltol = 1e-4 unless its bench sets its
own (below); array runs and the slice benches use KLU. The slice is simulated as its extraction
(doc/layout.rst).
In every flash4 deck the logic's input bridge has a 100 ps delay, and xtrtol = 7 replaces the trtol
of 1 that ngspice sets for XSPICE devices (see below). The searches keep one libngspice session for the whole
run and continue the transient between steps. A flash4 run ends with ngspice's ``rusage all``, and
the bench log gives its transient analysis time and time points.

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
     - three slices, each on a ladder of its own
     - one slice on each of the threshold 0, 7 and 14 pairs, serving its own threshold, bisected in
       lockstep. Every signed code from -31 to +31 is bisected to 0.2 mV inside a bracket
       predicted from its neighbour code's threshold, about 210 cycles in all. A code that moves the
       threshold the wrong way among the first codes stops the sweep, and the trim search is then
       run on the slices from -80 and +80 mV.
     - residual_mv: the widest step among the codes that offsets within +-80 mV reach, or the part
       of 80 mV that code 31 leaves, worst of the three pairs; under a wrong-way code, the offset
       that the search leaves. wrong_way_codes: codes that move the threshold against their sign
       (project row trim_monotonic, which the planted sign fault fails)
   * - offset
     - slice on a ladder, threshold 7 pair
     - threshold at code +0, one value a mismatch sample
     - untrimmed_mv
   * - decision
     - slice, taps 1 and 15 each behind a res_high_po resistor of 15/16 of a ladder segment and
       1 pF, clock through 50 ohm with a 150 ps ramp
     - threshold bisected at sign 1 and sign 0 with magnitude 31, each after a preset decision the
       other way, then the input 1 mV beyond it in both directions, and 400 mV beyond it for the
       fastest decision; the threshold is also bisected after a preset of each sign at the threshold
       0 pair
     - t_decide_ns: clock pin at 50 % to q at 50 %, worst of four; t_fastest_ns; memory_mv: the
       threshold after a 0 less the threshold after a 1
   * - clock
     - clkdrv into the sixteen slices and 80 fF of wire, clk_dig into a buf_1 and 20 fF
     - 16 ns, edges taken in the third cycle, since the gate's latches start from the operating
       point
     - clks_edge_ps: the slower 10 to 90 % edge of clks
   * - ladder
     - ladder with 20 fF on each tap
     - power-down until 20 ns, then 380 ns released
     - settle_ns: both threshold 0 and threshold 6 within 2.5 mV of their end values; threshold
       errors and power-down currents are printed. It has no row in signoff/flash.toml and serves
       the crossed corners.
   * - transitions
     - flash_array, a source on every slice input
     - the sixteen trim searches in parallel (2 settling cycles and 6 decisions), then every serving
       comparator bisected with the pointer at 15 and at 0, each state after one settling cycle.
       The bracket is 6 mV below to 10 mV above ideal at pointer 15, where the search has just left
       each comparator at or one step above its own pair, and 16 mV either side at pointer 0, and
       the bisection stops at 1 mV (4 and 5 steps). An end of the bracket is tried only when no
       step moved it, and a transition found outside moves the bracket by its width, at most twice,
       before the bench fails. About 20 cycles in all.
     - error_lsb: worst distance from ideal; inl_lsb: end-point INL of each rotation state. The
       level of each transition is known to 0.5 mV (0.01 LSB). model_error_mv: the model's
       transition at the same trim code against the transistors', worst of the thirty, with the
       model's offsets from a code +0 bisection in the same array and its trim weights from a slice
       run at the corner before the array loads (doc/model.rst)
   * - model
     - three slices on ladders of their own, sixteen slices on one ladder, one slice held for
       .noise, then the model and flash_logic in Icarus
     - trim weights, decision time, offsets, taps and noise at 1.62 V and 1.98 V, then a ramp of
       16384 samples and a sine of 4096 samples at 200 MS/s while the logic calibrates from reset
       and the supply ramps from 1.98 to 1.62 V over each record (doc/model.rst)
     - inl_lsb: end-point INL of the fifteen transitions from the ramp's code histogram; dnl_lsb;
       sfdr_db near Nyquist. The parameter file is written to the run folder.
   * - ramp
     - flash_array for the search, then flash4 with the logic co-simulated
     - trim codes from the parallel search; a ramp from -400 to +400 mV at 20 mV a cycle (2.5
       samples a code) from cycle 3 to cycle 43, 45 cycles in all, with the pointer pins at 15, then
       0 from cycle 9 (the wrap, near code 2) and 1 from cycle 25 (near code 8); dout read before
       each rising edge
     - code_errors: codes missing plus steps where the code falls
   * - wakeup
     - flash4
     - DC input at +325 mV (code 14). The deck starts in power-down, so the first release comes from
       a fully discharged ladder. Two releases, mid-low and 0.3 ns after the rising edge, each
       followed by 12 awake cycles, with 12 power-down cycles between them, 40 cycles in all.
       Each record must hold its code for its last 4 reads, show 0 at its first read, and every
       release must settle to the same code.
     - cycles: from release to the first code equal to the settled code that stays
   * - pd
     - flash4, OpenSTA
     - power-down from cycle 4 with the clock running. The supply current is averaged from 250 ns
       after pd (cycle 55) over 6 cycles, once the taps have discharged through refn, and the two
       halves of the window must agree within 0.05 uA. The synthesised logic's library leakage at
       the corner's Liberty view is added.
     - current_ua
   * - power
     - flash4, OpenSTA
     - 27 cycles, a 10 MHz sine of 350 mV amplitude from a sine source, the pointer stepping at
       cycles 10 and 20 (the wrap, then an ordinary handover); power of avdd, dvdd, the references
       and the clock pin over one sine period (cycles 6 to 26), plus the logic's power from OpenSTA
       with the switching activity of the co-simulation
     - total_mw

Co-simulation time step
-----------------------

When a circuit holds any XSPICE device, ngspice lowers trtol from 7 to 1 for the whole circuit,
which about doubles the time points of a flash4 run. ``xtrtol=7`` keeps the default, and the ramp
bench at tt (schematic) gave the same trim codes and the same 41 codes with and without it, with
the dout edges of the two runs within 9 ps of each other:

.. list-table::
   :header-rows: 1
   :widths: 28 12 14 14 32

   * - Run (ramp bench, tt)
     - trtol
     - Transient analysis
     - Time points
     - Result
   * - 10 ps input bridge
     - 1
     - 1240.0 s
     - 12727
     - code_errors = 0, 1353 CPU-s for the run
   * - 10 ps input bridge
     - 7
     - 678.6 s
     - 6372
     - the same codes, 801 CPU-s for the run
   * - 100 ps input bridge
     - 7
     - 738.7 s
     - 6401
     - the same codes, 891 CPU-s for the run

The codes read were 0 0 0 1 1 1 2 2 3 3 3 4 4 5 5 5 6 6 7 7 8 8 8 9 9 10 10 10 11 11 12 12 12 13 13 14
14 14 15 15 15, with trim codes +1 on comparators 0 to 6 and +0 on the others. The wake-up bench at
tt gave 5, 4 and 4 cycles with the same codes with xtrtol=7 (722 s of transient analysis) and
without it (1351 s).

A larger trtol lets ngspice reject a step after the co-simulated logic has run past it. The Icarus
shim of d_cosim then prints a time reversal as an error line and holds the logic until the analog
time catches up, so the logic's events come late by the size of the reversal. With a 10 ps input
bridge this happened at ss_cold about 0.5 ns after falling clock edges, where clk_dig reaches the
logic, and on pd edges. With the present slice and clock driver the power bench at tt showed it
with trtol = 1 as well. Every reversal seen in these runs was between 1.1 and 12.0 ps (the largest in the wake-up bench at
ss_cold).
The benches therefore run with xtrtol=7, and the batch runner accepts reversals of up to 50 ps,
counts them in the bench's log, and still fails a run on a larger one or on a line it can't read.
The 100 ps input bridge was kept: it is closer to a wire and a clock tree than 10 ps, it delays
every logic input alike, and the ramp codes at tt were the same with both.

Time step by figure
-------------------

A slice's threshold moves with the accuracy of the time step: the trim bench at tt on the extracted
slice found thresholds that differed from those at reltol = 1e-4 by 1.2 mV on average and by up to
3.4 mV at reltol = 3e-4, and its residual_mv went from 4.8 to 5.4 mV. The trim, offset and decision
benches, whose figures need 0.2 to 0.5 mV, and the clock deck therefore keep the header's 1e-4.
The transitions bench runs its array at 3e-4, and the flash4 benches (ramp with its search, wakeup,
pd and power) at 1e-3 (``sorrel/bench.py``). Runs of single benches (``signoff sim`` or the bench's
command on a copied run folder) gave:

.. list-table::
   :header-rows: 1
   :widths: 26 10 44 20

   * - Run
     - reltol
     - Result
     - CPU
   * - transitions, tt sample 1, schematic with wire estimates
     - 1e-4
     - error_lsb 0.11, inl_lsb 0.076
     - 299 s
   * -
     - 3e-4
     - the same trim codes, every level within the 1 mV resolution; 0.11, 0.076
     - 203 s
   * -
     - 1e-3
     - three trim codes one code apart, levels at the same codes within 1 mV; 0.09, 0.079
     - 121 s
   * - transitions, ss_cold sample 1, extracted slice
     - 3e-4
     - error_lsb 0.11, inl_lsb 0.095
     - 320 s
   * -
     - 1e-3
     - six trim codes one code apart, levels at the same codes up to 3 mV apart; 0.17, 0.197
     - 219 s
   * - ramp, tt, schematic with wire estimates
     - 1e-4, 1e-3
     - the same trim codes and the same 41 codes
     - 799 s, about 360 s
   * - wakeup, ss_cold, schematic with wire estimates
     - 1e-4, 1e-3
     - 6 cycles and the same codes after both releases
     - 421 s, 172 s of transient analysis
   * - pd, ff_hot, schematic with wire estimates
     - 1e-4, 1e-3
     - 2.62 uA, 2.71 uA
     - 232 s, 134 s of transient analysis
   * - power, tt, schematic with wire estimates
     - 1e-4, 1e-3
     - 4.63 mW, 4.61 mW
     - 384 s, 162 s of transient analysis

So 3e-4 keeps the transition levels to their resolution, where 1e-3 moved the trim searches and
doubled the INL at ss_cold; 1e-3 left the codes of flash4 unchanged and moved its currents by 3.4 %
at most. The 1e-4 runs are those of the CI run on commit 1b27ea0; the others ran on that commit's
netlists with only reltol changed, apart from the two extracted transitions runs. The CPU of the
runs of a copied folder leaves out the 140 to 150 s that ngspice spent expanding the kit's models
there without the start-up file that signoff provides.

Run time
--------

A run costs its cycles times the CPU time of a cycle. With the extracted slice, a 5 ns cycle of
flash_array costs about 13 to 16 CPU-s at reltol = 3e-4 in the transitions bench, where the inputs
change every cycle and the trials sit close to the thresholds, and loading it takes about 10 s. A
flash4 cycle at 1e-3 costs about 7.6 CPU-s awake (ramp: 341 s of transient analysis for 45
cycles), and a trim cycle of three slices on three ladders at 1e-4 with KLU about 1.8 CPU-s. Each
command bench prints its own CPU time at its end (``# cpu``), and ``.ci/run`` prints the CPU time of
each whole ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 12 18 26 18 10

   * - Bench
     - Corners x samples
     - Cycles a run
     - CPU-min a run
     - Total
   * - transitions
     - 3 x 3
     - about 20 flash_array
     - 4.2 to 5.1
     - 40.9
   * - ramp
     - 3 x 1
     - about 10 flash_array, 45 flash4
     - 7.1 tt, 7.1 ss_cold, 6.9 ff_hot
     - 21.2
   * - trim
     - 3 x 1
     - 212 tt, 249 ss_cold, 217 ff_hot, of three slices
     - 6.4 tt, 7.5 ss_cold, 6.7 ff_hot
     - 20.5
   * - wakeup
     - 3 x 1
     - 40 flash4, 24 awake
     - 4.0 tt, 4.2 ss_cold, 4.2 ff_hot
     - 12.3
   * - pd
     - 3 x 1
     - 62 flash4, 4 awake
     - 3.6 tt, 3.4 ss_cold, 3.6 ff_hot
     - 10.6
   * - power
     - tt
     - 27 flash4
     - 3.6
     - 3.6
   * - trim under the sign fault
     - 3 x 1
     - 52 or 53, stopped by the first wrong-way code
     - 1.4 to 1.5
     - 4.3
   * - offset
     - 20 x 1, tt
     - about 9 each
     - 0.05 to 0.09
     - 1.3
   * - decision, clock, the fault's rebuild and the sign-off's own work
     - 3 x 1 each
     - 72 transients of 8.5 ns; 3 cycles
     -
     - 9.6
   * - signoff/flash.toml
     -
     -
     -
     - 124.3
   * - signoff/slice.toml
     - 3 x 1, DRC, LVS, extraction, layout fault
     - decision bench on the extraction
     -
     - 3.8
   * - all
     -
     -
     -
     - 128.1

The figures come from the CI run of ``.ci/run`` on a clean clone (commit 23371db, 8 cores, seven jobs
at once), with the drawn slice's folded extraction in every bench. Each command bench printed its own
CPU time and ``/usr/bin/time`` gave the total of each configuration, so the row of the decks, the
fault's rebuild and the sign-off's own work is the difference.

The whole sign-off comes to 128.1 CPU-minutes, inside the 150 it must meet, against 420 for the
first cut, 284.6 before the sign decode left the slice and 162.1 to 183.3 for the schematic with
wire estimates at reltol = 1e-4 everywhere. No run takes more than 7.5 of the 20 CPU-minutes a run
may take. What brought the extraction in: folding its fingers (817 to 449 CPU-s for the trim bench
at tt), KLU in the slice benches and the held nets' capacitance taken to vss (449 to 397 s,
doc/layout.rst), and a reltol chosen by what each figure needs (above). A 2-core machine needs
about 65 minutes of wall time for both configurations at this cost.
