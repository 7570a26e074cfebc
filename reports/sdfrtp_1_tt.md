# sdfrtp_1 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit a6a78ed from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (the replay files last written 2026-12-23 07:54 UTC, 2026-12-23 09:10 UTC, 2026-12-23 09:25 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Every table is measured from two starts: the DC operating point with the asynchronous pin asserted, and the state that one clock cycle under the asserted pin leaves, whose floating stack nodes hold charge. The library takes the worse of the two at every point. Under pass-fail each start has one boundary seen from its two sides, so the window between the written recovery and removal is the distance between the starts' boundaries. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference, taken from the DC start, and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__sdfrtp_1)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -111.9 / -204.3 / +92.4 | -257.4 / -74.3 / -183.1 | -472.6 / 204.4 / -677.0 |
| 0.5 | -182.1 / -327.0 / +144.9 | -316.5 / -205.5 / -111.0 | -519.5 / 46.4 / -565.9 |
| 1.5 | -196.4 / -407.9 / +211.6 | -319.6 / -292.6 / -27.0 | -515.8 / -57.8 / -458.0 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 9; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.14, 1.5.
Written grid: 15 by 15, bilinear reading within 0.54 ps of the fit; CLK 0.01, 0.0296, 0.0609, 0.09957, 0.1487, 0.2113, 0.2885, 0.3832, 0.5, 0.6149, 0.7442, 0.8917, 1.062, 1.26, 1.5; RESET_B 0.01, 0.02535, 0.04674, 0.08105, 0.1526, 0.2315, 0.3149, 0.4039, 0.5, 0.6111, 0.7449, 0.9018, 1.08, 1.279, 1.5.
The written table is the largest of the SCE = 0, conditioned start, SCE = 0, DC start, SCE = 1, conditioned start, SCE = 1, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | written | binds |
|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | -111.88 | -167.11 | -112.18 | -167.42 | -111.88 | SCE = 0, conditioned start |
| 0.01 | 0.5 | -257.39 | -323.85 | -257.89 | -324.16 | -257.39 | SCE = 0, conditioned start |
| 0.01 | 1.5 | -472.62 | -579.81 | -473.32 | -580.31 | -472.62 | SCE = 0, conditioned start |
| 0.5 | 0.01 | -182.09 | -237.43 | -183.28 | -238.71 | -182.09 | SCE = 0, conditioned start |
| 0.5 | 0.5 | -316.54 | -389.54 | -318.73 | -391.07 | -316.54 | SCE = 0, conditioned start |
| 0.5 | 1.5 | -519.52 | -635.12 | -523.03 | -637.66 | -519.52 | SCE = 0, conditioned start |
| 1.5 | 0.01 | -196.35 | -254.03 | -197.24 | -254.92 | -196.35 | SCE = 0, conditioned start |
| 1.5 | 0.5 | -319.61 | -399.89 | -321.26 | -400.97 | -319.61 | SCE = 0, conditioned start |
| 1.5 | 1.5 | -515.84 | -637.97 | -518.31 | -639.75 | -515.84 | SCE = 0, conditioned start |

Measurement from the SCE = 0, conditioned start (7 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 49 points searched in 419 transients (8.6 a point), and 733 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 0, DC start (6 by 7, agrees): 42 points searched in 331 transients (7.9 a point), and 571 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, conditioned start (7 by 8, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 56 points searched in 431 transients (7.7 a point), and 798 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, DC start (7 by 8, agrees): 56 points searched in 344 transients (6.1 a point), and 639 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | direct | library | error |
|---|---|---|---|---|---|---|---|---|
| 1.4066 | 0.011898 | -197.24 | -254.54 | -198.21 | -255.46 | -197.24 | -197.12 | +0.12 |
| 0.22506 | 1.3975 | -485.92 | -595.05 | -489.55 | -597.67 | -485.92 | -485.80 | +0.13 |
| 0.013386 | 0.052997 | -122.01 | -175.27 | -122.31 | -175.58 | -122.01 | -122.01 | +0.00 |
| 0.047862 | 0.57208 | -287.19 | -357.80 | -288.51 | -358.77 | -287.19 | -286.81 | +0.38 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 167.5 / 277.9 / -110.4 | 324.3 / 415.2 / -91.0 | 580.4 / 684.6 / -104.2 |
| 0.5 | 238.8 / 387.1 / -148.3 | 391.1 / 523.2 / -132.1 | 637.7 / 785.3 / -147.6 |
| 1.5 | 255.0 / 463.2 / -208.2 | 401.0 / 594.4 / -193.4 | 639.8 / 849.2 / -209.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 9; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.01631, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5.
Written grid: 14 by 14, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.03481, 0.0667, 0.1072, 0.1566, 0.2168, 0.2914, 0.3843, 0.5, 0.6409, 0.8033, 0.9938, 1.221, 1.5; RESET_B 0.01, 0.02569, 0.04788, 0.08686, 0.1532, 0.2791, 0.3926, 0.5, 0.6175, 0.7556, 0.9135, 1.09, 1.284, 1.5.
The written table is the largest of the SCE = 0, conditioned start, SCE = 0, DC start, SCE = 1, conditioned start, SCE = 1, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | written | binds |
|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | 111.94 | 167.18 | 112.24 | 167.48 | 167.48 | SCE = 1, DC start |
| 0.01 | 0.5 | 257.48 | 323.95 | 257.98 | 324.26 | 324.26 | SCE = 1, DC start |
| 0.01 | 1.5 | 472.72 | 579.91 | 473.41 | 580.41 | 580.41 | SCE = 1, DC start |
| 0.5 | 0.01 | 182.19 | 237.52 | 183.37 | 238.81 | 238.81 | SCE = 1, DC start |
| 0.5 | 0.5 | 316.60 | 389.60 | 318.79 | 391.13 | 391.13 | SCE = 1, DC start |
| 0.5 | 1.5 | 519.58 | 635.18 | 523.10 | 637.72 | 637.72 | SCE = 1, DC start |
| 1.5 | 0.01 | 196.45 | 254.13 | 197.34 | 255.02 | 255.02 | SCE = 1, DC start |
| 1.5 | 0.5 | 319.67 | 399.95 | 321.32 | 401.03 | 401.03 | SCE = 1, DC start |
| 1.5 | 1.5 | 515.90 | 638.04 | 518.37 | 639.81 | 639.81 | SCE = 1, DC start |

Measurement from the SCE = 0, conditioned start (7 by 8, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 56 points searched in 18 transients (0.3 a point), and 92 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 0, DC start (5 by 7, agrees): 35 points searched in 0 transients (0.0 a point), and 20 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, conditioned start (7 by 9, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 63 points searched in 18 transients (0.3 a point), and 92 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, DC start (6 by 7, agrees): 42 points searched in 16 transients (0.4 a point), and 95 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | direct | library | error |
|---|---|---|---|---|---|---|---|---|
| 1.3182 | 0.6955 | 365.49 | 455.07 | 367.49 | 456.44 | 456.44 | 455.69 | -0.75 |
| 0.91832 | 1.398 | 505.85 | 621.30 | 508.76 | 623.37 | 623.37 | 622.93 | -0.44 |
| 0.33319 | 0.55828 | 321.34 | 395.94 | 323.78 | 397.70 | 397.70 | 397.20 | -0.50 |
| 0.031724 | 0.011988 | 119.47 | 174.59 | 120.09 | 175.14 | 175.14 | 175.70 | +0.56 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +92.4 | -110.4 | -100.7 |
| 0.01 | 0.5 | -183.1 | -91.0 | -100.7 |
| 0.01 | 1.5 | -677.0 | -104.2 | -100.7 |
| 0.5 | 0.01 | +144.9 | -148.3 | -139.3 |
| 0.5 | 0.5 | -111.0 | -132.1 | -139.3 |
| 0.5 | 1.5 | -565.9 | -147.6 | -139.3 |
| 1.5 | 0.01 | +211.6 | -208.2 | -203.0 |
| 1.5 | 0.5 | -27.0 | -193.4 | -203.0 |
| 1.5 | 1.5 | -458.0 | -209.4 | -203.0 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | CLK low SCE=1 SCD=1 conditioned | CLK low SCE=1 SCD=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 90.5 | 138.0 | 104.1 | 138.0 | 90.8 | 138.7 | 104.6 | 138.7 | 138.7 | CLK low D=0 conditioned | 267.6 | -128.9 |
| 0.5 | 341.2 | 333.5 | 349.8 | 333.6 | 341.4 | 333.8 | 350.0 | 333.8 | 350.0 | CLK low SCE=1 SCD=1 conditioned | 833.3 | -483.4 |
| 1.5 | 658.0 | 635.1 | 670.0 | 635.1 | 658.2 | 635.9 | 670.1 | 635.9 | 670.1 | CLK low SCE=1 SCD=1 conditioned | 2500.0 | -1829.9 |

Measured axes: CLK low D=1 11 points; CLK low D=0 8 points; CLK low SCE=1 SCD=1 12 points; CLK low SCE=1 SCD=0 10 points; CLK low D=1 conditioned 12 points; CLK low D=0 conditioned 8 points; CLK low SCE=1 SCD=1 conditioned 12 points; CLK low SCE=1 SCD=0 conditioned 8 points. Written axis: 18 points, linear reading within 0.45 ps of the largest state's fit: 0.01, 0.03172, 0.05026, 0.07071, 0.09168, 0.1277, 0.1801, 0.2246, 0.2812, 0.3401, 0.4086, 0.5, 0.6175, 0.7405, 0.883, 1.049, 1.24, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | CLK low SCE=1 SCD=1 conditioned | CLK low SCE=1 SCD=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.3829 | 624.94 | 602.92 | 636.52 | 602.90 | 625.06 | 603.68 | 636.65 | 603.68 | 636.65 | 636.27 | -0.38 |
| 0.12146 | 159.52 | 174.28 | 165.63 | 174.32 | 159.63 | 174.67 | 165.74 | 174.70 | 174.70 | 174.21 | -0.48 |
| 1.1022 | 542.64 | 523.23 | 553.43 | 523.24 | 542.75 | 523.84 | 553.55 | 523.84 | 553.55 | 553.30 | -0.26 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | CLK high SCE=1 SCD=1 conditioned | CLK high SCE=1 SCD=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 71.3 | 41.7 | 71.3 | 41.7 | 71.3 | 41.9 | 71.3 | 41.8 | 71.3 | CLK high D=1 | 139.0 | -67.7 |
| 0.5 | 125.6 | 95.3 | 125.6 | 95.3 | 125.6 | 95.3 | 125.6 | 95.3 | 125.6 | CLK high D=1 | 833.3 | -707.7 |
| 1.5 | 69.0 | 16.0 | 69.0 | 16.0 | 69.0 | 15.9 | 69.0 | 15.9 | 69.0 | CLK high D=1 | 2500.0 | -2431.0 |

Measured axes: CLK high D=1 9 points; CLK high D=0 11 points; CLK high SCE=1 SCD=1 9 points; CLK high SCE=1 SCD=0 11 points; CLK high D=1 conditioned 9 points; CLK high D=0 conditioned 11 points; CLK high SCE=1 SCD=1 conditioned 9 points; CLK high SCE=1 SCD=0 conditioned 11 points. Written axis: 17 points, linear reading within 0.43 ps of the largest state's fit: 0.01, 0.03462, 0.04734, 0.07071, 0.1195, 0.1449, 0.1747, 0.2363, 0.3049, 0.3873, 0.5, 0.6121, 0.7225, 0.866, 1.047, 1.231, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | CLK high SCE=1 SCD=1 conditioned | CLK high SCE=1 SCD=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.4227 | 75.91 | 24.35 | 75.98 | 24.35 | 75.91 | 24.33 | 75.97 | 24.32 | 75.98 | 75.50 | -0.48 |
| 0.05749 | 76.30 | 61.95 | 76.30 | 61.88 | 76.30 | 61.94 | 76.29 | 61.95 | 76.30 | 76.43 | +0.12 |
| 0.45464 | 125.09 | 96.18 | 125.09 | 96.18 | 125.09 | 96.21 | 125.09 | 96.17 | 125.09 | 124.68 | -0.41 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 117.8 | 186.2 | 118.1 | 188.3 | 188.3 | RESET_B low clock 1 conditioned | 178.6 | +9.7 |
| 0.5 | 463.8 | 489.6 | 464.2 | 494.0 | 494.0 | RESET_B low clock 1 conditioned | 833.3 | -339.4 |
| 1.5 | 885.9 | 914.1 | 886.3 | 917.3 | 917.3 | RESET_B low clock 1 conditioned | 2500.0 | -1582.7 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points; RESET_B low clock 0 conditioned 9 points; RESET_B low clock 1 conditioned 10 points. Written axis: 16 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.02667, 0.05231, 0.1119, 0.1996, 0.2648, 0.3303, 0.4039, 0.5, 0.608, 0.7134, 0.8291, 0.9569, 1.103, 1.269, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.386 | 844.21 | 871.66 | 844.70 | 875.25 | 875.25 | 874.77 | -0.47 |
| 0.063247 | 157.73 | 215.97 | 157.99 | 218.62 | 218.62 | 218.76 | +0.14 |
| 0.0813 | 173.31 | 227.96 | 173.52 | 230.71 | 230.71 | 231.01 | +0.31 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -61.4 / -204.3 / +142.9 | 71.2 / -74.3 / +145.5 | 440.7 / 204.4 / +236.2 |
| 0.5 | -145.7 / -327.0 / +181.2 | -32.6 / -205.5 / +173.0 | 276.0 / 46.4 / +229.6 |
| 1.5 | -155.7 / -407.9 / +252.3 | -49.3 / -292.6 / +243.3 | 242.0 / -57.8 / +299.8 |

Measured grid (agrees, 1 rounds of midpoint checks): 8 by 11; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5.
Written grid: 17 by 15, bilinear reading within 0.60 ps of the fit; CLK 0.01, 0.03947, 0.06547, 0.09162, 0.1229, 0.1608, 0.207, 0.2619, 0.3277, 0.4066, 0.5, 0.6153, 0.7482, 0.8869, 1.051, 1.254, 1.5; RESET_B 0.01, 0.02932, 0.06347, 0.0902, 0.1218, 0.1676, 0.2274, 0.3157, 0.4017, 0.5, 0.6031, 0.7196, 0.8806, 1.146, 1.5.
The written table is the largest of the SCE = 0, conditioned start, SCE = 0, DC start, SCE = 1, conditioned start, SCE = 1, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | written | binds |
|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | -61.35 | -87.42 | -61.46 | -87.45 | -61.35 | SCE = 0, conditioned start |
| 0.01 | 0.5 | 71.19 | 70.82 | 71.24 | 70.86 | 71.24 | SCE = 1, conditioned start |
| 0.01 | 1.5 | 440.55 | 440.58 | 440.63 | 440.66 | 440.66 | SCE = 1, DC start |
| 0.5 | 0.01 | -145.72 | -170.61 | -146.26 | -170.65 | -145.72 | SCE = 0, conditioned start |
| 0.5 | 0.5 | -32.75 | -35.60 | -32.56 | -35.36 | -32.56 | SCE = 1, conditioned start |
| 0.5 | 1.5 | 275.47 | 275.49 | 275.97 | 275.99 | 275.99 | SCE = 1, DC start |
| 1.5 | 0.01 | -155.66 | -184.15 | -156.08 | -184.22 | -155.66 | SCE = 0, conditioned start |
| 1.5 | 0.5 | -49.36 | -55.53 | -49.29 | -55.43 | -49.29 | SCE = 1, conditioned start |
| 1.5 | 1.5 | 241.76 | 241.74 | 241.96 | 241.94 | 241.96 | SCE = 1, conditioned start |

Measurement from the SCE = 0, conditioned start (7 by 11, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 77 points searched in 582 transients (7.6 a point), and 992 transients chosen for this table in all, midpoint checks and references included.
Measurement from the SCE = 0, DC start (8 by 10, agrees): 80 points searched in 596 transients (7.5 a point), and 1024 transients chosen for this table in all, midpoint checks and references included.
Measurement from the SCE = 1, conditioned start (7 by 11, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 77 points searched in 581 transients (7.5 a point), and 991 transients chosen for this table in all, midpoint checks and references included.
Measurement from the SCE = 1, DC start (8 by 10, agrees): 80 points searched in 592 transients (7.4 a point), and 1020 transients chosen for this table in all, midpoint checks and references included.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | direct | library | error |
|---|---|---|---|---|---|---|---|---|
| 1.4152 | 0.2935 | -104.98 | -115.91 | -104.97 | -115.82 | -104.97 | -104.45 | +0.52 |
| 0.015312 | 1.202 | 325.91 | 325.93 | 326.01 | 326.03 | 326.03 | 326.12 | +0.09 |
| 0.14316 | 0.011061 | -105.16 | -129.13 | -105.67 | -129.17 | -105.16 | -105.08 | +0.08 |
| 0.14367 | 0.018122 | -104.23 | -127.07 | -104.70 | -127.10 | -104.23 | -104.41 | -0.18 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 167.5 / 277.9 / -110.4 | 324.3 / 415.2 / -91.0 | 580.4 / 684.6 / -104.2 |
| 0.5 | 238.8 / 387.1 / -148.3 | 391.1 / 523.2 / -132.1 | 637.7 / 785.3 / -147.6 |
| 1.5 | 255.0 / 463.2 / -208.2 | 401.0 / 594.4 / -193.4 | 639.8 / 849.2 / -209.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 9; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.01631, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5.
Written grid: 14 by 14, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.03481, 0.0667, 0.1072, 0.1566, 0.2168, 0.2914, 0.3843, 0.5, 0.6409, 0.8033, 0.9938, 1.221, 1.5; RESET_B 0.01, 0.02569, 0.04788, 0.08686, 0.1532, 0.2791, 0.3926, 0.5, 0.6175, 0.7556, 0.9135, 1.09, 1.284, 1.5.
The written table is the largest of the SCE = 0, conditioned start, SCE = 0, DC start, SCE = 1, conditioned start, SCE = 1, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | written | binds |
|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | 111.94 | 167.18 | 112.24 | 167.48 | 167.48 | SCE = 1, DC start |
| 0.01 | 0.5 | 257.48 | 323.95 | 257.98 | 324.26 | 324.26 | SCE = 1, DC start |
| 0.01 | 1.5 | 472.72 | 579.91 | 473.41 | 580.41 | 580.41 | SCE = 1, DC start |
| 0.5 | 0.01 | 182.19 | 237.52 | 183.37 | 238.81 | 238.81 | SCE = 1, DC start |
| 0.5 | 0.5 | 316.60 | 389.60 | 318.79 | 391.13 | 391.13 | SCE = 1, DC start |
| 0.5 | 1.5 | 519.58 | 635.18 | 523.10 | 637.72 | 637.72 | SCE = 1, DC start |
| 1.5 | 0.01 | 196.45 | 254.13 | 197.34 | 255.02 | 255.02 | SCE = 1, DC start |
| 1.5 | 0.5 | 319.67 | 399.95 | 321.32 | 401.03 | 401.03 | SCE = 1, DC start |
| 1.5 | 1.5 | 515.90 | 638.04 | 518.37 | 639.81 | 639.81 | SCE = 1, DC start |

Measurement from the SCE = 0, conditioned start (7 by 8, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 56 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 0, DC start (5 by 7, agrees): 35 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, conditioned start (7 by 9, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 63 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, DC start (6 by 7, agrees): 42 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | direct | library | error |
|---|---|---|---|---|---|---|---|---|
| 1.29 | 0.57052 | 339.00 | 421.83 | 340.81 | 423.11 | 423.11 | 422.43 | -0.69 |
| 0.059763 | 1.3511 | 456.48 | 560.21 | 458.79 | 561.98 | 561.98 | 561.66 | -0.31 |
| 0.96415 | 0.035077 | 200.73 | 255.52 | 201.65 | 256.63 | 256.63 | 256.63 | +0.00 |
| 0.77007 | 0.28802 | 270.64 | 332.79 | 272.06 | 334.00 | 334.00 | 333.69 | -0.31 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +142.9 | -110.4 | -100.7 |
| 0.01 | 0.5 | +145.5 | -91.0 | -100.7 |
| 0.01 | 1.5 | +236.2 | -104.2 | -100.7 |
| 0.5 | 0.01 | +181.2 | -148.3 | -139.3 |
| 0.5 | 0.5 | +173.0 | -132.1 | -139.3 |
| 0.5 | 1.5 | +229.6 | -147.6 | -139.3 |
| 1.5 | 0.01 | +252.3 | -208.2 | -203.0 |
| 1.5 | 0.5 | +243.3 | -193.4 | -203.0 |
| 1.5 | 1.5 | +299.8 | -209.4 | -203.0 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | CLK low SCE=1 SCD=1 conditioned | CLK low SCE=1 SCD=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 104.4 | 154.0 | 125.2 | 154.1 | 104.7 | 155.3 | 125.6 | 155.5 | 155.5 | CLK low SCE=1 SCD=0 conditioned | 267.6 | -112.1 |
| 0.5 | 342.2 | 335.2 | 351.2 | 335.2 | 342.3 | 335.7 | 351.2 | 335.7 | 351.2 | CLK low SCE=1 SCD=1 conditioned | 833.3 | -482.1 |
| 1.5 | 658.3 | 635.3 | 670.3 | 635.3 | 658.4 | 636.2 | 670.5 | 636.2 | 670.5 | CLK low SCE=1 SCD=1 conditioned | 2500.0 | -1829.5 |

Measured axes: CLK low D=1 11 points; CLK low D=0 8 points; CLK low SCE=1 SCD=1 12 points; CLK low SCE=1 SCD=0 10 points; CLK low D=1 conditioned 12 points; CLK low D=0 conditioned 8 points; CLK low SCE=1 SCD=1 conditioned 12 points; CLK low SCE=1 SCD=0 conditioned 8 points. Written axis: 18 points, linear reading within 0.45 ps of the largest state's fit: 0.01, 0.0362, 0.05289, 0.07071, 0.08029, 0.0913, 0.1271, 0.1906, 0.2469, 0.3186, 0.3955, 0.5, 0.6179, 0.7397, 0.8821, 1.048, 1.24, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | CLK low SCE=1 SCD=1 conditioned | CLK low SCE=1 SCD=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.3829 | 625.25 | 603.17 | 636.96 | 603.22 | 625.37 | 603.99 | 637.09 | 603.99 | 637.09 | 636.71 | -0.38 |
| 0.12146 | 161.79 | 181.12 | 168.88 | 181.14 | 161.87 | 181.94 | 169.00 | 181.95 | 181.95 | 182.53 | +0.58 |
| 1.1022 | 543.08 | 523.66 | 553.99 | 523.68 | 543.19 | 524.28 | 554.12 | 524.28 | 554.12 | 553.88 | -0.24 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | CLK high SCE=1 SCD=1 conditioned | CLK high SCE=1 SCD=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 75.3 | 50.7 | 75.3 | 50.7 | 75.3 | 51.2 | 75.3 | 51.2 | 75.3 | CLK high D=1 | 139.0 | -63.7 |
| 0.5 | 150.2 | 120.5 | 150.2 | 120.5 | 150.2 | 120.5 | 150.2 | 120.5 | 150.2 | CLK high SCE=1 SCD=1 | 833.3 | -683.1 |
| 1.5 | 136.4 | 74.0 | 136.5 | 74.0 | 136.4 | 74.1 | 136.4 | 74.0 | 136.5 | CLK high SCE=1 SCD=1 | 2500.0 | -2363.5 |

Measured axes: CLK high D=1 9 points; CLK high D=0 11 points; CLK high SCE=1 SCD=1 9 points; CLK high SCE=1 SCD=0 11 points; CLK high D=1 conditioned 9 points; CLK high D=0 conditioned 11 points; CLK high SCE=1 SCD=1 conditioned 9 points; CLK high SCE=1 SCD=0 conditioned 11 points. Written axis: 18 points, linear reading within 0.43 ps of the largest state's fit: 0.01, 0.02799, 0.03832, 0.0542, 0.1082, 0.1386, 0.1709, 0.2372, 0.3146, 0.399, 0.5, 0.6118, 0.7224, 0.866, 1.011, 1.17, 1.322, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | CLK high SCE=1 SCD=1 conditioned | CLK high SCE=1 SCD=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.4227 | 140.61 | 80.15 | 140.68 | 80.15 | 140.55 | 80.12 | 140.66 | 80.14 | 140.68 | 140.38 | -0.30 |
| 0.05749 | 78.83 | 65.77 | 78.78 | 65.77 | 78.83 | 65.89 | 78.75 | 65.92 | 78.83 | 78.81 | -0.02 |
| 0.45464 | 147.18 | 119.54 | 147.23 | 119.54 | 147.18 | 119.45 | 147.23 | 119.52 | 147.23 | 146.79 | -0.44 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 117.8 | 186.2 | 118.1 | 188.3 | 188.3 | RESET_B low clock 1 conditioned | 178.6 | +9.7 |
| 0.5 | 471.2 | 489.6 | 471.5 | 494.0 | 494.0 | RESET_B low clock 1 conditioned | 833.3 | -339.4 |
| 1.5 | 895.9 | 914.1 | 896.4 | 917.3 | 917.3 | RESET_B low clock 1 conditioned | 2500.0 | -1582.7 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points; RESET_B low clock 0 conditioned 9 points; RESET_B low clock 1 conditioned 10 points. Written axis: 16 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.02667, 0.05231, 0.1119, 0.1996, 0.2648, 0.3303, 0.4039, 0.5, 0.608, 0.7134, 0.8291, 0.9569, 1.103, 1.269, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.386 | 854.26 | 871.66 | 854.73 | 875.25 | 875.25 | 874.77 | -0.47 |
| 0.063247 | 157.73 | 215.97 | 157.99 | 218.62 | 218.62 | 218.76 | +0.14 |
| 0.0813 | 173.31 | 227.96 | 173.52 | 230.71 | 230.71 | 231.01 | +0.31 |

## hdll (sky130_fd_sc_hdll__sdfrtp_1)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -126.8 / -223.8 / +97.1 | -243.2 / -127.2 / -115.9 | -439.0 / 71.7 / -510.7 |
| 0.5 | -190.8 / -327.7 / +136.9 | -301.9 / -234.8 / -67.1 | -487.6 / -50.5 / -437.1 |
| 1.5 | -215.2 / -404.6 / +189.4 | -319.2 / -316.6 / -2.5 | -497.4 / -142.0 / -355.3 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 10; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.658, 0.866, 1.5.
Written grid: 14 by 13, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.02657, 0.03882, 0.08055, 0.1354, 0.2017, 0.2821, 0.38, 0.5, 0.6408, 0.8035, 0.9944, 1.221, 1.5; RESET_B 0.01, 0.02169, 0.04184, 0.06712, 0.1184, 0.2225, 0.3713, 0.5, 0.6421, 0.815, 1.016, 1.244, 1.5.
The written table is the largest of the SCE = 0, conditioned start, SCE = 0, DC start, SCE = 1, conditioned start, SCE = 1, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | written | binds |
|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | -126.77 | -186.83 | -127.14 | -187.19 | -126.77 | SCE = 0, conditioned start |
| 0.01 | 0.5 | -243.18 | -304.60 | -243.64 | -304.97 | -243.18 | SCE = 0, conditioned start |
| 0.01 | 1.5 | -438.98 | -532.73 | -439.64 | -533.19 | -438.98 | SCE = 0, conditioned start |
| 0.5 | 0.01 | -190.83 | -251.38 | -192.47 | -252.92 | -190.83 | SCE = 0, conditioned start |
| 0.5 | 0.5 | -301.93 | -367.47 | -303.97 | -369.07 | -301.93 | SCE = 0, conditioned start |
| 0.5 | 1.5 | -487.60 | -588.28 | -490.91 | -590.66 | -487.60 | SCE = 0, conditioned start |
| 1.5 | 0.01 | -215.25 | -276.57 | -216.39 | -277.72 | -215.25 | SCE = 0, conditioned start |
| 1.5 | 0.5 | -319.15 | -389.97 | -320.77 | -391.25 | -319.15 | SCE = 0, conditioned start |
| 1.5 | 1.5 | -497.39 | -604.60 | -500.02 | -606.41 | -497.39 | SCE = 0, conditioned start |

Measurement from the SCE = 0, conditioned start (5 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 30 points searched in 287 transients (9.6 a point), and 448 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 0, DC start (7 by 8, agrees): 56 points searched in 356 transients (6.4 a point), and 714 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, conditioned start (7 by 8, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 56 points searched in 321 transients (5.7 a point), and 586 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, DC start (8 by 8, agrees): 64 points searched in 362 transients (5.7 a point), and 779 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | direct | library | error |
|---|---|---|---|---|---|---|---|---|
| 1.4072 | 0.058093 | -220.37 | -279.93 | -221.52 | -281.09 | -220.37 | -220.19 | +0.19 |
| 0.11072 | 1.3072 | -424.94 | -514.73 | -427.38 | -516.49 | -424.94 | -424.62 | +0.31 |
| 0.083324 | 0.033926 | -146.21 | -205.15 | -147.44 | -206.25 | -146.21 | -146.59 | -0.38 |
| 0.32695 | 0.027633 | -178.76 | -238.32 | -180.43 | -239.86 | -178.76 | -178.82 | -0.06 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 187.3 / 299.9 / -112.6 | 305.1 / 396.1 / -91.1 | 533.3 / 630.5 / -97.2 |
| 0.5 | 253.0 / 392.8 / -139.8 | 369.1 / 489.1 / -119.9 | 590.7 / 718.6 / -127.8 |
| 1.5 | 277.8 / 461.1 / -183.3 | 391.3 / 557.4 / -166.1 | 606.5 / 780.8 / -174.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.5.
Written grid: 13 by 14, bilinear reading within 0.53 ps of the fit; CLK 0.01, 0.04162, 0.08578, 0.1386, 0.2024, 0.2811, 0.3787, 0.5, 0.6429, 0.8099, 1.003, 1.229, 1.5; RESET_B 0.01, 0.02497, 0.04493, 0.07515, 0.1204, 0.1856, 0.3269, 0.5, 0.6375, 0.773, 0.9314, 1.108, 1.289, 1.5.
The written table is the largest of the SCE = 0, conditioned start, SCE = 0, DC start, SCE = 1, conditioned start, SCE = 1, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | written | binds |
|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | 126.83 | 186.89 | 127.20 | 187.26 | 187.26 | SCE = 1, DC start |
| 0.01 | 0.5 | 243.27 | 304.70 | 243.74 | 305.07 | 305.07 | SCE = 1, DC start |
| 0.01 | 1.5 | 439.07 | 532.82 | 439.73 | 533.29 | 533.29 | SCE = 1, DC start |
| 0.5 | 0.01 | 190.93 | 251.48 | 192.57 | 253.02 | 253.02 | SCE = 1, DC start |
| 0.5 | 0.5 | 301.99 | 367.53 | 304.03 | 369.13 | 369.13 | SCE = 1, DC start |
| 0.5 | 1.5 | 487.66 | 588.34 | 490.97 | 590.73 | 590.73 | SCE = 1, DC start |
| 1.5 | 0.01 | 215.34 | 276.67 | 216.49 | 277.82 | 277.82 | SCE = 1, DC start |
| 1.5 | 0.5 | 319.22 | 390.04 | 320.84 | 391.31 | 391.31 | SCE = 1, DC start |
| 1.5 | 1.5 | 497.45 | 604.66 | 500.08 | 606.47 | 606.47 | SCE = 1, DC start |

Measurement from the SCE = 0, conditioned start (5 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 35 points searched in 8 transients (0.2 a point), and 59 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 0, DC start (7 by 6, agrees): 42 points searched in 40 transients (1.0 a point), and 188 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 37 transients (0.9 a point), and 137 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, DC start (8 by 8, agrees): 64 points searched in 21 transients (0.3 a point), and 100 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | direct | library | error |
|---|---|---|---|---|---|---|---|---|
| 1.4329 | 0.01344 | 215.04 | 276.12 | 216.23 | 277.30 | 277.30 | 277.30 | -0.00 |
| 0.080616 | 1.3683 | 431.06 | 521.96 | 433.12 | 523.55 | 523.55 | 523.11 | -0.44 |
| 0.45582 | 0.019287 | 188.15 | 248.19 | 189.81 | 249.77 | 249.77 | 249.77 | +0.00 |
| 0.10731 | 0.032655 | 150.98 | 210.04 | 152.34 | 211.25 | 211.25 | 211.00 | -0.25 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +97.1 | -112.6 | -108.3 |
| 0.01 | 0.5 | -115.9 | -91.1 | -108.3 |
| 0.01 | 1.5 | -510.7 | -97.2 | -108.3 |
| 0.5 | 0.01 | +136.9 | -139.8 | -134.4 |
| 0.5 | 0.5 | -67.1 | -119.9 | -134.4 |
| 0.5 | 1.5 | -437.1 | -127.8 | -134.4 |
| 1.5 | 0.01 | +189.4 | -183.3 | -182.2 |
| 1.5 | 0.5 | -2.5 | -166.1 | -182.2 |
| 1.5 | 1.5 | -355.3 | -174.3 | -182.2 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | CLK low SCE=1 SCD=1 conditioned | CLK low SCE=1 SCD=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 104.0 | 161.7 | 120.7 | 161.5 | 104.3 | 162.4 | 121.2 | 162.1 | 162.4 | CLK low D=0 conditioned | 289.3 | -126.9 |
| 0.5 | 337.9 | 337.8 | 345.8 | 337.7 | 338.0 | 337.9 | 346.0 | 337.9 | 346.0 | CLK low SCE=1 SCD=1 conditioned | 627.0 | -281.0 |
| 1.5 | 659.0 | 638.1 | 669.9 | 638.1 | 659.1 | 638.4 | 670.0 | 638.5 | 670.0 | CLK low SCE=1 SCD=1 conditioned | 1877.0 | -1207.0 |

Measured axes: CLK low D=1 8 points; CLK low D=0 11 points; CLK low SCE=1 SCD=1 10 points; CLK low SCE=1 SCD=0 11 points; CLK low D=1 conditioned 8 points; CLK low D=0 conditioned 11 points; CLK low SCE=1 SCD=1 conditioned 11 points; CLK low SCE=1 SCD=0 conditioned 11 points. Written axis: 17 points, linear reading within 0.56 ps of the largest state's fit: 0.01, 0.03719, 0.06842, 0.1033, 0.1377, 0.1833, 0.2409, 0.2907, 0.351, 0.4214, 0.5, 0.6205, 0.7472, 0.8943, 1.062, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | CLK low SCE=1 SCD=1 conditioned | CLK low SCE=1 SCD=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.4385 | 641.73 | 621.41 | 652.45 | 621.37 | 641.84 | 621.77 | 652.56 | 621.76 | 652.56 | 652.31 | -0.26 |
| 0.82945 | 456.59 | 445.91 | 465.73 | 445.91 | 456.70 | 446.02 | 465.88 | 446.07 | 465.88 | 465.53 | -0.35 |
| 0.093209 | 134.34 | 172.09 | 142.23 | 171.71 | 134.44 | 172.67 | 142.41 | 172.39 | 172.67 | 173.09 | +0.42 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | CLK high SCE=1 SCD=1 conditioned | CLK high SCE=1 SCD=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 76.8 | 45.3 | 76.8 | 45.3 | 76.8 | 45.4 | 76.8 | 45.4 | 76.8 | CLK high D=1 | 106.9 | -30.1 |
| 0.5 | 126.3 | 102.8 | 126.3 | 102.8 | 126.3 | 102.7 | 126.3 | 102.7 | 126.3 | CLK high D=1 | 627.0 | -500.7 |
| 1.5 | 95.5 | 54.1 | 95.6 | 54.1 | 95.5 | 54.1 | 95.6 | 54.1 | 95.6 | CLK high SCE=1 SCD=1 | 1877.0 | -1781.4 |

Measured axes: CLK high D=1 8 points; CLK high D=0 9 points; CLK high SCE=1 SCD=1 8 points; CLK high SCE=1 SCD=0 9 points; CLK high D=1 conditioned 8 points; CLK high D=0 conditioned 9 points; CLK high SCE=1 SCD=1 conditioned 8 points; CLK high SCE=1 SCD=0 conditioned 9 points. Written axis: 17 points, linear reading within 0.37 ps of the largest state's fit: 0.01, 0.02659, 0.04985, 0.07071, 0.0788, 0.1327, 0.188, 0.2469, 0.3101, 0.3952, 0.5, 0.6128, 0.7233, 0.866, 1.049, 1.234, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | CLK high SCE=1 SCD=1 conditioned | CLK high SCE=1 SCD=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.3922 | 102.35 | 62.52 | 102.36 | 62.52 | 102.35 | 62.49 | 102.36 | 62.49 | 102.36 | 101.89 | -0.47 |
| 0.6978 | 128.39 | 100.50 | 128.38 | 100.50 | 128.39 | 100.47 | 128.38 | 100.47 | 128.39 | 128.29 | -0.10 |
| 0.78486 | 127.45 | 97.83 | 127.44 | 97.83 | 127.45 | 97.80 | 127.44 | 97.80 | 127.45 | 127.22 | -0.23 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 129.7 | 208.1 | 130.0 | 210.6 | 210.6 | RESET_B low clock 1 conditioned | 329.9 | -119.4 |
| 0.5 | 430.5 | 454.4 | 430.8 | 459.0 | 459.0 | RESET_B low clock 1 conditioned | 627.0 | -168.0 |
| 1.5 | 835.1 | 844.0 | 835.5 | 849.9 | 849.9 | RESET_B low clock 1 conditioned | 1877.0 | -1027.1 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 7 points; RESET_B low clock 0 conditioned 8 points; RESET_B low clock 1 conditioned 7 points. Written axis: 15 points, linear reading within 0.49 ps of the largest state's fit: 0.01, 0.02474, 0.04535, 0.09104, 0.1701, 0.3052, 0.3978, 0.5, 0.6108, 0.7216, 0.8448, 0.9799, 1.127, 1.285, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4469 | 816.75 | 825.96 | 817.16 | 831.99 | 831.99 | 831.63 | -0.36 |
| 0.14003 | 209.78 | 267.13 | 210.01 | 270.52 | 270.52 | 270.69 | +0.17 |
| 0.011842 | 130.35 | 208.40 | 130.64 | 210.81 | 210.81 | 211.03 | +0.22 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -68.5 / -223.8 / +155.3 | 18.3 / -127.2 / +145.5 | 287.4 / 71.7 / +215.7 |
| 0.5 | -148.3 / -327.7 / +179.4 | -69.3 / -234.8 / +165.5 | 159.7 / -50.5 / +210.2 |
| 1.5 | -173.4 / -404.6 / +231.3 | -98.2 / -316.6 / +218.4 | 115.5 / -142.0 / +257.5 |

Measured grid (agrees, 1 rounds of midpoint checks): 8 by 12; CLK 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.2401, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5.
Written grid: 17 by 14, bilinear reading within 0.60 ps of the fit; CLK 0.01, 0.02564, 0.05354, 0.078, 0.1182, 0.1618, 0.2023, 0.259, 0.3294, 0.4083, 0.5, 0.6148, 0.7459, 0.8956, 1.068, 1.268, 1.5; RESET_B 0.01, 0.02798, 0.06884, 0.1069, 0.1465, 0.1965, 0.2687, 0.3745, 0.5, 0.6228, 0.7496, 0.9265, 1.15, 1.5.
The written table is the largest of the SCE = 0, conditioned start, SCE = 0, DC start, SCE = 1, conditioned start, SCE = 1, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | written | binds |
|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | -68.49 | -98.16 | -68.62 | -98.19 | -68.49 | SCE = 0, conditioned start |
| 0.01 | 0.5 | 18.26 | 13.02 | 18.25 | 13.05 | 18.26 | SCE = 0, conditioned start |
| 0.01 | 1.5 | 287.32 | 287.30 | 287.39 | 287.42 | 287.42 | SCE = 1, DC start |
| 0.5 | 0.01 | -148.31 | -175.28 | -148.94 | -175.32 | -148.31 | SCE = 0, conditioned start |
| 0.5 | 0.5 | -69.51 | -76.91 | -69.31 | -76.63 | -69.31 | SCE = 1, conditioned start |
| 0.5 | 1.5 | 159.21 | 159.20 | 159.70 | 159.70 | 159.70 | SCE = 1, DC start |
| 1.5 | 0.01 | -173.36 | -202.07 | -173.90 | -202.13 | -173.36 | SCE = 0, conditioned start |
| 1.5 | 0.5 | -98.32 | -107.98 | -98.22 | -107.82 | -98.22 | SCE = 1, conditioned start |
| 1.5 | 1.5 | 115.20 | 115.11 | 115.50 | 115.39 | 115.50 | SCE = 1, conditioned start |

Measurement from the SCE = 0, conditioned start (7 by 11, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 77 points searched in 517 transients (6.7 a point), and 938 transients chosen for this table in all, midpoint checks and references included.
Measurement from the SCE = 0, DC start (8 by 9, agrees): 72 points searched in 522 transients (7.2 a point), and 915 transients chosen for this table in all, midpoint checks and references included.
Measurement from the SCE = 1, conditioned start (6 by 11, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 66 points searched in 457 transients (6.9 a point), and 818 transients chosen for this table in all, midpoint checks and references included.
Measurement from the SCE = 1, DC start (8 by 9, agrees): 72 points searched in 496 transients (6.9 a point), and 888 transients chosen for this table in all, midpoint checks and references included.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | direct | library | error |
|---|---|---|---|---|---|---|---|---|
| 1.3842 | 0.052833 | -169.53 | -193.18 | -169.95 | -193.21 | -169.53 | -169.34 | +0.19 |
| 0.040802 | 1.196 | 188.54 | 188.55 | 188.66 | 188.65 | 188.66 | 188.73 | +0.08 |
| 0.029257 | 0.45192 | 0.47 | -6.61 | 0.45 | -6.57 | 0.47 | 0.85 | +0.38 |
| 0.013795 | 0.173 | -54.39 | -69.54 | -54.44 | -69.54 | -54.39 | -53.96 | +0.43 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 187.3 / 299.9 / -112.6 | 305.1 / 396.1 / -91.1 | 533.3 / 630.5 / -97.2 |
| 0.5 | 253.0 / 392.8 / -139.8 | 369.1 / 489.1 / -119.9 | 590.7 / 718.6 / -127.8 |
| 1.5 | 277.8 / 461.1 / -183.3 | 391.3 / 557.4 / -166.1 | 606.5 / 780.8 / -174.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.5.
Written grid: 13 by 14, bilinear reading within 0.53 ps of the fit; CLK 0.01, 0.04162, 0.08578, 0.1386, 0.2024, 0.2811, 0.3787, 0.5, 0.6429, 0.8099, 1.003, 1.229, 1.5; RESET_B 0.01, 0.02497, 0.04493, 0.07515, 0.1204, 0.1856, 0.3269, 0.5, 0.6375, 0.773, 0.9314, 1.108, 1.289, 1.5.
The written table is the largest of the SCE = 0, conditioned start, SCE = 0, DC start, SCE = 1, conditioned start, SCE = 1, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | written | binds |
|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | 126.83 | 186.89 | 127.20 | 187.26 | 187.26 | SCE = 1, DC start |
| 0.01 | 0.5 | 243.27 | 304.70 | 243.74 | 305.07 | 305.07 | SCE = 1, DC start |
| 0.01 | 1.5 | 439.07 | 532.82 | 439.73 | 533.29 | 533.29 | SCE = 1, DC start |
| 0.5 | 0.01 | 190.93 | 251.48 | 192.57 | 253.02 | 253.02 | SCE = 1, DC start |
| 0.5 | 0.5 | 301.99 | 367.53 | 304.03 | 369.13 | 369.13 | SCE = 1, DC start |
| 0.5 | 1.5 | 487.66 | 588.34 | 490.97 | 590.73 | 590.73 | SCE = 1, DC start |
| 1.5 | 0.01 | 215.34 | 276.67 | 216.49 | 277.82 | 277.82 | SCE = 1, DC start |
| 1.5 | 0.5 | 319.22 | 390.04 | 320.84 | 391.31 | 391.31 | SCE = 1, DC start |
| 1.5 | 1.5 | 497.45 | 604.66 | 500.08 | 606.47 | 606.47 | SCE = 1, DC start |

Measurement from the SCE = 0, conditioned start (5 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 35 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 0, DC start (7 by 6, agrees): 42 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the SCE = 1, DC start (8 by 8, agrees): 64 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | SCE = 0, conditioned start | SCE = 0, DC start | SCE = 1, conditioned start | SCE = 1, DC start | direct | library | error |
|---|---|---|---|---|---|---|---|---|
| 1.3851 | 0.039044 | 217.09 | 277.12 | 218.31 | 278.32 | 278.32 | 278.13 | -0.19 |
| 0.035747 | 1.381 | 424.90 | 515.22 | 425.90 | 515.94 | 515.94 | 515.63 | -0.31 |
| 0.013576 | 0.021186 | 127.96 | 187.51 | 128.36 | 187.87 | 187.87 | 188.05 | +0.19 |
| 0.12536 | 0.011066 | 152.91 | 212.96 | 154.40 | 214.29 | 214.29 | 213.97 | -0.31 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +155.3 | -112.6 | -108.3 |
| 0.01 | 0.5 | +145.5 | -91.1 | -108.3 |
| 0.01 | 1.5 | +215.7 | -97.2 | -108.3 |
| 0.5 | 0.01 | +179.4 | -139.8 | -134.4 |
| 0.5 | 0.5 | +165.5 | -119.9 | -134.4 |
| 0.5 | 1.5 | +210.2 | -127.8 | -134.4 |
| 1.5 | 0.01 | +231.3 | -183.3 | -182.2 |
| 1.5 | 0.5 | +218.4 | -166.1 | -182.2 |
| 1.5 | 1.5 | +257.5 | -174.3 | -182.2 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | CLK low SCE=1 SCD=1 conditioned | CLK low SCE=1 SCD=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 120.1 | 179.8 | 144.5 | 179.6 | 120.5 | 181.3 | 145.0 | 181.1 | 181.3 | CLK low D=0 conditioned | 289.3 | -108.0 |
| 0.5 | 339.3 | 340.9 | 347.7 | 340.9 | 339.4 | 341.3 | 347.8 | 341.3 | 347.8 | CLK low SCE=1 SCD=1 conditioned | 627.0 | -279.2 |
| 1.5 | 659.7 | 638.5 | 670.6 | 638.6 | 659.7 | 639.0 | 670.8 | 639.0 | 670.8 | CLK low SCE=1 SCD=1 conditioned | 1877.0 | -1206.2 |

Measured axes: CLK low D=1 8 points; CLK low D=0 11 points; CLK low SCE=1 SCD=1 10 points; CLK low SCE=1 SCD=0 11 points; CLK low D=1 conditioned 8 points; CLK low D=0 conditioned 11 points; CLK low SCE=1 SCD=1 conditioned 11 points; CLK low SCE=1 SCD=0 conditioned 11 points. Written axis: 18 points, linear reading within 0.52 ps of the largest state's fit: 0.01, 0.04697, 0.07871, 0.1138, 0.1473, 0.1937, 0.2843, 0.3261, 0.3748, 0.3901, 0.4419, 0.5, 0.621, 0.7483, 0.8958, 1.063, 1.249, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | CLK low SCE=1 SCD=1 conditioned | CLK low SCE=1 SCD=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.4385 | 642.42 | 621.97 | 653.32 | 621.93 | 642.53 | 622.40 | 653.37 | 622.39 | 653.37 | 653.15 | -0.23 |
| 0.82945 | 457.66 | 447.47 | 467.17 | 447.49 | 457.76 | 447.79 | 467.23 | 447.79 | 467.23 | 466.93 | -0.30 |
| 0.093209 | 138.32 | 186.00 | 152.94 | 185.75 | 138.40 | 187.35 | 153.16 | 187.11 | 187.35 | 187.84 | +0.49 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | CLK high SCE=1 SCD=1 conditioned | CLK high SCE=1 SCD=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 81.9 | 55.6 | 81.8 | 55.6 | 81.9 | 56.0 | 81.8 | 56.0 | 81.9 | CLK high D=1 | 106.9 | -25.1 |
| 0.5 | 146.0 | 125.7 | 146.0 | 125.7 | 146.0 | 125.7 | 146.0 | 125.7 | 146.0 | CLK high D=1 | 627.0 | -481.0 |
| 1.5 | 158.8 | 112.6 | 158.8 | 112.6 | 158.8 | 112.6 | 158.8 | 112.6 | 158.8 | CLK high D=1 conditioned | 1877.0 | -1718.2 |

Measured axes: CLK high D=1 8 points; CLK high D=0 9 points; CLK high SCE=1 SCD=1 8 points; CLK high SCE=1 SCD=0 9 points; CLK high D=1 conditioned 8 points; CLK high D=0 conditioned 9 points; CLK high SCE=1 SCD=1 conditioned 8 points; CLK high SCE=1 SCD=0 conditioned 9 points. Written axis: 15 points, linear reading within 0.45 ps of the largest state's fit: 0.01, 0.04532, 0.07071, 0.09984, 0.188, 0.258, 0.3273, 0.4032, 0.5, 0.6237, 0.7478, 0.8883, 1.049, 1.235, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | CLK high SCE=1 SCD=1 conditioned | CLK high SCE=1 SCD=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.3922 | 161.51 | 117.67 | 161.55 | 117.67 | 161.51 | 117.63 | 161.55 | 117.63 | 161.55 | 160.93 | -0.62 |
| 0.6978 | 157.84 | 131.84 | 157.90 | 131.83 | 157.84 | 131.80 | 157.90 | 131.80 | 157.90 | 157.75 | -0.15 |
| 0.78486 | 161.08 | 132.56 | 161.09 | 132.56 | 161.08 | 132.54 | 161.09 | 132.54 | 161.09 | 160.96 | -0.13 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 129.7 | 208.1 | 130.0 | 210.6 | 210.6 | RESET_B low clock 1 conditioned | 329.9 | -119.4 |
| 0.5 | 436.2 | 454.4 | 436.4 | 459.0 | 459.0 | RESET_B low clock 1 conditioned | 627.0 | -168.0 |
| 1.5 | 843.5 | 844.0 | 843.9 | 849.9 | 849.9 | RESET_B low clock 1 conditioned | 1877.0 | -1027.1 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 7 points; RESET_B low clock 0 conditioned 8 points; RESET_B low clock 1 conditioned 7 points. Written axis: 15 points, linear reading within 0.49 ps of the largest state's fit: 0.01, 0.02474, 0.04535, 0.09104, 0.1701, 0.3052, 0.3978, 0.5, 0.6108, 0.7216, 0.8448, 0.9799, 1.127, 1.285, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4469 | 825.23 | 825.96 | 825.63 | 831.99 | 831.99 | 831.63 | -0.36 |
| 0.14003 | 209.78 | 267.13 | 210.01 | 270.52 | 270.52 | 270.69 | +0.17 |
| 0.011842 | 130.35 | 208.40 | 130.64 | 210.81 | 210.81 | 211.03 | +0.22 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.60 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.75 ps.
Worst replay error of the written pulse-width tables: 0.62 ps.
