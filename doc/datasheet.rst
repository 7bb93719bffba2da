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

==============  ==============================================  =============  ==========
Cell            Function                                        Size (µm)      Area (µm²)
==============  ==============================================  =============  ==========
ixw_clkdrv_x4   X = A, clock driver, four times unit drive      5.76 × 5.46    31.45
ixw_tiehi       HI = 1                                          1.92 × 5.46    10.48
ixw_tielo       LO = 0                                          1.92 × 5.46    10.48
ixw_dff_dice    Q = D at the rising edge of CLK, DICE latches   24.00 × 5.46   131.04
ixw_dff_fb      as ixw_dff_dice, with feedback transistors       31.68 × 5.46   172.97
ixw_tap         NWell and substrate ties, also the endcap       1.92 × 5.46    10.48
ixw_fill_1      filler                                          0.48 × 5.46    2.62
ixw_fill_2      filler                                          0.96 × 5.46    5.24
==============  ==============================================  =============  ==========

ixw-char writes lib/ixw_CORNER.lib at the three corners of the specification from the netlists
that the sign-off extracts. Inputs are straight rail-to-rail ramps whose 20 % to 80 % part lasts
the table's input transition, delays run from 50 % to 50 %, and output transitions from 20 % to
80 %, as the Liberty header states. Pin capacitance is the input's charge over the swing on the
fastest edge into the lightest load, and internal energy is the supply energy of each edge less
the load's CV² on the rising output. Leakage is the DC power of every input state. The sign-off
simulates these entries again (check arcs), and in run C5 every compared entry passed.

The figures of ixw_clkdrv_x4 at the middle point of its tables (input transition 0.25 ns, load
0.06 pF) are given in the table below, from run C5.

===================  ==========  ==========  ==========  ==========  =========  ===========
Corner               Delay rise  Delay fall  Trans rise  Trans fall  Cap A      Leakage
                     (ps)        (ps)        (ps)        (ps)        (fF)       (pW)
===================  ==========  ==========  ==========  ==========  =========  ===========
typ_3p30V_25C        244.0       257.9       90.5        91.0        5.71       3.35
slow_3p00V_125C      331.8       346.7       136.8       133.4       5.47       389.8
fast_3p60V_m40C      193.9       207.4       65.9        70.2        6.00       11.2
===================  ==========  ==========  ==========  ==========  =========  ===========

The Verilog model of each cell carries specify delays written by ixw-char from the middle point
of the typical tables.

2. ixw_dff_dice
===============

ixw_dff_dice is a rising-edge D flip-flop whose master and slave are each an inverter DICE of
nodes A, B, C and Q. While CLK is low the master's transmission gates write the inverted D into
its nodes B and Q, and while CLK is high the slave's gates write into its B and Q from two
buffers that take separate master nodes. Q is buffered from the slave's node A. It is the
reference for every hardening figure of the library, and ixw_dff_fb shares its write
path, clocking and output stage. The devices and the reasons for their sizes are given in its
schematic, and the storage nodes of both latches are labelled in the layout and listed with
their drain diffusions in its side file.

The pins of the cell are given in the table below.

=====  =========  ===========================================================
Pin    Direction  Use
=====  =========  ===========================================================
D      input      data, taken on the rising edge of CLK
CLK    input      clock, one inverter gate inside the cell
Q      output     stored data
=====  =========  ===========================================================

The cell uses Metal2 for its inner wiring on tracks of 0.42 µm pitch, and its abstract
declares that Metal2 as obstruction. Each signal pin keeps the lowest inner track free over
it, so that the router reaches the pin from below.

The Liberty figures of ixw_dff_dice are given in the table below. Setup, hold and the minimum
pulse widths are for 50 ps edges on D and CLK, clock-to-Q for a 0.25 ns clock edge into
0.05 pF, and the clock energy is the internal energy of one rising and one falling CLK edge
with Q steady. A constraint is the time at which clock-to-Q has grown by 10 %.

=================  ============  ===========  ============  ===========  ==========  ============  ========
Corner             Clock-to-Q    Setup        Hold          Pulse high   Pulse low   Clock         Leakage
                   r / f (ps)    r / f (ps)   r / f (ps)    (ps)         (ps)        energy (fJ)   (pW)
=================  ============  ===========  ============  ===========  ==========  ============  ========
typ_3p30V_25C      687 / 769     350 / 350    -240 / -172   257          436         430           7.9
slow_3p00V_125C    1029 / 1150   506 / 643    -348 / -338   408          794         350           962
fast_3p60V_m40C    498 / 568     271 / 203    -191 / -84    182          276         526           26.4
=================  ============  ===========  ============  ===========  ==========  ============  ========

The minimum clock pulse at the slow corner, 0.41 ns high and 0.79 ns low, is the write margin
that the sizing was chosen for. Pin capacitance is 5.9 fF on D and on CLK at the typical
corner.

ixw_dff_dice is compared with sg13g2_dfrbp_1, the kit's flip-flop, in the table below. The
clock-to-Q figures come from bench clk_to_q of signoff/ixw_cells.toml, in which each cell sees a
clock edge of 100 ps from 20 % to 80 % of its own supply and drives the D pins of four copies of
itself, both at the typical corner. ixw_dff_dice runs at 3.3 V and the kit cell at its typical
1.2 V. The other figures of the kit cell come from its typical Liberty
(sg13g2_stdcell_typ_1p20V_25C) at its first index, an 18.6 ps edge, and ours at 50 ps.

===========================  =============  ===============  =======  =================
Quantity                     ixw_dff_dice   sg13g2_dfrbp_1   Ratio    Source
===========================  =============  ===============  =======  =================
Area (µm²)                   131.04         54.43            2.41     LEF
Clock-to-Q, Q rising (ps)    548.8          209.2            2.62     C5, clk_to_q
Clock-to-Q, Q falling (ps)   615.0          207.6            2.96     C5, clk_to_q
Setup, D rising (ps)         350            112              3.1      Liberty
Hold, D rising (ps)          -240           -56              --       Liberty
Clock energy, rise + fall    430 fJ         31.8 fJ          13.5     Liberty
Leakage (pW)                 7.9            567              0.014    Liberty
===========================  =============  ===============  =======  =================

The thick-oxide cell is about two and a half times larger and three times slower than the
kit's thin-oxide flip-flop, and it draws about fourteen times its clock energy, mostly the
square of the supply ratio. It leaks seventy times less. The spec row dff_dice_clk_to_q holds
the slower clock-to-Q edge of ixw_dff_dice under 1.2 ns at every corner. In run C5 it was
615.0 ps at the typical, 930.7 ps at the slow and 452.4 ps at the fast corner.

3. ixw_dff_fb
=============

ixw_dff_fb is ixw_dff_dice with the four feedback transistors of "Study of Single-Event Effects
on Digital Systems", Section 3.3, in each latch: P12 and N23 pass B to BL and BR, and P34 and
N41 pass Q to QL and QR, so that A and C see B and Q only through them. They conduct while their
latch is transparent and are off while it holds, when BL, BR, QL and QR float. Its pins are
those of ixw_dff_dice. Its local clocks run on Metal3 inside the cell, declared as obstruction,
because a clock gate on each side of every latch needs more tracks than the inner Metal2 holds.

The Liberty figures of ixw_dff_fb are given in the table below, on the same terms as those of
ixw_dff_dice.

=================  ============  ===========  ============  ===========  ==========  ============  ========
Corner             Clock-to-Q    Setup        Hold          Pulse high   Pulse low   Clock         Leakage
                   r / f (ps)    r / f (ps)   r / f (ps)    (ps)         (ps)        energy (fJ)   (pW)
=================  ============  ===========  ============  ===========  ==========  ============  ========
typ_3p30V_25C      985 / 1296    477 / 564    -318 / -279   804          681         548           9.4
slow_3p00V_125C    1509 / 2070   740 / 906    -475 / -592   1331         1086        449           1047
fast_3p60V_m40C    666 / 875     350 / 330    -250 / -143   512          408         669           32.1
=================  ============  ===========  ============  ===========  ==========  ============  ========

The feedback devices pass a low only to about the threshold of their PMOS, so writing a 0 into
the slave's A is slow, and clock-to-Q with Q falling is the longer edge. Widening the feedback
devices moved it by under 5 % in a schematic probe. In bench clk_to_q of run C5 the slower edge
was 1114 ps at the typical corner and 1800 ps at the slow one. It has no bound yet, and that
row is on the pending list.

The held states of ixw_dff_fb are not DC states, because BL, BR, QL and QR float. At the slow and
the fast corner four of its eight held states lose the stored bit at the DC operating point,
and Liberty gives no leakage for them, with a comment that names them. The leakage above is the
mean of the states that hold. ixw-char adds a shunt of 1 fS from each node to ground for this
cell, since without it several transients at the fast corner found no starting point. The
retention of these nodes, and the clock frequency that it calls for, are not characterised
yet.

4. Kit comparison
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
Supply (V)                      3.3            1.2           2.75     C5
Area (µm²)                      31.45          14.52         2.17     LEF
Delay, output rising (ps)       206.4          101.7         2.03     C5
Delay, output falling (ps)      202.4          85.8          2.36     C5
Transition, rising (ps)         121.2          69.4          1.75     C5
Transition, falling (ps)        116.6          53.5          2.18     C5
Input capacitance (fF)          5.71           4.14          1.38     C5
Load of 16 input pins (fF)      91.3           66.2          1.38     C5
Energy per transition (fJ)      707            64.7          10.9     C5
==============================  =============  ============  =======  ====

At fanout 16 the clock driver takes about twice the delay and twice the area of the kit buffer.
Its energy per transition is about eleven times larger, which is mostly the square of the
supply ratio (7.6) times the ratio of the loads (1.4).

The falling delay of ixw_clkdrv_x4 in run C5 is compared here with a hand calculation. The first stage charges
the output stage's gates, about four input capacitances (22.9 fF), with 2.26 µm of hv PMOS at
0.25 mA/µm, which gives 22.9 fF × 1.65 V / 0.565 mA = 67 ps, and the output stage discharges
the 91.3 fF load with 3.76 µm of hv NMOS at 0.53 mA/µm, which gives 76 ps. The sum of 143 ps is
29 % below the 202.4 ps of C5, as expected of a step-input estimate that ignores the input ramps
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

5. Runs
=======

The figures of this datasheet come from run C5 of doc/ci.rst, ``make test`` on two cores on
2026-12-19: the kit comparisons from its sign-off (bench kit_buf4 in signoff/ixw_compare.toml,
whose rows are stretch rows at the typical corner) and the Liberty figures from its
characterisation step, which the sign-off's rebuilt check found equal to the committed
``lib/*.lib``. Figures marked LEF come from no run. They are the SIZE of each macro in the
library's LEF abstracts and in the kit's sg13g2_stdcell LEF.
