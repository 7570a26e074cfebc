# dfrtp_4 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit a6a78ed from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (the replay files last written 2026-12-23 07:54 UTC, 2026-12-23 09:10 UTC, 2026-12-23 09:25 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Every table is measured from two starts: the DC operating point with the asynchronous pin asserted, and the state that one clock cycle under the asserted pin leaves, whose floating stack nodes hold charge. The library takes the worse of the two at every point. Under pass-fail each start has one boundary seen from its two sides, so the window between the written recovery and removal is the distance between the starts' boundaries. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference, taken from the DC start, and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dfrtp_4)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -117.2 / -217.7 / +100.5 | -259.4 / -58.4 / -200.9 | -471.8 / 364.3 / -836.1 |
| 0.5 | -202.4 / -368.5 / +166.0 | -333.1 / -220.2 / -112.9 | -534.2 / 163.5 / -697.8 |
| 1.5 | -236.5 / -494.6 / +258.1 | -356.5 / -354.9 / -1.7 | -551.2 / 2.0 / -553.2 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.0441, 0.08362, 0.1275, 0.1772, 0.2353, 0.3064, 0.3934, 0.5, 0.6167, 0.7479, 0.8969, 1.068, 1.265, 1.5; RESET_B 0.01, 0.02671, 0.05193, 0.118, 0.1973, 0.2857, 0.3883, 0.5, 0.6144, 0.751, 0.909, 1.087, 1.283, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -117.19 | -171.33 | -117.19 | conditioned start |
| 0.01 | 0.5 | -259.38 | -326.99 | -259.38 | conditioned start |
| 0.01 | 1.5 | -471.78 | -580.70 | -471.78 | conditioned start |
| 0.5 | 0.01 | -202.44 | -255.31 | -202.44 | conditioned start |
| 0.5 | 0.5 | -333.07 | -406.47 | -333.07 | conditioned start |
| 0.5 | 1.5 | -534.22 | -650.69 | -534.22 | conditioned start |
| 1.5 | 0.01 | -236.52 | -291.93 | -236.52 | conditioned start |
| 1.5 | 0.5 | -356.52 | -436.53 | -356.52 | conditioned start |
| 1.5 | 1.5 | -551.18 | -673.68 | -551.18 | conditioned start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 401 transients (9.5 a point), and 668 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 7, agrees): 49 points searched in 342 transients (7.0 a point), and 639 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3514 | 1.0038 | -459.81 | -564.06 | -459.81 | -459.50 | +0.31 |
| 0.020567 | 1.4376 | -463.46 | -570.41 | -463.46 | -462.84 | +0.62 |
| 0.013985 | 0.37054 | -226.39 | -287.17 | -226.39 | -226.08 | +0.31 |
| 0.052674 | 0.8086 | -344.84 | -428.19 | -344.84 | -344.53 | +0.31 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.4 / 301.1 / -129.7 | 327.1 / 436.0 / -108.9 | 580.8 / 702.9 / -122.1 |
| 0.5 | 255.4 / 436.0 / -180.5 | 406.5 / 568.4 / -161.9 | 650.7 / 829.2 / -178.5 |
| 1.5 | 292.0 / 554.8 / -262.7 | 436.6 / 683.6 / -247.0 | 673.7 / 937.1 / -263.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 8 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.04025, 0.07828, 0.1211, 0.1722, 0.2333, 0.3065, 0.3943, 0.5, 0.6162, 0.7503, 0.906, 1.081, 1.276, 1.5; RESET_B 0.01, 0.02577, 0.04792, 0.08677, 0.1524, 0.2825, 0.3937, 0.5, 0.6172, 0.7552, 0.9131, 1.09, 1.284, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 117.25 | 171.39 | 171.39 | DC start |
| 0.01 | 0.5 | 259.47 | 327.09 | 327.09 | DC start |
| 0.01 | 1.5 | 471.88 | 580.80 | 580.80 | DC start |
| 0.5 | 0.01 | 202.54 | 255.41 | 255.41 | DC start |
| 0.5 | 0.5 | 333.13 | 406.54 | 406.54 | DC start |
| 0.5 | 1.5 | 534.28 | 650.75 | 650.75 | DC start |
| 1.5 | 0.01 | 236.62 | 292.03 | 292.03 | DC start |
| 1.5 | 0.5 | 356.59 | 436.60 | 436.60 | DC start |
| 1.5 | 1.5 | 551.24 | 673.74 | 673.74 | DC start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 0 transients (0.0 a point), and 22 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 7, agrees): 49 points searched in 20 transients (0.4 a point), and 85 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4542 | 0.33123 | 318.62 | 386.30 | 386.30 | 385.92 | -0.38 |
| 0.067001 | 1.3882 | 465.62 | 572.41 | 572.41 | 572.04 | -0.37 |
| 0.056525 | 0.44654 | 260.24 | 325.70 | 325.70 | 325.20 | -0.50 |
| 0.46835 | 0.010516 | 199.98 | 252.78 | 252.78 | 252.59 | -0.19 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +100.5 | -129.7 | -134.3 |
| 0.01 | 0.5 | -200.9 | -108.9 | -134.3 |
| 0.01 | 1.5 | -836.1 | -122.1 | -134.3 |
| 0.5 | 0.01 | +166.0 | -180.5 | -184.6 |
| 0.5 | 0.5 | -112.9 | -161.9 | -184.6 |
| 0.5 | 1.5 | -697.8 | -178.5 | -184.6 |
| 1.5 | 0.01 | +258.1 | -262.7 | -270.9 |
| 1.5 | 0.5 | -1.7 | -247.0 | -270.9 |
| 1.5 | 1.5 | -553.2 | -263.3 | -270.9 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 89.0 | 117.4 | 89.1 | 118.0 | 118.0 | CLK low D=0 conditioned | 210.4 | -92.4 |
| 0.5 | 347.9 | 342.4 | 348.0 | 342.6 | 348.0 | CLK low D=1 conditioned | 833.3 | -485.3 |
| 1.5 | 657.5 | 646.8 | 657.6 | 647.6 | 657.6 | CLK low D=1 conditioned | 2500.0 | -1842.4 |

Measured axes: CLK low D=1 9 points; CLK low D=0 10 points; CLK low D=1 conditioned 9 points; CLK low D=0 conditioned 10 points. Written axis: 17 points, linear reading within 0.53 ps of the largest state's fit: 0.01, 0.03372, 0.05339, 0.07308, 0.1127, 0.1536, 0.2186, 0.2765, 0.3365, 0.4065, 0.5, 0.6198, 0.7467, 0.8941, 1.062, 1.248, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.304 | 603.61 | 593.70 | 603.80 | 594.33 | 603.80 | 603.76 | -0.04 |
| 0.47299 | 337.39 | 332.21 | 337.54 | 332.35 | 337.54 | 337.24 | -0.31 |
| 0.012001 | 89.43 | 117.52 | 89.55 | 118.05 | 118.05 | 118.25 | +0.19 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 108.3 | 90.3 | 108.3 | 90.6 | 108.3 | CLK high D=1 | 197.2 | -88.9 |
| 0.5 | 158.9 | 126.0 | 159.0 | 126.0 | 159.0 | CLK high D=1 conditioned | 833.3 | -674.4 |
| 1.5 | 135.9 | 74.1 | 135.8 | 74.1 | 135.9 | CLK high D=1 | 2500.0 | -2364.1 |

Measured axes: CLK high D=1 8 points; CLK high D=0 11 points; CLK high D=1 conditioned 8 points; CLK high D=0 conditioned 11 points. Written axis: 16 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.04128, 0.06841, 0.09612, 0.1593, 0.2202, 0.2823, 0.3669, 0.4279, 0.5, 0.5832, 0.6742, 0.8391, 1.009, 1.21, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3947 | 142.07 | 82.72 | 142.04 | 82.74 | 142.07 | 141.49 | -0.58 |
| 0.53109 | 160.18 | 126.07 | 160.16 | 126.08 | 160.18 | 160.04 | -0.14 |
| 0.1971 | 129.06 | 110.27 | 129.08 | 110.31 | 129.08 | 128.74 | -0.34 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 250.3 | 187.5 | 250.6 | 189.6 | 250.6 | RESET_B low clock 0 conditioned | 321.4 | -70.8 |
| 0.5 | 666.0 | 490.5 | 666.2 | 495.0 | 666.2 | RESET_B low clock 0 conditioned | 833.3 | -167.1 |
| 1.5 | 1248.4 | 915.1 | 1248.7 | 918.3 | 1248.7 | RESET_B low clock 0 conditioned | 2500.0 | -1251.3 |

RESET_B low clock 1 at 0.02659 ns passed at 195.85 ps, below a failure at 212.80 ps; the width lies above the failure.

RESET_B low clock 1 at 0.01631 ns passed at 200.14, 201.34 ps, below a failure at 206.32 ps; the width lies above the failure.

RESET_B low clock 1 at 0.01277 ns passed at 197.11, 198.31 ps, below a failure at 204.32 ps; the width lies above the failure.

RESET_B low clock 1 at 0.03396 ns passed at 208.31, 209.51 ps, below a failure at 217.97 ps; the width lies above the failure.

RESET_B low clock 1 conditioned at 0.02659 ns passed at 198.16 ps, below a failure at 214.77 ps; the width lies above the failure.

RESET_B low clock 1 conditioned at 0.01277 ns passed at 199.15, 200.35 ps, below a failure at 206.30 ps; the width lies above the failure.

RESET_B low clock 1 conditioned at 0.03396 ns passed at 210.50, 211.70 ps, below a failure at 219.91 ps; the width lies above the failure.

RESET_B low clock 1 missed its fit with the measured axis full (a midpoint 17.6 ps off the fit at worst under this criterion) and is set aside: at each of its 20 searched transitions the written width lies above it by more than that, least by 48.0 ps at 0.01277 ns, so the table does not read its fit.

RESET_B low clock 1 conditioned missed its fit with the measured axis full (a midpoint 17.3 ps off the fit at worst under this criterion) and is set aside: at each of its 21 searched transitions the written width lies above it by more than that, least by 46.1 ps at 0.01277 ns, so the table does not read its fit.

Measured axes: RESET_B low clock 0 13 points; RESET_B low clock 1 14 points; RESET_B low clock 0 conditioned 13 points; RESET_B low clock 1 conditioned 14 points. Written axis: 20 points, linear reading within 0.53 ps of the largest state's fit: 0.01, 0.03, 0.0577, 0.1009, 0.1643, 0.2452, 0.325, 0.3764, 0.4278, 0.5, 0.5766, 0.6466, 0.7229, 0.8055, 0.8947, 0.9911, 1.095, 1.207, 1.326, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4291 | 1213.79 | 888.81 | 1214.15 | 892.28 | 1214.15 | 1213.64 | -0.51 |
| 0.040753 | 271.31 | 202.96 | 271.68 | 205.36 | 271.68 | 271.91 | +0.23 |
| 0.13861 | 353.14 | 268.53 | 353.40 | 271.66 | 353.40 | 353.74 | +0.34 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -78.1 / -217.7 / +139.6 | 84.1 / -58.4 / +142.5 | 552.4 / 364.3 / +188.0 |
| 0.5 | -172.3 / -368.5 / +196.2 | -30.5 / -220.2 / +189.6 | 385.3 / 163.5 / +221.8 |
| 1.5 | -205.1 / -494.6 / +289.6 | -70.1 / -354.9 / +284.8 | 326.1 / 2.0 / +324.1 |

Measured grid (agrees, 1 rounds of midpoint checks): 7 by 12; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.2401, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5.
Written grid: 17 by 15, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.05212, 0.08253, 0.1162, 0.1556, 0.2016, 0.2565, 0.3227, 0.4028, 0.5, 0.5965, 0.7041, 0.8243, 0.9599, 1.114, 1.292, 1.5; RESET_B 0.01, 0.03088, 0.07052, 0.09924, 0.1275, 0.1603, 0.1941, 0.2375, 0.3171, 0.4045, 0.5, 0.6059, 0.7457, 1.023, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -78.14 | -100.16 | -78.14 | conditioned start |
| 0.01 | 0.5 | 84.09 | 83.99 | 84.09 | conditioned start |
| 0.01 | 1.5 | 552.28 | 552.36 | 552.36 | DC start |
| 0.5 | 0.01 | -172.32 | -196.00 | -172.32 | conditioned start |
| 0.5 | 0.5 | -30.52 | -31.61 | -30.52 | conditioned start |
| 0.5 | 1.5 | 385.24 | 385.30 | 385.30 | DC start |
| 1.5 | 0.01 | -205.06 | -230.59 | -205.06 | conditioned start |
| 1.5 | 0.5 | -70.05 | -73.36 | -70.05 | conditioned start |
| 1.5 | 1.5 | 326.10 | 326.10 | 326.10 | DC start |

Measurement from the conditioned start (7 by 12, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 84 points searched in 624 transients (7.4 a point), and 1079 transients chosen for this table in all, midpoint checks and references included.
Measurement from the DC start (7 by 9, agrees): 63 points searched in 467 transients (7.4 a point), and 802 transients chosen for this table in all, midpoint checks and references included.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3837 | 0.14143 | -190.59 | -199.67 | -190.59 | -190.06 | +0.54 |
| 0.011097 | 1.4342 | 520.48 | 520.52 | 520.52 | 520.60 | +0.08 |
| 0.014001 | 0.83084 | 235.41 | 235.46 | 235.46 | 235.54 | +0.09 |
| 0.16918 | 0.28048 | -64.24 | -70.22 | -64.24 | -63.96 | +0.28 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.4 / 301.1 / -129.7 | 327.1 / 436.0 / -108.9 | 580.8 / 702.9 / -122.1 |
| 0.5 | 255.4 / 436.0 / -180.5 | 406.5 / 568.4 / -161.9 | 650.7 / 829.2 / -178.5 |
| 1.5 | 292.0 / 554.8 / -262.7 | 436.6 / 683.6 / -247.0 | 673.7 / 937.1 / -263.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 8 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.04025, 0.07828, 0.1211, 0.1722, 0.2333, 0.3065, 0.3943, 0.5, 0.6162, 0.7503, 0.906, 1.081, 1.276, 1.5; RESET_B 0.01, 0.02577, 0.04792, 0.08677, 0.1524, 0.2825, 0.3937, 0.5, 0.6172, 0.7552, 0.9131, 1.09, 1.284, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 117.25 | 171.39 | 171.39 | DC start |
| 0.01 | 0.5 | 259.47 | 327.09 | 327.09 | DC start |
| 0.01 | 1.5 | 471.88 | 580.80 | 580.80 | DC start |
| 0.5 | 0.01 | 202.54 | 255.41 | 255.41 | DC start |
| 0.5 | 0.5 | 333.13 | 406.54 | 406.54 | DC start |
| 0.5 | 1.5 | 534.28 | 650.75 | 650.75 | DC start |
| 1.5 | 0.01 | 236.62 | 292.03 | 292.03 | DC start |
| 1.5 | 0.5 | 356.59 | 436.60 | 436.60 | DC start |
| 1.5 | 1.5 | 551.24 | 673.74 | 673.74 | DC start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 7, agrees): 49 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4375 | 0.034611 | 239.90 | 294.08 | 294.08 | 294.14 | +0.06 |
| 0.46882 | 1.3716 | 508.87 | 620.89 | 620.89 | 620.51 | -0.37 |
| 0.093663 | 0.061564 | 156.54 | 207.24 | 207.24 | 207.05 | -0.19 |
| 0.011397 | 0.028434 | 120.51 | 173.49 | 173.49 | 173.62 | +0.13 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +139.6 | -129.7 | -134.3 |
| 0.01 | 0.5 | +142.5 | -108.9 | -134.3 |
| 0.01 | 1.5 | +188.0 | -122.1 | -134.3 |
| 0.5 | 0.01 | +196.2 | -180.5 | -184.6 |
| 0.5 | 0.5 | +189.6 | -161.9 | -184.6 |
| 0.5 | 1.5 | +221.8 | -178.5 | -184.6 |
| 1.5 | 0.01 | +289.6 | -262.7 | -270.9 |
| 1.5 | 0.5 | +284.8 | -247.0 | -270.9 |
| 1.5 | 1.5 | +324.1 | -263.3 | -270.9 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 95.3 | 125.1 | 95.5 | 126.2 | 126.2 | CLK low D=0 conditioned | 210.4 | -84.3 |
| 0.5 | 348.6 | 342.7 | 348.6 | 343.0 | 348.6 | CLK low D=1 conditioned | 833.3 | -484.7 |
| 1.5 | 657.6 | 646.9 | 657.7 | 647.7 | 657.7 | CLK low D=1 conditioned | 2500.0 | -1842.3 |

Measured axes: CLK low D=1 9 points; CLK low D=0 10 points; CLK low D=1 conditioned 9 points; CLK low D=0 conditioned 10 points. Written axis: 18 points, linear reading within 0.53 ps of the largest state's fit: 0.01, 0.03676, 0.05575, 0.07445, 0.113, 0.1578, 0.225, 0.2814, 0.3404, 0.4087, 0.5, 0.5485, 0.6294, 0.7678, 0.9121, 1.075, 1.256, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.304 | 603.74 | 593.82 | 603.86 | 594.46 | 603.86 | 603.88 | +0.02 |
| 0.47299 | 338.08 | 332.58 | 338.17 | 332.78 | 338.17 | 337.87 | -0.30 |
| 0.012001 | 95.43 | 125.05 | 95.70 | 126.14 | 126.14 | 126.32 | +0.18 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 113.7 | 119.3 | 113.7 | 119.8 | 119.8 | CLK high D=0 conditioned | 197.2 | -77.5 |
| 0.5 | 172.9 | 143.7 | 172.9 | 143.8 | 172.9 | CLK high D=1 conditioned | 833.3 | -660.4 |
| 1.5 | 186.1 | 121.9 | 186.0 | 121.8 | 186.1 | CLK high D=1 | 2500.0 | -2313.9 |

Measured axes: CLK high D=1 8 points; CLK high D=0 11 points; CLK high D=1 conditioned 8 points; CLK high D=0 conditioned 11 points. Written axis: 15 points, linear reading within 0.55 ps of the largest state's fit: 0.01, 0.04301, 0.08023, 0.1125, 0.1773, 0.2622, 0.3653, 0.4286, 0.5, 0.6356, 0.7719, 0.926, 1.136, 1.299, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.3947 | 189.05 | 127.87 | 189.00 | 127.90 | 189.05 | 188.68 | -0.37 |
| 0.53109 | 175.52 | 145.09 | 175.50 | 145.16 | 175.52 | 175.16 | -0.35 |
| 0.1971 | 131.90 | 120.49 | 131.87 | 120.57 | 131.90 | 131.59 | -0.31 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 250.3 | 203.0 | 250.6 | 205.0 | 250.6 | RESET_B low clock 0 conditioned | 321.4 | -70.8 |
| 0.5 | 674.4 | 615.2 | 674.5 | 623.8 | 674.5 | RESET_B low clock 0 conditioned | 833.3 | -158.8 |
| 1.5 | 1284.2 | 1038.8 | 1284.5 | 1046.1 | 1284.5 | RESET_B low clock 0 conditioned | 2500.0 | -1215.5 |

RESET_B low clock 1 missed its fit with the measured axis full (a midpoint 6.2 ps off the fit at worst under this criterion) and is set aside: at each of its 20 searched transitions the written width lies above it by more than that, least by 15.5 ps at 0.3066 ns, so the table does not read its fit.

RESET_B low clock 1 conditioned missed its fit with the measured axis full (a midpoint 5.9 ps off the fit at worst under this criterion) and is set aside: at each of its 21 searched transitions the written width lies above it by more than that, least by 10.4 ps at 0.3066 ns, so the table does not read its fit.

Measured axes: RESET_B low clock 0 13 points; RESET_B low clock 1 14 points; RESET_B low clock 0 conditioned 13 points; RESET_B low clock 1 conditioned 14 points. Written axis: 19 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.03305, 0.06706, 0.1218, 0.2123, 0.2917, 0.3714, 0.4397, 0.5, 0.5736, 0.6438, 0.7225, 0.8068, 0.8966, 0.9932, 1.097, 1.208, 1.327, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4291 | 1248.19 | 1013.08 | 1248.55 | 1020.72 | 1248.55 | 1248.01 | -0.54 |
| 0.040753 | 271.31 | 223.15 | 271.68 | 225.10 | 271.68 | 271.90 | +0.23 |
| 0.13861 | 353.14 | 322.54 | 353.40 | 324.17 | 353.40 | 353.74 | +0.34 |

## hdll (sky130_fd_sc_hdll__dfrtp_4)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -131.8 / -237.3 / +105.4 | -246.1 / -130.9 / -115.2 | -439.3 / 170.6 / -609.9 |
| 0.5 | -208.2 / -361.9 / +153.7 | -315.9 / -259.2 / -56.7 | -499.3 / 19.1 / -518.3 |
| 1.5 | -248.3 / -476.7 / +228.3 | -349.8 / -378.9 / +29.1 | -524.8 / -117.6 / -407.1 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 8; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 14 by 12, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.05544, 0.1082, 0.1628, 0.2232, 0.297, 0.3882, 0.5, 0.6174, 0.7497, 0.8996, 1.071, 1.267, 1.5; RESET_B 0.01, 0.02784, 0.05461, 0.1071, 0.2152, 0.3621, 0.5, 0.6494, 0.8267, 1.028, 1.251, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -131.84 | -191.16 | -131.84 | conditioned start |
| 0.01 | 0.5 | -246.09 | -308.35 | -246.09 | conditioned start |
| 0.01 | 1.5 | -439.26 | -534.52 | -439.26 | conditioned start |
| 0.5 | 0.01 | -208.20 | -265.97 | -208.20 | conditioned start |
| 0.5 | 0.5 | -315.90 | -381.53 | -315.90 | conditioned start |
| 0.5 | 1.5 | -499.25 | -600.95 | -499.25 | conditioned start |
| 1.5 | 0.01 | -248.34 | -306.49 | -248.34 | conditioned start |
| 1.5 | 0.5 | -349.79 | -418.99 | -349.79 | conditioned start |
| 1.5 | 1.5 | -524.76 | -632.48 | -524.76 | conditioned start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 357 transients (8.5 a point), and 616 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (7 by 7, agrees): 49 points searched in 326 transients (6.7 a point), and 642 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3682 | 1.1058 | -459.26 | -553.40 | -459.26 | -458.69 | +0.56 |
| 0.43294 | 1.2994 | -461.45 | -556.28 | -461.45 | -461.26 | +0.19 |
| 0.33091 | 0.89273 | -380.47 | -460.51 | -380.47 | -380.10 | +0.38 |
| 0.064994 | 0.023302 | -146.32 | -204.90 | -146.32 | -146.45 | -0.12 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 191.2 / 324.3 / -133.0 | 308.4 / 419.3 / -110.9 | 534.6 / 651.3 / -116.6 |
| 0.5 | 266.1 / 435.5 / -169.4 | 381.6 / 529.3 / -147.8 | 601.0 / 757.6 / -156.6 |
| 1.5 | 306.6 / 542.9 / -236.3 | 419.1 / 635.5 / -216.5 | 632.5 / 858.9 / -226.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 12 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.07324, 0.1343, 0.2001, 0.2792, 0.3778, 0.5, 0.6433, 0.8113, 1.008, 1.235, 1.5; RESET_B 0.01, 0.02574, 0.04698, 0.07998, 0.1307, 0.2149, 0.343, 0.5, 0.6321, 0.7797, 0.9404, 1.113, 1.298, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 131.90 | 191.22 | 191.22 | DC start |
| 0.01 | 0.5 | 246.19 | 308.45 | 308.45 | DC start |
| 0.01 | 1.5 | 439.36 | 534.62 | 534.62 | DC start |
| 0.5 | 0.01 | 208.30 | 266.06 | 266.06 | DC start |
| 0.5 | 0.5 | 315.96 | 381.59 | 381.59 | DC start |
| 0.5 | 1.5 | 499.31 | 601.01 | 601.01 | DC start |
| 1.5 | 0.01 | 248.44 | 306.59 | 306.59 | DC start |
| 1.5 | 0.5 | 349.85 | 419.06 | 419.06 | DC start |
| 1.5 | 1.5 | 524.82 | 632.54 | 632.54 | DC start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 0 transients (0.0 a point), and 14 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (8 by 8, agrees): 64 points searched in 35 transients (0.5 a point), and 182 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4356 | 0.10171 | 261.94 | 317.72 | 317.72 | 317.72 | -0.00 |
| 0.018593 | 1.384 | 421.77 | 513.52 | 513.52 | 513.21 | -0.31 |
| 0.25393 | 0.060063 | 188.38 | 244.30 | 244.30 | 244.36 | +0.06 |
| 0.024067 | 0.17701 | 169.46 | 225.29 | 225.29 | 225.29 | +0.00 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +105.4 | -133.0 | -141.2 |
| 0.01 | 0.5 | -115.2 | -110.9 | -141.2 |
| 0.01 | 1.5 | -609.9 | -116.6 | -141.2 |
| 0.5 | 0.01 | +153.7 | -169.4 | -177.0 |
| 0.5 | 0.5 | -56.7 | -147.8 | -177.0 |
| 0.5 | 1.5 | -518.3 | -156.6 | -177.0 |
| 1.5 | 0.01 | +228.3 | -236.3 | -245.9 |
| 1.5 | 0.5 | +29.1 | -216.5 | -245.9 |
| 1.5 | 1.5 | -407.1 | -226.4 | -245.9 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 105.4 | 134.4 | 105.5 | 134.7 | 134.7 | CLK low D=0 conditioned | 233.3 | -98.6 |
| 0.5 | 353.5 | 348.5 | 353.6 | 348.4 | 353.6 | CLK low D=1 conditioned | 627.0 | -273.4 |
| 1.5 | 686.6 | 674.8 | 686.7 | 675.0 | 686.7 | CLK low D=1 conditioned | 1877.0 | -1190.3 |

Measured axes: CLK low D=1 8 points; CLK low D=0 9 points; CLK low D=1 conditioned 8 points; CLK low D=0 conditioned 9 points. Written axis: 17 points, linear reading within 0.57 ps of the largest state's fit: 0.01, 0.03484, 0.05949, 0.08567, 0.1128, 0.1663, 0.2088, 0.2615, 0.3292, 0.4026, 0.5, 0.6244, 0.7544, 0.9027, 1.069, 1.253, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4108 | 660.68 | 649.38 | 660.80 | 649.52 | 660.80 | 660.53 | -0.27 |
| 0.24851 | 236.30 | 236.99 | 236.44 | 236.92 | 236.99 | 236.97 | -0.02 |
| 0.29142 | 258.70 | 257.98 | 258.77 | 257.90 | 258.77 | 258.69 | -0.07 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 112.6 | 103.0 | 112.6 | 103.3 | 112.6 | CLK high D=1 | 158.6 | -46.0 |
| 0.5 | 153.2 | 131.2 | 153.2 | 131.2 | 153.2 | CLK high D=1 | 627.0 | -473.8 |
| 1.5 | 145.0 | 101.2 | 144.9 | 101.1 | 145.0 | CLK high D=1 | 1877.0 | -1732.0 |

Measured axes: CLK high D=1 9 points; CLK high D=0 10 points; CLK high D=1 conditioned 9 points; CLK high D=0 conditioned 10 points. Written axis: 16 points, linear reading within 0.41 ps of the largest state's fit: 0.01, 0.03893, 0.07071, 0.1032, 0.1323, 0.1937, 0.2737, 0.3425, 0.4148, 0.5, 0.6133, 0.7239, 0.866, 1.051, 1.236, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4405 | 147.65 | 104.78 | 147.63 | 104.77 | 147.65 | 147.31 | -0.34 |
| 0.067327 | 110.58 | 97.39 | 110.58 | 97.71 | 110.58 | 110.62 | +0.04 |
| 1.3654 | 150.71 | 109.25 | 150.70 | 109.20 | 150.71 | 150.17 | -0.53 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 282.6 | 226.3 | 283.0 | 212.0 | 283.0 | RESET_B low clock 0 conditioned | 353.0 | -70.0 |
| 0.5 | 614.1 | 455.4 | 614.4 | 460.1 | 614.4 | RESET_B low clock 0 conditioned | 706.1 | -91.7 |
| 1.5 | 1177.7 | 845.0 | 1178.1 | 851.0 | 1178.1 | RESET_B low clock 0 conditioned | 1877.0 | -698.9 |

RESET_B low clock 1 at 0.02659 ns passed at 223.50, 224.70 ps, below a failure at 233.12 ps; the width lies above the failure.

RESET_B low clock 1 at 0.04336 ns passed at 232.27, 233.47 ps, below a failure at 241.81 ps; the width lies above the failure.

RESET_B low clock 1 conditioned at 0.02659 ns passed at 216.44, 217.64 ps, below a failure at 235.21 ps; the width lies above the failure.

RESET_B low clock 1 conditioned at 0.01631 ns passed at 224.01, 225.21 ps, below a failure at 230.65 ps; the width lies above the failure.

RESET_B low clock 1 conditioned at 0.04336 ns passed at 237.86, 239.06 ps, below a failure at 243.84 ps; the width lies above the failure.

RESET_B low clock 1 conditioned at 0.01277 ns passed at 222.43, 223.63 ps, below a failure at 229.29 ps; the width lies above the failure.

RESET_B low clock 1 conditioned at 0.05537 ns passed at 240.66, 241.86 ps, below a failure at 250.84 ps; the width lies above the failure.

RESET_B low clock 1 missed its fit with the measured axis full (a midpoint 12.7 ps off the fit at worst under this criterion) and is set aside: at each of its 18 searched transitions the written width lies above it by more than that, least by 56.8 ps at 0.01 ns, so the table does not read its fit.

RESET_B low clock 1 conditioned missed its fit with the measured axis full (a midpoint 18.2 ps off the fit at worst under this criterion) and is set aside: at each of its 19 searched transitions the written width lies above it by more than that, least by 55.0 ps at 0.01277 ns, so the table does not read its fit.

Measured axes: RESET_B low clock 0 12 points; RESET_B low clock 1 13 points; RESET_B low clock 0 conditioned 12 points; RESET_B low clock 1 conditioned 13 points. Written axis: 16 points, linear reading within 0.55 ps of the largest state's fit: 0.01, 0.03436, 0.07126, 0.1286, 0.219, 0.3175, 0.5, 0.5916, 0.6704, 0.7593, 0.8547, 0.9557, 1.066, 1.186, 1.315, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4241 | 1141.56 | 819.23 | 1141.90 | 825.26 | 1141.90 | 1141.37 | -0.53 |
| 0.26948 | 448.77 | 338.44 | 449.08 | 342.25 | 449.08 | 449.26 | +0.17 |
| 0.095521 | 330.73 | 245.30 | 331.08 | 248.47 | 331.08 | 331.43 | +0.35 |

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -88.0 / -237.3 / +149.3 | 15.5 / -130.9 / +146.4 | 357.3 / 170.6 / +186.7 |
| 0.5 | -173.5 / -361.9 / +188.5 | -79.8 / -259.2 / +179.4 | 228.0 / 19.1 / +209.0 |
| 1.5 | -214.6 / -476.7 / +262.1 | -124.5 / -378.9 / +254.3 | 167.8 / -117.6 / +285.5 |

Measured grid (agrees, 1 rounds of midpoint checks): 8 by 12; CLK 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.2401, 0.3066, 0.3915, 0.5, 0.658, 0.866, 1.14, 1.5.
Written grid: 16 by 15, bilinear reading within 0.59 ps of the fit; CLK 0.01, 0.0469, 0.07929, 0.1207, 0.1654, 0.2065, 0.2609, 0.33, 0.4097, 0.5, 0.6143, 0.7451, 0.8942, 1.066, 1.264, 1.5; RESET_B 0.01, 0.03071, 0.08252, 0.1265, 0.1673, 0.2098, 0.2529, 0.3034, 0.3797, 0.5, 0.612, 0.73, 0.8872, 1.111, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | -87.98 | -111.99 | -87.98 | conditioned start |
| 0.01 | 0.5 | 15.46 | 11.53 | 15.46 | conditioned start |
| 0.01 | 1.5 | 357.29 | 357.31 | 357.31 | DC start |
| 0.5 | 0.01 | -173.47 | -198.20 | -173.47 | conditioned start |
| 0.5 | 0.5 | -79.82 | -84.91 | -79.82 | conditioned start |
| 0.5 | 1.5 | 228.04 | 228.05 | 228.05 | DC start |
| 1.5 | 0.01 | -214.55 | -240.28 | -214.55 | conditioned start |
| 1.5 | 0.5 | -124.51 | -131.03 | -124.51 | conditioned start |
| 1.5 | 1.5 | 167.83 | 167.75 | 167.83 | conditioned start |

Measurement from the conditioned start (6 by 12, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 72 points searched in 515 transients (7.2 a point), and 895 transients chosen for this table in all, midpoint checks and references included.
Measurement from the DC start (8 by 10, agrees): 80 points searched in 526 transients (6.6 a point), and 960 transients chosen for this table in all, midpoint checks and references included.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.3612 | 0.1729 | -200.05 | -210.36 | -200.05 | -199.61 | +0.44 |
| 0.28057 | 1.448 | 246.80 | 246.82 | 246.82 | 247.15 | +0.33 |
| 0.24729 | 0.036097 | -141.46 | -163.07 | -141.46 | -141.54 | -0.09 |
| 0.14111 | 0.057464 | -120.83 | -139.50 | -120.83 | -120.51 | +0.32 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 191.2 / 324.3 / -133.0 | 308.4 / 419.3 / -110.9 | 534.6 / 651.3 / -116.6 |
| 0.5 | 266.1 / 435.5 / -169.4 | 381.6 / 529.3 / -147.8 | 601.0 / 757.6 / -156.6 |
| 1.5 | 306.6 / 542.9 / -236.3 | 419.1 / 635.5 / -216.5 | 632.5 / 858.9 / -226.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 12 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.07324, 0.1343, 0.2001, 0.2792, 0.3778, 0.5, 0.6433, 0.8113, 1.008, 1.235, 1.5; RESET_B 0.01, 0.02574, 0.04698, 0.07998, 0.1307, 0.2149, 0.343, 0.5, 0.6321, 0.7797, 0.9404, 1.113, 1.298, 1.5.
The written table is the largest of the conditioned start, DC start fits at every point; each was measured and refined on its own.

Each variant at the kit's grid points, ps, and the one that binds:

| CLK transition | RESET_B transition | conditioned start | DC start | written | binds |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 131.90 | 191.22 | 191.22 | DC start |
| 0.01 | 0.5 | 246.19 | 308.45 | 308.45 | DC start |
| 0.01 | 1.5 | 439.36 | 534.62 | 534.62 | DC start |
| 0.5 | 0.01 | 208.30 | 266.06 | 266.06 | DC start |
| 0.5 | 0.5 | 315.96 | 381.59 | 381.59 | DC start |
| 0.5 | 1.5 | 499.31 | 601.01 | 601.01 | DC start |
| 1.5 | 0.01 | 248.44 | 306.59 | 306.59 | DC start |
| 1.5 | 0.5 | 349.85 | 419.06 | 419.06 | DC start |
| 1.5 | 1.5 | 524.82 | 632.54 | 632.54 | DC start |

Measurement from the conditioned start (6 by 7, agrees), conditioned by 1000 ns of the clock's active phase and 5 ns of its rest: 42 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.
Measurement from the DC start (8 by 8, agrees): 64 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps, every variant searched directly and the largest taken as the direct value:

| CLK transition | RESET_B transition | conditioned start | DC start | direct | library | error |
|---|---|---|---|---|---|---|
| 1.4354 | 0.53983 | 356.93 | 428.00 | 428.00 | 427.56 | -0.44 |
| 0.053821 | 1.3705 | 427.46 | 519.26 | 519.26 | 518.82 | -0.44 |
| 0.050274 | 0.12591 | 163.28 | 219.42 | 219.42 | 219.23 | -0.19 |
| 0.24769 | 0.022176 | 181.61 | 239.12 | 239.12 | 239.12 | -0.00 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +149.3 | -133.0 | -141.2 |
| 0.01 | 0.5 | +146.4 | -110.9 | -141.2 |
| 0.01 | 1.5 | +186.7 | -116.6 | -141.2 |
| 0.5 | 0.01 | +188.5 | -169.4 | -177.0 |
| 0.5 | 0.5 | +179.4 | -147.8 | -177.0 |
| 0.5 | 1.5 | +209.0 | -156.6 | -177.0 |
| 1.5 | 0.01 | +262.1 | -236.3 | -245.9 |
| 1.5 | 0.5 | +254.3 | -216.5 | -245.9 |
| 1.5 | 1.5 | +285.5 | -226.4 | -245.9 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 113.9 | 142.1 | 114.1 | 143.1 | 143.1 | CLK low D=0 conditioned | 233.3 | -90.2 |
| 0.5 | 354.5 | 349.1 | 354.7 | 349.0 | 354.7 | CLK low D=1 conditioned | 627.0 | -272.3 |
| 1.5 | 687.0 | 674.9 | 687.1 | 675.1 | 687.1 | CLK low D=1 conditioned | 1877.0 | -1189.9 |

Measured axes: CLK low D=1 8 points; CLK low D=0 9 points; CLK low D=1 conditioned 8 points; CLK low D=0 conditioned 9 points. Written axis: 16 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.0371, 0.06684, 0.09675, 0.1256, 0.1887, 0.261, 0.3294, 0.4027, 0.5, 0.624, 0.7537, 0.902, 1.068, 1.252, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | CLK low D=1 conditioned | CLK low D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4108 | 661.12 | 649.50 | 661.24 | 649.71 | 661.24 | 660.95 | -0.29 |
| 0.24851 | 237.79 | 238.44 | 237.86 | 238.49 | 238.49 | 238.34 | -0.16 |
| 0.29142 | 260.01 | 259.19 | 260.08 | 259.23 | 260.08 | 260.04 | -0.04 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 119.6 | 134.4 | 119.5 | 134.9 | 134.9 | CLK high D=0 conditioned | 158.6 | -23.7 |
| 0.5 | 163.9 | 146.0 | 163.9 | 146.1 | 163.9 | CLK high D=1 | 627.0 | -463.1 |
| 1.5 | 194.3 | 149.4 | 194.3 | 149.4 | 194.3 | CLK high D=1 | 1877.0 | -1682.7 |

Measured axes: CLK high D=1 9 points; CLK high D=0 10 points; CLK high D=1 conditioned 9 points; CLK high D=0 conditioned 10 points. Written axis: 15 points, linear reading within 0.51 ps of the largest state's fit: 0.01, 0.0522, 0.09552, 0.1277, 0.1644, 0.1957, 0.2668, 0.3742, 0.5, 0.6177, 0.7282, 0.866, 1.055, 1.241, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | CLK high D=1 conditioned | CLK high D=0 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4405 | 194.86 | 151.40 | 194.85 | 151.38 | 194.86 | 194.53 | -0.33 |
| 0.067327 | 116.91 | 129.53 | 116.91 | 129.99 | 129.99 | 129.71 | -0.29 |
| 1.3654 | 195.32 | 153.64 | 195.39 | 153.58 | 195.39 | 194.86 | -0.54 |

RESET_B low pulse (fall_constraint):

| RESET_B transition (ns) | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | written | binds | kit | written minus kit |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 282.6 | 226.3 | 283.0 | 228.4 | 283.0 | RESET_B low clock 0 conditioned | 353.0 | -70.0 |
| 0.5 | 614.1 | 581.3 | 614.4 | 588.1 | 614.4 | RESET_B low clock 0 conditioned | 706.1 | -91.7 |
| 1.5 | 1194.4 | 987.1 | 1194.7 | 998.7 | 1194.7 | RESET_B low clock 0 conditioned | 1877.0 | -682.3 |

RESET_B low clock 1 missed its fit with the measured axis full (a midpoint 8.6 ps off the fit at worst under this criterion) and is set aside: at each of its 18 searched transitions the written width lies above it by more than that, least by 27.3 ps at 0.3915 ns, so the table does not read its fit.

RESET_B low clock 1 conditioned missed its fit with the measured axis full (a midpoint 9.3 ps off the fit at worst under this criterion) and is set aside: at each of its 19 searched transitions the written width lies above it by more than that, least by 22.4 ps at 0.3915 ns, so the table does not read its fit.

Measured axes: RESET_B low clock 0 12 points; RESET_B low clock 1 13 points; RESET_B low clock 0 conditioned 12 points; RESET_B low clock 1 conditioned 13 points. Written axis: 16 points, linear reading within 0.59 ps of the largest state's fit: 0.01, 0.03394, 0.06994, 0.1257, 0.2129, 0.3113, 0.5, 0.5857, 0.7057, 0.7753, 0.8524, 0.9573, 1.07, 1.191, 1.318, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| RESET_B transition | RESET_B low clock 0 | RESET_B low clock 1 | RESET_B low clock 0 conditioned | RESET_B low clock 1 conditioned | direct (largest) | library | error |
|---|---|---|---|---|---|---|---|
| 1.4241 | 1157.27 | 960.97 | 1157.54 | 972.67 | 1157.54 | 1157.01 | -0.53 |
| 0.26948 | 448.77 | 418.24 | 449.08 | 421.03 | 449.08 | 449.25 | +0.17 |
| 0.095521 | 330.73 | 278.85 | 331.08 | 280.21 | 331.08 | 331.42 | +0.34 |

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.59 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.62 ps.
Worst replay error of the written pulse-width tables: 0.58 ps.
