# Sign-off of the committed libraries at tt

Written by `make signoff-report` at commit d7afc34 from the reports that `signoff run signoff/lirem.toml` left in build/signoff/, one run for each criterion, on the libraries committed in lib/tt/. Only SIGNOFF PASS is signed off.

## pass-fail

Run lirem-passfail of 2026-12-21 03:14 UTC: SIGNOFF PASS.

| check | status | seconds | notes |
|---|---|---|---|
| lock | pass | 0 |  |
| logic | pass | 14 | run with the configured netlist: sky130_fd_sc_hdll__dfrtp_1, sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__dfstp_2, sky130_fd_sc_hdll__dlrtp_1, sky130_fd_sc_hdll__sdfrtp_1 |
| liberty | pass | 2 | arcs that the library leaves out: sky130_fd_sc_hd__dfrtp_1 (setup of D, hold of D), sky130_fd_sc_hd__dfrtp_4 (setup of D, hold of D), sky130_fd_sc_hd__dfstp_2 (setup of D, hold of D), sky130_fd_sc_hd__dfrtn_1 (setup of D, hold of D), sky130_fd_sc_hd__dlrtp_1 (RESET_B rise to Q rise, setup of D and 1 more), sky130_fd_sc_hd__sdfrtp_1 (setup of D, hold of D and 4 more), sky130_fd_sc_hdll__dfrtp_1 (setup of D, hold of D), sky130_fd_sc_hdll__dfrtp_4 (setup of D, hold of D) and 3 more |
| arcs | pass | 15 | compared only roughly, so a tighter bound is the project's to prove: recovery, removal, pulse, capacitance |
| reference | pass | 6 | corner tt: constraints, whose definitions vary, are 33% from the kit's at the median and are not judged here |
| spec | n/a | 0 | the configuration has no [[spec]] row or [[bench]] |
| rebuilt | pass | 1 |  |
| goals | n/a | 0 | no [[goal]] has a bound |
| faults | pass | 197 |  |

| figure | value |
|---|---|
| kit_median_error_tt_constraints_pct | 33.3 |
| kit_median_error_tt_plain_pct | 20.9 |

Libraries read: lib/tt/lirem_hd__tt__passfail.lib, lib/tt/lirem_hdll__tt__passfail.lib.

## clock-to-Q pushout, fraction 0.10

Run lirem-pushout10 of 2026-12-21 03:18 UTC: SIGNOFF PASS.

| check | status | seconds | notes |
|---|---|---|---|
| lock | pass | 0 |  |
| logic | pass | 14 | run with the configured netlist: sky130_fd_sc_hdll__dfrtp_1, sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__dfstp_2, sky130_fd_sc_hdll__dlrtp_1, sky130_fd_sc_hdll__sdfrtp_1 |
| liberty | pass | 2 | arcs that the library leaves out: sky130_fd_sc_hd__dfrtp_1 (setup of D, hold of D), sky130_fd_sc_hd__dfrtp_4 (setup of D, hold of D), sky130_fd_sc_hd__dfstp_2 (setup of D, hold of D), sky130_fd_sc_hd__dfrtn_1 (setup of D, hold of D), sky130_fd_sc_hd__dlrtp_1 (RESET_B rise to Q rise, setup of D and 1 more), sky130_fd_sc_hd__sdfrtp_1 (setup of D, hold of D and 4 more), sky130_fd_sc_hdll__dfrtp_1 (setup of D, hold of D), sky130_fd_sc_hdll__dfrtp_4 (setup of D, hold of D) and 3 more |
| arcs | pass | 14 | compared only roughly, so a tighter bound is the project's to prove: recovery, removal, pulse, capacitance |
| reference | pass | 5 | corner tt: constraints, whose definitions vary, are 41% from the kit's at the median and are not judged here |
| spec | n/a | 0 | the configuration has no [[spec]] row or [[bench]] |
| rebuilt | pass | 2 |  |
| goals | n/a | 0 | no [[goal]] has a bound |
| faults | pass | 209 |  |

| figure | value |
|---|---|
| kit_median_error_tt_constraints_pct | 40.6 |
| kit_median_error_tt_plain_pct | 20.9 |

Libraries read: lib/tt/lirem_hd__tt__pushout10.lib, lib/tt/lirem_hdll__tt__pushout10.lib.
