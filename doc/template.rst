..
   ==========================================================================
   template.rst
   Row template of the ixw thick-oxide library
   ==========================================================================

============================
ixw row template datasheet
============================

Every ixw cell is drawn by ixw-cells on one row template. The numbers below are read by the
generator from cells/ixw_template.txt, which is the only place they are set, and the generator
refuses a template that breaks one of the rules named beside them. All devices are
sg13_hv_nmos and sg13_hv_pmos under ThickGateOx, so the 3.3 V rules of the SG13G2 layout rules
apply throughout and the DigiBnd relaxations are not used.

1. Site and tracks
==================

The site and the routing grid are given in the table below. Lengths are in µm from the cell's
lower left corner.

=======================  ==========================  ==============================================
Item                     Value                       Source of the number
=======================  ==========================  ==============================================
Site                     ixw_hvsite, SYMMETRY Y      lef/ixw_site.lef
Site width               0.48                        one Metal2 pitch of the kit's technology LEF
Row height               5.46 (13 tracks of 0.42)    section 3, the DICE-fb core drawing
Metal1 tracks            horizontal, y = k × 0.42    kit technology LEF, offset 0
Metal2 tracks            vertical, x = k × 0.48      kit technology LEF, offset 0
Rails                    Metal1, 0.44 wide,          VDD on the top edge, VSS on the bottom edge,
                         centred on the cell edge    shared by abutting and flipped rows
Signal pins              Metal1 at x = k × 0.48,     router access from Metal2
                         covering two Metal1 tracks
Metal2 in cells          none but flip-flops' inner  kept for routing and the bank's mesh; a
                         tracks, declared as OBS     flip-flop uses tracks at y = 0.60, 1.02, 1.56,
                                                     2.04 and 2.46 to 4.56 in steps of 0.42
Metal3 in cells          none but the local clocks   ixw_dff_fb has a clock gate on each side of
                         of ixw_dff_fb, as OBS       every latch, more than its Metal2 tracks hold
Cell widths              whole sites                 the outline is drawn on prBoundary (189/4)
=======================  ==========================  ==============================================

2. Layers at the cell boundary
==============================

Wells, implants and thick oxide are drawn to the cell edges, so that they merge with the
neighbour in a row and across the shared rail of a flipped row. The vertical stack of a cell is
given in the table below.

=============================  ================  =============================================
Region                         y (µm)            Rule that sets it
=============================  ================  =============================================
ThickGateOx                    0 to 5.46         whole outline; merges across abutment (TGO.e, TGO.f)
NMOS diffusion                 0.34 to 1.34      TGO.c: 0.34 of ThickGateOx beyond a gate
N to P gap                     1.34 to 2.58      1.24 = NW.d1 + NW.c1 (0.62 each)
NWell                          1.96 to 5.46      full width; NW.d1 below, NW.c1 above
pSD                            1.96 to 5.46      full width; pSD.j1 and pSD.i1 (0.40 from gates)
PMOS diffusion                 2.58 to 4.84      NW.c1: 0.62 of NWell above, to the cell edge
Gate contact rows (centres)    1.56 and 2.04     Cnt.e: 0.14 from diffusion; 0.48 apart, as Metal2 tracks
=============================  ================  =============================================

The tallest unfolded NMOS is 1.00 µm and the tallest unfolded PMOS 2.26 µm. Gates are 0.45 µm
(NMOS, Gat.a3) and 0.40 µm (PMOS, Gat.a4) long, and source and drain columns sit on a 0.96 µm
pitch, two sites, with the first column 0.48 µm from the left edge. A gate is then at least
0.73 µm from the cell edge, so a neighbour's pSD never comes within pSD.j1 of it. ixw_tap carries the
same pSD over its well half, with a window 0.03 µm (pSD.d1) around its N+ well tie. Without the
window's frame, the pSD of two flipped rows met at a single corner across the shared rail, which
the kit's deck flagged as pSD.a and pSD.b in an earlier build of the routed block (section 5). Drain columns keep their
Metal1 0.22 µm (M1.e) from the rails, and a short column is lengthened towards the gap to meet
M1.d.

The upper gate contact row was first set at 2.10 µm. It was moved to 2.04 µm with
ixw_dff_dice, so that both contact rows lie on that cell's inner Metal2 tracks, 0.48 µm apart,
and every cell was rebuilt and characterised again with it.

3. DICE-fb latch core drawing
=============================

Before the row height was fixed, the device columns of one DICE-fb latch were drawn by the same
generator as cell ixw_tpl_dicefb, at the first-cut sizes of the table below. It is a drawing for
the template and not a library cell, and its devices are not wired to each other.

==========================  ====================  ==========  ==========
Devices                     Kind                  W (µm)      L (µm)
==========================  ====================  ==========  ==========
N1, N2, N3, N4              DICE pull-down        1.00        0.45
P1, P2, P3, P4              DICE pull-up          2.10        0.40
N23, N41                    feedback              0.50        0.45
P12, P34                    feedback              1.00        0.40
==========================  ====================  ==========  ==========

Every device fits its region of a 13-track row unfolded, and the generator stops with "must be
folded" where a device is taller than its region. At 12 tracks (5.04 µm) the same stack leaves
2.84 µm for NMOS and PMOS together, so the DICE pairs of 1.00 and 2.10 µm would have to be
folded and the cell would grow in width. At 14 tracks the extra 0.42 µm holds no further device
at these sizes. The drawing is 18.24 µm wide with every device on its own diffusion, and the
kit's DRC deck found no violation in it with a tap at each end (run P1 of doc/ci.rst).

4. Sensitive drains and the rails
=================================

A drain diffusion lies at least 0.34 µm above the ground edge (NMOS) and at least 0.62 µm below
the supply edge (PMOS). Two cells facing each other across a shared rail therefore have
same-well drains at least 0.68 µm apart across VSS and 1.24 µm apart across VDD, which is below
the pair spacing of 2.8 µm ("Drain spacing of the flip-flops", section 1). The bank must
separate bit rows by rows of non-sensitive cells wherever that happens, and each cell's side
file (build/cells/CELL.json) records every sensitive drain with its distance from both rails.
The latch core drawing records its twelve drains the same way. Devices sit against the gap
rather than the rails, so narrow drains stay far from them. In both flip-flops the storage
drains nearest a rail are those of B and Q, which the wide write gates share, at 0.40 µm from
the ground edge and 0.62 µm from the supply edge, and the drains of A and C lie 1.04 µm and
2.38 µm from them. ixw-check measures the same distances from the GDS (benches spacing_fb and
spacing_dice).

5. Tap policy
=============

Row cells are tapless. ixw_tap (four sites, 1.92 µm) holds an N+ tie in NWell and a pSD tie in
the substrate, each 0.68 µm wide and 0.64 µm tall, centred in the cell. The well tie spans y =
4.20 to 4.84 and the substrate tie y = 0.34 to 0.98. Each device region keeps NW.e1 and NW.f1
(0.62 µm) to the tie of the other kind.

LU.a and LU.b allow 20 µm from any diffusion to a tie of its well. The farthest PMOS diffusion
lies 4.20 − 2.58 = 1.62 µm below the well tie's lower edge, so along the row it may lie
√(20² − 1.62²) = 19.934 µm beyond the tie's edge. Between two taps the worst point is midway
between their ties, and the ties are one pitch less their own width apart, so the largest
pitch from tap edge to tap edge is 2 × 19.934 + 0.68 = 40.549 µm. The NMOS side rises only
1.34 − 0.98 = 0.36 µm above its tie and allows 40.67 µm, so the PMOS side binds. The tap pitch
is 40.32 µm, the largest whole number of sites (84) under that figure. ixw-cells repeats this
arithmetic and refuses a template whose tap_pitch exceeds it, and the unit tests hold the
figure to the hand calculation above.

OpenROAD's tapcell places taps in a checkerboard. Each row receives a tap every two tapcell
distances, with neighbouring rows offset by one distance, and the first tap of a row can lie up
to two distances from the row's start. The distance handed to tapcell is therefore half the
pitch, 20.16 µm (42 sites), and ixw_tap is also given as the endcap, so that the row ends are
tied. No diffusion is then more than one pitch of ties away from a tie in its own row. The
block flow and the planner use these two numbers (tap_pitch and tapcell_distance of the
template). A tighter pitch may be chosen for latch-up margin, never a looser one.

In the bottom and top rows of a core, tapcell places a tap every distance, rounded down to
whole taps (19.20 µm), as if those rows could not be tied from their own taps alone. The
template's pitch ties every row by its own taps, so the block flow removes tapcell's taps from
those two rows and places them again with the pitch and offset of the inner rows of the same
orientation. The shorter pitch was not needed by the kit's LU.a and LU.b, which find no
violation in the block without it (section 8). It cut those rows into segments of 17.28 µm,
which hold no flip-flop, and in the former block of 120.96 µm rows its last tap began
3.84 µm before the right endcap.

The kit's LU.a and LU.b rules on the routed block check these figures. Without its interior
taps an earlier block failed both (run B2), so the rows rely on the taps. The deck is looser
than the rules' text, however. LU.a grows each NWell tie by 20 µm inside its NWell, which two
rows facing each other across VDD share, and LU.b flags an N+ diffusion only where no part of
it lies within 20 µm of a substrate tie. The pitch is therefore derived from the rules' text
for each row on its own, and the deck is not relied on to find a single missing tap.

6. ThickGateOx opening over an antenna diode
============================================

The template's one exception to a ThickGateOx outline is an opening over a dantenna diode,
because the kit's extraction rules recognise the diode only outside ThickGateOx. The probe cell
ixw_probe_dantenna holds a 0.78 × 0.78 µm N+ diode marked with Recog.diode (99/31), an opening
in ThickGateOx of 1.32 × 1.32 µm (0.27 µm beyond the diffusion, TGO.a and TGO.b, and wider than
TGO.e), and a pSD substrate tie under ThickGateOx. The results of the probe runs are given in
the table below.

====  ==========================================  =================================================
Run   Command                                     Result
====  ==========================================  =================================================
P1    make probe (signoff run signoff/ixw_probe   drc: no violation in ixw_probe_dantenna,
      .toml --only drc)                           ixw_tpl_dicefb or ixw_tap
P2    make probe (signoff extract                 ``X0 VSS A dantenna l=0.78u w=0.78u``, matched to
      signoff/ixw_probe.toml ixw_probe_dantenna)  the probe's schematic
====  ==========================================  =================================================

Both runs are part of every CI run (step probe in doc/ci.rst), so the opening is confirmed on
each change of the generator. The opening is drawn by the generator that will draw ixw_antenna.

7. Utilisation bound
====================

Taps cut every row into segments, and a cell must lie wholly within one segment. The
utilisation that a block can reach, with taps and endcaps counted as cells, is therefore set by
how whole cells fill the segments and not by the cell area alone. The widths that the bound is
derived from are given in the table below, in sites of 0.48 µm. The cell widths are those of
build/lef and may change with the cells' layouts.

==============================  =====  =======  ==============================================
Item                            Sites  µm       Source
==============================  =====  =======  ==============================================
Tap and endcap (ixw_tap)        4      1.92     LEF
Tapcell distance                42     20.16    tapcell_distance
Tap pitch                       84     40.32    tap_pitch, two distances
Segment between two taps        80     38.40    pitch less one tap
Segment at an R0 row's start    38     18.24    distance less one tap
ixw_dff_fb                      76     36.48    LEF
ixw_dff_dice                    58     27.84    LEF
ixw_clkdrv_x4                   12     5.76     LEF
ixw_tiehi, ixw_tielo            4      1.92     LEF
==============================  =====  =======  ==============================================

A row in R0 holds the endcap, a segment of 38 sites, then full segments of 80 sites between
taps, and whatever its length leaves after the last tap. A flipped row begins with a full
segment, because its first tap lies two distances from the row's start. Two flip-flops need at
least 112 sites, so every flip-flop takes a segment of its own. The room that it leaves holds
narrow cells only, namely one tie beside ixw_dff_fb (6 sites) and two ixw_clkdrv_x4 or six ties
beside ixw_dff_dice (24 sites). The segments at the row starts hold narrow cells only.

For R rows of S sites that hold N taps and endcaps, the utilisation is

    U = (A + 4 N) / (R S)

where A is the summed width of the row cells in sites. The bound is the highest U over the row
lengths at which the rows' segments hold every cell. It is found by trying each length from
the shortest that fits to one tap pitch beyond it, since a row that ends just past a tap counts
that tap as cell area. In long rows every flip-flop costs a full segment and its tap, 84 sites,
and each row adds two endcaps and the room left at its ends, so fewer and longer rows raise the
bound.

The test block of section 8 holds 64 ixw_dff_fb, 64 ixw_dff_dice, one tie of each kind and,
after CTS, 33 ixw_clkdrv_x4, in 8 rows, so A = 4,736 + 3,584 + 8 + 396 = 8,724 sites. The
shortest row that holds them is 1,366 sites (655.68 µm). A row in R0 then holds its segment of
38 sites, 15 full segments and a last segment of 56 sites for one ixw_dff_dice, and a flipped
row holds 16 full segments and 14 sites before its endcap. The 8 rows give 128 places for
flip-flops and carry 144 taps and endcaps, and no longer row scores higher, so the bound is

    U = (8,724 + 4 × 144) / (8 × 1,366) = 85.10 %

Without the clock drivers it is 81.48 %. The block flow computes the bound from the views.
block/ixw_block.tcl reads every width from the LEF, places a candidate row's taps as tapcell
does, and fits the cells into the segments widest first at each length. First fit by
decreasing width is exact for these cells, because no segment holds two flip-flops. The
procedures are in block/rows.tcl, and the ctest block_rows holds them to the hand calculation
above, to a cell one site too wide for its segment, and to both orders of a wide and a narrow
cell.

8. Test block
=============

The test block exercises every row cell in a placed and routed layout, which the sign-off's
routed check runs through the kit's DRC deck and LVS. Its netlist, block/ixw_block.v, is
written by block/ixw_block.py and holds a 64-bit shift register of ixw_dff_fb and one of
ixw_dff_dice on a common clock. Its ports are given in the table below.

========  =========  ==================================================================
Port      Direction  Function
========  =========  ==================================================================
clk       input      clock of both registers, through the tree that CTS builds
fb_in     input      D of the first ixw_dff_fb
dice_in   input      D of the first ixw_dff_dice
fb_out    output     Q of the last ixw_dff_fb
dice_out  output     Q of the last ixw_dff_dice
hi_out    output     driven by ixw_tiehi
lo_out    output     driven by ixw_tielo
========  =========  ==================================================================

``make block`` runs block/ixw_block.tcl in OpenROAD on JOBS threads and streams the GDS with
block/stream.py. The netlist holds no clock driver. clock_tree_synthesis builds the tree from
ixw_clkdrv_x4 alone, with its dummy loads, against a 20 ns clock and the typical Liberty. The
core has 8 rows, and their length is the shortest at which the segments hold the netlist's
cells, one clock driver per four flip-flops and one spare place for a flip-flop per narrow cell
in the netlist. A narrow cell can land in the middle of a segment during placement and leave
room for no flip-flop, so the legaliser needs the spare places. Taps and endcaps follow section
5, fillers ixw_fill_2 and ixw_fill_1 close the rows, and detailed_route works on Metal2 to
Metal5 for at most 64 iterations. The flow stops with an error if a violation remains, and it
writes its figures to build/block/ixw_block.report.txt.

The block's utilisation against its bound, its clock tree, wire length, vias and routing
figures, from one named run, are given in the "ixw cell datasheet", section 5.
