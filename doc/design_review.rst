Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and a
second set of cases was later raised by reading the plan and the specification. This table keeps each case that
held, what was done about it, and the test or run that covers it. A part that is not built yet names its row in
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
     - Refinement in log slew with a monotone cubic, and a denser written grid, within a 1.5 ps budget.
     - not built yet (release1:grid:refinement, release1:replay:unseen)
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
     - CI reads every committed library with OpenSTA and fails on any warning (``make read``). ``make lib`` is still
       to prove each cell, corner and criterion before it copies a library to lib/.
     - ``make read``, tests/test_reading.py; the rest not built yet (release1:libraries:gates)
   * - SR-2
     - Minimum pulse width measured in one state: a RESET_B pulse on dfrtp_1 with CLK high must also flip the master,
       and a clock pulse storing 0 over 1 is never measured.
     - serious
     - Asserting pulses are to be measured at both clock levels (latch: GATE closed) and clock pulses with both data
       values, the larger width written, and every state replayed.
     - not built yet (release2:mpw:clock, release2:mpw:async)
