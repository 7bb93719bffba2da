..
   ==========================================================================
   ci.rst
   CI steps, wall times and the simulation budget
   ==========================================================================

==================
ixw CI and budget
==================

CI runs .ci/run on a clean clone with an empty HOME. It installs the Debian packages it uses,
checks that the machine's EDA tools and the kit are present, and calls ``make test``. The run
fails where a unit test fails, where a probe, the characterisation or the block flow fails, or
where signoff ends with SIGNOFF FAIL or SIGNOFF ERROR. The budget is 60 minutes on a 2-core
machine.

1. Runs
=======

The figures in the project's documents name one of the runs below.

=====  ===========  =============================================================================
Run    Date         What was run
=====  ===========  =============================================================================
C4     2026-12-19   ``taskset -c 0,1 make test JOBS=2`` from an empty build/, on an 8-core machine
                    held to two cores, with the tools already installed. Its sign-off failed one
                    item, the pairing of committed and rebuilt Verilog models, because the glob
                    took ixw_dff_fb.v, which has no rebuilt view; the configuration now names
                    the rebuilt models cell by cell, and every other check passed
P1     2026-12-19   step probe of C4: ``signoff run signoff/ixw_probe.toml --only drc``
P2     2026-12-19   step probe of C4: ``signoff extract signoff/ixw_probe.toml ixw_probe_dantenna``
B1     2026-12-19   step block of C4 (block/ixw_block.tcl and block/stream.py) and the routed
                    check of its sign-off
B2     2026-12-19   a scratch copy of B1's block with the interior taps replaced by fillers,
                    checked with the kit's DRC deck; the copy is not kept
=====  ===========  =============================================================================

2. Steps and wall times
=======================

The steps of ``make test`` and their wall times in run C4 are given in the table below. apt
takes a further few seconds where the packages are installed already.

==============  ===========  =====  ===========================================================
Step            Wall time    Cores  Content
==============  ===========  =====  ===========================================================
tools           31.1 s       2      CMake configure and build of ixw-cells, ixw-char and tests
unit            1.8 s        1      ctest, 19 tests, including the hand delay check
views           0.8 s        1      ixw-cells writes GDS, LEF and side files of seven cells
probe           14.1 s       2      dantenna extraction and DRC of the template probes
next            23.2 s       2      drawn checks of ixw_dff_fb, which is not in the library yet
char            631.3 s      2      signoff extract, then ixw-char at three corners
openroad        9.5 s        1      placement and routing of the test block
stream          0.4 s        1      KLayout stream-out of the block
transient       2.7 s        1      one ngspice transient of the extracted ixw_clkdrv_x4
signoff         334 s        2      ``signoff run signoff/ixw_cells.toml``; the rest of the total,
                                    as the step stopped on its failed item before printing its time
total           1049 s       2      ``make test`` as a whole
==============  ===========  =====  ===========================================================

3. Simulation budget
====================

One ngspice transient of the extracted ixw_clkdrv_x4 (40 ns, 2 ps step limit, 100 fF load, one
thread, benches/clkdrv_transient.sp) took 2.63 s of wall time in run C4, most of it the loading
of the kit's OSDI models.

Characterisation ran 1,466 ngspice decks in run C4, in a pool of single-thread runs as wide as
the cores. Per corner, ixw_clkdrv_x4 takes 25 transients and two DC points, and the tie cells
one DC point each. ixw_dff_dice takes 25 clock-to-Q transients, eight DC points for leakage,
and 48 bisections (setup and hold on a 3 × 3 table for both data levels, and the two pulse
widths at three clock edges for both levels), each a reference run, a check of its failing end
and eight steps. The 1,466 decks took 631.3 s on two cores, about 0.9 s per deck and core. The sign-off's own
simulations (logic, arcs, and the benches clkdrv_balance, tap_rails, kit_buf4 and clk_to_q)
are inside the signoff step. The critical-charge searches and the retention study are not built
yet, so the counts of transients that the architecture budgets for them are not measured here.
