# dlrtp_1 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit d7afc34 from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (replay of 2026-12-21 03:10 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Under pass-fail, recovery and removal are one boundary seen from its two sides, so the pass-fail library states recovery = -removal and has no window between them. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dlrtp_1)

### pass-fail

#### recovery_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -27.2 / -38.3 / +11.1 | 12.3 / 14.8 / -2.5 | -10.1 / 4.2 / -14.3 |
| 0.5 | -183.0 / -203.7 / +20.7 | -147.1 / -154.3 / +7.2 | -169.2 / -164.8 / -4.4 |
| 1.5 | -356.2 / -372.5 / +16.4 | -322.6 / -328.0 / +5.4 | -346.0 / -343.5 / -2.6 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; GATE 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 13, bilinear reading within 0.56 ps of the fit; GATE 0.01, 0.04166, 0.1059, 0.1532, 0.201, 0.2568, 0.3241, 0.4046, 0.5, 0.6125, 0.7454, 0.8997, 1.076, 1.274, 1.5; RESET_B 0.01, 0.03672, 0.07374, 0.1234, 0.1895, 0.2728, 0.3745, 0.5, 0.6345, 0.7925, 0.9807, 1.209, 1.5.
Measurement: 49 points searched in 346 transients (7.1 a point), and 665 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps:

| GATE transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3142 | 1.0334 | -301.82 | -302.07 | -0.25 |
| 1.0256 | 1.2631 | -261.94 | -262.13 | -0.19 |
| 0.11179 | 0.16204 | -46.70 | -46.58 | +0.13 |
| 0.42369 | 0.25238 | -135.95 | -136.02 | -0.06 |

#### removal_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 27.2 / 52.0 / -24.8 | -12.2 / 0.2 / -12.4 | 10.2 / 9.5 / +0.6 |
| 0.5 | 183.1 / 222.3 / -39.2 | 147.1 / 171.7 / -24.5 | 169.2 / 181.0 / -11.8 |
| 1.5 | 356.3 / 402.2 / -45.9 | 322.6 / 352.7 / -30.1 | 346.1 / 363.3 / -17.2 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 6; GATE 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 13, bilinear reading within 0.56 ps of the fit; GATE 0.01, 0.04098, 0.1046, 0.1522, 0.2002, 0.2561, 0.3236, 0.4044, 0.5, 0.6125, 0.7456, 0.8999, 1.076, 1.274, 1.5; RESET_B 0.01, 0.03827, 0.07561, 0.1254, 0.1914, 0.2746, 0.3757, 0.5, 0.634, 0.7916, 0.9798, 1.209, 1.5.
Measurement: 42 points searched in 2 transients (0.0 a point), and 29 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps:

| GATE transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4392 | 0.062441 | 335.93 | 336.05 | +0.12 |
| 0.048198 | 1.4272 | 23.51 | 23.76 | +0.25 |
| 0.20808 | 0.013192 | 105.65 | 105.84 | +0.19 |
| 0.2097 | 0.033533 | 101.06 | 101.12 | +0.06 |

Each constraint offset beside the clock-to-Q offset at the same GATE transition and the lowest load (0.0005 pF), all own minus kit in ps:

| GATE transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +11.1 | -24.8 | -78.6 |
| 0.01 | 0.5 | -2.5 | -12.4 | -78.6 |
| 0.01 | 1.5 | -14.3 | +0.6 | -78.6 |
| 0.5 | 0.01 | +20.7 | -39.2 | -123.2 |
| 0.5 | 0.5 | +7.2 | -24.5 | -123.2 |
| 0.5 | 1.5 | -4.4 | -11.8 | -123.2 |
| 1.5 | 0.01 | +16.4 | -45.9 | -192.1 |
| 1.5 | 0.5 | +5.4 | -30.1 | -192.1 |
| 1.5 | 1.5 | -2.6 | -17.2 | -192.1 |

#### min_pulse_width (pass-fail)

GATE high pulse (rise_constraint):

| GATE transition (ns) | GATE high D=1 | GATE high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 127.8 | 47.1 | 127.8 | 181.9 | -54.0 |
| 0.5 | 153.4 | 96.1 | 153.4 | 833.3 | -679.9 |
| 1.5 | 125.3 | 28.0 | 125.3 | 2500.0 | -2374.7 |

Measured axes: GATE high D=1 9 points; GATE high D=0 10 points. Written axis: 12 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.07929, 0.1224, 0.1751, 0.2869, 0.3792, 0.5, 0.6445, 0.7963, 0.9749, 1.189, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| GATE transition | GATE high D=1 | GATE high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4259 | 130.01 | 35.14 | 130.01 | 129.49 | -0.52 |
| 1.0509 | 149.22 | 67.42 | 149.22 | 148.70 | -0.52 |
| 0.04067 | 125.05 | 55.54 | 125.05 | 125.56 | +0.51 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 72.6 | 58.9 | 72.6 | 109.4 | -36.8 |
| 0.5 | 354.4 | 337.3 | 354.4 | 833.3 | -478.9 |
| 1.5 | 685.1 | 665.6 | 685.1 | 2500.0 | -1814.9 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 9 points. Written axis: 16 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.0268, 0.05935, 0.1065, 0.1416, 0.1865, 0.2434, 0.3118, 0.3929, 0.5, 0.6195, 0.7463, 0.8937, 1.061, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.2997 | 626.26 | 606.66 | 626.26 | 626.22 | -0.04 |
| 0.067401 | 116.86 | 107.21 | 116.86 | 116.71 | -0.16 |
| 0.035998 | 90.43 | 79.14 | 90.43 | 90.93 | +0.49 |

### clock-to-Q pushout, fraction 0.10

#### recovery_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -17.7 / -38.3 / +20.6 | 21.9 / 14.8 / +7.1 | -0.0 / 4.2 / -4.3 |
| 0.5 | -162.8 / -203.7 / +40.9 | -134.2 / -154.3 / +20.0 | -156.8 / -164.8 / +8.0 |
| 1.5 | -318.1 / -372.5 / +54.5 | -304.4 / -328.0 / +23.6 | -329.3 / -343.5 / +14.1 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 6; GATE 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 13, bilinear reading within 0.57 ps of the fit; GATE 0.01, 0.04322, 0.09966, 0.1464, 0.1948, 0.2511, 0.3195, 0.4019, 0.5, 0.6125, 0.7458, 0.9002, 1.076, 1.274, 1.5; RESET_B 0.01, 0.0366, 0.07524, 0.1253, 0.187, 0.2653, 0.3672, 0.5, 0.6332, 0.7902, 0.9785, 1.208, 1.5.
Measurement: 42 points searched in 214 transients (5.1 a point), and 628 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps:

| GATE transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3164 | 0.14433 | -281.54 | -281.70 | -0.16 |
| 0.16029 | 1.2577 | -54.81 | -54.63 | +0.18 |
| 0.059699 | 0.17543 | -11.77 | -11.83 | -0.07 |
| 0.061244 | 0.022224 | -36.05 | -36.06 | -0.01 |

#### removal_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 27.5 / 52.0 / -24.5 | -11.7 / 0.2 / -11.9 | 11.2 / 9.5 / +1.6 |
| 0.5 | 183.5 / 222.3 / -38.8 | 147.9 / 171.7 / -23.8 | 170.4 / 181.0 / -10.6 |
| 1.5 | 356.8 / 402.2 / -45.4 | 323.5 / 352.7 / -29.3 | 347.4 / 363.3 / -15.9 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 6; GATE 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 13, bilinear reading within 0.53 ps of the fit; GATE 0.01, 0.04134, 0.1062, 0.1536, 0.2014, 0.2572, 0.3245, 0.405, 0.5, 0.6121, 0.7447, 0.8988, 1.075, 1.274, 1.5; RESET_B 0.01, 0.03812, 0.07527, 0.1248, 0.1907, 0.2739, 0.3751, 0.5, 0.635, 0.7935, 0.9816, 1.21, 1.5.
Measurement: 42 points searched in 114 transients (2.7 a point), and 295 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps:

| GATE transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3323 | 0.013488 | 330.59 | 330.83 | +0.23 |
| 0.039376 | 1.2624 | 14.43 | 14.74 | +0.30 |
| 0.0171 | 0.033366 | 23.98 | 24.39 | +0.40 |
| 0.021487 | 0.4036 | -5.55 | -5.05 | +0.50 |

Each constraint offset beside the clock-to-Q offset at the same GATE transition and the lowest load (0.0005 pF), all own minus kit in ps:

| GATE transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +20.6 | -24.5 | -78.6 |
| 0.01 | 0.5 | +7.1 | -11.9 | -78.6 |
| 0.01 | 1.5 | -4.3 | +1.6 | -78.6 |
| 0.5 | 0.01 | +40.9 | -38.8 | -123.2 |
| 0.5 | 0.5 | +20.0 | -23.8 | -123.2 |
| 0.5 | 1.5 | +8.0 | -10.6 | -123.2 |
| 1.5 | 0.01 | +54.5 | -45.4 | -192.1 |
| 1.5 | 0.5 | +23.6 | -29.3 | -192.1 |
| 1.5 | 1.5 | +14.1 | -15.9 | -192.1 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

GATE high pulse (rise_constraint):

| GATE transition (ns) | GATE high D=1 | GATE high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 132.3 | 54.3 | 132.3 | 181.9 | -49.6 |
| 0.5 | 168.5 | 118.1 | 168.5 | 833.3 | -664.8 |
| 1.5 | 188.3 | 80.6 | 188.3 | 2500.0 | -2311.7 |

Measured axes: GATE high D=1 9 points; GATE high D=0 10 points. Written axis: 12 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.07195, 0.1157, 0.1638, 0.2372, 0.371, 0.5, 0.6502, 0.8064, 0.9872, 1.2, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| GATE transition | GATE high D=1 | GATE high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4259 | 189.61 | 85.66 | 189.61 | 189.06 | -0.55 |
| 1.0509 | 191.17 | 107.31 | 191.17 | 190.61 | -0.56 |
| 0.04067 | 129.19 | 58.69 | 129.19 | 129.70 | +0.51 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 72.6 | 58.9 | 72.6 | 109.4 | -36.8 |
| 0.5 | 354.4 | 347.4 | 354.4 | 833.3 | -478.9 |
| 1.5 | 685.1 | 665.6 | 685.1 | 2500.0 | -1814.9 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 9 points. Written axis: 16 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.0268, 0.05935, 0.1065, 0.1416, 0.1865, 0.2434, 0.3118, 0.3929, 0.5, 0.6195, 0.7463, 0.8937, 1.061, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.2997 | 626.26 | 608.58 | 626.26 | 626.22 | -0.04 |
| 0.067401 | 116.86 | 110.15 | 116.86 | 116.71 | -0.16 |
| 0.035998 | 90.43 | 79.14 | 90.43 | 90.93 | +0.49 |

## hdll (sky130_fd_sc_hdll__dlrtp_1)

### pass-fail

#### recovery_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.75 | 1.5 |
|---|---|---|---|
| 0.01 | -38.9 / -55.4 / +16.4 | 2.2 / -1.3 / +3.5 | -9.0 / -5.4 / -3.5 |
| 0.75 | -247.3 / -273.0 / +25.7 | -209.6 / -221.4 / +11.8 | -220.5 / -226.7 / +6.1 |
| 1.5 | -384.3 / -395.9 / +11.6 | -348.2 / -349.1 / +0.9 | -360.0 / -354.3 / -5.7 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; GATE 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5; RESET_B 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5.
Written grid: 14 by 13, bilinear reading within 0.57 ps of the fit; GATE 0.01, 0.03549, 0.09338, 0.1779, 0.2461, 0.3204, 0.4077, 0.5081, 0.622, 0.75, 0.9009, 1.076, 1.274, 1.5; RESET_B 0.01, 0.04245, 0.08591, 0.1445, 0.2228, 0.3236, 0.4412, 0.5807, 0.75, 0.905, 1.078, 1.273, 1.5.
Measurement: 36 points searched in 323 transients (9.0 a point), and 556 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps:

| GATE transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3155 | 0.01106 | -353.15 | -353.09 | +0.06 |
| 0.33391 | 1.4288 | -116.54 | -116.36 | +0.19 |
| 0.013477 | 0.10501 | -23.97 | -24.22 | -0.25 |
| 0.33273 | 0.01645 | -145.39 | -145.39 | -0.00 |

#### removal_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.75 | 1.5 |
|---|---|---|---|
| 0.01 | 39.0 / 69.1 / -30.1 | -2.1 / 16.3 / -18.4 | 9.1 / 19.2 / -10.1 |
| 0.75 | 247.4 / 292.7 / -45.3 | 209.7 / 241.3 / -31.6 | 220.6 / 245.3 / -24.7 |
| 1.5 | 384.4 / 424.3 / -39.9 | 348.3 / 372.7 / -24.4 | 360.0 / 376.8 / -16.7 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; GATE 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5; RESET_B 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5.
Written grid: 14 by 13, bilinear reading within 0.57 ps of the fit; GATE 0.01, 0.03545, 0.09195, 0.1775, 0.2458, 0.3201, 0.4074, 0.5079, 0.6219, 0.75, 0.9009, 1.076, 1.274, 1.5; RESET_B 0.01, 0.04236, 0.08574, 0.1443, 0.2225, 0.323, 0.4406, 0.5803, 0.75, 0.905, 1.078, 1.273, 1.5.
Measurement: 36 points searched in 0 transients (0.0 a point), and 35 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps:

| GATE transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3237 | 0.047423 | 347.61 | 347.61 | -0.00 |
| 0.014882 | 1.32 | 6.07 | 6.26 | +0.19 |
| 0.024549 | 0.030675 | 38.81 | 39.00 | +0.19 |
| 0.53012 | 0.095048 | 184.10 | 183.92 | -0.19 |

Each constraint offset beside the clock-to-Q offset at the same GATE transition and the lowest load (0.0005 pF), all own minus kit in ps:

| GATE transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +16.4 | -30.1 | -69.7 |
| 0.01 | 0.75 | +3.5 | -18.4 | -69.7 |
| 0.01 | 1.5 | -3.5 | -10.1 | -69.7 |
| 0.75 | 0.01 | +25.7 | -45.3 | -125.6 |
| 0.75 | 0.75 | +11.8 | -31.6 | -125.6 |
| 0.75 | 1.5 | +6.1 | -24.7 | -125.6 |
| 1.5 | 0.01 | +11.6 | -39.9 | -166.6 |
| 1.5 | 0.75 | +0.9 | -24.4 | -166.6 |
| 1.5 | 1.5 | -5.7 | -16.7 | -166.6 |

#### min_pulse_width (pass-fail)

GATE high pulse (rise_constraint):

| GATE transition (ns) | GATE high D=1 | GATE high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 141.1 | 49.4 | 141.1 | 103.6 | +37.5 |
| 0.75 | 154.7 | 97.2 | 154.7 | 939.5 | -784.8 |
| 1.5 | 133.8 | 54.1 | 133.8 | 1877.0 | -1743.2 |

Measured axes: GATE high D=1 9 points; GATE high D=0 9 points. Written axis: 12 points, linear reading within 0.56 ps of the largest state's fit: 0.01, 0.09134, 0.1515, 0.2119, 0.2916, 0.4482, 0.5758, 0.75, 0.9085, 1.067, 1.247, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| GATE transition | GATE high D=1 | GATE high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4541 | 136.07 | 57.47 | 136.07 | 135.85 | -0.22 |
| 0.031773 | 139.58 | 51.47 | 139.58 | 139.21 | -0.38 |
| 1.3198 | 142.18 | 67.23 | 142.18 | 141.85 | -0.33 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 80.9 | 64.6 | 80.9 | 120.1 | -39.2 |
| 0.75 | 446.4 | 424.7 | 446.4 | 939.5 | -493.1 |
| 1.5 | 687.8 | 661.1 | 687.8 | 1877.0 | -1189.2 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 9 points. Written axis: 15 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.03203, 0.06337, 0.1269, 0.1763, 0.2331, 0.3013, 0.3839, 0.4823, 0.5971, 0.75, 0.9065, 1.068, 1.251, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3092 | 630.90 | 605.21 | 630.90 | 630.58 | -0.32 |
| 0.15392 | 173.43 | 161.22 | 173.43 | 172.97 | -0.46 |
| 0.010448 | 81.12 | 64.80 | 81.12 | 81.16 | +0.04 |

### clock-to-Q pushout, fraction 0.10

#### recovery_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.75 | 1.5 |
|---|---|---|---|
| 0.01 | -27.9 / -55.4 / +27.5 | 13.8 / -1.3 / +15.2 | 2.5 / -5.4 / +8.0 |
| 0.75 | -225.1 / -273.0 / +47.9 | -194.1 / -221.4 / +27.3 | -206.0 / -226.7 / +20.7 |
| 1.5 | -350.6 / -395.9 / +45.2 | -329.0 / -349.1 / +20.2 | -342.2 / -354.3 / +12.1 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; GATE 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5; RESET_B 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5.
Written grid: 14 by 12, bilinear reading within 0.60 ps of the fit; GATE 0.01, 0.036, 0.0988, 0.1742, 0.241, 0.3141, 0.4011, 0.5026, 0.6187, 0.75, 0.9005, 1.075, 1.273, 1.5; RESET_B 0.01, 0.04106, 0.08621, 0.1459, 0.22, 0.3126, 0.4272, 0.5698, 0.75, 0.9592, 1.203, 1.5.
Measurement: 36 points searched in 210 transients (5.8 a point), and 563 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps:

| GATE transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3222 | 0.021733 | -321.13 | -321.29 | -0.16 |
| 0.92883 | 1.3985 | -239.41 | -239.46 | -0.05 |
| 0.014927 | 0.20243 | -2.72 | -2.95 | -0.22 |
| 0.071424 | 0.037631 | -42.55 | -42.57 | -0.03 |

#### removal_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.75 | 1.5 |
|---|---|---|---|
| 0.01 | 39.1 / 69.1 / -30.0 | -1.8 / 16.3 / -18.2 | 9.4 / 19.2 / -9.7 |
| 0.75 | 247.6 / 292.7 / -45.1 | 210.0 / 241.3 / -31.3 | 221.1 / 245.3 / -24.3 |
| 1.5 | 384.5 / 424.3 / -39.7 | 348.6 / 372.7 / -24.1 | 360.6 / 376.8 / -16.2 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; GATE 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5; RESET_B 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5.
Written grid: 14 by 13, bilinear reading within 0.57 ps of the fit; GATE 0.01, 0.03562, 0.09311, 0.1781, 0.2465, 0.3209, 0.408, 0.5083, 0.6221, 0.75, 0.9001, 1.074, 1.272, 1.5; RESET_B 0.01, 0.04294, 0.0868, 0.1455, 0.2238, 0.3245, 0.4416, 0.5808, 0.75, 0.9054, 1.079, 1.273, 1.5.
Measurement: 36 points searched in 95 transients (2.6 a point), and 197 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps:

| GATE transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4386 | 0.041051 | 368.20 | 368.11 | -0.09 |
| 0.14305 | 1.4324 | 54.36 | 54.66 | +0.31 |
| 0.02725 | 0.34726 | 11.03 | 10.97 | -0.06 |
| 0.014259 | 0.026688 | 36.52 | 36.91 | +0.39 |

Each constraint offset beside the clock-to-Q offset at the same GATE transition and the lowest load (0.0005 pF), all own minus kit in ps:

| GATE transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +27.5 | -30.0 | -69.7 |
| 0.01 | 0.75 | +15.2 | -18.2 | -69.7 |
| 0.01 | 1.5 | +8.0 | -9.7 | -69.7 |
| 0.75 | 0.01 | +47.9 | -45.1 | -125.6 |
| 0.75 | 0.75 | +27.3 | -31.3 | -125.6 |
| 0.75 | 1.5 | +20.7 | -24.3 | -125.6 |
| 1.5 | 0.01 | +45.2 | -39.7 | -166.6 |
| 1.5 | 0.75 | +20.2 | -24.1 | -166.6 |
| 1.5 | 1.5 | +12.1 | -16.2 | -166.6 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

GATE high pulse (rise_constraint):

| GATE transition (ns) | GATE high D=1 | GATE high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 147.5 | 57.4 | 147.5 | 103.6 | +43.8 |
| 0.75 | 175.4 | 128.6 | 175.4 | 939.5 | -764.1 |
| 1.5 | 187.6 | 109.7 | 187.6 | 1877.0 | -1689.4 |

Measured axes: GATE high D=1 9 points; GATE high D=0 9 points. Written axis: 12 points, linear reading within 0.53 ps of the largest state's fit: 0.01, 0.08528, 0.1463, 0.2038, 0.2674, 0.4173, 0.5685, 0.75, 0.911, 1.071, 1.251, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| GATE transition | GATE high D=1 | GATE high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4541 | 187.85 | 111.79 | 187.85 | 187.64 | -0.22 |
| 0.031773 | 145.71 | 57.37 | 145.71 | 145.36 | -0.34 |
| 1.3198 | 188.06 | 117.57 | 188.06 | 187.72 | -0.34 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 80.9 | 64.6 | 80.9 | 120.1 | -39.2 |
| 0.75 | 446.4 | 440.5 | 446.4 | 939.5 | -493.1 |
| 1.5 | 687.8 | 672.8 | 687.8 | 1877.0 | -1189.2 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 9 points. Written axis: 15 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.03203, 0.06337, 0.1269, 0.1763, 0.2331, 0.3013, 0.3839, 0.4823, 0.5971, 0.75, 0.9065, 1.068, 1.251, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3092 | 630.90 | 618.17 | 630.90 | 630.58 | -0.32 |
| 0.15392 | 173.43 | 170.09 | 173.43 | 172.97 | -0.46 |
| 0.010448 | 81.12 | 64.80 | 81.12 | 81.16 | +0.04 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.60 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.50 ps.
Worst replay error of the written pulse-width tables: 0.56 ps.
