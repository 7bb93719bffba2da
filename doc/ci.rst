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
fails where a unit test fails, where a probe fails, or where signoff ends with SIGNOFF FAIL or
SIGNOFF ERROR. The budget is 60 minutes on a 2-core machine.

1. Runs
=======

The figures in the project's documents name one of the runs below.

=====  ===========  =============================================================================
Run    Date         What was run
=====  ===========  =============================================================================
C1     2026-12-19   ``taskset -c 0,1 make test JOBS=2`` from an empty build/, on an 8-core machine
                    held to two cores, with the tools already installed
P1     2026-12-19   step probe of C1: ``signoff run signoff/ixw_probe.toml --only drc``
P2     2026-12-19   step probe of C1: ``signoff extract signoff/ixw_probe.toml ixw_probe_dantenna``
=====  ===========  =============================================================================

2. Steps and wall times
=======================

The steps of ``make test`` and their wall times in run C1 are given in the table below. apt
takes a further few seconds where the packages are installed already.

==============  ===========  =====  ===========================================================
Step            Wall time    Cores  Content
==============  ===========  =====  ===========================================================
tools           9.5 s        2      CMake configure and build of ixw-cells and the unit tests
unit            0.7 s        1      ctest, 12 tests, KLayout read-back of every generated GDS
views           0.4 s        1      ixw-cells writes GDS, LEF and side files of four cells
probe           9.7 s        2      dantenna extraction and DRC of the template probes
transient       3.2 s        1      extraction of ixw_clkdrv_x4 and one ngspice transient
signoff         18.5 s       2      ``signoff run signoff/ixw_cells.toml``, SIGNOFF OPEN
total           42 s         2      ``make test`` as a whole
==============  ===========  =====  ===========================================================

3. Simulation budget
====================

One ngspice transient of the extracted ixw_clkdrv_x4 (40 ns, 2 ps step limit, 100 fF load, one
thread, benches/clkdrv_transient.sp) took 1.82 s of wall time in run C1, most of it the loading
of the kit's OSDI models. The sign-off's own simulations (logic of four cells and the
clkdrv_balance bench) are inside the signoff step. Characterisation, the critical-charge
searches and the retention study are not built yet, so the counts of transients that the
architecture budgets for them are not measured here.
