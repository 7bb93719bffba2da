..
   ==========================================================================
   retention.rst
   Hold time of the floating nodes of ixw_dff_fb
   ==========================================================================

=====================================
Retention of ixw_dff_fb
=====================================

In each latch of ixw_dff_fb the feedback devices P12, N23, P34 and N41 are off while the latch
holds, so the gate nodes BL, BR, QL and QR float and drift by leakage. The hold time of a
floating node is the time from the level that a write leaves it at to the level at which the
transistor it drives no longer holds its storage node. The figures below come from bench
retention (ixw-hold) on the netlist that the sign-off extracts, in the sign-off of run C22 on
commit 5708a48, unless another run is named. Run R1 is the same bench on commit 935523b, before
the latch order changed for the pair spacing. CI runs the bench in ``signoff run``.

1. Method
=========

Each latch is written with each bit and then held, four cases in all. The slave is written by a
clock-high pulse and holds while CLK is low, and the master is written by a clock-low pulse and
holds while CLK is high. The pulse is the cell's minimum pulse from the Liberty of the corner at
the fastest clock edge of its table (0.05 ns), and the write ends with that real closing edge.
D changes to the opposite of the held bit 2 ns after the closing edge, so that the open latch
and the write gates of the holding latch carry the full supply. The level of every node is read
20 ns after the closing edge. It is the start level of each floating node.

For every floating node of the holding latch, three simulations follow, with the latch held at
its clock level and D unlike its bit.

- A DC sweep of a source on the node gives the net current I(V) that the cell drives into it.
  The other floating nodes of the holding latch, and the passed nodes of the open latch, are
  held by sources at the levels of the write, clamped to the rails. The sweep runs from the
  start level the way that the node drifts.
- The same sweep with each storage node that the floating node drives held 10 % of the supply
  off its rail gives the current that restores that storage node (the restoring current).
- A constant current of 1 µA drives the node from its start level the way it drifts, with
  every floating node free, and C(V) is that current over dV/dt. The bench checks that the
  leakage over that range is below 1 % of it.

The end state is the first zero of I(V) in the direction of the drift, which is the DC
operating point of the node with its source removed. The hold time is the integral of
C(V) dV / I(V) from the start level to the end point, printed as 1,000,000 µs (the ceiling)
where the end state comes before the end point.

A and C are studied as well, with the gate nodes that drive them at their end states. Where
their own devices still restore them with at least the hold current from the edge of their
band, they do not float at that corner and print the ceiling without a sweep.

2. End point
============

A storage node is held while the transistor that the floating node drives pulls it back to its
rail, from 10 % of the supply away, with at least 100 nA. The end point is the level of the
floating node at which that restoring current falls to 100 nA. The figure is the drain current
near threshold of the latch's hv devices (W/L from 0.67 to 1.25) by the usual constant-current
criterion of 100 nA times W/L, so past the end point the driven transistor is off, and the
storage node keeps its level by leakage alone. The band of 10 % of the supply is the one that
the minimum-pulse criterion of ixw-char uses. Past the end point the bit is not yet lost. In
every case of run C22 at 125 °C, A and C rest within 10 mV of their rails with their gates at
their end states, but a strike on them is no longer restored (DR-01).

The end point is not VDD/2. For sBL holding a low at the slow corner it is 2.45 V, where the
PMOS of A has 0.55 V of gate drive.

3. Hold times
=============

At 125 °C eight floating nodes reach their end points at every corner. They are listed in the
table below. Every other node and level, and every node at −40 °C, prints the ceiling.

============  ========  =====  ===============  ===============  ===============
Latch holds   Node      Level  typ (µs)         slow (µs)        fast (µs)
============  ========  =====  ===============  ===============  ===============
slave, 0      sBL       low    2,681            2,019            3,187
slave, 0      sQL       low    2,411            1,932            2,631
slave, 1      sBR       high   221,484          157,844          289,470
slave, 1      sQR       high   203,036          150,774          259,160
master, 0     mBR       high   200,137          141,710          258,241
master, 0     mQR       high   191,186          141,943          240,986
master, 1     mBL       low    2,557            1,954            2,992
master, 1     mQL       low    2,376            2,029            2,477
============  ========  =====  ===============  ===============  ===============

The levels behind these figures at the slow corner and 125 °C are given in the table below.

========  =====  ==========  ===========  ==========
Node      Level  Start (V)   End point    Rest (V)
                             (V)
========  =====  ==========  ===========  ==========
sBL       low    1.84        2.45         2.87
sQL       low    1.85        2.45         2.87
sBR       high   1.55        0.61         0.23
mBL       low    1.84        2.45         2.87
mBR       high   1.44        0.61         0.23
========  =====  ==========  ===========  ==========

The shortest hold times are those of BL and QL holding a low. A PMOS passes the low only to
about its threshold, and the closing edge then lifts the node further through the clock's
capacitance to it, and the junction of its PMOS drain leaks it up from there. In run R1, before
the latch order changed, sBL started at 2.15 V at the slow corner and held for 1,182 µs. Its
wiring then had 0.90 fF to clkn in 3.55 fF. The present order keeps BL and QL short and away
from the clock gates, so sBL has 0.46 fF to clkn in 3.23 fF of wiring, starts at 1.84 V and
holds for 2,019 µs ("Drain spacing of the flip-flops", section 6). The rest levels agree with
DR-01 (2.87 V and 0.23 V at the slow corner). Device sizes that lower the kick further were not
tried, and that work stands in signoff/pending.

At −40 °C every node holds. There the current into a floating node is set by the fixed
1e-15 S that the kit's PSP models place between drain and source, which pulls each node toward
the level on the far side of its off feedback device, away from its end point. That result is a
property of the model ("Kit notes for benches", section 1).

The net current into sBL and the restoring current of sA against the level of sBL, at the slow
corner and 125 °C, are shown in the figure below. The figure was drawn by
``doc/plot_retention.py`` from the run folder of run C22.

.. image:: retention_iv.png

4. Second simulation
====================

At 125 °C the bench also runs one transient of the whole cell, from the same write to three
times the integral's hold time, on the gate node that reaches its end point first. Every
floating node drifts in it at once. The ratio of the transient's hold time to the integral's is
bounded by spec row dff_fb_retention_second to between 0.667 and 1.5. The results of run C22
are given in the table below.

=================  ========  =============  ==============  =====
Corner             Node      Integral (µs)  Transient (µs)  Ratio
=================  ========  =============  ==============  =====
typ_3p30V_25C      mQL       2,376          1,922           0.809
slow_3p00V_125C    sQL       1,932          1,576           0.815
fast_3p60V_m40C    mQL       2,477          1,962           0.792
=================  ========  =============  ==============  =====

The transient is 18 to 21 % shorter, because BL and QL of a latch drift up side by side and
the 0.92 fF between them then carries no charge. The capacitance of the integral leaves the
other node free but not drifting. In run R1, with 1.33 fF between sBL and sQL, it was 24 to 26 %
shorter.
An earlier version of the bench, which ramped the node by a source with the other floating
nodes held, gave 0.66 at the slow corner.

5. Stated hold time
===================

The hold time stated for ixw_dff_fb is 0.8 ms at 125 °C. It lies below the shortest transient
figure (1,576 µs, slow corner), and spec row dff_fb_retention holds the shortest integral figure
at every corner and temperature to at least 800 µs. The minimum clock frequency that follows is
given in the "ixw cell datasheet", section 3.

6. Checks of the method
=======================

The unit tests of ixw-hold (tests/unit/test_retention.cpp) compare the integral with the closed
form C/g ln((Vr − V0)/(Vr − V1)) for a current that falls linearly to a rest level Vr, and with
C ΔV / I for a constant current, both within 0.2 %. They also cover an end point just inside
and just past the hold current, a rest level just short of and just past the end point, a hold
time just past the ceiling, the nearer of two driven nodes and the shorter of two hold times in
both orders, sweeps cut short by ngspice, and missing or garbled Liberty, sweep and ramp files,
which must fail.

Each sweep deck first finds the direction of the drift by an operating point. Where that point
needs ngspice's transient fallback, the fallback belongs to no level of the sweep, and the sweep
is read whole unless it needs the fallback itself. In run C16 this happened at the fast corner
at −40 °C for sQR of the slave holding a 0, and near its start level that sweep agreed within
3 to 10 % with the sweep of the layout before the latch order changed, in which the operating
point needed no fallback. The ramp is read from 10 ps after its current turns on, so the range
of levels that it covers is taken from the first step it reads and not from that step's middle.

A sweep can also carry a conductance of 1e-12 S on the forced node from a level where ngspice
notes no fallback. In run C16 the sweep of sQR above shows it from 1.1 V, past the node's rest
level, where it changes no figure. ixw-hold cuts a sweep only at a noted fallback, so a sweep
that carried it before its end point would be read wrongly. This stands in signoff/pending.
