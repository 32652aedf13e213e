Design review
=============

The plan of flash4 was reviewed before design work by readers who had no part in it and saw only the
requirements and the plan. Each finding below came with a failing case and changed the plan as shown.
Cases S1 and S2 came from a second reading of the plan after the first cut had started. Cases C1 to
C10 came from a reading of the first cut, its netlists and its re-measured figures, P1 to P5 from
a reading of the revised plan, D1 to D5 from a reading of the drawn slice with its power and
power-down figures split, and V1 to V5 from a reading of the plan revised after it.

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
     - ramp bench (its trims searched on flash4_analog, the first instance of its deck as flash4 is
       of the ramp's) and ``make rotation`` (doc/cosim.rst); the cosim bench replays the decisions
       of one deck instead, after V3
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
     - model bench (model_inl), every corner: offsets, taps, trim weights, decision time and noise
       from runs at both supply ends with the corner's process and temperature (doc/model.rst)
   * - R11
     - Leakage from the synthesised netlist misses the flow's port buffers, clock tree and hold cells.
     - serious
     - Leakage comes from the routed netlist once the flow exists, built with DONT_BUFFER_PORTS = 1.
     - pd and power benches, with the routed netlist of ``make logic-routed`` and its parasitics
   * - S1
     - The search keeps a bit while the decision still equals the first one, so the residual takes the
       sign of the untrimmed offset. A comparator at +44.9 mV is left at +4.9 mV and one at -44.9 mV at
       -4.9 mV. Residuals then span twice the step across the array, which end-point INL does not
       remove, and the INL budget reaches 12 mV against 10 mV.
     - serious
     - A search that started from q = 1 (threshold below its taps, sign 1) ends by adding one to the
       magnitude, saturating at 31. Every threshold is then left at or just above its taps, within one
       step.
     - tests/test_search.py; transitions bench; the sequencer's finish is checked against the
       Python search by logic_bench (every search it runs) and the cosim bench (replayed trials and a
       whole rotation on the model)
   * - S2
     - No timing constraint covers the cal, nbr and trim outputs, so selects that reach the slices late
       at the slow corner pass every row while the comparator returning to service evaluates on moving
       inputs.
     - serious
     - Constrain cal, nbr and trim with an output delay to the next rising edge equal to the slice's
       input inverter and selector settling time at that corner, and set the co-simulation's bridge
       delays from the routed path.
     - logic_flow bench (logic/flash_logic.sdc): cal and nbr on a multicycle path after
       make-before-break, and the plate enables on the same path with trials of three cycles (V1);
       every flash4 bench with the routed delays of its corner in the bridges (logic/delays.tcl)
   * - C1
     - The trim bench saw only the threshold 7 pair. At the threshold 0 and 14 pairs the first cut
       left up to 6.6 mV (ff_hot), with steps to 9.4 mV and reach of -160.9 / +108.6 mV at ss_cold,
       because the 0.825 V input conducts in saturation close to its threshold. The widest-to-narrowest
       step ratio over pairs and corners was about 2.5 against the 1.94 the step window allows.
     - serious
     - The trim bench bisects at the threshold 0, 7 and 14 pairs on the real ladder and reports the
       worst. The input sensitivity at the outer pairs is to be recovered in the circuit.
     - trim bench at the threshold 0, 7 and 14 pairs, every corner. Met on the schematic with 2 fF wire
       estimates (4.77 mV at worst) after three recorded attempts (doc/failures.rst). With the drawn
       wiring and a 0.315 um unit the extracted slice leaves 4.9, 4.4 and 5.4 mV at tt, ss_cold and
       ff_hot in the CI run of commit 23371db after four more recorded attempts, listed in
       signoff/pending
   * - C2
     - The trim reach at ss_cold was 79.9 mV, and each fF on N1 or N2 costs about 1.6 mV of reach, so
       the extracted slice would lose the range.
     - serious
     - The schematic is designed for at least 88 mV of reach and at most 4.5 mV of step at every pair
       and corner.
     - trim bench; not met: the drawn slice adds about 20 fF to each latch node, and with the unit
       scaled to 0.315 um code 31 reaches 77.2 mV at ss_cold on the extracted slice (CI run of commit
       23371db), listed in signoff/pending
   * - C3
     - A threshold found after a 0 and one found after a 1 differed by up to 1.41 mV at ss_cold,
       because the latch regenerated too slowly to write the SR latch within about 1 mV.
     - serious
     - Latch PMOS of pfet_01v8_lvt, memory at most 0.5 mV at the threshold 0 pair at ss_cold;
       bisections preset the opposite decision until then.
     - decision bench (memory_mv): 0.32 mV at ss_cold on the extracted slice (signoff/slice.toml) and
       0.49 mV on the schematic with the extracted wire loads, once the selector PMOS were widened to
       8 um; 0.311 mV at the crossed corner ss_rc_low with the extracted slice (doc/crossed.rst), where
       the schematic with wire estimates gave 0.504 mV
   * - C4
     - clkdrv was sized for about 15 fF a slice, but a slice takes about 40 fF, so the clock edge
       into the real load was 289 ps at ss_cold.
     - moderate
     - Last two stages widened; the clock bench drives the sixteen real slices and the wire.
     - clock bench (project row clock_edge, 100 ps), three corners
   * - C5
     - power and pd_current were shown met without the sequencer and the trim registers, which both
       rows include.
     - moderate
     - The README states what the figures leave out until the logic is complete.
     - power and pd benches with the routed logic, the sequencer running in the co-simulation
   * - C6
     - cal and nbr were decoded from the pointer register, so they could glitch at the wrap, and the
       bridges drove the slices with no kit cell or wire.
     - serious
     - Selects and trims straight from flops, each through a transistor-level kit buffer and a wire
       estimate.
     - cal and nbr from flops and the trims decoded after their latches (doc/logic.rst); a buf_1
       and 20 fF on every logic output in flash4 (doc/cosim.rst); logic_bench, cosim bench and
       the ramp across the walk at the wrap
   * - C7
     - The edge that captures decision n also starts decision n+1, and the fastest ff_hot decision may
       change q soon after it.
     - serious
     - The fastest decision is measured for the hold constraint of the logic flow.
     - decision bench (t_fastest_ns, 400 mV beyond the threshold), recorded in doc/slice.rst; q's
       minimum input delay in logic/flash_logic.sdc and logic_hold_slack
   * - C8
     - No noise estimate existed for a search that takes one decision a trial.
     - moderate
     - Input-referred noise estimated from .noise, labelled as an estimate, entered in the budgets.
     - noise estimate in doc/slice.rst (.noise with N1 and N2 held below avdd), made again by the
       model bench at both supply ends of every corner and drawn as the model's decision noise
   * - C9
     - The pd bench averaged while the taps still discharged through refn.
     - moderate
     - Current taken after the ladder has settled, with the window stated in the bench.
     - pd bench, three corners: current averaged from 250 ns after pd, with a check that the two halves
       of the window agree
   * - C10
     - The sign-off cost about 420 CPU-minutes, over three hours on a 2-core machine.
     - serious
     - At most 150 CPU-minutes with the drawn slice, 200 with the model and logic, at most 20 a run,
       faults included.
     - CPU table in doc/benches.rst and the CPU time of each sign-off run printed by CI: 128.1
       CPU-minutes with the extracted slice in every bench (CI run of commit 23371db), met
   * - P1
     - Costed at the planned cycle counts, with each planted fault rerunning its row, the benches came
       to over 400 CPU-minutes against 200.
     - serious
     - Every run costed as cycles times the measured cost of a cycle; a faulted bench fails early.
     - CPU table in doc/benches.rst
   * - P2
     - A 100-cycle ramp and a three-pair trim run each passed a 15-minute cap.
     - serious
     - Cap of 20 CPU-minutes a run; ramp shortened; bisections bracketed.
     - CPU table in doc/benches.rst: 7.5 CPU-minutes for the longest run (trim at ss_cold)
   * - P3
     - Scaling the trim unit to the widest pair and corner leaves threshold 7 short of 80 mV, because
       the pair ratio exceeds the 1.94 that the step window allows.
     - serious
     - The trim bench judges the codes that offsets within +-80 mV reach; the gain lost at the outer
       pairs is recovered in the circuit.
     - trim bench at the threshold 0, 7 and 14 pairs, every corner. Met on the schematic with 2 fF wire
       estimates (4.77 mV at worst) after three recorded attempts (doc/failures.rst); missed once the
       drawn wiring is included, listed in signoff/pending
   * - P4
     - A co-simulation window of comparators 15, 0 and 1 cannot see a write select with two pointer
       bits exchanged.
     - serious
     - code_mismatches also counts a whole rotation of the SystemVerilog sequencer against the Python
       search on the model.
     - cosim bench (benches/rotation_tb.sv); tests/test_cosim_bench.py shows a write select with two
       pointer bits exchanged giving mismatches
   * - P5
     - The INL budget sums to 9.5 of 10 mV, so 0.9 to 1.4 mV of decision memory passes the limit.
     - serious
     - Memory removed at its cause to at most 0.5 mV.
     - decision bench (memory_mv): 0.32 mV at ss_cold on the extracted slice (signoff/slice.toml) and
       0.49 mV on the schematic with the extracted wire loads, once the selector PMOS were widened to
       8 um; 0.311 mV at the crossed corner ss_rc_low with the extracted slice (doc/crossed.rst), where
       the schematic with wire estimates gave 0.504 mV
   * - D1
     - The search stops up to one step short of zero, so the residual is the widest step, and on the
       extraction the widest ff_hot step is 1/14.3 of the ss_cold reach where 1/15 is needed (4.9 /
       4.4 / 5.4 mV at tt / ss_cold / ff_hot).
     - serious
     - Half-step finish: a half unit on each array, off during the trials and switched in with the
       sign once the search ends.
     - not yet: the half unit comes with the slice's next revision; residual_offset stays in
       signoff/pending
   * - D2
     - power is 4.74 mW at tt against 3.0, because the 24 um clocked switches doubled the clock load
       and clkdrv grew to match.
     - serious
     - Narrower clocked switches, less switched capacitance in the slice and clkdrv resized once the
       half-step window allows it.
     - not yet: comes with the half-step finish; power stays in signoff/pending
   * - D3
     - pd_current would pass 5 uA once the sequencer lands: the slices' 32 output-stage pfet_01v8
       0.84/0.15 um leak 37 nA each at ff_hot, and trims stored as decoded enables in flops add
       about 3.5 uA.
     - serious
     - Low-leakage output stage; trims as 6-bit words in latches, decoded after them.
     - pd bench with the routed logic, every corner: pfet_01v8_hvt output stage and 0.2 um SR latch
       PMOS (doc/slice.rst) bring the transistors to 0.26 uA at ff_hot; dlrtp_1 trim latches
       (doc/logic.rst)
   * - D4
     - A cal change left the In node 0.46 mV from its final value at the next rising edge at ss_cold,
       and nothing kept that first decision out of the code.
     - moderate
     - Make-before-break handover, and the walk across the wrap.
     - logic_bench (no first decision after a select change is encoded); cosim bench
   * - D5
     - The ramp's trims were searched on flash_array and applied to flash4, two decks with different
       mismatch draws, and two mismatch samples at ss_cold each missed a code.
     - moderate
     - The trims are searched on the ramp's own draw.
     - ramp bench (search on flash4_analog expanded first); ``make ramp-mismatch``, recorded in
       doc/cosim.rst
   * - V1
     - An output delay on cal and nbr equal to the selector's settling, to the next rising edge,
       leaves negative setup slack whatever the logic does.
     - serious
     - cal and nbr on a multicycle path to the rising edge 1.5 cycles after launch. The plate enables
       had a half-cycle path, which missed by 3.15 ns at ss_n40C_1v60, and now take the same
       multicycle path because each trial takes three cycles and its first evaluation is discarded.
     - logic/flash_logic.sdc; logic_setup_slack and logic_hold_slack of the logic_flow bench
   * - V2
     - clkdrv draws 1.87 mW per pF, so 0.8 mW needs about 22 fF of clock load a slice.
     - serious
     - The budget states clkdrv's mW per pF.
     - not yet: the lighter clock comes with the half-step finish
   * - V3
     - Two searches on different decks differ by numerical scatter alone, so comparing the sequencer
       on flash4 with a Python search on flash4_analog would fail in about 71 % of runs.
     - serious
     - The Python search replays the co-simulated comparators' decisions; the independent search on
       flash4_analog moves to a make target.
     - cosim bench (sorrel/replay.py); ``make rotation``, recorded in doc/cosim.rst
   * - V4
     - An asynchronous pd flag rising in the setup window of the last falling edge could update
       some flops and not others.
     - moderate
     - No flop's next state depends on the asynchronous flag; the sequencer sees power-down through a
       synchronizer and restarts its search after the ladder settles.
     - logic_bench (power-down at several clock phases, in and out of a search); wakeup bench
   * - V5
     - The logic's power-down budget of 3.0 uA cannot close with the sequencer's registers.
     - moderate
     - Logic budget 3.7 uA with trims in latches, transistors 0.5 uA.
     - pd bench with the routed logic's leakage, every corner
