# Lirem

Lirem measures the recovery and removal of the asynchronous pins of sky130_fd_sc_hd and sky130_fd_sc_hdll
flip-flops with ngspice, and writes them, with the cells' delay, transition and capacitance tables, as Liberty that
OpenSTA and Yosys read. Every number in the written libraries comes from Lirem's own ngspice runs on the kits'
netlists. The kits' Liberty supplies only the header (thresholds, slew derate, units, operating conditions), the
index grids, the function strings and, for the reports, the tables that Lirem's are compared with.

## Setting up

You need these tools on the machine:

| tool | used for |
|---|---|
| ngspice 45 | every measurement |
| OpenSTA (`sta`) | reading every written library |
| Yosys | mapping small designs onto the written flops |
| `signoff` | the sign-off: its last line must read SIGNOFF PASS, and only that is signed off |
| sky130A and sky130_fd_sc_hdll under `$PDK_ROOT` | netlists, Liberty headers and the combined device models |

The Python packages (numpy, scipy, pandas, matplotlib, liberty-parser and pytest) are installed into `.venv` by
the Makefile, so the two commands below are all you run:

    make lib      # characterise the default cells at tt and write the libraries
    make check    # tests, OpenSTA reading, Yosys mapping and signoff for both criteria

`.ci/run` runs both on a fresh clone and
prints signoff/pending and its own elapsed time.

## How a run works

A run passes through five stages, and each reads what the one before it wrote, so you can rerun any stage alone.

| stage | make target | writes |
|---|---|---|
| kit | `make kit` | build/kit/KIT/CORNER/header.json and cells/CELL.json, build/netlists/KIT/CELL.spice |
| measure | `make measure` | build/runs/KIT/CORNER/CRITERION/CELL/ARC/ (deck, log, result.csv, digest) |
| model | `make model` | build/cells/KIT/CORNER/CRITERION/CELL.lib |
| merge | `make merge` | build/lib/CORNER/lirem_KIT__CORNER__CRITERION.lib |
| prove | `make check`, `make report` | build/signoff/, build/map/, reports/ |

You choose what is built with make variables: `KITS` (hd hdll), `CORNERS` (tt), `CELLS` (dfrtp_1), `CRITERIA`
(passfail pushout), `FRACTION` (0.10) and `JOBS` (the core count). For example,
`make lib CELLS=dfrtp_1 CRITERIA=pushout FRACTION=0.20` measures the 20% pushout tables into their own folders.

The kit stage reads each kit's Liberty header and stops with a message naming any attribute that is missing or
does not parse. The hd netlists are taken from the kit's SPICE. hdll ships CDL only, so lirem/netlist.py converts it
for ngspice: each M device becomes an X instance of its sky130_fd_pr model, the CDL-only parameters are dropped,
and an nfet_01v8 narrower than 0.42 um becomes special_nfet_01v8, because the combined models have no bin for it.
The kit stage also pairs each hdll cell with its hd twin and prints the cells that have none (dfrtp_1, dfrtp_4,
dfstp_2, dlrtp_1 and sdfrtp_1 are paired; dfrtn_1 is hd only).

Each measurement job is one ngspice process that loads the models once and then loops over the whole table in its
`.control` block, with `alterparam`, `reset` and `tran`. The deck and the cell's netlist are kept in the job's
folder, so `ngspice -b deck.sp` there reproduces the run. A result is reused only when the digest of its netlist,
deck, header values and settings matches.

## Criteria

Recovery and removal are checks of the release edge of RESET_B against the active clock edge. The skew is the
release time minus the clock time, each at its input threshold. Recovery is the smallest lead at which the clock
edge still stores the data, and removal the smallest lag at which it does not.

| criterion | recovery passes when | removal passes when |
|---|---|---|
| passfail | Q ends within 10% of the stored level, with no fall back past half | Q stays within 10% of the forced level, with no glitch past half |
| pushout | as pass-fail, and clock-to-Q is at most (1 + f) times its reference | as pass-fail, and no glitch passes f of the swing |

The reference clock-to-Q is measured in the same session with the release 5 ns ahead of the clock. The fraction f
is a setting (0.10 by default). It is part of every path (pushout10), is printed at the top of every library and
report, and is written as `violation_delay_degrade_pct` on each constraint arc.

Note that under pass-fail recovery and removal are the same boundary seen from its two sides, so the pass-fail
library has recovery = -removal and no window between them. Each table is still searched under its own criterion.

The search starts the first point of a table at +-0.5 ns around the clock edge and each later point at +-50 ps
around its neighbour's result, doubles the bracket at most 6 times until its ends disagree, and narrows it to
0.1 ps in at most 24 steps. Pass-fail bisects; pushout uses an Illinois secant on the delay margin and bisects where
a step does not store. The reported value is the passing end. The maximum time step is 1 ps. Where ngspice stops a
transient with "timestep too small" at a ramp corner, the deck reruns it once at 0.9 of the step. A second stop,
an unexpected output line or any ngspice error fails the job.

## What is written

| cell | arcs |
|---|---|
| dfrtp_1, hd and hdll | recovery_rising and removal_rising of RESET_B against CLK on the kit's 3 x 3 grid; CLK to Q (rising_edge, non_unate) and RESET_B to Q (clear, positive_unate) delay and transition on the kit's 7 x 7 grid; capacitance of CLK, D and RESET_B |

The RESET_B to Q tables are the slowest of the four states of CLK and D, and its transition the longest. The
libraries carry no setup or hold of D and no minimum pulse width yet. The committed copies are in lib/tt/, and
signoff holds them to the ones that CI builds afresh.

## Proof

`make check` runs these, and any failure fails it:

| check | what it does |
|---|---|
| `make test` | pytest: kit reading, the converter, strict session parsing, the search on a behavioural flop and on the transistor netlists, table lookup, Yosys mapping, a second deck for one clock-to-Q entry |
| `make read` | OpenSTA reads every committed and every built library with no warning |
| `make map` | Yosys maps a reset synchroniser and a 4-bit counter with asynchronous reset: flops by `dfflibmap` on each written library, gates by `abc` on the kit's Liberty |
| `make signoff` | `signoff run signoff/lirem.toml` once per criterion (`-D criterion=passfail`, `-D criterion=pushout10`) |

signoff simulates the hd cells from the kit's SPICE and the hdll cells from the converted netlists, compares the
delays and transitions with the kit's tables (median within 25% for plain netlists) and with its own ngspice runs
(5% or 2 ps), works each constraint once, and plants the faults listed in signoff/lirem.toml. What signoff does
not judge in detail, the constraints' own accuracy in particular, is the project's to prove.

reports/dfrtp_1_tt.md puts the measured tables beside the kit's. Note that the plain netlists have no wiring
parasitics and are much faster than the kit's tables, so a constraint offset that follows the clock-to-Q offset
says more about the netlist than about the kit.

## Open items

signoff/pending lists every cell, arc, corner, release item and planted fault of the plan that is not built yet,
each with its reason, and CI prints it. doc/design_review.rst keeps the review cases and what covers each.
