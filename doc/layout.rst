Slice layout
============

The comparator slice is drawn in Magic by ``layout/slice.tcl``. The script
reads every device's model, W, L and multiplier from the schematic netlist
``build/xschem/slice.spice`` when it runs, draws each device with the kit's
own generator (the ``sky130::`` procedures behind Magic's device menu) and
places and wires the devices by instance name from a floorplan written in the
script. A device that the netlist has and the floorplan lacks, or the other
way round, stops the build, as does a row wider than 80 um, a finger width
more than 1 % from the schematic, two tracks or trunks that would touch, and
a net drawn in unconnected pieces. The schematic keeps no wire-estimate
capacitors, so the extracted layout supplies all wiring capacitance.

.. image:: slice_layout.png

The picture is written by ``make layout-png`` from ``build/layout/slice.gds``
with KLayout and is committed. The layout itself is built and never committed.

Floorplan
---------

Devices stand in eight rows, with their gates vertical and the diffusion tops
of a row on one line. Every row is mirrored about the vertical axis of the
latch, with side 1 (N1, In+, Ref-) on the left and side 2 on the right.

=== ======== =================================================================
Row Wells    Devices, from the axis outwards
=== ======== =================================================================
0   p        trim decode NMOS of both arrays, sign inverter NMOS
1   nwell    selector PMOS, select inverter PMOS, trim decode PMOS, sign inverter PMOS
2   p        input group with dummies, selector NMOS, select inverter NMOS
3   p, nwell clocked switches, latch NMOS, output inverters and SR latch
4   nwell    latch PMOS, precharge of N1/N2 and of the latch sources
5   p        trim units, gates taken down to N1 or N2
6   p        plate drivers, NMOS
7   nwell    plate drivers, PMOS
=== ======== =================================================================

Above each row lies a routing channel of horizontal metal3 tracks, 0.66 um
apart. Each terminal rises on a metal2 stub to its net's track in the channel
above its row, and the trim units' gates drop instead to the top track of the
channel below them. Nets that meet in more than one channel are joined by
vertical metal4 trunks. Nets on opposite sides of the axis share a track line
where their extents allow, and each channel names its lines in the script.
Substrate taps in every nfet region connect to vss, and well taps in every
nwell to avdd, so vss is the only net on the substrate.

Matching
--------

The four input devices form a one-dimensional common-centroid group. Each is
drawn as two halves of 2.25 um, and the row reads dummy, MINP, MREFP, MINN,
MREFN, MREFN, MINN, MREFP, MINP, dummy, so all four have their centroid on the
axis. The dummies are nfet_01v8 of the same size with gate, source and drain
on vss, and are dropped by the LVS compare.

The latch NMOS, clocked switches, latch PMOS, both precharge pairs and the
output inverters are mirrored pairs, each with its terminals mirrored. N1 and
N2 have their own half-tracks on each side of the axis, each node has one trunk
on either side, and the two cross the axis on lines of equal length. The
extracted wiring capacitance of N1 is 24.65 fF and that of N2 24.43 fF. The
output inverters and the SR latch are split about the axis, with the set side
beside N1 and the reset side beside N2, in the same row as the latch NMOS. The
two halves differ only where the schematic's sizes do.

The trim units are grouped by latch node. Every unit with its gate on N1
(A and B of array 1, C and D of array 2) lies left of the axis, and the mirror
image of each lies at the same place on the right, so the two arrays are
mirrored about the N1/N2 axis and N1's track covers only the left half of the
trim row. Each plate net therefore crosses the axis once, on its own track.

The selector stands at both ends of the input group, the In+ and Ref- gates on
the left beside the devices they drive, and the In- and Ref+ gates on the
right.

Sizes
-----

A device wider than its row's maximum finger width is split into equal
fingers, and an instance named twice in a row is split into two halves. Finger
widths are drawn to 10 nm, because the generator centres each device on the
5 nm grid. Trim units of 0.665, 0.904 and 1.375 um are therefore drawn at 0.67,
0.90 and 1.38 um (+0.75, -0.44 and +0.36 %), and every other width is within
0.25 %. The multipliers of MPQBB and MPQB are drawn as fingers of the
schematic's 0.42 um. New sizes from the schematic are drawn without editing the
script as long as each row stays under 80 um.

Results
-------

The figures below come from ``signoff run signoff/slice.toml`` on the layout
of commit d3f4722, extracted with capacitance only, which ended SIGNOFF OPEN
with only the decision row open. The schematic figures are those of
doc/slice.rst, taken with the wire estimates that the schematic then carried.

================================== ============== ============== ============== ========
Figure                             tt             ss_cold        ff_hot         Limit
================================== ============== ============== ============== ========
decision time, extracted           1.35 ns        2.11 ns        0.96 ns        2.0 ns
decision time, schematic           1.07 ns        1.68 ns        0.75 ns
threshold at code +31 / -31,       78.0 / -67.9   49.5 / -43.0   93.1 / -81.8
extracted                          mV             mV             mV
================================== ============== ============== ============== ========

======================================= ==============================================
Figure                                  Value
======================================= ==============================================
area                                    5128 um2 (53.38 x 96.06 um)
DRC, KLayout deck and Magic full rules  no errors
LVS (Magic and netgen)                  match, 186 devices a side after merging
extracted capacitance (slice.wiring_fF) 812.3 fF
N1, N2 wiring capacitance               24.65 fF, 24.43 fF
q, q_b                                  15.2 fF, 15.0 fF
set, reset                              5.6 fF, 6.3 fF
x1, x2 (input drains)                   18.4 fF, 18.4 fF
======================================= ==============================================

The decision time misses its limit at ss_cold, and the trim reach at ss_cold
falls from 80 mV to 43 to 50 mV. The thresholds at code +31 and -31 are
centred 3.3 mV above zero at ss_cold, where the schematic's code 0 threshold
was -0.01 mV. Runs of the decision testbench at ss_cold on copies of an earlier
extraction without some of its capacitors showed where the time goes: without
the capacitors of q, q_b, set, reset and the two inner nodes of the NOR gates
the decision took 1.56 ns instead of 2.36 ns, and without those of N1 and N2
it took 2.00 ns. The output stage is driven by 0.42 um PMOS, so its wiring
costs more than that of the latch. The wiring of N1 and N2 adds about 22 fF to
each node against the 2 fF that the schematic estimated, which accounts for
the loss of trim reach.

Building and checking
---------------------

``make layout`` draws the slice to ``build/layout/slice.gds`` in about 3
seconds and is part of ``make all``; its log, with the width of each row and
the height of each channel, is ``build/layout/slice.log``.
``signoff extract signoff/slice.toml slice`` matches the layout to the
schematic in a few seconds. ``signoff run signoff/slice.toml`` runs DRC, LVS,
extraction, the decision testbench on the extracted netlist at all three
corners and the planted fault ``tests/faults/slice_unit_open.patch``, which
leaves the gate of trim unit MTRIMA1_2 unconnected and must fail LVS. The
whole run takes about 5 minutes.
