Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and a second
set of cases was later raised by reading the plan and the specification. Cases found while building are numbered on.
The PR cases were found by a probe of the cell's state before the measured edge, and the RR cases come from the
fourth round of the design review, on the two starts; the TR cases come from its third round, on the dependent
measurement. The PA cases were found while building the timed paths and in the issues raised since. This table keeps
each case that held, what was done about it, and the test or run that covers it. A part that is not built yet names
its row in signoff/pending.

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
     - tests/test_netlist.py (device sizes, a transient of every converted cell of the plan)
   * - DR-2
     - hd dlrtp_1 has no output edge at its closing GATE edge, so a clock-to-Q pushout reference cannot be taken.
     - serious
     - The latch's pushout is taken on release-to-Q with GATE open.
     - tests/test_latch.py, lib/tt/ (dlrtp_1)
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
     - ``make paths`` in ``make check`` (path delays 207 ps in hd's synchroniser, 221 ps in hdll's and 406 ps in the
       reset tree, so bounds of 20.7, 22.1 and 40.6 ps), tests/test_paths.py (the bound 0.5 ps either side through a
       raised recovery table)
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
     - CI judges every committed library, not only the sample it rebuilds: signoff reads each with OpenSTA and
       Yosys, because every file in lib/ must be named in signoff/lirem.toml; CI replays one unseen point of each
       constraint table; and the arc records must account for every arc. ``make publish`` replays every table in
       full before the libraries are committed and leaves out any that misses.
     - tests/test_signoff_config.py (every committed library in the configuration), ``make replay-one``,
       ``make omitted``, ``make signoff``
   * - SR-2
     - Minimum pulse width measured in one state: a RESET_B pulse on dfrtp_1 with CLK high must also flip the master,
       and a clock pulse storing 0 over 1 is never measured. A probe held this (hd dfrtp_1, tt, 0.01 ns ramps,
       0.5 fF, widths stepped by 5 ps, 2026-12-20): a RESET_B low pulse cleared Q at 105 ps with CLK low and only at
       175 ps with CLK high, and a CLK high pulse stored a 1 at 60 ps and a 0 at 35 ps.
     - serious
     - Asserting pulses are measured at both clock levels (latch: GATE closed and open) and clock pulses storing both
       data values (the scan flop also through SCD), each state in its own deck; the largest width is written, and
       the replay measures every state and takes the largest.
     - tests/test_pulse.py (the states of each cell kind, the largest in either order), ``make replay-one``
   * - SR-3
     - At slow slews a minimum pulse is shorter than its own ramps, so the second ramp of one PWL source would start
       before the first ends; ``alterparam`` changes the width after the deck generator has checked it, and ngspice
       only warns and runs another waveform.
     - serious
     - A short pulse is two ramps that meet where they cross, its width taken at the input thresholds; the session
       computes the source's points for every run and fails one whose times would not increase, and ngspice's
       warning about a source, like any stderr line, fails the session. The recovery and removal decks drive each
       pin with a single ramp of its own source, so their PWL times cannot fall.
     - tests/test_pulse.py (a pulse shorter than its ramps, reversed and repeated times, the warning)
   * - SR-4
     - The dependent corner case run with the kit's tables would release reset past Lirem's removal limit, because
       the kit's limits sit far from the plain netlist's, so it would fail even if the kit's tables were right.
     - serious
     - Each kit value is run alone first with the other edge relaxed; a joint failure is reported only where both
       hold alone, and the point otherwise reads undecided, with the failing value's offset, until the extracted
       netlists are run.
     - tests/test_dependent.py (the classifier with each kit value failing alone, in either order, and both
       holding), ``make dependent`` (the kit set of reports/corner_case.md)
   * - SR-5
     - On the dependent contour a runt Q pulse that crosses half the swing and is pulled back would count as stored,
       and the releasing-level pulse width would pick exactly such points.
     - serious
     - The contour and the corner case require Q within 10% of the stored rail before the re-assertion turns it
       back, with no fall back past half before that, as the independent criteria do; the releasing-level pulse
       width uses the same verdict. The asserting pulse of an open latch, after which Q follows D again, passes
       only when Q comes within 10% of the forced rail (DR-24).
     - tests/test_dependent.py (a peak of 0.88 and 0.92 of the swing, a fall back to 0.48 and 0.52),
       tests/test_contour_bench.py (the verdict computed apart from .meas lines), tests/test_pulse.py for the open
       latch; the releasing-level width is not built yet (release2:mpw:releasing)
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
     - The reference is always taken with the kit's slowest release transition, after which the flop has settled
       (PA-4), so it depends on the clock ramp alone and is the same in every session and in the replay.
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
   * - DR-17
     - hd dfrtp_1 pushout recovery still ended with midpoints missing by 0.61 and 0.65 ps at axes of 8 and 9 points,
       and was left out. Dense sweeps along the release transition (clock at 0.01, 0.07, 0.24, 0.5 and 1.5 ns,
       2026-12-20) show no noise (1 ps and 0.5 ps steps agree within 0.02 ps, scatter within the 0.1 ps resolution)
       but a surface that bends twice between release transitions of 0.1 and 0.3 ns at every clock transition: its
       second derivative in log(slew + 0.1 ns) steps from about 35 to 160 and back to 95 there. With four of the
       9 points of that axis needed above 0.5 ns, the midpoints at 0.115 and 0.24 ns could not join the grid.
     - serious
     - The measured cap rises from 9 to 12 points an axis, so the grid can take lines where the surface bends. The
       0.6 ps acceptance and the 2 ps replay bound are unchanged.
     - tests/test_grid.py (a surface with a narrow bend settles within the cap), ``make publish`` (replay of the arc)
   * - DR-18
     - The deck's fall-back check counted every sample after the rising crossing of half, but ``meas`` keeps the
       crossing time to 7 digits, so a sample between the rounded and the true crossing read as a fall back. A clean
       rise to the rail then failed (behavioural stand-ins, Q crossing half 2 ps after the clock, and a dip to 0.52).
       In a pushout reference run the same false verdict stops the session.
     - serious
     - Samples within a millionth of the crossing time are counted as before it, which is 20 times the rounding.
     - tests/test_verdicts.py (each limit of the deck, just short of it and just past it)
   * - DR-19
     - The search cost a cell pair about 81 CPU-minutes at tt. The eight constraint tables of dfrtp_1 in the
       measurement that commit 6aaa88b holds took 8,569 transients (reports/search_cost_before.json), because each
       table was searched alone, although pass-fail recovery and removal are one boundary and pushout removal lay on
       it; each grid point past the first started from +-50 ps around its neighbour, every midpoint check took two
       runs of its own, and the 16 midpoints of the kit's grid were checked although every table missed them all.
     - serious
     - The four tables of a cell are measured together. Each transient is judged under every verdict and narrows
       every bracket that it falls in; each table keeps its own verdicts, grid and refinement. Four brackets a point
       do not fit the control language's scalar variables, so the search moved from the deck's ``.control`` loop to
       Python, which drives one pipe-mode ngspice session a core and reads each run's end level, peak and delay.
       Points past the kit's first row and column start at +-1 ps around a prediction, a check runs at +-0.3 ps
       before +-0.6 ps so that the bracket it leaves decides later checks of the point, the refinement starts from
       the kit's axes with their midpoints, and KLU solves the circuit (0.74 s against 0.85 s for a 4.5 ns
       transient). The measurement of this commit took 3,399 transients for the eight tables, and ``make lib`` of
       dfrtp_1 took the time that the README's budget gives. At the points that both measurements share, every value
       lies within 0.1 ps of 6aaa88b's. The grids of hd pushout recovery (9 by 10 against 8 by 10) and hdll removal
       (8 by 8 against 7 by 6) came out larger, because checks within the resolution of their 0.6 ps limit fell the
       other way, and their written tables lie up to 0.55 and 0.76 ps from the old ones at a written point. Direct
       runs at those two points (2026-12-20, seeded at the new value +-2 ps) put the new tables 0.14 and 0.06 ps off
       and the old ones 0.69 and 0.82 ps off, so the difference is the old grids' error.
     - tests/test_shared.py (shared brackets, a known gap between recovery and removal, checks of one boundary under
       three criteria in two runs, transients a point), tests/test_search.py, tests/test_grid.py, ``make lib``
   * - DR-20
     - The delay deck left 300 ps after each edge that moves the output. hdll dfrtp_4 and dfstp_2 take about 330 ps
       from the clock to Q at the kit's smallest slew and load, so the crossing of 20% came after the next edge's
       window and ngspice's measure failed (development run, 2026-12-20).
     - serious
     - The deck leaves 600 ps, plus the load's share, after every such edge, and a failed measure still fails the
       job.
     - ``make lib`` (every cell's delay tables), tests/test_delay.py
   * - DR-21
     - The pushout reference of the flops is taken with one release ramp whatever the point's, because their delay
       runs from the clock. The latch's delay runs from the release, and a slow release ramp lengthens it (hd dlrtp_1 at a
       GATE transition of 0.01 ns: 63.9 ps at a release transition of 0.01 ns, 130.8 ps at 0.5 ns), so with the
       shortest ramp as its reference every point of a slow release would fail.
     - serious
     - The latch's reference is taken with the point's own release ramp and keyed by both ramps. It equals the
       release-to-Q delay of a separately written deck within 10%.
     - tests/test_latch.py
   * - DR-22
     - The delay deck left 200 ps after an edge that moves no output. The kit's setup of SCE against CLK reaches
       0.41 ns at tt (hdll sdfrtp_1), and with 200 ps after SCE rose hdll sdfrtp_1 did not store a 0 through SCD at
       any point of its delay table, so the measure of that edge failed (development run, 2026-12-21).
     - serious
     - The delay deck leaves 1 ns after every edge of SCE or SCD. A failed measure still fails the job.
     - ``make lib`` (sdfrtp_1's delay tables in both kits)
   * - DR-23
     - A scan flop's recovery and removal depend on which input carries the data: with SCE = 1 the path runs through
       the scan mux from SCD, with SCE = 0 from D. Measured with one setting, the library would state the other's
       limit wherever the two differ.
     - serious
     - Each SCE level is measured as its own set of tables, the selected input holding the value to be stored and
       the other its opposite, and the written table is the larger of the two fits at every point on a grid that
       holds that larger surface within 0.6 ps. The replay searches both levels and takes the larger. The two
       levels of sdfrtp_1 differ by at most 2 ps at the kit's grid points (SCE = 1 the larger on removal), in the
       run that made the committed libraries.
     - tests/test_scan.py (the larger in either order), tests/test_cells.py (both levels through ngspice),
       ``make replay-one``
   * - DR-24
     - An open latch follows D again once an asserting pulse on RESET_B ends, so with D at the stored value Q can
       never stay at the forced level, and a verdict that asks it to would find no width at all.
     - serious
     - In that state the pulse passes when Q comes within 10% of the forced rail (the rule of SR-5), and under
       pushout when its delay also stays within (1 + f) of the reference. The latch's GATE carries only its open
       pulse, as the kit's, because a closed pulse stores nothing.
     - tests/test_pulse.py (the open latch either side of 10%)
   * - DR-25
     - A pulse-width state name holding a comma ("CLK high, D=1") split its row of result.csv, and the model would
       have read shifted columns.
     - minor
     - State names hold no comma, and writing a result whose text field holds a comma or a line break fails.
     - tests/test_measure.py
   * - DR-26
     - The pass-fail verdict of a pulse need not be monotone in its width. hd dfrtp_4's RESET_B low pulse with CLK
       high at a 0.027 ns transition passes at 195.85 to 205 ps, fails at 212.363 ps, where the release meets Q
       mid-edge and Q falls back to 0.486 of the swing, and passes from 220 ps on (development run, 2026-12-21).
       The search stopped on the inverted bracket.
     - serious
     - The bracket of a pulse lies above the widest failing width seen, so the written width holds for every wider
       pulse that was run, and the widths that passed below a failure are kept in the state's record. An island
       that no run lands in stays unseen; the replay and the separately written testbench run other widths.
     - tests/test_pulse.py (the bracket above an island, in either order)
   * - DR-27
     - ngspice stopped the 1525 ps reference RESET_B pulse of hdll dfrtp_1, dfrtp_4, dlrtp_1 and dfstp_2 (SET_B) at
       0.01 ns with "timestep too small" at the corner where its second ramp starts, and the pulse-width job failed.
     - serious
     - A pulse run that stops more than 1 ps short of its end is run once more at 0.9 of the step, as the
       constraint deck does (DR-10); a second stop fails.
     - tests/test_pulse.py (that reference run of hdll dfrtp_4)
   * - MR-1
     - The hdll conversion kept the CDL's stress values (sa=0.265 sb=0.265 sd=0.28), which every device of both CDLs
       carries and the hd SPICE never does. The hd CDL converted with them put the pass-fail boundary of dfrtp_1 at
       161.5 ps against 171.2 ps for the hd SPICE, and the clock-to-Q test of 3% passed.
     - serious
     - The converter drops sa, sb and sd, and is held to the hd SPICE on recovery under both criteria within
       0.2 ps and on clock-to-Q within 0.5%. Every hdll library was measured again.
     - tests/test_netlist.py (hd CDL against hd SPICE), lib/tt/lirem_hdll__tt__*.lib
   * - MR-2
     - The output devices of hdll dfrtp_4 and dfstp_2 carry m=4 and m=2 in the CDL. The model subcircuits scale only
       mismatch by mult, so keeping m as mult would build the drivers at a quarter and a half of their strength.
     - serious
     - Each of m parallel devices is written on a line of its own, as the hd SPICE does, and devices are counted as
       the sum of m.
     - tests/test_netlist.py (devices counted by m, clock-to-Q of dfrtp_4 and dfstp_2 at the largest load)
   * - MR-3
     - The corner case from the kit's tables on plain netlists: the kit's recovery alone already fails for the reset
       flops (hd dfrtp_1 releases 228.7 ps after the clock, where the plain netlist stops storing at 171.2 ps).
     - serious
     - Such a cell reads undecided, with the offset of each value printed, until the extracted netlists are run.
       The first deck uses Lirem's own pushout tables.
     - not built yet (release2:dependent:corner)
   * - MR-4
     - Replaying every committed table at four points in CI would cost about 2,500 transients at tt once the
       plan's cells are in, and three times that with ss and ff.
     - serious
     - CI replays the fresh sample in full and every other committed table at one point in the last interval of
       both axes. ``make publish`` replays every table in full, writes the figures beside each library and into
       the cell reports, and leaves out any table that misses.
     - ``make replay-sample``, ``make replay-one``, ``make publish``
   * - MR-5
     - The netlist fault was said to show on recovery and removal, but the lengthened pull-down moves pushout
       recovery by only 0.6 ps and removal by 18 to 23 ps.
     - minor
     - The fault is caught on removal, whose table its own build measures again from the committed grid.
     - signoff's faults check (lengthened_master_pulldown)
   * - MR-6
     - A separate testbench run at the library's value +-1 ps could fail on a table that is 0.73 ps off and inside
       the 2 ps gate.
     - minor
     - The testbench runs at the library's value +-2 ps, which still catches a factor of 2 or an exchanged edge.
     - tests/test_bench.py
   * - PR-1
     - Every deck started the cell from the DC operating point, where the floating stack nodes of hd dfrtp_1's
       clocked master feedback (a_639_47, a_805_47) sit near 0 V. After one clock cycle under reset they are
       charged, and the last storing release moves from 171.2 to 118.5 ps after the clock (pass-fail, 0.01 ns, 5 ns
       phases). The replay, the testbenches and signoff shared the DC start, so every gate passed. The probe's
       figures for every cell are in the table below.
     - serious
     - Every recovery and removal table is measured from two starts, the DC point and a conditioned start (one clock
       cycle under the asserted pin, the active phase a stated setting of 1 us, the rest 5 ns), each refined on its
       own, and the library takes the worse at every point. The conditioning is simulated once and given to every
       transient by ``.ic``.
     - tests/test_starts.py (the ``.ic`` start against the cycle simulated in every transient, one cell of each kind;
       the edge 10 ns later; the worse of the two in either order), tests/test_bench.py (the cycle simulated in
       plain decks), ``make replay-one``, reports/high_phase.md
   * - PR-2
     - A separately written pulse testbench that stores the old value with a full clock pulse finds hd dfrtp_1's CLK
       low pulse (0.05 ns, pushout, D = 0 over 1) 4.2 ps slower in clock-to-Q at the written width, and hdll
       dfrtp_1's RESET_B low pulse with CLK high about 2 ps wider than written.
     - serious
     - Every pulse state is measured from two starts too. The conditioned start puts a clock cycle of the stated
       phases after the release, so that the old value is stored by a full cycle before the DC start's sequence
       follows. In a development run (2026-12-21) the first case moved from 133.0 to 134.0 ps and the second from
       585.8 to 591.3 ps with the 1 us phase.
     - tests/test_pulse.py (the conditioned sequence), ``make replay-one``
   * - RR-1
     - The conditioned boundary keeps creeping with the active phase: hd dfrtp_1 118.55 ps at 5 ns, 117.09 ps at
       1 us, because X9 keeps charging a_639_47 through its subthreshold tail (1.033, 1.079 and 1.091 V after 5 ns,
       300 ns and 1 us). A 5 ns cycle would leave a user with a slow clock 1.46 ps worse off than the library.
     - serious
     - The active phase is a setting (``HIGH_PHASE``, 1000 ns by default), written in every library's header comment
       and in every report. ``make phases`` gives hd dfrtp_1's boundary at 5 ns, 1 us and 10 us.
     - reports/high_phase.md, lib/tt/ (header comments)
   * - RR-2
     - hd dlrtp_1: with a 5 ns conditioning cycle the pushout reference's release (5 ns before GATE closes) lands on
       the cycle's last GATE edge, and release-to-Q reads 196.9 ps against 63.9 ps from the DC start.
     - serious
     - The pushout reference of both starts is taken on a session of the DC start, for the constraints and the pulse
       widths.
     - tests/test_starts.py (the conditioned bench's reference bench has no ``.ic``)
   * - RR-3
     - CI took 63 minutes on 2 cores before the change, and doubling the sample and both replays and adding the start
       tests would give 87 to 99 minutes.
     - serious
     - Under pass-fail one boundary per start gives both tables. CI's replays run each point from the start that
       binds there, ``make publish`` both. The start tests compare one cell of each kind, two cells at a time, and the
       method tests share their sessions by deck. The separately written pulse testbench runs at most five instances
       a deck: hd sdfrtp_1's 20 runs of the DC start took 106 s in one deck, and 5 of them 14 s. CI's one-point check
       of a cell's pulse widths simulates the conditionings of its binding states together in one deck (hd dfrtp_1's
       six conditioned pulse states: 37.5 s against 70.7 s one at a time, every node within 0.05 mV).
     - the elapsed time of each stage that .ci/run prints
   * - RR-4
     - "One cycle under the state's forced and data levels" cannot serve a pulse: a CLK high pulse storing D = 1 over
       a stored 0 has no forced level, and a RESET_B pulse from a stored 1 would lose the 1 to a cycle under reset.
     - serious
     - The conditioned start of a pulse stores the old value with a full clock cycle of the stated phases, the
       asynchronous pin deasserted. A deck refuses a start whose Q is not the old value, at the end of the
       conditioning and before the first edge of every transient.
     - tests/test_starts.py (a start that leaves Q at the wrong value fails), tests/test_pulse.py
   * - RR-5
     - signoff powers its trials up at a DC point, so it judges the DC start only, and a conditioned recovery passes
       there whatever its value.
     - serious
     - The separately written testbench simulates the conditioning cycle itself, with no ``.ic``, at one point of
       every cell kind and kit, and the replay searches both starts. The README says that signoff sees the DC start
       only.
     - tests/test_bench.py, ``make replay-one``
   * - DR-28
     - The conditioning simulated at ngspice's default reltol (1e-3) gets the floating node wrong at any step that
       CI can afford: after a 1 us phase a_639_47 ends at 1.424 V at a 100 ps step and 1.0906 V at a 1 ps step, which
       takes 4 min 12 s of one core.
     - serious
     - The conditioning runs at reltol 1e-7 and a 100 ps step, where the node ends within 0.1 mV of 1.0908 V at any
       step up to 1 ns, in about 2 s of simulation. The ``.ic`` start is held to a cycle of 5 ns phases simulated at
       the measurement's own 1 ps step in every transient.
     - tests/test_starts.py (the ``.ic`` start against the cycle simulated in every transient)
   * - DR-29
     - The replay drew its points clear of the midpoints between lines of different axes and of the written index's
       own intervals. With both starts' measured axes and a written kink 0.7% below 1.5 ns (hd dfrtn_1's CLK_N low
       pulse), no transition of the last interval lay clear, and the whole full replay stopped without recording
       the tables that had run.
     - serious
     - A point keeps clear of every written and measured line and of the midpoints of each measured axis only, by
       3% in slew or a third of an interval that the written axis holds narrower. A replay that cannot run fails after
       recording the tables that did.
     - tests/test_replay.py (the midpoints of one axis only, a narrow last interval, one with no room)
   * - DR-30
     - The replays of one hdll cell's tables run at once and each wrote the converted netlist to the same file, so a
       conditioning that read it back met it half written ("no such subcircuit").
     - serious
     - The file is written under a name of the thread's own and renamed, and the conditioning takes the text that
       was written, not the file.
     - ``make publish`` (the full replay of every hdll cell)
   * - DR-31
     - Every ngspice session spent 8 s parsing the whole combined model library. CI at b718fe5 took 101 min on 2
       cores and started about 400 sessions (counted in its pytest and one-point replay folders), some 27 min of
       loading on 2 cores.
     - serious
     - The decks include the FET part of each section of the combined library (its parameters, the continuous FET
       models and the special FETs of its corner file), which loads in about 1 s. A cell that used another device
       would stop ngspice with an unknown model, not run with a wrong one.
     - tests/test_kit.py (a transient of hd and hdll dfrtp_1 equal to one with the whole library, value for value)
   * - DR-32
     - Four tests ran ``ngspice -b`` without ``set num_threads=1``, and ngspice then runs two OpenMP threads, which
       wait on each other's core when the test files share two. Under pytest on 2 cores hd dfrtp_4's converted
       clock-to-Q took 114 s, and 19 s with one thread; the whole of pytest took 456 s so, against 654 to 704 s in
       the CI runs before (taskset -c 0,1, 2026-12-21).
     - serious
     - Every test deck sets one thread in its .spiceinit, as Lirem's own decks do.
     - the elapsed time of make test that .ci/run prints
   * - DR-33
     - CI at 259453c took 75 min on 2 cores: the sample (both starts of hdll dfrtp_1, 3,146 transients) 21 min and
       the one-point replay 13 min, over its hour.
     - serious
     - CI measures the sample's conditioned start alone, with both criteria because a start's tables share their
       runs (under pass-fail alone the DC start's recovery came out on another axis); the two starts share no run,
       and the conditioned start alone gave the committed tables again. The one-point replay checks each
       constraint 2 ps either side of the library instead of searching it, runs a pulse's narrower pulse only until
       a state fails it, and passes over the sample's cell, which replay-sample searches. Every replay session of an
       hd cell loaded the kit's whole SPICE file (3.2 s to start, 186 sessions in CI's one-point replay), so the replay
       copies the cell's lines of that file itself, not through the extraction that the measurement uses.
     - signoff's [[rebuilt]] on the sample, tests/test_replay.py (the check 1.9 and 2.1 ps off either way, the
       cell's lines against the whole file value for value), tests/test_pulse.py (the narrower pulse in either order
       of the states); CI at 1c9d6b4 took 55 min 10 s on 2 cores
   * - DR-34
     - signoff's liberty check listed "RESET_B rise to Q rise" for hd and hdll dlrtp_1: the kit's clear arc of the
       latch carries cell_rise and rise_transition, because releasing RESET_B with GATE open and D = 1 makes Q rise,
       and Lirem's carried only the falling tables, so OpenSTA could not time that path. Nothing in Lirem compared a
       written cell's arcs with the kit's.
     - serious
     - The latch's delay schedule releases RESET_B with GATE open and D = 1 and writes the rising tables in the clear
       arc. ``make omitted`` compares every written cell's arcs with the kit's cell by pin, related pin, timing type,
       sense and table, and every kit arc not written (setup and hold of D, SCD and SCE) stands in signoff/pending.
     - tests/test_delay.py (the release in the latch's schedule), tests/test_kitarcs.py (an arc missing, an arc
       extra, a sense that differs, a table on either side, a garbled kit cell), signoff's arcs check
   * - DR-35
     - hd and hdll dfrtp_4 carried no min_pulse_width on RESET_B. The refinement of its state with CLK high missed
       with the measured axis full, because that state's width rises and falls with the transition (DR-26), and a
       state that missed left the whole table out; yet that state lies 46 ps or more below the state with CLK low
       under pass-fail (10.4 ps or more under pushout, at 0.307 ns in hd), and the written width is the largest of
       the states. hd's CLK-low state missed by 0.8 ps at 0.44 ns with 12 measured points; its pushout width bends
       between 0.3 and 0.45 ns, where the pulse becomes shorter than its ramps and no longer reaches the rail (506 ps
       against a 511 ps ramp at 0.307 ns).
     - serious
     - A state whose refinement misses with its axis full is set aside where the linear reading of the width
       written from the states that agree lies above its searched width by more than its worst midpoint miss under
       that criterion at every transition that it was searched at; otherwise the table stays out. The measured axis
       holds up to 14 points. No step locator is built: the largest state of dfrtp_4's RESET_B pulse has no step.
     - tests/test_pulse.py (set aside in either order of the states, a margin 0.1 ps either side of the worst miss,
       every state missed, no midpoint searched, a state searched outside the written axis, a round that names a
       transition with no row), ``make publish``
       (the full replay of the tables, every state searched at unseen transitions)
   * - TR-1
     - A rule that counts Q's crossing from the clock edge calls every release of a latch a failure: hd dlrtp_1's Q
       follows a release 63.9 ps later while GATE is high (make dependent's reference at the smallest transitions),
       so a release well before the closing edge crosses half before that edge, and the latch would get no corner
       case, contour or releasing-level width.
     - serious
     - For the latch the crossing counts from the release, Q must lie within 10% of the stored rail at or after the
       closing edge with no fall back past half since its crossing, and the re-assertion never comes before the
       closing edge (the deck refuses a negative lag).
     - tests/test_dependent.py (a stand-in latch that crosses before the closing edge and holds after it, one pulled
       back before the closing edge, a negative lag refused), the dlrtp_1 rows of reports/corner_case.md
   * - TR-2
     - At small windows the corner case's release pulse is narrower than its own ramps (hd dfstp_2 at 0.01 ns in the
       review: a 15.2 ps SET_B pulse against a 16.7 ps ramp), and a deck that draws trapezoids refuses it; and where
       no lead stores with the re-assertion at the removal, "the lead still missing" has no value.
     - serious
     - The dependent deck draws the release and the re-assertion as the pulse decks do, two ramps that meet where
       they cross, and reports the pin's peak; a window too narrow to reach the input thresholds releases nothing and
       runs no transient. A failing point's shortfall is the least lead that stores with the re-assertion at the
       removal, or, where a lead 1 ns longer stores nothing there, the least extra lag that stores with that lead,
       each by bisection to 0.1 ps between runs that hold and fail.
     - tests/test_dependent.py (overlapping edges, a window short of the thresholds, a source that would reverse,
       the shortfall on a stand-in as missing lead and as extra lag, ends out of order), ``make dependent``
   * - TR-3
     - The releasing-level width searched naively, a search on R with a search on L at every step, costs about 200
       transients a value, past any budget of CI's one-point replay.
     - serious
     - Each value runs the knee bisection (the least lag at which a release at the independent recovery stores) and
       two confirming runs 2 ps either side with a sum 0.2 ps narrower; where one of them stores, or no release at
       the independent recovery stores up to the library's removal plus 200 ps (every pass-fail value of hd and
       hdll dfrtp_1, whose contour does not reach its recovery in that range), a golden-section search on the lag to 0.5 ps gives the least sum, the
       least lead at each lag searched to 0.1 ps. Each value keeps its placement (L, R) in the table's record, and
       CI checks each committed table at one transition of its last interval by two runs at that placement, the
       library's width + 2 ps storing and - 2 ps not.
     - tests/test_releasing.py (stand-ins with a known least sum: at the knee, left of it, at either end of the lag
       range, on a smooth pass-fail contour; no lag that stores), tests/test_releasing_proof.py, ``make releasing``
   * - TR-4
     - Pass-fail contours at the removal plus 200 ps lie 0.41 to 2.98 ps from the independent recovery in a review
       probe, because clock-to-Q near the pass-fail boundary grows without bound and the re-assertion pulls such
       captures back, so a 0.5 ps approach test would fail correct decks.
     - serious
     - Each pushout contour (5%, 10% and 20%) must end within 0.5 ps of its independent recovery, searched in the
       same session at the same slews with the pin never asserted again, or the contour fails. The pass-fail
       contour's gap to its independent recovery is printed at the largest lag and may not grow by more than the
       search's 0.1 ps resolution from one lag to the next, or the contour fails.
     - tests/test_contour.py (a behavioural flop whose contour is known: the approach met, a contour that stops short
       of its recovery failing, a gap that grows by 0.09 and by 0.11 ps), ``make dependent`` (reports/dependent/)
   * - TR-5
     - A releasing-level width written too large because the search on R stopped short of the optimum still passes
       a testbench at the width +-2 ps at its own placement.
     - serious
     - A separately written testbench of hd dfrtp_1's pass-fail width at 0.01 ns, in its binding state with the
       conditioning cycle simulated in the deck, sweeps R across the contour's range in fixed 2 ps steps at the
       width - 2 ps, one instance a lag and no search loop, and requires that none stores, and that the recorded
       placement stores at the width + 2 ps. The full replay of ``make publish`` searches unseen transitions with
       the same minimisation, so it does not stand in for this.
     - tests/test_releasing_bench.py
   * - PA-1
     - The synchroniser's deck runs its clock through reset, so the capture flop meets the release in the
       conditioned start only, while the library's removal binds from the DC start. Gated against that deck alone,
       OpenSTA's removal slack with Lirem's library lies 52 ps (hd) and 56 ps (hdll) below the simulation, against
       bounds of 20.7 and 22.1 ps, and 56 ps in the reset tree against 40.6 ps, for a table that is right by its own
       rule.
     - serious
     - The deck runs the capture flop from both starts, its clock either running with the others under reset or
       resting low until the measured edge, and the simulated slack is the smaller of the two, which holds from
       every state as the library does. The report gives the other start's slack beside it, so the pessimism of
       the removal table for a path whose clock runs through reset stays in view.
     - tests/test_paths.py (the binding start in either order), reports/paths_tt.md
   * - PA-2
     - The reset tree needs hdll buf_2 and buf_8 in Lirem's libraries. Measured on the kit's 7 x 7 grid alone, hd
       buf_8's cell_rise read 121.7 ps halfway between the kit's transitions of 1.77 and 5 ns (30.39 fF) against
       143.6 ps in ngspice, 15.3% off, because the buffer's delay bends hard at slow inputs and turns negative at
       5 ns with small loads.
     - serious
     - The buffers (both kits, so that each hdll cell keeps its hd twin) are a combinational cell kind measured by
       the delay and capacitance jobs, and their transition axis takes two geometric points inside each interval of
       the kit's, the grid that PA-3's refinement starts from.
     - signoff's arcs check on and between grid points, tests/test_buffer.py (the split axis, the buffer's
       schedule and rows)
   * - PA-3
     - hd buf_8's cell_rise read 82.6 against 91.5 ps simulated at 4.2 ns, 23.2 fF: the kit's loads are too coarse
       at slow inputs.
     - serious
     - Intervals whose midpoints miss half the bound against direct runs are split.
     - tests/test_between.py, tests/test_buffer_between.py
   * - PA-4
     - 5 ns after the kit's fastest release a flop is unsettled: hd dfrtp_1's reference was 0.27 ps short, and its
       pushout recovery 2.4 ps high.
     - serious
     - The reference follows the kit's slowest release.
     - tests/test_reference.py
   * - PA-5
     - The README named no Q load, yet the pushout tables hold at the decks' load alone.
     - moderate
     - The README's Criteria section names it: the kit's smallest, 0.5 fF.
     - README

The probe behind PR-1 (hd, tt, both ramps at 0.01 ns, 0.5 fF, pass-fail; the last release that still stores, in ps
after the active edge):

.. list-table::
   :header-rows: 1

   * - Cell
     - From the DC point
     - After one clock cycle under the forced state
   * - hd dfrtp_1
     - 171.2
     - 118.5 (5 ns phases), 117.1 (1 us high phase)
   * - hd dfrtp_4
     - 171.3
     - 119.3 (1 ns high phase)
   * - hd sdfrtp_1, SCE = 0
     - 167.1
     - 114.8 (1 ns high phase)
   * - hd dfrtn_1
     - 231.8
     - 204.3 (1 ns high phase)
   * - hd dfstp_2
     - 64.8
     - 62.7 (1 ns high phase)
   * - hd dlrtp_1
     - 27.2
     - 26.8 (1 ns high phase)
   * - hdll dfrtp_1 (converted CDL)
     - 191.1
     - 133.7 (5 ns phases)

The cause is the master's feedback, a clocked NAND of a_761_289 and RESET_B (X12, X9, X27, X13), whose stack nodes
float while CLK is low and RESET_B is asserted. At the next rising edge they share their charge with the master
node a_543_47, so the master is easier to flip to its reset value and the release must come earlier.
