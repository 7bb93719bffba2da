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
C5     2026-12-19   ``taskset -c 0,1 make test JOBS=2`` from an empty build/, on an 8-core machine
                    held to two cores, with the tools already installed
P1     2026-12-19   step probe of C5: ``signoff run signoff/ixw_probe.toml --only drc``
P2     2026-12-19   step probe of C5: ``signoff extract signoff/ixw_probe.toml ixw_probe_dantenna``
B1     2026-12-19   step block of C5 (block/ixw_block.tcl and block/stream.py) and the routed
                    check of its sign-off
B2     2026-12-19   a scratch copy of B1's block with the interior taps replaced by fillers,
                    checked with the kit's DRC deck; the copy is not kept
=====  ===========  =============================================================================

2. Steps and wall times
=======================

The steps of ``make test`` and their wall times in run C5 are given in the table below. apt
takes a further few seconds where the packages are installed already.

==============  ===========  =====  ===========================================================
Step            Wall time    Cores  Content
==============  ===========  =====  ===========================================================
tools           30.4 s       2      CMake configure and build of ixw-cells, ixw-char and tests
unit            1.6 s        1      ctest, 19 tests, including the hand delay check
views           0.7 s        1      ixw-cells writes GDS, LEF and side files of eight cells
probe           13.7 s       2      dantenna extraction and DRC of the template probes
char            1345.5 s     2      signoff extract, then ixw-char at three corners
openroad        13.9 s       1      placement and routing of the test block
stream          0.2 s        1      KLayout stream-out of the block
transient       1.7 s        1      one ngspice transient of the extracted ixw_clkdrv_x4
signoff         630.0 s      2      ``signoff run signoff/ixw_cells.toml``, SIGNOFF PASS
total           2038 s       2      ``make test`` as a whole
==============  ===========  =====  ===========================================================

3. Simulation budget
====================

One ngspice transient of the extracted ixw_clkdrv_x4 (40 ns, 2 ps step limit, 100 fF load, one
thread, benches/clkdrv_transient.sp) took 1.71 s of wall time in run C5, most of it the loading
of the kit's OSDI models.

Characterisation ran 2,885 ngspice decks in run C5, in a pool of single-thread runs as wide as
the cores. Per corner, ixw_clkdrv_x4 takes 25 transients and two DC points, and the tie cells
one DC point each. Each flip-flop takes 25 clock-to-Q transients, eight DC points for leakage,
and 48 bisections (setup and hold on a 3 × 3 table for both data levels, and the two pulse
widths at three clock edges for both levels), each a reference run, a check of its failing end
and eight steps. The 2,885 decks took 1345.5 s on two cores, about 0.9 s per deck and core. The
sign-off's own simulations (logic, arcs, and the benches clkdrv_balance, tap_rails, kit_buf4 and
clk_to_q) are inside the signoff step. The critical-charge searches and the retention study are
not built yet, so the counts of transients that the architecture budgets for them are not
measured here. With them the two-core run will need the brackets of one corner carried into the
next, because characterisation already takes 22 of the 60 minutes.
