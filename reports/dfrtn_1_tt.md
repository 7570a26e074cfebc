# dfrtn_1 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit d7afc34 from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (replay of 2026-12-21 03:10 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Under pass-fail, recovery and removal are one boundary seen from its two sides, so the pass-fail library states recovery = -removal and has no window between them. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dfrtn_1)

### pass-fail

#### recovery_falling of RESET_B against CLK_N

Own / kit / own minus kit in ps, rows by CLK_N transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -231.8 / -305.6 / +73.9 | -390.1 / -180.5 / -209.5 | -654.4 / 68.9 / -723.3 |
| 0.5 | -402.8 / -527.2 / +124.3 | -560.5 / -410.6 / -149.9 | -822.9 / -197.8 / -625.1 |
| 1.5 | -595.8 / -796.1 / +200.3 | -752.7 / -689.3 / -63.4 | -1013.2 / -510.7 / -502.5 |

Measured grid (agrees, 2 rounds of midpoint checks): 8 by 7; CLK_N 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 16, bilinear reading within 0.53 ps of the fit; CLK_N 0.01, 0.04198, 0.1107, 0.1602, 0.2084, 0.2646, 0.3313, 0.4095, 0.5, 0.6125, 0.743, 0.8959, 1.072, 1.271, 1.5; RESET_B 0.01, 0.02305, 0.04035, 0.06706, 0.1116, 0.175, 0.303, 0.4045, 0.5, 0.6019, 0.7182, 0.8483, 0.9915, 1.147, 1.315, 1.5.
Measurement: 56 points searched in 404 transients (7.2 a point), and 757 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK_N, RESET_B), ps:

| CLK_N transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3151 | 0.38887 | -686.16 | -685.98 | +0.19 |
| 0.015336 | 1.4541 | -645.93 | -645.93 | +0.00 |
| 0.090613 | 0.075779 | -280.35 | -280.48 | -0.13 |
| 0.43191 | 0.23742 | -453.02 | -453.02 | -0.00 |

#### removal_falling of RESET_B against CLK_N

Own / kit / own minus kit in ps, rows by CLK_N transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 231.8 / 410.9 / -179.1 | 390.1 / 547.1 / -156.9 | 654.5 / 822.5 / -168.0 |
| 0.5 | 402.9 / 606.9 / -203.9 | 560.6 / 743.0 / -182.4 | 823.0 / 1018.4 / -195.4 |
| 1.5 | 595.9 / 844.1 / -248.2 | 752.8 / 980.2 / -227.4 | 1013.2 / 1252.0 / -238.8 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 7; CLK_N 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 16, bilinear reading within 0.54 ps of the fit; CLK_N 0.01, 0.0345, 0.09776, 0.1499, 0.2, 0.2577, 0.3264, 0.4068, 0.5, 0.6129, 0.7459, 0.9, 1.076, 1.274, 1.5; RESET_B 0.01, 0.02295, 0.04008, 0.06657, 0.1118, 0.1751, 0.3034, 0.4047, 0.5, 0.6019, 0.7182, 0.8483, 0.9915, 1.147, 1.315, 1.5.
Measurement: 42 points searched in 0 transients (0.0 a point), and 26 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK_N, RESET_B), ps:

| CLK_N transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4431 | 0.031954 | 588.67 | 588.73 | +0.06 |
| 0.10238 | 1.3573 | 662.15 | 662.02 | -0.13 |
| 0.025626 | 0.048054 | 243.54 | 243.66 | +0.13 |
| 0.074344 | 0.15347 | 298.13 | 298.31 | +0.19 |

Each constraint offset beside the clock-to-Q offset at the same CLK_N transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK_N transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +73.9 | -179.1 | -151.8 |
| 0.01 | 0.5 | -209.5 | -156.9 | -151.8 |
| 0.01 | 1.5 | -723.3 | -168.0 | -151.8 |
| 0.5 | 0.01 | +124.3 | -203.9 | -175.6 |
| 0.5 | 0.5 | -149.9 | -182.4 | -175.6 |
| 0.5 | 1.5 | -625.1 | -195.4 | -175.6 |
| 1.5 | 0.01 | +200.3 | -248.2 | -227.5 |
| 1.5 | 0.5 | -63.4 | -227.4 | -227.5 |
| 1.5 | 1.5 | -502.5 | -238.8 | -227.5 |

#### min_pulse_width (pass-fail)

CLK_N low pulse (fall_constraint):

| CLK_N transition (ns) | CLK_N low D=1 | CLK_N low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 100.0 | 89.9 | 100.0 | 184.1 | -84.0 |
| 0.5 | 328.1 | 351.4 | 351.4 | 833.3 | -482.0 |
| 1.5 | 625.0 | 665.1 | 665.1 | 2500.0 | -1834.9 |

Measured axes: CLK_N low D=1 12 points; CLK_N low D=0 11 points. Written axis: 17 points, linear reading within 0.52 ps of the largest state's fit: 0.01, 0.02943, 0.04334, 0.06058, 0.1095, 0.1447, 0.1904, 0.2473, 0.3141, 0.3934, 0.5, 0.618, 0.7409, 0.8857, 1.053, 1.243, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK_N transition | CLK_N low D=1 | CLK_N low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4479 | 611.31 | 650.84 | 650.84 | 650.65 | -0.20 |
| 0.055185 | 112.92 | 112.17 | 112.92 | 113.49 | +0.57 |
| 0.57862 | 355.88 | 381.18 | 381.18 | 380.86 | -0.33 |

CLK_N high pulse (rise_constraint):

| CLK_N transition (ns) | CLK_N high D=1 | CLK_N high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 50.6 | 96.8 | 96.8 | 207.1 | -110.3 |
| 0.5 | 123.8 | 153.1 | 153.1 | 833.3 | -680.3 |
| 1.5 | 75.4 | 124.0 | 124.0 | 2500.0 | -2376.0 |

Measured axes: CLK_N high D=1 10 points; CLK_N high D=0 9 points. Written axis: 13 points, linear reading within 0.56 ps of the largest state's fit: 0.01, 0.05071, 0.07919, 0.1472, 0.2096, 0.283, 0.3758, 0.5, 0.6421, 0.7924, 0.9704, 1.186, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK_N transition | CLK_N high D=1 | CLK_N high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.2891 | 91.83 | 136.80 | 136.80 | 135.98 | -0.81 |
| 0.098607 | 84.95 | 104.81 | 104.81 | 105.14 | +0.33 |
| 0.024441 | 53.71 | 96.74 | 96.74 | 96.93 | +0.19 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 186.6 | 117.9 | 186.6 | 311.5 | -124.9 |
| 0.5 | 489.6 | 463.9 | 489.6 | 833.3 | -343.7 |
| 1.5 | 914.0 | 885.8 | 914.0 | 2500.0 | -1586.0 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points. Written axis: 16 points, linear reading within 0.55 ps of the largest state's fit: 0.01, 0.02725, 0.05394, 0.1106, 0.1945, 0.2599, 0.3276, 0.403, 0.5, 0.6088, 0.718, 0.8403, 0.9752, 1.123, 1.282, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3444 | 856.02 | 828.89 | 856.02 | 856.00 | -0.02 |
| 0.082958 | 229.32 | 174.80 | 229.32 | 229.64 | +0.33 |
| 0.043728 | 203.91 | 141.65 | 203.91 | 204.12 | +0.21 |

### clock-to-Q pushout, fraction 0.10

#### recovery_falling of RESET_B against CLK_N

Own / kit / own minus kit in ps, rows by CLK_N transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -132.8 / -305.6 / +172.8 | 12.8 / -180.5 / +193.3 | 345.2 / 68.9 / +276.3 |
| 0.5 | -331.0 / -527.2 / +196.2 | -215.4 / -410.6 / +195.2 | 29.6 / -197.8 / +227.3 |
| 1.5 | -550.0 / -796.1 / +246.1 | -451.2 / -689.3 / +238.1 | -261.6 / -510.7 / +249.1 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 9; CLK_N 0.01, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.866, 1.14, 1.5.
Written grid: 17 by 8, bilinear reading within 0.56 ps of the fit; CLK_N 0.01, 0.04476, 0.1051, 0.1496, 0.1908, 0.2358, 0.2882, 0.3489, 0.4192, 0.5, 0.5929, 0.6999, 0.8223, 0.9617, 1.119, 1.297, 1.5; RESET_B 0.01, 0.08659, 0.1614, 0.2283, 0.3274, 0.5, 0.8341, 1.5.
Measurement: 63 points searched in 270 transients (4.3 a point), and 751 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (CLK_N, RESET_B), ps:

| CLK_N transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3381 | 0.098924 | -498.25 | -498.31 | -0.06 |
| 0.046733 | 0.96294 | 139.36 | 139.54 | +0.17 |
| 0.037045 | 0.019631 | -142.69 | -143.30 | -0.61 |
| 0.062584 | 0.044314 | -149.40 | -149.83 | -0.43 |

#### removal_falling of RESET_B against CLK_N

Own / kit / own minus kit in ps, rows by CLK_N transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 231.8 / 410.9 / -179.1 | 390.1 / 547.1 / -156.9 | 654.5 / 822.5 / -168.0 |
| 0.5 | 402.9 / 606.9 / -203.9 | 560.6 / 743.0 / -182.4 | 823.0 / 1018.4 / -195.4 |
| 1.5 | 595.9 / 844.1 / -248.2 | 752.8 / 980.2 / -227.4 | 1013.2 / 1252.0 / -238.8 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 7; CLK_N 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 16, bilinear reading within 0.54 ps of the fit; CLK_N 0.01, 0.0345, 0.09776, 0.1499, 0.2, 0.2577, 0.3264, 0.4068, 0.5, 0.6129, 0.7459, 0.9, 1.076, 1.274, 1.5; RESET_B 0.01, 0.02295, 0.04008, 0.06657, 0.1118, 0.1751, 0.3034, 0.4047, 0.5, 0.6019, 0.7182, 0.8483, 0.9915, 1.147, 1.315, 1.5.
Measurement: 42 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK_N, RESET_B), ps:

| CLK_N transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3256 | 0.22206 | 629.53 | 629.60 | +0.06 |
| 0.10256 | 1.4525 | 684.52 | 684.33 | -0.19 |
| 0.078203 | 0.012263 | 261.62 | 261.93 | +0.31 |
| 0.23501 | 0.37913 | 444.02 | 443.59 | -0.44 |

Each constraint offset beside the clock-to-Q offset at the same CLK_N transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK_N transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +172.8 | -179.1 | -151.8 |
| 0.01 | 0.5 | +193.3 | -156.9 | -151.8 |
| 0.01 | 1.5 | +276.3 | -168.0 | -151.8 |
| 0.5 | 0.01 | +196.2 | -203.9 | -175.6 |
| 0.5 | 0.5 | +195.2 | -182.4 | -175.6 |
| 0.5 | 1.5 | +227.3 | -195.4 | -175.6 |
| 1.5 | 0.01 | +246.1 | -248.2 | -227.5 |
| 1.5 | 0.5 | +238.1 | -227.4 | -227.5 |
| 1.5 | 1.5 | +249.1 | -238.8 | -227.5 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK_N low pulse (fall_constraint):

| CLK_N transition (ns) | CLK_N low D=1 | CLK_N low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 110.0 | 96.4 | 110.0 | 184.1 | -74.1 |
| 0.5 | 348.1 | 368.3 | 368.3 | 833.3 | -465.1 |
| 1.5 | 651.2 | 694.3 | 694.3 | 2500.0 | -1805.7 |

Measured axes: CLK_N low D=1 12 points; CLK_N low D=0 11 points. Written axis: 18 points, linear reading within 0.56 ps of the largest state's fit: 0.01, 0.02911, 0.04276, 0.05705, 0.07709, 0.1233, 0.1613, 0.2094, 0.2652, 0.3285, 0.402, 0.5, 0.6165, 0.7395, 0.8844, 1.052, 1.242, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK_N transition | CLK_N low D=1 | CLK_N low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4479 | 637.30 | 679.52 | 679.52 | 679.28 | -0.23 |
| 0.055185 | 118.47 | 115.39 | 118.47 | 118.83 | +0.36 |
| 0.57862 | 376.80 | 399.62 | 399.62 | 399.20 | -0.42 |

CLK_N high pulse (rise_constraint):

| CLK_N transition (ns) | CLK_N high D=1 | CLK_N high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 57.9 | 116.6 | 116.6 | 207.1 | -90.5 |
| 0.5 | 123.9 | 154.2 | 154.2 | 833.3 | -679.1 |
| 1.5 | 75.5 | 124.1 | 124.1 | 2500.0 | -2375.9 |

Measured axes: CLK_N high D=1 10 points; CLK_N high D=0 9 points. Written axis: 13 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.05805, 0.09247, 0.1305, 0.209, 0.2826, 0.3731, 0.5, 0.6485, 0.8024, 0.9813, 1.194, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK_N transition | CLK_N high D=1 | CLK_N high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.2891 | 91.83 | 136.92 | 136.92 | 136.26 | -0.67 |
| 0.098607 | 85.76 | 114.58 | 114.58 | 114.91 | +0.32 |
| 0.024441 | 58.42 | 115.48 | 115.48 | 115.61 | +0.13 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 186.6 | 117.9 | 186.6 | 311.5 | -124.9 |
| 0.5 | 489.6 | 471.2 | 489.6 | 833.3 | -343.7 |
| 1.5 | 914.0 | 895.9 | 914.0 | 2500.0 | -1586.0 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points. Written axis: 16 points, linear reading within 0.55 ps of the largest state's fit: 0.01, 0.02725, 0.05394, 0.1106, 0.1945, 0.2599, 0.3276, 0.403, 0.5, 0.6088, 0.718, 0.8403, 0.9752, 1.123, 1.282, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3444 | 856.02 | 838.82 | 856.02 | 856.00 | -0.02 |
| 0.082958 | 229.32 | 174.80 | 229.32 | 229.64 | +0.33 |
| 0.043728 | 203.91 | 141.65 | 203.91 | 204.12 | +0.21 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.56 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.61 ps.
Worst replay error of the written pulse-width tables: 0.81 ps.
