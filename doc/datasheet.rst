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
ixw_dff_dice    Q = D at the rising edge of CLK, DICE latches   27.84 × 5.46   152.01
ixw_dff_fb      as ixw_dff_dice, with feedback transistors       36.48 × 5.46   199.18
ixw_tap         NWell and substrate ties, also the endcap       1.92 × 5.46    10.48
ixw_fill_1      filler                                          0.48 × 5.46    2.62
ixw_fill_2      filler                                          0.96 × 5.46    5.24
==============  ==============================================  =============  ==========

ixw-char writes lib/ixw_CORNER.lib at the three corners of the specification from the netlists
that the sign-off extracts. Inputs are straight rail-to-rail ramps whose 20 % to 80 % part lasts
the table's input transition, delays run from 50 % to 50 %, and output transitions from 20 % to
80 %, as the Liberty header states. Pin capacitance is the input's charge over the swing on the
fastest edge into the lightest load, and internal energy is the supply energy of each edge less
the load's CV² on the rising output. Leakage is the DC power of every input state, and for
ixw_dff_fb that of every held state as a write leaves it (section 3). The sign-off simulates
these entries again (check arcs), and in run C30 every compared entry passed.

No deck of ixw-char carries a node shunt. The clock-to-Q decks of a flip-flop start with the
supply and every node at 0 V, ramp the supply up in 0.5 ns and write the starting state with
their first clock edges, so the floating nodes of ixw_dff_fb need neither node sets nor a shunt.
The trials of the setup, hold and pulse searches start from a DC point with node sets (section
3), and where ngspice finds none at the fast corner it settles the circuit by its transient
fallback instead. In run C22 every deck at the fast corner ran without a shunt.

Setup, hold and the minimum pulse widths are searched for at the lightest load. A search
starts from the answer of its neighbour in the table, or from the last corner's answer scaled by
clock-to-Q, and steps away from it until the limit lies between a passing and a failing trial.
It then interpolates on a figure that is zero at the limit: the logarithm of clock-to-Q's growth
over its 10 % bound, or of the worst judged node's distance from its level over its band. Steps
follow regula falsi with the Illinois correction and fall back to bisection where a trial gives
no usable figure. A search stops once the limit lies within the last step of the 8-step
bisection that it replaced, its range over 256 (9.8 ps for setup and hold, 3.2 to 9.4 ps for a
pulse), and Liberty states the passing end. Every trial is the whole trial deck that the
bisection ran, but a trial judged on the output ends three settling times of the generous run
after its last clock edge. The trials of one kind, level and slew run in one ngspice session,
which loads the models and the netlist once, and the rows of each delay table do likewise.
Liberty states the longest pulse of each kind and clock slew, so a pulse search that passes at
the longest width found so far stops there, and ixw-char's pulse report gives it as an upper
bound.

The figures of ixw_clkdrv_x4 at the middle point of its tables (input transition 0.25 ns, load
0.06 pF) are given in the table below, from run C5. Its circuit and layout have not changed
since.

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
buffers that take separate master nodes. Q comes from a C-element of the slave's nodes B and Q,
which the write gates drive, and an inverter from the C-element's inner node qn. Clock-to-Q
therefore does not wait for A and C, and Q changes only when B and Q agree. The clock inverters
inside the cell have two unit fingers each. The cell is the reference for every hardening figure
of the library, and ixw_dff_fb shares its write path, clocking and output stage. The devices and
the reasons for their sizes are given in its schematic, and the storage nodes of both latches
are labelled in the layout and listed with their drain diffusions in its side file.

The pins of the cell are given in the table below.

=====  =========  ===========================================================
Pin    Direction  Use
=====  =========  ===========================================================
D      input      data, taken on the rising edge of CLK
CLK    input      clock, two inverter fingers inside the cell
Q      output     stored data
=====  =========  ===========================================================

The cell uses Metal2 for its inner wiring on horizontal tracks of 0.42 µm pitch, and its
abstract declares that Metal2 as obstruction. Of the 55 vertical Metal2 tracks inside the cell
(x = k × 0.48 µm) before the output C-element, 3 ran over the full height free of it, against
every track of sg13g2_dfrbp_1, which has no Metal2 (ixw_dff_fb: 3 of 73, run P7). Over each
signal pin a Via1, a Metal2 pad of 0.20 × 0.72 µm along Metal2's vertical direction, a Via2
and a Metal3 pad along Metal3 land clear of the cell's own metal and of the obstructions by the
layers' spacing, so the router can leave every pin upwards. The ctest pin_access checks this on
every library cell at each build, and the landing points are given in section 5.

A minimum clock pulse is judged in two ways, and Liberty states the longer. On the output, the
pulse must leave Q at the new level with clock-to-Q no more than 10 % longer than after a 2.5 ns
pulse. On the nodes, every node of the written latch must be within 10 % of the supply from its
rail 20 ns after the closing edge, and Q must be right after the next edge. ixw-char searches
both from 2.5 ns down (section 1), storing either level, and bench pulse_ratio of
signoff/ixw_cells.toml repeats the search at each corner for a 50 ps clock edge. The sign-off's
arcs check judges a pulse on the output alone, so the configuration declares this definition
under models.differs, the check does not compare the pulse widths, and bench pulse_ratio
stands in for it.

The Liberty figures of ixw_dff_dice are given in the table below. Setup, hold and the minimum
pulse widths are for 50 ps edges on D and CLK, clock-to-Q for a 0.25 ns clock edge into
0.05 pF, and the clock energy is the internal energy of one rising and one falling CLK edge
with Q steady. A setup or hold is the time at which clock-to-Q has grown by 10 %.

=================  ============  ===========  ============  ===========  ==========  ============  ========
Corner             Clock-to-Q    Setup        Hold          Pulse high   Pulse low   Clock         Leakage
                   r / f (ps)    r / f (ps)   r / f (ps)    (ps)         (ps)        energy (fJ)   (pW)
=================  ============  ===========  ============  ===========  ==========  ============  ========
typ_3p30V_25C      604 / 608     372 / 409    -179 / -189   238          448         593           9.6
slow_3p00V_125C    939 / 888     537 / 741    -231 / -370   400          807         482           1160
fast_3p60V_m40C    426 / 457     296 / 252    -146 / -102   162          283         730           33.1
=================  ============  ===========  ============  ===========  ==========  ============  ========

For ixw_dff_dice both pulse criteria give nearly the same width, and the output sets the longer
one. Pin capacitance at the typical corner is 5.9 fF on D and 12.7 fF on CLK.

ixw_dff_dice is compared with sg13g2_dfrbp_1, the kit's flip-flop, in the table below. The
clock-to-Q figures come from bench clk_to_q of signoff/ixw_cells.toml, in which each cell sees a
clock edge of 100 ps from 20 % to 80 % of its own supply and drives the D pins of four copies of
itself, both at the typical corner. ixw_dff_dice runs at 3.3 V and the kit cell at its typical
1.2 V. The other figures of the kit cell come from its typical Liberty
(sg13g2_stdcell_typ_1p20V_25C) at its first index, an 18.6 ps edge, and ours at 50 ps.

===========================  =============  ===============  =======  =================
Quantity                     ixw_dff_dice   sg13g2_dfrbp_1   Ratio    Source
===========================  =============  ===============  =======  =================
Transistors                  44             34               1.29     schematics
Area (µm²)                   152.01         52.62            2.89     LEF
Clock-to-Q, Q rising (ps)    472.3          209.6            2.25     C30, clk_to_q
Clock-to-Q, Q falling (ps)   465.1          208.0            2.24     C30, clk_to_q
Setup, D rising (ps)         372            112              3.3      Liberty
Hold, D rising (ps)          -179           -56              --       Liberty
Clock energy, rise + fall    593 fJ         31.8 fJ          18.6     Liberty
Leakage (pW)                 9.6            567              0.017    Liberty
===========================  =============  ===============  =======  =================

The thick-oxide cell is about three times larger and 2.2 times as slow from clock to Q as the
kit's thin-oxide flip-flop, and it draws nineteen times its clock energy, mostly the square of the
supply ratio and its two-finger clock inverters. It leaks sixty times less. The spec row
dff_dice_clk_to_q holds the slower clock-to-Q edge of ixw_dff_dice under 1.2 ns at every
corner. In run C30 it was 472.3 ps at the typical, 741.7 ps at the slow and 348.6 ps at the
fast corner.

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
typ_3p30V_25C      638 / 644     527 / 594    -228 / -217   996          1024        682           9.7
slow_3p00V_125C    1004 / 937    806 / 977    -293 / -439   1520         1530        555           1192
fast_3p60V_m40C    448 / 485     397 / 369    -184 / -116   697          725         837           30.2
=================  ============  ===========  ============  ===========  ==========  ============  ========

Because Q is taken from a node that the write gates drive, clock-to-Q of ixw_dff_fb no longer
waits for its slow node A. The spec row dff_fb_clk_to_q_ratio holds its slower edge in bench
clk_to_q within 1.10 times that of ixw_dff_dice at every corner. The ratios in run C30 are given
in the table below.

=================  =================  =================  =====
Corner             ixw_dff_dice (ps)  ixw_dff_fb (ps)    Ratio
                   rise / fall        rise / fall
=================  =================  =================  =====
typ_3p30V_25C      472.3 / 465.1      504.6 / 499.0      1.068
slow_3p00V_125C    741.7 / 683.5      805.8 / 732.1      1.086
fast_3p60V_m40C    333.0 / 348.6      352.3 / 374.8      1.075
=================  =================  =================  =====

The minimum pulses of ixw_dff_fb are set by the nodes. Its feedback devices pass a low only to
about the threshold of their PMOS and a high only to about a threshold below the supply, and
after a short pulse the floating nodes are left further from those levels, since a node behind
one pass device approaches its level slowly near the device's threshold. The widths by each
criterion, from bench pulse_ratio with a 50 ps clock edge in run C30, are given in the table
below.

=================  ======  ==========================  ==========================
Corner             Pulse   ixw_dff_dice (ps)           ixw_dff_fb (ps)
                           output / nodes              output / nodes
=================  ======  ==========================  ==========================
typ_3p30V_25C      high    248 / 238                   342 / 992
typ_3p30V_25C      low     455 / 398                   521 / 1011
slow_3p00V_125C    high    398 / 380                   559 / 1492
slow_3p00V_125C    low     813 / 709                   926 / 1520
=================  ======  ==========================  ==========================

The bench starts each trial from a supply ramp and ixw-char from a DC point. At the typical and
slow corners their widths judged on the nodes agree within 30 ps, three steps of the bisection.
Judged on the output, ixw-char gave ixw_dff_fb's clock-low pulse up to 100 ps longer in run C6
(625 ps at the typical corner), because its master starts more settled. The
spec rows dff_fb_pulse_high_ratio and dff_fb_pulse_low_ratio ask for at most 1.5 times the
pulses of ixw_dff_dice. Over the three corners the clock-high pulse is 3.7 to 4.3 times and the
clock-low pulse 1.9 to 2.5 times in run C30, so both rows stand in signoff/pending. The level that a
floating node is held to is its level 20 ns after a 2.5 ns pulse. That level is itself still
moving, so a longer reference pulse would lengthen the stated pulses of ixw_dff_fb further.
Feedback devices two and three times as wide shortened the typical clock-high pulse by only 7
and 10 % (run P4), and they load B, Q and the clocks more.

Its setup depends on how long the master has been open before D changes, because the passed
nodes of the open master approach their levels slowly. Every trial of ixw-char's searches
starts from a DC point, which stands for a long clock-low phase, and gives the longer setup. At
the typical corner, with D edges of 0.25 ns, storing a 0 needs 682 ps from there, against
594 ps where the master has been open for about 6 ns after a supply ramp (run P4). At the fast
corner ngspice reaches that DC point only through its transient fallback, which settles the
circuit for 10 µs before the trial starts.

The held states of ixw_dff_fb are not DC states, because BL, BR, QL and QR float. Its leakage
is therefore taken in each held state with the floating nodes of the holding latch fixed at the
levels that a write leaves them, a level kicked past a rail by the closing edge being held at
the rail, and the currents that fix them are not counted. The open latch drives its own passed
nodes. At the fast corner ngspice finds no DC operating point for four of the eight states,
because there the open latch's nodes behind an NMOS pass device are nearly floating too. Liberty
gives no leakage for them and names them in a comment, and the leakage above is the mean of the
other four.

ixw_dff_fb needs its clock, because BL, BR, QL and QR drift by leakage while a latch holds.
Bench retention finds, for each floating node and stored level, the time until the transistor
that it drives no longer restores its storage node ("Retention of ixw_dff_fb", section 2). The
shortest is that of BL holding a low in the master, which holds while CLK is high, just ahead of
QL holding a low in the slave, which holds while CLK is low. The hold times of run C30 at 125 °C
and the clock limits that follow are given in the table below.

==============================================  ==============  ==================
Quantity                                        Value           Source
==============================================  ==============  ==================
Shortest hold time, integral, slow corner       1,955 µs        run C30, mBL low
Same node, transient of the whole cell          1,572 µs        run C30
Stated hold time at 125 °C                      0.8 ms          row dff_fb_retention
Margin                                          4               this section
Longest clock-high or clock-low time            200 µs          hold over margin
Minimum clock frequency, 50 % duty              2.5 kHz         one over 400 µs
==============================================  ==============  ==================

The margin of 4 covers the factor of 1.5 that row dff_fb_retention_second allows between the
transient and the integral, and leaves more than a factor of 2.5 for spread between devices,
which no bench of this release simulates. At −40 °C no floating node reaches its end point.
With the clock stopped longer than 200 µs at 125 °C the cell keeps its bit, because A and C
then rest by leakage within 10 mV of their rails, but a strike on A or C is no longer restored.

Both flip-flops take Q from a C-element of the slave's B and Q and an inverter from its inner
node qn, which has no keeper ("ixel-weave design review", DR-25 and DR-26). Against the two
inverters from the slave's node Q that they had before, the stage adds two transistors and two
sites to each cell, and bench clk_to_q gives each edge 62 to 68 ps more at the typical corner
and 103 to 110 ps more at the slow one (runs C29 and C30). The clock energy is unchanged, since
qn does not move while Q is steady.

Bench powerup ramps the supply from 0 V in 10 µs, with D low and CLK low or high, while the
slave's B and Q are held at opposite rails through 100 Ω, and lets them go 1 µs after the ramp.
While they are held, qn sits at 54 to 55 % of the supply at each corner. Once they are let go,
the latch brings B and Q together, and 1 µs later every output of the eight cases is within
4 × 10⁻⁶ % of the supply from a rail (run C30). Rows dff_fb_powerup_rail and
dff_dice_powerup_rail hold this distance under 10 %. With the supply ramped and nothing held,
B and Q came up equal in every case of probe P11.

Bench cstage_hold strikes each of the four gate-node pairs of ixw_dff_fb's slave in the state
where the gated device holds its node, with 20 fC on each node, and then keeps CLK low for
400 µs, twice the longest clock phase above, with D unlike the stored bit, at 125 °C. The
results of run C30 are given in the table below. ixw_dff_dice has no floating node, so no
strike leaves its B and Q apart, and the bench does not run it.

=================  ================  ===============  ====================  =================
Corner at 125 °C   qn from its rail  Output, 400 µs   B − Q at 400 µs       qn after 200 fC
=================  ================  ===============  ====================  =================
typ_3p30V_25C      0.025 mV          kept             rejoined              moved, bit lost
slow_3p00V_125C    0.180 mV          kept             7 % of the supply     28 mV, kept
fast_3p60V_m40C    0.003 mV          kept             rejoined              moved, bit lost
=================  ================  ===============  ====================  =================

After 20 fC the latch rejoins B and Q within the hold at the typical and fast processes. At the
slow one they stay apart, and qn holds by leakage within 0.18 mV of its rail. After 200 fC the
slow corner still keeps the bit, but at the typical and fast processes the output turns to D's
level, after 54 to 67 µs at the fast one and after about 210 µs at the typical one. At the fast
process 100 fC on each node is enough, and 50 fC is not (probe P11).
The contested node and the floating one drift towards D through the slave's off write gates
until both stacks of the C-element conduct, so the bit is lost in the latch and not on qn. Row
release1:study:hold_after_strike of signoff/pending holds this case.

ixw-strike strikes qn itself in both stored values at the typical and slow corners, with the
double exponential of cells/ixw_strikes.txt (20 ps rise, 200 ps fall). In neither cell does a
strike up to the ceiling of 1,200 fC leave the output wrong 20 ns later, and qn is back within
10 % of the supply from its rail 0.94 to 1.21 ns after the strike (benches strike_fb and
strike_dice, run C30). At such charges qn swings several volts past the rails, because the
ideal current source meets little clamping in the hv junction models.

The least charge that loses the bit of each cell is given in the table below, over every
physical row of "Critical charge of the flip-flops" (run P14). The least figure of ixw_dff_fb is
that of its gate-node pairs, where A is left floating between its rails, and without those pairs
it is 129 fC after a write.

==============  ===============  ===============
Corner          ixw_dff_fb (fC)  ixw_dff_dice (fC)
==============  ===============  ===============
typical         11               54
slow            10               40
==============  ===============  ===============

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

5. Pin access and test block
============================

A Via1, a vertical Metal2 pad of 0.20 × 0.72 µm, a Via2 and a horizontal Metal3 pad land over
every signal pin of the library, clear of the cell's own Metal2 and Metal3 and of its
obstructions by 0.21 µm. The ctest pin_access finds the first such point on each pin, given in
the table below for the views of run C30. On the views of commit 57ce47b the CLK pins of both
flip-flops and the outputs of both tie cells had none. The counts of free vertical Metal2 tracks
are those of run P7, on the views of commit 5708a48, before the output C-element widened both
flip-flops by two sites, and they were not counted again.

===============  =====  ==================  =======================================
Cell             Pin    Stack at (µm)       Vertical Metal2 tracks free inside
===============  =====  ==================  =======================================
ixw_clkdrv_x4    A      0.935, 1.245        11 of 11
ixw_clkdrv_x4    X      2.445, 2.015
ixw_dff_dice     D      0.935, 1.495        3 of 55
ixw_dff_dice     CLK    12.465, 0.600
ixw_dff_dice     Q      27.345, 0.585
ixw_dff_fb       D      0.935, 1.495        3 of 73
ixw_dff_fb       CLK    17.265, 0.600
ixw_dff_fb       Q      35.985, 0.585
ixw_tiehi        HI     1.415, 4.015        3 of 3
ixw_tielo        LO     1.415, 0.725        3 of 3
===============  =====  ==================  =======================================

The test block of the "ixw row template datasheet", section 8, holds a 64-bit shift register of ixw_dff_fb
and one of ixw_dff_dice, ties and a clock tree that OpenROAD's clock_tree_synthesis builds from
ixw_clkdrv_x4 alone. Its figures in run C30 (step block, on six threads) are given in the table
below. The clock figures use the typical Liberty and the parasitics of the placement.

=========================================  ===============================================
Quantity                                   Value
=========================================  ===============================================
Rows                                       8 of 1,494 sites (717.12 µm)
Utilisation, taps and endcaps counted      80.35 %
Bound for the placed cells                 87.32 %, at 1,368 sites a row
Utilisation of the row cells alone         75.13 %
Clock drivers from CTS                     25 in the tree, 8 dummy loads, 128 sinks
Insertion delay, rising / falling clock    0.595 to 0.651 ns / 0.607 to 0.668 ns
Clock skew, rising / falling clock         0.056 ns / 0.061 ns
Wire length                                9,550 µm: Metal2 492, Metal3 6,680, Metal4 2,377
Vias                                       1,197
Detailed route                             46 violations after iteration 0, none after
                                           iteration 1
OpenROAD wall time                         18.8 s on 6 threads
Routed check                               DRC, LU.a and LU.b included, and LVS pass
=========================================  ===============================================

The block sits 6.97 points under its bound. The flow plans one flip-flop place more in each row
than the bound, because ixw_dff_fb fills 76 of a segment's 80 sites and the detailed placer
could not legalise the last two of them without it. Of the markers after the first
detailed-route iteration, 43 lie on Metal3, 24 of them against the Metal3 clock wiring of
ixw_dff_fb, 2 on Metal2 and 1 on Metal4. The router clears them all in the second iteration.

6. Runs
=======

The figures of this datasheet come from the runs of "ixw CI and budget", section 1. Those of
ixw_clkdrv_x4 and the tie cells, and the kit comparison of section 4 (bench kit_buf4 in
signoff/ixw_compare.toml, whose rows are stretch rows at the typical corner), come from run C5
of 2026-12-19. Those of both flip-flops come from run C30 of 2026-12-20, ``.ci/run`` on a clean
clone of commit c191a61: the Liberty figures from its characterisation step, which the
sign-off's rebuilt check found equal to the committed ``lib/*.lib``, and the bench figures from
its sign-off. Figures that name C22 or C29 are from the flip-flops before the output C-element.
A figure that names C6 is from the layout before the latch order changed for the pair spacing
("Drain spacing of the flip-flops", section 6). Run P4 is a set of probes on the schematic and
extracted netlists, and the transistor counts are those of the schematics. Figures marked LEF
come from no run. They are the SIZE of each macro in the library's LEF abstracts and in the
kit's sg13g2_stdcell LEF.
