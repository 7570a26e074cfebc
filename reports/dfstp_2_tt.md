# dfstp_2 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit d7afc34 from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (replay of 2026-12-21 03:10 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Under pass-fail, recovery and removal are one boundary seen from its two sides, so the pass-fail library states recovery = -removal and has no window between them. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dfstp_2)

### pass-fail

#### recovery_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -64.8 / -129.8 / +65.0 | -40.0 / -81.6 / +41.6 | -84.3 / -100.8 / +16.5 |
| 0.5 | -147.4 / -268.4 / +120.9 | -122.3 / -217.7 / +95.5 | -166.6 / -236.9 / +70.3 |
| 1.5 | -170.9 / -376.2 / +205.3 | -145.4 / -326.8 / +181.4 | -189.4 / -342.2 / +152.8 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; CLK 0.01, 0.02659, 0.07071, 0.5, 0.866, 1.5; SET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 11 by 11, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.06431, 0.1123, 0.1743, 0.2551, 0.3609, 0.5, 0.6818, 0.8983, 1.163, 1.5; SET_B 0.01, 0.04073, 0.08378, 0.1463, 0.2367, 0.3518, 0.5, 0.6651, 0.8681, 1.13, 1.5.
Measurement: 36 points searched in 289 transients (8.0 a point), and 503 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps:

| CLK transition | SET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3631 | 0.030125 | -165.95 | -165.95 | -0.00 |
| 0.5521 | 1.2313 | -154.60 | -154.54 | +0.06 |
| 0.98668 | 0.16566 | -147.09 | -146.77 | +0.31 |
| 0.035009 | 0.014213 | -72.29 | -72.67 | -0.38 |

#### removal_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 64.9 / 149.7 / -84.8 | 40.1 / 106.4 / -66.3 | 84.4 / 131.6 / -47.3 |
| 0.5 | 147.5 / 284.6 / -137.1 | 122.3 / 238.8 / -116.5 | 166.6 / 262.8 / -96.2 |
| 1.5 | 171.0 / 391.2 / -220.2 | 145.4 / 345.4 / -200.0 | 189.5 / 365.8 / -176.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.5, 0.658, 0.866, 1.5; SET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 11 by 11, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.06421, 0.1123, 0.1745, 0.2554, 0.3611, 0.5, 0.6826, 0.9006, 1.166, 1.5; SET_B 0.01, 0.03513, 0.07688, 0.1425, 0.2325, 0.3483, 0.5, 0.6659, 0.8693, 1.132, 1.5.
Measurement: 49 points searched in 36 transients (0.7 a point), and 151 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps:

| CLK transition | SET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.2736 | 0.02453 | 167.09 | 166.84 | -0.25 |
| 0.15858 | 1.2115 | 110.75 | 111.00 | +0.25 |
| 0.056141 | 0.095045 | 66.36 | 66.61 | +0.25 |
| 0.019811 | 0.19933 | 46.07 | 46.45 | +0.38 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | SET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +65.0 | -84.8 | -127.8 |
| 0.01 | 0.5 | +41.6 | -66.3 | -127.8 |
| 0.01 | 1.5 | +16.5 | -47.3 | -127.8 |
| 0.5 | 0.01 | +120.9 | -137.1 | -178.7 |
| 0.5 | 0.5 | +95.5 | -116.5 | -178.7 |
| 0.5 | 1.5 | +70.3 | -96.2 | -178.7 |
| 1.5 | 0.01 | +205.3 | -220.2 | -264.4 |
| 1.5 | 0.5 | +181.4 | -200.0 | -264.4 |
| 1.5 | 1.5 | +152.8 | -176.3 | -264.4 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 89.5 | 100.4 | 100.4 | 196.1 | -95.8 |
| 0.5 | 351.1 | 341.6 | 351.1 | 833.3 | -482.2 |
| 1.5 | 662.0 | 647.7 | 662.0 | 2500.0 | -1838.0 |

Measured axes: CLK low D=1 9 points; CLK low D=0 11 points. Written axis: 18 points, linear reading within 0.51 ps of the largest state's fit: 0.01, 0.02714, 0.04066, 0.05483, 0.07672, 0.1191, 0.1541, 0.2005, 0.2566, 0.3214, 0.3976, 0.5, 0.6192, 0.7456, 0.8927, 1.06, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4185 | 639.84 | 625.73 | 639.84 | 639.59 | -0.25 |
| 1.4234 | 641.18 | 627.05 | 641.18 | 640.94 | -0.24 |
| 1.4289 | 642.73 | 628.53 | 642.73 | 642.45 | -0.28 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 202.2 | 65.1 | 202.2 | 356.5 | -154.4 |
| 0.5 | 199.4 | 130.1 | 199.4 | 833.3 | -633.9 |
| 1.5 | 195.7 | 84.4 | 195.7 | 2500.0 | -2304.3 |

Measured axes: CLK high D=1 10 points; CLK high D=0 10 points. Written axis: 11 points, linear reading within 0.49 ps of the largest state's fit: 0.01, 0.1629, 0.2529, 0.3278, 0.5, 0.6532, 0.7784, 0.9199, 1.077, 1.254, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.329 | 202.58 | 97.43 | 202.58 | 202.20 | -0.39 |
| 0.015011 | 201.95 | 65.13 | 201.95 | 201.87 | -0.07 |
| 0.59947 | 204.36 | 130.57 | 204.36 | 204.01 | -0.34 |

SET_B low pulse (fall_constraint):

| SET_B transition (ns) | SET_B low clock 0 | SET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 126.8 | 75.6 | 126.8 | 225.8 | -99.0 |
| 0.5 | 504.7 | 359.9 | 504.7 | 833.3 | -328.7 |
| 1.5 | 967.3 | 705.9 | 967.3 | 2500.0 | -1532.7 |

Measured axes: SET_B low clock 0 10 points; SET_B low clock 1 11 points. Written axis: 18 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.03209, 0.07866, 0.1501, 0.1937, 0.2376, 0.2885, 0.3468, 0.413, 0.5, 0.593, 0.6824, 0.7824, 0.8937, 1.016, 1.151, 1.297, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| SET_B transition | SET_B low clock 0 | SET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3558 | 909.83 | 661.15 | 909.83 | 909.57 | -0.26 |
| 0.018373 | 132.92 | 79.52 | 132.92 | 133.37 | +0.45 |
| 0.012148 | 128.30 | 76.39 | 128.30 | 128.52 | +0.22 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -49.7 / -129.8 / +80.2 | -21.8 / -81.6 / +59.8 | -62.5 / -100.8 / +38.3 |
| 0.5 | -137.0 / -268.4 / +131.4 | -108.1 / -217.7 / +109.7 | -149.4 / -236.9 / +87.5 |
| 1.5 | -161.2 / -376.2 / +215.0 | -131.6 / -326.8 / +195.2 | -172.8 / -342.2 / +169.5 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; CLK 0.01, 0.02659, 0.07071, 0.5, 0.866, 1.5; SET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 12 by 11, bilinear reading within 0.52 ps of the fit; CLK 0.01, 0.06525, 0.1131, 0.175, 0.2556, 0.361, 0.5, 0.6424, 0.8056, 0.9964, 1.223, 1.5; SET_B 0.01, 0.04302, 0.08846, 0.1525, 0.2416, 0.3545, 0.5, 0.6684, 0.8738, 1.136, 1.5.
Measurement: 36 points searched in 157 transients (4.4 a point), and 383 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps:

| CLK transition | SET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.2664 | 0.15916 | -139.42 | -139.13 | +0.29 |
| 0.01391 | 1.1799 | -46.67 | -46.95 | -0.27 |
| 0.057659 | 0.10775 | -51.71 | -51.81 | -0.11 |
| 0.15334 | 0.095659 | -79.15 | -78.94 | +0.21 |

#### removal_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 64.9 / 149.7 / -84.8 | 40.1 / 106.4 / -66.3 | 84.4 / 131.6 / -47.3 |
| 0.5 | 147.5 / 284.6 / -137.1 | 122.3 / 238.8 / -116.5 | 166.6 / 262.8 / -96.2 |
| 1.5 | 171.0 / 391.2 / -220.2 | 145.4 / 345.4 / -200.0 | 189.5 / 365.8 / -176.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.5, 0.658, 0.866, 1.5; SET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 11 by 11, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.06421, 0.1123, 0.1745, 0.2554, 0.3611, 0.5, 0.6826, 0.9006, 1.166, 1.5; SET_B 0.01, 0.03513, 0.07688, 0.1425, 0.2325, 0.3483, 0.5, 0.6659, 0.8693, 1.132, 1.5.
Measurement: 49 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps:

| CLK transition | SET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3896 | 0.1303 | 153.31 | 153.00 | -0.31 |
| 0.014989 | 1.2254 | 70.37 | 70.81 | +0.44 |
| 0.71513 | 0.084603 | 145.79 | 145.66 | -0.13 |
| 0.012559 | 0.047435 | 57.00 | 57.38 | +0.37 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | SET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +80.2 | -84.8 | -127.8 |
| 0.01 | 0.5 | +59.8 | -66.3 | -127.8 |
| 0.01 | 1.5 | +38.3 | -47.3 | -127.8 |
| 0.5 | 0.01 | +131.4 | -137.1 | -178.7 |
| 0.5 | 0.5 | +109.7 | -116.5 | -178.7 |
| 0.5 | 1.5 | +87.5 | -96.2 | -178.7 |
| 1.5 | 0.01 | +215.0 | -220.2 | -264.4 |
| 1.5 | 0.5 | +195.2 | -200.0 | -264.4 |
| 1.5 | 1.5 | +169.5 | -176.3 | -264.4 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 91.6 | 115.7 | 115.7 | 196.1 | -80.5 |
| 0.5 | 351.4 | 342.1 | 351.4 | 833.3 | -481.9 |
| 1.5 | 662.1 | 647.8 | 662.1 | 2500.0 | -1837.9 |

Measured axes: CLK low D=1 9 points; CLK low D=0 11 points. Written axis: 18 points, linear reading within 0.51 ps of the largest state's fit: 0.01, 0.03031, 0.04583, 0.06167, 0.0798, 0.1204, 0.1596, 0.2055, 0.2605, 0.3244, 0.3996, 0.5, 0.6192, 0.7457, 0.8928, 1.06, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4185 | 639.96 | 625.85 | 639.96 | 639.70 | -0.27 |
| 1.4234 | 641.30 | 627.18 | 641.30 | 641.05 | -0.25 |
| 1.4289 | 642.80 | 628.72 | 642.80 | 642.56 | -0.24 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 226.2 | 75.8 | 226.2 | 356.5 | -130.3 |
| 0.5 | 219.3 | 153.6 | 219.3 | 833.3 | -614.1 |
| 1.5 | 246.9 | 143.8 | 246.9 | 2500.0 | -2253.1 |

Measured axes: CLK high D=1 10 points; CLK high D=0 10 points. Written axis: 9 points, linear reading within 0.56 ps of the largest state's fit: 0.01, 0.09262, 0.2635, 0.3597, 0.5, 0.7859, 0.9938, 1.212, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.329 | 246.54 | 151.56 | 246.54 | 245.94 | -0.60 |
| 0.015011 | 225.86 | 75.50 | 225.86 | 225.91 | +0.05 |
| 0.59947 | 224.15 | 158.48 | 224.15 | 224.12 | -0.03 |

SET_B low pulse (fall_constraint):

| SET_B transition (ns) | SET_B low clock 0 | SET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 148.1 | 163.6 | 163.6 | 225.8 | -62.2 |
| 0.5 | 585.7 | 559.4 | 585.7 | 833.3 | -247.6 |
| 1.5 | 1080.4 | 873.6 | 1080.4 | 2500.0 | -1419.6 |

Measured axes: SET_B low clock 0 10 points; SET_B low clock 1 11 points. Written axis: 19 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.03867, 0.09298, 0.2158, 0.2504, 0.288, 0.3328, 0.3763, 0.4273, 0.5, 0.5843, 0.6625, 0.7483, 0.8427, 0.9459, 1.058, 1.18, 1.312, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| SET_B transition | SET_B low clock 0 | SET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3558 | 1021.21 | 839.40 | 1021.21 | 1020.93 | -0.28 |
| 0.018373 | 155.83 | 170.93 | 170.93 | 171.13 | +0.20 |
| 0.012148 | 150.04 | 165.40 | 165.40 | 165.52 | +0.12 |

## hdll (sky130_fd_sc_hdll__dfstp_2)

### pass-fail

#### recovery_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -77.7 / -143.3 / +65.6 | -50.6 / -96.7 / +46.1 | -76.4 / -98.0 / +21.5 |
| 0.5 | -154.2 / -259.4 / +105.2 | -127.0 / -210.4 / +83.4 | -152.6 / -212.8 / +60.3 |
| 1.5 | -189.5 / -361.9 / +172.4 | -162.3 / -312.9 / +150.7 | -187.6 / -311.7 / +124.2 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; SET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 10 by 9, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.09285, 0.1637, 0.2455, 0.3542, 0.5, 0.6836, 0.9018, 1.167, 1.5; SET_B 0.01, 0.04757, 0.1053, 0.1999, 0.3306, 0.5, 0.7389, 1.051, 1.5.
Measurement: 36 points searched in 284 transients (7.9 a point), and 504 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps:

| CLK transition | SET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.2318 | 0.095387 | -172.86 | -172.55 | +0.31 |
| 0.012869 | 1.4295 | -74.31 | -74.63 | -0.31 |
| 0.2166 | 0.020048 | -121.19 | -121.32 | -0.13 |
| 0.016855 | 0.92262 | -58.41 | -58.85 | -0.44 |

#### removal_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 77.8 / 164.4 / -86.6 | 50.7 / 121.5 / -70.7 | 76.5 / 130.0 / -53.5 |
| 0.5 | 154.3 / 276.8 / -122.5 | 127.0 / 232.7 / -105.7 | 152.6 / 240.0 / -87.4 |
| 1.5 | 189.6 / 376.9 / -187.3 | 162.3 / 332.8 / -170.5 | 187.6 / 336.5 / -148.9 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; SET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 10 by 9, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.0883, 0.1603, 0.2424, 0.3521, 0.5, 0.6833, 0.9017, 1.167, 1.5; SET_B 0.01, 0.04387, 0.1016, 0.1964, 0.3278, 0.5, 0.7392, 1.052, 1.5.
Measurement: 49 points searched in 28 transients (0.6 a point), and 148 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps:

| CLK transition | SET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.2698 | 0.050065 | 178.89 | 178.52 | -0.37 |
| 0.077293 | 1.3885 | 89.91 | 90.16 | +0.25 |
| 0.28193 | 0.36709 | 106.77 | 106.89 | +0.13 |
| 0.46194 | 0.011577 | 150.77 | 150.52 | -0.25 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | SET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +65.6 | -86.6 | -130.2 |
| 0.01 | 0.5 | +46.1 | -70.7 | -130.2 |
| 0.01 | 1.5 | +21.5 | -53.5 | -130.2 |
| 0.5 | 0.01 | +105.2 | -122.5 | -164.7 |
| 0.5 | 0.5 | +83.4 | -105.7 | -164.7 |
| 0.5 | 1.5 | +60.3 | -87.4 | -164.7 |
| 1.5 | 0.01 | +172.4 | -187.3 | -230.6 |
| 1.5 | 0.5 | +150.7 | -170.5 | -230.6 |
| 1.5 | 1.5 | +124.2 | -148.9 | -230.6 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 104.9 | 116.0 | 116.0 | 217.9 | -101.9 |
| 0.5 | 355.5 | 347.0 | 355.5 | 627.0 | -271.5 |
| 1.5 | 690.0 | 675.3 | 690.0 | 1877.0 | -1187.0 |

Measured axes: CLK low D=1 8 points; CLK low D=0 8 points. Written axis: 16 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.03247, 0.05288, 0.07386, 0.1031, 0.1795, 0.2354, 0.3039, 0.3875, 0.5, 0.6244, 0.7543, 0.9026, 1.069, 1.253, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3135 | 635.25 | 621.32 | 635.25 | 635.13 | -0.12 |
| 0.65751 | 417.75 | 407.90 | 417.75 | 417.32 | -0.42 |
| 0.084969 | 136.92 | 138.32 | 138.32 | 138.77 | +0.45 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 226.2 | 72.1 | 226.2 | 154.2 | +72.0 |
| 0.5 | 198.5 | 134.0 | 198.5 | 627.0 | -428.5 |
| 1.5 | 201.5 | 110.6 | 201.5 | 1877.0 | -1675.5 |

Measured axes: CLK high D=1 10 points; CLK high D=0 10 points. Written axis: 10 points, linear reading within 0.55 ps of the largest state's fit: 0.01, 0.1352, 0.2917, 0.3878, 0.5, 0.7071, 0.8832, 1.052, 1.24, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.2889 | 206.63 | 121.84 | 206.63 | 206.33 | -0.30 |
| 0.26398 | 205.62 | 117.47 | 205.62 | 205.92 | +0.30 |
| 0.01573 | 225.96 | 72.07 | 225.96 | 225.76 | -0.20 |

SET_B low pulse (fall_constraint):

| SET_B transition (ns) | SET_B low clock 0 | SET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 138.6 | 81.1 | 138.6 | 244.3 | -105.6 |
| 0.5 | 462.2 | 334.1 | 462.2 | 627.0 | -164.8 |
| 1.5 | 901.5 | 656.3 | 901.5 | 1877.0 | -975.5 |

Measured axes: SET_B low clock 0 12 points; SET_B low clock 1 11 points. Written axis: 17 points, linear reading within 0.51 ps of the largest state's fit: 0.01, 0.03076, 0.0646, 0.1411, 0.2379, 0.2958, 0.3512, 0.4157, 0.5, 0.5944, 0.6853, 0.7861, 0.8973, 1.019, 1.153, 1.298, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| SET_B transition | SET_B low clock 0 | SET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3545 | 846.60 | 614.91 | 846.60 | 846.24 | -0.35 |
| 0.07343 | 178.39 | 114.13 | 178.39 | 178.54 | +0.14 |
| 0.052665 | 164.27 | 100.96 | 164.27 | 164.48 | +0.21 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -62.0 / -143.3 / +81.3 | -32.5 / -96.7 / +64.2 | -54.6 / -98.0 / +43.4 |
| 0.5 | -142.9 / -259.4 / +116.5 | -112.5 / -210.4 / +97.9 | -134.8 / -212.8 / +78.0 |
| 1.5 | -179.6 / -361.9 / +182.3 | -148.7 / -312.9 / +164.3 | -170.8 / -311.7 / +141.0 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; SET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 10 by 10, bilinear reading within 0.53 ps of the fit; CLK 0.01, 0.09239, 0.1633, 0.2451, 0.3538, 0.5, 0.6827, 0.9007, 1.166, 1.5; SET_B 0.01, 0.05105, 0.113, 0.2087, 0.3362, 0.5, 0.6745, 0.885, 1.149, 1.5.
Measurement: 36 points searched in 162 transients (4.5 a point), and 399 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps:

| CLK transition | SET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3676 | 0.043404 | -171.25 | -170.95 | +0.30 |
| 0.019417 | 1.4262 | -54.43 | -54.67 | -0.24 |
| 0.56429 | 1.4016 | -135.90 | -135.74 | +0.16 |
| 0.70741 | 0.021843 | -154.09 | -154.37 | -0.28 |

#### removal_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 77.8 / 164.4 / -86.6 | 50.7 / 121.5 / -70.7 | 76.5 / 130.0 / -53.5 |
| 0.5 | 154.3 / 276.8 / -122.5 | 127.0 / 232.7 / -105.7 | 152.6 / 240.0 / -87.4 |
| 1.5 | 189.6 / 376.9 / -187.3 | 162.3 / 332.8 / -170.5 | 187.6 / 336.5 / -148.9 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; SET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 10 by 9, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.0883, 0.1603, 0.2424, 0.3521, 0.5, 0.6833, 0.9017, 1.167, 1.5; SET_B 0.01, 0.04387, 0.1016, 0.1964, 0.3278, 0.5, 0.7392, 1.052, 1.5.
Measurement: 49 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps:

| CLK transition | SET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.424 | 1.0941 | 171.99 | 171.87 | -0.13 |
| 0.017046 | 1.4135 | 74.86 | 75.24 | +0.38 |
| 0.17707 | 0.061522 | 107.90 | 107.90 | +0.00 |
| 0.099198 | 0.025135 | 97.71 | 97.71 | +0.00 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | SET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +81.3 | -86.6 | -130.2 |
| 0.01 | 0.5 | +64.2 | -70.7 | -130.2 |
| 0.01 | 1.5 | +43.4 | -53.5 | -130.2 |
| 0.5 | 0.01 | +116.5 | -122.5 | -164.7 |
| 0.5 | 0.5 | +97.9 | -105.7 | -164.7 |
| 0.5 | 1.5 | +78.0 | -87.4 | -164.7 |
| 1.5 | 0.01 | +182.3 | -187.3 | -230.6 |
| 1.5 | 0.5 | +164.3 | -170.5 | -230.6 |
| 1.5 | 1.5 | +141.0 | -148.9 | -230.6 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 107.1 | 131.2 | 131.2 | 217.9 | -86.7 |
| 0.5 | 355.9 | 347.6 | 355.9 | 627.0 | -271.1 |
| 1.5 | 690.2 | 675.5 | 690.2 | 1877.0 | -1186.8 |

Measured axes: CLK low D=1 8 points; CLK low D=0 8 points. Written axis: 17 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.03677, 0.05875, 0.08121, 0.1076, 0.153, 0.2059, 0.2592, 0.3231, 0.3988, 0.5, 0.6247, 0.7548, 0.9031, 1.069, 1.253, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3135 | 635.44 | 621.57 | 635.44 | 635.39 | -0.04 |
| 0.65751 | 418.19 | 408.40 | 418.19 | 417.77 | -0.42 |
| 0.084969 | 137.98 | 145.15 | 145.15 | 145.55 | +0.40 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 257.2 | 83.6 | 257.2 | 154.2 | +103.0 |
| 0.5 | 224.9 | 154.1 | 224.9 | 627.0 | -402.1 |
| 1.5 | 241.0 | 171.4 | 241.0 | 1877.0 | -1636.0 |

Measured axes: CLK high D=1 10 points; CLK high D=0 10 points. Written axis: 9 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.08034, 0.2936, 0.4033, 0.5, 0.6299, 0.8548, 1.189, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.2889 | 239.15 | 175.32 | 239.15 | 238.70 | -0.45 |
| 0.26398 | 237.35 | 124.32 | 237.35 | 237.35 | +0.01 |
| 0.01573 | 256.72 | 83.30 | 256.72 | 256.65 | -0.07 |

SET_B low pulse (fall_constraint):

| SET_B transition (ns) | SET_B low clock 0 | SET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 161.9 | 177.9 | 177.9 | 244.3 | -66.4 |
| 0.5 | 536.2 | 529.7 | 536.2 | 627.0 | -90.8 |
| 1.5 | 1023.3 | 888.2 | 1023.3 | 1877.0 | -853.7 |

Measured axes: SET_B low clock 0 12 points; SET_B low clock 1 11 points. Written axis: 16 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.05548, 0.1509, 0.3255, 0.3975, 0.4471, 0.5, 0.5774, 0.6499, 0.7317, 0.8256, 0.9319, 1.048, 1.173, 1.309, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| SET_B transition | SET_B low clock 0 | SET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3545 | 964.51 | 850.84 | 964.51 | 964.11 | -0.39 |
| 0.07343 | 208.49 | 222.74 | 222.74 | 222.98 | +0.24 |
| 0.052665 | 192.97 | 207.63 | 207.63 | 207.69 | +0.06 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.59 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.44 ps.
Worst replay error of the written pulse-width tables: 0.60 ps.
