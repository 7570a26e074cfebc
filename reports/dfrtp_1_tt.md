# dfrtp_1 at tt: recovery and removal against the kit

Written by `make report` at commit 1518992 from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (replay of 2026-12-20 17:46 UTC), the kit stage's tables in build/kit/, and the midpoint checks counted in the run folders of build/runs/ that `make lib` filled with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Under pass-fail, recovery and removal are one boundary seen from its two sides, so the pass-fail library states recovery = -removal and has no window between them. Under pushout, recovery is where clock-to-Q reaches (1 + f) times its reference and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dfrtp_1)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -171.2 / -228.7 / +57.5 | -327.0 / -101.2 / -225.8 | -580.6 / 169.0 / -749.6 |
| 0.5 | -255.2 / -378.2 / +123.0 | -406.4 / -260.5 / -145.9 | -650.6 / -24.4 / -626.1 |
| 1.5 | -291.9 / -503.2 / +211.3 | -436.4 / -392.7 / -43.7 | -673.6 / -176.2 / -497.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.03857, 0.07693, 0.1203, 0.1708, 0.2303, 0.3029, 0.3916, 0.5, 0.6156, 0.7462, 0.895, 1.066, 1.264, 1.5; RESET_B 0.01, 0.02607, 0.0486, 0.08785, 0.1538, 0.283, 0.3939, 0.5, 0.6173, 0.7551, 0.9128, 1.089, 1.284, 1.5.
Measurement: 49 points searched in 512 transients (10.4 a point), and 384 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4511 | 0.078842 | -305.41 | -305.41 | -0.00 |
| 0.0455 | 1.3368 | -554.97 | -554.78 | +0.19 |
| 0.027672 | 0.015342 | -177.41 | -177.73 | -0.31 |
| 1.0319 | 0.023423 | -283.52 | -283.46 | +0.06 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.3 / 301.1 / -129.8 | 327.0 / 436.0 / -108.9 | 580.7 / 702.9 / -122.2 |
| 0.5 | 255.3 / 434.7 / -179.4 | 406.4 / 568.4 / -162.0 | 650.7 / 829.2 / -178.6 |
| 1.5 | 291.9 / 554.8 / -262.8 | 436.6 / 683.6 / -247.0 | 673.7 / 937.1 / -263.4 |

Measured grid (agrees, 4 rounds of midpoint checks): 6 by 9; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.04336, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.04473, 0.08435, 0.1286, 0.1786, 0.2371, 0.3081, 0.3946, 0.5, 0.6156, 0.7462, 0.8951, 1.066, 1.264, 1.5; RESET_B 0.01, 0.02525, 0.04862, 0.0893, 0.1563, 0.2824, 0.3898, 0.5, 0.6194, 0.7587, 0.9169, 1.093, 1.286, 1.5.
Measurement: 54 points searched in 557 transients (10.3 a point), and 574 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4394 | 0.011089 | 291.21 | 291.08 | -0.13 |
| 0.053153 | 1.4401 | 580.30 | 580.05 | -0.25 |
| 0.012831 | 0.017811 | 172.56 | 172.81 | +0.25 |
| 0.21681 | 0.41548 | 350.72 | 350.29 | -0.44 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +57.5 | -129.8 | -117.7 |
| 0.01 | 0.5 | -225.8 | -108.9 | -117.7 |
| 0.01 | 1.5 | -749.6 | -122.2 | -117.7 |
| 0.5 | 0.01 | +123.0 | -179.4 | -167.8 |
| 0.5 | 0.5 | -145.9 | -162.0 | -167.8 |
| 0.5 | 1.5 | -626.1 | -178.6 | -167.8 |
| 1.5 | 0.01 | +211.3 | -262.8 | -254.2 |
| 1.5 | 0.5 | -43.7 | -247.0 | -254.2 |
| 1.5 | 1.5 | -497.4 | -263.4 | -254.2 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -94.7 / -228.7 / +134.0 | 60.9 / -101.2 / +162.1 | 423.8 / 169.0 / +254.8 |
| 0.5 | -191.2 / -378.2 / +187.0 | -59.6 / -260.5 / +200.9 | 241.5 / -24.4 / +266.0 |
| 1.5 | -224.7 / -503.2 / +278.4 | -101.0 / -392.7 / +291.7 | 180.3 / -176.2 / +356.5 |

Measured grid (agrees, 4 rounds of midpoint checks): 8 by 10; CLK 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.866, 1.14, 1.5.
Written grid: 16 by 9, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.05149, 0.08069, 0.1129, 0.1506, 0.1948, 0.249, 0.3177, 0.4012, 0.5, 0.6096, 0.736, 0.8827, 1.054, 1.256, 1.5; RESET_B 0.01, 0.03268, 0.0873, 0.1374, 0.1988, 0.2978, 0.5, 0.8054, 1.5.
Measurement: 80 points searched in 481 transients (6.0 a point), and 878 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3023 | 0.73012 | -34.56 | -33.96 | +0.59 |
| 0.51924 | 1.4325 | 218.36 | 218.63 | +0.27 |
| 0.019591 | 0.010314 | -98.50 | -98.55 | -0.05 |
| 0.018183 | 0.095172 | -77.92 | -77.81 | +0.12 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.3 / 301.1 / -129.8 | 327.0 / 436.0 / -108.9 | 580.7 / 702.9 / -122.2 |
| 0.5 | 255.3 / 434.7 / -179.4 | 406.4 / 568.4 / -162.0 | 650.7 / 829.2 / -178.6 |
| 1.5 | 291.9 / 554.8 / -262.8 | 436.6 / 683.6 / -247.0 | 673.7 / 937.1 / -263.4 |

Measured grid (agrees, 4 rounds of midpoint checks): 6 by 9; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.04336, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.04473, 0.08435, 0.1286, 0.1786, 0.2371, 0.3081, 0.3946, 0.5, 0.6156, 0.7462, 0.8951, 1.066, 1.264, 1.5; RESET_B 0.01, 0.02525, 0.04862, 0.0893, 0.1563, 0.2824, 0.3898, 0.5, 0.6194, 0.7587, 0.9169, 1.093, 1.286, 1.5.
Measurement: 54 points searched in 557 transients (10.3 a point), and 574 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4535 | 0.051421 | 297.99 | 297.92 | -0.06 |
| 0.015857 | 1.4385 | 569.04 | 568.67 | -0.38 |
| 0.70146 | 0.046689 | 274.30 | 274.17 | -0.13 |
| 0.022885 | 0.019267 | 176.15 | 176.40 | +0.25 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +134.0 | -129.8 | -117.7 |
| 0.01 | 0.5 | +162.1 | -108.9 | -117.7 |
| 0.01 | 1.5 | +254.8 | -122.2 | -117.7 |
| 0.5 | 0.01 | +187.0 | -179.4 | -167.8 |
| 0.5 | 0.5 | +200.9 | -162.0 | -167.8 |
| 0.5 | 1.5 | +266.0 | -178.6 | -167.8 |
| 1.5 | 0.01 | +278.4 | -262.8 | -254.2 |
| 1.5 | 0.5 | +291.7 | -247.0 | -254.2 |
| 1.5 | 1.5 | +356.5 | -263.4 | -254.2 |

## hdll (sky130_fd_sc_hdll__dfrtp_1)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -191.0 / -245.8 / +54.8 | -308.3 / -150.4 / -157.9 | -534.4 / 41.2 / -575.6 |
| 0.5 | -265.9 / -368.0 / +102.2 | -381.4 / -277.5 / -103.8 | -600.9 / -101.8 / -499.1 |
| 1.5 | -306.4 / -481.5 / +175.1 | -418.9 / -395.9 / -22.9 | -632.4 / -232.4 / -400.0 |

Measured grid (agrees, 4 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 13 by 13, bilinear reading within 0.60 ps of the fit; CLK 0.01, 0.06325, 0.1152, 0.1698, 0.2309, 0.3045, 0.3932, 0.5, 0.6433, 0.8113, 1.008, 1.233, 1.5; RESET_B 0.01, 0.03223, 0.06212, 0.1056, 0.1828, 0.3171, 0.5, 0.6321, 0.7791, 0.9394, 1.112, 1.297, 1.5.
Measurement: 49 points searched in 510 transients (10.4 a point), and 586 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4091 | 0.010378 | -304.77 | -304.52 | +0.25 |
| 0.050135 | 1.4387 | -532.12 | -531.69 | +0.44 |
| 0.034626 | 0.010956 | -197.44 | -197.32 | +0.13 |
| 0.017243 | 0.021383 | -192.68 | -193.18 | -0.50 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 191.1 / 321.8 / -130.7 | 308.4 / 416.9 / -108.5 | 534.6 / 647.6 / -113.0 |
| 0.5 | 265.9 / 431.8 / -165.9 | 381.5 / 526.9 / -145.4 | 601.0 / 754.0 / -153.0 |
| 1.5 | 306.5 / 536.8 / -230.4 | 419.1 / 630.7 / -211.6 | 632.4 / 852.8 / -220.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 6; CLK 0.01, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.5, 0.866, 1.5.
Written grid: 12 by 14, bilinear reading within 0.54 ps of the fit; CLK 0.01, 0.07385, 0.1349, 0.201, 0.2803, 0.3785, 0.5, 0.6426, 0.8086, 1.003, 1.229, 1.5; RESET_B 0.01, 0.02493, 0.04472, 0.07436, 0.1184, 0.1842, 0.3445, 0.5, 0.6463, 0.7992, 0.9592, 1.128, 1.306, 1.5.
Measurement: 42 points searched in 447 transients (10.6 a point), and 346 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4163 | 0.017243 | 304.69 | 304.63 | -0.06 |
| 0.10344 | 1.3506 | 525.66 | 525.47 | -0.19 |
| 0.54626 | 0.047033 | 271.55 | 271.30 | -0.25 |
| 0.93501 | 0.13747 | 311.66 | 311.54 | -0.12 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +54.8 | -130.7 | -120.9 |
| 0.01 | 0.5 | -157.9 | -108.5 | -120.9 |
| 0.01 | 1.5 | -575.6 | -113.0 | -120.9 |
| 0.5 | 0.01 | +102.2 | -165.9 | -155.7 |
| 0.5 | 0.5 | -103.8 | -145.4 | -155.7 |
| 0.5 | 1.5 | -499.1 | -153.0 | -155.7 |
| 1.5 | 0.01 | +175.1 | -230.4 | -223.4 |
| 1.5 | 0.5 | -22.9 | -211.6 | -223.4 |
| 1.5 | 1.5 | -400.0 | -220.4 | -223.4 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -106.0 / -245.8 / +139.8 | 3.8 / -150.4 / +154.2 | 273.1 / 41.2 / +231.9 |
| 0.5 | -193.1 / -368.0 / +174.9 | -96.3 / -277.5 / +181.2 | 133.2 / -101.8 / +234.9 |
| 1.5 | -234.6 / -481.5 / +246.9 | -142.6 / -395.9 / +253.3 | 71.5 / -232.4 / +303.9 |

Measured grid (agrees, 5 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.14, 1.5.
Written grid: 16 by 10, bilinear reading within 0.55 ps of the fit; CLK 0.01, 0.07444, 0.1147, 0.1537, 0.2006, 0.2567, 0.3237, 0.4038, 0.5, 0.5958, 0.7031, 0.8239, 0.9603, 1.115, 1.292, 1.5; RESET_B 0.01, 0.0342, 0.09856, 0.1642, 0.2368, 0.3322, 0.5, 0.6902, 0.973, 1.5.
Measurement: 64 points searched in 398 transients (6.2 a point), and 972 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3352 | 0.10326 | -215.09 | -214.52 | +0.57 |
| 0.24348 | 1.3862 | 151.60 | 151.98 | +0.38 |
| 0.51923 | 0.48113 | -102.31 | -102.23 | +0.08 |
| 0.012127 | 0.46822 | -5.28 | -5.09 | +0.19 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 191.1 / 321.8 / -130.7 | 308.4 / 416.9 / -108.5 | 534.6 / 647.6 / -113.0 |
| 0.5 | 265.9 / 431.8 / -165.9 | 381.5 / 526.9 / -145.4 | 601.0 / 754.0 / -153.0 |
| 1.5 | 306.5 / 536.8 / -230.4 | 419.1 / 630.7 / -211.6 | 632.4 / 852.8 / -220.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 6; CLK 0.01, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.5, 0.866, 1.5.
Written grid: 12 by 14, bilinear reading within 0.54 ps of the fit; CLK 0.01, 0.07385, 0.1349, 0.201, 0.2803, 0.3785, 0.5, 0.6426, 0.8086, 1.003, 1.229, 1.5; RESET_B 0.01, 0.02493, 0.04472, 0.07436, 0.1184, 0.1842, 0.3445, 0.5, 0.6463, 0.7992, 0.9592, 1.128, 1.306, 1.5.
Measurement: 42 points searched in 447 transients (10.6 a point), and 346 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4511 | 0.013576 | 305.39 | 305.39 | +0.00 |
| 0.013627 | 1.357 | 506.62 | 506.62 | -0.00 |
| 0.093586 | 0.025735 | 211.75 | 211.44 | -0.31 |
| 0.017575 | 0.02084 | 192.80 | 192.86 | +0.06 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +139.8 | -130.7 | -120.9 |
| 0.01 | 0.5 | +154.2 | -108.5 | -120.9 |
| 0.01 | 1.5 | +231.9 | -113.0 | -120.9 |
| 0.5 | 0.01 | +174.9 | -165.9 | -155.7 |
| 0.5 | 0.5 | +181.2 | -145.4 | -155.7 |
| 0.5 | 1.5 | +234.9 | -153.0 | -155.7 |
| 1.5 | 0.01 | +246.9 | -230.4 | -223.4 |
| 1.5 | 0.5 | +253.3 | -211.6 | -223.4 |
| 1.5 | 1.5 | +303.9 | -220.4 | -223.4 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.60 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.59 ps.
