# Lirem

Lirem measures the recovery and removal of the asynchronous pins of sky130_fd_sc_hd and sky130_fd_sc_hdll
flip-flops with ngspice, and writes them, with the cells' delay, transition and capacitance tables, as Liberty that
OpenSTA and Yosys read. Every number in the written libraries comes from Lirem's own ngspice runs on the kits'
netlists. These netlists carry no wiring parasitics, so the libraries describe the cells as drawn in the schematic and
not as laid out. They are no sign-off view of a chip's cells until the extracted netlists, which signoff/pending
lists, are measured. The kits' Liberty supplies only the header (thresholds, slew derate, units, operating conditions), the
index grids, the function strings and, for the reports, the tables that Lirem's are compared with. Each library
also holds two buffers of its kit (buf_2 and buf_8), with their delay, transition and input capacitance.

## Setting up

You need these tools on the machine:

| tool | used for |
|---|---|
| ngspice 45 | every measurement |
| Yosys | mapping small designs onto the written flops |
| OpenSTA (`sta`) | the slack of the timed paths in paths/ |
| `signoff` | the sign-off, which also reads every committed library with OpenSTA (`sta`): its last line must read SIGNOFF PASS, and only that is signed off |
| sky130A and sky130_fd_sc_hdll under `$PDK_ROOT` | netlists, Liberty headers and the combined device models |

The Python packages (numpy, scipy, pandas, matplotlib, liberty-parser, pytest, and pytest-xdist, which runs the test
files on every core) are installed into `.venv` by the Makefile, so the two commands below are all you run:

    make lib      # characterise the default cells at tt, write the libraries into build/, then run make dependent
    make check    # tests, Yosys mapping, the arc records, the replay, the timed paths and signoff for both criteria

`make check` judges the libraries committed in lib/ against what `make lib` has just built, so it needs a build
first. Run on a fresh clone, it stops at once with a line that names `make lib`. `make publish` copies the built
libraries to lib/, where they are committed, replays every constraint table of them in full, leaves out any table
that misses, and writes the cell reports. `.ci/run` builds a fixed sample (`make sample`) on a fresh clone, runs
`make check`, and prints signoff/pending and its own elapsed time.

## How a run works

A run passes through five stages, and each reads what the one before it wrote, so you can rerun any stage alone.

| stage | make target | writes |
|---|---|---|
| kit | `make kit` | build/kit/KIT/CORNER/header.json and cells/CELL.json, build/netlists/KIT/CELL.spice |
| measure | `make measure` | build/runs/KIT/CORNER/CRITERION/CELL/ARC/ (result.csv, summary.json, digest), with the sessions of a cell's constraint tables in build/runs/KIT/CORNER/constraints/CELL/ |
| model | `make model` | build/cells/KIT/CORNER/CRITERION/CELL.lib |
| merge | `make merge` | build/lib/CORNER/lirem_KIT__CORNER__CRITERION.lib |
| publish | `make publish` | lib/CORNER/lirem_KIT__CORNER__CRITERION.lib with its .grids.json, .measured.json and .replay.json, reports/ |
| prove | `make check` | build/remodel/, build/map/, build/replay/, build/signoff/ |

`make remodel` models the committed libraries again from the measurements committed beside them, into
build/remodel/, without ngspice. `make copy` copies built or (with `SOURCE=remodel`) remodelled libraries to lib/
without a replay, which only the planted faults' builds use.

You choose what is built with make variables: `KITS` (hd hdll), `CORNERS` (tt), `CELLS` (dfrtp_1 dfrtp_4 dfstp_2 dfrtn_1 dlrtp_1 sdfrtp_1 buf_2 buf_8), `CRITERIA`
(passfail pushout), `FRACTION` (0.10), `JOBS` (the core count) and, for `make measure` and `make replay`, `ONLY`
(recovery, removal, delay, capacitance; for the replay recovery, removal, step). `START=committed` makes
`make measure` begin each constraint table's refinement from the grid of the committed library instead of the
kit's, which saves the early rounds after a netlist change and ends on the same rule. For example,
`make lib CRITERIA=pushout FRACTION=0.20` measures the 20% pushout tables into their own folders.

The kit stage reads each kit's Liberty header and stops with a message naming any attribute that is missing or
does not parse. It also pairs each hdll cell with its hd twin and prints the cells that have none (dfrtp_1,
dfrtp_4, dfstp_2, dlrtp_1, sdfrtp_1, buf_2 and buf_8 are paired; dfrtn_1 is hd only). A cell that a kit lacks is
passed over in that kit by every later stage. A cell with no ff or latch group is read only as a buffer, with one
input A and one output X whose function is A (the kits write it "(A)"), and any other such cell stops the kit stage,
as does a pin group that names more than one pin or gives no direction of input or output. The buffers are measured
by the delay and capacitance jobs alone, and every stage that serves flops and latches only (the replay, the
contour, the corner case, the releasing level and the cell reports) passes over them with a line that says so.

The delay and capacitance tables are measured by one ngspice process each, which loads the models once and loops
over the points in a `.control` block, with `alterparam`, `reset` and `tran`. The four recovery and removal tables
of a cell are measured together, by ngspice processes in pipe mode (`ngspice -p`), one for each core, which load the
models once and take each transient from lirem/measure/constraint.py. The deck, the cell's netlist and each
session's log are kept in the run folder. A result is reused only when the digest of its netlist, deck, header
values, settings and measurement code matches; for the constraint tables the settings include the tables measured
together, because they share their runs. Note that `make model` reads whatever build/runs holds, so run
`make measure` for every arc you merge. A buffer's delay deck raises A and then lowers it at every point of its
grid and of the grid's checks (below), X following each edge, in parts of at most 40 points run side by side, and its
capacitance deck takes the charge of the same two edges at the kit's smallest load.

## Netlists

The hd netlists are the kit's own SPICE (libs.ref/sky130_fd_sc_hd/spice). hdll ships CDL only, so
lirem/netlist.py converts it for ngspice, by the rule that turns the hd CDL into the hd SPICE:

| CDL | converted |
|---|---|
| M device of model nfet_01v8, pfet_01v8_hvt and the like | X instance of the sky130_fd_pr__ model subcircuit |
| nfet_01v8 narrower than 0.42 um | sky130_fd_pr__special_nfet_01v8, because the combined models have no nfet_01v8 bin below that width |
| m=N | N devices on lines of their own, because the model subcircuits scale only mismatch by mult; a mult other than 1, or an m that is not a whole number, stops the conversion |
| sa, sb, sd | dropped |
| topography, area, perim | dropped, because the model subcircuits do not take them |

Every device of both kits' CDL carries the same stress values (sa=0.265 sb=0.265 sd=0.28), and the kit's hd SPICE,
its own simulation netlist, carries none. The hd CDL of dfrtp_1 converted without them reproduces the hd SPICE
exactly (pass-fail recovery -171.204 ps and 10% pushout recovery -94.418 ps at 0.01 ns), while keeping them moves
the pass-fail boundary to -161.498 ps, so they are dropped. tests/test_netlist.py holds the converted hd CDL to the
hd SPICE within 0.2 ps on both recoveries of dfrtp_1 and within 0.5% on clock-to-Q at the largest load of dfrtp_1,
dfrtp_4 (m=4 on its output devices in the CDL) and dfstp_2. signoff simulates the hdll cells from the converted
netlists too, through the `netlist` key of signoff/lirem.toml.

Every deck of Lirem's own includes the FET part of the kit's combined models, not the whole library: for each
section of libs.tech/combined/sky130.lib.spice, its `.param` lines, the continuous parameter files, models_global
and models_fet, and the special FET models that its corner file includes (lirem/kit.py writes it to build/models/).
ngspice spent 8 s of every session parsing the whole library, and about 1 s with this part. The cells use no other
device, and tests/test_kit.py holds a transient of hd and hdll dfrtp_1 with this part to one with the whole library
value for value (Q and every internal node, 4,032 time points each). The separately written testbenches list the
same files themselves (tests/bench_common.py, held to this list by tests/test_bench_common.py); signoff includes the
whole library.

## Criteria

Recovery and removal are checks of the release edge of RESET_B against the active clock edge. The skew is the
release time minus the clock time, each at its input threshold. Recovery is the smallest lead at which the clock
edge still stores the data, and removal the smallest lag at which it does not.

| criterion | recovery passes when | removal passes when |
|---|---|---|
| passfail | Q ends within 10% of the stored level, with no fall back past half | Q stays within 10% of the forced level, with no glitch past half |
| pushout | as pass-fail, and clock-to-Q is at most (1 + f) times its reference | as pass-fail, and no glitch passes f of the swing |

The reference clock-to-Q is measured in the same session with the release 5 ns ahead of the clock, on the kit's
slowest release ramp (see below). Every constraint and pulse-width deck loads Q with the smallest load of the kit's
index for Q (0.5 fF). The pass-fail figures do not depend on that load. The pushout figures hold at that load alone,
because the reference clock-to-Q and its pushout change with the load, so at another Q load the pushout recovery can
lie on either side of the table. The fraction f is a setting (0.10 by default). It is part of every path (pushout10),
is printed at the top of every library and report, and is written as `violation_delay_degrade_pct` on each constraint
arc. tests/test_verdicts.py runs behavioural stand-ins just short of and just past each of these limits through the
deck.

### The two starts

A flop is not fully set by its asynchronous pin. In hd dfrtp_1 the master's feedback is a clocked NAND whose stack
nodes (a_639_47 and a_805_47) float while CLK is low and RESET_B is asserted. At the DC operating point they sit near
0 V. A clock that runs while reset is held charges them through X9 during its high phase (1.09 V after 1 us), and
they share that charge with the master node at the next rising edge, so the release must come earlier for the data
to be stored. Both states occur in use: a clock that runs during reset leaves the charged state, and a clock
stopped low long enough lets the nodes leak back to the DC state. Every recovery and removal table is therefore
measured from two starts, each refined as a table of its own, and the library takes the worse at every point (the
larger lead for recovery, the larger lag for removal):

| start | the cell before the measured sequence |
|---|---|
| dc | the DC operating point with the asynchronous pin asserted and the data at its level |
| conditioned | one clock cycle under the asserted pin and the data level: the clock held at its level after the active edge for the active phase, then 5 ns at rest |

The active phase is a setting (`HIGH_PHASE`, 1000 ns by default) and is written into every library's header comment
and every report. It should cover the slowest clock that your design runs while reset is held, because the
conditioned boundary moves with the phase: for hd dfrtp_1 at 0.01 ns, pass-fail, the last release that stores lies
171.20 ps after the clock from the DC start, 118.53 ps after a 5 ns phase, 117.13 ps after 1 us and 117.00 ps after
10 us, in the `make phases` run that reports/high_phase.md holds. For dfrtn_1 the active phase is CLK_N low, and for
the latch GATE closed.

The conditioning is simulated once per cell and variant, at reltol 1e-7 and a 100 ps step, and kept under its
digest in build/runs/KIT/CORNER/conditioning/. The voltages of the cell's internal nodes at its end start every
transient of the search through an `.ic` card (without uic, so that the operating point is solved with those nodes
held), so the conditioned start costs no longer transients. CI's one-point check of a cell's pulse widths
simulates the conditionings of its binding states together, one instance each in one deck, each cycle put off so
that all end together (hd dfrtp_1's six conditioned pulse states: every node within 0.05 mV of its run alone, in the
development run of 2026-12-21). Note that the step alone does not make the
conditioning accurate: ngspice's default reltol (1e-3) left a_639_47 at 1.424 V after 1 us at a 100 ps step, against
1.0908 V at reltol 1e-7 with any step up to 1 ns, and 1.0906 V at a 1 ps step, which took 4 minutes. A deck refuses a
start whose Q is not at the forced level, both at the end of the conditioning and before the first edge of every
transient. The pushout reference of both starts is taken on the DC start, because a latch's conditioning cycle would
put its last GATE edge on the reference's release (hd dlrtp_1: 196.9 ps against 63.9 ps).

Under pass-fail, each start has one boundary seen from its two sides. The reset flops' written recovery comes from
the conditioned start and their removal from the DC start, so the pass-fail library has a window between them
(54.1 ps for hd dfrtp_1 at 0.01 ns, 171.26 less 117.13 ps) in which a release is stored from one start and not
from the other. reports/kit_comparison.md gives the window and how far each table moved for every cell.

Note that signoff powers its trials up at a DC point, so it sees the DC start only, and a conditioned recovery
passes there whatever its value. The conditioned start is covered by the replay, which searches both starts
directly (CI runs the start that binds at its point), and by the separately written testbench of
tests/test_bench.py, which simulates the conditioning cycle in its own plain decks.

Every transient of a cell is judged under each of the four verdicts, and narrows the bracket of every table whose
bracket it falls in; a run outside a bracket leaves it as it is. Each table keeps its own verdicts, grid and
refinement, and only the runs are shared, so pass-fail recovery and removal come from one search and pushout
removal mostly from the same runs. At a point, the requests are settled in a fixed order: pass-fail recovery,
pass-fail removal, pushout removal, pushout recovery. A skew is never run twice at a point, and verdicts out of
order in skew fail the job.

The first point of a table starts at +-0.5 ns around the clock edge, and the rest of the kit's first row and column
at +-50 ps around its value. Every other point starts at +-1 ps around a prediction: the sum of its row's and its
column's change for the kit's grid, the fit for the refinement. Where both ends give one verdict, the bracket is
widened on the side that lacks the other, to 3, 7, 15 and so on times the half width, at most 6 times. It is then
narrowed to 0.1 ps in at most 24 steps. Pass-fail bisects; pushout uses an Illinois secant on the delay margin and
bisects where a step does not store. The reported value is the passing end. Each transient starts 200 ps before
the first edge and ends 1.5 ns after the later one, with a maximum step of 1 ps, and ngspice solves it with KLU.
A flop's pushout reference is taken with the kit's slowest release ramp whatever the point's, once for each clock
ramp, because a fast release edge leaves the flop unsettled for over 100 ns: hd dfrtp_1 at a 1.5 ns clock took
280.50, 280.67 and 280.77 ps from clock to Q 5, 20 and 100 ns after a 0.01 ns release, and 280.91, 280.91 and
280.90 ps after a 1.5 ns one (probe of 2026-12-23). tests/test_reference.py holds the reference that the search
takes at a 1.14 ns clock within 0.05 ps of clock-to-Q with the point's own release 200 ns ahead (276.876 against
276.867 ps), where the fast release 5 ns ahead gives 276.598 ps.
Where ngspice stops a transient with "timestep too small" at a ramp corner, it is run once more at 0.9 of the step.
A second stop, an unexpected output line or any ngspice error fails the job.

`make measure` prints the progress of each cell as what is left: the round out of at most 12, the tables still
refining, and the points of the running stage with the transients so far. Measured from both starts, the constraint
tables of all eleven cells of both kits, 104 tables in 26 groups, took 40,232 transients together, 2 h 27 min on 6
cores that the pulse-width measurement shared (`make lib ONLY="recovery removal" FILL=committed`, development run of
2026-12-21). hdll dfrtp_1, CI's sample, took 1,607 transients from the DC start and 1,539 from the conditioned one.
After the pushout reference moved to the slowest release ramp, the 10% pushout recovery tables alone were measured
again from their committed grids (`lirem measure --criteria pushout --only recovery --start committed -j 6`,
2026-12-23): 24 of the 26 groups took 19,901 transients in 24 min 34 s on 6 cores. hd dfrtn_1 failed there from both
starts, with no bracket after 6 doublings at (0.866, 1.5) and (1.5, 1.14) ns: the seed from the first row and
column lay 154 and 139 ps from the boundary there, past the 127 ps that the doublings reach, and no pass-fail run at
the same point gave the failing end, as it does when the tables are measured together. It was measured with its
other three tables (2,397 transients from the conditioned start on its committed grid; 1,530 from the DC start on
the kit's grid, because on the committed grids the DC pass-fail tables lack (1.5, 1.14)), and those three came out
within 0.08 ps of the committed ones, which the library keeps. The pass-fail tables and pushout removal of the other
cells were not measured again, because they do not use the reference. The full replay of the new tables (`lirem
replay --criteria pushout --only recovery --scope full --record`, 44 points from both starts, 2026-12-23) lay within
0.59 ps of the libraries. hdll dfrtp_1's conditioned tables were then taken from CI's sample build (`make sample` in
a fresh clone on 2 cores), because signoff's rebuilt check compares the committed library with that build and the
pushout recovery measured alone had come out on another grid; its full replay lies within 0.56 ps.
Before the second start, `make lib CELLS=dfrtp_1` took 8 min 46 s on 4 cores in a fresh clone of commit 0e4ecae, and
the eight constraint tables of dfrtp_1 3,399 transients, against 8,569 with each table searched alone
(reports/search_cost_before.json). The delay and capacitance tables of the scan flop, with their sixteen states of
the asynchronous arc and 1 ns after every scan input's edge, took 12 min 42 s on 5 cores (development run of
2026-12-21).

## Grids

The kit's 3 x 3 constraint grid is far too coarse to read between its points, so each table is refined. It starts
from the kit's axes with the geometric midpoint of each interval, 5 x 5 points, because every table of dfrtp_1 missed
all such midpoints of the kit's grid, by up to 36 ps, in the measurement that commit 6aaa88b holds. The fit is a not-a-knot cubic spline along each axis, with the slew read as
log(slew + 0.1 ns), which is linear below the cells' switching time and logarithmic above it. In each round every
geometric midpoint of an interval and every cell centre is checked: the boundary must lie within 0.6 ps of the
fit's prediction, shown by a run on each side of it. The check runs at +-0.3 ps first and goes out to +-0.6 ps only
where one of those lands on the wrong side, so that the bracket it leaves often decides the same midpoint in the
next round, and the checks of the other criteria, with no run. A midpoint that fails the check joins the grid, and
the grid's new points are searched in full. Rounds end when every midpoint agrees. A table whose grid would need
more than 12 points on an axis is left out of the library, and `make check` fails until it stands in
signoff/pending with its figure.

The written table holds the kit's index values and points of the fit placed where it bends most, at most 17 per
axis, so that bilinear reading, which is what OpenSTA does, stays within 0.6 ps of the fit. The measured and
written grids of every table are in the .grids.json file beside each library and in the cell's report.

## Minimum pulse width

Every cell's clock pin carries a min_pulse_width group with rise_constraint for the high pulse and fall_constraint for
the low pulse (the latch's GATE only its open pulse, as the kit's, since a closed pulse stores nothing), and its
asynchronous pin one with fall_constraint for its asserting pulse and rise_constraint for its releasing pulse (see
The releasing level below; cells whose releasing level is not measured yet leave it out and stand in
signoff/pending by name). Each table is indexed by the pin's own transition.

A pulse is measured in every state that can need a longer one, each in its own deck and ngspice session, and the
library takes the largest at every transition:

| pulse | states | passes when |
|---|---|---|
| clock, high and low | storing D = 1 over a stored 0 and D = 0 over a stored 1 (the scan flop also through SCD with SCE = 1, D at the opposite level) | Q ends within 10% of the new value with no fall back past half after it first crossed half |
| asynchronous pin, asserting | from the stored value opposite the forced one, with the clock at each level (latch: GATE closed and open) | as above; the open latch follows D again once the pulse ends, so there Q need only come within 10% of the forced rail |

Under pushout the pulse's output delay must also stay within (1 + f) times its reference, the same state's delay
with a pulse 1.5 ns longer than its two ramps. The delay runs from the capture edge (for a low pulse on CLK, the rising
edge that ends it) or from the pulse's first edge, to Q crossing half.

Every state is measured from both starts (see The two starts), as a state of its own, and the largest of all is
written. The DC start's deck asserts the asynchronous pin, so that the cell starts in a known state, releases it,
stores the old value with a clock edge and sets the data, 800 ps apart and with the kit's fastest ramp, and then
applies the pulse. The conditioned start puts one clock cycle of the stated phases right after the release (the
clock at its busy level for the active phase, then at rest for 5 ns), so that the old value is stored by a full
cycle before the DC start's sequence follows. That sequence is simulated once as the state's conditioning, and the
pulse deck starts from its end through `.ic`, with the pulse 200 ps in. Both starts of a state share the pushout
reference, which is taken on the DC start. A pulse is two straight ramps of the pin's transition whose input thresholds lie the width apart; where
the ramps overlap, as at slow transitions, they meet where they cross (joined by a 0.02 ps flat top), so a pulse
shorter than its own ramps is still a valid waveform. The session computes the source's points for every run and
fails a run whose times would not increase, and ngspice's warning about a source fails the session as any other
stderr line does. Q must sit at the old value when the pulse starts, or the run fails.

The search, in one session per state, runs pass-fail first from +-250 ps around 300 ps at the first transition,
+-50 ps around the last value at the next, and +-1 ps around the fit's prediction in the refinement, widening the
bracket by doublings (at most 8) and bisecting to 0.1 ps (at most 30 steps); pushout starts from the pass-fail
width and shares its runs. The narrowest pulse tried is 0.5 ps, and a table point that passes there fails the
job. A pulse can pass where a wider one fails (hd dfrtp_4's RESET_B pulse with CLK high at 0.027 ns passes at
205 ps and fails at 212 ps, where its release meets Q mid-edge and Q falls back past half), so the bracket always
lies above the widest failure seen, and the widths that passed below it are kept in the table's record and the
report. A transient that ngspice stops short at a ramp corner is run once more at 0.9 of the step, as for recovery
and removal. The axis starts from the kit's index with the geometric midpoint of each interval, and each round checks every
midpoint against the fit (the not-a-knot cubic in log(transition + 0.1 ns)) by runs 0.6 ps either side of the
prediction, adding the midpoints that miss, up to 14 points. The written axis holds the kit's index values and
points placed where that fit bends most and at every kink where the largest state changes, until linear reading
stays within 0.6 ps, at most 25 points. A state whose midpoints still miss with its axis full is set aside where the
written width, taken from the states that agree, lies above its searched width by more than its worst miss at every
transition that it was searched at, midpoints included; otherwise the table is left out. The replay at unseen
transitions searches a set-aside state as it does the others.

The pulse widths of the eleven cells of both kits took 15,313 transients together, at about 1.1 s of one core
each, some 4.7 core-hours (development runs of 2026-12-21), so `make lib` now needs about two and a half hours on 4
cores before its last step, `make dependent`, whose contour took 45.9 min on 6 cores and whose corner case 21.1 min
on 8 (see Recovery and removal met at once). The full replay of the pulse-width tables, 174 points in both criteria, took 9 min 45 s on 8 cores, its worst
error 0.82 ps. dfrtp_4's pulse widths were then measured again with up to 14 measured points (hd 3,147 and hdll
2,924 transients, 23 min 53 s on 8 cores), and their full replay, 36 points over both kits and criteria, took 6 min
15 s, its worst error 0.58 ps; the 12 points of its RESET_B tables, which that run brought into the libraries, lie
within 0.54 ps (development runs of 2026-12-21).

### The releasing level

A release pulse of the asynchronous pin (a high pulse, the pins being active low) is a timing check only where an
active clock edge falls inside it: the pin is released at lead L before the edge and asserted again at lag R after
it, and the edge must still store the data under the library's criterion, by the verdict of the dependent deck (see
Recovery and removal met at once: Q within 10% of the stored rail before the re-assertion turns it back, no fall
past half before that, and under pushout the delay within (1 + f) of the independent recovery's reference). The
releasing-level width is the least L + R at which the edge stores. `make measure` finds it at each transition of
the pin's own axis with the clock at each of the kit's clock transitions (0.01, 0.5 and 1.5 ns) and from both
starts: six states a cell (twelve for the scan flop, at both SCE levels), each in its own ngspice session, both
criteria from shared runs. The library takes the largest state at every transition, as for the other pulse widths.
At one point:

1. The pushout reference (taken on the DC start, as everywhere) and each criterion's independent recovery there,
   the pin never asserted again, searched from the committed library's recovery.
2. The knee: the least lag from 0 to the pass-fail library's removal plus 200 ps at which a release at the
   independent recovery stores, from the library's removal, by steps of 1 ps doubling and bisection to 0.1 ps.
   Above the knee L stays at the independent recovery, so the sum only grows; where L rises faster than R falls
   below it, the sum is least at the knee. Two runs confirm it: 2 ps either side of the knee's lag, with the sum
   0.2 ps narrower than the knee's, neither may store.
3. Otherwise (a confirming run stores, or no release at the independent recovery stores up to the top of the lag
   range) a golden-section search on the lag, from the least lag at which a release 1 ns ahead of the independent
   recovery stores (found to 2 ps) up to the top, until its bracket is narrower than 0.5 ps (at most 24 steps),
   with the least lead at each lag searched to 0.1 ps from the line through the two nearest lags already searched.
   The least sum seen, the knee's among them, is the value.

Every pass-fail value of hd and hdll dfrtp_1 took the search: near its boundary clock-to-Q grows without bound and
the re-assertion pulls such slow captures back, so no release at the pass-fail recovery stored below removal plus
200 ps. Each value keeps
its placement (L, R) and how it was found in the run's result, in the table's record in the grids file and in
reports/releasing_tt.md. The axis starts from the kit's index of the asserting pulse (0.01, 0.5 and 1.5 ns) with the
geometric midpoints; each round searches every new midpoint in full and adds those whose width lies more than 0.6 ps
from the fit, up to 14 points, and the written axis is placed as for the other pulse widths.

`make publish` runs `lirem releasing-replay --scope full`: at two transitions of each written table that no
measured axis holds (drawn from a seed, the first in the last interval), every state is searched in full under both
criteria, and the largest must lie within 2 ps of the library's linear reading; a table that misses is left out of
its library and needs its row in signoff/pending. `make releasing` (a stage of `make check`) checks each committed
table at the greatest transition inside the last interval of the kit's index that every state searched: the binding
state's placement, its lead moved so that the pulse is the library's width + 2 ps, must store, and at - 2 ps must
not. A minimum over R cannot be shown by one run either side, so tests/test_releasing_bench.py, a separately written
plain deck, takes hd dfrtp_1's pass-fail width at 0.01 ns in the state that binds there, simulates that state's
conditioning cycle itself, sweeps R across the contour's range in fixed 2 ps steps with the pulse 2 ps narrower than
the width (one instance a lag, no search loop) and requires that none stores, and that the recorded placement stores
2 ps wider. signoff notes this table as not simulated (no input sequence of its own shows it), which signoff/pending
lists as a tool row.

hd and hdll dfrtp_1 are measured (`lirem measure --only releasing` on 2026-12-22 at the working tree that
commits the method, 36,157 and 32,489 transients, 2,689 to 7,732 a state, about two hours on 7 cores), and their 10%
pushout widths again after the pushout reference moved to the slowest release ramp (`--criteria pushout`,
2026-12-23, 16,988 and 15,083 transients, 74.1 and 71.0 min on 6 cores that other measurements shared). Every
state's axis agreed within 0.6 ps after 5 to 14 points. At 0.01 ns (width = lead + lag in ps, the lead negative
where the release follows the clock edge):

| kit | criterion | written width | binding state | placement (L + R) | found by | asserting width (Lirem) | asserting width (kit) |
|---|---|---|---|---|---|---|---|
| hd | pass-fail | 98.3 | clock 1.5 ns, conditioned | -206.1 + 304.4 | search | 188.6 | 180.8 |
| hd | 10% pushout | 98.8 | clock 1.5 ns, conditioned | -201.0 + 299.8 | knee | 188.6 | 180.8 |
| hdll | pass-fail | 102.9 | clock 1.5 ns, conditioned | -214.3 + 317.2 | search | 210.9 | 329.9 |
| hdll | 10% pushout | 104.0 | clock 0.01 ns, conditioned | -83.7 + 187.6 | search | 210.9 | 329.9 |

The conditioned start binds at 0.01 ns, 22 to 27 ps above the DC start (at 1.5 ns the pushout widths of the two
starts lie within 0.2 ps of each other), and at slow pin transitions the pushout
width grows far past the pass-fail one (hd 1138 against 154 ps at 1.5 ns): a slow re-assertion ramp starts to pull
Q back well before it crosses its threshold, so the lag must outlast clock-to-Q by most of the ramp, and the pushout
limit leaves the release little room after the clock edge. reports/releasing_tt.md gives every state's width and
placement at the kit's index. The full replay (`lirem releasing-replay --scope full`, two unseen transitions a
table) lies within 0.51 ps: the pass-fail tables at 4cf794c (36.9 min on 8 cores for all four tables then), whose
points all read the library 0.37 to 0.51 ps narrower than the direct search, and the pushout tables again on
2026-12-23 (8.6 min on 4 cores), within 0.16 ps. `make releasing` took 9 s for the four tables on 2 cores
(development run of 2026-12-22), and tests/test_releasing_bench.py found hd dfrtp_1's pass-fail width of 98.3 ps
(clock 1.5 ns, conditioned) stored at its placement 2 ps wider and at none of 109 lags from 153.5 to 369.5 ps 2 ps
narrower. The other nine cells are not measured yet: each stands in signoff/pending by name, a
row per criterion, and its libraries leave the table out with that reason in the record. The cost is far past the
plan's budget of about 15 minutes of one core a table: a value takes 150 to 350 transients (the pass-fail
golden-section search and, at slow transitions, the pushout's), and a cell about 34,000. A `make lib` of every
cell measures the nine others too: at dfrtp_1's rate, about 6 core-hours a cell and SCE level, some 60 core-hours
more than the build times given above (an estimate; no such build has run).

## What is written

One library is written for each kit, corner and criterion, with every cell that passed.

| cell | kits | arcs |
|---|---|---|
| dfrtp_1, dfrtp_4 | hd, hdll | recovery_rising and removal_rising of RESET_B against CLK on the refined grid; CLK to Q (rising_edge, non_unate) and RESET_B to Q (clear, positive_unate) delay and transition on the kit's 7 x 7 grid; capacitance of CLK, D and RESET_B; min_pulse_width of CLK (high and low) and RESET_B (low) |
| dfstp_2 | hd, hdll | recovery_rising and removal_rising of SET_B against CLK; CLK to Q (rising_edge) and SET_B to Q (preset, negative_unate); capacitance of CLK, D and SET_B; min_pulse_width of CLK (high and low) and SET_B (low) |
| dfrtn_1 | hd | recovery_falling and removal_falling of RESET_B against CLK_N; CLK_N to Q (falling_edge) and RESET_B to Q (clear); capacitance of CLK_N, D and RESET_B; min_pulse_width of CLK_N (high and low) and RESET_B (low) |
| dlrtp_1 | hd, hdll | recovery_falling and removal_falling of RESET_B against the closing edge of GATE; GATE to Q (rising_edge, non_unate), D to Q (combinational, positive_unate) and RESET_B to Q (clear: Q falling as RESET_B asserts, and Q rising as it releases with GATE open and D = 1); capacitance of D, GATE and RESET_B; min_pulse_width of GATE (high) and RESET_B (low) |
| sdfrtp_1 | hd, hdll | recovery_rising and removal_rising of RESET_B against CLK, the larger of SCE = 0 and SCE = 1 at every point; CLK to Q (rising_edge) and RESET_B to Q (clear); capacitance of CLK, D, RESET_B, SCD and SCE; min_pulse_width of CLK (high and low, storing through D and through SCD) and RESET_B (low) |

The data input carries the value opposite the forced state: D = 1 for the clear cells, D = 0 for dfstp_2. The
scan flop's recovery and removal are measured at both SCE levels from both starts, each a refined table of its own:
with SCE = 0, D holding that value and SCD its opposite, and with SCE = 1, SCD holding it and D its opposite, so
that a wrong selection shows as a failure to store. The written table is the largest of the four fits at every
point, on a grid that holds that surface within 0.6 ps, and the replay searches every variant directly and takes
the largest. Its clock-to-Q
is the slower of storing through D and through SCD. The asynchronous arc's tables are the slowest of the states of
the clock and the data inputs (for the latch, of GATE open and closed), and its transition the longest. The latch's output follows the release while GATE is open and has no
edge at its closing, so its pushout delay runs from the release to Q, and its reference is that delay with the
release 5 ns before GATE closes, taken with the point's own release ramp, because a slow release lengthens it.
| buf_2, buf_8 | hd, hdll | A to X (combinational, positive_unate) delay and transition on a grid refined from the kit's until bilinear reading holds between its points (19 x 7, hd buf_8 21 x 15); capacitance of A; function A |

The buffers' grid starts from the kit's load index and the kit's transition index with two geometric points added
inside each of its intervals (19 transitions by 7 loads), with the kit's thresholds and slew derate, because the
delay bends hard at slow inputs (hd buf_8's cell_rise at 50 fF: 385 ps at 1.77 ns, 289 ps at 5 ns). The delay job
then checks the grid between its points against direct runs (lirem/measure/between.py): every interval of each axis
at its geometric midpoint at every point of the other axis, and every cell at its centre, for all four tables. A
table read there bilinearly, as OpenSTA reads it, must lie within half the specification's bound of the run (the
bound is 5% or 2 ps, whichever is larger), because it may err more between the checked points than at them. Each
interval whose midpoint misses is split there through the whole table and the new grid is checked again, for at most
4 rounds, and a check past the whole bound after the last round fails the job. The worst check of each table is kept
in the measurements beside each library (`between` of the buffer). The buffers were measured by
`make lib CELLS="buf_2 buf_8" FILL=committed DEPENDENT=no JOBS=6` on 2026-12-23 (development run at 7580390 with the
refinement in the working tree, 2,632 delay transients, 4 min 7 s on 6 cores with the model and merge stages), the
flops taken from their committed measurements, and copied to lib/ by `make copy`, which left every flop's table
unchanged. hd buf_8 took three rounds (1,189 runs) and ends on 21 transitions by 15 loads, with the load axis split
in eight of its intervals and the last transition interval (3.54 to 5 ns) in three; hd buf_2 and both hdll buffers
held on 19 x 7 in the first round (481 runs each). The worst check of each buffer over its four tables, as a share of
its bound, in that run:

| kit | cell | grid | checks a table | worst check | at (ns, fF) | read, direct (ps) | error, bound (ps) |
|---|---|---|---|---|---|---|---|
| hd | buf_2 | 19 x 7 | 348 | rise_transition, 0.44 of the bound | (1.5, 21.51) | 135.18, 132.30 | +2.88, 6.62 |
| hd | buf_8 | 21 x 15 | 874 | cell_rise, 0.38 of the bound | (2.979, 1.077) | 84.82, 86.48 | -1.66, 4.32 |
| hdll | buf_2 | 19 x 7 | 348 | rise_transition, 0.33 of the bound | (1.5, 16.89) | 152.10, 149.65 | +2.45, 7.48 |
| hdll | buf_8 | 19 x 7 | 348 | fall_transition, 0.49 of the bound | (0.3729, 33.24) | 46.97, 48.16 | -1.19, 2.41 |

At the kit's first grid
point (0.01 ns, 0.5 fF), in ps, and for A in fF:

| kit | cell | cell_rise (Lirem, kit) | cell_fall | rise_transition | fall_transition | A capacitance |
|---|---|---|---|---|---|---|
| hd | buf_2 | 50.31, 66.89 | 78.48, 89.38 | 13.07, 17.34 | 14.95, 17.83 | 1.329, 1.727 |
| hd | buf_8 | 43.25, 61.22 | 68.64, 89.88 | 10.23, 17.30 | 12.13, 17.62 | 6.161, 7.007 |
| hdll | buf_2 | 54.62, 73.84 | 94.41, 104.21 | 18.52, 27.84 | 22.45, 28.43 | 1.423, 1.752 |
| hdll | buf_8 | 46.81, 66.70 | 78.51, 102.45 | 14.48, 26.95 | 17.30, 27.10 | 6.659, 6.870 |

Over the 196 entries of its four tables at the kit's grid points, the median error against the kit is 8.6% for hd
buf_2, 16.5% for hd buf_8, 6.0% for hdll buf_2 and 19.0% for hdll buf_8, the plain netlists being faster, as for the
flops. On the refined grid, `signoff run signoff/lirem.toml --only liberty,arcs` (2026-12-23, pass-fail) passed 49
of 49 liberty items and 282 of 282 arcs items, the buffers' capacitances and their delays and slews on and between
grid points among them. tests/test_buffer_between.py runs a separately written deck at seven points of hd buf_8's
cell_rise that no grid holds, inside the kit's last transition interval, and holds the committed library read
bilinearly to the bound there (at 4.2 ns and 23.2 fF: 91.42 ps read, 91.46 ps simulated); tests/test_between.py
tests the refinement on figures with a known bend.

The libraries carry no setup or hold of D, SCD or SCE yet: `make omitted` compares each written cell's arcs with the
kit's cell by pin, related pin, timing type, sense and table, and every kit arc not written stands in
signoff/pending by name.

## Recovery and removal met at once

The kits measure recovery with removal relaxed and removal with recovery relaxed, so a cell released exactly at its
recovery and asserted again exactly at its removal need not store. `make dependent` runs that corner case for every
selected cell of lib/tt in both kits and writes reports/corner_case.md, with its rows in reports/corner_case.csv. At
each of the kit's 3 x 3 grid points of the recovery table, and from each start that the library was measured from,
one transient of the dependent deck (lirem/decks/dependent.sp) releases the asynchronous pin at the library's
recovery before the active clock edge and asserts it again at the library's removal after it, read from the library
of each criterion; a second set does the same at the kit's recovery and removal, each kit value first run alone on
the same netlist (the kit's recovery with no re-assertion must store, and a release at the kit's removal lag must
not; otherwise the point reads undecided, with the failing value's offset from the library's pass-fail value). Both
of the pin's edges take the point's ramps and meet where they cross when they overlap, as a pulse's do. A run stores
where Q crosses half after the clock edge and comes within 10% of the stored rail with no fall back past half
before it; under pushout its delay must also stay within 1.10 of the independent recovery's reference, taken on the
DC start. The latch counts its crossing from the release and needs the rail at or after its closing edge, and its
re-assertion never comes before that edge, so a point whose removal lies before it is not run and reads undecided.
Each failing own point gets its shortfall from a direct search at its slew pair, to 0.1 ps: the lead still missing
with the re-assertion at the removal, or, where a lead 1 ns longer stores nothing there, the extra lag.

In the run that reports/corner_case.md holds (`lirem dependent --only corner` on 2026-12-23 with the pushout
reference on the slowest release ramp, 20.0 min on 6 cores that other measurements shared, then 4.7 min for hd
dfrtn_1 again after its tables were measured, every other level reused by its key), every
cell fails its own pass-fail corner case at all or nearly all points in both kits (hd 124 of 126, hdll 106 of 108):
releasing at the pass-fail boundary leaves clock-to-Q so long that the re-assertion at the removal pulls Q back
before it reaches the rail (Q peaks at 0.57 of its swing at most). Under the 10% pushout the cells store at 27 of
126 hd points and 18 of 108 hdll points; dfrtp_4 stores at none in hd, because its clock-to-Q (222.5 ps at the
smallest transitions) is longer than its removal (171.4 ps), so a re-assertion there comes before Q rises and only
an extra lag stores. At slow release transitions the window leaves the pin a runt (0.50 to 0.76 of the supply) and
the pushout grows past the criterion. The kit set is undecided at about half the points, all but one because the
kit's recovery alone does not store on the plain netlists; it waits for the extracted netlists. A separately written
testbench (tests/test_corner_bench.py, a plain deck with .meas) gives hd dfrtp_1's own pushout verdict at the
smallest transitions again, with Q's peak, its delay and the reference's delay.

### The contour

`make dependent` also measures, for every cell of lib/tt in both kits, how the least release lead grows as the
re-assertion comes closer to the clock edge: at the kit's smallest transitions of the clock and the asynchronous pin,
from the DC start and the conditioned start (and for sdfrtp_1 at each SCE level), the least lead L that stores at
each lag R of the re-assertion, under pass-fail and under pushouts of 20%, 10% and 5%, to 0.1 ps, on the dependent
deck and with the verdict of the corner case. One ngspice session serves a start; every run is judged under every
verdict, and each criterion's search starts from its lead at the next larger lag. The independent recoveries of all
four criteria are searched in the same session with the pin never asserted again. R runs from the least lag at which
a release 1 ns ahead of the independent recovery stores up to the pass-fail library's removal plus 200 ps (for the
latch, whose removal can lie before its closing edge, from zero): 9 lags crowded toward the least lag, the midpoint
of every interval, then, worst first, the midpoints of intervals whose midpoint lay more than 1 ps from the linear
reading of their ends, up to 32 lags (lirem/measure/contour.py). Near the least lag the lead rises by hundreds of ps
within a few ps of lag; an interval whose pass-fail lead falls by more than 20 ps a ps of lag, or that is narrower
than 0.2 ps, is not halved, and each interval is marked in the CSV as held (its linear reading was shown) or open. In
the committed run 200 of the 776 intervals of the pass-fail curves, 15% of their lag span, are open, most of them
next to the least lag, and the replay does not draw from them. Each pushout contour must end within 0.5 ps of its
independent recovery, and the pass-fail contour's gap to its own may not grow by more than 0.1 ps from one lag to the
next (design review TR-4); a contour that misses either fails the job.

reports/dependent/CELL_KIT_tt.csv holds the rows (kit, cell, SCE level, start, criterion, fraction, point, the
transitions, lag, lead, delay, Q's peak, the midpoint's miss and the interval's mark), with the independent
recoveries, the least lags, the library's removal and the corner-case point; reports/dependent/CELL_KIT_tt.png plots
lead against lag, one curve per criterion and start, with the independent recoveries dotted, the removal as a line
and the corner-case point marked; reports/dependent/contour.md sums them up. `make publish` replays four lags of
every cell and kit (`lirem contour-replay --scope full`, reports/dependent/contour_replay.csv) and `make check` one
(`make contour`): each lag is drawn from a generator seeded by the cell's name, inside an interval marked held, and
every criterion's least lead is searched there directly and must lie within 2 ps of the contour's linear reading. A
separately written testbench (tests/test_contour_bench.py, one template of plain decks with .meas and the verdict
computed apart) runs hd dfrtp_1's and hd dlrtp_1's DC pass-fail contour, and hd dfrtp_1's DC 10% pushout contour
against the delay of a third instance of the deck released 5 ns ahead of the clock, at the lag nearest the removal
plus 100 ps, 2 ps short of the contour's lead and 2 ps beyond it, and needs a failure and a store in that order.
It runs hdll dfrtp_1's conditioned pass-fail contour the same way, with the 1 us conditioning cycle simulated in its
own deck at reltol 1e-7 (lag 290.0 ps, lead -128.7 ps: -130.7 ps fails with Q at 11% of the supply, -126.7 ps stores).

In the run that measured the rows of reports/dependent/ (`lirem dependent --only contour -j 6` on 2026-12-23 with the
pushout reference on the slowest release ramp, 21,269 transients in 73.1 min at a low priority on 6 cores that the
other measurements shared), every contour met both checks. The pass-fail gap at the largest lag is 0.19
to 0.69 ps for all cells but dfrtp_4 (hd 2.94 and 1.38 ps, hdll 4.69 and 2.19 ps from the DC and conditioned start)
and hdll dfstp_2 (1.12 and 1.25 ps). Each 10% pushout recovery searched here on the dependent deck, the larger of the
two starts, lies within 0.04 ps of the library's at the smallest transitions. hd and hdll dfrtp_4 and dfstp_2 store
nothing at all with the re-assertion at their library removal: their least lag lies above it (hd dfrtp_4 218.9 ps
against 171.4 ps), as the corner case's shortfalls say. The pushout contours need not fall as the lag grows: hd
dfrtp_1's 5% contour from the conditioned start needs -41.2 ps at a lag of 164.0 ps and -34.6 ps at 170.9 ps, because
the re-assertion's edge moves Q's half crossing earlier, and near the 5% limit the delay moves only about 0.1 ps per
ps of lead (a direct probe of six leads at each of the two lags and with no re-assertion, 2026-12-22, with the
earlier reference of 162.83 ps: each verdict monotone in the lead, Q's half crossing 170.97 ps after the clock at a
lead of -42.8 ps and a lag of 164 ps and 171.66 ps with no re-assertion). The full replay that `make publish` runs
(`lirem contour-replay --scope full`, 2026-12-23, 171 leads at 44 lags, 1.9 min on 4 cores) lies within 0.81 ps of
every contour; `make contour` took 108 s in CI at afb2861. hd and hdll dfrtp_1 at 0.01 ns
(lead in ps, a negative lead releasing after the clock edge; the largest lag's row equals the independent recovery
within the gap):

| kit | start | lag (ps) | pass-fail | 20% | 10% | 5% |
|---|---|---|---|---|---|---|
| hd | DC | 153.5 (least) | 784.8 | 784.8 | 784.8 | 784.8 |
| hd | DC | 165.0 | -87.0 | -87.0 | -87.0 | -81.1 |
| hd | DC | 170.9 (removal 171.3) | -96.4 | -96.4 | -95.5 | -79.9 |
| hd | DC | 272.4 | -165.7 | -115.0 | -94.4 | -79.8 |
| hd | DC | 371.3 (largest) | -170.8 | -115.0 | -94.4 | -79.8 |
| hd | DC | independent | -171.2 | -115.0 | -94.4 | -79.8 |
| hd | conditioned | 164.0 | -53.3 | -53.3 | -53.3 | -41.2 |
| hd | conditioned | 170.9 | -74.2 | -74.2 | -73.3 | -34.6 |
| hd | conditioned | 371.3 | -116.8 | -91.6 | -71.9 | -33.8 |
| hd | conditioned | independent | -117.1 | -91.6 | -71.9 | -33.8 |
| hdll | DC | 168.5 (least) | 487.2 | 487.2 | 487.2 | 487.2 |
| hdll | DC | 178.2 | -91.9 | -91.9 | -91.9 | -91.9 |
| hdll | DC | 192.3 (removal 191.1) | -114.2 | -114.2 | -106.6 | -89.4 |
| hdll | DC | 290.0 | -183.4 | -128.4 | -105.7 | -89.6 |
| hdll | DC | 391.1 (largest) | -190.4 | -128.4 | -105.7 | -89.6 |
| hdll | DC | independent | -191.0 | -128.4 | -105.7 | -89.6 |
| hdll | conditioned | 178.2 | -44.3 | -44.3 | -44.3 | -44.3 |
| hdll | conditioned | 192.3 | -90.9 | -90.9 | -82.4 | -28.0 |
| hdll | conditioned | 391.1 | -131.2 | -103.3 | -81.3 | -30.8 |
| hdll | conditioned | independent | -131.8 | -103.3 | -81.3 | -30.8 |

## Timed paths

The correlation kit times two small paths built from the same cells and checks OpenSTA's recovery and removal slack
against ngspice. Both start at a launching flop's clock pin, so each has a real delay that both see.

| path | cells | checked |
|---|---|---|
| reset synchroniser, one of each kit | three dfrtp_1: `first` takes D = 1 under the external reset `rst_n`, `second` takes its output under the same reset, and the Q of `second` releases RESET_B of `capture` (D tied high) | recovery and removal at `capture` |
| reset tree | the synchroniser's two hd dfrtp_1, then an hdll buf_2 (`trunk`) driving two hdll buf_8 (`branch_a`, `branch_b`), each releasing two hd dfrtp_1 (`capture_1` to `capture_4`, D tied high) | recovery and removal at each of the four |

All flops share the clock. Each path runs from the clock pin of `second` to RESET_B of a capture flop, which checks
it for recovery against the next clock edge and for removal against the same one. The files are in paths/:

| file | contents |
|---|---|
| synchroniser_hd.v, synchroniser_hdll.v, tree.v | the netlists |
| synchroniser.sdc, tree.sdc | clock `clk` of 4 ns with a 0.1 ns transition, `rst_n` with 3 ns input delay and a 0.1 ns transition; 2 fF on the synchroniser's `q`, and 0.5, 2, 5 and 10 fF on the tree's `q1` to `q4` |
| slack.tcl, tree.tcl | read the Liberty files, the netlist and the SDC into OpenSTA and report both checks at each capture flop's RESET_B |

`make paths` runs OpenSTA on each path with the kits' shipped libraries of tt and with Lirem's libraries of each
criterion (the tree reads the hd and the hdll library together), and reads the checks strictly: a line of no known
form, a missing check, a data path through other pins, or any warning fails. It then simulates each path in
ngspice. The cells come from the netlists that the libraries were measured on, the loads and ramps are the SDC's,
and every capture flop has a clock source of its own, so that its edge can move against the launching edge of the
others. For one capture flop at a time, the search moves that edge earlier than the next clock edge until recovery
fails and later than the launching edge until removal fails, each judged by the library's criterion, to 0.1 ps. It
is the constraint search of the characterisation with the capture edge in place of the skew: its brackets start at
32 ps either side of the launching edge, double at most 4 times and narrow in at most 24 steps, and every run is
judged under all four verdicts. Each capture flop is searched in an ngspice session of its own, as many at once as
there are cores. The transients take a 5 ps step at reltol 1e-4. Against a 1 ps step at reltol 1e-6 this moved
the boundaries by 0.13 ps and the path delay by 0.34 ps in hd's synchroniser, by 0.13 and 0.24 ps in hdll's, and by
0.34 and 0.69 ps at the tree's capture_4 (probes of 2026-12-22 and 23, both starts, both criteria), in a quarter
of the time. The simulated pushout reference is the capture flop's clock-to-Q with its edge 5 ns after the release
has come through the path; with the edge 20 and 100 ns after it, it moved by -0.04 and -0.07 ps in hd's synchroniser
and by -0.06 and -0.15 ps in hdll's (probe of 2026-12-23, DC start), because the path's own release edge, like the
kit's fast one, leaves the flop not quite settled.

A capture flop can meet its release from either start (see The two starts), and the two give different slacks.
With the clock running through reset, as the SDC's clock does, it is in the conditioned start. With its clock
stopped low long enough under reset, or gated off, it is in the DC start. The search runs both, and the simulated
slack is the smaller one, because the library holds from every state and so must the path. For the reset flops the
conditioned start binds recovery and the DC start binds removal, as they do in the libraries. OpenSTA's slack with
Lirem's libraries must lie within 10% of the simulated path delay (the launching clock edge to the flop's RESET_B,
each at its threshold) of the simulated slack, and a miss fails `make check` with both figures named. The kit's
slack is printed beside it and not gated. In the `make paths` run that reports/paths_tt.md holds (2026-12-23, 6.1 min on 4 cores; slacks and
delays in ps, the slack from the other start beside the binding one):

| path | kit | flop | criterion | check | OpenSTA, Lirem | OpenSTA, kit | simulated | binding start | other start | path delay |
|---|---|---|---|---|---|---|---|---|---|---|
| synchroniser | hd | capture | passfail | recovery | 3943.40 | 3903.85 | 3943.31 | conditioned | 3994.06 | 207.44 |
| synchroniser | hd | capture | passfail | removal | 4.54 | 3.67 | 5.88 | dc | 56.62 | 207.45 |
| synchroniser | hd | capture | pushout10 | recovery | 3897.76 | 3903.85 | 3898.91 | conditioned | 3916.06 | 207.18 |
| synchroniser | hd | capture | pushout10 | removal | 4.54 | 3.67 | 5.88 | dc | 56.62 | 207.45 |
| synchroniser | hdll | capture | passfail | recovery | 3937.74 | 3901.01 | 3938.38 | conditioned | 3993.81 | 221.41 |
| synchroniser | hdll | capture | passfail | removal | 5.26 | -0.48 | 6.12 | dc | 61.56 | 221.23 |
| synchroniser | hdll | capture | pushout10 | recovery | 3884.53 | 3901.01 | 3886.08 | conditioned | 3904.63 | 221.37 |
| synchroniser | hdll | capture | pushout10 | removal | 5.26 | -0.48 | 6.12 | dc | 61.56 | 221.23 |
| tree | hd+hdll | capture_1 | passfail | recovery | 3744.10 | 3671.28 | 3741.31 | conditioned | 3793.12 | 405.97 |
| tree | hd+hdll | capture_1 | passfail | removal | 202.97 | 247.82 | 206.81 | dc | 258.62 | 405.99 |
| tree | hd+hdll | capture_1 | pushout10 | recovery | 3703.46 | 3671.28 | 3700.27 | conditioned | 3719.53 | 405.92 |
| tree | hd+hdll | capture_1 | pushout10 | removal | 202.97 | 247.82 | 206.81 | dc | 258.62 | 405.99 |
| tree | hd+hdll | capture_4 | passfail | recovery | 3744.10 | 3671.28 | 3741.31 | conditioned | 3793.12 | 405.97 |
| tree | hd+hdll | capture_4 | passfail | removal | 202.97 | 247.82 | 206.81 | dc | 258.62 | 405.99 |
| tree | hd+hdll | capture_4 | pushout10 | recovery | 3703.46 | 3671.28 | 3709.62 | conditioned | 3729.64 | 405.97 |
| tree | hd+hdll | capture_4 | pushout10 | removal | 202.97 | 247.82 | 206.81 | dc | 258.62 | 405.99 |

The tree's capture_2 and capture_3 are in the report.

The tree's four flops see the same release, so their pass-fail slacks agree, while their pushout recoveries differ
with the clock-to-Q reference that each flop's load sets. OpenSTA gives the four the same slack, because a Liberty
constraint does not depend on the flop's own load. The kit's recovery is 37 to 39 ps short of the simulation in the
synchroniser under pass-fail, because the kit's clock-to-Q (341 ps for hd) is longer than the plain netlist's and its
recovery does not move by as much.

Note that the library's removal is pessimistic for a path clocked as the SDC says, by 52 ps in hd's synchroniser and
56 ps in hdll's and in the tree (OpenSTA's removal slack against the conditioned start's). With the clock running through reset the capture
flop is always in the conditioned start at the launching edge, because the high phase after the first flop takes its
data finds it still reset, so the DC start's removal, which the library must hold, never binds there. A state-free
table cannot carry that difference, so the report gives the conditioned slack for each check, and the design review
keeps the case.

## Proof

`make check` runs these, and any failure fails it:

| check | what it does |
|---|---|
| `make test` | pytest, the test files spread over every core: kit reading (a buffer read, and cells of two outputs, another function or a garbled pin refused), the buffer's delay schedule and the reading of its rows, the refinement of its grid between points on figures with a known bend, a separately written deck of hd buf_8 between grid points against the library read bilinearly, the converter against the hd SPICE, strict session parsing, the verdicts either side of each limit, the shared search, the search and the refinement on behavioural flops and on the transistor netlists, the `.ic` start of one cell of each kind against its conditioning cycle simulated in every transient, separately written testbenches at the library's constraint values and pulse widths +-2 ps for one cell of each kind and kit, from both starts with the cycle simulated in their own plain decks, the pulse's shape and states, table lookup, the replay's arithmetic, the arc records, Yosys mapping, the dependent verdict, the corner case's classifier and files, the contour's search on a behavioural flop with a known contour, separately written testbenches of one corner-case verdict and of contour points of hd dfrtp_1 (pass-fail and 10% pushout), hd dlrtp_1 and hdll dfrtp_1 from the conditioned start at the contour's lead +-2 ps, the releasing-level width's knee and golden-section search on behavioural cells with a known least sum, its model and its check point, the separately written sweep of hd dfrtp_1's releasing-level width, the synchroniser's slack search on a behavioural flop, the strict reading of OpenSTA's reports of the synchroniser and the tree, and a separately written testbench of hd's simulated recovery (conditioned start) and removal (DC start) 1 ps either side of the recorded capture edge |
| `make map` | Yosys maps a reset synchroniser and a 4-bit counter with asynchronous reset: flops by `dfflibmap` on each committed library, gates by `abc` on the kit's Liberty |
| `make omitted` | every constraint arc and pulse-width table that the plan names is in each committed library, or left out with its reason in the library's record and a row with its figure in signoff/pending; and every timing arc of each written cell equals the kit's by pin, related pin, timing type, sense (a kit's arcs split by `when` taken together) and table, or the difference has its row there, and no such row stands where nothing differs |
| `make replay-sample`, `make replay-one` | the sample's constraint tables at four slew pairs each and its pulse-width tables at three transitions each, searched, and every other committed table at one point in the last interval of both axes, checked: 3% in slew clear of every written and measured grid line and every midpoint that the refinement checked (a third of the interval where the written axis holds a narrower one), run directly from the kit's own netlist (hd: the cell's lines of the kit's SPICE file, copied by the replay and not by the extraction that the measurement uses; hdll: its CDL through the converter) in every state, and read from the committed library by bilinear (pulse widths: linear) interpolation; each must agree within 2 ps. Each point is run from the start whose committed fit binds there (`--binding`); `make publish` searches both starts at every point. The one-point check is the search's verdict without its figure: a constraint must pass 2 ps more relaxed than the library and fail 2 ps tighter (two runs where the boundary lies within 1 ps, at most four), and a pulse width must pass 2 ps wider in every state and fail 2 ps narrower in some state, the narrower pulse run in the states of widest fit first until one fails it. `make check` passes over the sample's cell in the one-point replay, because replay-sample searches it |
| `make contour` | one lag of every cell and kit's contour in reports/dependent/, drawn from a generator seeded by the cell's name inside an interval whose linear reading held, from the start that the draw gives; every criterion's least lead searched there directly on the dependent deck must lie within 2 ps of the contour's linear reading. The contour is a model that neither OpenSTA nor Yosys reads, so a miss fails the check |
| `make releasing` | every committed releasing-level min_pulse_width table at the greatest transition inside the last interval of the kit's index that every state searched: two runs of the dependent deck at the binding state's recorded placement, the lead moved so that the pulse is the library's width + 2 ps (must store) and - 2 ps (must not), from the committed start of that state |
| `make paths` | the reset synchroniser of each kit and the reset tree: OpenSTA's recovery and removal slack at each capture flop with Lirem's libraries of each criterion and with the kits', against the slack that ngspice finds by moving that flop's clock edge from both of its starts; OpenSTA's slack with Lirem's libraries must lie within 10% of the simulated path delay of the smaller simulated slack (see Timed paths) |
| `make signoff` | `signoff run signoff/lirem.toml` once per criterion, on the committed libraries, the two runs at once; each run's output is printed whole when both have ended, and its last line must read SIGNOFF PASS |

signoff reads every committed library with OpenSTA and Yosys, simulates the hd cells from the kit's SPICE and the
hdll cells from the converted netlists, compares the delays and transitions with the kit's tables (median within
25% for plain netlists) and with its own ngspice runs on and between grid points (5% or 2 ps), works each
constraint once, holds the committed libraries to the ones just built, and plants the faults listed in
signoff/lirem.toml. Lirem does not repeat those checks. What signoff does not judge in detail, the constraints' own
accuracy in particular, is the replay's to prove, and the testbench of tests/test_bench.py checks the replay's own
deck from outside.

CI measures hdll dfrtp_1's constraint tables from the conditioned start under both criteria afresh, with its delay
and capacitance tables (`make sample`), merges them with the cell's DC start, its pulse widths and hdll's other cells
modelled from their committed measurements, and models every committed library again from the measurements
committed beside it (`make remodel`). Both criteria are measured, because a start's constraint tables share their
runs: measured under pass-fail alone, the DC start's recovery took 633 transients instead of 650, and the sample's
written recovery came out on another axis (index_2 0.02744 against the committed 0.02776 ns, development run of
2026-12-21). The two starts share no run, and the conditioned start alone gave the committed tables again (1,539
transients, signoff's [[rebuilt]] found no entry that differs, development run of 2026-12-21). The DC start's
search still runs in CI, in the tests and in the planted netlist fault's build, which measures hd dfrtp_1's removal
from it. signoff's [[rebuilt]] holds the committed libraries to both. CI does not measure pulse widths again: the replay
searches the sample's at three transitions a table and checks every committed one at one transition, in every
state, each from the start that binds there. The sample's `make lib` runs with `DEPENDENT=no`: the contour and the
corner case read the committed libraries, and CI holds the committed contours by `make contour`'s one lag a cell and
kit; the corner case is not run again in CI.
The refined tables of all four libraries do not fit CI's hour on 2 cores, so `make lib` and `make publish` rebuild
them before the libraries are committed. CI took 46 min 18 s on 2 cores at commit 850b3d1 (taskset -c 0,1, a fresh clone, an empty HOME, the other
cores idle, 2026-12-23 01:35 UTC): make sample 454 s, remodel 21 s, pytest 525 s, map 9 s, omitted 6 s,
replay-sample 149 s, replay-one 401 s, contour 90 s, releasing 22 s, paths 421 s and signoff 680 s, the two
criteria at once, each measuring hd dfrtp_1's removal table again for the planted netlist fault. The same
machine took 41 min 52 s at d6f070d an hour earlier. At 74b3039, before
the timed paths and the buffers, it took 32 min 16 s, and the same machine has taken 52 min 53 s at e4c0fb1, so
its speed varies by more than the stages added since. `make publish` replays every
table of the published libraries at four points, writes the figures beside each library and into reports/, and
leaves out of the library any table that misses, with its worst error in the arc's record. The planted netlist fault
measures hd dfrtp_1's pushout removal again from its committed grid (`START=committed`) and takes the cell's other
arcs from the committed measurements (`FILL=committed`, which `make model` reports arc by arc).

reports/CELL_tt.md puts each cell's measured tables beside the kit's and gives the grids, the replay and the error
budget. reports/kit_comparison.md (`make compare`, which `make publish` runs) gives own minus kit at the kit's grid
points for recovery, removal, clock-to-Q and the clear or preset arc of every cell and for the buffers' four
tables, with histograms for hd and hdll, and each cell's constraint offsets beside its clock-to-Q offset. reports/signoff_tt.md
(`make signoff-report`) keeps the verdicts of the last whole signoff run of the committed libraries. Note
that the plain netlists have no wiring parasitics and are much faster than the kit's tables, so a constraint offset
that follows the clock-to-Q offset says more about the netlist than about the kit.

## Open items

signoff/pending lists every cell, arc, corner, release item and planted fault of the plan that is not built yet,
each with its reason, and CI prints it. doc/design_review.rst keeps the review cases and what covers each.
