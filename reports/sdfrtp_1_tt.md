# sdfrtp_1 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit d7afc34 from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (replay of 2026-12-21 03:10 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Under pass-fail, recovery and removal are one boundary seen from its two sides, so the pass-fail library states recovery = -removal and has no window between them. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__sdfrtp_1)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -167.1 / -204.3 / +37.2 | -323.9 / -74.3 / -249.6 | -579.8 / 204.4 / -784.2 |
| 0.5 | -237.4 / -327.0 / +89.5 | -389.5 / -205.5 / -184.0 | -635.1 / 46.4 / -681.5 |
| 1.5 | -254.0 / -407.9 / +153.9 | -399.9 / -292.6 / -107.3 | -638.0 / -57.8 / -580.2 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 8; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5.
Written grid: 14 by 14, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.03503, 0.06901, 0.1087, 0.1575, 0.2176, 0.292, 0.3844, 0.5, 0.6416, 0.8043, 0.9947, 1.221, 1.5; RESET_B 0.01, 0.02601, 0.04854, 0.08817, 0.1544, 0.2809, 0.393, 0.5, 0.6176, 0.7557, 0.9134, 1.09, 1.284, 1.5.
The written table is the larger of the SCE = 0 and SCE = 1 fits at every point; each level was measured and refined on its own.
Measurement with SCE = 0 (6 by 7, agrees): 42 points searched in 331 transients (7.9 a point), and 571 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement with SCE = 1 (7 by 8, agrees): 56 points searched in 344 transients (6.1 a point), and 639 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, the direct value the larger of the two SCE levels:

| CLK transition | RESET_B transition | SCE = 0 | SCE = 1 | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3077 | 0.1374 | -287.70 | -288.60 | -287.70 | -287.44 | +0.26 |
| 1.0258 | 1.439 | -630.25 | -632.26 | -630.25 | -629.89 | +0.36 |
| 0.044763 | 0.050888 | -185.14 | -185.88 | -185.14 | -185.02 | +0.12 |
| 0.10119 | 0.34419 | -299.30 | -300.56 | -299.30 | -298.60 | +0.70 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 167.5 / 277.9 / -110.4 | 324.3 / 415.2 / -91.0 | 580.4 / 684.6 / -104.2 |
| 0.5 | 238.8 / 387.1 / -148.3 | 391.1 / 523.2 / -132.1 | 637.7 / 785.3 / -147.6 |
| 1.5 | 255.0 / 463.2 / -208.2 | 401.0 / 594.4 / -193.4 | 639.8 / 849.2 / -209.4 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 7; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 14 by 14, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.03481, 0.0667, 0.1072, 0.1566, 0.2168, 0.2914, 0.3843, 0.5, 0.6409, 0.8033, 0.9938, 1.221, 1.5; RESET_B 0.01, 0.02569, 0.04788, 0.08686, 0.1532, 0.2791, 0.3926, 0.5, 0.6175, 0.7556, 0.9135, 1.09, 1.284, 1.5.
The written table is the larger of the SCE = 0 and SCE = 1 fits at every point; each level was measured and refined on its own.
Measurement with SCE = 0 (5 by 7, agrees): 35 points searched in 0 transients (0.0 a point), and 20 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement with SCE = 1 (6 by 7, agrees): 42 points searched in 16 transients (0.4 a point), and 95 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, the direct value the larger of the two SCE levels:

| CLK transition | RESET_B transition | SCE = 0 | SCE = 1 | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4533 | 0.031724 | 256.62 | 257.53 | 257.53 | 257.54 | +0.02 |
| 0.011988 | 1.4457 | 568.46 | 569.00 | 569.00 | 568.74 | -0.26 |
| 0.16909 | 0.020369 | 206.68 | 208.09 | 208.09 | 208.16 | +0.06 |
| 0.34684 | 0.14008 | 260.92 | 262.24 | 262.24 | 262.24 | +0.00 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +37.2 | -110.4 | -100.7 |
| 0.01 | 0.5 | -249.6 | -91.0 | -100.7 |
| 0.01 | 1.5 | -784.2 | -104.2 | -100.7 |
| 0.5 | 0.01 | +89.5 | -148.3 | -139.3 |
| 0.5 | 0.5 | -184.0 | -132.1 | -139.3 |
| 0.5 | 1.5 | -681.5 | -147.6 | -139.3 |
| 1.5 | 0.01 | +153.9 | -208.2 | -203.0 |
| 1.5 | 0.5 | -107.3 | -193.4 | -203.0 |
| 1.5 | 1.5 | -580.2 | -209.4 | -203.0 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | written | kit | written minus kit |
|---|---|---|---|---|---|---|---|
| 0.01 | 90.5 | 138.0 | 104.1 | 138.0 | 138.0 | 267.6 | -129.6 |
| 0.5 | 341.2 | 333.5 | 349.8 | 333.6 | 349.8 | 833.3 | -483.5 |
| 1.5 | 658.0 | 635.1 | 670.0 | 635.1 | 670.0 | 2500.0 | -1830.0 |

Measured axes: CLK low D=1 11 points; CLK low D=0 8 points; CLK low SCE=1 SCD=1 12 points; CLK low SCE=1 SCD=0 10 points. Written axis: 19 points, linear reading within 0.45 ps of the largest state's fit: 0.01, 0.0314, 0.05004, 0.07071, 0.09113, 0.1264, 0.1816, 0.2011, 0.2228, 0.2813, 0.3403, 0.4087, 0.5, 0.6175, 0.7408, 0.8834, 1.049, 1.24, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4234 | 636.42 | 614.07 | 648.15 | 614.10 | 648.15 | 647.84 | -0.31 |
| 0.042021 | 101.75 | 140.30 | 111.03 | 140.34 | 140.34 | 140.49 | +0.15 |
| 0.02083 | 92.24 | 137.92 | 104.97 | 137.91 | 137.92 | 138.32 | +0.40 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | written | kit | written minus kit |
|---|---|---|---|---|---|---|---|
| 0.01 | 71.3 | 41.7 | 71.3 | 41.7 | 71.3 | 139.0 | -67.7 |
| 0.5 | 125.6 | 95.3 | 125.6 | 95.3 | 125.6 | 833.3 | -707.7 |
| 1.5 | 69.0 | 16.0 | 69.0 | 16.0 | 69.0 | 2500.0 | -2431.0 |

Measured axes: CLK high D=1 9 points; CLK high D=0 11 points; CLK high SCE=1 SCD=1 9 points; CLK high SCE=1 SCD=0 11 points. Written axis: 17 points, linear reading within 0.47 ps of the largest state's fit: 0.01, 0.01905, 0.02659, 0.04379, 0.07071, 0.1203, 0.1689, 0.2277, 0.298, 0.3832, 0.5, 0.6121, 0.7226, 0.866, 1.047, 1.231, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4545 | 73.07 | 20.94 | 73.13 | 20.94 | 73.13 | 72.81 | -0.32 |
| 0.58856 | 125.25 | 92.37 | 125.25 | 92.37 | 125.25 | 125.11 | -0.14 |
| 0.03316 | 71.64 | 51.03 | 71.64 | 51.03 | 71.64 | 71.96 | +0.32 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 117.8 | 186.2 | 186.2 | 178.6 | +7.7 |
| 0.5 | 463.8 | 489.6 | 489.6 | 833.3 | -343.8 |
| 1.5 | 885.9 | 914.1 | 914.1 | 2500.0 | -1585.9 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points. Written axis: 16 points, linear reading within 0.55 ps of the largest state's fit: 0.01, 0.02728, 0.05403, 0.1108, 0.1946, 0.2598, 0.3274, 0.4029, 0.5, 0.609, 0.7185, 0.8408, 0.9757, 1.123, 1.282, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3325 | 824.41 | 851.52 | 851.52 | 851.62 | +0.10 |
| 0.021157 | 124.71 | 190.83 | 190.83 | 191.24 | +0.41 |
| 0.013604 | 119.87 | 187.45 | 187.45 | 187.85 | +0.40 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -87.7 / -204.3 / +116.6 | 69.9 / -74.3 / +144.2 | 438.0 / 204.4 / +233.5 |
| 0.5 | -170.7 / -327.0 / +156.3 | -35.5 / -205.5 / +170.0 | 275.5 / 46.4 / +229.1 |
| 1.5 | -183.7 / -407.9 / +224.2 | -54.4 / -292.6 / +238.2 | 244.6 / -57.8 / +302.4 |

Measured grid (agrees, 4 rounds of midpoint checks): 8 by 10; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.866, 1.14, 1.5.
Written grid: 17 by 10, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.0444, 0.0693, 0.09525, 0.1264, 0.1642, 0.2101, 0.2647, 0.3296, 0.4071, 0.5, 0.6137, 0.7447, 0.8969, 1.07, 1.268, 1.5; RESET_B 0.01, 0.02951, 0.06668, 0.1075, 0.1572, 0.2139, 0.3142, 0.5, 0.7714, 1.5.
The written table is the larger of the SCE = 0 and SCE = 1 fits at every point; each level was measured and refined on its own.
Measurement with SCE = 0 (8 by 10, agrees): 80 points searched in 304 transients (3.8 a point), and 881 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.
Measurement with SCE = 1 (8 by 10, agrees): 80 points searched in 310 transients (3.9 a point), and 887 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, the direct value the larger of the two SCE levels:

| CLK transition | RESET_B transition | SCE = 0 | SCE = 1 | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4291 | 0.013652 | -183.67 | -183.75 | -183.67 | -183.59 | +0.09 |
| 0.018256 | 1.2092 | 324.13 | 324.27 | 324.27 | 324.51 | +0.25 |
| 0.049436 | 0.10196 | -81.36 | -81.32 | -81.32 | -81.22 | +0.10 |
| 0.01148 | 0.012526 | -87.43 | -87.45 | -87.43 | -87.58 | -0.15 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 167.5 / 277.9 / -110.4 | 324.3 / 415.2 / -91.0 | 580.4 / 684.6 / -104.2 |
| 0.5 | 238.8 / 387.1 / -148.3 | 391.1 / 523.2 / -132.1 | 637.7 / 785.3 / -147.6 |
| 1.5 | 255.0 / 463.2 / -208.2 | 401.0 / 594.4 / -193.4 | 639.8 / 849.2 / -209.4 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 7; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 14 by 14, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.03481, 0.0667, 0.1072, 0.1566, 0.2168, 0.2914, 0.3843, 0.5, 0.6409, 0.8033, 0.9938, 1.221, 1.5; RESET_B 0.01, 0.02569, 0.04788, 0.08686, 0.1532, 0.2791, 0.3926, 0.5, 0.6175, 0.7556, 0.9135, 1.09, 1.284, 1.5.
The written table is the larger of the SCE = 0 and SCE = 1 fits at every point; each level was measured and refined on its own.
Measurement with SCE = 0 (5 by 7, agrees): 35 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement with SCE = 1 (6 by 7, agrees): 42 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, the direct value the larger of the two SCE levels:

| CLK transition | RESET_B transition | SCE = 0 | SCE = 1 | direct | library | error |
|---|---|---|---|---|---|---|
| 1.29 | 0.059763 | 263.71 | 264.69 | 264.69 | 264.53 | -0.16 |
| 0.051814 | 1.3349 | 554.61 | 556.14 | 556.14 | 555.89 | -0.25 |
| 0.042507 | 0.28802 | 264.50 | 265.18 | 265.18 | 265.21 | +0.03 |
| 0.26016 | 0.053962 | 225.57 | 226.93 | 226.93 | 226.84 | -0.09 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +116.6 | -110.4 | -100.7 |
| 0.01 | 0.5 | +144.2 | -91.0 | -100.7 |
| 0.01 | 1.5 | +233.5 | -104.2 | -100.7 |
| 0.5 | 0.01 | +156.3 | -148.3 | -139.3 |
| 0.5 | 0.5 | +170.0 | -132.1 | -139.3 |
| 0.5 | 1.5 | +229.1 | -147.6 | -139.3 |
| 1.5 | 0.01 | +224.2 | -208.2 | -203.0 |
| 1.5 | 0.5 | +238.2 | -193.4 | -203.0 |
| 1.5 | 1.5 | +302.4 | -209.4 | -203.0 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | written | kit | written minus kit |
|---|---|---|---|---|---|---|---|
| 0.01 | 104.4 | 154.0 | 125.2 | 154.1 | 154.1 | 267.6 | -113.5 |
| 0.5 | 342.2 | 335.2 | 351.2 | 335.2 | 351.2 | 833.3 | -482.1 |
| 1.5 | 658.3 | 635.3 | 670.3 | 635.3 | 670.3 | 2500.0 | -1829.7 |

Measured axes: CLK low D=1 11 points; CLK low D=0 8 points; CLK low SCE=1 SCD=1 12 points; CLK low SCE=1 SCD=0 10 points. Written axis: 17 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.0361, 0.05282, 0.07071, 0.09776, 0.1192, 0.1656, 0.201, 0.2419, 0.3144, 0.3934, 0.5, 0.6412, 0.7955, 0.9745, 1.194, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4234 | 636.74 | 614.38 | 648.59 | 614.35 | 648.59 | 648.16 | -0.43 |
| 0.042021 | 108.42 | 154.43 | 126.55 | 154.51 | 154.51 | 154.56 | +0.05 |
| 0.02083 | 104.38 | 153.66 | 125.16 | 153.71 | 153.71 | 154.01 | +0.30 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | written | kit | written minus kit |
|---|---|---|---|---|---|---|---|
| 0.01 | 75.3 | 50.7 | 75.3 | 50.7 | 75.3 | 139.0 | -63.7 |
| 0.5 | 150.2 | 120.5 | 150.2 | 120.5 | 150.2 | 833.3 | -683.1 |
| 1.5 | 136.4 | 74.0 | 136.5 | 74.0 | 136.5 | 2500.0 | -2363.5 |

Measured axes: CLK high D=1 9 points; CLK high D=0 11 points; CLK high SCE=1 SCD=1 9 points; CLK high SCE=1 SCD=0 11 points. Written axis: 17 points, linear reading within 0.49 ps of the largest state's fit: 0.01, 0.02585, 0.03832, 0.05466, 0.1113, 0.164, 0.2324, 0.3146, 0.399, 0.5, 0.6117, 0.7223, 0.866, 1.011, 1.17, 1.322, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4545 | 138.90 | 77.64 | 138.97 | 77.64 | 138.97 | 138.80 | -0.17 |
| 0.58856 | 154.55 | 121.11 | 154.54 | 121.11 | 154.55 | 154.40 | -0.15 |
| 0.03316 | 75.07 | 55.20 | 75.08 | 55.20 | 75.08 | 75.19 | +0.10 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 117.8 | 186.2 | 186.2 | 178.6 | +7.7 |
| 0.5 | 471.2 | 489.6 | 489.6 | 833.3 | -343.8 |
| 1.5 | 895.9 | 914.1 | 914.1 | 2500.0 | -1585.9 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points. Written axis: 16 points, linear reading within 0.55 ps of the largest state's fit: 0.01, 0.02728, 0.05403, 0.1108, 0.1946, 0.2598, 0.3274, 0.4029, 0.5, 0.609, 0.7185, 0.8408, 0.9757, 1.123, 1.282, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3325 | 834.38 | 851.52 | 851.52 | 851.62 | +0.10 |
| 0.021157 | 124.71 | 190.83 | 190.83 | 191.24 | +0.41 |
| 0.013604 | 119.87 | 187.45 | 187.45 | 187.85 | +0.40 |

## hdll (sky130_fd_sc_hdll__sdfrtp_1)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -186.8 / -223.8 / +37.0 | -304.6 / -127.2 / -177.4 | -532.7 / 71.7 / -604.5 |
| 0.5 | -251.4 / -327.7 / +76.4 | -367.5 / -234.8 / -132.6 | -588.3 / -50.5 / -537.8 |
| 1.5 | -276.6 / -404.6 / +128.1 | -390.0 / -316.6 / -73.4 | -604.6 / -142.0 / -462.6 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 10; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.658, 0.866, 1.5.
Written grid: 13 by 12, bilinear reading within 0.60 ps of the fit; CLK 0.01, 0.04784, 0.09413, 0.1483, 0.2115, 0.2886, 0.3835, 0.5, 0.6442, 0.8129, 1.011, 1.236, 1.5; RESET_B 0.01, 0.03083, 0.05964, 0.1043, 0.1863, 0.3162, 0.5, 0.6609, 0.8429, 1.043, 1.26, 1.5.
The written table is the larger of the SCE = 0 and SCE = 1 fits at every point; each level was measured and refined on its own.
Measurement with SCE = 0 (7 by 8, agrees): 56 points searched in 356 transients (6.4 a point), and 714 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement with SCE = 1 (8 by 8, agrees): 64 points searched in 362 transients (5.7 a point), and 779 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, the direct value the larger of the two SCE levels:

| CLK transition | RESET_B transition | SCE = 0 | SCE = 1 | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4125 | 0.11072 | -290.54 | -291.66 | -290.54 | -290.36 | +0.18 |
| 0.037915 | 1.3042 | -499.70 | -500.45 | -499.70 | -499.49 | +0.21 |
| 0.083324 | 0.033926 | -205.19 | -206.23 | -205.19 | -205.22 | -0.03 |
| 0.038756 | 0.32695 | -264.67 | -265.21 | -264.67 | -264.60 | +0.07 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 187.3 / 299.9 / -112.6 | 305.1 / 396.1 / -91.1 | 533.3 / 630.5 / -97.2 |
| 0.5 | 253.0 / 392.8 / -139.8 | 369.1 / 489.1 / -119.9 | 590.7 / 718.6 / -127.8 |
| 1.5 | 277.8 / 461.1 / -183.3 | 391.3 / 557.4 / -166.1 | 606.5 / 780.8 / -174.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.5.
Written grid: 13 by 14, bilinear reading within 0.53 ps of the fit; CLK 0.01, 0.04162, 0.08578, 0.1386, 0.2024, 0.2811, 0.3787, 0.5, 0.6429, 0.8099, 1.003, 1.229, 1.5; RESET_B 0.01, 0.02497, 0.04493, 0.07515, 0.1204, 0.1856, 0.3269, 0.5, 0.6375, 0.773, 0.9314, 1.108, 1.289, 1.5.
The written table is the larger of the SCE = 0 and SCE = 1 fits at every point; each level was measured and refined on its own.
Measurement with SCE = 0 (7 by 6, agrees): 42 points searched in 40 transients (1.0 a point), and 188 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement with SCE = 1 (8 by 8, agrees): 64 points searched in 21 transients (0.3 a point), and 100 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, the direct value the larger of the two SCE levels:

| CLK transition | RESET_B transition | SCE = 0 | SCE = 1 | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4329 | 0.01344 | 276.17 | 277.34 | 277.34 | 277.30 | -0.04 |
| 0.080616 | 1.4513 | 538.89 | 540.47 | 540.47 | 540.14 | -0.34 |
| 0.45582 | 0.019287 | 248.18 | 249.76 | 249.76 | 249.77 | +0.01 |
| 0.032655 | 0.02756 | 192.81 | 193.28 | 193.28 | 193.40 | +0.12 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +37.0 | -112.6 | -108.3 |
| 0.01 | 0.5 | -177.4 | -91.1 | -108.3 |
| 0.01 | 1.5 | -604.5 | -97.2 | -108.3 |
| 0.5 | 0.01 | +76.4 | -139.8 | -134.4 |
| 0.5 | 0.5 | -132.6 | -119.9 | -134.4 |
| 0.5 | 1.5 | -537.8 | -127.8 | -134.4 |
| 1.5 | 0.01 | +128.1 | -183.3 | -182.2 |
| 1.5 | 0.5 | -73.4 | -166.1 | -182.2 |
| 1.5 | 1.5 | -462.6 | -174.3 | -182.2 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | written | kit | written minus kit |
|---|---|---|---|---|---|---|---|
| 0.01 | 104.0 | 161.7 | 120.7 | 161.5 | 161.7 | 289.3 | -127.6 |
| 0.5 | 337.9 | 337.8 | 345.8 | 337.7 | 345.8 | 627.0 | -281.2 |
| 1.5 | 659.0 | 638.1 | 669.9 | 638.1 | 669.9 | 1877.0 | -1207.1 |

Measured axes: CLK low D=1 8 points; CLK low D=0 11 points; CLK low SCE=1 SCD=1 10 points; CLK low SCE=1 SCD=0 11 points. Written axis: 17 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.03857, 0.07007, 0.1048, 0.1391, 0.1931, 0.2451, 0.2909, 0.349, 0.4188, 0.5, 0.6212, 0.7492, 0.897, 1.064, 1.25, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4389 | 641.85 | 621.53 | 652.57 | 621.49 | 652.57 | 652.31 | -0.26 |
| 0.066577 | 119.37 | 166.14 | 130.23 | 165.84 | 166.14 | 166.25 | +0.11 |
| 0.048302 | 111.27 | 163.40 | 124.89 | 163.14 | 163.40 | 163.66 | +0.26 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | written | kit | written minus kit |
|---|---|---|---|---|---|---|---|
| 0.01 | 76.8 | 45.3 | 76.8 | 45.3 | 76.8 | 106.9 | -30.1 |
| 0.5 | 126.3 | 102.8 | 126.3 | 102.8 | 126.3 | 627.0 | -500.7 |
| 1.5 | 95.5 | 54.1 | 95.6 | 54.1 | 95.6 | 1877.0 | -1781.4 |

Measured axes: CLK high D=1 8 points; CLK high D=0 9 points; CLK high SCE=1 SCD=1 8 points; CLK high SCE=1 SCD=0 9 points. Written axis: 15 points, linear reading within 0.45 ps of the largest state's fit: 0.01, 0.04545, 0.07071, 0.09151, 0.1624, 0.2241, 0.2967, 0.3952, 0.5, 0.6128, 0.7233, 0.866, 1.049, 1.234, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.2985 | 107.80 | 69.38 | 107.85 | 69.38 | 107.85 | 107.32 | -0.53 |
| 0.067644 | 78.67 | 62.68 | 78.67 | 62.68 | 78.67 | 78.94 | +0.27 |
| 0.43099 | 123.80 | 101.96 | 123.80 | 101.96 | 123.80 | 123.49 | -0.31 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 129.7 | 208.1 | 208.1 | 329.9 | -121.8 |
| 0.5 | 430.5 | 454.4 | 454.4 | 627.0 | -172.6 |
| 1.5 | 835.1 | 844.0 | 844.0 | 1877.0 | -1033.0 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 7 points. Written axis: 15 points, linear reading within 0.48 ps of the largest state's fit: 0.01, 0.0257, 0.04798, 0.09504, 0.1707, 0.3051, 0.3979, 0.5, 0.6097, 0.72, 0.843, 0.9783, 1.125, 1.284, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4468 | 816.71 | 825.91 | 825.91 | 825.62 | -0.29 |
| 0.011842 | 130.35 | 208.40 | 208.40 | 208.61 | +0.21 |
| 0.014107 | 131.25 | 208.80 | 208.80 | 209.19 | +0.39 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -98.5 / -223.8 / +125.4 | 12.3 / -127.2 / +139.6 | 285.3 / 71.7 / +213.6 |
| 0.5 | -175.5 / -327.7 / +152.2 | -77.0 / -234.8 / +157.8 | 158.7 / -50.5 / +209.2 |
| 1.5 | -201.9 / -404.6 / +202.7 | -107.6 / -316.6 / +209.0 | 116.1 / -142.0 / +258.1 |

Measured grid (agrees, 4 rounds of midpoint checks): 8 by 10; CLK 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.2401, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5.
Written grid: 15 by 11, bilinear reading within 0.54 ps of the fit; CLK 0.01, 0.04833, 0.09246, 0.1311, 0.1777, 0.2363, 0.3075, 0.3941, 0.5, 0.6136, 0.7426, 0.8905, 1.061, 1.261, 1.5; RESET_B 0.01, 0.03559, 0.0841, 0.1689, 0.2102, 0.2661, 0.3275, 0.5, 0.6755, 0.9309, 1.5.
The written table is the larger of the SCE = 0 and SCE = 1 fits at every point; each level was measured and refined on its own.
Measurement with SCE = 0 (8 by 9, agrees): 72 points searched in 300 transients (4.2 a point), and 827 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.
Measurement with SCE = 1 (8 by 9, agrees): 72 points searched in 294 transients (4.1 a point), and 833 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, the direct value the larger of the two SCE levels:

| CLK transition | RESET_B transition | SCE = 0 | SCE = 1 | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3237 | 0.016888 | -199.64 | -199.69 | -199.64 | -199.66 | -0.02 |
| 0.020925 | 1.0311 | 151.46 | 151.52 | 151.52 | 151.72 | +0.19 |
| 0.013795 | 0.031122 | -94.61 | -94.63 | -94.61 | -94.65 | -0.04 |
| 0.011472 | 0.25128 | -51.91 | -51.89 | -51.89 | -51.53 | +0.36 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 187.3 / 299.9 / -112.6 | 305.1 / 396.1 / -91.1 | 533.3 / 630.5 / -97.2 |
| 0.5 | 253.0 / 392.8 / -139.8 | 369.1 / 489.1 / -119.9 | 590.7 / 718.6 / -127.8 |
| 1.5 | 277.8 / 461.1 / -183.3 | 391.3 / 557.4 / -166.1 | 606.5 / 780.8 / -174.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.5.
Written grid: 13 by 14, bilinear reading within 0.53 ps of the fit; CLK 0.01, 0.04162, 0.08578, 0.1386, 0.2024, 0.2811, 0.3787, 0.5, 0.6429, 0.8099, 1.003, 1.229, 1.5; RESET_B 0.01, 0.02497, 0.04493, 0.07515, 0.1204, 0.1856, 0.3269, 0.5, 0.6375, 0.773, 0.9314, 1.108, 1.289, 1.5.
The written table is the larger of the SCE = 0 and SCE = 1 fits at every point; each level was measured and refined on its own.
Measurement with SCE = 0 (7 by 6, agrees): 42 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement with SCE = 1 (8 by 8, agrees): 64 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, the direct value the larger of the two SCE levels:

| CLK transition | RESET_B transition | SCE = 0 | SCE = 1 | direct | library | error |
|---|---|---|---|---|---|---|
| 1.2973 | 0.035747 | 276.05 | 277.24 | 277.24 | 277.18 | -0.06 |
| 0.098016 | 1.3485 | 521.13 | 522.86 | 522.86 | 522.29 | -0.58 |
| 0.021186 | 0.011066 | 189.86 | 190.24 | 190.24 | 190.27 | +0.03 |
| 0.027628 | 0.59804 | 335.27 | 335.71 | 335.71 | 335.39 | -0.32 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +125.4 | -112.6 | -108.3 |
| 0.01 | 0.5 | +139.6 | -91.1 | -108.3 |
| 0.01 | 1.5 | +213.6 | -97.2 | -108.3 |
| 0.5 | 0.01 | +152.2 | -139.8 | -134.4 |
| 0.5 | 0.5 | +157.8 | -119.9 | -134.4 |
| 0.5 | 1.5 | +209.2 | -127.8 | -134.4 |
| 1.5 | 0.01 | +202.7 | -183.3 | -182.2 |
| 1.5 | 0.5 | +209.0 | -166.1 | -182.2 |
| 1.5 | 1.5 | +258.1 | -174.3 | -182.2 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | written | kit | written minus kit |
|---|---|---|---|---|---|---|---|
| 0.01 | 120.1 | 179.8 | 144.5 | 179.6 | 179.8 | 289.3 | -109.5 |
| 0.5 | 339.3 | 340.9 | 347.7 | 340.9 | 347.7 | 627.0 | -279.3 |
| 1.5 | 659.7 | 638.5 | 670.6 | 638.6 | 670.6 | 1877.0 | -1206.4 |

Measured axes: CLK low D=1 8 points; CLK low D=0 11 points; CLK low SCE=1 SCD=1 10 points; CLK low SCE=1 SCD=0 11 points. Written axis: 16 points, linear reading within 0.52 ps of the largest state's fit: 0.01, 0.04501, 0.07715, 0.1115, 0.1447, 0.1898, 0.2967, 0.3845, 0.4392, 0.5, 0.6217, 0.7501, 0.8982, 1.065, 1.251, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low SCE=1 SCD=1 | CLK low SCE=1 SCD=0 | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4389 | 642.54 | 622.09 | 653.44 | 622.05 | 653.44 | 653.15 | -0.29 |
| 0.066577 | 126.38 | 181.73 | 147.46 | 181.49 | 181.73 | 182.13 | +0.40 |
| 0.048302 | 121.93 | 180.14 | 145.64 | 179.91 | 180.14 | 180.21 | +0.07 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | written | kit | written minus kit |
|---|---|---|---|---|---|---|---|
| 0.01 | 81.9 | 55.6 | 81.8 | 55.6 | 81.9 | 106.9 | -25.1 |
| 0.5 | 146.0 | 125.7 | 146.0 | 125.7 | 146.0 | 627.0 | -481.0 |
| 1.5 | 158.8 | 112.6 | 158.8 | 112.6 | 158.8 | 1877.0 | -1718.2 |

Measured axes: CLK high D=1 8 points; CLK high D=0 9 points; CLK high SCE=1 SCD=1 8 points; CLK high SCE=1 SCD=0 9 points. Written axis: 15 points, linear reading within 0.45 ps of the largest state's fit: 0.01, 0.04532, 0.07071, 0.07792, 0.1471, 0.2264, 0.3046, 0.3905, 0.5, 0.6237, 0.7478, 0.8883, 1.049, 1.235, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high SCE=1 SCD=1 | CLK high SCE=1 SCD=0 | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.2985 | 163.33 | 121.60 | 163.34 | 121.60 | 163.34 | 162.76 | -0.58 |
| 0.067644 | 82.14 | 66.72 | 82.14 | 66.72 | 82.14 | 82.36 | +0.22 |
| 0.43099 | 139.86 | 121.72 | 139.85 | 121.73 | 139.86 | 139.42 | -0.44 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 129.7 | 208.1 | 208.1 | 329.9 | -121.8 |
| 0.5 | 436.2 | 454.4 | 454.4 | 627.0 | -172.6 |
| 1.5 | 843.5 | 844.0 | 844.0 | 1877.0 | -1033.0 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 7 points. Written axis: 15 points, linear reading within 0.48 ps of the largest state's fit: 0.01, 0.0257, 0.04798, 0.09504, 0.1707, 0.3051, 0.3979, 0.5, 0.6097, 0.72, 0.843, 0.9783, 1.125, 1.284, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4468 | 825.19 | 825.91 | 825.91 | 825.62 | -0.29 |
| 0.011842 | 130.35 | 208.40 | 208.40 | 208.61 | +0.21 |
| 0.014107 | 131.25 | 208.80 | 208.80 | 209.19 | +0.39 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.60 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.70 ps.
Worst replay error of the written pulse-width tables: 0.58 ps.
