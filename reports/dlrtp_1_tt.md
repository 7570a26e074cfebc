# dlrtp_1 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit a6a78ed from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (the replay files last written 2026-12-23 07:54 UTC, 2026-12-23 09:10 UTC, 2026-12-23 09:25 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Every table is measured from two starts: the DC operating point with the asynchronous pin asserted, and the state that one clock cycle under the asserted pin leaves, whose floating stack nodes hold charge. The library takes the worse of the two at every point. Under pass-fail each start has one boundary seen from its two sides, so the window between the written recovery and removal is the distance between the starts' boundaries. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference, taken from the DC start, and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dlrtp_1)

### pass-fail

#### recovery_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -26.7 / -38.3 / +11.5 | 13.6 / 14.8 / -1.2 | -6.9 / 4.2 / -11.1 |
| 0.5 | -182.4 / -203.7 / +21.3 | -145.8 / -154.3 / +8.5 | -166.4 / -164.8 / -1.6 |
| 1.5 | -355.2 / -372.5 / +17.4 | -320.9 / -328.0 / +7.1 | -343.0 / -343.5 / +0.4 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; GATE 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 13, bilinear reading within 0.56 ps of the fit; GATE 0.01, 0.04236, 0.1064, 0.1536, 0.2014, 0.2572, 0.3245, 0.4049, 0.5, 0.6122, 0.7449, 0.899, 1.075, 1.274, 1.5; RESET_B 0.01, 0.03549, 0.07215, 0.1218, 0.188, 0.2714, 0.3735, 0.5, 0.6346, 0.7928, 0.9812, 1.21, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| GATE transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -26.73 | -27.16 | -26.73 | conditioned start |
| 0.01 | 0.5 | 13.60 | 12.29 | 13.60 | conditioned start |
| 0.01 | 1.5 | -6.91 | -10.07 | -6.91 | conditioned start |
| 0.5 | 0.01 | -182.40 | -183.02 | -182.40 | conditioned start |
| 0.5 | 0.5 | -145.75 | -147.07 | -145.75 | conditioned start |
| 0.5 | 1.5 | -166.45 | -169.18 | -166.45 | conditioned start |
| 1.5 | 0.01 | -355.15 | -356.16 | -355.15 | conditioned start |
| 1.5 | 0.5 | -320.88 | -322.59 | -320.88 | conditioned start |
| 1.5 | 1.5 | -343.01 | -346.01 | -343.01 | conditioned start |

Measurement from the conditioned start (7 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 49 points searched in 346 transients (7.1 a point), and 662 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 7, agrees): 49 points searched in 346 transients (7.1 a point), and 665 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| GATE transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.374 | 0.056094 | -326.16 | -327.18 | -326.16 | -326.22 | -0.06 |
| 0.075876 | 1.3937 | -31.68 | -34.67 | -31.68 | -31.80 | -0.13 |
| 1.0334 | 1.0256 | -253.75 | -256.08 | -253.75 | -253.94 | -0.19 |
| 0.019457 | 0.027596 | -25.57 | -26.01 | -25.57 | -26.01 | -0.44 |

#### removal_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 27.2 / 52.0 / -24.8 | -12.2 / 0.2 / -12.4 | 10.2 / 9.5 / +0.6 |
| 0.5 | 183.1 / 222.3 / -39.2 | 147.1 / 171.7 / -24.5 | 169.2 / 181.0 / -11.8 |
| 1.5 | 356.3 / 402.2 / -45.9 | 322.6 / 352.7 / -30.1 | 346.1 / 363.3 / -17.2 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 6; GATE 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 13, bilinear reading within 0.56 ps of the fit; GATE 0.01, 0.04098, 0.1046, 0.1522, 0.2002, 0.2561, 0.3236, 0.4044, 0.5, 0.6125, 0.7456, 0.8999, 1.076, 1.274, 1.5; RESET_B 0.01, 0.03827, 0.07561, 0.1254, 0.1914, 0.2746, 0.3757, 0.5, 0.634, 0.7916, 0.9798, 1.209, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| GATE transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 26.79 | 27.22 | 27.22 | DC start |
| 0.01 | 0.5 | -13.50 | -12.19 | -12.19 | DC start |
| 0.01 | 1.5 | 7.01 | 10.17 | 10.17 | DC start |
| 0.5 | 0.01 | 182.50 | 183.12 | 183.12 | DC start |
| 0.5 | 0.5 | 145.82 | 147.13 | 147.13 | DC start |
| 0.5 | 1.5 | 166.51 | 169.24 | 169.24 | DC start |
| 1.5 | 0.01 | 355.25 | 356.26 | 356.26 | DC start |
| 1.5 | 0.5 | 321.01 | 322.65 | 322.65 | DC start |
| 1.5 | 1.5 | 343.08 | 346.14 | 346.14 | DC start |

Measurement from the conditioned start (7 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 2 transients (0.0 a point), and 26 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 6, agrees): 42 points searched in 2 transients (0.0 a point), and 29 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| GATE transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3815 | 0.023882 | 333.81 | 334.79 | 334.79 | 335.10 | +0.31 |
| 0.81732 | 1.3362 | 225.03 | 227.59 | 227.59 | 227.71 | +0.13 |
| 0.013873 | 1.4258 | 5.68 | 8.70 | 8.70 | 9.08 | +0.37 |
| 0.014666 | 0.42064 | -10.30 | -9.23 | -9.23 | -8.73 | +0.50 |

Each constraint offset beside the clock-to-Q offset at the same GATE transition and the lowest load (0.0005 pF), all own minus kit in ps:

| GATE transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +11.5 | -24.8 | -78.6 |
| 0.01 | 0.5 | -1.2 | -12.4 | -78.6 |
| 0.01 | 1.5 | -11.1 | +0.6 | -78.6 |
| 0.5 | 0.01 | +21.3 | -39.2 | -123.2 |
| 0.5 | 0.5 | +8.5 | -24.5 | -123.2 |
| 0.5 | 1.5 | -1.6 | -11.8 | -123.2 |
| 1.5 | 0.01 | +17.4 | -45.9 | -192.1 |
| 1.5 | 0.5 | +7.1 | -30.1 | -192.1 |
| 1.5 | 1.5 | +0.4 | -17.2 | -192.1 |

#### min_pulse_width (pass-fail)

GATE high pulse (rise_constraint):

| GATE transition (ns) | GATE high D=1 | GATE high D=0 | GATE high D=1 conditioned | GATE high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 127.8 | 47.1 | 127.8 | 47.2 | 127.8 | GATE high D=1 | 181.9 | -54.0 |
| 0.5 | 153.4 | 96.1 | 153.4 | 96.0 | 153.4 | GATE high D=1 | 833.3 | -679.9 |
| 1.5 | 125.3 | 28.0 | 125.3 | 27.9 | 125.3 | GATE high D=1 | 2500.0 | -2374.7 |

Measured axes: GATE high D=1 9 points; GATE high D=0 10 points; GATE high D=1 conditioned 9 points; GATE high D=0 conditioned 10 points. Written axis: 12 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.07929, 0.1224, 0.1751, 0.2869, 0.3792, 0.5, 0.6445, 0.7963, 0.9749, 1.189, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| GATE transition | GATE high D=1 | GATE high D=0 | GATE high D=1 conditioned | GATE high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3323 | 135.64 | 43.80 | 135.64 | 43.72 | 135.64 | 134.82 | -0.82 |
| 1.0509 | 149.22 | 67.42 | 149.22 | 67.37 | 149.22 | 148.70 | -0.52 |
| 0.43376 | 150.47 | 96.74 | 150.47 | 96.69 | 150.47 | 149.90 | -0.56 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 72.6 | 58.9 | 72.8 | 59.6 | 72.8 | RESET_B low clock 0 conditioned | 109.4 | -36.6 |
| 0.5 | 354.4 | 337.3 | 354.7 | 340.2 | 354.7 | RESET_B low clock 0 conditioned | 833.3 | -478.6 |
| 1.5 | 685.1 | 665.6 | 685.4 | 671.1 | 685.4 | RESET_B low clock 0 conditioned | 2500.0 | -1814.6 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 9 points; RESET_B low clock 0 conditioned 8 points; RESET_B low clock 1 conditioned 9 points. Written axis: 16 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.02671, 0.05963, 0.1064, 0.1417, 0.1869, 0.2437, 0.312, 0.393, 0.5, 0.6193, 0.746, 0.8934, 1.061, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.2996 | 626.22 | 606.61 | 626.56 | 611.75 | 626.56 | 626.45 | -0.10 |
| 0.067401 | 116.86 | 107.21 | 116.99 | 108.00 | 116.99 | 116.89 | -0.09 |
| 0.035998 | 90.43 | 79.14 | 90.55 | 79.93 | 90.55 | 91.12 | +0.56 |

### clock-to-Q pushout, fraction 0.10

#### recovery_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -17.5 / -38.3 / +20.7 | 23.2 / 14.8 / +8.4 | 4.1 / 4.2 / -0.1 |
| 0.5 | -162.7 / -203.7 / +41.0 | -133.4 / -154.3 / +20.8 | -153.9 / -164.8 / +11.0 |
| 1.5 | -318.1 / -372.5 / +54.4 | -304.0 / -328.0 / +24.0 | -327.1 / -343.5 / +16.4 |

Measured grid (agrees, 1 rounds of midpoint checks): 7 by 6; GATE 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 13, bilinear reading within 0.57 ps of the fit; GATE 0.01, 0.04387, 0.1001, 0.147, 0.1955, 0.2518, 0.3204, 0.4026, 0.5, 0.6117, 0.7442, 0.8984, 1.075, 1.274, 1.5; RESET_B 0.01, 0.03625, 0.07448, 0.1246, 0.1865, 0.2649, 0.3669, 0.5, 0.633, 0.7894, 0.9764, 1.205, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| GATE transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -17.55 | -17.65 | -17.55 | conditioned start |
| 0.01 | 0.5 | 23.16 | 21.87 | 23.16 | conditioned start |
| 0.01 | 1.5 | 4.12 | -0.05 | 4.12 | conditioned start |
| 0.5 | 0.01 | -162.72 | -162.77 | -162.72 | conditioned start |
| 0.5 | 0.5 | -133.44 | -134.22 | -133.44 | conditioned start |
| 0.5 | 1.5 | -153.86 | -156.82 | -153.86 | conditioned start |
| 1.5 | 0.01 | -318.21 | -318.13 | -318.13 | DC start |
| 1.5 | 0.5 | -303.97 | -304.37 | -303.97 | conditioned start |
| 1.5 | 1.5 | -327.05 | -329.35 | -327.05 | conditioned start |

Measurement from the conditioned start (7 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 344 transients (8.2 a point), and 698 transients chosen for this table in all, midpoint checks and references included.
Measurement from the DC start (7 by 6, agrees): 42 points searched in 346 transients (8.2 a point), and 701 transients chosen for this table in all, midpoint checks and references included.

Replay at unseen slews (GATE, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| GATE transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3632 | 1.0375 | -292.31 | -293.79 | -292.31 | -292.31 | -0.00 |
| 0.16029 | 1.2556 | -51.59 | -54.74 | -51.59 | -51.39 | +0.20 |
| 0.28948 | 0.059699 | -105.01 | -105.12 | -105.01 | -105.11 | -0.10 |
| 0.17543 | 0.21666 | -55.01 | -55.38 | -55.01 | -54.87 | +0.14 |

#### removal_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 27.5 / 52.0 / -24.5 | -11.7 / 0.2 / -11.9 | 11.2 / 9.5 / +1.6 |
| 0.5 | 183.5 / 222.3 / -38.8 | 147.9 / 171.7 / -23.8 | 170.4 / 181.0 / -10.6 |
| 1.5 | 356.8 / 402.2 / -45.4 | 323.5 / 352.7 / -29.3 | 347.4 / 363.3 / -15.9 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 6; GATE 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 13, bilinear reading within 0.53 ps of the fit; GATE 0.01, 0.04134, 0.1062, 0.1536, 0.2014, 0.2572, 0.3245, 0.405, 0.5, 0.6121, 0.7447, 0.8988, 1.075, 1.274, 1.5; RESET_B 0.01, 0.03812, 0.07527, 0.1248, 0.1907, 0.2739, 0.3751, 0.5, 0.635, 0.7935, 0.9816, 1.21, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| GATE transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 27.29 | 27.50 | 27.50 | DC start |
| 0.01 | 0.5 | -12.46 | -11.68 | -11.68 | DC start |
| 0.01 | 1.5 | 8.65 | 11.18 | 11.18 | DC start |
| 0.5 | 0.01 | 183.28 | 183.52 | 183.52 | DC start |
| 0.5 | 0.5 | 147.14 | 147.86 | 147.86 | DC start |
| 0.5 | 1.5 | 168.69 | 170.44 | 170.44 | DC start |
| 1.5 | 0.01 | 356.57 | 356.81 | 356.81 | DC start |
| 1.5 | 0.5 | 322.83 | 323.47 | 323.47 | DC start |
| 1.5 | 1.5 | 345.82 | 347.44 | 347.44 | DC start |

Measurement from the conditioned start (7 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 131 transients (3.1 a point), and 358 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 6, agrees): 42 points searched in 114 transients (2.7 a point), and 295 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| GATE transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3323 | 0.013488 | 330.34 | 330.59 | 330.59 | 330.83 | +0.23 |
| 0.039376 | 1.2624 | 12.36 | 14.43 | 14.43 | 14.74 | +0.30 |
| 0.0171 | 0.033366 | 23.77 | 23.98 | 23.98 | 24.39 | +0.40 |
| 0.021487 | 0.4036 | -6.21 | -5.55 | -5.55 | -5.05 | +0.50 |

Each constraint offset beside the clock-to-Q offset at the same GATE transition and the lowest load (0.0005 pF), all own minus kit in ps:

| GATE transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +20.7 | -24.5 | -78.6 |
| 0.01 | 0.5 | +8.4 | -11.9 | -78.6 |
| 0.01 | 1.5 | -0.1 | +1.6 | -78.6 |
| 0.5 | 0.01 | +41.0 | -38.8 | -123.2 |
| 0.5 | 0.5 | +20.8 | -23.8 | -123.2 |
| 0.5 | 1.5 | +11.0 | -10.6 | -123.2 |
| 1.5 | 0.01 | +54.4 | -45.4 | -192.1 |
| 1.5 | 0.5 | +24.0 | -29.3 | -192.1 |
| 1.5 | 1.5 | +16.4 | -15.9 | -192.1 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

GATE high pulse (rise_constraint):

| GATE transition (ns) | GATE high D=1 | GATE high D=0 | GATE high D=1 conditioned | GATE high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 132.3 | 54.3 | 132.3 | 54.5 | 132.3 | GATE high D=1 | 181.9 | -49.6 |
| 0.5 | 168.5 | 118.1 | 168.5 | 117.9 | 168.5 | GATE high D=1 | 833.3 | -664.8 |
| 1.5 | 188.3 | 80.6 | 188.3 | 80.5 | 188.3 | GATE high D=1 | 2500.0 | -2311.7 |

Measured axes: GATE high D=1 9 points; GATE high D=0 10 points; GATE high D=1 conditioned 9 points; GATE high D=0 conditioned 10 points. Written axis: 12 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.07195, 0.1157, 0.1638, 0.2372, 0.371, 0.5, 0.6502, 0.8064, 0.9872, 1.2, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| GATE transition | GATE high D=1 | GATE high D=0 | GATE high D=1 conditioned | GATE high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3323 | 190.83 | 91.69 | 190.83 | 91.57 | 190.83 | 190.05 | -0.78 |
| 1.0509 | 191.17 | 107.31 | 191.17 | 107.19 | 191.17 | 190.61 | -0.56 |
| 0.43376 | 162.53 | 116.02 | 162.53 | 115.98 | 162.53 | 161.98 | -0.55 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 72.6 | 58.9 | 72.8 | 59.6 | 72.8 | RESET_B low clock 0 conditioned | 109.4 | -36.6 |
| 0.5 | 354.4 | 347.4 | 354.7 | 351.3 | 354.7 | RESET_B low clock 0 conditioned | 833.3 | -478.6 |
| 1.5 | 685.1 | 665.6 | 685.4 | 673.4 | 685.4 | RESET_B low clock 0 conditioned | 2500.0 | -1814.6 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 9 points; RESET_B low clock 0 conditioned 8 points; RESET_B low clock 1 conditioned 9 points. Written axis: 16 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.02671, 0.05963, 0.1064, 0.1417, 0.1869, 0.2437, 0.312, 0.393, 0.5, 0.6193, 0.746, 0.8934, 1.061, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.2996 | 626.22 | 608.54 | 626.56 | 615.92 | 626.56 | 626.45 | -0.10 |
| 0.067401 | 116.86 | 110.15 | 116.99 | 111.05 | 116.99 | 116.89 | -0.09 |
| 0.035998 | 90.43 | 79.14 | 90.55 | 79.93 | 90.55 | 91.12 | +0.56 |

## hdll (sky130_fd_sc_hdll__dlrtp_1)

### pass-fail

#### recovery_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.75 | 1.5 |
|---|---|---|---|
| 0.01 | -38.6 / -55.4 / +16.7 | 3.2 / -1.3 / +4.5 | -7.2 / -5.4 / -1.8 |
| 0.75 | -246.9 / -273.0 / +26.1 | -208.6 / -221.4 / +12.7 | -219.0 / -226.7 / +7.7 |
| 1.5 | -383.8 / -395.9 / +12.1 | -347.1 / -349.1 / +2.0 | -358.3 / -354.3 / -4.1 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; GATE 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5; RESET_B 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5.
Written grid: 14 by 13, bilinear reading within 0.57 ps of the fit; GATE 0.01, 0.03554, 0.09178, 0.1776, 0.2461, 0.3205, 0.4076, 0.508, 0.622, 0.75, 0.9008, 1.075, 1.273, 1.5; RESET_B 0.01, 0.04291, 0.08688, 0.146, 0.2244, 0.325, 0.4423, 0.5814, 0.75, 0.9055, 1.079, 1.273, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| GATE transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -38.64 | -38.94 | -38.64 | conditioned start |
| 0.01 | 0.75 | 3.16 | 2.17 | 3.16 | conditioned start |
| 0.01 | 1.5 | -7.19 | -8.96 | -7.19 | conditioned start |
| 0.75 | 0.01 | -246.94 | -247.34 | -246.94 | conditioned start |
| 0.75 | 0.75 | -208.64 | -209.60 | -208.64 | conditioned start |
| 0.75 | 1.5 | -218.99 | -220.55 | -218.99 | conditioned start |
| 1.5 | 0.01 | -383.75 | -384.25 | -383.75 | conditioned start |
| 1.5 | 0.75 | -347.14 | -348.20 | -347.14 | conditioned start |
| 1.5 | 1.5 | -358.31 | -359.96 | -358.31 | conditioned start |

Measurement from the conditioned start (6 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 36 points searched in 314 transients (8.7 a point), and 547 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (6 by 6, agrees): 36 points searched in 323 transients (9.0 a point), and 556 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| GATE transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3537 | 0.09575 | -345.42 | -345.98 | -345.42 | -345.35 | +0.06 |
| 0.11556 | 1.3153 | -39.60 | -41.14 | -39.60 | -39.85 | -0.25 |
| 0.01106 | 1.0013 | 1.73 | 0.51 | 1.73 | 1.61 | -0.13 |
| 0.26695 | 0.34043 | -94.46 | -94.98 | -94.46 | -94.21 | +0.25 |

#### removal_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.75 | 1.5 |
|---|---|---|---|
| 0.01 | 39.0 / 69.1 / -30.1 | -2.1 / 16.3 / -18.4 | 9.1 / 19.2 / -10.1 |
| 0.75 | 247.4 / 292.7 / -45.3 | 209.7 / 241.3 / -31.6 | 220.6 / 245.3 / -24.7 |
| 1.5 | 384.4 / 424.3 / -39.9 | 348.3 / 372.7 / -24.4 | 360.0 / 376.8 / -16.7 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; GATE 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5; RESET_B 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5.
Written grid: 14 by 13, bilinear reading within 0.57 ps of the fit; GATE 0.01, 0.03545, 0.09195, 0.1775, 0.2458, 0.3201, 0.4074, 0.5079, 0.6219, 0.75, 0.9009, 1.076, 1.274, 1.5; RESET_B 0.01, 0.04236, 0.08574, 0.1443, 0.2225, 0.323, 0.4406, 0.5803, 0.75, 0.905, 1.078, 1.273, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| GATE transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 38.70 | 39.00 | 39.00 | DC start |
| 0.01 | 0.75 | -3.06 | -2.08 | -2.08 | DC start |
| 0.01 | 1.5 | 7.29 | 9.06 | 9.06 | DC start |
| 0.75 | 0.01 | 247.03 | 247.44 | 247.44 | DC start |
| 0.75 | 0.75 | 208.70 | 209.66 | 209.66 | DC start |
| 0.75 | 1.5 | 219.05 | 220.61 | 220.61 | DC start |
| 1.5 | 0.01 | 383.85 | 384.35 | 384.35 | DC start |
| 1.5 | 0.75 | 347.21 | 348.26 | 348.26 | DC start |
| 1.5 | 1.5 | 358.37 | 360.02 | 360.02 | DC start |

Measurement from the conditioned start (6 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 36 points searched in 0 transients (0.0 a point), and 35 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (6 by 6, agrees): 36 points searched in 0 transients (0.0 a point), and 35 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| GATE transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3237 | 0.047423 | 347.09 | 347.61 | 347.61 | 347.61 | -0.00 |
| 0.014882 | 1.32 | 4.50 | 6.07 | 6.07 | 6.26 | +0.19 |
| 0.024549 | 0.030675 | 38.54 | 38.81 | 38.81 | 39.00 | +0.19 |
| 0.55833 | 0.21173 | 179.74 | 180.27 | 180.27 | 180.02 | -0.25 |

Each constraint offset beside the clock-to-Q offset at the same GATE transition and the lowest load (0.0005 pF), all own minus kit in ps:

| GATE transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +16.7 | -30.1 | -69.7 |
| 0.01 | 0.75 | +4.5 | -18.4 | -69.7 |
| 0.01 | 1.5 | -1.8 | -10.1 | -69.7 |
| 0.75 | 0.01 | +26.1 | -45.3 | -125.6 |
| 0.75 | 0.75 | +12.7 | -31.6 | -125.6 |
| 0.75 | 1.5 | +7.7 | -24.7 | -125.6 |
| 1.5 | 0.01 | +12.1 | -39.9 | -166.6 |
| 1.5 | 0.75 | +2.0 | -24.4 | -166.6 |
| 1.5 | 1.5 | -4.1 | -16.7 | -166.6 |

#### min_pulse_width (pass-fail)

GATE high pulse (rise_constraint):

| GATE transition (ns) | GATE high D=1 | GATE high D=0 | GATE high D=1 conditioned | GATE high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 141.1 | 49.4 | 141.1 | 49.6 | 141.1 | GATE high D=1 | 103.6 | +37.5 |
| 0.75 | 154.7 | 97.2 | 154.7 | 97.2 | 154.7 | GATE high D=1 | 939.5 | -784.8 |
| 1.5 | 133.8 | 54.1 | 133.7 | 54.0 | 133.8 | GATE high D=1 | 1877.0 | -1743.2 |

Measured axes: GATE high D=1 9 points; GATE high D=0 9 points; GATE high D=1 conditioned 9 points; GATE high D=0 conditioned 9 points. Written axis: 13 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.03095, 0.0866, 0.15, 0.2104, 0.2895, 0.4468, 0.575, 0.75, 0.8945, 1.061, 1.259, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| GATE transition | GATE high D=1 | GATE high D=0 | GATE high D=1 conditioned | GATE high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3112 | 142.54 | 67.83 | 142.56 | 67.77 | 142.56 | 142.29 | -0.27 |
| 1.3198 | 142.18 | 67.23 | 142.20 | 67.17 | 142.20 | 141.91 | -0.29 |
| 0.13948 | 130.70 | 78.43 | 130.70 | 78.44 | 130.70 | 130.93 | +0.23 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 80.9 | 64.6 | 81.1 | 65.3 | 81.1 | RESET_B low clock 0 conditioned | 120.1 | -39.0 |
| 0.75 | 446.4 | 424.7 | 446.7 | 427.7 | 446.7 | RESET_B low clock 0 conditioned | 939.5 | -492.8 |
| 1.5 | 687.8 | 661.1 | 688.1 | 665.8 | 688.1 | RESET_B low clock 0 conditioned | 1877.0 | -1188.9 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 9 points; RESET_B low clock 0 conditioned 8 points; RESET_B low clock 1 conditioned 9 points. Written axis: 15 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.03208, 0.06327, 0.126, 0.1752, 0.2319, 0.3005, 0.3834, 0.4821, 0.597, 0.75, 0.9062, 1.068, 1.25, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3089 | 630.82 | 605.13 | 631.15 | 609.40 | 631.15 | 630.77 | -0.38 |
| 0.24665 | 228.68 | 214.23 | 228.83 | 215.66 | 228.83 | 228.52 | -0.31 |
| 0.15392 | 173.43 | 161.22 | 173.59 | 162.29 | 173.59 | 173.13 | -0.46 |

### clock-to-Q pushout, fraction 0.10

#### recovery_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.75 | 1.5 |
|---|---|---|---|
| 0.01 | -27.7 / -55.4 / +27.6 | 15.2 / -1.3 / +16.5 | 5.4 / -5.4 / +10.8 |
| 0.75 | -225.1 / -273.0 / +47.9 | -193.4 / -221.4 / +28.0 | -204.2 / -226.7 / +22.5 |
| 1.5 | -350.7 / -395.9 / +45.2 | -328.4 / -349.1 / +20.7 | -340.7 / -354.3 / +13.5 |

Measured grid (agrees, 1 rounds of midpoint checks): 6 by 6; GATE 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5; RESET_B 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5.
Written grid: 14 by 12, bilinear reading within 0.59 ps of the fit; GATE 0.01, 0.03631, 0.1008, 0.1754, 0.2425, 0.3159, 0.4031, 0.5043, 0.6198, 0.75, 0.9016, 1.076, 1.273, 1.5; RESET_B 0.01, 0.04113, 0.08624, 0.146, 0.2202, 0.3128, 0.4273, 0.57, 0.75, 0.9589, 1.203, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| GATE transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -27.74 | -27.85 | -27.74 | conditioned start |
| 0.01 | 0.75 | 15.15 | 13.88 | 15.15 | conditioned start |
| 0.01 | 1.5 | 5.39 | 2.53 | 5.39 | conditioned start |
| 0.75 | 0.01 | -225.14 | -225.15 | -225.14 | conditioned start |
| 0.75 | 0.75 | -193.37 | -194.11 | -193.37 | conditioned start |
| 0.75 | 1.5 | -204.16 | -206.00 | -204.16 | conditioned start |
| 1.5 | 0.01 | -350.79 | -350.66 | -350.66 | DC start |
| 1.5 | 0.75 | -328.41 | -329.00 | -328.41 | conditioned start |
| 1.5 | 1.5 | -340.72 | -342.20 | -340.72 | conditioned start |

Measurement from the conditioned start (6 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 36 points searched in 311 transients (8.6 a point), and 613 transients chosen for this table in all, midpoint checks and references included.
Measurement from the DC start (6 by 6, agrees): 36 points searched in 307 transients (8.5 a point), and 608 transients chosen for this table in all, midpoint checks and references included.

Replay at unseen slews (GATE, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| GATE transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3603 | 0.12503 | -316.45 | -316.43 | -316.43 | -316.47 | -0.04 |
| 0.051769 | 1.3508 | -5.06 | -7.59 | -5.06 | -5.20 | -0.14 |
| 0.010797 | 0.12971 | -8.32 | -8.50 | -8.32 | -8.57 | -0.25 |
| 0.031741 | 0.021733 | -31.81 | -31.92 | -31.81 | -31.84 | -0.02 |

#### removal_falling of RESET_B against GATE

Own / kit / own minus kit in ps, rows by GATE transition and columns by RESET_B transition (ns):

| | 0.01 | 0.75 | 1.5 |
|---|---|---|---|
| 0.01 | 39.1 / 69.1 / -30.0 | -1.8 / 16.3 / -18.2 | 9.4 / 19.2 / -9.7 |
| 0.75 | 247.6 / 292.7 / -45.1 | 210.0 / 241.3 / -31.3 | 221.1 / 245.3 / -24.3 |
| 1.5 | 384.5 / 424.3 / -39.7 | 348.6 / 372.7 / -24.1 | 360.6 / 376.8 / -16.2 |

Measured grid (agrees, 2 rounds of midpoint checks): 6 by 6; GATE 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5; RESET_B 0.01, 0.0866, 0.2549, 0.75, 1.061, 1.5.
Written grid: 14 by 13, bilinear reading within 0.57 ps of the fit; GATE 0.01, 0.03562, 0.09311, 0.1781, 0.2465, 0.3209, 0.408, 0.5083, 0.6221, 0.75, 0.9001, 1.074, 1.272, 1.5; RESET_B 0.01, 0.04294, 0.0868, 0.1455, 0.2238, 0.3245, 0.4416, 0.5808, 0.75, 0.9054, 1.079, 1.273, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| GATE transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 39.01 | 39.14 | 39.14 | DC start |
| 0.01 | 0.75 | -2.42 | -1.84 | -1.84 | DC start |
| 0.01 | 1.5 | 8.12 | 9.43 | 9.43 | DC start |
| 0.75 | 0.01 | 247.48 | 247.60 | 247.60 | DC start |
| 0.75 | 0.75 | 209.49 | 210.00 | 210.00 | DC start |
| 0.75 | 1.5 | 220.18 | 221.09 | 221.09 | DC start |
| 1.5 | 0.01 | 384.39 | 384.54 | 384.54 | DC start |
| 1.5 | 0.75 | 348.13 | 348.60 | 348.60 | DC start |
| 1.5 | 1.5 | 359.61 | 360.59 | 360.59 | DC start |

Measurement from the conditioned start (6 by 6, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 36 points searched in 116 transients (3.2 a point), and 307 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (6 by 6, agrees): 36 points searched in 95 transients (2.6 a point), and 197 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (GATE, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| GATE transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4217 | 0.42034 | 338.69 | 338.99 | 338.99 | 338.77 | -0.23 |
| 1.186 | 1.3333 | 301.43 | 302.27 | 302.27 | 302.15 | -0.12 |
| 1.1798 | 0.096142 | 315.87 | 316.06 | 316.06 | 315.94 | -0.12 |
| 0.36708 | 1.3922 | 124.65 | 125.60 | 125.60 | 125.31 | -0.29 |

Each constraint offset beside the clock-to-Q offset at the same GATE transition and the lowest load (0.0005 pF), all own minus kit in ps:

| GATE transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +27.6 | -30.0 | -69.7 |
| 0.01 | 0.75 | +16.5 | -18.2 | -69.7 |
| 0.01 | 1.5 | +10.8 | -9.7 | -69.7 |
| 0.75 | 0.01 | +47.9 | -45.1 | -125.6 |
| 0.75 | 0.75 | +28.0 | -31.3 | -125.6 |
| 0.75 | 1.5 | +22.5 | -24.3 | -125.6 |
| 1.5 | 0.01 | +45.2 | -39.7 | -166.6 |
| 1.5 | 0.75 | +20.7 | -24.1 | -166.6 |
| 1.5 | 1.5 | +13.5 | -16.2 | -166.6 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

GATE high pulse (rise_constraint):

| GATE transition (ns) | GATE high D=1 | GATE high D=0 | GATE high D=1 conditioned | GATE high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 147.5 | 57.4 | 147.5 | 57.8 | 147.5 | GATE high D=1 | 103.6 | +43.8 |
| 0.75 | 175.4 | 128.6 | 175.4 | 128.5 | 175.4 | GATE high D=1 | 939.5 | -764.1 |
| 1.5 | 187.6 | 109.7 | 187.6 | 109.6 | 187.6 | GATE high D=1 | 1877.0 | -1689.4 |

Measured axes: GATE high D=1 9 points; GATE high D=0 9 points; GATE high D=1 conditioned 9 points; GATE high D=0 conditioned 9 points. Written axis: 13 points, linear reading within 0.52 ps of the largest state's fit: 0.01, 0.03237, 0.0866, 0.1482, 0.2054, 0.2689, 0.4195, 0.5695, 0.75, 0.8949, 1.061, 1.261, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| GATE transition | GATE high D=1 | GATE high D=0 | GATE high D=1 conditioned | GATE high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3112 | 188.05 | 117.91 | 188.04 | 117.73 | 188.05 | 187.78 | -0.27 |
| 1.3198 | 188.06 | 117.57 | 188.06 | 117.39 | 188.06 | 187.77 | -0.29 |
| 0.13948 | 136.28 | 82.56 | 136.28 | 82.59 | 136.28 | 136.47 | +0.19 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 80.9 | 64.6 | 81.1 | 65.3 | 81.1 | RESET_B low clock 0 conditioned | 120.1 | -39.0 |
| 0.75 | 446.4 | 440.5 | 446.7 | 444.4 | 446.7 | RESET_B low clock 0 conditioned | 939.5 | -492.8 |
| 1.5 | 687.8 | 672.8 | 688.1 | 679.2 | 688.1 | RESET_B low clock 0 conditioned | 1877.0 | -1188.9 |

Measured axes: RESET_B low clock 0 8 points; RESET_B low clock 1 9 points; RESET_B low clock 0 conditioned 8 points; RESET_B low clock 1 conditioned 9 points. Written axis: 15 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.03208, 0.06327, 0.126, 0.1752, 0.2319, 0.3005, 0.3834, 0.4821, 0.597, 0.75, 0.9062, 1.068, 1.25, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3089 | 630.82 | 618.09 | 631.15 | 623.92 | 631.15 | 630.77 | -0.38 |
| 0.24665 | 228.68 | 226.77 | 228.83 | 228.54 | 228.83 | 228.52 | -0.31 |
| 0.15392 | 173.43 | 170.09 | 173.59 | 171.36 | 173.59 | 173.13 | -0.46 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.59 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.50 ps.
Worst replay error of the written pulse-width tables: 0.82 ps.
