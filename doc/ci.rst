..
   ==========================================================================
   ci.rst
   CI steps, wall times and the simulation budget
   ==========================================================================

==================
ixw CI and budget
==================

CI runs .ci/run on a clean clone with an empty HOME. It runs ``make deps``, which installs the
Debian packages of the build that are missing and checks that the machine's EDA tools and the
kit are present, and then calls ``make test``. The run
fails where a unit test fails, where a probe, the characterisation or the block flow fails, or
where signoff ends with SIGNOFF FAIL or SIGNOFF ERROR. The budget is 60 minutes on a 2-core
machine.

1. Runs
=======

The figures in the project's documents name one of the runs below.

=====  ===========  =============================================================================
Run    Date         What was run
=====  ===========  =============================================================================
C5     2026-12-19   ``taskset -c 0,1 make test JOBS=2`` from an empty build/, on an 8-core machine
                    held to two cores, with the tools already installed
C6     2026-12-20   ``taskset -c 0,1 .ci/run`` on a clean clone of commit f628035, on an 8-core
                    machine held to two cores, so that ``nproc`` gave 2
P1     2026-12-19   step probe of C5: ``signoff run signoff/ixw_probe.toml --only drc``
P2     2026-12-19   step probe of C5: ``signoff extract signoff/ixw_probe.toml ixw_probe_dantenna``
P3     2026-12-20   one setup trial deck of the extracted ixw_dff_fb at the typical corner, run
                    alone on one core with ngspice's ``acct`` option
P4     2026-12-20   probes of the output stage, the clock inverters and the feedback devices:
                    schematic and extracted netlists of both flip-flops with the deck forms of
                    benches clk_to_q and pulse_ratio, and ixw-char runs whose trials started
                    from a supply ramp; the scripts were not kept
P5     2026-12-20   ``signoff sim signoff/ixw_cells.toml clk_to_q`` with steps of at most 2 ps
                    and of at most 10 ps
P6     2026-12-20   bench pulse_ratio run by ngspice on the extracted netlists of commit 14632ae,
                    the circuit before Q was moved off node A, at the typical and slow corners
R1     2026-12-20   ``signoff sim signoff/ixw_cells.toml retention`` on the tree of commit 935523b,
                    on all eight cores
C10    2026-12-20   ``taskset -c 0,1 .ci/run`` on a clean clone of commit 935523b, on an 8-core
                    machine held to two cores while C11 and C12 ran on the other six
C11    2026-12-20   ``taskset -c 2-7 .ci/run`` on a clean clone of commit 935523b
C12    2026-12-20   ``taskset -c 2-7 .ci/run`` on a clean clone of commit 263dbf5
S0     2026-12-20   ixw-check on the views of ixw_dff_fb and ixw_dff_dice that ixw-cells writes at
                    commit 8f89b89, before the latch order changed
S1     2026-12-20   ``signoff sim signoff/ixw_cells.toml spacing_fb`` and ``spacing_dice`` on the
                    tree of commit 1ee0a58
S2     2026-12-20   ``ctest -R spacing_second -V`` on the tree of commit 1ee0a58
S3     2026-12-20   the 60 latch orders of ixw_dff_fb that meet the pair spacing in 12 columns, each
                    drawn by a scratch copy of ixw-cells that reads the order from the environment
                    and extracted by ``signoff extract``, on the tree of commit 9eb4e31; the copy
                    and the loop were not kept
R2     2026-12-20   ``signoff sim signoff/ixw_cells.toml retention`` on the tree of commit 9eb4e31
                    with ixw-hold as in commit 1ee0a58
C16    2026-12-20   ``taskset -c 2-7 .ci/run`` on a clean clone of commit 9eb4e31; failed in bench
                    retention at the fast corner
C17    2026-12-20   ``taskset -c 0,1 .ci/run`` on a clean clone of commit 1ee0a58, on an 8-core
                    machine held to two cores while C18 ran on the other six
C18    2026-12-20   ``taskset -c 2-7 .ci/run`` on a clean clone of commit 1ee0a58
P7     2026-12-20   tests/unit/pin_access.py on the views of commits 57ce47b and 5708a48, and a
                    count of the vertical Metal2 tracks that run free over each cell by a scratch
                    KLayout script on the views of commit 5708a48, not kept
P8     2026-12-20   single decks of build/char from the characterisation of the working tree that
                    became commit 2853aea, run by ``taskset -c 7 ngspice -b`` in copies of their
                    run folders, whole and with the analysis removed, with ngspice's ``rusage``;
                    the scripts were not kept
C21    2026-12-20   ``taskset -c 0,1 .ci/run`` on a clean clone of commit 5708a48, on an 8-core
                    machine held to two cores while C22 ran on the other six
C22    2026-12-20   ``taskset -c 2-7 .ci/run`` on a clean clone of commit 5708a48
P9     2026-12-20   ``make char JOBS=8`` on a clean clone of commit 13add70, on all eight cores, with
                    ngspice behind a wrapper that logged each process's run folder, exit status and
                    wall time; the wrapper was not kept
L1     2026-12-20   ``tests/unit/constraints.py`` on the Liberty of commit 13add70 against that of
                    commit b1d1ba6, which run C25 rebuilt unchanged, at each corner
L2     2026-12-20   the delay, transition and energy tables of the same two Liberty files compared
                    entry by entry by a scratch script, not kept
C25    2026-12-20   ``taskset -c 0,1 .ci/run`` on a clean clone of commit 073d5fd, on an 8-core
                    machine held to two cores while C26 ran on the other six
C26    2026-12-20   ``taskset -c 2-7 .ci/run`` on a clean clone of commit 073d5fd
C29    2026-12-20   ``.ci/run`` on a clean clone of commit 563a409, on all eight cores, the last
                    run before the output C-element
P10    2026-12-20   ``signoff sim signoff/ixw_cells.toml clk_to_q`` on four forms of the output
                    C-element, each drawn by a scratch copy of ixw-cells and extracted by the
                    sign-off: C-element and inverter at the unit size (taken), the C-element folded
                    to twice the unit, a C-element of Wn 0.60 µm and Wp 1.40 µm, and an inverter of
                    that size; all four at the typical corner, the first two also at the slow and
                    fast corners, where the first found no operating point; copies not kept
P11    2026-12-20   ngspice decks on the extracted netlists of P10's taken form: power-up of both
                    flip-flops with nothing held at the three corners, and the four gate-node pair
                    strikes of bench cstage_hold at 20 fC and 200 fC at 125 °C, and at 50, 100 and
                    150 fC at the fast process, reading the slave's nodes from 14 ns to 399 µs and
                    the time at which the output crosses half the supply; the decks were not kept
C30    2026-12-20   ``taskset -c 2-7 .ci/run`` on a clean clone of commit c191a61
P12    2026-12-21   one 5 fC trial of ixw-strike on ixw_dff_dice's node sA at the slow corner,
                    taken from its session log and run alone by ngspice: as logged, with a quarter
                    of the longest step, and with abstol 1e-12, reltol 1e-3, chgtol 1e-16 or trtol
                    1; only the last four kept the time step; the decks were not kept
C31    2026-12-20   ``taskset -c 0,1 .ci/run`` on a clean clone of the commit that follows c191a61
                    with the documents of its figures, on an 8-core machine held to two cores
C32    2026-12-20   ``taskset -c 2,3 .ci/run`` on a clean clone of the commit that adds the fault
                    powerup_edge, on an 8-core machine held to two cores while C31 ended on two
                    others
C33    2026-12-20   ``taskset -c 4-7 .ci/run`` on a clean clone of the commit that cites the
                    design review and this document by title, while C32 ran on two other cores
P13    2026-12-21   the wrong-phase fault: tests/faults/wrong_phase.patch applied to a copy of
                    clean clone C34, views built and extracted by ``signoff extract`` there, and
                    ixw-strike on rows sb_q_1 and sbr_qr_1 of ixw_dff_fb at the typical and slow
                    corners
P14    2026-12-21   ixw-strike as committed with doc/critical_charge.rst, on the netlists that
                    ``signoff extract`` gave in C34, both cells at both corners as four processes
                    on eight cores, seeded with the answers of P15
P15    2026-12-21   the step settings of ixw-strike: one ixw_dff_dice trial at 74 and 80 fC by
                    ``ngspice -b`` at six settings of reltol, longest step and pace source, and
                    the whole study at three settings, the first two seeded with an earlier run's
                    answers; the deck script was not kept
C35    2026-12-21   ``taskset -c 2-7 .ci/run`` on a clean clone of commit 7801d31
C36    2026-12-21   ``taskset -c 0,1 .ci/run`` on a clean clone of commit 7801d31, on an 8-core
                    machine held to two cores while C35 ran on the other six
C37    2026-12-21   ``taskset -c 2-7 .ci/run`` on a clean clone of the commit that follows 7801d31
                    with the figures of C35 and C36, the worker count of the taskset and a
                    test of a trial without its measures
C38    2026-12-21   ``taskset -c 0,1 .ci/run`` on a clean clone of the same commit as C37, beside it
C39    2026-12-21   ``.ci/run`` on a clean clone of the commit after C37's that gives ixw-strike one
                    reader of worded lines and a plan whose end points are added on their own
B1     2026-12-19   step block of C5 (block/ixw_block.tcl and block/stream.py) and the routed
                    check of its sign-off, on the former block of four rows of 100.8 µm
B2     2026-12-19   a scratch copy of B1's block with the interior taps replaced by fillers,
                    checked with the kit's DRC deck; the copy is not kept
=====  ===========  =============================================================================

2. Steps and wall times
=======================

The steps of ``make test`` and their wall times are given in the table below, before the
sessions of ixw-char in runs C21 on two cores and C22 on six, and after them in runs C25 on two
cores and C26 on six. C21 ran beside C22, and C25 beside C26, on the other cores of the same
machine. ``make deps`` runs before the clock starts and takes under a second where everything is
installed.

==============  ===========  ===========  ===========  ===========  ===============================================
Step            C21          C22          C25          C26          Content
==============  ===========  ===========  ===========  ===========  ===============================================
tools           52.2 s       30.0 s       97.7 s       37.6 s       CMake build of ixw-cells, ixw-char, ixw-hold,
                                                                    ixw-check and the tests
unit            10.3 s       10.0 s       34.4 s       36.4 s       ctest, 40 tests in C21 and 43 in C25, with
                                                                    search_decks 22 s of them
views           1.4 s        1.0 s        1.0 s        0.7 s        GDS, LEF and side files of eight cells
probe           18.5 s       12.7 s       18.1 s       16.7 s       dantenna extraction and DRC of the template probes
char            1279.0 s     459.3 s      478.7 s      194.9 s      signoff extract, then ixw-char at three corners
openroad        18.3 s       12.7 s       23.3 s       15.0 s       CTS, placement and routing of the test block on
                                                                    JOBS threads
stream          0.4 s        0.4 s        0.3 s        0.3 s        KLayout stream-out of the block
transient       3.2 s        3.3 s        4.2 s        3.3 s        one ngspice transient of the extracted ixw_clkdrv_x4
signoff         808.1 s      339.2 s      1067.8 s     426.2 s      ``signoff run signoff/ixw_cells.toml``, SIGNOFF OPEN
total           2192 s       869 s        1726 s       732 s        ``.ci/run`` as a whole
==============  ===========  ===========  ===========  ===========  ===============================================

Every sign-off ends SIGNOFF OPEN because the two spec rows on the minimum pulses of ixw_dff_fb
are missed and stand in signoff/pending. The sign-offs include the benches spacing_fb and
spacing_dice, a few seconds in all, and the planted fault close_drains, 126 s in C21 and 200 s
in C25. For the fault, the sign-off copies the project, applies the patch, builds a fresh
ixw-cells and the views in the copy (``make views CMAKE_DIR=build/fault-cmake``), extracts the
patched ixw_dff_fb and runs the spacing row alone. The routed check of the larger block took
95 s in C21 and 91 s in C25. C26 ended within a minute of the start of C25's sign-off, whose
check arcs took 842 s. C16, on an earlier commit, failed in bench retention
(doc/retention.rst, section 6).

The critical-charge study of issue 21 added the strike benches and the fault wrong_phase. Its
first runs are given in the table below, C35 on six cores and C36 on two beside it.

==============  ===========  ===========
Step            C35          C36
==============  ===========  ===========
tools           59.7 s       138.4 s
unit            50.6 s       61.7 s
views           0.8 s        2.6 s
probe           23.0 s       34.7 s
char            290.6 s      776.6 s
openroad        22.7 s       42.9 s
stream          0.5 s        0.9 s
transient       4.9 s        5.7 s
signoff         994.9 s      2400.1 s
total           1448 s       3464 s
==============  ===========  ===========

C36 met the budget of 3,600 s by 136 s. Its sign-off took 2,400 s against 1,522 s in C32, with
check spec at 1,874 s and check faults at 523 s for three faults. The strike benches took about 600 s of its wall time, beside the other benches
of check spec. In C35 and C36 ixw-strike
and ixw-hold started one worker per core of the machine rather than of the taskset, eight
sessions on C36's two cores. They now take the cores that the process may run on.

3. Simulation budget
====================

One ngspice transient of the extracted ixw_clkdrv_x4 (40 ns, 2 ps step limit, 100 fF load, one
thread, benches/clkdrv_transient.sp) took 3.44 s of wall time in run C6. A setup trial of the
extracted ixw_dff_fb took 0.86 s on one core in run P3, of which ngspice reported 0.60 s in the
transient and the rest in reading and expanding the models and the netlist.

The time of one deck of each kind, split into loading the models and the netlist and the
simulation itself, is given in the table below from run P8, on one core, as medians of 11 to 32
runs. Loading is the wall time of the same deck with its analysis removed, and for the DC decks
it is ngspice's own elapsed time before the analysis.

==========================  ==========================================  ======  =======  =======  =====
Deck kind                   Deck (typical corner)                       Wall s  Load s   Sim s    Load
==========================  ==========================================  ======  =======  =======  =====
delay and slew point        ixw_clkdrv_x4/A_X_s2_l2                     0.958   0.109    0.848    11 %
clock-to-Q point            ixw_dff_fb/clock_s2_l2                      3.083   0.181    2.901    6 %
clock-to-Q point            ixw_dff_dice/clock_s2_l2                    2.385   0.184    2.202    7 %
bisection step, hold        ixw_dff_fb/hold0_0_0/step3                  0.630   0.209    0.421    34 %
bisection step, setup       ixw_dff_fb/setup0_1_1/step3                 0.553   0.217    0.336    39 %
bisection step, pulse       ixw_dff_fb/high0_0_0/step3                  0.653   0.213    0.440    33 %
bisection step, setup       ixw_dff_dice/setup0_1_1/step3               0.461   0.192    0.269    39 %
leakage point (DC)          ixw_dff_fb/leakage000                       0.232   0.209    0.023    92 %
leakage point (DC)          ixw_clkdrv_x4/leakage0                      0.108   0.104    0.004    97 %
==========================  ==========================================  ======  =======  =======  =====

Loading takes 0.10 to 0.22 s a deck. Of that, 0.07 s is the kit's model cards, the OSDI files
take about 2 ms, and the rest is the expansion of the extracted netlist, about 0.13 s for
ixw_dff_fb. ngspice's listing shows that each hv transistor gets its own set of model cards,
because the device subcircuits include their parameter file inside the subcircuit, which fits
a cost of about 2.6 ms a transistor. The simulation outweighs the loading in every transient
deck, and loading is about a third of a bisection step. The machine's speed drifted by up to
30 % during P8, so the shares are firmer than the seconds.

Since then ixw-char runs every search and every row of a delay table in an ngspice session. A
session is one ngspice process in pipe mode, which loads the models and the netlist once and
runs each trial or table point as a step of control commands that alter the sources, run the
transient and read its measures. Each worker of the pool keeps one session per circuit: the
trials of a cell storing one level, the clock-to-Q rows of a cell, the rows of an arc. A search
starts from the answer of its neighbour in the table and interpolates towards its limit
("ixw cell datasheet", section 1), and a trial judged on the output ends three settling times
of the generous run after its last clock edge. The trials are the whole trial decks of the
bisection before, so every trial gives the same figure as it did then. The table points take
phases of 2 ns, the clock's ramp and 20 ns per pF of load instead of 3 ns, twice the ramp and
10 ns per pF, run the cycle for the clock's own energy only at the point that measures it, and
let their time step grow with a load past 30 fF, up to four times.

The ngspice processes and analyses of a characterisation, summed over the three corners, are
given in the table below, before in run P9 and after in run C25. Each deck of P9 held one
analysis, and a process of C25 serves every trial and point of its circuit on its worker.

==================================================  ===========  ===========
Kind                                                P9           C25
==================================================  ===========  ===========
ixw_clkdrv_x4 delay tables                          75           75
clock-to-Q table points of both flip-flops          150          150
setup trials                                        1,080        506
hold trials                                         1,080        477
pulse trials judged on the output                   408          214
pulse trials judged on the written latch's nodes    440          121
writes of ixw_dff_fb's hold states                  24           24
transient analyses in all                           3,257        1,567
DC operating points (leakage)                       61           61
ngspice processes                                   3,318        127
==================================================  ===========  ===========

A search takes the trials per search of the table below in run C25, counting the generous run
once for its group and, for a pulse, with the search judged on the output. Before, every setup
and hold search ran ten decks (a generous end, a check of its failing end and eight bisection
steps), and a pulse search ten, or two where its failing end already passed.

==================================  ===========  ===========
Search                              Searches     Trials each
==================================  ===========  ===========
setup                               108          4.69
hold                                108          4.42
clock-high pulse, on the output     36           3.08
clock-high pulse, on the nodes      36           1.28
clock-low pulse, on the output      36           2.86
clock-low pulse, on the nodes       36           2.08
==================================  ===========  ===========

A pulse search with few trials mostly passed at once at the longest pulse of its kind already
found, or at its own floor. In both runs one DC point of ixw_dff_fb at the fast corner lost its
time step in ngspice's transient fallback and ran again with Gear integration, which the
operating points count twice.

Every setup, hold and pulse entry of the new Liberty lies within the last bisection step of the
former characterisation at all three corners (run L1). The largest differences are −9.443 ps
for a setup (ixw_dff_fb at the typical corner), −8.610 ps for a hold (ixw_dff_dice, typical) and
−8.220 ps for a pulse (ixw_dff_fb, slow), against steps of 9.766 ps and 3.2 to 9.4 ps. The
tests search_decks and constraints_self of ``make test`` hold the session to whole decks and
the comparison to its own cases. The delay tables moved by at most 0.19 % in delay, 1.15 % in
transition and 1.40 % in energy from the shorter phases and the longer steps (run L2), and
check arcs passed every compared entry in runs C25 and C26.

Characterisation took 478.7 s of run C25 on two cores, against 1,279 s in run C21, and the
budget is 8 minutes, which C25 meets by 1.3 s. The figure depends on the load on the machine's
other cores: ixw-char of versions close to this one, run alone and held to two cores beside
three characterisations in a row on the other six, took 464 s to 626 s in runs that were not
kept.

The sign-off's own simulations (logic, arcs, and the benches clkdrv_balance, tap_rails,
kit_buf4, clk_to_q and pulse_ratio) are inside the signoff step. Bench clk_to_q holds its steps
to 10 ps, which gave the delays of 2 ps steps within 0.4 ps in run P5 and shortened that bench
from 10.0 to 2.4 minutes on six cores. Bench pulse_ratio runs 16 bisections per corner, the two
flip-flops side by side in each run, in one ngspice session.

The critical-charge benches strike_fb and strike_dice run 132 rows at two corners. Each search
starts from its answer in cells/ixw_strike_seeds.txt and takes two trials where that answer still
holds, and one for a row kept at the ceiling. A state that ends the window moved is followed
through the 800 µs hold in a second run. The counts of run P14 are given in the table below.

==============  ============  ===========  =====================  =====================
Cell, corner    Trials        Followed     Processor time (s)     Wall time (s)
==============  ============  ===========  =====================  =====================
fb, typical     205           91           386                    132 (3 workers)
fb, slow        209           81           367                    124 (3 workers)
dice, typical   69            0            61                     61 (1 worker)
dice, slow      69            0            60                     60 (1 worker)
==============  ============  ===========  =====================  =====================

Trials include the fixed-charge checks. The same study took 1,308 s of processor time with
reltol 1e-3 and 0.5 ns steps but the denser pace source and hold steps, and its first run, with
reltol 1e-4 and seeds for the rows of an earlier run only, 9,053 s (run P15). The fault
wrong_phase builds only the layout generator in its copy, as close_drains now does too, and its
bench strike_fb_phase re-runs one row.

Bench retention runs at each corner at −40 °C and 125 °C, six runs of ixw-hold. Each writes
four hold cases and studies 16 gate nodes with a DC sweep, a restore sweep and a 40 ns ramp,
and 8 storage nodes with one DC point each, plus the three simulations of a node that floats.
At 125 °C it adds one transient of the whole cell over about 3 to 7 ms of hold. That is 60 decks
at −40 °C and 85 at 125 °C, 435 in all, most of them DC sweeps under a second. In run R1 on
eight cores the bench took 70 s of wall time and 7.3 minutes of processor time.
