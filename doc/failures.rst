Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix. Figures are
from the schematic in ngspice unless the entry says otherwise. Entries marked open are also in
``signoff/pending``.

Slice
-----

Trim unit far too strong
   A minimum nfet_01v8 (0.42/0.15 um) as the trim unit moved the threshold by 25 mV a step. Its gate
   capacitance is about 2 % of the latch node, and the threshold moves by roughly 1.1 V times
   dC/C. Each bit is now a pair of plates (A on when the bit is enabled, B on when it is disabled)
   whose width difference sets the weight, so the node always carries one inverted device a bit.

Offset at code 0 changed with the sign bit
   The threshold at magnitude 0 sat at +18.7 or -18.7 mV depending on the sign. The plates were
   driven from NAND gates with one or two PMOS on depending on the sign, and the plates of disabled
   units were kicked by the falling latch node. Every plate is now driven by an inverter after the
   decode, and code 0 sits within 0.1 mV of itself for either sign at tt.

Carry errors in the trim
   Bit 3 was 14 % heavy at tt and bit 4 light at ss_cold because the plate drivers did not scale
   with the plate capacitance. The driver NMOS is now twice the A plate width. Bit 4 still gave a
   4.1 mV carry at ff_hot against a 2.9 mV unit, so its extra width was scaled by 0.965.

Decision memory
   After a decision of one sign, a +1 mV input failed to flip the next decision. The latch NMOS
   source nodes floated in precharge and charged in subthreshold to a level set by the previous
   decision, and N1 and N2 recovered slowly at ss_cold. Both source nodes are now precharged by PMOS
   and the N1/N2 precharge devices were widened. The source precharge cut the trim reach at ss_cold
   from 74 to 51 mV.

Offset sigma 32.5 to 38 mV
   The first slice had inputs of 3.0/0.15 um and still missed the 20 mV bound. The latch NMOS and
   clocked switch start the evaluation in saturation above triode inputs with a small drain voltage,
   so their threshold errors reach the input multiplied by 2.4 and 1.9 (sensitivity runs at tt).
   Latch NMOS 6/0.3 um, switch 12/0.15 um and inputs 4.5/0.15 um gave 16.9 mV over the 20 seeds of
   the offset bench.

Trim step spread across corners
   The threshold shift of a capacitor on N1 or N2 scales with the overdrive of the triode inputs
   (1.0 V common mode minus Vt), so ss_cold gave about 0.4 times the ff_hot step, while the 2.6 to
   5.0 mV window needs at least 0.52. Four attempts were made:

   1. Plate sizing in the first slice: ss_cold reach 51 mV against 126 mV at ff_hot.
   2. Inputs that take more of the drain voltage (larger latch NMOS and switch): reach ratio from
      0.40 to 0.58 between ss_cold and ff_hot.
   3. Vt-dependent compensation plates biased from a diode-connected NMOS: the bias first tracked the
      wrong way (0.85 V at ss_cold, 0.96 V at ff_hot). A wide diode and a long PMOS source reached a
      ratio of 0.75, but the plates were partly on at ss_cold and cut its reach by 31 %, with
      irregular steps. A fixed PMOS capacitor on both nodes lowered the step at both corners by the
      same factor. Neither was adopted.
   4. Every weight scaled by about 1.45. With arrays on one node only the ff_hot step then fell by
      about 20 % from code 0 to code 31, because each enabled plate adds to the node capacitance
      that the step is divided by, and the first step reached 4.9 mV before ss_cold reached 80 mV.
      Each bit now moves capacitance from one node to the other (plates on both nodes, switched in
      opposite sense), so the total node capacitance does not depend on the code and the ff_hot steps
      stay within 4 % across the range. Pure binary weights then gave carries of up to 6.0 mV at
      ff_hot against a 4.3 mV step, so bits 1 to 4 are 1.3 to 4.5 % under binary. The trim bench
      gave a residual of 4.01, 3.46 and 4.72 mV at tt, ss_cold and ff_hot, with the ss_cold reach at
      80.1 mV.

Carries fell with weak plate drivers
   With 0.42 um plate drivers the 15 to 16 carry fell by 2.8 mV at ss_cold and 5.4 mV at ff_hot,
   because the kicked plates were not held. The drivers stay at twice the width of the plates they
   drive.

Power-down leakage of the slice
   The power-down bench drew 14.1 uA at ff_hot against 5 uA, 12.9 uA of it from avdd. In power-down
   the slices sit in precharge, and every pfet_01v8 that is off with the supply across it leaks
   about 57 nA per um of width there, so a slice drew 777 nA. The control inverters, decode gates
   and plate drivers now use pfet_01v8_hvt (about 0.1 nA/um, widened for the same drive at
   ss_cold), and the fed-back PMOS of the SR latch are split into 0.42 um fingers, which leak about
   9 nA/um against 50 nA/um for one wide device. A slice now draws 29 nA at ff_hot.

SR latch held at mid-supply with hvt PMOS
   With pfet_01v8_hvt as the fed-back PMOS of the NOR SR latch, the NOR gates had almost no gain
   near mid-supply at ss_cold. The simulation started the latch there and a balanced first decision
   left q at 0.72 V past the late read. Those two PMOS stay pfet_01v8, in narrow fingers. A longer
   channel (0.2 um) leaked as little but resolved in 10 ns instead of 5.5 ns.

Selector settling after a cal change
   When cal changes, the In gate node of the slice moves by about 0.4 V, and its charge kicks the tap,
   which recovers through the ladder's Thevenin resistance and 1 pF (about 1.5 ns). With the first
   slice the gate node was still 1.5 to 2.0 mV from its final value at the next rising edge at
   ss_cold, and with the 2 um selector PMOS 0.46 mV on the threshold 0 and 14 pairs at full-scale
   input, against 0.1 mV. The logic now keeps every first decision after a select change out of the
   code: a make-before-break handover, and the walk across the wrap (doc/logic.rst). logic_bench
   checks that no such decision is encoded. The settling itself was not measured again with the 8 um
   selector PMOS.

Trim step set by the input devices at the outer pairs
   The trim bench at the threshold 0, 7 and 14 pairs on real ladders left 5.77 mV at ss_cold with the
   first slice, because the 0.825 V input conducts in saturation close to its threshold. Three
   attempts were recorded on the schematic, judged by the ratio of the widest to the narrowest mean
   step over pairs and corners, which must stay under about 1.6 to leave room for the extracted
   wiring:

   1. Input bodies tied to their own drains (forward body bias in isolated p-wells), 12 um switches:
      reach 142.2 mV at ss_cold on the threshold 7 pair, ratio 2.25.
   2. The same with 24 um clocked switches: reach 100.9 mV before the unit was rescaled, ratio 1.84.
      Kept, with the trim unit rescaled from 0.245 to 0.1866 um. The residual is 4.77 mV at worst
      (ff_hot, threshold 14 pair) and the reach at ss_cold on the threshold 7 pair 81.1 mV.
   3. 48 um switches: ratio 1.29, but the clock load rose to 155 fF a slice (about 1.9 mW more at
      200 MHz), which the power limit cannot carry. Not kept.

Decision memory with wider switches
   With 24 um clocked switches the 0.42 um precharge of the latch sources could not refill the
   larger source node at ss_cold, and the memory came back at 2.2 to 3.1 mV (34 to 42 mV with 48 um
   switches). The source precharge PMOS are now 2 um, which gives 0.32 mV at the threshold 0 pair.

Trim bracket ran out
   The trim bench brackets each code from its neighbours. Predicting a code as a sum of bit shifts
   was off by several mV at the outer pairs, and a bracket that moved by only its own 0.4 mV width
   stopped with no threshold inside four widths at ss_cold and ff_hot. Each code is now predicted
   from its neighbour plus the step at the last code with the same carry, and the bracket doubles
   on every widening.

Trim reach not proportional to the unit
   The reach scaled with about the 0.7th power of the trim unit, so a first rescale from 0.245 to
   0.2021 um left the reach short and a second to 0.1866 um was needed.

Full-scale decision found no event
   The fastest decision was taken at a fixed full-scale input, which lay inside the code 31
   threshold's reach at -400 mV. The full-scale level is now taken 400 mV beyond the threshold.

Noise analysis at the balanced point
   A .noise analysis at the latch's balanced operating point left the input drains at 10 mV, which
   says nothing of the evaluation. N1 and N2 are held at avdd - 0.3 V for the estimate instead.

Device bypass moved thresholds
   ``.option bypass=1`` saved 15 % of the CPU time of a slice run but moved bisected thresholds by
   up to 0.2 mV, so it is not used.

Slice layout
------------

Figures in this section come from ``signoff`` runs on the extracted layout unless an entry names
the schematic with the extracted wire loads (the schematic with its CW estimates). The sizing
entries ran ``signoff sim`` on scratch configurations that give the slice its layout, at ss_cold
and ff_hot only.

Latch nodes with 53 fF of wiring
   The first placement put the two trim arrays side by side, array 1 left and array 2 right, so
   the units of N1 and N2 alternated along a 60 um row and both nodes ran its whole length on
   neighbouring tracks. Each node carried 53 fF of wiring, 14 fF of it between N1 and N2. The units
   are now grouped by node on either side of the latch axis, with their gates taken down to the
   track just below the row, and each node carried 24.4 to 24.7 fF. With the latch NMOS in one row
   and the latch PMOS in the next, each node still ran on tracks in two channels joined by two
   trunks 12 to 17 um long, beside the trunks of clk and the latch sources. The latch NMOS, latch
   PMOS, precharge and output inverters now share one row under the trim units, so each node lives
   in one channel, and the node carries 19.6 fF.

Decision time over its limit on the extracted slice
   The decision testbench gave 2.36 ns at ss_cold on the first clean extraction, against 2.0 ns
   (1.68 ns on the schematic). Copies of that extraction without the capacitors of the output path
   (q, q_b, set, reset and the inner nodes of the NOR gates) gave 1.56 ns, and without those of N1
   and N2 2.00 ns. Gathering the output stage in the latch NMOS row gave 2.11 ns. With the SR latch
   split about the axis in that row, q and q_b each ran across the row and carried 15 fF. The SR
   latch now has a row of its own, which brings q to 10.4 fF and q_b to 7.8 fF but set and reset
   to 7.5 and 7.6 fF, and with the schematic's wider clocked switches the decision takes 1.93 ns
   at ss_cold. Joining each latch node with one trunk and whole tracks gave 2.09 ns on the earlier
   floorplan, but the two nodes were then no longer mirror images and the offset rose from 3.3 to
   8.1 mV, so mirrored tracks were kept.

Trim reach lost to wiring (open)
   On the extracted slice code 31 reached +60.3 and -63.4 mV at ss_cold against 80 mV (decision
   testbench, threshold 0 pair), because about 20 fF of wiring on each latch node lowers the share of
   the trim capacitance. The trim testbench on the extraction gave a residual of 21.15 mV at ss_cold,
   with +-59 mV of reach on the threshold 7 pair. The trim unit was scaled up in steps, each judged
   on the extraction at ss_cold (reach on the threshold 7 pair) and ff_hot (widest judged step):

   1. 0.30 um, In selector PMOS alone widened: reach 79.4 mV, widest step 5.38 mV at ff_hot
      (residual 5.35 mV).
   2. 0.32 um, the same: reach 83.3 mV and residual 4.43 mV at ss_cold; ff_hot not run, since the
      step grows with the unit.
   3. 0.285 um with every selector PMOS widened: reach only 72.2 mV.
   4. 0.315 um with every selector PMOS widened (kept): reach 77.4 mV and residual 4.33 mV at
      ss_cold, widest step 5.43 mV and residual 5.40 mV at ff_hot, and residual 5.175 mV at tt.
      Both misses are on the threshold 14 pair, whose widest step exceeds that of the mirrored
      threshold 0 pair by 0.3 to 0.5 mV.

   The reaches of 1 to 3 come from a scratch copy of the trim testbench that bisects only codes 0
   and +-31 on the same three pairs, which agreed with the full testbench within 0.2 mV at ff_hot
   and 0.1 mV at ss_cold. The widest judged step at ff_hot on the threshold 0 and 14 pairs is about
   1/14.3 of the threshold 7 reach at ss_cold, where a residual of 5 mV at both corners needs 1/15,
   so no unit meets both, and the best balance leaves about 5.2 mV at either corner. The ratio is
   set by the corner and pair spread of the input devices' sensitivity, as on the schematic.

Longer latch NMOS
   Latch NMOS of 6 / 0.4 um with the 0.30 um unit raised the threshold 7 reach at ss_cold from 79.4
   to 89.7 mV, but the ff_hot reach of the threshold 0 and 14 pairs rose from 157.5 to 183.1 mV, a
   slightly worse ratio, and the decision took 2.03 ns at ss_cold. The latch NMOS keep 0.3 um.

Code 0 offset from the In selector alone
   With only the In selector PMOS (MPSIGP, MPSIGN) widened to 8 um, the threshold 0 and 14 pairs
   took code 0 offsets of -14.7 and +12.6 mV at ss_cold and -12.8 and +13.0 mV at ff_hot (trim
   testbench, extracted), against 1.3 to 1.5 mV on the schematic. Kickback on In then left through
   a lower impedance than on Ref, which reaches its tap through a 2 um PMOS. Every selector PMOS is
   now 8 um, and the offsets are 0.4 mV or less at ss_cold and 2.4 mV or less at ff_hot.

Slow output stage
   A deck of the decision testbench's last cycle at 1 mV beyond the code +31 threshold, on the
   schematic with the extracted wire loads and 0.15 um latch NMOS at ss_cold, took 1.71 ns from the
   clock edge to q. N1 fell below 0.1 V after 0.92 ns, set crossed half the supply 0.21 ns later
   through the 0.42 um output PMOS, q_b 0.31 ns after set through the 0.42 um MNQBA, and q 0.27 ns
   after q_b, so the output stage took almost half the time. The output inverters
   are now 2.0 / 0.84 um (the same ratio, so the trip point stays low) and MNQBA 1.0 um. With the
   0.3 um latch NMOS and the 0.1866 um unit the decision time at ss_cold went from 1.89 ns (CI run)
   to 1.55 ns on the schematic with the extracted wire loads.

Decision memory from a slow selector
   The decision testbench gave 0.32 mV of decision memory at the threshold 0 pair at ss_cold on the
   schematic with 2 fF wire estimates, and 3.0 mV on the extraction (3.6 mV on the schematic with
   the extracted wire loads). It was first taken for slow regeneration, but 0.15 um latch NMOS,
   which cut the decision time from 1.89 to 1.62 ns on the schematic with the extracted wire loads,
   left it at 2.97 mV. A deck that ran the testbench's last two cycles at the code -31 threshold
   after a 0 and after a 1 found every latch, source and plate node equal at the evaluating edge,
   and the In+ gate node 4.15 mV apart. The testbench moves the input from its preset level 2 ns
   before that edge, and at code -31 In+ sits near 0.77 V, where the 2 um lvt PMOS of the selector
   is the only half that conducts at ss_cold and charges the 16.6 fF of extracted wiring on In+
   with a time constant of about 0.76 ns. With 6 um selector PMOS the memory was 0.21 mV on the
   schematic with the extracted wire loads, but 0.58 and 0.70 mV once the trim unit grew to 0.26
   and 0.30 um and moved that threshold lower. The signal PMOS (MPSIGP, MPSIGN) are now 8 um.

Selector PMOS of five fingers
   Drawn as five fingers of 2 um, a 10 um selector PMOS gave a layout that LVS could not match
   (64 nfet_01v8 in the layout against 84, avdd joined to trim gates). Four and six fingers
   (8 and 12 um) matched, and the cause was not searched further. The selector PMOS are 8 um, in
   four fingers.

Shorter latch NMOS cut the reach
   Latch NMOS of 6 / 0.15 um in place of 6 / 0.3 um brought the decision time at ss_cold from
   1.89 to 1.62 ns on the schematic with the extracted wire loads, but code 31 then reached only
   41.6 mV on the threshold 7 pair at ss_cold against 51.3 mV, because a faster latch leaves the
   trim capacitance less time to act. The latch NMOS keep 0.3 um.

Ground junction forward biased in an isolated well
   With the input bodies on their drains, the first extraction of the isolated wells gave
   thresholds of +257 and +60 mV at code 31 of either sign at tt, where the schematic gave
   +122 and -122 mV. Magic had given 36.5 um2 of vss source junction, the diffusion of that node
   that it did not assign to any other device, to a dummy in the x2 well, where that junction is
   forward biased by x2. The dummies in the isolated wells now have every terminal on their well,
   and the thresholds are +87 and -89 mV.

No room for a plate trunk
   With the rescaled trim units the plate trunk of trim_b1_4 found no place within 3 um of its
   driver, between the decode trunks that run the height of the slice. Trunks are now searched
   in 0.05 um steps up to 5 um from their place.

Offset from an output stage on one side
   With the whole output stage right of the axis, the output inverter of N1 stood 12 um further out
   than that of N2. N1 carried 3.8 fF more than N2, and the code 31 thresholds at ss_cold were
   centred 18 mV off zero. With the stage split about the axis the two nodes agree within 0.25 fF
   and the centre was 3.3 mV off zero. The latch row keeps that split, and the nodes now agree
   within 0.05 fF with the centre 1.6 mV off zero.

DRC errors at the generated devices
   Multi-finger devices with every gate contact on one side gave poly and local-interconnect
   spacing errors between neighbouring contacts (0.15 um against 0.21 and 0.17 um), and the
   generator's nwell around each PMOS reached below the row's well and left notches 0.28 um wide.
   The script now joins the contacts with poly and local interconnect and takes the row's well over
   the gate contacts. Short metal3 tracks broke the minimum area and are drawn at least 0.75 um
   long, and two stubs of one net that land within 0.5 um of each other share one via.

Generated devices off their origin
   With a poly contact on one side only, the generator centres the cell on its bounding box, so the
   device lies 0.155 um (nfet) or 0.18 um (pfet) off the cell origin, and the script's first check
   found no gate contact where it expected one. The script measures the offset of each generated
   cell from its first drain strip and checks every contact it wires to.

Output stage and SR latch leaking in power-down
   The power-down bench at ff_hot gave 1.67 uA of transistor current, where the sequencer to come
   leaves 0.5 uA for the transistors. A transient of one extracted slice in power-down (clk held
   at 0 V, taps at 0.8 V, 100 ns at ff_hot) drew 100 nA. The output inverter PMOS
   (pfet_01v8 0.84/0.15 um), off with the full supply across them while N1 and N2 sit at avdd,
   leaked 36.9 nA each, and the fed-back PMOS of the SR latch (0.42/0.15 um fingers) 18.4 nA.
   Each step below was redrawn and measured with the decision testbench at ss_cold on the
   extraction (limit 2.0 ns, 1.809 ns before) and with that one-slice transient:

   1. Output PMOS pfet_01v8_hvt 1.32/0.15 um: 26.5 nA a slice, decision time 1.865 ns, memory
      0.357 mV.
   2. And the fed-back PMOS as seven (MPQB) and six (MPQBB) fingers of 0.42/0.2 um: 9.8 nA,
      1.918 ns, 0.403 mV.
   3. Copies of the step 2 extraction with device lines edited: MNOUT of 1.5 um gave 1.905 ns, a
      pfet_01v8 1.22/0.2 um output PMOS in place of the hvt one 1.923 ns, fed-back fingers of
      L 0.18 um (six and five) 1.899 ns, MPQA of 3 um with nine MPQB fingers 1.874 ns, and MPQA
      of 4 um with eleven 1.852 ns.
   4. MPQA of 3 um and nine MPQB fingers, drawn: 9.5 nA with q at 1 and 10.3 nA with q at 0,
      1.888 ns (``signoff sim``) and 1.891 ns (``signoff run signoff/slice.toml``), memory
      0.375 mV.

   MNOUT stays 2.0 um, because a narrower one takes capacitance off N1 and N2 and widens the trim
   step at ff_hot. The 0.2 um channel had been set aside earlier because a latch started at
   mid-supply resolved slowly (SR latch held at mid-supply with hvt PMOS). The trim and decision
   testbenches, which start the latch from the operating point, met their checks with it at
   ss_cold (no wrong-way trim code). The power-down bench at ff_hot then gave 0.260 uA from avdd and 0.001 uA from
   dvdd, 0.262 uA of transistor current.

Residual moved within the bisection's scatter (open)
   With the low-leakage output stage the trim testbench gave a residual of 4.6 mV at ss_cold and
   5.6 mV at ff_hot, where the same testbench on the previous layout, run the same day, gave 4.4
   and 5.4 mV. The wider output PMOS put a little more gate capacitance on N1 and N2. Code 31
   moved by -1.0 to +1.0 mV and the mean step of each pair by -0.7 to +0.3 %, while the widest
   judged step went from 5.4 to 5.6 mV on the threshold 0 pair and from 5.2 to 5.1 mV on the
   threshold 14 pair at ff_hot, and from 4.4 to 4.2 mV and 4.0 to 4.6 mV on the same pairs at
   ss_cold. In one run the steps that change bit 0 alone spread from 4.4 to 5.6 mV on the ff_hot
   threshold 0 pair, so the 0.2 mV lies within the scatter of a bisected threshold, and no change
   was made for it. The row stays in ``signoff/pending``.

Ladder and clock driver
-----------------------

Power-down current of clkdrv
   clkdrv drew 0.73 uA at ff_hot in power-down with the clock running. pfet_01v8 leaks about
   57 nA per um of width there, against 95 pA/um for pfet_01v8_hvt. Every clkdrv PMOS and the ladder's
   pd buffer PMOS are hvt, which gives 44 nA and 0.19 nA.

Clock pulse cut short by a single-phase latch
   A single TSPC latch open while clk is low cut a clks pulse to 0.38 ns at ff_hot when pd rose
   0.1 ns before a rising edge. Its clocked PMOS closes only once clk passes avdd minus the PMOS
   threshold, while the NAND passes clk from about mid-supply. The gate is now a master-slave pair
   with a slow enable inverter, and pd edges at six phases in both directions gave only whole pulses.

Slow clock edges with hvt drivers
   The clks rising edge was 379 ps at tt after the change to hvt PMOS. The driver chain was
   rescaled, giving 92 ps at tt and 136 ps at ss_cold into a 320 fF load.

Clock driver sized for a quarter of its load
   clkdrv was sized for about 15 fF a slice, but a slice takes about 40 fF of clock load at ss_cold,
   most of it the gates of the two 12 um clocked switches. Driving the sixteen real slices and 80 fF
   of wire, the clks rising edge was 289 ps at ss_cold. The last stages were widened (final PMOS
   288 um, NMOS 60 um), giving 86 ps. The slice's clocked switches then doubled to 24 um and its
   clock load to about 82 fF, which took the edge to 147 ps at ss_cold, and every stage was widened
   again (final PMOS 560 um, NMOS 120 um): 84 ps at ss_cold. The clock bench drives the sixteen real
   slices.

BSIM4 fatal error at ff_hot
   An nfet_01v8 of W 6 um with nf = 2 or 3 stopped the ff_hot transient with negative u0 and Pclm.
   The device is drawn with one finger.

Logic and co-simulation
-----------------------

d_cosim hung at t = 0
   The Icarus shim of d_cosim uses 32-bit masks and loops forever when a bit of a wider port changes.
   The 36 outputs of the wrapper are split into a 4-bit and a 32-bit port.

Every output unknown in the encoder testbench
   Icarus 13's $isunknown returns 1 for a concatenation wider than 32 bits. Each output is tested
   on its own.

Synthesis check failed on every output
   Yosys read the Liberty cells as black boxes with unknown pin directions, so check -assert saw
   undriven outputs. The Liberty is read with -lib first.

Fourteen first decisions at the wrap
   Stepping the pointer from 15 to 0 moves every comparator from 1 to 14 to its neighbour
   threshold at once, so fourteen decisions taken right after a select change would reach the
   code, and the multicycle path of nbr would not hold there. The sequencer now walks the
   comparators over one at a time, 14 down to 1, each covered by its lower neighbour for the
   cycle in which it changes (14 cycles a rotation).

Trim latches with the reset in the data path
   Yosys read the trim latch with its asynchronous reset as a plain latch enabled by the gate or
   the reset, and added 100 gates in front of the 96 latches. The latches and their clock gates
   are now instantiated as dlrtp_1 and dlclkp_1 under SYNTHESIS. The clock gates have since
   gone (Routed leakage over the budget with the flow's own synthesis).

Logic leakage at the budget before routing
   The first cut with the sequencer, 79 flops, 96 latches and 16 clock gates, leaked 3.63 uA at
   ff_100C_1v95 on the synthesised netlist against a budget of 3.7 uA for the routed one. The 16
   capture flops of q went: the code is formed from the decisions the SR latches hold and
   captured as 4 bits, which gave 3.39 uA.

Encoder and search too slow at the slow corner
   At ss_n40C_1v60 the ones count of 15 bits, mapped to a ripple of fa_1 cells (1.1 to 1.4 ns
   each), took 9.5 ns from the pointer register to the code on the synthesised netlist, against
   5 ns, and the search's next trial took 4.4 ns against its half cycle of 2.5 ns. Capturing the
   code instead of q gave the encoder a whole cycle less the decision time, which is not enough.
   The code is now the OR of the marks where the corrected thermometer steps from 1 to 0, three
   gate levels, which met with 0.39 ns to spare on the synthesised netlist with an ideal clock.
   Both next trials are formed a cycle ahead, and the decision selects between them.

Hold at the capture against the clock tree
   The fastest decision (0.24 ns after the edge at the clk_dig pin) arrives before the capture
   flops' clock, which the tree delays by more at the slow corner. The flow's hold repair could
   not insert enough delay without breaking setup, which already fails on the same paths. With
   the encoder's three gate levels in the path and a tree of two levels, the capture meets hold
   with no added delay.

Global routing overflow at 40 % utilization
   The first flow run placed the 216 ports and 1000 cells in a core of 124 um square and global
   routing kept overflowing after 20 extra iterations, so it was stopped. At 25 % utilization
   routing completed with no violation.

Routed leakage twice the synthesised figure
   The routed netlist leaked 6.87 uA at ff_100C_1v95 against 3.39 uA synthesised and a budget of
   3.7 uA. The clock tree of clk and the sixteen gated clocks took 84 clkbuf_16 (1.56 uA), and the
   repair of the setup misses above upsized the plate decode and added buffers. The tree is now
   built on clk alone, and the repair no longer chases the plate enables (below).

Routed leakage over the budget with the flow's own synthesis
   With the tree fixed, the routed netlist still leaked 4.53 uA at ff_100C_1v95, and 4.41 uA with
   placement that is not timing-driven, which had added 5 % of area in buffers. The flow's
   synthesis mapped the logic to nand2 and inverters (4.45 against 3.94 uA of cell leakage for
   logic/synth.tcl), and the sixteen trim clock gates with their cloned inverters took 0.27 uA.
   The flow now starts from logic/synth.tcl's netlist, and each trim latch is enabled by its cal
   flop with no clock gate. The routed netlist leaks 3.65 uA.

Plate enables untimed behind latches on the cal flops
   With the trim latches enabled by the cal flops, OpenSTA found no clock on the latches and
   timed no path to the plate enables, and the flow's report gave a setup slack of +0.14 ns at
   ss_n40C_1v60 with the plate enables 3.45 ns late. logic/report.tcl now sets the latch enables
   to 1 by case analysis, so the plate enables are timed from the trial register through the
   open latch.

Encoder through four-device stacks
   logic/synth.tcl mapped the mask of the excluded comparator and the code's OR trees to maj3,
   or3, nor4 and mux2i, 0.8 to 1 ns each at ss_n40C_1v60, and the path from pointer_eval to the
   code missed by 0.06 ns after global routing. Those cells are left out of the mapping, and the
   path meets with 0.16 ns.

Clock tree matched to the gated latches
   With CTS_BUF_LIST of clkbuf_2 and clkbuf_4 and clusters of 30, the tree builder gave each trim
   clock gate its own two-buffer tree and delayed every flop by a chain of five buffers to match
   those branches, about 1.3 ns at ss_n40C_1v60. dout then missed by 2.12 ns and the plate
   enables by 4.29 ns after the repair that followed the tree. The tree is now built on clk alone
   (CTS_ARGS with -clk_nets clk and -no_insertion_delay), so each clock gate drives its loads
   directly.

Setup repair upsized the design for the plate enables
   After the tree the repair spent 900 passes on the plate enables and upsized 262 cells, 15 %
   more area, without reaching them, and did so again for 88 s after global routing. The plate
   enables are left out of the repair (logic/post_cts.tcl) and timed by logic/report.tcl with the
   SDC as written.

Trial register on the rising edge
   Taking the next trial on the rising edge that captures the decision, straight from q, lets the
   trim latch of comparator c open on the falling edge with its input settled. The plate enables
   still missed by 1.87 ns at ss_n40C_1v60, and the latch inputs, which change as the latches
   close, took 21 hold buffers. The trial register stays on the falling edge.

dout flops on the clock pin's net
   Clocking the four dout flops from the clock pin's own net put dout 0.15 ns inside its limit,
   but the buf_1 that drives the pin in flash4 then saw 40 fF and a 1.05 ns edge at ss_n40C_1v60,
   and every other flop's clock came 0.8 ns later. The dout flops now take the root buffer's
   output instead.

Root buffer in the middle of the core
   The tree builder placed its root buffer in the middle of the core, and the buf_1 at the clock
   pin took 0.76 ns at ss_n40C_1v60 to charge the wire to it. The root buffer is now moved beside
   the pin after the tree is built (logic/post_cts.tcl), which brought the pin's delay to about
   0.2 ns.

Hold register into forty loads
   The hold of each falling edge, registered on the rising edge in a flop that set on reset,
   took 1.63 ns from its clock at ss_n40C_1v60 and passed five gates to the enables of forty
   sequencer flops, 1.44 ns short of the half cycle. Two clock gates enabled by it (running) now
   stop the sequencer's registers, and the registers that set on reset are held inverted in
   flops that reset, about 0.6 ns faster. One gate for all 41 flops gave a 0.91 ns clock with a
   0.84 ns edge, and the pointer missed its capture into pointer_eval by 0.30 ns, so the step,
   pointer and trial registers have a gate of their own.

Decision folded into the finish's increment
   Synthesis merged the captured decision into the half adder of the one-sided finish, six gate
   levels before the trial register, and the search's half-cycle path missed by 0.85 ns at
   ss_n40C_1v60. The decision now selects the trial through a kit mux2 in each bit.

Plate enables' half-cycle path
   A trial is applied on a falling edge and the plate enables must be settled 1.0 ns (the SDC's
   estimate of the plate drivers) before the next rising edge. The path from the falling edge runs
   through the clock tree and the search's clock gate (about 1.4 ns at ss_n40C_1v60), the trial
   register, the buffers to its sixteen latches, the open latch (about 1.3 ns) and the decode,
   and takes 4.6 ns against 1.5 ns: -3.15 ns of slack at ss_n40C_1v60 and +0.08 ns at
   ff_100C_1v95. No sizing reaches it, and even one storage cell and the decode after the tree
   take about 2 ns at ss_n40C_1v60. Each trial now takes three cycles: the evaluation half a cycle
   after the trial is discarded and the one after the following rising edge is decided, so the
   plate enables have a multicycle path to the rising edge 1.5 cycles after launch, like cal and
   nbr. A rotation takes 350 cycles instead of 254.

Five-bit step counter for the three-cycle trial
   Counting the three-cycle trials in a step register of 5 bits (trial steps 0, 3, 6 up to 18)
   put a decode of the step modulo 3 ahead of the trial multiplexers. After the tree the trial
   register missed by 1.25 ns at ss_n40C_1v60, and the repairs after the tree and after global
   routing inserted 60 buffers and upsized 74 cells without closing it. The routed design (logic_flow) still missed by 0.05 ns to the trial
   register and by 0.10 ns to the code capture, with 1.76 ns to the plate enables, and the
   routed leakage at ff_100C_1v95 was 3.99 uA against the budget of 3.7 uA. The step register
   keeps 4 bits, and each odd search step lasts two edges, counted by one flop (waited), so the
   trial path decodes the step as before.

Routed leakage over its budget after the three-cycle trial
   With the pause written as a branch of the step's next state, synthesis gave 652 cells and
   3.24 uA of library leakage at ff_100C_1v95, and the routed design missed setup by 0.02 ns at
   ss_n40C_1v60 (pd_seen to the settling counter) and leaked 3.88 uA. Written as the carry into
   the step's increment it gave 640 cells and 3.13 uA, as much as commit 2ab9e27 with trials of
   two cycles. Routed, it meets timing at both corners (logic_flow, +0.013 ns) but leaks 3.97 uA
   against the budget of 3.7 uA, where commit 2ab9e27 gave 3.65 uA with the same flow on the
   same day. The long-net buffering before the tree inserted 51 buffers on 10 nets against 22 on
   8, the repair after the tree found 48 endpoints short (worst -4.79 ns at a cal flop) against
   14, and the repairs after the tree and after global routing inserted 61 buffers against 33.
   The worst routed path to the selects runs from the step register through wire buffers, on a
   placement that is not timing-driven. Leaving the plate enables out of the repair after the
   tree, as before, gave the same repair.

Buffer chain on the select decode
   The net that advances the selects (an a2111oi_0 into 36 next-state gates of the cal and nbr
   flops) was spread along the edges where those flops sit, and the long-net buffering chained 16
   buf_1 and clkdlybuf4s18_1 along it. The path from the step register then missed by 4.79 ns after
   the tree, and the repairs replaced the chain with 20 buffers, mostly buf_4. rst_n took another
   19 buffers, 18 of them buf_4. Placement is now timing-driven (below).

Repair kept to buffers below buf_4
   With buf_4 to buf_16 and bufbuf_8 and bufbuf_16 added to DONT_USE_CELLS, the repair after the
   tree inserted 58 buf_1 and buf_2 against 36 larger buffers and still left -0.58 ns at
   ss_n40C_1v60, for a leakage of 3.73 against 3.77 uA at that stage. The flow was not run further.

Denser core and placement
   Run from global placement to the repair after the tree with placement estimates of the wiring
   (3.81 uA and -0.09 ns for the configuration of the time), 30 % utilization gave 3.84 uA and
   -0.11 ns, a placement density of 0.60 gave 3.82 uA and -0.54 ns, and both together 3.71 uA and
   -0.02 ns. Timing-driven placement gave 3.71 uA and +0.02 ns at density 0.45, 3.63 uA and
   -0.01 ns at 0.55, and 3.62 uA and -0.05 ns with 30 % utilization and 0.60.

Timing-driven placement
   With timing-driven placement at a density of 0.55, the repair after the tree found 5 endpoints
   short instead of 48, and the routed design leaks 3.74 uA at ff_100C_1v95 with 0 route
   violations, +0.10 ns of setup slack at ss_n40C_1v60 and +0.20 ns of hold slack at
   ff_100C_1v95. It holds 59 buf_4, 3 buf_6, 1 buf_8 and 8 clkbuf_4, most of them inserted one
   to a net by the placer's own repair, 0.04 uA over the budget. Power recovery
   (repair_timing -recover_power 100) at the end of the script after the tree gave 3.75 uA and
   +0.04 ns of setup slack, and was dropped. With 30 % utilization and a density of 0.60 the routed
   design leaks 3.698 uA with 0 route violations, +0.09 ns of setup slack and +0.19 ns of hold
   slack, which is the flow in use.

Power recovery after global routing
   repair_timing -recover_power 100 on the design after global routing sized down 34 cells and
   saved 0.034 uA with no loss of slack. Set through RECOVER_POWER, the flow's step stopped with
   STA-0103, because it calls report_power without -scene on a design with two corners.

One buffer on rst_n
   A single clkbuf_16 inserted before global placement at the centre of the 163 loads of rst_n,
   with the buffer and both nets marked dont_touch, gave a 1.24 ns edge at ss_n40C_1v60 and saved
   0.094 uA against the repair's tree of 16 buffers on the same placement. In a full run with
   timing-driven placement, the placer's repair put its buffers on other nets, and the design
   leaked 3.74 uA (+0.11 ns setup, 0 route violations), so the buffer was not kept. Gain-based
   buffering (repair_design -buffer_gain), which could have built such a tree, stops with
   EST-0104 in this OpenROAD.

ngspice crash on two sim_args strings, then on the length of HOME
   The ramp bench at ss_cold crashed with a general protection fault in ngspice within seconds of
   the start of its flash4 run, three runs out of three in one run folder, twice, while the same
   deck ran in another folder. With sim_args holding the image alone the deck ran, and with any
   second string it crashed, so the wrapper's simulation-only options now come from a words file,
   flash_cosim.args, and the model line names the image alone. In the CI runs the ramp at ff_hot
   and the pd bench at ss_cold still crashed the same way. By hand, the ramp deck at ff_hot crashed
   with HOME at 13 characters or more (and with HOME unset) and ran with 4 to 9, and in a folder of
   another path it ran with either, so the fault follows the lengths of strings ngspice holds, not
   the circuit. Renaming the deck alone did not help that deck, though it did help the pd deck at
   ss_cold in the second CI run (0.179 uA on the retry). A flash4 run that ngspice ends with a signal
   before it writes a line is now run again under another deck name with HOME of three other lengths
   (``sorrel/spice.py``); the crashed ramp deck at ff_hot ran with HOME=/tmp.

Rotation parted comparator 0 far from its threshold (open)
   In ``make rotation`` on commit 2d105c1 (tt, sample 1), the co-simulated sequencer took a
   decision of 1 for comparator 0 at code -4 (trials +0: 0, -16: 1, -8: 1, -4: 1, -2: 0, -3: 0,
   stored -3), while on flash4_analog with the same draw its threshold at code -4 lies 5.39 mV above
   the level of its pair. Every other parted search lay within 2.3 mV. The search of comparator 0
   follows the wrap from 15, and the run kept only dout, so neither the plate enables nor q of the
   slice can be read back. The next run is to save q0 and the plate enables of slice 0 over its
   search, with the delays of the bridges at 1 ps for comparison.

Rotation target's comparison lost after its rotation
   The first run of ``make rotation`` simulated its 275 flash4 cycles (42 CPU-minutes a sample) and
   then failed, because the comparison was a local function that the process pool could not send to
   its worker, and its first fix failed again because flash4_analog's slices share one input, which
   a parallel bisection cannot drive. The comparison is now a module function, the parted
   comparators are bisected one at a time on the shared input, and the record was finished from the
   saved trial logs.

Benches and measurement
-----------------------

Threshold moved with the time step
   A bisected slice threshold came out at 14.9, 16.5, 13.3, 13.5 and 13.5 mV with maximum steps of
   100, 40, 20, 10 and 5 ps at the default reltol. Every simulation now runs with reltol = 1e-4, which
   gave 13.53 mV from 20 to 200 ps.

Trim bench swapped the sign
   The first trim bench ordered its codes from sign 1 magnitude 31 to sign 0 magnitude 31, so every
   step fell. Sign 1 raises the threshold, and the codes now run from sign 0 magnitude 31 up.

Decisions still resolving at the read
   Near the threshold a bisection trial takes longer than the evaluation phase, and q was read at
   0.609 V. Such a decision is now read again late in precharge, and the evaluation after it is
   skipped because its inputs changed too close to it. At ss_cold three comparators with no
   mismatch, searched with their inputs exactly on their taps, were still between the rails at
   the late read of the first cycle and stopped the ramp bench. The first two cycles of a search are
   now settling cycles, and a q still between the rails at the late read is taken as a capturing
   flop would take it.

History in the quick trim decks
   On the second slice, a deck that bisected each code from a fresh start gave a 2.06 mV step from
   code 0 to 1 at ss_cold, where the trim bench, which runs on from code to code, gave 2.73 mV.
   Reaches agreed within 0.5 mV. Only the trim bench's figures are used.

Transient ran past its stop
   A 'stop when time = t' condition was stepped over once, and the transient ran to its end. The
   session driver now stops at the first point after t and checks the point it reached.

libngspice took 270 s to load the array
   The shared library does not read .spiceinit, so the kit's models loaded without ngbehavior=hsa.
   The session driver runs the .spiceinit lines first, and the array loads in about 11 s.

Array run time
   One 5 ns cycle of flash_array took 48 s with the default sparse solver, against the plan's 3.8 s.
   The slice has 174 MOS, so the array has about 2800. KLU and a 200 ps maximum step at reltol = 1e-4
   bring it to about 9 to 15 s a cycle.

Co-simulation time reversals
   With xtrtol=7 ngspice rejected steps after the co-simulated logic had run past them, and the
   Icarus shim of d_cosim printed each as an error line, which failed the run: at ss_cold about
   0.5 ns after falling clock edges with a 10 ps input bridge, on pd edges in the wake-up and pd
   benches, and once on a falling edge at ff_hot with a 100 ps bridge. With the wider clock driver
   the power bench at tt showed them with trtol = 1 too. The shim only holds the logic until the
   analog time catches up, so the logic's events come late by the reversal, and every reversal seen
   was between 1.1 and 12.0 ps. The batch runner now accepts reversals of up to 50 ps, half the
   logic's input bridge, counts them in the log and fails on a larger one, and every flash4 deck
   runs with xtrtol=7.

Time reversals from a delayed clock event
   With the bridge delays of the routed logic (logic/delays.tcl), a first version handed the logic
   clk_dig 0.48 ns after its crossing at ss_cold, the routed clock tree's latency. A 16-cycle flash4
   deck of stepped inputs at ss_cold then gave five time reversals, of 55 to 116 ps, each about
   1.1 ns after a falling edge: the logic ran at an instant where the analog steps had grown long
   again, and the step that ended there was rejected. The same deck with the clock's delay at 1 ps
   gave none. The clock now reaches the logic 2 ps after its crossing, and every other delay is
   counted from the clock edge at the clk port, which keeps the order of each input against the
   capturing edge and of each output against its launching edge (doc/cosim.rst).

Run time of per-port output delays
   With each logic output at its own routed delay, the ramp bench at ss_cold took 4069 time points
   and 636 s of transient analysis against 3419 points and 461 s with one 100 ps bridge, because
   outputs switching a few hundred ps apart each start a stretch of small steps. A 16-cycle deck at
   ss_cold took 1782 points and 165 s with per-port delays, 1231 points and 152 s with the 100 ps
   bridge, and 1238 points and 148 s with every output of a group (dout, cal and nbr, the plate
   enables) at the group's latest delay, which the decks now use (sorrel/top.py).

Wake-up run past its time limit
   The first shortened wake-up bench, with 20 awake cycles a release and trtol = 1, ran past its
   25-minute limit and ended in a traceback. The batch runner now raises a simulation error at its
   time limit, and the bench has 12 awake cycles a release.

Settled power-down current check too tight
   The pd bench checks that the two halves of its window agree. At tt the settled current is
   numerical noise of about 0.03 uA, so a 10 nA tolerance failed. The tolerance is 0.05 uA, 1 % of
   the limit.

Power-down current read while the taps discharged
   The pd bench averaged the supply current 36 to 71 ns after pd, while the taps still discharged
   through refn (a time constant of about 55 ns at tt and 67 ns at ss_cold), and gave 0.83 uA at tt.
   Averaged from 250 ns after pd it gives 0.02 uA.

Power-down current below zero
   With the sign decode moved out of the slice, the pd bench at tt gave -0.006 uA: the avdd current
   had lost the leakage of the decode gates, and the plate enables, driven high by bench sources,
   fed their gate and junction leakage to the slice without being counted. Every plate enable in a
   flash4 deck is now tied through 50 ohm to vss or to one source at the dvdd level, whose current is
   counted with the logic's, since the trim registers will drive these pins. The bench then gave
   0.008 uA.

Planted trim-unit fault gave no figure in CI
   In the landing's CI run of commit 5045d5a the faulted model bench exited with 1 at tt sample 1
   and at one other run, after 238 CPU-s of its 550, so model_inl had no figure under the fault and
   the fault was not counted as caught. The same six faulted runs on this machine all gave a figure
   (0.27 to 0.69 LSB). The CI's log was not at hand, so the cause was not seen. Two ways in which a
   run could end there were mended. A bit whose shift lies far from twice the one before,
   as the fault's weak bits do, could run its bisection out of widened brackets; such a bit is now
   searched again from a bracket of +-64 mV around code +0 (tests/test_weight_search.py). A worker
   process that ngspice ends with a signal broke the bench's process pool; its jobs now run again
   once in a new pool with another HOME (tests/test_model_bench.py).

Model bench at ss_cold aborted on a reused process
   After the model bench handed all five of its jobs to its pool of two processes at once, the
   clean-clone CI run of commit 7c92ab9 stopped both model runs at ss_cold: a process aborted with
   "corrupted double-linked list" in each attempt, its first and its rerun. With all jobs queued, a
   worker that had finished one slice run could start the row run in the same libngspice while the
   other slice run went on, where the earlier bench started the row only after both slice runs.
   Every job now has a fresh process (max_tasks_per_child = 1), and both runs at ss_cold were run
   again with it by hand on the CI run's netlists.

Trim bisection lost its threshold
   With the slice sized for its drawn wiring, the trim bench on the schematic stopped at ss_cold
   (code -17 at 0.05 mV, code +6 at 0.2 mV) and at ff_hot (code -3 at 0.2 mV) with no threshold
   within four widenings of the bracket predicted for the code. A log of every trial showed the
   bracket moved up after its top end gave 0, then back down when the bisection of the new bracket
   hugged the shared end and a second trial there gave 1. The trials follow each other without a
   preset decision, and at ss_cold the schematic's decision memory is 0.49 mV, far more than the
   resolution. The bisection now keeps an end that a check has already decided and does not try it
   again, which settles such a threshold on the shared end. With it the bench ran at 0.2 mV at
   ss_cold and ff_hot.

Paused clock in the power-down bench
   Stopping the clock from two cycles after pd until six cycles before the averaging window, with a
   1 ns maximum step, halved the pd bench at tt (0.056 uA against 0.008 uA, inside the check on the
   window's halves). In the CI run at ss_cold the two halves of the window then read -0.159 and
   -0.046 uA, and the bench failed its settled check. The clock runs through power-down again, as
   it did before.

Extracted slice too slow for the sign-off
   Magic's netlist of the drawn slice (197 MOS, each finger apart, 616 capacitors) took 817 CPU-s
   for the trim bench at tt against 376 s for the schematic with wire estimates, with the sign-off
   already over its budget. Folding parallel fingers into copies of one finger (sorrel/fingers.py),
   KLU in the slice benches, the held nets' wiring capacitance taken to vss, and a reltol chosen by
   what each figure needs brought the extraction into every bench (doc/layout.rst, doc/benches.rst).

Folded fingers found no model bin
   The first folding wrote a group of fingers as one device with w the sum of the fingers and nf
   their number. ngspice stopped on the output inverter's five 0.42 um pfet fingers with "could not
   find a valid modelname": it bins on w / nf, and 2.1 / 5 falls a rounding below the 0.42 um edge
   of the kit's bin. Each group is now one finger of its own width with m and mult set to the count.

Extraction read back its own folded netlist
   Once signoff/slice.toml named the folded netlist as the slice's extracted netlist, ``signoff
   extract signoff/slice.toml`` wrote that netlist as build/extracted/slice.spice, and the folding
   stopped on its own output. Magic's netlist now comes from layout/extract.toml, which names no
   extracted netlist.

Loose reltol moved the calibration
   The transitions bench at ss_cold on the extracted slice at reltol = 1e-3 left six of the sixteen
   trim searches one code away from those at 3e-4, and the end-point INL went from 0.095 to 0.197
   LSB, against 0.2. The transitions bench runs at 3e-4. At 3e-4 the trim bench's thresholds moved
   by up to 3.4 mV from those at 1e-4, so the slice benches keep 1e-4.

Model
-----

String parameter not passed on in Icarus
   A testbench that handed its own string parameter to the model's PARAMETERS stopped elaboration
   with "Unable to bind variable" in Icarus 13, typed or not, and so did a localparam. A string
   literal is passed on, so the testbenches take the parameter file as a macro
   (``-DMODEL_PARAMETERS``) and write it into the instance.

$isunknown wrong on a part-select
   The model first marked a decision unknown with ``$isunknown`` of its selects and plate enables.
   Icarus returned 1 for ``$isunknown`` of an indexed part-select (``trim_b[10 * i +: 10]``) that
   held only ones, and every q came out unknown. The model tests the reduction XOR of those bits
   against ``1'bx`` instead.

Model bench over its CPU share
   The first model bench took 390 CPU-s a run at tt, against about 250. The row of sixteen slices ran
   in a session for each supply end at reltol = 3e-4 (67 CPU-s an end). The row now runs
   both ends in one session at 1e-3, since an offset only needs to be known to a few mV. Under the
   planted trim unit fault the bench still took 173 CPU-s: one slice run failed first and its worker
   started the row before the other failed. The slice runs now finish before anything else starts,
   and the faulted bench takes 66 CPU-s. With the offsets at the neighbour pair added to the row,
   a run takes 371 to 415 CPU-s, still over its share.

Model match over 3 mV (open)
   Three attempts, each run at tt, ss_cold or ff_hot with two samples (``signoff sim``):

   1. Slice weights at the array's reltol of 3e-4, each bit to 0.5 mV, and each code +0 threshold
      in the array to 1 mV: 2.63 and 3.13 mV at tt. Comparator 11 of sample 2, at code -4, sat
      3.1 mV under its transistor level. At 3e-4 a bisected threshold moves by 1.2 mV on average,
      and every weight is taken against the code +0 threshold.
   2. Weights at 1e-4 (code +0 to 0.2 mV) and code +0 thresholds to 0.5 mV: 2.44 and 2.56 mV at
      tt, 3.72 and 4.11 mV at ss_cold, 3.12 and 3.31 mV at ff_hot. At ss_cold the worst were at the
      neighbour pair (comparator 9 at code +11, 4.1 mV), where the model took the offset of the own
      pair.
   3. The offset at the neighbour pair bisected as well: 2.94 and 2.60 mV at ss_cold, 3.06 and
      3.31 mV at ff_hot.

   At ff_hot the model's trim shift falls short of the transistors' by about a tenth of the
   comparator's offset, at the own pair as at the neighbour pair: comparator 1 of sample 1, at
   -32.8 mV and code +8, sat 3.1 mV under, and comparator 10, at +20.6 mV and code -4, 2.9 mV
   over. The weights come from three other slices near their own small offsets. A slice run with a
   100 ps clock edge in place of 150 ps (about the edge of clkdrv into the array) gave weights 2 to
   3 % larger at ff_hot, so the edge explains a small part. The row stays in ``signoff/pending``.

   At ss_cold the error has the other sign. In a transitions run of sample 1 at ss_cold on this
   machine (commit 5045d5a, 4.5 and 5.1 mV at worst), the model's trim shift exceeded the
   transistors' on 13 of the 16 comparators, on those beyond 9 mV by 4 to 18 % of the comparator's
   offset. Comparator 2, at +29.0 mV and code -11, sat 5.1 mV under its transistor level, and
   comparator 15, at -31.9 mV and code +10, 4.5 mV over. The slices of the slice run lend the model a trim gain that the
   array's comparators do not have, by a factor that depends on the corner. A gain of each
   comparator's own array, from one bit bisected in the array beside its code +0 threshold, is the
   next step; it was not built, because it adds about 1.3 CPU-minutes to every transitions run
   against a budget already exceeded.
