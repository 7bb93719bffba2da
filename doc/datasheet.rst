..
   ==========================================================================
   datasheet.rst
   Datasheet of the ixw thick-oxide library
   ==========================================================================

====================
ixw cell datasheet
====================

ixw is a thick-oxide standard-cell library for IHP SG13G2. Every transistor is an sg13_hv_nmos
or sg13_hv_pmos, every cell runs from the 3.3 V supply of the I/O ring, and every cell is 13
tracks (5.46 µm) high.

1. Cells and timing views
=========================

The cells of the library are listed in the table below. Areas are the LEF sizes.

=============  ============================================  ===========  ==========
Cell           Function                                      Size (µm)    Area (µm²)
=============  ============================================  ===========  ==========
ixw_clkdrv_x4  X = A, clock driver, four times unit drive    5.76 × 5.46  31.45
ixw_tiehi      HI = 1                                        1.92 × 5.46  10.48
ixw_tielo      LO = 0                                        1.92 × 5.46  10.48
ixw_tap        NWell and substrate ties, also the endcap     1.92 × 5.46  10.48
ixw_fill_1     filler                                        0.48 × 5.46  2.62
ixw_fill_2     filler                                        0.96 × 5.46  5.24
=============  ============================================  ===========  ==========

ixw-char writes lib/ixw_CORNER.lib at the three corners of the specification from the netlists
that the sign-off extracts. Inputs are straight rail-to-rail ramps whose 20 % to 80 % part lasts
the table's input transition, delays run from 50 % to 50 %, and output transitions from 20 % to
80 %, as the Liberty header states. Pin capacitance is the input's charge over the swing on the
fastest edge into the lightest load, and internal energy is the supply energy of each edge less
the load's CV² on the rising output. Leakage is the DC power of every input state. The sign-off
simulates these entries again (check arcs) and found every compared entry within 0.5 %.

The figures of ixw_clkdrv_x4 at the middle point of its tables (input transition 0.25 ns, load
0.06 pF) are given in the table below, from run C2.

===================  ==========  ==========  ==========  ==========  =========  ===========
Corner               Delay rise  Delay fall  Trans rise  Trans fall  Cap A      Leakage
                     (ps)        (ps)        (ps)        (ps)        (fF)       (pW)
===================  ==========  ==========  ==========  ==========  =========  ===========
typ_3p30V_25C        244.0       257.9       90.5        91.0        5.72       3.35
slow_3p00V_125C      331.9       346.8       136.8       133.4       5.47       389.8
fast_3p60V_m40C      193.9       207.4       65.9        70.2        6.00       11.2
===================  ==========  ==========  ==========  ==========  =========  ===========

The Verilog model of each cell carries specify delays written by ixw-char from the middle point
of the typical tables.

2. Kit comparison
=================

ixw_clkdrv_x4 is compared with sg13g2_buf_4, the nearest non-inverting buffer of the kit, and
the tie cells with the kit's own tie cells. Both buffers are simulated on the netlists that the
sign-off extracts from their layouts, with typical models at 25 °C. ixw_clkdrv_x4 runs at
3.3 V, and sg13g2_buf_4 at a fixed 1.2 V, the supply of the kit's typical Liberty.

Both buffers see the same relative slew and load. Each is driven by a copy of itself and drives
the input pins of 16 further copies of itself. Delays are measured from 50 % of the input to
50 % of the output, and transitions from 20 % to 80 % of the supply. Input capacitance and
load are charge over swing, averaged over one rising and one falling edge. Energy per
transition is the energy drawn from the cell's own supply over one rise and one fall of its
output, divided by two, and it includes the energy that charges the load.

The figures of both buffers are given in the table below. The ratio is ixw_clkdrv_x4 over
sg13g2_buf_4.

==============================  =============  ============  =======  ====
Quantity                        ixw_clkdrv_x4  sg13g2_buf_4  Ratio    Run
==============================  =============  ============  =======  ====
Supply (V)                      3.3            1.2           2.75     C2
Area (µm²)                      31.45          14.52         2.17     LEF
Delay, output rising (ps)       206.5          101.7         2.03     C2
Delay, output falling (ps)      202.5          85.8          2.36     C2
Transition, rising (ps)         121.3          69.4          1.75     C2
Transition, falling (ps)        116.7          53.5          2.18     C2
Input capacitance (fF)          5.72           4.14          1.38     C2
Load of 16 input pins (fF)      91.5           66.2          1.38     C2
Energy per transition (fJ)      708            64.7          10.9     C2
==============================  =============  ============  =======  ====

At fanout 16 the clock driver takes about twice the delay and twice the area of the kit buffer.
Its energy per transition is about eleven times larger, which is mostly the square of the
supply ratio (7.6) times the ratio of the loads (1.4).

The falling delay of ixw_clkdrv_x4 in run C2 is compared here with a hand calculation. The first stage charges
the output stage's gates, about four input capacitances (22.9 fF), with 2.26 µm of hv PMOS at
0.25 mA/µm, which gives 22.9 fF × 1.65 V / 0.565 mA = 67 ps, and the output stage discharges
the 91.5 fF load with 3.76 µm of hv NMOS at 0.53 mA/µm, which gives 76 ps. The sum of 143 ps is
30 % below the 202.5 ps of C2, as expected of a step-input estimate that ignores the input ramps
and the cell's own drain capacitance, so an error of a factor of two in the testbench would
show.

The tie cells are compared by area alone, as given in the table below. Both libraries draw them
four sites (1.92 µm) wide, so the ratio is that of the row heights.

==========  ==========  ============  ==========  =====  ====
Cell        Area (µm²)  Kit cell      Area (µm²)  Ratio  Run
==========  ==========  ============  ==========  =====  ====
ixw_tiehi   10.48       sg13g2_tiehi  7.26        1.44   LEF
ixw_tielo   10.48       sg13g2_tielo  7.26        1.44   LEF
==========  ==========  ============  ==========  =====  ====

3. Runs
=======

The figures of this datasheet come from run C2 of doc/ci.rst, ``make test`` on two cores on
2026-12-19: the kit comparison from its sign-off (bench kit_buf4 in signoff/ixw_compare.toml,
whose rows are stretch rows at the typical corner) and the Liberty figures from its
characterisation step, which the sign-off's rebuilt check found equal to the committed
``lib/*.lib``. Figures marked LEF come from no run. They are the SIZE of each macro in the
library's LEF abstracts and in the kit's sg13g2_stdcell LEF.
