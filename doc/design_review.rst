Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and a
second set of cases was later raised by reading the plan and the specification. Cases found while building are
reviewed the same way and numbered on. This table keeps each case that held, what was done about it, and the test
or run that covers it. A part that is not built yet names its row in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - hdll dfrtp_1 converted from CDL as first planned: its four 0.36 um nfet_01v8 devices have no model bin, and
       ngspice stops.
     - serious
     - An nfet_01v8 narrower than 0.42 um becomes special_nfet_01v8, as in the hd SPICE. signoff simulates the
       converted hdll netlists through its ``netlist`` key.
     - tests/test_netlist.py (device sizes, a transient of each converted cell, hd CDL against hd SPICE within 3%)
   * - DR-2
     - hd dlrtp_1 has no output edge at its closing GATE edge, so a clock-to-Q pushout reference cannot be taken.
     - serious
     - The latch's pushout is taken on release-to-Q with GATE open.
     - not built yet (release1:cells:dlrtp_1)
   * - DR-3
     - Under pass-fail, recovery and removal are one boundary (hd dfrtp_1 at 0.01 ns: 171.26 ps), so a corner case
       built from them is a 0.1 ps pulse with overlapping ramps.
     - serious
     - The pass-fail library states recovery = -removal, and every report and Liberty file says so. The deck
       generator refuses PWL times that do not increase. The contour and corner case will use pushout only.
     - tests/test_method.py (recovery = -removal within 0.2 ps on hd dfrtp_1), tests/test_search.py (PWL times)
   * - DR-4
     - A starting bracket of five ramps plus 2 ns needs 18 to 21 transients of 28 to 35 ns at 1.5 ns slews, and
       the CI sample took about 90 minutes on 2 cores.
     - serious
     - Each point starts from +-50 ps around its neighbour and doubles to bracket, the window follows the edges,
       pushout uses a bracketed secant, and .ci/run prints its elapsed time.
     - tests/test_search.py, tests/test_method.py, the elapsed time that .ci/run prints
   * - DR-5
     - On hd dfrtp_1 the midpoints of the kit's 3 x 3 grid miss bilinear interpolation by up to 16 ps.
     - serious
     - Refinement checked against a cubic fit, a written grid denser than the measured one, and a replay of unseen
       slews against direct runs, within a 1.5 ps budget.
     - tests/test_grid.py, tests/test_replay.py, ``make replay``, the error budget in reports/dfrtp_1_tt.md
   * - DR-6
     - Pass-fail and pushout jobs shared a run folder, so a resumed run could label one as the other, and a
       planted netlist fault was never measured.
     - serious
     - Criterion and fraction are in every path, results sit beside a digest of netlist, deck, header and
       settings, and are written under a temporary name and renamed.
     - tests/test_measure.py
   * - DR-7
     - The synchroniser's reset port drives RESET_B directly, so the path delay and its 10% bound are zero.
     - serious
     - Both timed paths start at a launching flop's clock, and a path miss fails CI.
     - not built yet (release3:paths:synchroniser, release3:paths:tree)
   * - DR-8
     - abc stops on a library of flops alone.
     - serious
     - Flops are mapped with ``dfflibmap -liberty`` on Lirem's library, gates with ``abc -liberty`` on the kit's.
     - ``make map`` in ``make check``, tests/test_mapping.py
   * - DR-9
     - The plain netlists are about 40% faster in clock-to-Q than the kit's tables, and constraint offsets follow
       that offset.
     - serious
     - Reports print each constraint offset beside the clock-to-Q offset and name the plain netlist as the first
       cause.
     - reports/dfrtp_1_tt.md
   * - DR-10
     - At a 0.5 ps maximum step ngspice stopped with "timestep too small" at a reset ramp corner.
     - minor
     - The step test runs at 0.7 ps and an abort fails it. A transient that ngspice stops short is rerun once at 0.9
       of the step, and any stop that the deck does not account for fails the session.
     - tests/test_method.py (0.7 ps against 1 ps), tests/test_session.py (stopped transients)
   * - SR-1
     - ``make lib CORNERS="tt ss ff"`` writes every cell to lib/, while CI proves only the dfrtp_1 sample, so a
       committed library that misses a gate or draws an OpenSTA warning would ship.
     - serious
     - CI judges every committed library, not only the sample it rebuilds: OpenSTA reads each with no warning
       (``make read``), the replay measures unseen points of each, and signoff runs on the committed files. A corner
       is added to signoff/lirem.toml when its libraries are committed.
     - ``make read``, ``make replay``, ``make signoff``, tests/test_reading.py
   * - SR-2
     - Minimum pulse width measured in one state: a RESET_B pulse on dfrtp_1 with CLK high must also flip the master,
       and a clock pulse storing 0 over 1 is never measured.
     - serious
     - Asserting pulses are to be measured at both clock levels (latch: GATE closed) and clock pulses with both data
       values, the larger width written, and every state replayed.
     - not built yet (release2:mpw:clock, release2:mpw:async)
   * - DR-11
     - The monotone cubic (PCHIP) in plain log slew, as planned, does not settle within 9 points on an axis. In
       development runs (2026-12-20) the 5-point fits missed the 9-point grids by 7 to 11 ps. Read as log(slew +
       0.1 ns), which is linear where the constraints are flat, the misses fell, but all eight tables of dfrtp_1
       still ended with midpoints missing by 0.87 to 2.7 ps when an axis reached 9 points, because the monotone
       cubic's slopes are only first-order accurate on smooth data.
     - serious
     - The fit is a not-a-knot cubic spline in log(slew + 0.1 ns). With it, hd pass-fail recovery agreed at 7 by 7
       and hdll pushout recovery at 8 by 8 in the same development run.
     - tests/test_grid.py, ``make replay``, the grids in reports/dfrtp_1_tt.md
   * - DR-12
     - A pushout reference taken with each point's own release ramp moved by 0.41 ps between release transitions of
       0.01 and 1.5 ns (hd dfrtp_1, clock 1.5 ns). There clock-to-Q grows only 0.12 ps per ps of skew, so the
       recovery moved by 3.5 ps.
     - serious
     - The reference is always taken with the kit's shortest release transition, so it depends on the clock ramp
       alone and is the same in every session and in the replay.
     - tests/test_method.py (window and reference), ``make replay``
   * - DR-13
     - Checking each midpoint by a full search costs about 8 transients, and a 9 x 9 grid has 208 midpoints and cell
       centres to check.
     - serious
     - A midpoint is checked by two runs at its prediction +-0.6 ps, which must give opposite verdicts, and is
       searched in full only where it misses or joins the grid.
     - tests/test_search.py (check verdicts), tests/test_grid.py
   * - DR-14
     - ngspice also stops with "timestep too small" at the very end of a transient, with its data whole.
     - minor
     - Each transient prints where it ended, and the session accepts a stop only where the deck reran it or where it
       ended.
     - tests/test_session.py
   * - DR-15
     - The refined tables of both criteria and both kits do not fit CI's hour on 2 cores.
     - serious
     - CI measures hdll dfrtp_1 under pass-fail afresh and models every committed library again from the
       measurements committed beside it. signoff's [[rebuilt]] holds the committed libraries to both, and the replay
       and signoff judge every committed library.
     - .ci/run and the elapsed time it prints
   * - DR-16
     - hd dfrtp_1 pushout recovery ended with 4 of 139 midpoints missing by 0.60 to 0.86 ps at axes of 7 and 8
       points (development run, 2026-12-20). Joining them all would make 10 points on an axis, so the arc was left
       out, although one more point on each axis might have served.
     - minor
     - Where joining every missing midpoint would pass the cap, the missing ones are measured in full and each axis
       takes those that miss most until it holds 9. The arc is left out only when an axis is full and a midpoint
       still misses.
     - tests/test_grid.py (trim in either order, the restless surface)
