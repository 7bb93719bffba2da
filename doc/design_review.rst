..
   ==========================================================================
   design_review.rst
   Findings of the plan reviews and their coverage
   ==========================================================================

==========================
ixel-weave design review
==========================

The library is built only from sg13_hv_nmos and sg13_hv_pmos devices at 3.3 V. Its hardened
flip-flop, ixw_dff_fb, keeps its feedback gate nodes by leakage alone while a latch holds, and
the upset-tolerant bank of Release 3 relies on a free-running clock to refresh them. The plan
was examined before any cell was built, and the faults found are kept here with the part or run
that covers each one until that part passes sign-off.

1. Findings of the design review of the plan
============================================

The design review of the plan lists fourteen findings. The table below gives each failing case,
the fix now in the architecture and the part or run that covers it. A finding is open until the
covering part is built.

.. list-table::
   :header-rows: 1
   :widths: 7 7 34 30 22

   * - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR-01
     - high
     - After about 1 ms of hold at 125 °C the feedback gate nodes of ixw_dff_fb reach levels that turn P1, N1, P3 and N3 off. A and C are then held by leakage only, and 20 fC on A takes about 150 µs to clear.
     - The datasheet states a minimum clock frequency from the 125 °C retention figure, and critical-charge rows start both just after a write and after the stated hold. The bank refreshes each bit on every edge through ixw_edff_fb.
     - Bench retention, rows dff_fb_retention and dff_fb_retention_second, and the minimum clock frequency in the datasheet (run R1). The rows from the end of the hold start at the retention end points, a bound below the state at 800 µs, and lose the bit at 21 fC and above (run P14, pending row ``release1:study:qcrit_end_of_hold``).
   * - DR-02
     - high
     - A write followed by the closing edge leaves BL near 1.25 V and BR near 1.80 V at ss 125 °C, not at the rails. Integrating retention from a rail overstates the hold time by 1.8 to 4.7 times.
     - Starting levels come from a transient write of the minimum clock pulse width and the real closing edge at each corner. The end point is where the driven transistor can no longer hold its storage node, not VDD/2.
     - Bench retention: start levels from a write at the stated pulse and its closing edge, end point where the restoring current falls to 100 nA (run R1).
   * - DR-03
     - medium
     - The kit's PSP devices are OSDI models that gmin does not reach, so a leakage comparison at two gmin values cannot fail.
     - The gmin comparison is dropped. The second simulation is a transient from the written state to the end point at 125 °C.
     - Bench retention: a transient of the whole cell at 125 °C, row dff_fb_retention_second (run R1).
   * - DR-04
     - high
     - A row without a figure cannot be told apart from a check that never ran. With P12 on the wrong phase, B did not upset up to 760 fC, so the planted fault had no passing row to break.
     - Every row prints a number, the ceiling when nothing upsets, with a 0/1 upset figure. The pairs [BL, A] and [BR, C] are added, and the fault's row is one that the patched copy was simulated to lower.
     - Covered. Benches strike_fb and strike_dice print a figure and an upset flag for every physical row, and a row kept at the ceiling has the ceiling as its minimum. The wrong-phase copy lowered the slave's [BR, QR] storing 1 from 334 to 152 fC (run P13), and row dff_fb_phase_sbr_qr_1 of bench strike_fb_phase is the fault's row ("Critical charge of the flip-flops", section 4).
   * - DR-05
     - medium
     - A struck BL stays high for the rest of the hold and leaves A floating, which a check on Q alone does not see.
     - An upset compares every storage node (A, B, C, Q, BL, BR, QL, QR) at the end of the window with its level before the strike.
     - Covered as DR-17 changed it. A, B, C, Q and the output decide the bit, and BL, BR, QL and QR past their end points give the hardening charge (run P14).
   * - DR-06
     - medium
     - From 475 fC upward ngspice stopped with "Timestep too small", and signoff voids the whole run on any ngspice error.
     - The search brackets upward from a low charge, the rise time and step control are chosen for convergence at the ceiling, and expected failures are listed in the bench's may_fail.
     - Covered. The rise is 20 ps and every trial up to the ceiling converged in run P14. A trial that loses its time step runs again with a shorter step and then with looser tolerances, and is counted as lost if it still fails. ixw-strike handles its own failed measures, so the command benches list no may_fail.
   * - DR-07
     - high
     - One critical-charge search takes 1.4 to 8.7 s, and simulation alone needs 38 to 77 minutes on 2 cores. A bench corner of 400 fixed-step runs hits signoff's 30-minute session limit.
     - The budget counts transients and the first issue times each deck kind. States are set with .ic, steps are adaptive, brackets carry over between corners and stop at 5 %, and pairs are limited to the feedback gate nodes and the two cross-well pairs at tt and ss.
     - Covered. Each search starts from its last answer and brackets it in two trials, and 728 steps took 874 s of processor time for both cells at both corners (run P14). The rows run at tt and ss. States come from a write rather than .ic, and every pair of the plan is struck, not only the cross-well ones. "ixw CI and budget", section 3, gives the time in CI.
   * - DR-08
     - high
     - The bank holds about 2,600 hv transistors. 40 ns of it takes 73 to 235 s, and characterising the extracted bank takes 4.7 to 15 CPU-hours with no budget behind it.
     - Release 3 measures its own budget before the bank's review. Liberty comes from one bit with a reduced mesh model checked once within 5 %, the logic run is bounded by vectors, and the clock-SET study strikes only the worst segments at tt and ss.
     - Open. Release 3, the bank and its clock-SET study.
   * - DR-09
     - high
     - Flipped rows place same-well drains of bits in adjacent rows 0.21 to 1.18 µm apart across a shared rail. A planner that moves cells along x only cannot widen that gap.
     - The template records how far sensitive drains sit from each rail. The bank puts rows of non-sensitive cells between bit rows where that distance is short, the planner constrains both axes and ixw-check measures pairs across rails.
     - Open. Each cell's side file (``build/cells/CELL.json``) lists its storage drains with their distances from both rails, and ixw-check re-measures them from the GDS for the listed pairs of both flip-flops in benches spacing_fb and spacing_dice ("Drain spacing of the flip-flops", section 5). Across rails and between bits, ixw-check is not built (Release 3).
   * - DR-10
     - high
     - The kit's Magic rules recognise a dantenna only outside ThickGateOx. A diode under the template's full-cell ThickGateOx extracts as nothing and LVS fails.
     - ThickGateOx is opened over the diode, at least 0.86 µm wide (TGO.e) and 0.27 µm from any Activ (TGO.a, TGO.b), as the template's one exception.
     - Covered. Runs P1 and P2 (doc/ci.rst): the probe cell ixw_probe_dantenna, which is not a library cell, is clean in the kit's DRC deck and extracts as dantenna (doc/template.rst, section 6). Both run in the probe step of every CI run.
   * - DR-11
     - medium
     - Tapcell with -distance 38 places taps in a checkerboard, so interior rows see twice the distance and the first tap sits 37 to 75 µm from the row start. An NMOS near a row end is then more than 20 µm from a pSD tie (LU.b).
     - ixw_tap is also the endcap, and the distance handed to tapcell is derived for the checkerboard rather than taken as the in-row pitch.
     - Covered. doc/template.rst, section 5: tap pitch 40.32 µm and tapcell distance 20.16 µm with ixw_tap as endcap. ixw-cells refuses a larger pitch, the unit test tap_pitch_by_hand holds the figure to the hand calculation, and the routed block of every CI run passes the kit's LU.a and LU.b (run B1, and the block of run C22). Without its interior taps the earlier block fails them (run B2). The kit's deck does not flag a single missing tap (doc/template.rst, section 5), so the derivation is the check of the pitch.
   * - DR-12
     - medium
     - The hv PMOS drives 0.25 mA/µm against 0.53 mA/µm for NMOS. With Wn 1.0 µm, Wp 2.1 µm and 1.24 µm between N and P active, unfolded devices need about 5.4 µm, more than 12 tracks.
     - The row height is frozen at 12 to 14 tracks only after the DICE-fb latch core's device columns are drawn and shown to fit.
     - Covered. The device columns of one DICE-fb latch (ixw_tpl_dicefb) fit a 13-track row unfolded (doc/template.rst, section 3), and run P1 found no DRC violation in the drawing.
   * - DR-13
     - medium
     - On a 0.5 pF mesh at ss 125 °C the false-edge charge is 2.17 pC with four drivers and 1.87 pC with three. A fixed test charge outside that window gives the same verdict for both meshes.
     - The clock-SET bench bisects each segment's false-edge charge at each corner as a spec row. The driver count is the least that meets the row at the slow corner, so a dropped driver fails it.
     - Open. Release 3, the bank and its clock-SET study.
   * - DR-14
     - medium
     - A bench that injects on the removed driver's output cannot run in the faulted copy, and a crash does not count as a catch.
     - Injections name mesh nets that survive the patch.
     - Open. Release 3, the bank and its clock-SET study.

The review of the changes after the first cells added five findings. They are given in the
table below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 7 7 34 30 22

   * - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR-15
     - high
     - Feedback devices fed from the nodes ahead of the write gates carry the whole supply when D differs from the stored bit. With the clock stopped low the slave lost Q after 24 µs at ff and 181 µs at tt, both at 125 °C.
     - The feedback devices keep taking their data from B and Q. Only the output stage changes, and the minimum pulse is judged on the written latch's nodes as well as on the output.
     - Covered for the circuit. cells/ixw_dff_fb/ixw_dff_fb.spice feeds P12 and N23 from B and P34 and N41 from Q, and the sign-off's LVS holds the layout to it. The pulse judged on nodes is in ixw-char (unit tests in tests/unit/test_sequential.cpp) and in bench pulse_ratio. The hold times of the floating nodes are the retention study (not built).
   * - DR-16
     - high
     - A 46-transistor flip-flop cannot be 19.20 µm wide in the template, because the NMOS band holds one gate per column.
     - The width cap is dropped. Each flip-flop's width is set by its drawn column count, and a block is judged against a utilisation bound from the tap pitch and the cell widths.
     - Covered. The column count sets both widths (doc/template.rst). Section 7 of doc/template.rst derives the utilisation bound from the tap pitch and the cell widths, and the block flow computes it from the views. The routed block of every CI run places two 64-bit shift registers within 5 points of it ("ixw cell datasheet", section 5).
   * - DR-17
     - high
     - Counting a moved floating node as an upset makes every row with a feedback gate node a loss against ixw_dff_dice.
     - A row's critical charge is the least that loses the bit on A, B, C, Q or the output. The charge that moves a floating node without losing the bit is reported apart.
     - Covered. A moved state is followed through the 800 µs hold and the next edge, and every row of ixw_dff_fb prints its hardening charge (run P14).
   * - DR-18
     - high
     - With the studies added, the CI budget needs about 74 minutes on two cores.
     - Each search runs in one ngspice session that loads the models once, a fault's copy re-runs only its row, and the block step is measured before it goes into CI.
     - Partly covered. ixw-char runs every search and every row of a delay table in an ngspice session that loads the models and the netlist once, interpolates each search from its neighbour's answer and ends a trial once it has decided, with 1,567 transients where run P9 ran 3,318 decks (doc/ci.rst, section 3). Loading alone was a third of a search step (run P8), so most of the saving is in the trials. ixw-strike runs every search in the same kind of session, and the wrong-phase fault's copy re-runs one row on bench strike_fb_phase (run P14, "ixw CI and budget", section 3).
   * - DR-19
     - medium
     - The horizontal Metal2 of both flip-flops leaves free only the vertical tracks within about 0.96 µm of their edges, so a fixed mesh track over a row of bits meets an obstruction in every flip-flop.
     - Handed to Release 3's review with the planner. Until then every signal pin must be reachable from above by a Via1, Metal2 and Via2 stack.
     - Open. Pins reachable from above are not built.

The review of Release 2 and the bank ("Design review of the architecture", section 7) added
the findings DR-20 to DR-26. DR-24 to DR-26 concern the flip-flops, which are built, and are
given in the table below in the same form. The other four are added with the parts they concern
(the Release 2 cells and the bank).

.. list-table::
   :header-rows: 1
   :widths: 7 7 34 30 22

   * - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR-24
     - medium
     - ixw_dff_fb's minimum clock-high pulse is 4.0 to 4.5 times that of ixw_dff_dice and its clock-low pulse 1.8 to 2.5 times, against 1.5. Feedback devices two and three times as wide shortened the clock-high pulse by 7 and 10 %, and closing them one inverter later by 20 %, so even together the three leave it near 2.9 times. Because the plan barred any change to ixw_dff_fb, the rows could never close and every release was blocked.
     - The rule that no release is cut while a row is pending stands, and the rows give the attempts in their reasons. A schematic probe of the complementary feedback form shortened the pulse, but not to the bound, and gave no gain on the gate-node pairs, so no study of it is planned. The rows stay open until a circuit meets them. Marking them out of reach, so that they could stand at a release, was proposed and not taken because it would ease the release gate.
     - Open. Bench pulse_ratio gives both ratios (run C22). Rows ``ixw_cells:spec:dff_fb_pulse_high_ratio`` and ``ixw_cells:spec:dff_fb_pulse_low_ratio`` stand in signoff/pending, the first with the three attempts in its reason (run P4) and the second with the same reason. No release is cut while either row is there.

   * - DR-25
     - high
     - A gate-node pair strike that leaves a feedback gate node of ixw_dff_fb and the storage node it gates wrong ([BL, A], [QR, A], [QL, C] or [BR, C]) floats A or C at the wrong level for the rest of the hold, and the wrong node contests exactly one of the slave's B and Q. The output read the slave's node Q alone, so where Q was the contested node it settled near mid-rail although the latch kept its state. No sizing of Q's devices protects both stored values.
     - Both flip-flops take Q from a C-element of the slave's B and Q, which changes only when they agree, and an inverter from its inner node qn. ixw_dff_dice takes the same stage, so every hardening figure still compares the feedback devices alone. Each clock-to-Q edge grew by 62 to 68 ps at the typical corner and by 103 to 110 ps at the slow one, and ixw_dff_fb's slower edge is 1.068 to 1.086 times ixw_dff_dice's (runs C29 and C30).
     - Bench clk_to_q with rows dff_fb_clk_to_q_ratio and dff_dice_clk_to_q, and bench cstage_hold, which strikes the four pairs with 20 fC and 200 fC (run C30). After 200 fC at 125 °C the latch itself can lose its bit during the hold (row ``release1:study:hold_after_strike``). The critical-charge rows of the pairs lose the bit at 10 to 12 fC ("Critical charge of the flip-flops", section 3.1).
   * - DR-26
     - high
     - A keeper of long devices on qn would take ixw_dff_fb past the 80 sites of a row segment between taps, and it would hold a level that a large strike had left on qn.
     - No keeper. ixw_dff_fb is 76 sites and ixw_dff_dice 58. While B and Q are apart, qn holds by leakage, within 0.18 mV of its rail for 400 µs at 125 °C after a 20 fC pair strike at the slow corner, where the review gave 15 µV. A strike on qn up to the ceiling of 1,200 fC leaves the output right 20 ns later, and qn is back at its rail within 1.21 ns. With B and Q held apart through a supply ramp, qn sits near mid-rail until they are let go, and the output is then at a rail.
     - Benches cstage_hold, strike_fb, strike_dice and powerup, with rows dff_fb_cstage_hold, dff_fb_strike_qn_0 and _1, dff_dice_strike_qn_0 and _1, dff_fb_powerup_rail and dff_dice_powerup_rail (run C30).

2. Cases from the second review of the plan
===========================================

A second review read the plan and the specification and found the five cases below. Nothing was
simulated for them at the review. The shortest simulation for each belongs with its part. Each
rule below is in the description of that part. Cases 2.1 and the flip-flops' part of 2.4 are
now simulated by the critical-charge study, and the others are held by the named pending row.

2.1 Strike on a floating gate node
----------------------------------

ixw_dff_fb holds with A at 1, and a strike on the drain of the off feedback PMOS lifts the gate
node of A's PMOS to VDD. In hold nothing drives that node back and leakage pulls it the same way,
so it stays high until the latch next opens, up to about 1 ms later. A's PMOS is then off and the
node is past its retention end point. Within a 40 ns window A moves by about 0.1 mV, so the row
prints upset 0 at the ceiling although A can be lost later in the phase. The single-node argument
of "Study of Single-Event Effects on Digital Systems", Section 3.3.2, only shows that A floats,
and no row of the plan strikes a gate node alone. The critical-charge bench of ixw_dff_fb must
also strike each feedback gate node alone and count an upset if any gate node ends past its
retention end point, or if the state is wrong after the longest stated hold and the next clock
edge. Bench strike_fb now strikes every feedback gate node alone. Under DR-17 a gate node past
its end point gives the row's hardening charge, 5 fC or less for every such row, and the state is
judged after the 800 µs hold and the next edge (run P14).

2.2 Strike on the hold path
---------------------------

A bit of the bank holds 1 with WE low and CLK low. The open master takes Q back through the output
buffer and the hold multiplexer, and a strike on the multiplexer output pulls it to 0 for about
1 ns just before the rising edge. One data path drives both write points, B and Q, so the master
closes on a clean 0 and every later edge writes 0 back. The DICE core guards its storage nodes but
not the single node that feeds them, and no row strikes the multiplexer. ixw_edff_fb (Release 3,
not built) must feed the write devices of B and Q from two separate hold paths taken from
different slave nodes. Its charge rows strike the multiplexer, buffer and data-inverter nodes
across the closing edge. Pending row ``review:case:hold_path_strike``.

2.3 Stopped clock
-----------------

The bank stores its bits in ixw_edff_fb, which needs a free-running clock, and that clock is made
in the 1.2 V core. If it stops low the slaves hold, and if it stops high the masters hold. In both
cases the feedback gate nodes drift to the wrong rail in about 1 ms at 125 °C, and the
configuration is lost although VDD never dropped. Note that the architecture, section 1, asks for
always-on configuration registers, while no clock source in the 3.3 V domain is provided. The cell
of the bank must hold statically when the clock stops at either level, for example through a weak
always-on path across each feedback transistor. The bank gets a row at 125 °C with the clock
stopped at each level. The parts are ixw_edff_fb and the bank (Release 3, not built), and the
pending row is ``review:case:stopped_clock``.

2.4 Strike on a clock node
--------------------------

A particle lifts the output of the first clock inverter inside an ixw_dff_fb of a shift chain just
after a rising edge, with D unlike Q. The cell sees a false low pulse, the master opens and takes
the new D, and the slave loads it when the node recovers, so Q changes a cycle early. In the same
way a strike between the two inverters of ixw_clkdrv_x4 turns one driver against the mesh. The
clock inverters sit inside each flip-flop and are not hardened, and the clock-SET study strikes
mesh segments only. This is the race fault mode described in "Modeling and analysis of
single-event transient sensitivity of a 65 nm clock tree", Section 1. The critical-charge benches
of both flip-flops have rows on clkn and clkp at both clock levels with D unlike Q, which lose
the bit at 293 fC and above (run P14). The bank's clock-SET study is to strike the internal node
of one ixw_clkdrv_x4 (not built), and pending row ``review:case:clock_node_strike`` holds it.

2.5 Clock phase limits
----------------------

With a worst retention of 1 ms, a user can clock ixw_dff_fb at 600 Hz with a 1 µs high pulse. The
low phase then lasts 1.67 ms and the slave holds 0.67 ms past its retention. A minimum clock
frequency alone, as in the architecture, section 4.1, does not bound how long either latch holds.
The ixw_dff_fb datasheet states a maximum clock-high time and a maximum clock-low time from the
worst retention of the master and of the slave, and the CLK pin of the bank gets the same two
limits. The parts are the retention study of ixw_dff_fb (not built) and the bank, and the pending
row is ``review:case:phase_limits``.

3. Cases from the output stage change
=====================================

Both flip-flops once took Q through one inverter from the slave's node A. They now take it
from a C-element of the slave's nodes B and Q, which its write gates drive (DR-25). The case
below follows from moving Q off node A.

3.1 A lighter node A
--------------------

Node A of each slave no longer carries the output inverter's gate. In both flip-flops it now
holds only its own two drains, the gate of B's PMOS and the gate of Q's NMOS, like A of the
master, so a given charge moves it further than before. A is half of the thesis's one sensitive pair [BL, A] ("Study of
Single-Event Effects on Digital Systems", Section 3.3.3), which pairs an NMOS drain with a
PMOS drain. The critical-charge bench of both flip-flops (not built) must strike the pair
[BL, A] of each latch in both stored states, and the single-node rows must include A, so that
the lighter node shows in the comparison with ixw_dff_dice. Pending rows
``release1:study:qcrit_single`` and ``release1:study:qcrit_pairs``.

