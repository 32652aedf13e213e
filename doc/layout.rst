Slice layout
============

The comparator slice is drawn in Magic by ``layout/slice.tcl``. The script
reads every device's model, W, L and multiplier from the schematic netlist,
``build/xschem/slice.spice``, when it runs, draws each device with the kit's
own generator (the ``sky130::`` procedures behind Magic's device menu) and
places and wires the devices by instance name from a floorplan written in the
script. A device that the netlist has and the floorplan lacks, or the other
way round, stops the build, as does a row wider than 80 um, a finger width
more than 1 % from the schematic, a body on another net than its row's (vss,
avdd or the net of an isolated well), two tracks or trunks that would touch,
and a net drawn in unconnected pieces. The same netlist is the one LVS
compares. The schematic holds no wire estimates: every bench of
signoff/flash.toml and signoff/slice.toml simulates the extraction of this
layout (below).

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
5 nm grid. Trim units of 0.735 and 2.855 um are therefore drawn at 0.74 and
2.86 um (+0.68 and +0.18 %), and bit 4's 5.235 um unit as two fingers of
2.62 um (+0.10 %). The clocked switches are drawn as eight fingers of 3 um,
the latch NMOS as two, the 8 um selector PMOS as four of 2 um, MPQA as two
of 1.5 um, and the plate-driver NMOS of bits 3 and 4 as two fingers of 3.28 um (+0.15 %) and
three of 3.77 um. Every other width is exact. The multipliers of MPQBB and
MPQB are drawn as six and nine fingers of the schematic's 0.42 um, at a
length of 0.2 um. New sizes from the schematic are drawn without editing the script as long as each row stays
under 80 um. The script has drawn wrong devices twice without stopping: a
10 um selector PMOS in five fingers, and the sizes of a 0.31 um trim unit
(2.3 um plate drivers), both of which LVS refused. Sizes that change the
drawing must therefore pass LVS before any extracted figure is used.

Results
-------

The figures below come from ``signoff run signoff/slice.toml`` on the
present layout, drawn from the schematic with the low-leakage output stage
and SR latch (doc/slice.rst) and extracted with capacitance only. DRC, LVS,
extraction and the planted fault passed, and the decision time met its
limit at every corner. Every figure here is from the extracted slice. The
schematic less its wire estimates was not run at these sizes.

================================== ============== ============== ============== ========
Figure                             tt             ss_cold        ff_hot         Limit
================================== ============== ============== ============== ========
decision time                      1.172 ns       1.891 ns       0.849 ns       2.0 ns
decision memory                    0.009 mV       0.375 mV       0.009 mV
threshold at code +31 / -31,       +118.7 /       +94.0 /        +135.9 /
threshold 0 pair, from ideal       -136.1 mV      -115.4 mV      -152.9 mV
================================== ============== ============== ============== ========

The layout before the output stage and SR latch were changed gave 1.084,
1.808 and 0.796 ns, a memory of 0.320 mV at ss_cold, and code 31 thresholds
of +119.5 / -137.6, +94.6 / -117.1 and +136.5 / -154.3 mV. The wider
output PMOS adds a little gate capacitance to N1 and N2, so code 31 now
reaches 0.5 to 1.7 mV less.

======================================= ==============================================
Figure                                  Value
======================================= ==============================================
area                                    5119 um2 (51.62 x 99.16 um)
DRC, KLayout deck and Magic full rules  no errors
LVS (Magic and netgen)                  match, 148 devices a side after merging
extracted devices                       204 MOS (one for each finger and half)
extracted capacitance, Magic's netlist  657.2 fF
the folded netlist (slice.wiring_fF)    806.0 fF
N1, N2                                  20.15 fF, 20.12 fF
q, q_b                                  13.23 fF, 10.00 fF
set, reset                              8.03 fF, 8.64 fF
x1, x2 (input drains and wells)         24.18 fF, 24.49 fF
s1, s2 (latch sources)                  16.04 fF, 16.04 fF
In+, In-, Ref+, Ref-                    18.59, 18.58, 18.50, 18.57 fF
======================================= ==============================================

The capacitance of a net is the sum of the extracted capacitors on it in
``build/extracted/slice.spice``. That of x1 and x2 includes about 5.5 fF
from each p-well to the deep n-well. slice.wiring_fF sums the folded
netlist, in which a capacitor between a held net and another signal net
stands once on each of them. The longer SR latch row put 2.9 fF more on q
and 2.1 fF more on q_b. The trim figures of the extracted slice are in
doc/slice.rst.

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
whole run takes about 6 minutes with ``-j 2``.

The netlist that the benches simulate
-------------------------------------

``make extraction`` (part of ``make all``) runs ``signoff extract`` with
``layout/extract.toml``, which names the layout and the schematic and nothing
else, so that it writes Magic's own netlist, and then ``sorrel/fingers.py``,
which writes ``build/extracted/slice_merged.spice`` from it:

- each group of parallel fingers of one width (same model, length, gate, body
  and the same two source and drain nets) becomes one finger with ``m`` copies
  and ``mult`` equal to their number. The copies keep the finger's own width,
  so the model takes the same bin and the same width terms as for each finger,
  and the kit divides the one mismatch draw of the instance by the square root
  of ``l * w * mult``, which gives it the spread of the whole area. The 197 MOS
  become 126, as many as the schematic has;
- the four dummies whose terminals are all one net are dropped;
- every capacitor that touches a plate enable or a trim plate, nets that hold
  their level through a run, goes to vss from each of its nets that is not a
  supply, so a latch node keeps its load and the plate keeps the load its
  driver sees. The 616 capacitors become 245.

Both signoff/flash.toml and signoff/slice.toml name this file as the slice's
``extracted`` netlist, and signoff's pex check matches it to the schematic and
to Magic's capacitance.

The trim bench at tt (``signoff sim``, no mismatch) on each step of the way,
each run alone beside at most four others:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Netlist and solver
     - residual_mv, pairs 0, 7, 14
     - reach of code -31 / +31, pair 7
     - CPU
   * - Magic's netlist
     - 4.9, 4.3, 4.7
     - -110.0 / +110.0 mV
     - 817 s
   * - fingers folded
     - 4.7, 3.9, 4.8
     - -109.8 / +110.0 mV
     - 449 s
   * - and KLU
     - 4.7, 3.9, 4.8
     - -110.0 / +110.0 mV
     - 408 s
   * - and the held nets' capacitance to vss
     - 4.9, 4.0, 4.8
     - -109.2 / +109.4 mV
     - 397 s

The schematic with the wire estimates it carried until then took 376 s for the
same run. Folding the fingers moved the bisected thresholds by 0.15 to 0.19 mV
on average and by 0.8 mV at most, and KLU by as much again: the larger
differences fall at codes beyond 15 in either direction and change sign from
code to code, so they come from the bisection's path through the time steps
rather than from the netlist. Taking the held nets' capacitance to vss narrowed
the reach of code 31 by about 0.7 % (1 mV), since a trim plate's driver does not
hold the plate perfectly while the latch node beside it falls; that errs on the
side of less reach, and changes a 5 mV step by about 0.04 mV. At ff_hot the
last netlist gave 5.4 mV in 402 s, where the folded one without KLU gave 5.6 mV
in 625 s, and at ss_cold KLU took the folded netlist from 649 s to 455 s.
