# dfstp_2 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit a6a78ed from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (the replay files last written 2026-12-23 07:54 UTC, 2026-12-23 09:10 UTC, 2026-12-23 09:25 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Every table is measured from two starts: the DC operating point with the asynchronous pin asserted, and the state that one clock cycle under the asserted pin leaves, whose floating stack nodes hold charge. The library takes the worse of the two at every point. Under pass-fail each start has one boundary seen from its two sides, so the window between the written recovery and removal is the distance between the starts' boundaries. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference, taken from the DC start, and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dfstp_2)

### pass-fail

#### recovery_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -61.9 / -129.8 / +67.9 | -35.5 / -81.6 / +46.1 | -77.7 / -100.8 / +23.0 |
| 0.5 | -144.7 / -268.4 / +123.7 | -117.8 / -217.7 / +99.9 | -160.1 / -236.9 / +76.8 |
| 1.5 | -168.3 / -376.2 / +207.9 | -141.3 / -326.8 / +185.5 | -183.0 / -342.2 / +159.2 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; CLK 0.01, 0.02659, 0.07071, 0.5, 0.866, 1.5; SET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 11 by 11, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.06403, 0.1121, 0.1741, 0.2549, 0.3607, 0.5, 0.6817, 0.8981, 1.163, 1.5; SET_B 0.01, 0.04133, 0.08501, 0.148, 0.2384, 0.3529, 0.5, 0.6685, 0.8737, 1.136, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | SET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -61.89 | -64.82 | -61.89 | conditioned start |
| 0.01 | 0.5 | -35.52 | -40.01 | -35.52 | conditioned start |
| 0.01 | 1.5 | -77.71 | -84.25 | -77.71 | conditioned start |
| 0.5 | 0.01 | -144.70 | -147.44 | -144.70 | conditioned start |
| 0.5 | 0.5 | -117.83 | -122.26 | -117.83 | conditioned start |
| 0.5 | 1.5 | -160.08 | -166.56 | -160.08 | conditioned start |
| 1.5 | 0.01 | -168.33 | -170.87 | -168.33 | conditioned start |
| 1.5 | 0.5 | -141.28 | -145.38 | -141.28 | conditioned start |
| 1.5 | 1.5 | -183.03 | -189.43 | -183.03 | conditioned start |

Measurement from the conditioned start (6 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 36 points searched in 285 transients (7.9 a point), and 501 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (6 by 6, agrees): 36 points searched in 289 transients (8.0 a point), and 503 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | SET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3631 | 0.030125 | -163.39 | -165.95 | -163.39 | -163.39 | +0.00 |
| 0.5521 | 1.3383 | -154.38 | -160.56 | -154.38 | -154.31 | +0.06 |
| 0.045624 | 0.98668 | -63.70 | -69.24 | -63.70 | -63.95 | -0.25 |
| 0.16566 | 0.043923 | -98.10 | -100.94 | -98.10 | -98.35 | -0.25 |

#### removal_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 64.9 / 149.7 / -84.8 | 40.1 / 106.4 / -66.3 | 84.4 / 131.6 / -47.3 |
| 0.5 | 147.5 / 284.6 / -137.1 | 122.3 / 238.8 / -116.5 | 166.6 / 262.8 / -96.2 |
| 1.5 | 171.0 / 391.2 / -220.2 | 145.4 / 345.4 / -200.0 | 189.5 / 365.8 / -176.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.5, 0.658, 0.866, 1.5; SET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 11 by 11, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.06421, 0.1123, 0.1745, 0.2554, 0.3611, 0.5, 0.6826, 0.9006, 1.166, 1.5; SET_B 0.01, 0.03513, 0.07688, 0.1425, 0.2325, 0.3483, 0.5, 0.6659, 0.8693, 1.132, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | SET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 61.95 | 64.88 | 64.88 | DC start |
| 0.01 | 0.5 | 35.62 | 40.11 | 40.11 | DC start |
| 0.01 | 1.5 | 77.81 | 84.35 | 84.35 | DC start |
| 0.5 | 0.01 | 144.80 | 147.53 | 147.53 | DC start |
| 0.5 | 0.5 | 117.90 | 122.32 | 122.32 | DC start |
| 0.5 | 1.5 | 160.15 | 166.62 | 166.62 | DC start |
| 1.5 | 0.01 | 168.43 | 170.97 | 170.97 | DC start |
| 1.5 | 0.5 | 141.34 | 145.44 | 145.44 | DC start |
| 1.5 | 1.5 | 183.09 | 189.50 | 189.50 | DC start |

Measurement from the conditioned start (6 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 36 points searched in 0 transients (0.0 a point), and 20 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 7, agrees): 49 points searched in 36 transients (0.7 a point), and 151 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | SET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.2736 | 0.02453 | 164.45 | 167.09 | 167.09 | 166.84 | -0.25 |
| 0.15858 | 1.3094 | 109.95 | 116.12 | 116.12 | 116.44 | +0.31 |
| 0.033648 | 0.056141 | 60.15 | 63.14 | 63.14 | 63.52 | +0.38 |
| 0.095045 | 0.085418 | 76.39 | 79.47 | 79.47 | 79.16 | -0.31 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | SET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +67.9 | -84.8 | -127.8 |
| 0.01 | 0.5 | +46.1 | -66.3 | -127.8 |
| 0.01 | 1.5 | +23.0 | -47.3 | -127.8 |
| 0.5 | 0.01 | +123.7 | -137.1 | -178.7 |
| 0.5 | 0.5 | +99.9 | -116.5 | -178.7 |
| 0.5 | 1.5 | +76.8 | -96.2 | -178.7 |
| 1.5 | 0.01 | +207.9 | -220.2 | -264.4 |
| 1.5 | 0.5 | +185.5 | -200.0 | -264.4 |
| 1.5 | 1.5 | +159.2 | -176.3 | -264.4 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 89.5 | 100.4 | 89.6 | 100.5 | 100.5 | CLK low D=0 conditioned | 196.1 | -95.7 |
| 0.5 | 351.1 | 341.6 | 351.1 | 341.2 | 351.1 | CLK low D=1 | 833.3 | -482.2 |
| 1.5 | 662.0 | 647.7 | 662.0 | 647.2 | 662.0 | CLK low D=1 | 2500.0 | -1838.0 |

Measured axes: CLK low D=1 9 points; CLK low D=0 11 points; CLK low D=1 conditioned 9 points; CLK low D=0 conditioned 11 points. Written axis: 18 points, linear reading within 0.56 ps of the largest state's fit: 0.01, 0.03205, 0.04938, 0.07626, 0.1181, 0.1518, 0.1956, 0.2488, 0.3183, 0.4005, 0.5, 0.567, 0.6442, 0.8048, 0.9744, 1.167, 1.415, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4475 | 647.79 | 633.53 | 647.77 | 633.06 | 647.79 | 647.86 | +0.07 |
| 0.028245 | 96.29 | 104.01 | 96.36 | 104.09 | 104.09 | 104.42 | +0.33 |
| 0.010984 | 89.68 | 100.43 | 89.80 | 100.55 | 100.55 | 100.69 | +0.13 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 202.2 | 65.1 | 202.4 | 65.0 | 202.4 | CLK high D=1 conditioned | 356.5 | -154.1 |
| 0.5 | 199.4 | 130.1 | 199.5 | 130.2 | 199.5 | CLK high D=1 conditioned | 833.3 | -633.9 |
| 1.5 | 195.7 | 84.4 | 195.8 | 84.4 | 195.8 | CLK high D=1 conditioned | 2500.0 | -2304.2 |

Measured axes: CLK high D=1 10 points; CLK high D=0 10 points; CLK high D=1 conditioned 10 points; CLK high D=0 conditioned 10 points. Written axis: 11 points, linear reading within 0.49 ps of the largest state's fit: 0.01, 0.1589, 0.2513, 0.3279, 0.5, 0.6543, 0.7794, 0.9209, 1.078, 1.254, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.433 | 198.60 | 89.69 | 198.65 | 89.70 | 198.65 | 198.30 | -0.34 |
| 0.015011 | 201.95 | 65.13 | 202.20 | 65.14 | 202.20 | 202.12 | -0.08 |
| 0.59947 | 204.36 | 130.57 | 204.46 | 130.58 | 204.46 | 204.05 | -0.41 |

SET_B low pulse (fall_constraint):

| SET_B transition (ns) | SET_B low clock 0 | SET_B low clock 1 | SET_B low clock 0 conditioned | SET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 126.8 | 75.6 | 127.0 | 76.4 | 127.0 | SET_B low clock 0 conditioned | 225.8 | -98.8 |
| 0.5 | 504.7 | 359.9 | 505.1 | 361.5 | 505.1 | SET_B low clock 0 conditioned | 833.3 | -328.3 |
| 1.5 | 967.3 | 705.9 | 967.7 | 708.5 | 967.7 | SET_B low clock 0 conditioned | 2500.0 | -1532.3 |

Measured axes: SET_B low clock 0 10 points; SET_B low clock 1 11 points; SET_B low clock 0 conditioned 10 points; SET_B low clock 1 conditioned 11 points. Written axis: 18 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.03193, 0.0813, 0.1512, 0.1944, 0.2382, 0.2889, 0.3472, 0.4133, 0.5, 0.593, 0.6825, 0.7826, 0.894, 1.017, 1.151, 1.297, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| SET_B transition | SET_B low clock 0 | SET_B low clock 1 | SET_B low clock 0 conditioned | SET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4074 | 930.65 | 677.30 | 931.08 | 679.81 | 931.08 | 930.73 | -0.35 |
| 0.10702 | 211.99 | 151.06 | 212.20 | 151.77 | 212.20 | 212.43 | +0.23 |
| 0.55502 | 536.35 | 382.62 | 536.74 | 384.26 | 536.74 | 536.31 | -0.43 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -44.5 / -129.8 / +85.3 | -15.3 / -81.6 / +66.3 | -53.2 / -100.8 / +47.6 |
| 0.5 | -133.3 / -268.4 / +135.1 | -102.6 / -217.7 / +115.2 | -141.3 / -236.9 / +95.6 |
| 1.5 | -158.1 / -376.2 / +218.1 | -126.7 / -326.8 / +200.1 | -165.3 / -342.2 / +176.9 |

Measured grid (agrees, 1 rounds of midpoint checks): 6 by 6; CLK 0.01, 0.02659, 0.07071, 0.5, 0.866, 1.5; SET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 12 by 11, bilinear reading within 0.53 ps of the fit; CLK 0.01, 0.06422, 0.1122, 0.1741, 0.2548, 0.3605, 0.5, 0.642, 0.8051, 0.9958, 1.222, 1.5; SET_B 0.01, 0.04363, 0.08998, 0.1553, 0.2449, 0.3571, 0.5, 0.6683, 0.874, 1.137, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | SET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -44.53 | -49.69 | -44.53 | conditioned start |
| 0.01 | 0.5 | -15.32 | -21.80 | -15.32 | conditioned start |
| 0.01 | 1.5 | -53.18 | -62.49 | -53.18 | conditioned start |
| 0.5 | 0.01 | -133.31 | -137.04 | -133.31 | conditioned start |
| 0.5 | 0.5 | -102.57 | -108.07 | -102.57 | conditioned start |
| 0.5 | 1.5 | -141.27 | -149.43 | -141.27 | conditioned start |
| 1.5 | 0.01 | -158.10 | -161.18 | -158.10 | conditioned start |
| 1.5 | 0.5 | -126.69 | -131.61 | -126.69 | conditioned start |
| 1.5 | 1.5 | -165.31 | -172.78 | -165.31 | conditioned start |

Measurement from the conditioned start (6 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 36 points searched in 235 transients (6.5 a point), and 416 transients chosen for this table in all, midpoint checks and references included.
Measurement from the DC start (6 by 6, agrees): 36 points searched in 228 transients (6.3 a point), and 409 transients chosen for this table in all, midpoint checks and references included.

Replay at unseen slews (CLK, SET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | SET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.266 | 0.01391 | -156.92 | -160.07 | -156.92 | -156.88 | +0.04 |
| 0.019706 | 1.2019 | -41.44 | -49.96 | -41.44 | -41.80 | -0.36 |
| 0.057659 | 0.10775 | -46.90 | -51.71 | -46.90 | -47.04 | -0.13 |
| 0.15334 | 0.095659 | -74.74 | -79.15 | -74.74 | -74.48 | +0.26 |

#### removal_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 64.9 / 149.7 / -84.8 | 40.1 / 106.4 / -66.3 | 84.4 / 131.6 / -47.3 |
| 0.5 | 147.5 / 284.6 / -137.1 | 122.3 / 238.8 / -116.5 | 166.6 / 262.8 / -96.2 |
| 1.5 | 171.0 / 391.2 / -220.2 | 145.4 / 345.4 / -200.0 | 189.5 / 365.8 / -176.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.5, 0.658, 0.866, 1.5; SET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 11 by 11, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.06421, 0.1123, 0.1745, 0.2554, 0.3611, 0.5, 0.6826, 0.9006, 1.166, 1.5; SET_B 0.01, 0.03513, 0.07688, 0.1425, 0.2325, 0.3483, 0.5, 0.6659, 0.8693, 1.132, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | SET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 61.95 | 64.88 | 64.88 | DC start |
| 0.01 | 0.5 | 35.62 | 40.11 | 40.11 | DC start |
| 0.01 | 1.5 | 77.81 | 84.35 | 84.35 | DC start |
| 0.5 | 0.01 | 144.80 | 147.53 | 147.53 | DC start |
| 0.5 | 0.5 | 117.90 | 122.32 | 122.32 | DC start |
| 0.5 | 1.5 | 160.15 | 166.62 | 166.62 | DC start |
| 1.5 | 0.01 | 168.43 | 170.97 | 170.97 | DC start |
| 1.5 | 0.5 | 141.34 | 145.44 | 145.44 | DC start |
| 1.5 | 1.5 | 183.09 | 189.50 | 189.50 | DC start |

Measurement from the conditioned start (6 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 36 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 7, agrees): 49 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | SET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3896 | 0.10644 | 152.65 | 155.39 | 155.39 | 155.27 | -0.13 |
| 0.1303 | 1.2254 | 99.67 | 105.65 | 105.65 | 105.77 | +0.12 |
| 0.086849 | 0.71513 | 66.74 | 71.66 | 71.66 | 71.35 | -0.31 |
| 0.075582 | 0.084603 | 70.79 | 73.94 | 73.94 | 73.69 | -0.25 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | SET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +85.3 | -84.8 | -127.8 |
| 0.01 | 0.5 | +66.3 | -66.3 | -127.8 |
| 0.01 | 1.5 | +47.6 | -47.3 | -127.8 |
| 0.5 | 0.01 | +135.1 | -137.1 | -178.7 |
| 0.5 | 0.5 | +115.2 | -116.5 | -178.7 |
| 0.5 | 1.5 | +95.6 | -96.2 | -178.7 |
| 1.5 | 0.01 | +218.1 | -220.2 | -264.4 |
| 1.5 | 0.5 | +200.1 | -200.0 | -264.4 |
| 1.5 | 1.5 | +176.9 | -176.3 | -264.4 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 91.6 | 115.7 | 92.2 | 116.7 | 116.7 | CLK low D=0 conditioned | 196.1 | -79.4 |
| 0.5 | 351.4 | 342.1 | 351.5 | 341.7 | 351.5 | CLK low D=1 conditioned | 833.3 | -481.9 |
| 1.5 | 662.1 | 647.8 | 662.2 | 647.4 | 662.2 | CLK low D=1 conditioned | 2500.0 | -1837.8 |

Measured axes: CLK low D=1 9 points; CLK low D=0 11 points; CLK low D=1 conditioned 9 points; CLK low D=0 conditioned 11 points. Written axis: 18 points, linear reading within 0.51 ps of the largest state's fit: 0.01, 0.03031, 0.04546, 0.06085, 0.07809, 0.1183, 0.156, 0.2021, 0.2578, 0.3223, 0.3982, 0.5, 0.6194, 0.7461, 0.8932, 1.061, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4475 | 647.91 | 633.72 | 647.90 | 633.19 | 647.91 | 647.75 | -0.16 |
| 0.028245 | 97.88 | 116.62 | 98.24 | 117.49 | 117.49 | 117.63 | +0.14 |
| 0.010984 | 91.77 | 115.61 | 92.35 | 116.64 | 116.64 | 116.76 | +0.12 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 226.2 | 75.8 | 226.5 | 75.7 | 226.5 | CLK high D=1 conditioned | 356.5 | -130.1 |
| 0.5 | 219.3 | 153.6 | 219.3 | 153.6 | 219.3 | CLK high D=1 conditioned | 833.3 | -614.0 |
| 1.5 | 246.9 | 143.8 | 247.0 | 143.8 | 247.0 | CLK high D=1 conditioned | 2500.0 | -2253.0 |

Measured axes: CLK high D=1 10 points; CLK high D=0 10 points; CLK high D=1 conditioned 10 points; CLK high D=0 conditioned 10 points. Written axis: 9 points, linear reading within 0.56 ps of the largest state's fit: 0.01, 0.0839, 0.2614, 0.3599, 0.5, 0.7787, 0.9921, 1.212, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.433 | 246.96 | 147.03 | 247.01 | 147.06 | 247.01 | 246.65 | -0.35 |
| 0.015011 | 225.86 | 75.50 | 226.07 | 75.52 | 226.07 | 226.14 | +0.07 |
| 0.59947 | 224.15 | 158.48 | 224.25 | 158.52 | 224.25 | 224.20 | -0.05 |

SET_B low pulse (fall_constraint):

| SET_B transition (ns) | SET_B low clock 0 | SET_B low clock 1 | SET_B low clock 0 conditioned | SET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 148.1 | 163.6 | 148.6 | 166.3 | 166.3 | SET_B low clock 1 conditioned | 225.8 | -59.5 |
| 0.5 | 585.7 | 559.4 | 586.6 | 565.0 | 586.6 | SET_B low clock 0 conditioned | 833.3 | -246.7 |
| 1.5 | 1080.4 | 873.6 | 1081.7 | 883.9 | 1081.7 | SET_B low clock 0 conditioned | 2500.0 | -1418.3 |

Measured axes: SET_B low clock 0 10 points; SET_B low clock 1 11 points; SET_B low clock 0 conditioned 10 points; SET_B low clock 1 conditioned 11 points. Written axis: 19 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.04848, 0.1673, 0.2393, 0.278, 0.3229, 0.3628, 0.3993, 0.4406, 0.5, 0.5841, 0.6624, 0.7482, 0.8426, 0.9459, 1.058, 1.18, 1.312, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| SET_B transition | SET_B low clock 0 | SET_B low clock 1 | SET_B low clock 0 conditioned | SET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4074 | 1042.73 | 851.74 | 1043.88 | 861.87 | 1043.88 | 1043.45 | -0.42 |
| 0.10702 | 242.16 | 254.87 | 242.63 | 257.58 | 257.58 | 257.92 | +0.34 |
| 0.55502 | 621.03 | 585.96 | 621.94 | 591.95 | 621.94 | 621.52 | -0.43 |

## hdll (sky130_fd_sc_hdll__dfstp_2)

### pass-fail

#### recovery_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -75.0 / -143.3 / +68.3 | -46.7 / -96.7 / +50.0 | -70.8 / -98.0 / +27.1 |
| 0.5 | -151.6 / -259.4 / +107.8 | -123.1 / -210.4 / +87.3 | -147.0 / -212.8 / +65.8 |
| 1.5 | -187.0 / -361.9 / +174.9 | -158.7 / -312.9 / +154.2 | -182.0 / -311.7 / +129.7 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5; SET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 10 by 10, bilinear reading within 0.51 ps of the fit; CLK 0.01, 0.09218, 0.1632, 0.245, 0.3539, 0.5, 0.6837, 0.902, 1.167, 1.5; SET_B 0.01, 0.04719, 0.1048, 0.1993, 0.3306, 0.5, 0.6752, 0.8855, 1.149, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | SET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -75.01 | -77.70 | -75.01 | conditioned start |
| 0.01 | 0.5 | -46.69 | -50.65 | -46.69 | conditioned start |
| 0.01 | 1.5 | -70.81 | -76.43 | -70.81 | conditioned start |
| 0.5 | 0.01 | -151.57 | -154.16 | -151.57 | conditioned start |
| 0.5 | 0.5 | -123.13 | -126.99 | -123.13 | conditioned start |
| 0.5 | 1.5 | -147.00 | -152.58 | -147.00 | conditioned start |
| 1.5 | 0.01 | -187.02 | -189.51 | -187.02 | conditioned start |
| 1.5 | 0.5 | -158.70 | -162.28 | -158.70 | conditioned start |
| 1.5 | 1.5 | -182.01 | -187.56 | -182.01 | conditioned start |

Measurement from the conditioned start (6 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 36 points searched in 288 transients (8.0 a point), and 508 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (6 by 6, agrees): 36 points searched in 284 transients (7.9 a point), and 504 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | SET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.2319 | 0.095387 | -170.21 | -172.85 | -170.21 | -169.90 | +0.31 |
| 0.012869 | 1.3103 | -64.38 | -69.72 | -64.38 | -64.76 | -0.38 |
| 0.76121 | 0.2166 | -146.04 | -149.17 | -146.04 | -145.85 | +0.19 |
| 0.10525 | 0.020048 | -97.45 | -100.19 | -97.45 | -97.45 | +0.00 |

#### removal_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 77.8 / 164.4 / -86.6 | 50.7 / 121.5 / -70.7 | 76.5 / 130.0 / -53.5 |
| 0.5 | 154.3 / 276.8 / -122.5 | 127.0 / 232.7 / -105.7 | 152.6 / 240.0 / -87.4 |
| 1.5 | 189.6 / 376.9 / -187.3 | 162.3 / 332.8 / -170.5 | 187.6 / 336.5 / -148.9 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; SET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 10 by 9, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.0883, 0.1603, 0.2424, 0.3521, 0.5, 0.6833, 0.9017, 1.167, 1.5; SET_B 0.01, 0.04387, 0.1016, 0.1964, 0.3278, 0.5, 0.7392, 1.052, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | SET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 75.07 | 77.76 | 77.76 | DC start |
| 0.01 | 0.5 | 46.79 | 50.74 | 50.74 | DC start |
| 0.01 | 1.5 | 70.91 | 76.53 | 76.53 | DC start |
| 0.5 | 0.01 | 151.67 | 154.26 | 154.26 | DC start |
| 0.5 | 0.5 | 123.19 | 127.05 | 127.05 | DC start |
| 0.5 | 1.5 | 147.06 | 152.64 | 152.64 | DC start |
| 1.5 | 0.01 | 187.12 | 189.61 | 189.61 | DC start |
| 1.5 | 0.5 | 158.77 | 162.34 | 162.34 | DC start |
| 1.5 | 1.5 | 182.07 | 187.62 | 187.62 | DC start |

Measurement from the conditioned start (7 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 49 points searched in 33 transients (0.7 a point), and 153 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 7, agrees): 49 points searched in 28 transients (0.6 a point), and 148 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | SET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.2698 | 0.050065 | 176.38 | 178.89 | 178.89 | 178.52 | -0.37 |
| 1.0169 | 1.3876 | 168.58 | 174.07 | 174.07 | 174.00 | -0.06 |
| 0.077293 | 0.24941 | 69.72 | 73.07 | 73.07 | 73.32 | +0.25 |
| 0.28193 | 0.36709 | 103.18 | 106.77 | 106.77 | 106.89 | +0.13 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | SET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +68.3 | -86.6 | -130.2 |
| 0.01 | 0.5 | +50.0 | -70.7 | -130.2 |
| 0.01 | 1.5 | +27.1 | -53.5 | -130.2 |
| 0.5 | 0.01 | +107.8 | -122.5 | -164.7 |
| 0.5 | 0.5 | +87.3 | -105.7 | -164.7 |
| 0.5 | 1.5 | +65.8 | -87.4 | -164.7 |
| 1.5 | 0.01 | +174.9 | -187.3 | -230.6 |
| 1.5 | 0.5 | +154.2 | -170.5 | -230.6 |
| 1.5 | 1.5 | +129.7 | -148.9 | -230.6 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 104.9 | 116.0 | 104.9 | 116.0 | 116.0 | CLK low D=0 | 217.9 | -101.9 |
| 0.5 | 355.5 | 347.0 | 355.4 | 346.5 | 355.5 | CLK low D=1 | 627.0 | -271.5 |
| 1.5 | 690.0 | 675.3 | 689.9 | 674.5 | 690.0 | CLK low D=1 | 1877.0 | -1187.0 |

Measured axes: CLK low D=1 8 points; CLK low D=0 8 points; CLK low D=1 conditioned 8 points; CLK low D=0 conditioned 9 points. Written axis: 16 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.03247, 0.05288, 0.07386, 0.1031, 0.1795, 0.2354, 0.3039, 0.3875, 0.5, 0.6244, 0.7543, 0.9026, 1.069, 1.253, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3426 | 643.98 | 629.84 | 643.76 | 629.15 | 643.98 | 643.70 | -0.28 |
| 0.01186 | 105.07 | 116.07 | 105.14 | 116.07 | 116.07 | 116.23 | +0.16 |
| 0.010796 | 104.95 | 116.04 | 105.02 | 116.04 | 116.04 | 116.09 | +0.04 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 226.2 | 72.1 | 226.5 | 72.1 | 226.5 | CLK high D=1 conditioned | 154.2 | +72.3 |
| 0.5 | 198.5 | 134.0 | 198.6 | 134.0 | 198.6 | CLK high D=1 conditioned | 627.0 | -428.4 |
| 1.5 | 201.5 | 110.6 | 201.5 | 110.6 | 201.5 | CLK high D=1 conditioned | 1877.0 | -1675.5 |

Measured axes: CLK high D=1 10 points; CLK high D=0 10 points; CLK high D=1 conditioned 10 points; CLK high D=0 conditioned 10 points. Written axis: 10 points, linear reading within 0.55 ps of the largest state's fit: 0.01, 0.1338, 0.2912, 0.3876, 0.5, 0.7063, 0.8826, 1.05, 1.238, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4035 | 204.14 | 115.95 | 204.23 | 115.95 | 204.23 | 203.73 | -0.50 |
| 0.01573 | 225.96 | 72.07 | 226.28 | 72.07 | 226.28 | 226.07 | -0.21 |
| 0.32246 | 201.85 | 123.41 | 202.07 | 123.42 | 202.07 | 202.46 | +0.39 |

SET_B low pulse (fall_constraint):

| SET_B transition (ns) | SET_B low clock 0 | SET_B low clock 1 | SET_B low clock 0 conditioned | SET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 138.6 | 81.1 | 138.9 | 81.9 | 138.9 | SET_B low clock 0 conditioned | 244.3 | -105.4 |
| 0.5 | 462.2 | 334.1 | 462.5 | 335.3 | 462.5 | SET_B low clock 0 conditioned | 627.0 | -164.5 |
| 1.5 | 901.5 | 656.3 | 902.1 | 658.6 | 902.1 | SET_B low clock 0 conditioned | 1877.0 | -974.9 |

Measured axes: SET_B low clock 0 12 points; SET_B low clock 1 11 points; SET_B low clock 0 conditioned 12 points; SET_B low clock 1 conditioned 11 points. Written axis: 17 points, linear reading within 0.50 ps of the largest state's fit: 0.01, 0.03084, 0.06464, 0.1407, 0.2377, 0.2956, 0.351, 0.4156, 0.5, 0.5944, 0.6853, 0.7853, 0.8946, 1.015, 1.149, 1.295, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| SET_B transition | SET_B low clock 0 | SET_B low clock 1 | SET_B low clock 0 conditioned | SET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3996 | 863.81 | 627.85 | 864.34 | 630.06 | 864.34 | 863.84 | -0.50 |
| 0.262 | 314.28 | 228.32 | 314.58 | 229.24 | 314.58 | 314.15 | -0.43 |
| 0.018904 | 143.10 | 83.58 | 143.35 | 84.40 | 143.35 | 143.80 | +0.45 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -57.2 / -143.3 / +86.1 | -26.9 / -96.7 / +69.9 | -46.7 / -98.0 / +51.2 |
| 0.5 | -139.2 / -259.4 / +120.2 | -107.5 / -210.4 / +102.9 | -127.8 / -212.8 / +85.1 |
| 1.5 | -176.6 / -361.9 / +185.3 | -144.4 / -312.9 / +168.5 | -164.3 / -311.7 / +147.4 |

Measured grid (agrees, 1 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; SET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 10 by 10, bilinear reading within 0.54 ps of the fit; CLK 0.01, 0.09674, 0.1671, 0.2478, 0.3553, 0.5, 0.6829, 0.9007, 1.166, 1.5; SET_B 0.01, 0.04874, 0.1123, 0.2091, 0.3366, 0.5, 0.6766, 0.8882, 1.152, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | SET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -57.19 | -62.01 | -57.19 | conditioned start |
| 0.01 | 0.5 | -26.87 | -32.53 | -26.87 | conditioned start |
| 0.01 | 1.5 | -46.73 | -54.60 | -46.73 | conditioned start |
| 0.5 | 0.01 | -139.19 | -142.85 | -139.19 | conditioned start |
| 0.5 | 0.5 | -107.51 | -112.48 | -107.51 | conditioned start |
| 0.5 | 1.5 | -127.76 | -134.77 | -127.76 | conditioned start |
| 1.5 | 0.01 | -176.59 | -179.61 | -176.59 | conditioned start |
| 1.5 | 0.5 | -144.43 | -148.71 | -144.43 | conditioned start |
| 1.5 | 1.5 | -164.32 | -170.79 | -164.32 | conditioned start |

Measurement from the conditioned start (7 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 49 points searched in 298 transients (6.1 a point), and 561 transients chosen for this table in all, midpoint checks and references included.
Measurement from the DC start (6 by 6, agrees): 36 points searched in 223 transients (6.2 a point), and 406 transients chosen for this table in all, midpoint checks and references included.

Replay at unseen slews (CLK, SET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | SET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3675 | 0.019417 | -172.69 | -175.75 | -172.69 | -172.49 | +0.20 |
| 0.58157 | 1.4246 | -131.14 | -137.98 | -131.14 | -130.89 | +0.26 |
| 1.4016 | 0.70741 | -143.10 | -148.05 | -143.10 | -142.74 | +0.36 |
| 0.021843 | 0.019893 | -58.46 | -63.18 | -58.46 | -58.80 | -0.34 |

#### removal_rising of SET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by SET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 77.8 / 164.4 / -86.6 | 50.7 / 121.5 / -70.7 | 76.5 / 130.0 / -53.5 |
| 0.5 | 154.3 / 276.8 / -122.5 | 127.0 / 232.7 / -105.7 | 152.6 / 240.0 / -87.4 |
| 1.5 | 189.6 / 376.9 / -187.3 | 162.3 / 332.8 / -170.5 | 187.6 / 336.5 / -148.9 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; SET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 10 by 9, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.0883, 0.1603, 0.2424, 0.3521, 0.5, 0.6833, 0.9017, 1.167, 1.5; SET_B 0.01, 0.04387, 0.1016, 0.1964, 0.3278, 0.5, 0.7392, 1.052, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | SET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 75.07 | 77.76 | 77.76 | DC start |
| 0.01 | 0.5 | 46.79 | 50.74 | 50.74 | DC start |
| 0.01 | 1.5 | 70.91 | 76.53 | 76.53 | DC start |
| 0.5 | 0.01 | 151.67 | 154.26 | 154.26 | DC start |
| 0.5 | 0.5 | 123.19 | 127.05 | 127.05 | DC start |
| 0.5 | 1.5 | 147.06 | 152.64 | 152.64 | DC start |
| 1.5 | 0.01 | 187.12 | 189.61 | 189.61 | DC start |
| 1.5 | 0.5 | 158.77 | 162.34 | 162.34 | DC start |
| 1.5 | 1.5 | 182.07 | 187.62 | 187.62 | DC start |

Measurement from the conditioned start (7 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 49 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 7, agrees): 49 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, SET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | SET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.2958 | 0.53148 | 155.91 | 159.71 | 159.71 | 159.34 | -0.37 |
| 1.0941 | 1.0921 | 160.74 | 165.81 | 165.81 | 165.62 | -0.19 |
| 0.16752 | 0.014288 | 111.84 | 114.49 | 114.49 | 114.43 | -0.06 |
| 0.046526 | 0.17707 | 65.14 | 68.22 | 68.22 | 68.47 | +0.25 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | SET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +86.1 | -86.6 | -130.2 |
| 0.01 | 0.5 | +69.9 | -70.7 | -130.2 |
| 0.01 | 1.5 | +51.2 | -53.5 | -130.2 |
| 0.5 | 0.01 | +120.2 | -122.5 | -164.7 |
| 0.5 | 0.5 | +102.9 | -105.7 | -164.7 |
| 0.5 | 1.5 | +85.1 | -87.4 | -164.7 |
| 1.5 | 0.01 | +185.3 | -187.3 | -230.6 |
| 1.5 | 0.5 | +168.5 | -170.5 | -230.6 |
| 1.5 | 1.5 | +147.4 | -148.9 | -230.6 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 107.1 | 131.2 | 107.7 | 132.1 | 132.1 | CLK low D=0 conditioned | 217.9 | -85.8 |
| 0.5 | 355.9 | 347.6 | 355.9 | 347.2 | 355.9 | CLK low D=1 | 627.0 | -271.1 |
| 1.5 | 690.2 | 675.5 | 690.1 | 674.7 | 690.2 | CLK low D=1 | 1877.0 | -1186.8 |

Measured axes: CLK low D=1 8 points; CLK low D=0 8 points; CLK low D=1 conditioned 8 points; CLK low D=0 conditioned 9 points. Written axis: 17 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.03684, 0.059, 0.08165, 0.1079, 0.154, 0.2002, 0.2455, 0.3062, 0.3936, 0.5, 0.6247, 0.7548, 0.9031, 1.069, 1.253, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3426 | 644.17 | 630.09 | 644.01 | 629.40 | 644.17 | 643.95 | -0.22 |
| 0.01186 | 107.33 | 131.11 | 107.86 | 132.01 | 132.01 | 132.17 | +0.15 |
| 0.010796 | 107.22 | 131.11 | 107.76 | 132.08 | 132.08 | 132.12 | +0.04 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 257.2 | 83.6 | 257.5 | 83.5 | 257.5 | CLK high D=1 conditioned | 154.2 | +103.3 |
| 0.5 | 224.9 | 154.1 | 225.0 | 154.1 | 225.0 | CLK high D=1 conditioned | 627.0 | -402.0 |
| 1.5 | 241.0 | 171.4 | 241.1 | 171.4 | 241.1 | CLK high D=1 conditioned | 1877.0 | -1635.9 |

Measured axes: CLK high D=1 10 points; CLK high D=0 10 points; CLK high D=1 conditioned 10 points; CLK high D=0 conditioned 10 points. Written axis: 9 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.07889, 0.2952, 0.4046, 0.5, 0.6293, 0.8529, 1.189, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4035 | 240.39 | 173.56 | 240.50 | 173.55 | 240.50 | 240.03 | -0.47 |
| 0.01573 | 256.72 | 83.30 | 257.03 | 83.24 | 257.03 | 256.95 | -0.07 |
| 0.32246 | 233.17 | 133.56 | 233.41 | 133.58 | 233.41 | 233.59 | +0.17 |

SET_B low pulse (fall_constraint):

| SET_B transition (ns) | SET_B low clock 0 | SET_B low clock 1 | SET_B low clock 0 conditioned | SET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 161.9 | 177.9 | 162.6 | 180.8 | 180.8 | SET_B low clock 1 conditioned | 244.3 | -63.5 |
| 0.5 | 536.2 | 529.7 | 537.1 | 534.0 | 537.1 | SET_B low clock 0 conditioned | 627.0 | -89.9 |
| 1.5 | 1023.3 | 888.2 | 1024.5 | 897.4 | 1024.5 | SET_B low clock 0 conditioned | 1877.0 | -852.5 |

Measured axes: SET_B low clock 0 12 points; SET_B low clock 1 11 points; SET_B low clock 0 conditioned 12 points; SET_B low clock 1 conditioned 11 points. Written axis: 16 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.05402, 0.134, 0.3323, 0.3913, 0.4512, 0.5, 0.5772, 0.6497, 0.7318, 0.8257, 0.932, 1.048, 1.173, 1.308, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| SET_B transition | SET_B low clock 0 | SET_B low clock 1 | SET_B low clock 0 conditioned | SET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3996 | 982.99 | 862.68 | 984.18 | 871.57 | 984.18 | 983.65 | -0.53 |
| 0.262 | 355.76 | 364.44 | 356.33 | 367.46 | 367.46 | 367.24 | -0.22 |
| 0.018904 | 168.23 | 183.87 | 168.92 | 186.80 | 186.80 | 187.01 | +0.21 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.59 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.38 ps.
Worst replay error of the written pulse-width tables: 0.53 ps.
