# dfrtp_1 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit d7afc34 from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (replay of 2026-12-21 03:10 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists; the transients before the shared search come from reports/search_cost_before.json. The pushout fraction is a setting; this run used 0.10.

Under pass-fail, recovery and removal are one boundary seen from its two sides, so the pass-fail library states recovery = -removal and has no window between them. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dfrtp_1)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -171.2 / -228.7 / +57.5 | -327.0 / -101.2 / -225.8 | -580.6 / 169.0 / -749.6 |
| 0.5 | -255.2 / -378.2 / +123.1 | -406.4 / -260.5 / -145.9 | -650.6 / -24.4 / -626.2 |
| 1.5 | -291.8 / -503.2 / +211.4 | -436.4 / -392.7 / -43.8 | -673.6 / -176.2 / -497.4 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.03966, 0.07823, 0.1218, 0.1722, 0.2315, 0.3037, 0.392, 0.5, 0.6155, 0.746, 0.8948, 1.066, 1.264, 1.5; RESET_B 0.01, 0.02594, 0.04839, 0.0875, 0.1539, 0.2828, 0.3939, 0.5, 0.6174, 0.7552, 0.913, 1.089, 1.284, 1.5.
Measurement: 49 points searched in 345 transients (7.0 a point), and 642 transients chosen for this table in all, midpoint checks and references included (before the shared search: 896). Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4511 | 0.078842 | -305.45 | -305.39 | +0.06 |
| 0.0455 | 1.3369 | -554.96 | -554.83 | +0.13 |
| 0.027672 | 0.015342 | -177.40 | -177.71 | -0.31 |
| 1.0319 | 0.023423 | -283.49 | -283.49 | +0.00 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.3 / 301.1 / -129.8 | 327.1 / 436.0 / -108.9 | 580.7 / 702.9 / -122.2 |
| 0.5 | 255.3 / 434.7 / -179.4 | 406.4 / 568.4 / -162.0 | 650.7 / 829.2 / -178.5 |
| 1.5 | 291.9 / 554.8 / -262.9 | 436.5 / 683.6 / -247.1 | 673.7 / 937.1 / -263.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 6 by 9; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.04336, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.04415, 0.08375, 0.128, 0.1782, 0.2368, 0.3079, 0.3946, 0.5, 0.6156, 0.7464, 0.8954, 1.067, 1.264, 1.5; RESET_B 0.01, 0.02528, 0.04828, 0.0882, 0.1544, 0.2809, 0.3891, 0.5, 0.6189, 0.7578, 0.9158, 1.092, 1.285, 1.5.
Measurement: 54 points searched in 33 transients (0.6 a point), and 151 transients chosen for this table in all, midpoint checks and references included (before the shared search: 1131). Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4395 | 0.011089 | 291.19 | 291.06 | -0.12 |
| 0.053153 | 1.44 | 580.26 | 580.01 | -0.25 |
| 0.012831 | 0.017811 | 172.51 | 172.82 | +0.31 |
| 0.21681 | 0.41548 | 350.70 | 350.26 | -0.44 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +57.5 | -129.8 | -117.7 |
| 0.01 | 0.5 | -225.8 | -108.9 | -117.7 |
| 0.01 | 1.5 | -749.6 | -122.2 | -117.7 |
| 0.5 | 0.01 | +123.1 | -179.4 | -167.8 |
| 0.5 | 0.5 | -145.9 | -162.0 | -167.8 |
| 0.5 | 1.5 | -626.2 | -178.5 | -167.8 |
| 1.5 | 0.01 | +211.4 | -262.9 | -254.2 |
| 1.5 | 0.5 | -43.8 | -247.1 | -254.2 |
| 1.5 | 1.5 | -497.4 | -263.4 | -254.2 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 89.0 | 117.4 | 117.4 | 210.4 | -93.0 |
| 0.5 | 347.9 | 342.3 | 347.9 | 833.3 | -485.4 |
| 1.5 | 657.5 | 646.6 | 657.5 | 2500.0 | -1842.5 |

Measured axes: CLK low D=1 10 points; CLK low D=0 10 points. Written axis: 17 points, linear reading within 0.52 ps of the largest state's fit: 0.01, 0.03395, 0.05366, 0.07337, 0.1131, 0.1538, 0.2183, 0.2762, 0.3361, 0.4061, 0.5, 0.6189, 0.7429, 0.8885, 1.056, 1.245, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3153 | 606.78 | 596.59 | 606.78 | 606.63 | -0.15 |
| 0.13774 | 174.67 | 178.49 | 178.49 | 178.19 | -0.31 |
| 0.047918 | 107.56 | 124.75 | 124.75 | 124.94 | +0.20 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 73.9 | 50.1 | 73.9 | 154.4 | -80.5 |
| 0.5 | 150.6 | 121.4 | 150.6 | 833.3 | -682.7 |
| 1.5 | 124.5 | 70.9 | 124.5 | 2500.0 | -2375.5 |

Measured axes: CLK high D=1 9 points; CLK high D=0 9 points. Written axis: 15 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.03412, 0.0495, 0.08256, 0.1216, 0.1697, 0.2279, 0.2981, 0.3832, 0.5, 0.6436, 0.7949, 0.9734, 1.188, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3004 | 136.21 | 86.77 | 136.21 | 135.49 | -0.72 |
| 0.01878 | 74.02 | 51.80 | 74.02 | 74.28 | +0.26 |
| 0.21073 | 123.95 | 105.64 | 123.95 | 123.69 | -0.27 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 117.9 | 186.7 | 186.7 | 180.8 | +5.9 |
| 0.5 | 463.9 | 489.7 | 489.7 | 833.3 | -343.6 |
| 1.5 | 885.8 | 914.1 | 914.1 | 2500.0 | -1585.9 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points. Written axis: 16 points, linear reading within 0.55 ps of the largest state's fit: 0.01, 0.02725, 0.05394, 0.1106, 0.1945, 0.2599, 0.3276, 0.403, 0.5, 0.6088, 0.718, 0.8403, 0.9752, 1.123, 1.282, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3394 | 826.97 | 854.20 | 854.20 | 854.20 | +0.00 |
| 0.13718 | 223.61 | 266.85 | 266.85 | 266.98 | +0.13 |
| 0.20209 | 277.36 | 312.71 | 312.71 | 312.49 | -0.21 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -94.7 / -228.7 / +134.0 | 60.9 / -101.2 / +162.1 | 423.8 / 169.0 / +254.8 |
| 0.5 | -191.2 / -378.2 / +187.0 | -59.5 / -260.5 / +200.9 | 241.5 / -24.4 / +265.9 |
| 1.5 | -224.8 / -503.2 / +278.4 | -101.0 / -392.7 / +291.6 | 180.3 / -176.2 / +356.5 |

Measured grid (agrees, 3 rounds of midpoint checks): 9 by 10; CLK 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.866, 1.14, 1.5.
Written grid: 17 by 11, bilinear reading within 0.52 ps of the fit; CLK 0.01, 0.04843, 0.07492, 0.1029, 0.1351, 0.1722, 0.2154, 0.2684, 0.3338, 0.4107, 0.5, 0.6108, 0.74, 0.8913, 1.065, 1.265, 1.5; RESET_B 0.01, 0.0285, 0.07425, 0.1151, 0.1644, 0.2187, 0.3192, 0.5, 0.6651, 1.011, 1.5.
Measurement: 90 points searched in 340 transients (3.8 a point), and 999 transients chosen for this table in all, midpoint checks and references included (before the shared search: 1359). Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4467 | 0.019591 | -221.84 | -221.82 | +0.01 |
| 0.010314 | 1.4036 | 388.48 | 388.51 | +0.03 |
| 0.018183 | 0.1006 | -76.56 | -76.42 | +0.14 |
| 0.062272 | 0.894 | 169.76 | 169.97 | +0.20 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.3 / 301.1 / -129.8 | 327.1 / 436.0 / -108.9 | 580.7 / 702.9 / -122.2 |
| 0.5 | 255.3 / 434.7 / -179.4 | 406.4 / 568.4 / -162.0 | 650.7 / 829.2 / -178.5 |
| 1.5 | 291.9 / 554.8 / -262.9 | 436.5 / 683.6 / -247.1 | 673.7 / 937.1 / -263.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 6 by 9; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.04336, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.04415, 0.08375, 0.128, 0.1782, 0.2368, 0.3079, 0.3946, 0.5, 0.6156, 0.7464, 0.8954, 1.067, 1.264, 1.5; RESET_B 0.01, 0.02528, 0.04828, 0.0882, 0.1544, 0.2809, 0.3891, 0.5, 0.6189, 0.7578, 0.9158, 1.092, 1.285, 1.5.
Measurement: 54 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included (before the shared search: 1131). Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4535 | 0.051421 | 298.02 | 297.89 | -0.13 |
| 0.015857 | 1.4383 | 569.03 | 568.59 | -0.44 |
| 0.70146 | 0.046689 | 274.30 | 274.18 | -0.13 |
| 0.022885 | 0.019267 | 176.17 | 176.42 | +0.25 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +134.0 | -129.8 | -117.7 |
| 0.01 | 0.5 | +162.1 | -108.9 | -117.7 |
| 0.01 | 1.5 | +254.8 | -122.2 | -117.7 |
| 0.5 | 0.01 | +187.0 | -179.4 | -167.8 |
| 0.5 | 0.5 | +200.9 | -162.0 | -167.8 |
| 0.5 | 1.5 | +265.9 | -178.5 | -167.8 |
| 1.5 | 0.01 | +278.4 | -262.9 | -254.2 |
| 1.5 | 0.5 | +291.6 | -247.1 | -254.2 |
| 1.5 | 1.5 | +356.5 | -263.4 | -254.2 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 98.8 | 128.2 | 128.2 | 210.4 | -82.2 |
| 0.5 | 348.7 | 342.7 | 348.7 | 833.3 | -484.7 |
| 1.5 | 657.6 | 646.7 | 657.6 | 2500.0 | -1842.4 |

Measured axes: CLK low D=1 10 points; CLK low D=0 10 points. Written axis: 17 points, linear reading within 0.53 ps of the largest state's fit: 0.01, 0.03696, 0.05589, 0.07451, 0.113, 0.1592, 0.2255, 0.284, 0.3426, 0.4102, 0.5, 0.6187, 0.7445, 0.8913, 1.059, 1.247, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3153 | 606.91 | 596.71 | 606.91 | 606.80 | -0.11 |
| 0.13774 | 176.48 | 181.12 | 181.12 | 180.70 | -0.42 |
| 0.047918 | 111.58 | 132.46 | 132.46 | 132.37 | -0.10 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 77.5 | 55.3 | 77.5 | 154.4 | -76.9 |
| 0.5 | 177.4 | 150.3 | 177.4 | 833.3 | -656.0 |
| 1.5 | 193.6 | 136.3 | 193.6 | 2500.0 | -2306.4 |

Measured axes: CLK high D=1 9 points; CLK high D=0 9 points. Written axis: 15 points, linear reading within 0.60 ps of the largest state's fit: 0.01, 0.03498, 0.05174, 0.09546, 0.1542, 0.2184, 0.2931, 0.3817, 0.5, 0.6215, 0.7442, 0.8841, 1.045, 1.233, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3004 | 198.26 | 145.93 | 198.26 | 197.65 | -0.61 |
| 0.01878 | 77.44 | 56.27 | 77.44 | 77.67 | +0.24 |
| 0.21073 | 132.80 | 118.32 | 132.80 | 132.56 | -0.24 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 117.9 | 186.7 | 186.7 | 180.8 | +5.9 |
| 0.5 | 471.2 | 489.7 | 489.7 | 833.3 | -343.6 |
| 1.5 | 895.9 | 914.1 | 914.1 | 2500.0 | -1585.9 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points. Written axis: 16 points, linear reading within 0.55 ps of the largest state's fit: 0.01, 0.02725, 0.05394, 0.1106, 0.1945, 0.2599, 0.3276, 0.403, 0.5, 0.6088, 0.718, 0.8403, 0.9752, 1.123, 1.282, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3394 | 836.90 | 854.20 | 854.20 | 854.20 | +0.00 |
| 0.13718 | 223.61 | 266.85 | 266.85 | 266.98 | +0.13 |
| 0.20209 | 279.27 | 312.71 | 312.71 | 312.49 | -0.21 |

## hdll (sky130_fd_sc_hdll__dfrtp_1)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -191.0 / -245.8 / +54.8 | -308.3 / -150.4 / -157.9 | -534.4 / 41.2 / -575.6 |
| 0.5 | -265.8 / -368.0 / +102.2 | -381.4 / -277.5 / -103.9 | -600.9 / -101.8 / -499.1 |
| 1.5 | -306.4 / -481.5 / +175.2 | -418.9 / -395.9 / -23.0 | -632.4 / -232.4 / -400.0 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 13 by 13, bilinear reading within 0.60 ps of the fit; CLK 0.01, 0.06265, 0.1145, 0.1691, 0.2302, 0.3038, 0.3926, 0.5, 0.644, 0.8123, 1.009, 1.235, 1.5; RESET_B 0.01, 0.0323, 0.06217, 0.1054, 0.1832, 0.3186, 0.5, 0.6319, 0.7793, 0.9398, 1.113, 1.297, 1.5.
Measurement: 49 points searched in 339 transients (6.9 a point), and 650 transients chosen for this table in all, midpoint checks and references included (before the shared search: 1096). Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4097 | 0.010378 | -304.76 | -304.51 | +0.25 |
| 0.050135 | 1.4388 | -532.15 | -531.71 | +0.44 |
| 0.034626 | 0.010956 | -197.44 | -197.32 | +0.13 |
| 0.017243 | 0.021383 | -192.70 | -193.20 | -0.50 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 191.1 / 321.8 / -130.7 | 308.4 / 416.9 / -108.5 | 534.5 / 647.6 / -113.1 |
| 0.5 | 265.9 / 431.8 / -165.9 | 381.5 / 526.9 / -145.4 | 601.0 / 754.0 / -153.0 |
| 1.5 | 306.5 / 536.8 / -230.3 | 419.0 / 630.7 / -211.7 | 632.5 / 852.8 / -220.3 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 12 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.07167, 0.1329, 0.1988, 0.2783, 0.3772, 0.5, 0.6438, 0.8121, 1.009, 1.236, 1.5; RESET_B 0.01, 0.02569, 0.04687, 0.07969, 0.1303, 0.217, 0.3463, 0.5, 0.6308, 0.778, 0.9385, 1.112, 1.297, 1.5.
Measurement: 64 points searched in 35 transients (0.5 a point), and 181 transients chosen for this table in all, midpoint checks and references included (before the shared search: 793). Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4188 | 0.017243 | 304.73 | 304.73 | +0.00 |
| 0.10344 | 1.4555 | 546.80 | 546.37 | -0.44 |
| 0.0138 | 0.81819 | 388.85 | 388.60 | -0.25 |
| 0.047033 | 0.13747 | 221.28 | 221.09 | -0.19 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +54.8 | -130.7 | -120.9 |
| 0.01 | 0.5 | -157.9 | -108.5 | -120.9 |
| 0.01 | 1.5 | -575.6 | -113.1 | -120.9 |
| 0.5 | 0.01 | +102.2 | -165.9 | -155.7 |
| 0.5 | 0.5 | -103.9 | -145.4 | -155.7 |
| 0.5 | 1.5 | -499.1 | -153.0 | -155.7 |
| 1.5 | 0.01 | +175.2 | -230.3 | -223.4 |
| 1.5 | 0.5 | -23.0 | -211.7 | -223.4 |
| 1.5 | 1.5 | -400.0 | -220.3 | -223.4 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 105.4 | 134.4 | 134.4 | 232.2 | -97.8 |
| 0.5 | 353.5 | 348.4 | 353.5 | 627.0 | -273.5 |
| 1.5 | 686.6 | 674.6 | 686.6 | 1877.0 | -1190.4 |

Measured axes: CLK low D=1 9 points; CLK low D=0 9 points. Written axis: 16 points, linear reading within 0.56 ps of the largest state's fit: 0.01, 0.03738, 0.06488, 0.09412, 0.1259, 0.1928, 0.2622, 0.3316, 0.4038, 0.5, 0.6219, 0.7464, 0.8917, 1.058, 1.246, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.2891 | 624.65 | 613.74 | 624.65 | 624.45 | -0.19 |
| 0.43521 | 325.97 | 321.90 | 325.97 | 325.68 | -0.29 |
| 0.83862 | 480.43 | 472.19 | 480.43 | 480.09 | -0.34 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 77.8 | 55.8 | 77.8 | 127.8 | -50.0 |
| 0.5 | 145.8 | 125.7 | 145.8 | 627.0 | -481.2 |
| 1.5 | 134.9 | 97.6 | 134.9 | 1877.0 | -1742.1 |

Measured axes: CLK high D=1 11 points; CLK high D=0 10 points. Written axis: 14 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.03814, 0.05944, 0.1034, 0.1544, 0.2149, 0.2887, 0.3787, 0.5, 0.6473, 0.8055, 0.9917, 1.205, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.2881 | 143.89 | 109.67 | 143.89 | 143.41 | -0.48 |
| 0.017955 | 77.85 | 56.39 | 77.85 | 77.86 | +0.01 |
| 0.020048 | 77.82 | 56.61 | 77.82 | 77.87 | +0.05 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 129.7 | 208.6 | 208.6 | 329.9 | -121.4 |
| 0.5 | 430.6 | 454.6 | 454.6 | 627.0 | -172.4 |
| 1.5 | 835.1 | 844.0 | 844.0 | 1877.0 | -1033.0 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 7 points. Written axis: 15 points, linear reading within 0.48 ps of the largest state's fit: 0.01, 0.02568, 0.048, 0.09571, 0.1712, 0.3053, 0.398, 0.5, 0.6096, 0.7197, 0.8427, 0.9781, 1.125, 1.284, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4412 | 814.81 | 824.08 | 824.08 | 823.71 | -0.37 |
| 0.12907 | 202.22 | 261.72 | 261.72 | 262.03 | +0.32 |
| 0.2878 | 311.13 | 347.70 | 347.70 | 347.14 | -0.56 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -106.1 / -245.8 / +139.7 | 3.7 / -150.4 / +154.2 | 273.1 / 41.2 / +231.9 |
| 0.5 | -193.1 / -368.0 / +174.9 | -96.3 / -277.5 / +181.2 | 133.2 / -101.8 / +234.9 |
| 1.5 | -234.6 / -481.5 / +246.9 | -142.6 / -395.9 / +253.3 | 71.5 / -232.4 / +303.9 |

Measured grid (agrees, 4 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.14, 1.5.
Written grid: 16 by 10, bilinear reading within 0.55 ps of the fit; CLK 0.01, 0.07377, 0.1145, 0.1533, 0.2002, 0.2564, 0.3236, 0.4038, 0.5, 0.5955, 0.7026, 0.8231, 0.9596, 1.115, 1.292, 1.5; RESET_B 0.01, 0.03458, 0.09985, 0.1651, 0.2385, 0.3334, 0.5, 0.6945, 0.9792, 1.5.
Measurement: 64 points searched in 286 transients (4.5 a point), and 776 transients chosen for this table in all, midpoint checks and references included (before the shared search: 1370). Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3349 | 0.10326 | -215.09 | -214.52 | +0.57 |
| 0.24348 | 1.3878 | 151.99 | 152.37 | +0.38 |
| 0.51923 | 0.48113 | -102.33 | -102.22 | +0.11 |
| 0.012127 | 0.46822 | -5.31 | -5.10 | +0.20 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 191.1 / 321.8 / -130.7 | 308.4 / 416.9 / -108.5 | 534.5 / 647.6 / -113.1 |
| 0.5 | 265.9 / 431.8 / -165.9 | 381.5 / 526.9 / -145.4 | 601.0 / 754.0 / -153.0 |
| 1.5 | 306.5 / 536.8 / -230.3 | 419.0 / 630.7 / -211.7 | 632.5 / 852.8 / -220.3 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 12 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.07167, 0.1329, 0.1988, 0.2783, 0.3772, 0.5, 0.6438, 0.8121, 1.009, 1.236, 1.5; RESET_B 0.01, 0.02569, 0.04687, 0.07969, 0.1303, 0.217, 0.3463, 0.5, 0.6308, 0.778, 0.9385, 1.112, 1.297, 1.5.
Measurement: 64 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included (before the shared search: 793). Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4526 | 0.013576 | 305.39 | 305.46 | +0.06 |
| 0.013627 | 1.3502 | 505.20 | 505.08 | -0.13 |
| 0.093586 | 0.82326 | 409.13 | 408.57 | -0.56 |
| 0.017575 | 0.02084 | 192.78 | 192.91 | +0.12 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +139.7 | -130.7 | -120.9 |
| 0.01 | 0.5 | +154.2 | -108.5 | -120.9 |
| 0.01 | 1.5 | +231.9 | -113.1 | -120.9 |
| 0.5 | 0.01 | +174.9 | -165.9 | -155.7 |
| 0.5 | 0.5 | +181.2 | -145.4 | -155.7 |
| 0.5 | 1.5 | +234.9 | -153.0 | -155.7 |
| 1.5 | 0.01 | +246.9 | -230.3 | -223.4 |
| 1.5 | 0.5 | +253.3 | -211.7 | -223.4 |
| 1.5 | 1.5 | +303.9 | -220.3 | -223.4 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 119.5 | 145.3 | 145.3 | 232.2 | -86.8 |
| 0.5 | 354.8 | 349.1 | 354.8 | 627.0 | -272.2 |
| 1.5 | 687.0 | 674.7 | 687.0 | 1877.0 | -1190.0 |

Measured axes: CLK low D=1 9 points; CLK low D=0 9 points. Written axis: 16 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.03828, 0.06867, 0.09826, 0.1269, 0.1902, 0.264, 0.332, 0.4042, 0.5, 0.6225, 0.7483, 0.8945, 1.061, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.2891 | 625.15 | 613.92 | 625.15 | 625.06 | -0.09 |
| 0.43521 | 327.29 | 322.77 | 327.29 | 327.05 | -0.24 |
| 0.83862 | 481.31 | 472.50 | 481.31 | 480.98 | -0.33 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 82.4 | 61.2 | 82.4 | 127.8 | -45.4 |
| 0.5 | 168.2 | 150.9 | 168.2 | 627.0 | -458.8 |
| 1.5 | 202.5 | 164.7 | 202.5 | 1877.0 | -1674.5 |

Measured axes: CLK high D=1 11 points; CLK high D=0 10 points. Written axis: 14 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.044, 0.06931, 0.1193, 0.1941, 0.2807, 0.3757, 0.5, 0.6254, 0.754, 0.9016, 1.066, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.2881 | 203.21 | 169.26 | 203.21 | 202.97 | -0.24 |
| 0.017955 | 82.30 | 61.47 | 82.30 | 82.40 | +0.10 |
| 0.020048 | 82.26 | 61.51 | 82.26 | 82.39 | +0.14 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 129.7 | 208.6 | 208.6 | 329.9 | -121.4 |
| 0.5 | 436.2 | 454.6 | 454.6 | 627.0 | -172.4 |
| 1.5 | 843.5 | 844.0 | 844.0 | 1877.0 | -1033.0 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 7 points. Written axis: 15 points, linear reading within 0.48 ps of the largest state's fit: 0.01, 0.02568, 0.048, 0.09571, 0.1712, 0.3053, 0.398, 0.5, 0.6096, 0.7197, 0.8427, 0.9781, 1.125, 1.284, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4412 | 823.25 | 824.08 | 824.08 | 823.71 | -0.37 |
| 0.12907 | 202.22 | 261.72 | 261.72 | 262.03 | +0.32 |
| 0.2878 | 312.39 | 347.70 | 347.70 | 347.14 | -0.56 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.60 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.57 ps.
Worst replay error of the written pulse-width tables: 0.72 ps.
