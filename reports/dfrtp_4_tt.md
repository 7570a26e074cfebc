# dfrtp_4 at tt: recovery, removal and pulse widths against the kit

Written by `make report` at commit d7afc34 from the committed libraries in lib/tt/ with the measurements and the full replay committed beside them (replay of 2026-12-21 03:10 UTC), and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Under pass-fail, recovery and removal are one boundary seen from its two sides, so the pass-fail library states recovery = -removal and has no window between them. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches (1 + f) times its reference and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dfrtp_4)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -171.3 / -217.7 / +46.4 | -327.0 / -58.4 / -268.6 | -580.7 / 364.3 / -945.0 |
| 0.5 | -255.3 / -368.5 / +113.2 | -406.5 / -220.2 / -186.3 | -650.7 / 163.5 / -814.2 |
| 1.5 | -291.9 / -494.6 / +202.7 | -436.5 / -354.9 / -81.7 | -673.7 / 2.0 / -675.7 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.03979, 0.07832, 0.1215, 0.1718, 0.2314, 0.3039, 0.3922, 0.5, 0.615, 0.7452, 0.894, 1.065, 1.263, 1.5; RESET_B 0.01, 0.02596, 0.0484, 0.08727, 0.1525, 0.2829, 0.3939, 0.5, 0.6172, 0.7552, 0.9131, 1.09, 1.284, 1.5.
Measurement: 49 points searched in 342 transients (7.0 a point), and 639 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4317 | 0.013985 | -291.15 | -291.21 | -0.06 |
| 0.37054 | 1.4485 | -629.91 | -629.66 | +0.25 |
| 0.034593 | 0.35208 | -287.98 | -287.42 | +0.56 |
| 0.011296 | 0.019768 | -172.22 | -172.53 | -0.31 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.4 / 301.1 / -129.7 | 327.1 / 436.0 / -108.9 | 580.8 / 702.9 / -122.1 |
| 0.5 | 255.4 / 436.0 / -180.5 | 406.5 / 568.4 / -161.9 | 650.7 / 829.2 / -178.5 |
| 1.5 | 292.0 / 554.8 / -262.7 | 436.6 / 683.6 / -247.0 | 673.7 / 937.1 / -263.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.04025, 0.07828, 0.1211, 0.1722, 0.2333, 0.3065, 0.3943, 0.5, 0.6162, 0.7503, 0.906, 1.081, 1.276, 1.5; RESET_B 0.01, 0.02577, 0.04792, 0.08677, 0.1524, 0.2825, 0.3937, 0.5, 0.6172, 0.7552, 0.9131, 1.09, 1.284, 1.5.
Measurement: 49 points searched in 20 transients (0.4 a point), and 85 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4542 | 0.067001 | 302.23 | 302.36 | +0.12 |
| 0.46835 | 1.3372 | 613.27 | 612.96 | -0.31 |
| 0.10335 | 0.013794 | 200.49 | 200.30 | -0.19 |
| 0.024324 | 0.13195 | 207.75 | 207.87 | +0.12 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +46.4 | -129.7 | -134.3 |
| 0.01 | 0.5 | -268.6 | -108.9 | -134.3 |
| 0.01 | 1.5 | -945.0 | -122.1 | -134.3 |
| 0.5 | 0.01 | +113.2 | -180.5 | -184.6 |
| 0.5 | 0.5 | -186.3 | -161.9 | -184.6 |
| 0.5 | 1.5 | -814.2 | -178.5 | -184.6 |
| 1.5 | 0.01 | +202.7 | -262.7 | -270.9 |
| 1.5 | 0.5 | -81.7 | -247.0 | -270.9 |
| 1.5 | 1.5 | -675.7 | -263.3 | -270.9 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 89.0 | 117.4 | 117.4 | 210.4 | -93.0 |
| 0.5 | 347.9 | 342.4 | 347.9 | 833.3 | -485.4 |
| 1.5 | 657.5 | 646.8 | 657.5 | 2500.0 | -1842.5 |

Measured axes: CLK low D=1 9 points; CLK low D=0 10 points. Written axis: 17 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.0342, 0.05399, 0.07382, 0.114, 0.1549, 0.2221, 0.2788, 0.3392, 0.4086, 0.5, 0.6182, 0.7434, 0.8899, 1.058, 1.246, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3021 | 603.07 | 593.16 | 603.07 | 603.03 | -0.04 |
| 0.47299 | 337.39 | 332.21 | 337.39 | 337.09 | -0.30 |
| 0.012001 | 89.43 | 117.52 | 117.52 | 117.71 | +0.19 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 108.3 | 90.3 | 108.3 | 197.2 | -88.9 |
| 0.5 | 158.9 | 126.0 | 158.9 | 833.3 | -674.4 |
| 1.5 | 135.9 | 74.1 | 135.9 | 2500.0 | -2364.1 |

Measured axes: CLK high D=1 8 points; CLK high D=0 11 points. Written axis: 14 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.04569, 0.07463, 0.1059, 0.1697, 0.2302, 0.3002, 0.3846, 0.5, 0.6454, 0.7978, 0.9766, 1.191, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.43 | 140.03 | 79.88 | 140.03 | 139.58 | -0.45 |
| 0.1971 | 129.06 | 110.27 | 129.06 | 128.72 | -0.34 |
| 0.037865 | 107.39 | 87.46 | 107.39 | 107.18 | -0.21 |

RESET_B low pulse (fall_constraint):

Left out of the library: RESET_B low clock 0: a midpoint misses its prediction by 0.8 ps with the measured axis full; RESET_B low clock 1: a midpoint misses its prediction by 14.5 ps with the measured axis full.

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -100.5 / -217.7 / +117.3 | 83.1 / -58.4 / +141.5 | 549.9 / 364.3 / +185.5 |
| 0.5 | -196.0 / -368.5 / +172.4 | -31.7 / -220.2 / +188.5 | 385.0 / 163.5 / +221.5 |
| 1.5 | -230.1 / -494.6 / +264.5 | -72.1 / -354.9 / +282.7 | 329.2 / 2.0 / +327.2 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 9; CLK 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.14, 1.5.
Written grid: 17 by 11, bilinear reading within 0.60 ps of the fit; CLK 0.01, 0.05186, 0.08177, 0.115, 0.154, 0.2001, 0.2552, 0.3217, 0.4022, 0.5, 0.5957, 0.7027, 0.8231, 0.9592, 1.114, 1.291, 1.5; RESET_B 0.01, 0.03831, 0.09685, 0.1395, 0.1835, 0.2382, 0.3399, 0.5, 0.6663, 0.9969, 1.5.
Measurement: 63 points searched in 312 transients (5.0 a point), and 770 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4547 | 0.17485 | -190.43 | -190.24 | +0.19 |
| 0.18165 | 1.454 | 433.61 | 434.11 | +0.51 |
| 0.030441 | 0.0873 | -91.48 | -91.32 | +0.16 |
| 0.0392 | 0.025535 | -107.99 | -108.35 | -0.37 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.4 / 301.1 / -129.7 | 327.1 / 436.0 / -108.9 | 580.8 / 702.9 / -122.1 |
| 0.5 | 255.4 / 436.0 / -180.5 | 406.5 / 568.4 / -161.9 | 650.7 / 829.2 / -178.5 |
| 1.5 | 292.0 / 554.8 / -262.7 | 436.6 / 683.6 / -247.0 | 673.7 / 937.1 / -263.3 |

Measured grid (agrees, 2 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.02659, 0.07071, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.5, 0.866, 1.5.
Written grid: 15 by 14, bilinear reading within 0.56 ps of the fit; CLK 0.01, 0.04025, 0.07828, 0.1211, 0.1722, 0.2333, 0.3065, 0.3943, 0.5, 0.6162, 0.7503, 0.906, 1.081, 1.276, 1.5; RESET_B 0.01, 0.02577, 0.04792, 0.08677, 0.1524, 0.2825, 0.3937, 0.5, 0.6172, 0.7552, 0.9131, 1.09, 1.284, 1.5.
Measurement: 49 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4375 | 0.46882 | 427.36 | 426.99 | -0.37 |
| 0.08424 | 1.3261 | 562.66 | 562.34 | -0.31 |
| 0.012918 | 0.02971 | 174.27 | 174.40 | +0.13 |
| 0.022147 | 0.01718 | 175.82 | 176.13 | +0.31 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +117.3 | -129.7 | -134.3 |
| 0.01 | 0.5 | +141.5 | -108.9 | -134.3 |
| 0.01 | 1.5 | +185.5 | -122.1 | -134.3 |
| 0.5 | 0.01 | +172.4 | -180.5 | -184.6 |
| 0.5 | 0.5 | +188.5 | -161.9 | -184.6 |
| 0.5 | 1.5 | +221.5 | -178.5 | -184.6 |
| 1.5 | 0.01 | +264.5 | -262.7 | -270.9 |
| 1.5 | 0.5 | +282.7 | -247.0 | -270.9 |
| 1.5 | 1.5 | +327.2 | -263.3 | -270.9 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 95.3 | 125.1 | 125.1 | 210.4 | -85.4 |
| 0.5 | 348.6 | 342.7 | 348.6 | 833.3 | -484.8 |
| 1.5 | 657.6 | 646.9 | 657.6 | 2500.0 | -1842.4 |

Measured axes: CLK low D=1 9 points; CLK low D=0 10 points. Written axis: 17 points, linear reading within 0.54 ps of the largest state's fit: 0.01, 0.03561, 0.05488, 0.0739, 0.1129, 0.1576, 0.2249, 0.2815, 0.3415, 0.41, 0.5, 0.6172, 0.7419, 0.8884, 1.056, 1.245, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.3021 | 603.20 | 593.29 | 603.20 | 603.08 | -0.11 |
| 0.47299 | 338.08 | 332.58 | 338.08 | 337.82 | -0.26 |
| 0.012001 | 95.43 | 125.05 | 125.05 | 125.22 | +0.17 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 113.7 | 119.3 | 119.3 | 197.2 | -77.9 |
| 0.5 | 172.9 | 143.7 | 172.9 | 833.3 | -660.4 |
| 1.5 | 186.1 | 121.9 | 186.1 | 2500.0 | -2313.9 |

Measured axes: CLK high D=1 8 points; CLK high D=0 11 points. Written axis: 15 points, linear reading within 0.50 ps of the largest state's fit: 0.01, 0.04224, 0.0775, 0.1086, 0.1492, 0.2291, 0.3035, 0.3887, 0.5, 0.6277, 0.7541, 0.8956, 1.056, 1.24, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.43 | 188.13 | 125.91 | 188.13 | 187.69 | -0.44 |
| 0.1971 | 131.90 | 120.49 | 131.90 | 131.59 | -0.31 |
| 0.037865 | 112.46 | 117.07 | 117.07 | 116.95 | -0.12 |

RESET_B low pulse (fall_constraint):

Left out of the library: RESET_B low clock 0: a midpoint misses its prediction by 0.8 ps with the measured axis full; RESET_B low clock 1: a midpoint misses its prediction by 14.5 ps with the measured axis full.

## hdll (sky130_fd_sc_hdll__dfrtp_4)

### pass-fail

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -191.2 / -237.3 / +46.1 | -308.3 / -130.9 / -177.4 | -534.5 / 170.6 / -705.1 |
| 0.5 | -266.0 / -361.9 / +95.9 | -381.5 / -259.2 / -122.3 | -601.0 / 19.1 / -620.0 |
| 1.5 | -306.5 / -476.7 / +170.2 | -419.0 / -378.9 / -40.1 | -632.5 / -117.6 / -514.8 |

Measured grid (agrees, 3 rounds of midpoint checks): 7 by 7; CLK 0.01, 0.07071, 0.188, 0.5, 0.866, 1.14, 1.5; RESET_B 0.01, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 13 by 13, bilinear reading within 0.60 ps of the fit; CLK 0.01, 0.06373, 0.1157, 0.1702, 0.2312, 0.3046, 0.3933, 0.5, 0.6434, 0.8114, 1.008, 1.234, 1.5; RESET_B 0.01, 0.03249, 0.06277, 0.1067, 0.1843, 0.3175, 0.5, 0.6315, 0.7789, 0.9398, 1.113, 1.298, 1.5.
Measurement: 49 points searched in 326 transients (6.7 a point), and 642 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail removal, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4291 | 0.02847 | -305.38 | -305.63 | -0.25 |
| 0.33091 | 1.3446 | -556.16 | -556.09 | +0.06 |
| 0.038086 | 0.034023 | -199.02 | -199.14 | -0.13 |
| 0.10907 | 0.024894 | -215.21 | -215.65 | -0.44 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 191.2 / 324.3 / -133.0 | 308.4 / 419.3 / -110.9 | 534.6 / 651.3 / -116.6 |
| 0.5 | 266.1 / 435.5 / -169.4 | 381.6 / 529.3 / -147.8 | 601.0 / 757.6 / -156.6 |
| 1.5 | 306.6 / 542.9 / -236.3 | 419.1 / 635.5 / -216.5 | 632.5 / 858.9 / -226.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 12 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.07324, 0.1343, 0.2001, 0.2792, 0.3778, 0.5, 0.6433, 0.8113, 1.008, 1.235, 1.5; RESET_B 0.01, 0.02574, 0.04698, 0.07998, 0.1307, 0.2149, 0.343, 0.5, 0.6321, 0.7797, 0.9404, 1.113, 1.298, 1.5.
Measurement: 64 points searched in 35 transients (0.5 a point), and 182 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, pushout10 removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4356 | 0.018593 | 305.13 | 305.19 | +0.06 |
| 0.092554 | 1.4401 | 541.61 | 541.23 | -0.37 |
| 0.035661 | 0.3669 | 278.98 | 278.73 | -0.25 |
| 0.24795 | 0.014424 | 239.14 | 239.20 | +0.06 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +46.1 | -133.0 | -141.2 |
| 0.01 | 0.5 | -177.4 | -110.9 | -141.2 |
| 0.01 | 1.5 | -705.1 | -116.6 | -141.2 |
| 0.5 | 0.01 | +95.9 | -169.4 | -177.0 |
| 0.5 | 0.5 | -122.3 | -147.8 | -177.0 |
| 0.5 | 1.5 | -620.0 | -156.6 | -177.0 |
| 1.5 | 0.01 | +170.2 | -236.3 | -245.9 |
| 1.5 | 0.5 | -40.1 | -216.5 | -245.9 |
| 1.5 | 1.5 | -514.8 | -226.4 | -245.9 |

#### min_pulse_width (pass-fail)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 105.4 | 134.4 | 134.4 | 233.3 | -98.9 |
| 0.5 | 353.5 | 348.5 | 353.5 | 627.0 | -273.5 |
| 1.5 | 686.6 | 674.8 | 686.6 | 1877.0 | -1190.4 |

Measured axes: CLK low D=1 8 points; CLK low D=0 9 points. Written axis: 16 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.03717, 0.06495, 0.09448, 0.1262, 0.1929, 0.2633, 0.3317, 0.4039, 0.5, 0.6246, 0.7548, 0.9032, 1.069, 1.253, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4305 | 666.45 | 654.98 | 666.45 | 666.18 | -0.26 |
| 0.022839 | 107.57 | 134.83 | 134.83 | 135.39 | +0.57 |
| 0.48012 | 345.20 | 340.50 | 345.20 | 344.94 | -0.26 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 112.6 | 103.0 | 112.6 | 158.6 | -46.0 |
| 0.5 | 153.2 | 131.2 | 153.2 | 627.0 | -473.8 |
| 1.5 | 145.0 | 101.2 | 145.0 | 1877.0 | -1732.0 |

Measured axes: CLK high D=1 9 points; CLK high D=0 10 points. Written axis: 12 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.06581, 0.1089, 0.1558, 0.2753, 0.37, 0.5, 0.6477, 0.8018, 0.9815, 1.195, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4304 | 148.06 | 105.44 | 148.06 | 147.62 | -0.44 |
| 0.38746 | 145.44 | 126.79 | 145.44 | 145.22 | -0.22 |
| 0.40387 | 146.79 | 127.62 | 146.79 | 146.39 | -0.40 |

RESET_B low pulse (fall_constraint):

Left out of the library: RESET_B low clock 1: a midpoint misses its prediction by 9.0 ps with the measured axis full.

### clock-to-Q pushout, fraction 0.10

#### recovery_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -112.3 / -237.3 / +125.0 | 10.8 / -130.9 / +141.7 | 355.4 / 170.6 / +184.8 |
| 0.5 | -198.4 / -361.9 / +163.5 | -85.3 / -259.2 / +173.9 | 227.0 / 19.1 / +207.9 |
| 1.5 | -240.1 / -476.7 / +236.6 | -130.7 / -378.9 / +248.2 | 168.7 / -117.6 / +286.3 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 10; CLK 0.01, 0.02659, 0.07071, 0.1153, 0.188, 0.5, 0.866, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5.
Written grid: 15 by 11, bilinear reading within 0.60 ps of the fit; CLK 0.01, 0.07797, 0.1179, 0.1578, 0.2051, 0.2611, 0.3274, 0.4063, 0.5, 0.614, 0.7437, 0.8922, 1.064, 1.262, 1.5; RESET_B 0.01, 0.0405, 0.1107, 0.1672, 0.2236, 0.2885, 0.3661, 0.5, 0.6807, 0.9535, 1.5.
Measurement: 80 points searched in 329 transients (4.1 a point), and 942 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 removal, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.3194 | 0.14111 | -215.03 | -214.45 | +0.58 |
| 0.057464 | 1.4551 | 317.87 | 318.19 | +0.31 |
| 0.33844 | 0.71184 | -1.28 | -1.10 | +0.18 |
| 0.010582 | 0.063768 | -102.49 | -102.66 | -0.18 |

#### removal_rising of RESET_B against CLK

Own / kit / own minus kit in ps, rows by CLK transition and columns by RESET_B transition (ns):

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 191.2 / 324.3 / -133.0 | 308.4 / 419.3 / -110.9 | 534.6 / 651.3 / -116.6 |
| 0.5 | 266.1 / 435.5 / -169.4 | 381.6 / 529.3 / -147.8 | 601.0 / 757.6 / -156.6 |
| 1.5 | 306.6 / 542.9 / -236.3 | 419.1 / 635.5 / -216.5 | 632.5 / 858.9 / -226.4 |

Measured grid (agrees, 3 rounds of midpoint checks): 8 by 8; CLK 0.01, 0.07071, 0.188, 0.5, 0.658, 0.866, 1.14, 1.5; RESET_B 0.01, 0.02659, 0.07071, 0.188, 0.3066, 0.5, 0.866, 1.5.
Written grid: 12 by 14, bilinear reading within 0.57 ps of the fit; CLK 0.01, 0.07324, 0.1343, 0.2001, 0.2792, 0.3778, 0.5, 0.6433, 0.8113, 1.008, 1.235, 1.5; RESET_B 0.01, 0.02574, 0.04698, 0.07998, 0.1307, 0.2149, 0.343, 0.5, 0.6321, 0.7797, 0.9404, 1.113, 1.298, 1.5.
Measurement: 64 points searched in 0 transients (0.0 a point), and 0 transients chosen for this table in all, midpoint checks and references included. Its runs also served passfail recovery, passfail removal, pushout10 recovery, and theirs served it.

Replay at unseen slews (CLK, RESET_B), ps:

| CLK transition | RESET_B transition | direct | library | error |
|---|---|---|---|---|
| 1.4354 | 0.53983 | 428.00 | 427.56 | -0.44 |
| 0.053821 | 1.451 | 535.56 | 535.06 | -0.50 |
| 0.15133 | 0.52836 | 348.32 | 347.75 | -0.56 |
| 1.4504 | 0.029067 | 305.85 | 305.78 | -0.06 |

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +125.0 | -133.0 | -141.2 |
| 0.01 | 0.5 | +141.7 | -110.9 | -141.2 |
| 0.01 | 1.5 | +184.8 | -116.6 | -141.2 |
| 0.5 | 0.01 | +163.5 | -169.4 | -177.0 |
| 0.5 | 0.5 | +173.9 | -147.8 | -177.0 |
| 0.5 | 1.5 | +207.9 | -156.6 | -177.0 |
| 1.5 | 0.01 | +236.6 | -236.3 | -245.9 |
| 1.5 | 0.5 | +248.2 | -216.5 | -245.9 |
| 1.5 | 1.5 | +286.3 | -226.4 | -245.9 |

#### min_pulse_width (clock-to-Q pushout, fraction 0.10)

CLK low pulse (fall_constraint):

| CLK transition (ns) | CLK low D=1 | CLK low D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 113.9 | 142.1 | 142.1 | 233.3 | -91.2 |
| 0.5 | 354.5 | 349.1 | 354.5 | 627.0 | -272.5 |
| 1.5 | 687.0 | 674.9 | 687.0 | 1877.0 | -1190.0 |

Measured axes: CLK low D=1 8 points; CLK low D=0 9 points. Written axis: 16 points, linear reading within 0.58 ps of the largest state's fit: 0.01, 0.0374, 0.06693, 0.09685, 0.1264, 0.1908, 0.2627, 0.3321, 0.4043, 0.5, 0.6239, 0.7537, 0.902, 1.068, 1.252, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK low D=1 | CLK low D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4305 | 666.82 | 655.11 | 666.82 | 666.59 | -0.23 |
| 0.022839 | 114.62 | 142.17 | 142.17 | 142.71 | +0.54 |
| 0.48012 | 346.27 | 341.06 | 346.27 | 346.04 | -0.23 |

CLK high pulse (rise_constraint):

| CLK transition (ns) | CLK high D=1 | CLK high D=0 | written | kit | written minus kit |
|---|---|---|---|---|---|
| 0.01 | 119.6 | 134.4 | 134.4 | 158.6 | -24.2 |
| 0.5 | 163.9 | 146.0 | 163.9 | 627.0 | -463.1 |
| 1.5 | 194.3 | 149.4 | 194.3 | 1877.0 | -1682.7 |

Measured axes: CLK high D=1 9 points; CLK high D=0 10 points. Written axis: 14 points, linear reading within 0.47 ps of the largest state's fit: 0.01, 0.05247, 0.0956, 0.1275, 0.1628, 0.2766, 0.3756, 0.5, 0.6355, 0.7662, 0.9095, 1.069, 1.249, 1.5.

Replay at unseen transitions, every state from the kit's own netlist, ps:

| CLK transition | CLK high D=1 | CLK high D=0 | direct (largest) | library | error |
|---|---|---|---|---|---|
| 1.4304 | 194.95 | 151.71 | 194.95 | 194.59 | -0.36 |
| 0.38746 | 151.80 | 138.88 | 151.80 | 151.81 | +0.01 |
| 0.40387 | 153.72 | 140.08 | 153.72 | 153.58 | -0.14 |

RESET_B low pulse (fall_constraint):

Left out of the library: RESET_B low clock 1: a midpoint misses its prediction by 9.0 ps with the measured axis full.

## Error budget

The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.

| part | allowed | measured |
|---|---|---|
| fit between measured points | 0.6 ps | every midpoint of the last grid agreed with the fit within 0.6 ps, checked by a run on each side |
| written grid against the fit | 0.6 ps | 0.60 ps |
| search resolution | 0.1 ps | 0.10 ps (widest final bracket) |
| time step, 1 ps against 0.7 ps | 0.2 ps | below the 0.1 ps search resolution: both searches ended on the same bracket |

Worst replay error of the written constraint tables: 0.58 ps.
Worst replay error of the written pulse-width tables: 0.57 ps.
