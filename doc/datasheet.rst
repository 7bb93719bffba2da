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

1. Kit comparison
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
Supply (V)                      3.3            1.2           2.75     K1
Area (µm²)                      31.45          14.52         2.17     LEF
Delay, output rising (ps)       206.5          101.7         2.03     K1
Delay, output falling (ps)      202.5          85.8          2.36     K1
Transition, rising (ps)         121.3          69.4          1.75     K1
Transition, falling (ps)        116.7          53.5          2.18     K1
Input capacitance (fF)          5.72           4.14          1.38     K1
Load of 16 input pins (fF)      91.5           66.2          1.38     K1
Energy per transition (fJ)      708            64.7          10.9     K1
==============================  =============  ============  =======  ====

At fanout 16 the clock driver takes about twice the delay and twice the area of the kit buffer.
Its energy per transition is about eleven times larger, which is mostly the square of the
supply ratio (7.6) times the ratio of the loads (1.4).

The falling delay of ixw_clkdrv_x4 was checked by hand against run K1. The first stage charges
the output stage's gates, about four input capacitances (22.9 fF), with 2.26 µm of hv PMOS at
0.25 mA/µm, which gives 22.9 fF × 1.65 V / 0.565 mA = 67 ps, and the output stage discharges
the 91.5 fF load with 3.76 µm of hv NMOS at 0.53 mA/µm, which gives 76 ps. The sum of 143 ps is
30 % below the 202.5 ps of K1, as expected of a step-input estimate that ignores the input ramps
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

2. Runs
=======

The runs named in this datasheet are given in the table below. Figures marked LEF come from no
run. They are the SIZE of each macro in the library's LEF abstracts and in the kit's
sg13g2_stdcell LEF.

=====  ===========  ============================================================================
Run    Date         What was run
=====  ===========  ============================================================================
K1     2026-12-19   ``signoff sim signoff/ixw_compare_try.toml kit_buf4 --corner typ_3p30V_25C``
                    on a temporary configuration, the library's own sign-off configuration with
                    the comparison fragment signoff/ixw_compare.toml added to its includes
K2     2026-12-19   ``signoff run signoff/ixw_compare_try.toml`` on the same configuration. The
                    spec check printed the comparison rows as stretch rows with the figures of K1,
                    and no check took sg13g2_buf_4 for a cell of the library
=====  ===========  ============================================================================
