..
   ==========================================================================
   spacing.rst
   Drain spacing of the flip-flops' sensitive pairs
   ==========================================================================

=====================================
Drain spacing of the flip-flops
=====================================

A DICE latch keeps its bit when one node is struck, and loses it when one ion reaches the off
drains of two nodes that hold the same level. ixw_dff_fb and ixw_dff_dice are therefore drawn
so that the drains of every sensitive pair lie at least the pair spacing apart, and ixw-check
measures that distance on the GDS of each cell. The figures below come from run S1 unless
another run is named. S1 is the benches spacing_fb and spacing_dice of
``signoff sim signoff/ixw_cells.toml`` on the tree of commit 1ee0a58, and CI runs the same
benches in ``signoff run``. The runs are listed in doc/ci.rst.

1. Pair spacing
===============

The pair spacing is 2.8 µm, measured edge to edge between the drain diffusions of the two nodes
of a pair.

"DICE-based test structure to measure the strength of charge sharing effect" found on a 65 nm
bulk process, by TCAD for ions of 10 to 30 MeV·cm²/mg and on a heavy-ion test chip, that no
strike upsets a DICE flip-flop whose sensitive transistors are 2.0 µm apart, and it takes half
of that, 1.0 µm, as the reach of one ion (Sections 2.1, 2.2 and 3). Its TCAD track has a 1/e radius of 0.1 µm
(Section 2.1). The track of a galactic cosmic ray can be 0.5 µm wide in radius ("Study of
Single-Event Effects on Digital Systems", Section 2.1), which adds 0.4 µm to the reach. The
library is meant for space, so the reach is taken as 1.4 µm and the pair spacing as twice that.

A 130 nm bulk process does not collect charge over a shorter distance than a 65 nm one. At
130 nm a PMOS neighbour at 0.9 µm still shares half of the charge that it shares at 0.18 µm
(the same thesis, Section 1.2). The figure is therefore an estimate for SG13G2 and not a
measurement of it, and the 2.0 µm of the 65 nm test chip is context rather than a pass mark.
The spacing-sweep array of bits planned after Release 3 is the way to measure the figure on
this process.

The thesis's two pairs pair an NMOS drain with a PMOS drain across the well boundary. They are
held to the same spacing, because a strike near the boundary reaches both wells and the thesis
names the separation of these pairs as the remedy (Section 3.3.3).

2. Sensitive pairs
==================

The pairs are listed in cells/ixw_pairs.txt with the source of each. The well of a pair is the
well of the drains that a strike must reach: a pair that holds low is raised through off PMOS
drains in the NWell, and a pair that holds high is pulled down through off NMOS drains in the
substrate. The pairs of each latch (m for the master, s for the slave) are given in the table
below.

=================  =============  ============  ===================================================================
Pair               Wells          Cells         Source
=================  =============  ============  ===================================================================
[A, C]             both           both          alternate DICE nodes, "DICE-based test structure to measure the
                                                strength of charge sharing effect", Section 2.1
[B, Q]             both           both          the same; in ixw_dff_fb one well loses the bit below the ceiling
                                                ("Critical charge of the flip-flops", section 3) and the other
                                                is kept as its mirror
[BL, A]            NWell, PWell   ixw_dff_fb    the thesis's sensitive pair with A high, Section 3.3.3
[BR, C]            PWell, NWell   ixw_dff_fb    the thesis's sensitive pair with C low, Section 3.3.3
[QR, A]            PWell, NWell   ixw_dff_fb    mirror of [BR, C] with A low, loses the bit at 10 to 12 fC
[QL, C]            NWell, PWell   ixw_dff_fb    mirror of [BL, A] with C high, loses the bit at 10 to 12 fC
[BL, QL]           NWell          ixw_dff_fb    feedback nodes of B and Q, lose the bit at 415 to 494 fC
[BR, QR]           PWell          ixw_dff_fb    feedback nodes of B and Q, lose the bit at 199 to 397 fC
=================  =============  ============  ===================================================================

The charges are those of "Critical charge of the flip-flops" (run P14). Every pair of ixw_dff_fb
that loses the bit below the ceiling of 1,200 fC is listed, and so are the DICE pairs of
ixw_dff_dice, which all lose it between 40 and 84 fC.

3. Measurement
==============

ixw-check (src/check) reads the GDS with its own reader and shares no code with ixw-cells. It
flattens the cell, splits Activ by GatPoly into diffusion pieces and joins nets through Cont,
GatPoly, Metal1, Via1, Metal2, Via2 and Metal3 from the labels on Metal1. A piece inside NWell
is an NWell drain and a piece outside it a substrate drain. For each pair it prints the
shortest Euclidean distance between the drains of the two nets in their wells, and for every
drain of a listed net its distance from the cell's bottom and top edges, taken from the
prBoundary.

Before it measures, ixw-check confirms from the netlist that the sign-off extracts that each
listed net is the drain or source of a device of its well's polarity, so the labels that it
follows are nets of the extracted circuit. A missing, truncated or garbled GDS or netlist, an
unknown label and a listed net without a drain in its well stop it with an error.

The ctest spacing_second measures three pairs again with KLayout's own net extraction and
separation check (tests/unit/spacing_second.py) on the same GDS, and the two must agree to the
manufacturing grid of 5 nm. In run S2 they agreed within 0.5 nm, on the closest pair of each
cell and on [BR, C] of the slave of ixw_dff_fb, whose distance is a diagonal. KLayout rounds
that diagonal to the database unit of 1 nm.

4. Results
==========

The distances of every pair are given in the table below, from run S1 for the pairs listed then
and from run C35 for the four pairs that the critical-charge study added. The spec rows
dff_fb_pair_spacing and dff_dice_pair_spacing hold every pair of their cell to the pair spacing,
except [QR, A] of ixw_dff_fb. ixw-check prints each pair's distance as its own figure as well,
and its option ``--own`` leaves a pair out of the least distance, so that the drawn miss of
[QR, A] has rows of its own, dff_fb_spacing_mqr_ma and dff_fb_spacing_sqr_sa, and the row that
the fault close_drains breaks still passes on the healthy cell.

==========  ====================  =================  =================
Latch       Pair (wells)          ixw_dff_fb (µm)    ixw_dff_dice (µm)
==========  ====================  =================  =================
master      [A, C] NWell          3.410              3.410
master      [A, C] PWell          3.435              3.435
master      [B, Q] NWell          3.280              3.280
master      [B, Q] PWell          3.330              3.330
master      [BL, A] NWell, PWell  7.380              --
master      [BR, C] PWell, NWell  3.629              --
master      [QR, A] PWell, NWell  1.405              --
master      [QL, C] NWell, PWell  4.668              --
master      [BL, QL] NWell        8.340              --
master      [BR, QR] PWell        8.340              --
slave       [A, C] NWell          3.410              3.410
slave       [A, C] PWell          3.435              3.435
slave       [B, Q] NWell          3.280              3.280
slave       [B, Q] PWell          3.330              3.330
slave       [BL, A] NWell, PWell  7.380              --
slave       [BR, C] PWell, NWell  3.629              --
slave       [QR, A] PWell, NWell  1.405              --
slave       [QL, C] NWell, PWell  4.668              --
slave       [BL, QL] NWell        8.340              --
slave       [BR, QR] PWell        8.340              --
==========  ====================  =================  =================

[QR, A] lies 0.66 µm along the row and 1.24 µm across the well boundary, 1.40 µm in all, because
Q's feedback device sits beside A. It misses the pair spacing by 1.40 µm, and both latches' rows
stand in signoff/pending. Every other pair keeps at least 3.280 µm, [B, Q] in the NWell, 0.48 µm
above the pair spacing.

5. Distance from the rails
==========================

In a block, flipped rows share their rails, so the drains of two flip-flops in neighbouring
rows face each other across the rail (DR-09). Every drain of a listed net is given in the table
below with its distance from the cell's ground edge (bottom) and supply edge (top), from run
S1. The master and the slave give the same figures. A drain that two devices share is one
diffusion and one row.

============  ====  =====  ============================  ===========  ===========
Cell          Net   Well   Devices on the drain          Ground (µm)  Supply (µm)
============  ====  =====  ============================  ===========  ===========
ixw_dff_dice  A     PWell  DICE pull-down                1.04         4.12
ixw_dff_dice  A     NWell  DICE pull-up                  2.58         2.38
ixw_dff_dice  C     PWell  DICE pull-down                1.04         4.12
ixw_dff_dice  C     NWell  DICE pull-up                  2.58         2.38
ixw_dff_dice  B     PWell  write gate, DICE pull-down    0.40         4.12
ixw_dff_dice  B     NWell  write gate, DICE pull-up      2.58         0.62
ixw_dff_dice  Q     PWell  write gate, DICE pull-down    0.40         4.12
ixw_dff_dice  Q     NWell  write gate, DICE pull-up      2.58         0.62
ixw_dff_fb    A     PWell  DICE pull-down                1.04         4.12
ixw_dff_fb    A     NWell  DICE pull-up                  2.58         2.38
ixw_dff_fb    C     PWell  DICE pull-down                1.04         4.12
ixw_dff_fb    C     NWell  DICE pull-up                  2.58         2.38
ixw_dff_fb    B     PWell  feedback N23                  1.04         4.12
ixw_dff_fb    B     PWell  write gate, DICE pull-down    0.40         4.12
ixw_dff_fb    B     NWell  feedback P12                  2.58         2.38
ixw_dff_fb    B     NWell  write gate, DICE pull-up      2.58         0.62
ixw_dff_fb    Q     PWell  write gate, DICE pull-down    0.40         4.12
ixw_dff_fb    Q     PWell  feedback N41                  1.04         4.12
ixw_dff_fb    Q     NWell  write gate, DICE pull-up      2.58         0.62
ixw_dff_fb    Q     NWell  feedback P34                  2.58         2.38
ixw_dff_fb    BL    NWell  feedback P12                  2.58         2.38
ixw_dff_fb    BR    PWell  feedback N23                  1.04         4.12
============  ====  =====  ============================  ===========  ===========

NWell drains face the supply edge and substrate drains the ground edge. The drains that the
wide write gates share reach the edge of their device region, 0.40 µm from the ground edge
and 0.62 µm from the supply edge. Two flip-flops in rows that share VSS therefore have
same-well drains 0.80 µm apart across the rail, and across VDD 1.24 µm, both below the pair
spacing. The bank of Release 3 must separate bit rows by rows of non-sensitive cells where two
bits would face each other, and its checker must measure pairs across rails. The benches print
the least of these distances as rail_distance_um, 0.40 µm in both cells in run S1.

6. Layout
=========

Each latch is one run of devices along the row. In ixw_dff_dice, B's write gate and DICE
device sit at the left end of a latch, then C, Q's write gate and DICE device, and A at the
right end. ixw_dff_fb takes the mirror order and puts its feedback devices at both ends, Q's
at the left and B's at the right. In both cells the drains of every pair then listed are four
gate pitches (3.84 µm between centres) or more apart, and each NMOS gate net spans at most two others, which
the two low Metal2 tracks that the clocks leave free can carry.

Before this order, ixw-check measured [B, Q] of the master at 1.360 µm in both cells, the write
gates of B and Q then sharing their input, and [BR, C] at 1.958 µm in ixw_dff_fb (run S0, on
the views of commit 8f89b89). The new order costs ixw_dff_fb two sites, from 34.56 to 35.52 µm
wide, and leaves ixw_dff_dice at 26.88 µm. The output C-element later added two sites to each
cell, for 36.48 and 27.84 µm.

The order of ixw_dff_fb was chosen among the 60 orders of its latch that meet the spacing in
12 columns and leave the low tracks routable, by the share of the clock in the wiring
capacitance of BL and QL, which sets the kick of the closing edge on them (run S3). It is 0.14
for sBL and mBL and at most 0.04 for sQL and mQL, against 0.25 and 0.19 for sBL and mBL before.
The first order tried, the dice order with B's feedback device at its left end and Q's between
Q's write gate and DICE device, gave 0.29 for sBL, and its shortest hold at 125 °C fell to
796 µs at the slow corner (run R2), below the 800 µs that the datasheet states. The floating
nodes of the chosen order start their hold further from their end points, and the shortest hold
time at 125 °C at the slow corner grew from 1,182 µs (sBL, run R1) to 1,932 µs (sQL, run C22),
as "Retention of ixw_dff_fb", section 3, gives in full.

The fault close_drains (tests/faults/close_drains.patch) draws Q's DICE device beside B's in
ixw_dff_fb. In the sign-off of run C22 it was planted in a copy, [B, Q] measured 0.660 µm
there, and dff_fb_pair_spacing failed, so the fault was caught.
