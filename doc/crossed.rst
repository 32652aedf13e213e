Crossed corners
===============

The sign-off corners pair slow devices with low supply, cold and high passives, and fast devices
with high supply, hot and low passives. The shortest bench of each block was also run at six
corners that cross those pairings, with ``make crossed`` (benches/crossed.toml, ``signoff sim``).
These runs are outside CI.

============ ======= ====== ====== ============
Corner       Process Supply Temp.  Res. and cap.
============ ======= ====== ====== ============
ss_cold_hv   ss      1.98 V -40 C  high
ss_hot_lv    ss      1.62 V 85 C   high
ff_hot_lv    ff      1.62 V 85 C   low
ff_cold_hv   ff      1.98 V -40 C  low
ff_rc_high   ff      1.98 V 85 C   high
ss_rc_low    ss      1.62 V -40 C  low
============ ======= ====== ====== ============

Results
-------

The slice figures come from the decision bench, the clock figures from the clock bench (clkdrv
into the sixteen slices) and the ladder figures from the ladder bench, all with the drawn slice's
extraction, its fingers folded (doc/layout.rst), from a run of ``make crossed`` on the slice with
its low-leakage output stage (the slice of commit 5045d5a). The run of commit 5fa0169, before that
stage, gave decision times 0.04 to 0.16 ns shorter and a decision memory of 0.311 mV at ss_rc_low.
Decision memory is the threshold found after a 0 less the one found after a 1, at the threshold 0
pair.

============================== ========== ========= ========= ========== ========== =========
Figure                         ss_cold_hv ss_hot_lv ff_hot_lv ff_cold_hv ff_rc_high ss_rc_low
============================== ========== ========= ========= ========== ========== =========
decision time, 1 mV (ns)       1.07       1.82      1.29      0.78       0.85       1.88
fastest decision (ns)          0.44       0.66      0.49      0.33       0.38       0.64
decision memory (mV)           0.018      0.128     0.018     0          0.009      0.403
clks edge, slower (ps)         66         96        95        65         81         98
clks delay (ps)                285        406       339       237        259        434
threshold 0 error (mV)         1.21       1.17      1.42      1.42       1.08       1.56
ladder settling (ns)           16.9       17.8      11.0      10.2       17.3       10.9
ladder avdd in power-down (nA) 0.010      0.018     0.135     0.011      0.193      0.005
============================== ========== ========= ========= ========== ========== =========

Every block works at every crossing and every figure is inside its limit. The decision time stays
under 2.0 ns (1.88 ns at ss_rc_low), the clock edge under 100 ps (98 ps at ss_rc_low) and the ladder
settles well inside the 20 cycles that the wake-up budget gives it. The slowest clock edges come
with low supply, and the slowest decision with slow devices at low supply and -40 C. The trim
bench, whose run is far longer, was not run at these corners.

The earlier run, on the schematic with the slice's wire estimates taken from its extraction, gave a
decision memory of 0.504 mV at ss_rc_low, against the 0.5 mV that the INL budget allows, and clock
edges of 54 to 83 ps: the extraction carries less memory and more clock load than those estimates
did. The first run of the clock bench at these corners failed to load, because its deck still gave
the slices the sign and magnitude pins of the earlier slice, and was run again after the deck was
mended.
