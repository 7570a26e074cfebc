# dfrtp_1 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit a6a78ed from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (the replay files last written 2026-12-23 07:54 UTC, 2026-12-23 09:10 UTC, 2026-12-23 09:25 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Every table is measured from two starts: the DC operating point with the asynchronous pin asserted, and the state that one clock cycle under the asserted pin leaves, whose floating stack nodes hold charge. The library takes the worse of the two at every point. Under pass-fail each start has one boundary seen from its two sides, so the window between the written recovery and removal is the distance between the starts' boundaries. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference, taken from the DC start, and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dfrtp_1)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -117.1 / -228.7 / +111.6 | -259.3 / -101.2 / -158.2 | -471.7 / 169.0 / -640.7 |
| 0.5 | -202.4 / -378.2 / +175.9 | -332.9 / -260.5 / -72.5 | -534.1 / -24.4 / -509.6 |
| 1.5 | -236.4 / -503.2 / +266.8 | -356.4 / -392.7 / +36.3 | -551.0 / -176.2 / -374.8 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 13, bilinear reading within 0.60 ps of the fit; CLK 0.01, 0.04419, 0.08369, 0.1276, 0.1773, 0.2353, 0.3063, 0.3933, 0.5, 0.617, 0.7482, 0.8972, 1.068, 1.265, 1.5; RESET_B 0.01, 0.0268, 0.05197, 0.1198, 0.1982, 0.2863, 0.3887, 0.5, 0.6385, 0.8095, 1.011, 1.241, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -117.13 | -171.20 | -117.13 | conditioned start |
| 0.01 | 0.5 | -259.31 | -326.97 | -259.31 | conditioned start |
| 0.01 | 1.5 | -471.72 | -580.58 | -471.72 | conditioned start |
| 0.5 | 0.01 | -202.38 | -255.19 | -202.38 | conditioned start |
| 0.5 | 0.5 | -332.94 | -406.39 | -332.94 | conditioned start |
| 0.5 | 1.5 | -534.10 | -650.63 | -534.10 | conditioned start |
| 1.5 | 0.01 | -236.36 | -291.81 | -236.36 | conditioned start |
| 1.5 | 0.5 | -356.43 | -436.45 | -356.43 | conditioned start |
| 1.5 | 1.5 | -551.02 | -673.62 | -551.02 | conditioned start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 401 transients (9.5 a point), and 666 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 7, agrees): 49 points searched in 345 transients (7.0 a point), and 642 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4513 | 0.078842 | -251.60 | -305.43 | -251.60 | -251.54 | +0.06 |
| 0.15142 | 1.304 | -465.11 | -571.10 | -465.11 | -464.98 | +0.12 |
| 0.027672 | 0.015342 | -123.74 | -177.40 | -123.74 | -124.18 | -0.44 |
| 0.019999 | 0.048915 | -128.71 | -180.70 | -128.71 | -128.71 | +0.00 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.3 / 301.1 / -129.8 | 327.1 / 436.0 / -108.9 | 580.7 / 702.9 / -122.2 |
| 0.5 | 255.3 / 434.7 / -179.4 | 406.4 / 568.4 / -162.0 | 650.7 / 829.2 / -178.5 |
| 1.5 | 291.9 / 554.8 / -262.9 | 436.5 / 683.6 / -247.1 | 673.7 / 937.1 / -263.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 6 by 9; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.04336, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.04415, 0.08375, 0.128, 0.1782, 0.2368, 0.3079, 0.3946, 0.5, 0.6156, 0.7464, 0.8954, 1.067, 1.264, 1.5; RESET_B 0.01, 0.02528, 0.04828, 0.0882, 0.1544, 0.2809, 0.3891, 0.5, 0.6189, 0.7578, 0.9158, 1.092, 1.285, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 117.19 | 171.26 | 171.26 | DC start |
| 0.01 | 0.5 | 259.41 | 327.06 | 327.06 | DC start |
| 0.01 | 1.5 | 471.81 | 580.68 | 580.68 | DC start |
| 0.5 | 0.01 | 202.48 | 255.29 | 255.29 | DC start |
| 0.5 | 0.5 | 333.01 | 406.45 | 406.45 | DC start |
| 0.5 | 1.5 | 534.16 | 650.69 | 650.69 | DC start |
| 1.5 | 0.01 | 236.46 | 291.91 | 291.91 | DC start |
| 1.5 | 0.5 | 356.49 | 436.51 | 436.51 | DC start |
| 1.5 | 1.5 | 551.08 | 673.68 | 673.68 | DC start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 0 transients (0.0 a point), and 23 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (6 by 9, agrees): 54 points searched in 33 transients (0.6 a point), and 151 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3445 | 0.018823 | 235.72 | 290.22 | 290.22 | 290.22 | -0.00 |
| 0.44891 | 1.353 | 504.09 | 615.33 | 615.33 | 614.95 | -0.37 |
| 0.012831 | 0.017811 | 118.93 | 172.51 | 172.51 | 172.82 | +0.31 |
| 0.21681 | 0.43708 | 290.14 | 357.45 | 357.45 | 356.95 | -0.50 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +111.6 | -129.8 | -117.7 |
| 0.01 | 0.5 | -158.2 | -108.9 | -117.7 |
| 0.01 | 1.5 | -640.7 | -122.2 | -117.7 |
| 0.5 | 0.01 | +175.9 | -179.4 | -167.8 |
| 0.5 | 0.5 | -72.5 | -162.0 | -167.8 |
| 0.5 | 1.5 | -509.6 | -178.5 | -167.8 |
| 1.5 | 0.01 | +266.8 | -262.9 | -254.2 |
| 1.5 | 0.5 | +36.3 | -247.1 | -254.2 |
| 1.5 | 1.5 | -374.8 | -263.4 | -254.2 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 89.0 | 117.4 | 89.1 | 118.0 | 118.0 | CLK low D=0 conditioned | 210.4 | -92.4 |
| 0.5 | 347.9 | 342.3 | 348.0 | 342.6 | 348.0 | CLK low D=1 conditioned | 833.3 | -485.3 |
| 1.5 | 657.5 | 646.6 | 657.6 | 647.6 | 657.6 | CLK low D=1 conditioned | 2500.0 | -1842.4 |

Measured axes: CLK low D=1 10 points; CLK low D=0 10 points; CLK low D=1 conditioned 9 points; CLK low D=0 conditioned 10 points. Written axis: 18 points, linear reading within 0.51 ps of the largest state's fit: 0.01, 0.03386, 0.05366, 0.07352, 0.1138, 0.1553, 0.2197, 0.2467, 0.3097, 0.3817, 0.4389, 0.5, 0.618, 0.7427, 0.8888, 1.057, 1.245, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3516 | 616.85 | 606.54 | 616.99 | 607.47 | 616.99 | 616.75 | -0.24 |
| 0.13774 | 174.67 | 178.49 | 174.71 | 178.62 | 178.62 | 178.36 | -0.26 |
| 0.047918 | 107.56 | 124.75 | 107.70 | 125.30 | 125.30 | 125.43 | +0.14 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 73.9 | 50.1 | 73.9 | 50.2 | 73.9 | CLK high D=1 | 154.4 | -80.5 |
| 0.5 | 150.6 | 121.4 | 150.6 | 121.5 | 150.6 | CLK high D=1 | 833.3 | -682.7 |
| 1.5 | 124.5 | 70.9 | 124.5 | 70.9 | 124.5 | CLK high D=1 | 2500.0 | -2375.5 |

Measured axes: CLK high D=1 9 points; CLK high D=0 9 points; CLK high D=1 conditioned 9 points; CLK high D=0 conditioned 9 points. Written axis: 15 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.03412, 0.0495, 0.08256, 0.1216, 0.1697, 0.2279, 0.2981, 0.3832, 0.5, 0.6436, 0.7949, 0.9734, 1.188, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3252 | 134.88 | 84.92 | 134.88 | 84.84 | 134.88 | 134.13 | -0.75 |
| 0.011355 | 73.86 | 50.33 | 73.86 | 50.39 | 73.86 | 73.93 | +0.07 |
| 0.020099 | 74.04 | 52.17 | 74.04 | 52.25 | 74.04 | 74.34 | +0.31 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 117.9 | 186.7 | 118.2 | 188.6 | 188.6 | RESET_B low clock 1 conditioned | 180.8 | +7.8 |
| 0.5 | 463.9 | 489.7 | 464.2 | 494.1 | 494.1 | RESET_B low clock 1 conditioned | 833.3 | -339.3 |
| 1.5 | 885.8 | 914.1 | 886.3 | 917.3 | 917.3 | RESET_B low clock 1 conditioned | 2500.0 | -1582.7 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points; RESET_B low clock 0 conditioned 9 points; RESET_B low clock 1 conditioned 9 points. Written axis: 16 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.02639, 0.0516, 0.1123, 0.1989, 0.2644, 0.3311, 0.405, 0.5, 0.609, 0.7183, 0.8403, 0.975, 1.122, 1.282, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3727 | 839.38 | 866.79 | 839.87 | 870.37 | 870.37 | 870.25 | -0.12 |
| 0.040367 | 138.99 | 201.93 | 139.29 | 204.17 | 204.17 | 204.40 | +0.23 |
| 0.13718 | 223.61 | 266.85 | 223.85 | 269.78 | 269.78 | 269.93 | +0.16 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -71.9 / -228.7 / +156.8 | 62.5 / -101.2 / +163.7 | 426.7 / 169.0 / +257.6 |
| 0.5 | -168.9 / -378.2 / +209.3 | -56.2 / -260.5 / +204.3 | 241.7 / -24.4 / +266.1 |
| 1.5 | -201.0 / -503.2 / +302.1 | -95.8 / -392.7 / +296.9 | 176.9 / -176.2 / +353.1 |

Measured grid (agrees, 1 rounds of midpoint checks): 9 by 12; CLK 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.2401, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5.
Written grid: 17 by 15, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.04223, 0.07041, 0.09878, 0.1314, 0.1689, 0.2126, 0.2657, 0.3319, 0.4091, 0.5, 0.6106, 0.7391, 0.8796, 1.052, 1.254, 1.5; RESET_B 0.01, 0.03174, 0.06721, 0.09463, 0.1246, 0.1708, 0.2236, 0.3061, 0.4061, 0.5, 0.598, 0.723, 0.8782, 1.119, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -71.90 | -94.42 | -71.90 | conditioned start |
| 0.01 | 0.5 | 62.51 | 61.96 | 62.51 | conditioned start |
| 0.01 | 1.5 | 426.65 | 426.65 | 426.65 | conditioned start |
| 0.5 | 0.01 | -168.94 | -191.20 | -168.94 | conditioned start |
| 0.5 | 0.5 | -56.19 | -59.51 | -56.19 | conditioned start |
| 0.5 | 1.5 | 241.60 | 241.65 | 241.65 | DC start |
| 1.5 | 0.01 | -201.05 | -225.36 | -201.05 | conditioned start |
| 1.5 | 0.5 | -95.81 | -102.36 | -95.81 | conditioned start |
| 1.5 | 1.5 | 176.87 | 176.80 | 176.87 | conditioned start |

Measurement from the conditioned start (8 by 12, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 96 points searched in 746 transients (7.8 a point), and 1267 transients chosen for this table in all, midpoint checks and references included.
Measurement from the DC start (9 by 10, agrees): 90 points searched in 677 transients (7.5 a point), and 1170 transients chosen for this table in all, midpoint checks and references included.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3728 | 0.012272 | -200.15 | -223.96 | -200.15 | -199.90 | +0.25 |
| 0.08731 | 1.2619 | 283.50 | 283.53 | 283.53 | 284.12 | +0.59 |
| 0.027943 | 0.51924 | 59.59 | 59.15 | 59.59 | 59.68 | +0.09 |
| 0.019591 | 0.010314 | -75.92 | -98.23 | -75.92 | -75.96 | -0.03 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.3 / 301.1 / -129.8 | 327.1 / 436.0 / -108.9 | 580.7 / 702.9 / -122.2 |
| 0.5 | 255.3 / 434.7 / -179.4 | 406.4 / 568.4 / -162.0 | 650.7 / 829.2 / -178.5 |
| 1.5 | 291.9 / 554.8 / -262.9 | 436.5 / 683.6 / -247.1 | 673.7 / 937.1 / -263.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 6 by 9; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.04336, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.04415, 0.08375, 0.128, 0.1782, 0.2368, 0.3079, 0.3946, 0.5, 0.6156, 0.7464, 0.8954, 1.067, 1.264, 1.5; RESET_B 0.01, 0.02528, 0.04828, 0.0882, 0.1544, 0.2809, 0.3891, 0.5, 0.6189, 0.7578, 0.9158, 1.092, 1.285, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 117.19 | 171.26 | 171.26 | DC start |
| 0.01 | 0.5 | 259.41 | 327.06 | 327.06 | DC start |
| 0.01 | 1.5 | 471.81 | 580.68 | 580.68 | DC start |
| 0.5 | 0.01 | 202.48 | 255.29 | 255.29 | DC start |
| 0.5 | 0.5 | 333.01 | 406.45 | 406.45 | DC start |
| 0.5 | 1.5 | 534.16 | 650.69 | 650.69 | DC start |
| 1.5 | 0.01 | 236.46 | 291.91 | 291.91 | DC start |
| 1.5 | 0.5 | 356.49 | 436.51 | 436.51 | DC start |
| 1.5 | 1.5 | 551.08 | 673.68 | 673.68 | DC start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (6 by 9, agrees): 54 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4535 | 0.051421 | 244.07 | 298.02 | 298.02 | 297.89 | -0.13 |
| 0.015857 | 1.3487 | 444.87 | 548.81 | 548.81 | 548.43 | -0.38 |
| 0.2623 | 0.012555 | 177.40 | 230.12 | 230.12 | 230.12 | -0.00 |
| 0.10727 | 0.12469 | 180.65 | 230.35 | 230.35 | 230.04 | -0.31 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +156.8 | -129.8 | -117.7 |
| 0.01 | 0.5 | +163.7 | -108.9 | -117.7 |
| 0.01 | 1.5 | +257.6 | -122.2 | -117.7 |
| 0.5 | 0.01 | +209.3 | -179.4 | -167.8 |
| 0.5 | 0.5 | +204.3 | -162.0 | -167.8 |
| 0.5 | 1.5 | +266.1 | -178.5 | -167.8 |
| 1.5 | 0.01 | +302.1 | -262.9 | -254.2 |
| 1.5 | 0.5 | +296.9 | -247.1 | -254.2 |
| 1.5 | 1.5 | +353.1 | -263.4 | -254.2 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 98.8 | 128.2 | 99.1 | 129.4 | 129.4 | CLK low D=0 conditioned | 210.4 | -81.0 |
| 0.5 | 348.7 | 342.7 | 348.7 | 343.1 | 348.7 | CLK low D=1 conditioned | 833.3 | -484.6 |
| 1.5 | 657.6 | 646.7 | 657.7 | 647.8 | 657.7 | CLK low D=1 conditioned | 2500.0 | -1842.3 |

Measured axes: CLK low D=1 10 points; CLK low D=0 10 points; CLK low D=1 conditioned 9 points; CLK low D=0 conditioned 10 points. Written axis: 18 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.03801, 0.05699, 0.07572, 0.1153, 0.1637, 0.2327, 0.2372, 0.3077, 0.382, 0.48, 0.5, 0.6174, 0.7408, 0.8862, 1.054, 1.244, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3516 | 616.97 | 606.66 | 617.11 | 607.59 | 617.11 | 616.83 | -0.28 |
| 0.13774 | 176.48 | 181.12 | 176.53 | 181.49 | 181.49 | 181.05 | -0.44 |
| 0.047918 | 111.58 | 132.46 | 111.69 | 133.47 | 133.47 | 133.42 | -0.05 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 77.5 | 55.3 | 77.5 | 55.5 | 77.5 | CLK high D=1 | 154.4 | -76.9 |
| 0.5 | 177.4 | 150.3 | 177.4 | 150.2 | 177.4 | CLK high D=1 | 833.3 | -656.0 |
| 1.5 | 193.6 | 136.3 | 193.6 | 136.2 | 193.6 | CLK high D=1 | 2500.0 | -2306.4 |

Measured axes: CLK high D=1 9 points; CLK high D=0 9 points; CLK high D=1 conditioned 9 points; CLK high D=0 conditioned 9 points. Written axis: 15 points, linear reading within 0.60 ps of the largest state's fit: 0.01, 0.03498, 0.05174, 0.09546, 0.1542, 0.2184, 0.2931, 0.3817, 0.5, 0.6215, 0.7442, 0.8841, 1.045, 1.233, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3252 | 197.75 | 144.84 | 197.75 | 144.74 | 197.75 | 197.14 | -0.61 |
| 0.011355 | 77.46 | 55.43 | 77.46 | 55.60 | 77.46 | 77.50 | +0.04 |
| 0.020099 | 77.43 | 56.52 | 77.43 | 56.62 | 77.43 | 77.70 | +0.27 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 117.9 | 186.7 | 118.2 | 188.6 | 188.6 | RESET_B low clock 1 conditioned | 180.8 | +7.8 |
| 0.5 | 471.2 | 489.7 | 471.5 | 494.1 | 494.1 | RESET_B low clock 1 conditioned | 833.3 | -339.3 |
| 1.5 | 895.9 | 914.1 | 896.4 | 917.3 | 917.3 | RESET_B low clock 1 conditioned | 2500.0 | -1582.7 |

Measured axes: RESET_B low clock 0 9 points; RESET_B low clock 1 9 points; RESET_B low clock 0 conditioned 9 points; RESET_B low clock 1 conditioned 9 points. Written axis: 16 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.02639, 0.0516, 0.1123, 0.1989, 0.2644, 0.3311, 0.405, 0.5, 0.609, 0.7183, 0.8403, 0.975, 1.122, 1.282, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3727 | 849.32 | 866.79 | 849.83 | 870.37 | 870.37 | 870.25 | -0.12 |
| 0.040367 | 138.99 | 201.93 | 139.29 | 204.17 | 204.17 | 204.40 | +0.23 |
| 0.13718 | 223.61 | 266.85 | 223.85 | 269.78 | 269.78 | 269.93 | +0.16 |

## hdll (sky130_fd_sc_hdll__dfrtp_1)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -131.8 / -245.8 / +114.0 | -245.9 / -150.4 / -95.5 | -439.1 / 41.2 / -480.3 |
| 0.5 | -208.1 / -368.0 / +159.9 | -315.8 / -277.5 / -38.3 | -499.1 / -101.8 / -397.3 |
| 1.5 | -248.3 / -481.5 / +233.3 | -349.6 / -395.9 / +46.3 | -524.6 / -232.4 / -292.2 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 8; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 14 by 12, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.05407, 0.1066, 0.1616, 0.2223, 0.2963, 0.3876, 0.5, 0.6179, 0.7501, 0.8998, 1.071, 1.267, 1.5; RESET_B 0.01, 0.02776, 0.0543, 0.1075, 0.2152, 0.3621, 0.5, 0.6494, 0.826, 1.027, 1.251, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -131.77 | -191.04 | -131.77 | conditioned start |
| 0.01 | 0.5 | -245.94 | -308.33 | -245.94 | conditioned start |
| 0.01 | 1.5 | -439.10 | -534.40 | -439.10 | conditioned start |
| 0.5 | 0.01 | -208.14 | -265.84 | -208.14 | conditioned start |
| 0.5 | 0.5 | -315.80 | -381.44 | -315.80 | conditioned start |
| 0.5 | 1.5 | -499.09 | -600.89 | -499.09 | conditioned start |
| 1.5 | 0.01 | -248.28 | -306.37 | -248.28 | conditioned start |
| 1.5 | 0.5 | -349.63 | -418.91 | -349.63 | conditioned start |
| 1.5 | 1.5 | -524.60 | -632.42 | -524.60 | conditioned start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 357 transients (8.5 a point), and 618 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 7, agrees): 49 points searched in 339 transients (6.9 a point), and 650 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3918 | 0.020067 | -246.45 | -304.13 | -246.45 | -246.51 | -0.06 |
| 0.062963 | 1.3259 | -421.34 | -511.99 | -421.34 | -421.03 | +0.31 |
| 0.012981 | 0.084467 | -143.53 | -200.39 | -143.53 | -143.85 | -0.31 |
| 0.015902 | 0.010922 | -133.33 | -192.55 | -133.33 | -133.33 | -0.00 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 191.1 / 321.8 / -130.7 | 308.4 / 416.9 / -108.5 | 534.5 / 647.6 / -113.1 |
| 0.5 | 265.9 / 431.8 / -165.9 | 381.5 / 526.9 / -145.4 | 601.0 / 754.0 / -153.0 |
| 1.5 | 306.5 / 536.8 / -230.3 | 419.0 / 630.7 / -211.7 | 632.5 / 852.8 / -220.3 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 12 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.07167, 0.1329, 0.1988, 0.2783, 0.3772, 0.5, 0.6438, 0.8121, 1.009, 1.236, 1.5; RESET_B 0.01, 0.02569, 0.04687, 0.07969, 0.1303, 0.217, 0.3463, 0.5, 0.6308, 0.778, 0.9385, 1.112, 1.297, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 131.84 | 191.10 | 191.10 | DC start |
| 0.01 | 0.5 | 246.03 | 308.42 | 308.42 | DC start |
| 0.01 | 1.5 | 439.20 | 534.50 | 534.50 | DC start |
| 0.5 | 0.01 | 208.24 | 265.94 | 265.94 | DC start |
| 0.5 | 0.5 | 315.86 | 381.50 | 381.50 | DC start |
| 0.5 | 1.5 | 499.15 | 600.95 | 600.95 | DC start |
| 1.5 | 0.01 | 248.38 | 306.47 | 306.47 | DC start |
| 1.5 | 0.5 | 349.69 | 418.97 | 418.97 | DC start |
| 1.5 | 1.5 | 524.67 | 632.48 | 632.48 | DC start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 0 transients (0.0 a point), and 13 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (8 by 8, agrees): 64 points searched in 35 transients (0.5 a point), and 181 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3936 | 0.017243 | 246.40 | 304.20 | 304.20 | 304.20 | -0.00 |
| 0.10344 | 1.4324 | 447.36 | 542.22 | 542.22 | 541.72 | -0.50 |
| 0.068416 | 0.061358 | 153.07 | 210.12 | 210.12 | 210.31 | +0.19 |
| 0.53119 | 0.0138 | 210.53 | 268.15 | 268.15 | 268.15 | +0.00 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +114.0 | -130.7 | -120.9 |
| 0.01 | 0.5 | -95.5 | -108.5 | -120.9 |
| 0.01 | 1.5 | -480.3 | -113.1 | -120.9 |
| 0.5 | 0.01 | +159.9 | -165.9 | -155.7 |
| 0.5 | 0.5 | -38.3 | -145.4 | -155.7 |
| 0.5 | 1.5 | -397.3 | -153.0 | -155.7 |
| 1.5 | 0.01 | +233.3 | -230.3 | -223.4 |
| 1.5 | 0.5 | +46.3 | -211.7 | -223.4 |
| 1.5 | 1.5 | -292.2 | -220.3 | -223.4 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 105.4 | 134.4 | 105.5 | 134.7 | 134.7 | CLK low D=0 conditioned | 232.2 | -97.5 |
| 0.5 | 353.5 | 348.4 | 353.6 | 348.4 | 353.6 | CLK low D=1 conditioned | 627.0 | -273.4 |
| 1.5 | 686.6 | 674.6 | 686.7 | 675.0 | 686.7 | CLK low D=1 conditioned | 1877.0 | -1190.3 |

Measured axes: CLK low D=1 9 points; CLK low D=0 9 points; CLK low D=1 conditioned 9 points; CLK low D=0 conditioned 9 points. Written axis: 17 points, linear reading within 0.56 ps of the largest state's fit: 0.01, 0.03531, 0.06089, 0.08814, 0.1161, 0.172, 0.2338, 0.26, 0.3291, 0.4024, 0.5, 0.6233, 0.7503, 0.8971, 1.064, 1.249, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.292 | 625.49 | 614.56 | 625.62 | 614.89 | 625.62 | 625.55 | -0.07 |
| 0.43521 | 325.97 | 321.90 | 326.07 | 321.84 | 326.07 | 325.75 | -0.31 |
| 0.83862 | 480.43 | 472.19 | 480.54 | 472.34 | 480.54 | 480.24 | -0.30 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 77.8 | 55.8 | 77.8 | 55.9 | 77.8 | CLK high D=1 | 127.8 | -50.0 |
| 0.5 | 145.8 | 125.7 | 145.8 | 125.7 | 145.8 | CLK high D=1 | 627.0 | -481.2 |
| 1.5 | 134.9 | 97.6 | 134.9 | 97.6 | 134.9 | CLK high D=1 | 1877.0 | -1742.1 |

Measured axes: CLK high D=1 11 points; CLK high D=0 10 points; CLK high D=1 conditioned 11 points; CLK high D=0 conditioned 10 points. Written axis: 18 points, linear reading within 0.51 ps of the largest state's fit: 0.01, 0.02659, 0.04336, 0.05531, 0.07071, 0.1277, 0.188, 0.2417, 0.3066, 0.3938, 0.5, 0.6111, 0.7216, 0.866, 0.9996, 1.14, 1.307, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.408 | 139.06 | 103.06 | 139.06 | 103.03 | 139.06 | 138.83 | -0.23 |
| 0.014861 | 77.85 | 56.12 | 77.79 | 56.20 | 77.85 | 77.83 | -0.02 |
| 0.83008 | 153.30 | 126.67 | 153.30 | 126.64 | 153.30 | 153.08 | -0.22 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 129.7 | 208.6 | 130.0 | 210.9 | 210.9 | RESET_B low clock 1 conditioned | 329.9 | -119.0 |
| 0.5 | 430.6 | 454.6 | 430.9 | 459.1 | 459.1 | RESET_B low clock 1 conditioned | 627.0 | -167.9 |
| 1.5 | 835.1 | 844.0 | 835.5 | 850.0 | 850.0 | RESET_B low clock 1 conditioned | 1877.0 | -1027.0 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 7 points; RESET_B low clock 0 conditioned 8 points; RESET_B low clock 1 conditioned 7 points. Written axis: 15 points, linear reading within 0.49 ps of the largest state's fit: 0.01, 0.02473, 0.04536, 0.09182, 0.1705, 0.3051, 0.3979, 0.5, 0.6108, 0.7217, 0.8449, 0.98, 1.127, 1.285, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4031 | 801.53 | 811.05 | 801.94 | 817.02 | 817.02 | 816.60 | -0.42 |
| 0.41342 | 384.78 | 412.76 | 385.05 | 417.05 | 417.05 | 416.47 | -0.59 |
| 0.12907 | 202.22 | 261.72 | 202.44 | 264.97 | 264.97 | 265.16 | +0.19 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -81.3 / -245.8 / +164.5 | 11.4 / -150.4 / +161.9 | 275.3 / 41.2 / +234.1 |
| 0.5 | -169.7 / -368.0 / +198.3 | -88.1 / -277.5 / +189.4 | 134.2 / -101.8 / +236.0 |
| 1.5 | -210.9 / -481.5 / +270.7 | -133.8 / -395.9 / +262.1 | 70.5 / -232.4 / +302.9 |

Measured grid (agrees, 1 rounds of midpoint checks): 8 by 12; CLK 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.3066, 0.3915, 0.5, 0.658, 0.866, 1.14, 1.5.
Written grid: 16 by 16, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.04886, 0.08158, 0.1233, 0.1674, 0.2089, 0.2633, 0.3321, 0.4087, 0.5, 0.6148, 0.7456, 0.8937, 1.062, 1.262, 1.5; RESET_B 0.01, 0.02846, 0.06947, 0.1069, 0.1432, 0.1839, 0.2399, 0.3038, 0.3901, 0.5, 0.6131, 0.7137, 0.8622, 0.9977, 1.222, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -81.27 | -105.72 | -81.27 | conditioned start |
| 0.01 | 0.5 | 11.43 | 4.55 | 11.43 | conditioned start |
| 0.01 | 1.5 | 275.24 | 275.30 | 275.30 | DC start |
| 0.5 | 0.01 | -169.70 | -192.92 | -169.70 | conditioned start |
| 0.5 | 0.5 | -88.14 | -95.94 | -88.14 | conditioned start |
| 0.5 | 1.5 | 134.23 | 134.21 | 134.23 | conditioned start |
| 1.5 | 0.01 | -210.85 | -234.83 | -210.85 | conditioned start |
| 1.5 | 0.5 | -133.82 | -143.06 | -133.82 | conditioned start |
| 1.5 | 1.5 | 70.49 | 70.42 | 70.49 | conditioned start |

Measurement from the conditioned start (6 by 12, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 72 points searched in 536 transients (7.4 a point), and 918 transients chosen for this table in all, midpoint checks and references included.
Measurement from the DC start (8 by 8, agrees): 64 points searched in 461 transients (7.2 a point), and 812 transients chosen for this table in all, midpoint checks and references included.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3048 | 0.057923 | -203.03 | -222.01 | -203.03 | -202.85 | +0.19 |
| 0.18021 | 1.2665 | 140.79 | 140.80 | 140.80 | 141.15 | +0.36 |
| 0.075114 | 0.24776 | -66.51 | -80.32 | -66.51 | -66.57 | -0.05 |
| 0.63568 | 0.030085 | -177.54 | -199.07 | -177.54 | -177.43 | +0.11 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 191.1 / 321.8 / -130.7 | 308.4 / 416.9 / -108.5 | 534.5 / 647.6 / -113.1 |
| 0.5 | 265.9 / 431.8 / -165.9 | 381.5 / 526.9 / -145.4 | 601.0 / 754.0 / -153.0 |
| 1.5 | 306.5 / 536.8 / -230.3 | 419.0 / 630.7 / -211.7 | 632.5 / 852.8 / -220.3 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 12 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.07167, 0.1329, 0.1988, 0.2783, 0.3772, 0.5, 0.6438, 0.8121, 1.009, 1.236, 1.5; RESET_B 0.01, 0.02569, 0.04687, 0.07969, 0.1303, 0.217, 0.3463, 0.5, 0.6308, 0.778, 0.9385, 1.112, 1.297, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 131.84 | 191.10 | 191.10 | DC start |
| 0.01 | 0.5 | 246.03 | 308.42 | 308.42 | DC start |
| 0.01 | 1.5 | 439.20 | 534.50 | 534.50 | DC start |
| 0.5 | 0.01 | 208.24 | 265.94 | 265.94 | DC start |
| 0.5 | 0.5 | 315.86 | 381.50 | 381.50 | DC start |
| 0.5 | 1.5 | 499.15 | 600.95 | 600.95 | DC start |
| 1.5 | 0.01 | 248.38 | 306.47 | 306.47 | DC start |
| 1.5 | 0.5 | 349.69 | 418.97 | 418.97 | DC start |
| 1.5 | 1.5 | 524.67 | 632.48 | 632.48 | DC start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (8 by 8, agrees): 64 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4526 | 0.013576 | 247.44 | 305.39 | 305.39 | 305.46 | +0.06 |
| 0.013627 | 1.3502 | 414.39 | 505.20 | 505.20 | 505.08 | -0.13 |
| 0.093586 | 0.82326 | 334.39 | 409.13 | 409.13 | 408.57 | -0.56 |
| 0.017575 | 0.02084 | 133.98 | 192.78 | 192.78 | 192.91 | +0.12 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +164.5 | -130.7 | -120.9 |
| 0.01 | 0.5 | +161.9 | -108.5 | -120.9 |
| 0.01 | 1.5 | +234.1 | -113.1 | -120.9 |
| 0.5 | 0.01 | +198.3 | -165.9 | -155.7 |
| 0.5 | 0.5 | +189.4 | -145.4 | -155.7 |
| 0.5 | 1.5 | +236.0 | -153.0 | -155.7 |
| 1.5 | 0.01 | +270.7 | -230.3 | -223.4 |
| 1.5 | 0.5 | +262.1 | -211.7 | -223.4 |
| 1.5 | 1.5 | +302.9 | -220.3 | -223.4 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 119.5 | 145.3 | 119.9 | 146.4 | 146.4 | CLK low D=0 conditioned | 232.2 | -85.7 |
| 0.5 | 354.8 | 349.1 | 354.9 | 349.2 | 354.9 | CLK low D=1 conditioned | 627.0 | -272.1 |
| 1.5 | 687.0 | 674.7 | 687.1 | 675.1 | 687.1 | CLK low D=1 conditioned | 1877.0 | -1189.9 |

Measured axes: CLK low D=1 9 points; CLK low D=0 9 points; CLK low D=1 conditioned 9 points; CLK low D=0 conditioned 9 points. Written axis: 16 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.03757, 0.06842, 0.09851, 0.1273, 0.1914, 0.2657, 0.3346, 0.4057, 0.5, 0.6224, 0.7481, 0.8941, 1.061, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.292 | 625.99 | 614.75 | 626.12 | 615.08 | 626.12 | 625.96 | -0.16 |
| 0.43521 | 327.29 | 322.77 | 327.38 | 322.84 | 327.38 | 327.16 | -0.23 |
| 0.83862 | 481.31 | 472.50 | 481.41 | 472.66 | 481.41 | 481.07 | -0.34 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 82.4 | 61.2 | 82.4 | 61.4 | 82.4 | CLK high D=1 | 127.8 | -45.4 |
| 0.5 | 168.2 | 150.9 | 168.2 | 150.9 | 168.2 | CLK high D=1 | 627.0 | -458.8 |
| 1.5 | 202.5 | 164.7 | 202.5 | 164.6 | 202.5 | CLK high D=1 | 1877.0 | -1674.5 |

Measured axes: CLK high D=1 11 points; CLK high D=0 10 points; CLK high D=1 conditioned 11 points; CLK high D=0 conditioned 10 points. Written axis: 17 points, linear reading within 0.53 ps of the largest state's fit: 0.01, 0.02659, 0.04911, 0.07071, 0.09401, 0.1381, 0.188, 0.2574, 0.3256, 0.4014, 0.5, 0.6116, 0.7224, 0.866, 1.058, 1.244, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.408 | 203.13 | 167.00 | 203.15 | 166.96 | 203.15 | 202.71 | -0.43 |
| 0.014861 | 82.33 | 61.33 | 82.33 | 61.49 | 82.33 | 82.35 | +0.02 |
| 0.83008 | 192.53 | 167.91 | 192.53 | 167.88 | 192.53 | 192.27 | -0.26 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 129.7 | 208.6 | 130.0 | 210.9 | 210.9 | RESET_B low clock 1 conditioned | 329.9 | -119.0 |
| 0.5 | 436.2 | 454.6 | 436.4 | 459.1 | 459.1 | RESET_B low clock 1 conditioned | 627.0 | -167.9 |
| 1.5 | 843.5 | 844.0 | 843.9 | 850.0 | 850.0 | RESET_B low clock 1 conditioned | 1877.0 | -1027.0 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 7 points; RESET_B low clock 0 conditioned 8 points; RESET_B low clock 1 conditioned 7 points. Written axis: 15 points, linear reading within 0.49 ps of the largest state's fit: 0.01, 0.02473, 0.04536, 0.09182, 0.1705, 0.3051, 0.3979, 0.5, 0.6108, 0.7217, 0.8449, 0.98, 1.127, 1.285, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4031 | 810.04 | 811.05 | 810.43 | 817.02 | 817.02 | 816.60 | -0.42 |
| 0.41342 | 389.34 | 412.76 | 389.54 | 417.05 | 417.05 | 416.47 | -0.59 |
| 0.12907 | 202.22 | 261.72 | 202.44 | 264.97 | 264.97 | 265.16 | +0.19 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.60 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.59 ps.
Worst replay error of the written pulse-width tables: 0.75 ps.
