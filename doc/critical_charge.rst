..
   ==========================================================================
   critical_charge.rst
   Charge that loses the bit of each flip-flop
   ==========================================================================

=====================================
Critical charge of the flip-flops
=====================================

ixw_dff_fb adds four feedback devices to each DICE latch of ixw_dff_dice, and the two cells
share their write path, clock inverters and output stage. The study below strikes every storage
node, the sensitive pairs, the clock nodes and the output stage's inner node of both cells, and
finds for each the least charge that loses the bit. The figures come from run P14 unless another
run is named. P14 is ixw-strike as committed with this document, run on the netlists that
``signoff extract`` gave for the views of commit 1f4af3f, which this commit leaves unchanged.
CI runs the same searches as benches strike_fb and strike_dice in ``signoff run``, from the
answers of P14, and in run C35 they gave all 224 answers of P14 again. The runs are listed in "ixw CI and budget".

1. Method
=========

A double-exponential current is injected on the struck node through a 0 V source that measures
it. The current has the polarity that a strike on an off drain of the node gives: a node held
high is discharged through an NMOS drain, and a node held low is charged through a PMOS drain.
A row whose node lacks that drain is not injected, and the report lists it as not physical. BL
and QL carry only PMOS drains and BR and QR only NMOS drains, so each of them is struck in one
stored value only. A pair row strikes both nodes with the same charge at the same time.

The figures of the study are given in the table below, each with its reason.

==================  ============  ==========================================================
Figure              Value         Reason
==================  ============  ==========================================================
Rise, fall          20 ps, 200 ps The collection is of the order of the restoring time of the
                                  hv latches, and the rise is short against it
Ceiling             1,200 fC      LET 60 MeV·cm²/mg deposits about 0.62 pC per µm, so about
                                  1.2 pC over 2 µm of collection depth
Floor               5 fC          The search doubles upwards from here
Resolution          5 %           The answer loses the bit and 1/1.05 of it keeps it
Window              20 ns         From the strike to the judgement
Band                10 %          Of the supply, a node's distance from its level
Hold                800 µs        The datasheet's hold time at 125 °C
==================  ============  ==========================================================

The thesis "Study of Single-Event Effects on Digital Systems" used 50 ps and 200 ps, which is
context only. The charge is converted to LET with 10.3 fC per µm per MeV·cm²/mg and 2 µm of
collection depth, so 1 MeV·cm²/mg stands for 20.6 fC. Every trial checks that the charge that
the source delivered, integrated over the window, is the stated one within 1 %, at the time
steps that the trial took.

Each row is written first. For the slave the clock is high from 5 to 10 ns, D turns unlike the
bit 2 ns after the closing edge, and the strike comes 5 ns after it, so the slave holds with CLK
low. The master is written by the low phase and struck 5 ns after the rising edge, while it
holds with CLK high.

1.1 Judgement
-------------

The bit is lost when A, B, C or Q of the struck latch, or the output Q, ends the window past
mid-supply from its level. A state that ends the window outside the band but not past
mid-supply is followed, in a second run from the same write, to the end of the 800 µs hold with
D unlike the bit, and then through the next clock edge. The bit is lost there if a judged node
is past mid-supply before the edge, or if the output is wrong 20 ns after it. After the edge the
slave shows D, and the master's bit has passed to the output.

A trial that loses its time step is run again with a quarter of the step, and then with charge
and current tolerances a hundred times looser. A trial that still loses it is counted as lost,
and the row prints converged 0.

1.2 Hardening charge
--------------------

In ixw_dff_fb a floating feedback node that is past its retention end point leaves its device
unable to hold the storage node that it gates, so the latch is a plain DICE until its next write.
The end point is the level at which the device carries 100 nA ("Retention of ixw_dff_fb",
section 2). The study takes the retention study's end points at 125 °C (run C34), which are the
nearest to the rail: 0.466 V from VDD on a PMOS gate and 0.521 V from VSS on an NMOS gate at the
typical corner, and 0.548 V and 0.607 V at the slow corner. Only the level that turns its device
on drifts towards an end point, so BL and QL are judged when low and BR and QR when high.

For every row of ixw_dff_fb a second search gives the hardening charge, the least charge that
either loses the bit or leaves a feedback node of the struck latch past its end point at the end
of the window. It equals the critical charge where no charge below it moves a feedback node that
far.

1.3 Starting states
-------------------

Every single node of ixw_dff_fb is struck twice. The first row starts just after the write. The
second (named ``_held``) starts from the end of the hold. Each feedback node of the holding latch
that drifts is held at its end point through a 1 mS source from 0.5 ns after the closing edge
until 1 ns before the strike, while the rest of the cell settles around it. The datasheet's hold
of 800 µs ends before any node reaches its end point at every corner (1,932 µs is the shortest
retention, "Retention of ixw_dff_fb", section 3), so these rows give a lower bound on the charge
at the end of the stated hold rather than the charge at 800 µs itself.

1.4 Clock nodes
---------------

The inner clock nodes clkn and clkp of each cell are struck with CLK low and with CLK high,
with D unlike the bit, in both stored values. The run goes on through the next clock edge, 0.1 ns
after the window. The bit is lost if the latch that holds is past mid-supply at the end of the
window, which is the case where a false clock pulse lets D through early, or if the output is
wrong 20 ns after the next edge.

1.5 Search
----------

Each search starts from the row's answer in cells/ixw_strike_seeds.txt, which ``make
strike-seeds`` writes from a sign-off run. The seed is tried, and then the charge 5 % below it
if the bit was lost there, or 5 % above it if the bit was kept. Where both agree with the seed,
the search ends after two trials. Otherwise it doubles or halves away from the seed until the
bit changes, and then halves the logarithm of the bracket down to the resolution. A row kept at
the ceiling takes one trial. Without a seed the search tries the ceiling, doubles up from the
floor and bisects, in at most 13 trials. A stale seed costs trials and never the answer, because
every answer is a charge that lost the bit with a charge 5 % lower that kept it.

The trials of a cell share one ngspice session per worker, which loads the models once. A trial
runs with ngspice's own reltol of 1e-3 and steps of at most 0.5 ns, and a source with a corner
every 40 ps holds the steps short for 1.2 ns, six fall times, after the strike. A followed hold
takes steps of at most 4 µs. The study was run at three settings in probe P15: reltol 1e-4 with
0.1 ns steps, corners every 20 ps over 2 ns and 2,000 steps over a hold, then reltol 1e-3 with
0.5 ns steps and 500 steps over a hold, then the settings above. All 224 answers and hardening
charges were the same at all three, and the processor time of the last was 874 s against 1,308 s
for the second.

2. Rows and corners
===================

Every row runs at the typical and the slow corner. The fast corner has the strongest restoring
current and is never the least charge. cells/ixw_strikes.txt lists the rows of both cells. They
are every storage node in both stored values, the same-well pairs [A, C] and [B, Q], the
feedback pairs [BL, QL] and [BR, QR], and each feedback gate node with the storage node whose
device it gates, in the state where that device holds the node ([BL, A] with A high, [QR, A] with
A low, [QL, C] with C high and [BR, C] with C low). The clock nodes and qn in both stored values
complete the list. ixw_dff_fb has 98 rows, 78 of them physical, and ixw_dff_dice has 34, all physical.

3. Results
==========

.. include:: critical_charge_table.rst

3.1 The gate-node pairs
-----------------------

The least charge of ixw_dff_fb, 10 to 12 fC (0.5 to 0.6 MeV·cm²/mg), is that of the four
gate-node pairs in both latches. A strike on BL lifts it past the gate voltage that holds A's
PMOS on, and the same charge on A's NMOS drain then pulls A down. Neither of A's devices conducts
afterwards, so A stays where the charge left it, about 3.3 V − Q/C with C near 7 fF. At
11.4 fC in the slave storing 0, A ends the window at 1.58 V, past mid-supply, and the row counts
the bit as lost. B, Q and the output keep their levels through the hold and the next edge. At
10.8 fC A stays at 1.67 V to the end of the hold, and the output is right after the next edge,
so that trial keeps the bit. The figure is the charge at which A's own level is lost, and not
one at which the flip-flop shows a wrong output. ixw_dff_dice has no gate nodes and its least
figure is that of the pair [A, C].

Every one of these pairs loses the bit below the ceiling, so all eight join cells/ixw_pairs.txt.
[QR, A] is drawn 1.40 µm apart across the well boundary, which misses the pair spacing of 2.8 µm
("Drain spacing of the flip-flops"). Both latches' rows stand in signoff/pending.

3.2 Single nodes and same-well pairs
------------------------------------

B and Q of ixw_dff_fb keep the bit up to the ceiling alone in both latches and stored values,
because each is held by its feedback device as well as by its DICE neighbours. A and C lose it at
135 to 911 fC alone, except C of the master storing 0 and of the slave storing 1, which keep it
to the ceiling. As the pair [A, C] they lose it at 129 to 397 fC. ixw_dff_dice loses its single
nodes at 54 to 381 fC and [A, C] at 40 to 67 fC. The pair [B, Q] of ixw_dff_fb keeps the bit
where B and Q are low and loses it at 167 to 515 fC where they are high, against 52 to 84 fC. The feedback pairs [BL, QL]
and [BR, QR] lose it at 199 to 494 fC. At the slow corner ixw_dff_dice is higher on two rows, A
of the master storing 1 (182 against 141 fC) and A of the slave storing 0 (167 against 135 fC),
and each gap is a row of signoff/pending.

Started from the end of the hold, B and Q still keep the bit up to the ceiling, but A and C
lose it at 21 to 640 fC. C of the master storing 1 is the least, at 21 fC at the typical corner
and 77 fC at the slow one. With QL at its end point, C's PMOS carries only 100 nA, and C is held
high by leakage against a strike on its NMOS drain.

3.3 Hardening charge
--------------------

A strike on a feedback node leaves it past its end point already at the floor of 5 fC, because
a low BL starts only 0.86 V from its end point at the typical corner. Every row that strikes a
feedback node therefore prints 5 fC, and the cell falls back to a plain DICE there until its next
write. Strikes on B and Q, which keep the bit up to the ceiling, leave a feedback node past its
end point from 118 to 217 fC. Strikes on A and C after a write lose the bit before any feedback
node passes its end point.

3.4 Clock nodes and qn
----------------------

The clock nodes lose the bit at 381 fC and above in ixw_dff_fb and at 293 to 948 fC in
ixw_dff_dice, and ixw_dff_fb is the higher of the two on every clock row. qn keeps the bit up to
the ceiling in both cells, which is a tie and so a gap.

3.5 LET
-------

The least figures are given in the table below as LET, with 20.6 fC per MeV·cm²/mg.

==============  ======================  ======================
Corner          ixw_dff_fb              ixw_dff_dice
==============  ======================  ======================
typical         11 fC, 0.55             54 fC, 2.6
slow            10 fC, 0.49             40 fC, 1.9
==============  ======================  ======================

Without the gate-node pairs the least figure of ixw_dff_fb after a write is 129 fC (6.3
MeV·cm²/mg) at the slow corner, the pair [A, C] of the slave storing 0, and from the end of the
hold it is 21 fC (1.0 MeV·cm²/mg).

4. Wrong-phase fault
====================

tests/faults/wrong_phase.patch gates the slave's P12 by clkp instead of clkn, in the schematic
and in the layout generator, so that it conducts while the slave holds. Simulated before its
row was chosen (run P13, ixw-strike on the netlist that ``signoff extract`` gave for the patched views), it
lowered the slave's [BR, QR] storing 1 from 334 to 152 fC at the typical corner and from 199 to
140 fC at the slow one, and [B, Q] storing 1 from 320 to 140 fC and from 167 to 123 fC. Bench
strike_fb_phase runs the [BR, QR] row alone, and row dff_fb_phase_sbr_qr_1 bounds it at 175 fC,
which the healthy cell meets and the patched copy does not. The [[fault]] entry wrong_phase
points at that row.

5. Checks of the method
=======================

Every trial compares the delivered charge with the stated one, within 1 %. The test
``strike_charge`` compares ngspice's integral with the closed form on a resistor and capacitor.

5.1 Second simulation
---------------------

One row of each cell is run again at 0.9 and 1.1 times its answer, in an ngspice session of its
own: [B, Q] storing 0 of ixw_dff_dice and [B, Q] storing 1 of ixw_dff_fb. At 0.9 times the bit
must be kept and at 1.1 times it must be lost, at both corners. The rows dff_dice_strike_check_low,
dff_dice_strike_check_high, dff_fb_strike_check_low and dff_fb_strike_check_high hold this.

5.2 Hand estimate
-----------------

The test ``strike_hand`` compares ixw-strike's answer for [B, Q] storing 0 of ixw_dff_dice at the
typical corner with an estimate from the extracted netlist and DC points. The charge that flips
the pair is

   Q = C (V_trip − V_held) + I_mid t_trip + I_trip τ_fall

with t_trip = τ_fall ln(Q / ((τ_fall − τ_rise) I_trip)). The terms are given in the table below.

======================  ==================  ==============================================
Term                    Value               Source
======================  ==================  ==============================================
V_trip − V_held         1.490 V             DC sweep of sB and sQ together, zero current
C                       12.00 fF            100 MHz AC at mid-swing
C (V_trip − V_held)     17.9 fC
I_mid                   116.6 µA            DC point at mid-swing
t_trip                  185.8 ps            from the expression above
I_mid t_trip            21.7 fC
I_trip                  154.6 µA            DC point at the trip point
I_trip τ_fall           30.9 fC
Estimate                70.5 fC
ixw-strike              76.6 fC             ratio 1.09
======================  ==================  ==============================================

The two-term estimate without I_mid t_trip gives 48.8 fC, 1.57 times short, because the node
reaches its trip point only about one fall time after the strike. The middle term was added after
that comparison. The test fails outside a ratio of 0.6 to 1.6, so a doubled (2.2) or halved
(0.54) answer fails, and it fails if the netlist gives the node the opposite polarity.

5.3 Tests
---------

test_strike covers the search with a threshold just below, at and just above the ceiling and
below the floor, seeded searches from seeds at, below and above the answer and past both ends,
the least of unequal figures in both orders, the end level of a node on PMOS and NMOS gates just
either side of its end point, a node that gates both kinds or none, a missing level and a trial
whose simulator answers none of its measures, which must fail, and garbled and missing strikes
and seeds files. ixw-qcrit's tests give a gap in each corner and a tie at the ceiling,
and fail on a seed at one corner only, a seed of no row and a missing seeds file.

6. Budget
=========

Run P14 took 728 ngspice steps in 874 s of processor time, on eight cores shared by the four
searches (both cells at both corners). ixw_dff_fb took 124 and 132 s of wall time on three
workers at the slow and typical corners, and ixw_dff_dice 60 s on one. The time in CI is given
in "ixw CI and budget", section 3.
