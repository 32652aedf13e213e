Crossed corners
===============

The sign-off corners pair slow devices with low supply, cold and high passives, and fast devices
with high supply, hot and low passives. The shortest bench of each block was also run at six
corners that cross those pairings, with ``make crossed`` (benches/crossed.toml, ``signoff sim`` on
the schematic netlists). These runs are outside CI.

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
into the sixteen slices) and the ladder figures from the ladder bench. Decision memory is the
threshold found after a 0 less the one found after a 1, at the threshold 0 pair.

============================== ========== ========= ========= ========== ========== =========
Figure                         ss_cold_hv ss_hot_lv ff_hot_lv ff_cold_hv ff_rc_high ss_rc_low
============================== ========== ========= ========= ========== ========== =========
decision time, 1 mV (ns)       0.69       1.10      0.74      0.48       0.52       1.18
fastest decision (ns)          0.30       0.42      0.30      0.20       0.24       0.41
decision memory (mV)           0          0         0         0          0          0.32
clks edge, slower (ps)         58         85        85        60         72         84
clks delay (ps)                280        399       332       233        253        426
threshold 0 error (mV)         1.21       1.17      1.42      1.42       1.08       1.56
ladder settling (ns)           16.9       17.8      11.0      10.2       17.3       10.9
ladder avdd in power-down (nA) 0.010      0.018     0.135     0.011      0.193      0.005
============================== ========== ========= ========= ========== ========== =========

Every figure is inside its limit or project bound at every crossing: decision time under 2.0 ns,
decision memory under 0.5 mV, clock edge under 100 ps and ladder settling well inside the 20 cycles
that the wake-up budget gives it. No block stopped working. The slowest clock edges come with low
supply at 85 C, for fast and slow devices alike, and the slowest decision with slow devices at low
supply and -40 C, which is the ss_cold sign-off corner itself. The trim bench, whose run is far
longer, was not run at these corners.
