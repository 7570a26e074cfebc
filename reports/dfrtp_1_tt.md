# dfrtp_1 at tt: recovery and removal against the kit

Written by `make report` at commit 48fc8f4 from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (replay of 2026-12-20 22:33 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists; the transients before the shared search come from reports/search_cost_before.json. The pushout fraction is a setting; this run used 0.10.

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

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.60 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.57 ps.
