Slice layout
============

The comparator slice is drawn in Magic by ``layout/slice.tcl``. The script
reads every device's model, W, L and multiplier from the schematic netlist
less its wire estimates, ``build/lvs/slice.spice`` (made by ``make layout``
from the xschem netlist), when it runs, draws each device with the kit's
own generator (the ``sky130::`` procedures behind Magic's device menu) and
places and wires the devices by instance name from a floorplan written in the
script. A device that the netlist has and the floorplan lacks, or the other
way round, stops the build, as does a row wider than 80 um, a finger width
more than 1 % from the schematic, a body on another net than its row's (vss,
avdd or the net of an isolated well), two tracks or trunks that would touch,
and a net drawn in unconnected pieces. The same netlist is the one LVS
compares. The schematic's wire estimates are the extracted capacitance of
each latch, gate, source and output node of this layout, so that the
benches which simulate the schematic see the drawn wiring.

.. image:: slice_layout.png

The picture is written by ``make layout-png`` from ``build/layout/slice.gds``
with KLayout and is committed. The layout itself is built and never committed.

Floorplan
---------

Devices stand in ten rows, with their gates vertical and the diffusion tops
of a row on one line. Every row is mirrored about the vertical axis of the
latch, with side 1 (N1, In+, Ref-) on the left and side 2 on the right.

=== ============== ===========================================================
Row Wells          Devices, from the axis outwards
=== ============== ===========================================================
0   nwell          selector PMOS, select inverter PMOS
1   p              selector NMOS, select inverter NMOS
2   isolated p, x2 MREFP, MINN, dummy
3   isolated p, x1 MREFN, MINP, dummy
4   p              clocked switches
5   nwell, p       SR latch PMOS, SR latch NMOS
6   nwell, p       latch PMOS, precharge of N1/N2 and of the latch sources,
                   output inverter PMOS, latch NMOS, output inverter NMOS
7   p              trim units, gates taken down to N1 or N2
8   p              plate drivers, NMOS
9   nwell          plate drivers, PMOS
=== ============== ===========================================================

Above each row lies a routing channel of horizontal metal3 tracks, 0.66 um
apart. Each terminal rises on a metal2 stub to its net's track in the channel
above its row, and the trim units' gates drop instead to the top track of the
channel below them. Nets that meet in more than one channel are joined by
vertical metal4 trunks. Nets on opposite sides of the axis share a track line
where their extents allow, and each channel names its lines in the script.
Substrate taps in every nfet region connect to vss, and well taps in every
nwell to avdd.

Every port is labelled on metal4, on its trunk. The signal, tap and select
pins (inp, inn, ownp, ownn, nbrp, nbrn, cal, nbr) have their trunks over the
selector rows at the bottom. The ten plate enables (up_b4 to up_b0 and
down_b4 to down_b0) meet the gates of the plate-driver inverters in the two
top channels, and their trunks run on to the top edge of the slice, where
their labels sit. Each enable's trunk stands above its own inverter, the
enables of array 1 left of the axis and those of array 2 right of it.

The latch core is one row. The latch PMOS, both precharge pairs and the
output inverter PMOS share an n-well across the axis, and the latch NMOS and
output inverter NMOS stand beside it on either side. Every terminal of N1 and
N2 except the trim gates rises into the channel above that row, and the trim
units above it drop their gates into the same channel, so each latch node
lives in one channel. The gates of the latch NMOS and of the output inverter
NMOS are taken up on the side towards the axis. The SR
latch has a row of its own below, where q and q_b are kept apart by a vss
track. Its set and reset PMOS stand outside its feedback PMOS, so set and
reset reach both their gates on one short trunk each.

Isolated wells
--------------

The bodies of the input devices are tied to their drains, so each pair stands
in its own p-well: MINN and MREFP in row 2 on x2, MINP and MREFN in row 3 on
x1. Both rows lie in one deep n-well, 12.6 um wide. The n-well around it
reaches 0.45 um outside the deep n-well and at least 1.05 um inside it, fills
the channel between the two p-wells, and is tapped to avdd at both ends of
each row. Each p-well is tapped to its own drain net at both ends, and holds
nothing that is not on that well.

The dummies of the input rows have gate, source and drain on their own well,
so they are dropped by the LVS compare and their junctions carry no bias. Magic gives the
whole diffusion area of a node that it does not assign elsewhere to one device
on that node, and with the dummies on vss it gave 36.5 um2 of source junction
to a dummy in the x2 well, which is forward biased there.

Matching
--------

The input pairs cannot share a row, so each row is a one-dimensional
common-centroid pair. Each input device is drawn as two halves of 2.25 um,
and rows 2 and 3 read dummy, MINN, MREFP, MREFP, MINN, dummy and dummy, MINP,
MREFN, MREFN, MINP, dummy, so every input device has its centroid on the axis
and MINP lies exactly above MINN. The two pairs are 7.4 um apart vertically,
and a gradient along that distance is not cancelled. Each side's nets reach
both input channels, x1 with a short line in the channel of row 2 and In- and
Ref+ with short lines in that of row 3, so that the trunks of both sides cross
the same tracks.

The latch NMOS, clocked switches, latch PMOS, both precharge pairs and the
output inverters are mirrored pairs, each with its terminals mirrored. N1 and
N2 have their own half-tracks on each side of the axis and cross it on lines
of equal length, and a vss line separates the two half-tracks that the latch
terminals rise to. The SR latch is split about the axis, with the set side left and
the reset side right.

The trim units are grouped by latch node. Every unit with its gate on N1
(A and B of array 1, C and D of array 2) lies left of the axis, and the mirror
image of each lies at the same place on the right, so the two arrays are
mirrored about the N1/N2 axis and N1's track covers only the left half of the
trim row. Each plate net therefore crosses the axis once, on its own track.

The selector stands in rows 0 and 1 below the input wells, the In+ and Ref- gates
on the left and the In- and Ref+ gates on the right.

Sizes
-----

A device wider than its row's maximum finger width is split into equal
fingers, and an instance named twice in a row is split into two halves. Finger
widths are drawn to 10 nm, because the generator centres each device on the
5 nm grid. Trim units of 0.705, 0.985 and 2.625 um are therefore drawn at
0.71, 0.99 and 2.63 um (+0.71, +0.51 and +0.19 %), and bit 4's 4.775 um unit
as two fingers of 2.39 um (+0.10 %). The clocked switches are drawn as eight
fingers of 3 um, the latch NMOS as two, the 8 um selector PMOS as four of
2 um, and the plate-driver NMOS of bits 3 and 4 as two and three fingers
(bit 4 at 3.46 um, -0.10 %). The
multipliers of MPQBB and MPQB are drawn as fingers of the schematic's 0.42 um.
New sizes from the schematic are drawn without editing the script as long as
each row stays under 80 um.

Results
-------

The figures below come from ``signoff run signoff/slice.toml`` on the layout
of commit 28e83a6, drawn from the schematic with the input bodies on their
drains and extracted with capacitance only, which ended SIGNOFF PASS. The
schematic figures come from ``signoff sim signoff/slice.toml decision
--schematic`` on the same schematic, which then carried no wire estimates.

================================== ============== ============== ============== ========
Figure                             tt             ss_cold        ff_hot         Limit
================================== ============== ============== ============== ========
decision time, extracted           1.19 ns        1.93 ns        0.84 ns        2.0 ns
decision time, schematic           0.66 ns        1.07 ns        0.48 ns
threshold at code +31 / -31,       87.3 / -89.4   60.3 / -63.4   91.8 / -92.4
extracted                          mV             mV             mV
threshold at code +31 / -31,       121.7 / -121.7 95.7 / -95.7   123.5 / -123.5
schematic                          mV             mV             mV
================================== ============== ============== ============== ========

======================================= ==============================================
Figure                                  Value
======================================= ==============================================
area                                    5942 um2 (53.25 x 111.56 um)
DRC, KLayout deck and Magic full rules  no errors
LVS (Magic and netgen)                  match, 168 devices a side after merging
extracted capacitance (slice.wiring_fF) 860.6 fF
N1, N2                                  19.60 fF, 19.57 fF
q, q_b                                  10.36 fF, 7.77 fF
set, reset                              7.48 fF, 7.59 fF
x1, x2 (input drains and wells)         24.18 fF, 24.50 fF
s1, s2 (latch sources)                  16.00 fF, 16.01 fF
======================================= ==============================================

The capacitance of a net is the sum of the extracted capacitors on it in
``build/extracted/slice.spice``. That of x1 and x2 includes about 5.5 fF from
each p-well to the deep n-well. The decision time at ss_cold is 1.93 ns, 0.07
ns under its limit. The thresholds at code +31 and -31 are centred 1.6 mV
below zero at ss_cold and 1.1 mV at tt, and code 31 reaches only 60 to 63 mV
at ss_cold against 80 mV. The wiring adds about 20 fF to each of N1 and N2,
which accounts for most of the lost reach.

Building and checking
---------------------

``make layout`` draws the slice to ``build/layout/slice.gds`` in about 3
seconds and is part of ``make all``; its log, with the width of each row, the
height of each channel, the place of each trunk and the extent of the deep
n-well, is ``build/layout/slice.log``.
``signoff extract signoff/slice.toml slice`` matches the layout to the
schematic in a few seconds. ``signoff run signoff/slice.toml`` runs DRC, LVS,
extraction, the decision testbench on the extracted netlist at all three
corners and the planted fault ``tests/faults/slice_unit_open.patch``, which
leaves the gate of trim unit MTRIMA1_2 unconnected and must fail LVS. The
whole run takes about 7 minutes with ``-j 2``.
