# dfrtp_1 at tt: recovery and removal against the kit

Written by `make report` at commit 6525004 from the committed libraries in lib/tt/, the kit stage's tables in build/kit/, the measurement folders in build/runs/ that `make lib` filled with ngspice on the kits' plain netlists, and the replay of 2026-12-20 05:00 UTC (build/replay/replay.json). The pushout fraction is a setting; this run used 0.10.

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

| CLK transition | release transition | direct | library | error |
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

| CLK transition | release transition | direct | library | error |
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

Left out of the library: a midpoint misses its prediction by 0.7 ps with the measured grid full.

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

| CLK transition | release transition | direct | library | error |
|---|---|---|---|---|
| 1.4535 | 0.051421 | 297.99 | 297.92 | -0.06 |
| 0.015857 | 1.4385 | 569.04 | 568.67 | -0.38 |
| 0.70146 | 0.046689 | 274.30 | 274.17 | -0.13 |
| 0.022885 | 0.019267 | 176.15 | 176.40 | +0.25 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +nan | -129.8 | -117.7 |
| 0.01 | 0.5 | +nan | -108.9 | -117.7 |
| 0.01 | 1.5 | +nan | -122.2 | -117.7 |
| 0.5 | 0.01 | +nan | -179.4 | -167.8 |
| 0.5 | 0.5 | +nan | -162.0 | -167.8 |
| 0.5 | 1.5 | +nan | -178.6 | -167.8 |
| 1.5 | 0.01 | +nan | -262.8 | -254.2 |
| 1.5 | 0.5 | +nan | -247.0 | -254.2 |
| 1.5 | 1.5 | +nan | -263.4 | -254.2 |

## hdll (sky130_fd_sc_hdll__dfrtp_1)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -179.6 / -245.8 / +66.2 | -288.9 / -150.4 / -138.5 | -484.6 / 41.2 / -525.8 |
| 0.5 | -264.5 / -368.0 / +103.6 | -371.5 / -277.5 / -94.0 | -560.5 / -101.8 / -458.7 |
| 1.5 | -327.8 / -481.5 / +153.7 | -431.0 / -395.9 / -35.0 | -613.7 / -232.4 / -381.3 |

Measured grid (agrees, 3 rounds of midpoint checks): 6 by 5; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.5, 0.866, 1.5.
Written grid: 13 by 13, bilinear reading within 0.58 ps of the fit; CLK 0.01, 0.0639, 0.1172, 0.1717, 0.2323, 0.3056, 0.3939, 0.5, 0.6406, 0.8052, 0.9986, 1.226, 1.5; RESET_B 0.01, 0.0326, 0.06258, 0.105, 0.1744, 0.3537, 0.5, 0.6347, 0.7819, 0.9408, 1.112, 1.297, 1.5.
Measurement: 30 points searched in 329 transients (11.0 a point), and 282 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | release transition | direct | library | error |
|---|---|---|---|---|
| 1.4065 | 0.010378 | -323.93 | -323.68 | +0.25 |
| 0.050135 | 1.4385 | -484.62 | -484.25 | +0.38 |
| 0.034626 | 0.11288 | -200.44 | -200.31 | +0.12 |
| 0.010956 | 0.98146 | -391.66 | -391.59 | +0.06 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 179.7 / 321.8 / -142.1 | 289.1 / 416.9 / -127.8 | 484.8 / 647.6 / -162.8 |
| 0.5 | 264.5 / 431.8 / -167.3 | 371.6 / 526.9 / -155.3 | 560.5 / 754.0 / -193.4 |
| 1.5 | 327.9 / 536.8 / -208.9 | 431.0 / 630.7 / -199.6 | 613.7 / 852.8 / -239.1 |

Measured grid (agrees, 3 rounds of midpoint checks): 6 by 5; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.5, 0.866, 1.5.
Written grid: 13 by 13, bilinear reading within 0.58 ps of the fit; CLK 0.01, 0.06404, 0.1177, 0.1723, 0.233, 0.3062, 0.3943, 0.5, 0.6404, 0.805, 0.9984, 1.226, 1.5; RESET_B 0.01, 0.03255, 0.06243, 0.1046, 0.1736, 0.3538, 0.5, 0.6339, 0.7806, 0.9395, 1.111, 1.296, 1.5.
Measurement: 30 points searched in 329 transients (11.0 a point), and 282 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | release transition | direct | library | error |
|---|---|---|---|---|
| 1.4154 | 0.017243 | 324.08 | 324.39 | +0.31 |
| 0.10344 | 1.4553 | 499.69 | 499.44 | -0.25 |
| 0.0138 | 0.033706 | 181.21 | 181.53 | +0.31 |
| 0.54626 | 0.81819 | 443.41 | 442.91 | -0.50 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +66.2 | -142.1 | -125.8 |
| 0.01 | 0.5 | -138.5 | -127.8 | -125.8 |
| 0.01 | 1.5 | -525.8 | -162.8 | -125.8 |
| 0.5 | 0.01 | +103.6 | -167.3 | -151.4 |
| 0.5 | 0.5 | -94.0 | -155.3 | -151.4 |
| 0.5 | 1.5 | -458.7 | -193.4 | -151.4 |
| 1.5 | 0.01 | +153.7 | -208.9 | -197.3 |
| 1.5 | 0.5 | -35.0 | -199.6 | -197.3 |
| 1.5 | 1.5 | -381.3 | -239.1 | -197.3 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -101.5 / -245.8 / +144.3 | 16.7 / -150.4 / +167.1 | 304.4 / 41.2 / +263.2 |
| 0.5 | -199.2 / -368.0 / +168.8 | -95.4 / -277.5 / +182.1 | 148.6 / -101.8 / +250.4 |
| 1.5 | -265.1 / -481.5 / +216.5 | -168.2 / -395.9 / +227.8 | 53.4 / -232.4 / +285.8 |

Measured grid (agrees, 4 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.14, 1.5.
Written grid: 15 by 10, bilinear reading within 0.60 ps of the fit; CLK 0.01, 0.07883, 0.1195, 0.1598, 0.206, 0.261, 0.3268, 0.4056, 0.5, 0.613, 0.7427, 0.8921, 1.064, 1.264, 1.5; RESET_B 0.01, 0.03466, 0.1002, 0.1633, 0.2336, 0.3309, 0.5, 0.6916, 0.9954, 1.5.
Measurement: 64 points searched in 399 transients (6.2 a point), and 680 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | release transition | direct | library | error |
|---|---|---|---|---|
| 1.3063 | 0.18021 | -224.67 | -224.32 | +0.35 |
| 0.02408 | 1.3982 | 267.39 | 267.62 | +0.23 |
| 0.030085 | 0.10326 | -89.82 | -89.77 | +0.05 |
| 0.24348 | 0.51923 | -49.74 | -49.52 | +0.22 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 179.8 / 321.8 / -142.0 | 289.0 / 416.9 / -127.9 | 484.7 / 647.6 / -162.9 |
| 0.5 | 264.6 / 431.8 / -167.2 | 371.6 / 526.9 / -155.3 | 560.6 / 754.0 / -193.4 |
| 1.5 | 327.9 / 536.8 / -208.9 | 431.1 / 630.7 / -199.6 | 613.8 / 852.8 / -239.1 |

Measured grid (agrees, 3 rounds of midpoint checks): 6 by 5; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.5, 0.866, 1.5.
Written grid: 13 by 13, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.06398, 0.1175, 0.1722, 0.2332, 0.3065, 0.3945, 0.5, 0.6407, 0.8056, 0.9991, 1.227, 1.5; RESET_B 0.01, 0.03256, 0.06252, 0.1047, 0.1738, 0.3534, 0.5, 0.6338, 0.7806, 0.9396, 1.111, 1.296, 1.5.
Measurement: 30 points searched in 329 transients (11.0 a point), and 282 transients of midpoint checks.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | release transition | direct | library | error |
|---|---|---|---|---|
| 1.4507 | 0.013576 | 325.67 | 325.86 | +0.19 |
| 0.013627 | 1.3495 | 459.96 | 459.83 | -0.13 |
| 0.093586 | 0.025735 | 201.48 | 201.92 | +0.44 |
| 0.017575 | 0.02084 | 181.52 | 182.14 | +0.62 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +144.3 | -142.0 | -125.8 |
| 0.01 | 0.5 | +167.1 | -127.9 | -125.8 |
| 0.01 | 1.5 | +263.2 | -162.9 | -125.8 |
| 0.5 | 0.01 | +168.8 | -167.2 | -151.4 |
| 0.5 | 0.5 | +182.1 | -155.3 | -151.4 |
| 0.5 | 1.5 | +250.4 | -193.4 | -151.4 |
| 1.5 | 0.01 | +216.5 | -208.9 | -197.3 |
| 1.5 | 0.5 | +227.8 | -199.6 | -197.3 |
| 1.5 | 1.5 | +285.8 | -239.1 | -197.3 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured in this run.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.60 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | 0.00 ps |

Worst replay error by arc class: cell 10.39 ps, constraint 0.62 ps, transition 2.15 ps.

## Sign-off

- pass-fail: signoff verdict PASS in the run of 2026-12-20 05:25 UTC (build/signoff/lirem-passfail/report.json); kit_median_error_tt_constraints_pct = 32.4%, kit_median_error_tt_plain_pct = 22.9%
- clock-to-Q pushout, fraction 0.10: signoff verdict PASS in the run of 2026-12-20 05:37 UTC (build/signoff/lirem-pushout10/report.json); kit_median_error_tt_constraints_pct = 37.6%, kit_median_error_tt_plain_pct = 22.9%
