Design review
=============

The plan of flash4 was reviewed before design work by readers who had no part in it and saw only the
requirements and the plan. Each finding below came with a failing case and changed the plan as shown.
Cases S1 and S2 came from a second reading of the plan after the first cut had started.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A minimum-width nfet_01v8 input (W 0.42 um, L 0.15 um) has 55 mV of threshold sigma, so a
       four-input comparator has over 110 mV and many of the 48 comparators of a transitions run fall
       outside the 80 mV trim range.
     - serious
     - Inputs keep L = 0.15 um and get their width from the kit's mismatch model. The comparator sigma
       must stay at or under 20 mV.
     - offset bench (20 samples, tt); transitions bench (3 samples, three corners)
   * - R2
     - The worst residual after the search is the widest code step, which a few sampled offsets miss
       (56 to 59.5 mV left more than 5 mV).
     - serious
     - The trim bench bisects the threshold at every code of both arrays and reports the widest step,
       carries included, or the part of 80 mV that code 31 leaves uncovered. A falling step fails.
     - trim bench, three corners
   * - R3
     - Comparing the SystemVerilog search on flash4 with a Python search on flash_array compares two
       different mismatch draws.
     - serious
     - Both searches run on flash4_analog, expanded first in both decks.
     - not yet: the co-simulation bench comes with the sequencer
   * - R4
     - The CPU plan summed to about 26,000 CPU-s, and one co-simulation run reached the run limit.
     - serious
     - One decision a trial, 14 cycles a search, model comparison inside the transitions run, the two
       co-simulation searches in parallel processes.
     - CI wall time, recorded in the README
   * - R5
     - Capture of q on the falling edge leaves 2.5 ns for a 2.0 ns decision, a buffer and a flop setup.
     - moderate
     - q is held by the slice's SR latch and captured on the next rising edge. dout is registered on the
       falling edge after (latency 1.5 cycles).
     - encoder testbench (tests/logic); ramp bench. The SDC input delay comes with the logic flow.
   * - R6
     - With reset at pointer 0, no short bench crossed the pointer wrap.
     - moderate
     - Reset puts the pointer at 15, so the first step after reset is the wrap.
     - ramp bench (pointer pins 15, 0, 1 during the ramp); encoder testbench
   * - R7
     - The selector cannot settle in 50 ps at any width (tau at least 30 ps), and the worst node sits at
       0.825 V.
     - moderate
     - Each selector node must settle to 0.1 mV in the precharge time left after the select path, at
       ss_cold on the threshold 0 and 14 pairs.
     - selector settling runs of the slice at ss_cold (doc/slice.rst), which still miss after a cal
       change and are listed in signoff/pending; transitions bench at ss_cold
   * - R8
     - A receiver ahead of the power-down gate keeps switching in power-down, about 1.9 uA at ff_hot.
     - serious
     - The gate sits at the clk pin before any receiver stage, built from clk alone.
     - pd bench, clock running, three corners
   * - R9
     - An asynchronous power-down cut clock pulses short, and on release the clock and a restart could
       reach the flops together.
     - serious
     - A latch passes pd to the clock gate only while clk is low. The logic sees pd through a flag that
       clears on the second clock edge after release.
     - wakeup bench (release mid-high, mid-low and just after the edge); encoder testbench
   * - R10
     - The supply ramp of the model's INL row visits supply and process pairs that no bench simulated.
     - serious
     - The model takes offsets, trim weights and supply sensitivity at 1.62 V and 1.98 V at each corner.
     - not yet: the model bench
   * - R11
     - Leakage from the synthesised netlist misses the flow's port buffers, clock tree and hold cells.
     - serious
     - Leakage comes from the routed netlist once the flow exists, built with DONT_BUFFER_PORTS = 1.
     - pd bench uses the synthesised netlist until the flow exists (listed in signoff/pending)
   * - S1
     - The search keeps a bit while the decision still equals the first one, so the residual takes the
       sign of the untrimmed offset. A comparator at +44.9 mV is left at +4.9 mV and one at -44.9 mV at
       -4.9 mV. Residuals then span twice the step across the array, which end-point INL does not
       remove, and the INL budget reaches 12 mV against 10 mV.
     - serious
     - A search that started from q = 1 (threshold below its taps, sign 1) ends by adding one to the
       magnitude, saturating at 31. Every threshold is then left at or just above its taps, within one
       step.
     - tests/test_search.py; transitions bench. The SystemVerilog sequencer must do the same.
   * - S2
     - No timing constraint covers the cal, nbr and trim outputs, so selects that reach the slices late
       at the slow corner pass every row while the comparator returning to service evaluates on moving
       inputs.
     - serious
     - Constrain cal, nbr and trim with an output delay to the next rising edge equal to the slice's
       input inverter and selector settling time at that corner, and set the co-simulation's bridge
       delays from the routed path.
     - not yet: the logic flow (listed in signoff/pending)
