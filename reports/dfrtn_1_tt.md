# dfrtn_1 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit a6a78ed from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (the replay files last written 2026-12-23 07:54 UTC, 2026-12-23 09:10 UTC, 2026-12-23 09:25 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Every table is measured from two starts: the DC operating point with the asynchronous pin asserted, and the state that one clock cycle under the asserted pin leaves, whose floating stack nodes hold charge. The library takes the worse of the two at every point. Under pass-fail each start has one boundary seen from its two sides, so the window between the written recovery and removal is the distance between the starts' boundaries. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference, taken from the DC start, and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dfrtn_1)

### pass-fail

#### recovery_falling of RESET_B against CLK_N

Own / kit / own minus kit in ps, rows by CLK_N transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -202.2 / -305.6 / +103.4 | -354.9 / -180.5 / -174.4 | -596.6 / 68.9 / -665.6 |
| 0.5 | -378.9 / -527.2 / +148.3 | -531.7 / -410.6 / -121.1 | -774.5 / -197.8 / -576.7 |
| 1.5 | -578.7 / -796.1 / +217.5 | -731.7 / -689.3 / -42.4 | -976.2 / -510.7 / -465.5 |

Measured grid (agrees, 5 rounds of midpoint checks): 11 by 8; CLK_N 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 16 by 14, bilinear reading within 0.56 ps of the fit; CLK_N 0.01, 0.04366, 0.1203, 0.1729, 0.2189, 0.2737, 0.3395, 0.415, 0.5, 0.5935, 0.7005, 0.8212, 0.9576, 1.115, 1.294, 1.5; RESET_B 0.01, 0.02666, 0.05058, 0.09365, 0.1673, 0.2926, 0.3891, 0.5, 0.6198, 0.7596, 0.9181, 1.094, 1.286, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK_N transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -202.21 | -231.75 | -202.21 | conditioned start |
| 0.01 | 0.5 | -354.94 | -390.05 | -354.94 | conditioned start |
| 0.01 | 1.5 | -596.64 | -654.41 | -596.64 | conditioned start |
| 0.5 | 0.01 | -378.87 | -402.84 | -378.87 | conditioned start |
| 0.5 | 0.5 | -531.73 | -560.52 | -531.73 | conditioned start |
| 0.5 | 1.5 | -774.49 | -822.94 | -774.49 | conditioned start |
| 1.5 | 0.01 | -578.67 | -595.81 | -578.67 | conditioned start |
| 1.5 | 0.5 | -731.72 | -752.74 | -731.72 | conditioned start |
| 1.5 | 1.5 | -976.23 | -1013.16 | -976.23 | conditioned start |

Measurement from the conditioned start (10 by 8, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 80 points searched in 349 transients (4.4 a point), and 768 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (8 by 7, agrees): 56 points searched in 404 transients (7.2 a point), and 757 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK_N, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK_N transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4416 | 0.015336 | -569.05 | -586.38 | -569.05 | -569.17 | -0.12 |
| 0.029673 | 1.4026 | -583.87 | -639.90 | -583.87 | -583.87 | +0.00 |
| 0.45902 | 0.090613 | -386.03 | -409.94 | -386.03 | -385.85 | +0.19 |
| 0.075779 | 0.43191 | -363.10 | -396.65 | -363.10 | -362.97 | +0.13 |

#### removal_falling of RESET_B against CLK_N

Own / kit / own minus kit in ps, rows by CLK_N transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 231.8 / 410.9 / -179.1 | 390.1 / 547.1 / -156.9 | 654.5 / 822.5 / -168.0 |
| 0.5 | 402.9 / 606.9 / -203.9 | 560.6 / 743.0 / -182.4 | 823.0 / 1018.4 / -195.4 |
| 1.5 | 595.9 / 844.1 / -248.2 | 752.8 / 980.2 / -227.4 | 1013.2 / 1252.0 / -238.8 |

Measured grid (agrees, 4 rounds of midpoint checks): 9 by 8; CLK_N 0.01, 0.07071, 0.1153, 0.1472, 0.188, 0.5, 0.658, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 15 by 16, bilinear reading within 0.54 ps of the fit; CLK_N 0.01, 0.0345, 0.09776, 0.1499, 0.2, 0.2577, 0.3264, 0.4068, 0.5, 0.6129, 0.7459, 0.9, 1.076, 1.274, 1.5; RESET_B 0.01, 0.02295, 0.04008, 0.06657, 0.1118, 0.1751, 0.3034, 0.4047, 0.5, 0.6019, 0.7182, 0.8483, 0.9915, 1.147, 1.315, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK_N transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 202.27 | 231.81 | 231.81 | DC start |
| 0.01 | 0.5 | 355.04 | 390.15 | 390.15 | DC start |
| 0.01 | 1.5 | 596.74 | 654.50 | 654.50 | DC start |
| 0.5 | 0.01 | 378.97 | 402.94 | 402.94 | DC start |
| 0.5 | 0.5 | 531.79 | 560.58 | 560.58 | DC start |
| 0.5 | 1.5 | 774.55 | 823.00 | 823.00 | DC start |
| 1.5 | 0.01 | 578.77 | 595.91 | 595.91 | DC start |
| 1.5 | 0.5 | 731.78 | 752.80 | 752.80 | DC start |
| 1.5 | 1.5 | 976.30 | 1013.22 | 1013.22 | DC start |

Measurement from the conditioned start (9 by 8, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 72 points searched in 84 transients (1.2 a point), and 407 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (6 by 7, agrees): 42 points searched in 0 transients (0.0 a point), and 26 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK_N, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK_N transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3861 | 0.017063 | 559.83 | 577.44 | 577.44 | 577.50 | +0.06 |
| 0.023011 | 1.4137 | 583.51 | 639.71 | 639.71 | 639.59 | -0.12 |
| 0.017736 | 0.05079 | 211.92 | 240.89 | 240.89 | 241.21 | +0.31 |
| 0.063824 | 0.049203 | 231.60 | 260.85 | 260.85 | 261.03 | +0.19 |

Each constraint offset beside the clock-to-Q offset at the same CLK_N transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK_N transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +103.4 | -179.1 | -151.8 |
| 0.01 | 0.5 | -174.4 | -156.9 | -151.8 |
| 0.01 | 1.5 | -665.6 | -168.0 | -151.8 |
| 0.5 | 0.01 | +148.3 | -203.9 | -175.6 |
| 0.5 | 0.5 | -121.1 | -182.4 | -175.6 |
| 0.5 | 1.5 | -576.7 | -195.4 | -175.6 |
| 1.5 | 0.01 | +217.5 | -248.2 | -227.5 |
| 1.5 | 0.5 | -42.4 | -227.4 | -227.5 |
| 1.5 | 1.5 | -465.5 | -238.8 | -227.5 |

#### min_pulse_width (pass-fail)

CLK_N low pulse (fall_constraint):

| CLK_N transition (ns) | CLK_N low D=1 | CLK_N low D=0 | CLK_N low D=1 conditioned | CLK_N low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 100.0 | 89.9 | 100.0 | 90.0 | 100.0 | CLK_N low D=1 | 184.1 | -84.0 |
| 0.5 | 328.1 | 351.4 | 328.1 | 351.4 | 351.4 | CLK_N low D=0 | 833.3 | -482.0 |
| 1.5 | 625.0 | 665.1 | 625.0 | 665.1 | 665.1 | CLK_N low D=0 | 2500.0 | -1834.9 |

Measured axes: CLK_N low D=1 12 points; CLK_N low D=0 11 points; CLK_N low D=1 conditioned 12 points; CLK_N low D=0 conditioned 10 points. Written axis: 18 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.02924, 0.04299, 0.06008, 0.1117, 0.1509, 0.2081, 0.267, 0.3294, 0.4024, 0.5, 0.6128, 0.7446, 0.9101, 1.073, 1.255, 1.49, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK_N transition | CLK_N low D=1 | CLK_N low D=0 | CLK_N low D=1 conditioned | CLK_N low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4962 | 623.96 | 664.06 | 624.00 | 664.11 | 664.11 | 664.12 | +0.01 |
| 0.13573 | 165.52 | 173.39 | 165.56 | 173.44 | 173.44 | 173.10 | -0.33 |
| 0.014553 | 100.31 | 90.73 | 100.28 | 90.81 | 100.31 | 100.67 | +0.35 |

CLK_N high pulse (rise_constraint):

| CLK_N transition (ns) | CLK_N high D=1 | CLK_N high D=0 | CLK_N high D=1 conditioned | CLK_N high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 50.6 | 96.8 | 50.9 | 97.9 | 97.9 | CLK_N high D=0 conditioned | 207.1 | -109.3 |
| 0.5 | 123.8 | 153.1 | 123.7 | 153.9 | 153.9 | CLK_N high D=0 conditioned | 833.3 | -679.4 |
| 1.5 | 75.4 | 124.0 | 75.4 | 125.4 | 125.4 | CLK_N high D=0 conditioned | 2500.0 | -2374.6 |

Measured axes: CLK_N high D=1 10 points; CLK_N high D=0 9 points; CLK_N high D=1 conditioned 10 points; CLK_N high D=0 conditioned 9 points. Written axis: 13 points, linear reading within 0.56 ps of the largest state's fit: 0.01, 0.05115, 0.08011, 0.1505, 0.2128, 0.2857, 0.3767, 0.5, 0.6435, 0.7946, 0.973, 1.188, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK_N transition | CLK_N high D=1 | CLK_N high D=0 | CLK_N high D=1 conditioned | CLK_N high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3261 | 89.07 | 134.74 | 88.96 | 136.07 | 136.07 | 135.27 | -0.81 |
| 0.09809 | 84.80 | 104.69 | 84.81 | 105.47 | 105.47 | 105.88 | +0.41 |
| 0.098607 | 84.95 | 104.81 | 84.96 | 105.58 | 105.58 | 106.00 | +0.41 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 186.6 | 117.9 | 188.6 | 118.2 | 188.6 | RESET_B low clock 0 conditioned | 311.5 | -122.9 |
| 0.5 | 489.6 | 463.9 | 494.1 | 464.2 | 494.1 | RESET_B low clock 0 conditioned | 833.3 | -339.3 |
| 1.5 | 914.0 | 885.8 | 917.3 | 886.3 | 917.3 | RESET_B low clock 0 conditioned | 2500.0 | -1582.7 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points; RESET_B low clock 0 conditioned 9 points; RESET_B low clock 1 conditioned 9 points. Written axis: 16 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.02638, 0.05151, 0.1117, 0.1983, 0.264, 0.3308, 0.4049, 0.5, 0.6089, 0.7181, 0.8401, 0.9748, 1.122, 1.282, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3441 | 855.89 | 828.76 | 859.62 | 829.19 | 859.62 | 859.64 | +0.03 |
| 0.082958 | 229.32 | 174.80 | 232.03 | 175.01 | 232.03 | 232.33 | +0.30 |
| 0.11908 | 254.10 | 207.14 | 257.00 | 207.37 | 257.00 | 257.03 | +0.03 |

### clock-to-Q pushout, fraction 0.10

#### recovery_falling of RESET_B against CLK_N

Own / kit / own minus kit in ps, rows by CLK_N transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -122.3 / -305.6 / +183.3 | 15.9 / -180.5 / +196.4 | 347.8 / 68.9 / +278.8 |
| 0.5 | -324.6 / -527.2 / +202.6 | -211.6 / -410.6 / +199.0 | 30.8 / -197.8 / +228.6 |
| 1.5 | -544.1 / -796.1 / +252.1 | -448.3 / -689.3 / +241.0 | -249.5 / -510.7 / +261.2 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 11; CLK_N 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5.
Written grid: 17 by 15, bilinear reading within 0.59 ps of the fit; CLK_N 0.01, 0.045, 0.1093, 0.1486, 0.1912, 0.2404, 0.2962, 0.3573, 0.4221, 0.5, 0.5883, 0.6912, 0.8108, 0.9491, 1.108, 1.289, 1.5; RESET_B 0.01, 0.02748, 0.06763, 0.1221, 0.1944, 0.2757, 0.3697, 0.5, 0.6475, 0.7818, 0.9239, 1.089, 1.258, 1.38, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK_N transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -122.28 | -132.51 | -122.28 | conditioned start |
| 0.01 | 0.5 | 15.87 | 13.68 | 15.87 | conditioned start |
| 0.01 | 1.5 | 347.76 | 347.75 | 347.76 | conditioned start |
| 0.5 | 0.01 | -324.60 | -330.81 | -324.60 | conditioned start |
| 0.5 | 0.5 | -211.63 | -215.10 | -211.63 | conditioned start |
| 0.5 | 1.5 | 30.84 | 30.50 | 30.84 | conditioned start |
| 1.5 | 0.01 | -544.08 | -550.01 | -544.08 | conditioned start |
| 1.5 | 0.5 | -448.32 | -451.16 | -448.32 | conditioned start |
| 1.5 | 1.5 | -249.50 | -261.44 | -249.50 | conditioned start |

Measurement from the conditioned start (8 by 11, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 88 points searched in 614 transients (7.0 a point), and 1088 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.
Measurement from the DC start (7 by 9, agrees): 63 points searched in 266 transients (4.2 a point), and 747 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (CLK_N, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK_N transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.407 | 0.025767 | -523.56 | -528.79 | -523.56 | -523.39 | +0.17 |
| 0.029581 | 1.4338 | 308.81 | 308.81 | 308.81 | 308.49 | -0.32 |
| 0.34089 | 0.046733 | -264.78 | -270.64 | -264.78 | -264.73 | +0.05 |
| 0.16563 | 0.1307 | -175.15 | -179.69 | -175.15 | -174.98 | +0.17 |

#### removal_falling of RESET_B against CLK_N

Own / kit / own minus kit in ps, rows by CLK_N transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 231.8 / 410.9 / -179.1 | 390.1 / 547.1 / -156.9 | 654.5 / 822.5 / -168.0 |
| 0.5 | 402.9 / 606.9 / -203.9 | 560.6 / 743.0 / -182.4 | 823.0 / 1018.4 / -195.4 |
| 1.5 | 595.9 / 844.1 / -248.2 | 752.8 / 980.2 / -227.4 | 1013.2 / 1252.0 / -238.8 |

Measured grid (agrees, 4 rounds of midpoint checks): 9 by 8; CLK_N 0.01, 0.07071, 0.1153, 0.1472, 0.188, 0.5, 0.658, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 15 by 16, bilinear reading within 0.54 ps of the fit; CLK_N 0.01, 0.0345, 0.09776, 0.1499, 0.2, 0.2577, 0.3264, 0.4068, 0.5, 0.6129, 0.7459, 0.9, 1.076, 1.274, 1.5; RESET_B 0.01, 0.02295, 0.04008, 0.06657, 0.1118, 0.1751, 0.3034, 0.4047, 0.5, 0.6019, 0.7182, 0.8483, 0.9915, 1.147, 1.315, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK_N transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 202.27 | 231.81 | 231.81 | DC start |
| 0.01 | 0.5 | 355.04 | 390.15 | 390.15 | DC start |
| 0.01 | 1.5 | 596.74 | 654.50 | 654.50 | DC start |
| 0.5 | 0.01 | 378.97 | 402.94 | 402.94 | DC start |
| 0.5 | 0.5 | 531.79 | 560.58 | 560.58 | DC start |
| 0.5 | 1.5 | 774.55 | 823.00 | 823.00 | DC start |
| 1.5 | 0.01 | 578.77 | 595.91 | 595.91 | DC start |
| 1.5 | 0.5 | 731.78 | 752.80 | 752.80 | DC start |
| 1.5 | 1.5 | 976.30 | 1013.22 | 1013.22 | DC start |

Measurement from the conditioned start (9 by 8, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 72 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (6 by 7, agrees): 42 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK_N, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK_N transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4064 | 0.033813 | 565.66 | 582.99 | 582.99 | 582.99 | +0.00 |
| 0.22206 | 1.398 | 666.34 | 719.46 | 719.46 | 719.15 | -0.31 |
| 0.048872 | 0.014782 | 218.73 | 248.33 | 248.33 | 248.52 | +0.19 |
| 0.43982 | 0.078203 | 377.00 | 401.11 | 401.11 | 401.11 | +0.00 |

Each constraint offset beside the clock-to-Q offset at the same CLK_N transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK_N transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +183.3 | -179.1 | -151.8 |
| 0.01 | 0.5 | +196.4 | -156.9 | -151.8 |
| 0.01 | 1.5 | +278.8 | -168.0 | -151.8 |
| 0.5 | 0.01 | +202.6 | -203.9 | -175.6 |
| 0.5 | 0.5 | +199.0 | -182.4 | -175.6 |
| 0.5 | 1.5 | +228.6 | -195.4 | -175.6 |
| 1.5 | 0.01 | +252.1 | -248.2 | -227.5 |
| 1.5 | 0.5 | +241.0 | -227.4 | -227.5 |
| 1.5 | 1.5 | +261.2 | -238.8 | -227.5 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK_N low pulse (fall_constraint):

| CLK_N transition (ns) | CLK_N low D=1 | CLK_N low D=0 | CLK_N low D=1 conditioned | CLK_N low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 110.0 | 96.4 | 109.9 | 96.5 | 110.0 | CLK_N low D=1 | 184.1 | -74.1 |
| 0.5 | 348.1 | 368.3 | 348.1 | 368.3 | 368.3 | CLK_N low D=0 | 833.3 | -465.1 |
| 1.5 | 651.2 | 694.3 | 651.2 | 694.3 | 694.3 | CLK_N low D=0 conditioned | 2500.0 | -1805.7 |

Measured axes: CLK_N low D=1 12 points; CLK_N low D=0 11 points; CLK_N low D=1 conditioned 12 points; CLK_N low D=0 conditioned 10 points. Written axis: 23 points, linear reading within 0.55 ps of the largest state's fit: 0.01, 0.0257, 0.03753, 0.04487, 0.05294, 0.06377, 0.07709, 0.08909, 0.1201, 0.1468, 0.1829, 0.2341, 0.286, 0.3443, 0.4112, 0.5, 0.5089, 0.6214, 0.7424, 0.8857, 1.052, 1.242, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK_N transition | CLK_N low D=1 | CLK_N low D=0 | CLK_N low D=1 conditioned | CLK_N low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4962 | 650.14 | 693.17 | 650.18 | 693.19 | 693.19 | 693.24 | +0.05 |
| 0.13573 | 174.57 | 178.41 | 174.60 | 178.38 | 178.41 | 178.34 | -0.06 |
| 0.014553 | 109.72 | 97.13 | 109.70 | 97.16 | 109.72 | 109.99 | +0.28 |

CLK_N high pulse (rise_constraint):

| CLK_N transition (ns) | CLK_N high D=1 | CLK_N high D=0 | CLK_N high D=1 conditioned | CLK_N high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 57.9 | 116.6 | 58.7 | 117.8 | 117.8 | CLK_N high D=0 conditioned | 207.1 | -89.3 |
| 0.5 | 123.9 | 154.2 | 123.8 | 155.2 | 155.2 | CLK_N high D=0 conditioned | 833.3 | -678.2 |
| 1.5 | 75.5 | 124.1 | 75.4 | 125.5 | 125.5 | CLK_N high D=0 conditioned | 2500.0 | -2374.5 |

Measured axes: CLK_N high D=1 10 points; CLK_N high D=0 9 points; CLK_N high D=1 conditioned 10 points; CLK_N high D=0 conditioned 9 points. Written axis: 13 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.05786, 0.09214, 0.1298, 0.2091, 0.2836, 0.3736, 0.5, 0.6482, 0.8019, 0.9808, 1.194, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK_N transition | CLK_N high D=1 | CLK_N high D=0 | CLK_N high D=1 conditioned | CLK_N high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3261 | 89.14 | 134.87 | 89.02 | 136.20 | 136.20 | 135.46 | -0.73 |
| 0.09809 | 85.61 | 114.53 | 85.69 | 115.43 | 115.43 | 115.67 | +0.25 |
| 0.098607 | 85.76 | 114.58 | 85.84 | 115.40 | 115.40 | 115.74 | +0.33 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 186.6 | 117.9 | 188.6 | 118.2 | 188.6 | RESET_B low clock 0 conditioned | 311.5 | -122.9 |
| 0.5 | 489.6 | 471.2 | 494.1 | 471.5 | 494.1 | RESET_B low clock 0 conditioned | 833.3 | -339.3 |
| 1.5 | 914.0 | 895.9 | 917.3 | 896.4 | 917.3 | RESET_B low clock 0 conditioned | 2500.0 | -1582.7 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points; RESET_B low clock 0 conditioned 9 points; RESET_B low clock 1 conditioned 9 points. Written axis: 16 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.02638, 0.05151, 0.1117, 0.1983, 0.264, 0.3308, 0.4049, 0.5, 0.6089, 0.7181, 0.8401, 0.9748, 1.122, 1.282, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3441 | 855.89 | 838.69 | 859.62 | 839.13 | 859.62 | 859.64 | +0.03 |
| 0.082958 | 229.32 | 174.80 | 232.03 | 175.01 | 232.03 | 232.33 | +0.30 |
| 0.11908 | 254.10 | 207.14 | 257.00 | 207.37 | 257.00 | 257.03 | +0.03 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.59 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.32 ps.
Worst replay error of the written pulse-width tables: 0.81 ps.
