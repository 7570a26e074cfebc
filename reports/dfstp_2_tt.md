# dfstp_2 at tt: recovery and removal against the kit

Written by `make report` at commit 48fc8f4 from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (replay of 2026-12-20 22:33 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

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

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.59 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.44 ps.
