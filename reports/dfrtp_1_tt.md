# dfrtp_1 at tt: recovery and removal against the kit

This report was written by `make report` on 2026-12-20 02:50 UTC at commit no commit, from the results in build/runs/ that `make lib` measured with ngspice on the kits' plain netlists. The pushout fraction is a setting; this run used 0.10.

Under pass-fail, recovery and removal are one boundary seen from its two sides, so the pass-fail library states recovery = -removal and has no window between them. Under pushout, recovery is where clock-to-Q reaches (1 + f) times its reference and removal is where the forced output first glitches by f of the swing.

The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause; a verdict on the kit's own method waits for the extracted-netlist run.

## hd (sky130_fd_sc_hd__dfrtp_1)

#### pass-fail

recovery_rising of RESET_B against CLK (ps): own / kit / own minus kit, rows by CLK transition, columns by RESET_B transition (ns)

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -171.2 / -228.7 / +57.5 | -327.0 / -101.2 / -225.8 | -580.6 / 169.0 / -749.6 |
| 0.5 | -255.2 / -378.2 / +123.1 | -406.4 / -260.5 / -145.9 | -650.6 / -24.4 / -626.1 |
| 1.5 | -291.8 / -503.2 / +211.3 | -436.4 / -392.7 / -43.7 | -673.5 / -176.2 / -497.3 |

Transients per point (search and reference): 16, 14, 16, 14, 14, 14, 12, 14, 14

removal_rising of RESET_B against CLK (ps): own / kit / own minus kit, rows by CLK transition, columns by RESET_B transition (ns)

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.3 / 301.1 / -129.8 | 327.0 / 436.0 / -108.9 | 580.7 / 702.9 / -122.2 |
| 0.5 | 255.3 / 434.7 / -179.4 | 406.4 / 568.4 / -162.0 | 650.7 / 829.2 / -178.6 |
| 1.5 | 292.0 / 554.8 / -262.8 | 436.5 / 683.6 / -247.1 | 673.7 / 937.1 / -263.4 |

Transients per point (search and reference): 16, 14, 16, 14, 14, 14, 12, 14, 14

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +57.5 | -129.8 | -117.7 |
| 0.01 | 0.5 | -225.8 | -108.9 | -117.7 |
| 0.01 | 1.5 | -749.6 | -122.2 | -117.7 |
| 0.5 | 0.01 | +123.1 | -179.4 | -167.8 |
| 0.5 | 0.5 | -145.9 | -162.0 | -167.8 |
| 0.5 | 1.5 | -626.1 | -178.6 | -167.8 |
| 1.5 | 0.01 | +211.3 | -262.8 | -254.2 |
| 1.5 | 0.5 | -43.7 | -247.1 | -254.2 |
| 1.5 | 1.5 | -497.3 | -263.4 | -254.2 |

#### clock-to-Q pushout, fraction 0.10

recovery_rising of RESET_B against CLK (ps): own / kit / own minus kit, rows by CLK transition, columns by RESET_B transition (ns)

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -94.7 / -228.7 / +134.0 | 60.9 / -101.2 / +162.1 | 423.8 / 169.0 / +254.8 |
| 0.5 | -191.2 / -378.2 / +187.0 | -59.5 / -260.5 / +200.9 | 241.6 / -24.4 / +266.1 |
| 1.5 | -224.7 / -503.2 / +278.4 | -101.0 / -392.7 / +291.7 | 180.3 / -176.2 / +356.5 |

Transients per point (search and reference): 12, 10, 10, 10, 11, 9, 8, 9, 9

removal_rising of RESET_B against CLK (ps): own / kit / own minus kit, rows by CLK transition, columns by RESET_B transition (ns)

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 171.3 / 301.1 / -129.8 | 327.0 / 436.0 / -108.9 | 580.7 / 702.9 / -122.2 |
| 0.5 | 255.3 / 434.7 / -179.4 | 406.4 / 568.4 / -162.0 | 650.7 / 829.2 / -178.6 |
| 1.5 | 292.0 / 554.8 / -262.8 | 436.5 / 683.6 / -247.1 | 673.7 / 937.1 / -263.4 |

Transients per point (search and reference): 16, 14, 16, 14, 14, 14, 12, 14, 14

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +134.0 | -129.8 | -117.7 |
| 0.01 | 0.5 | +162.1 | -108.9 | -117.7 |
| 0.01 | 1.5 | +254.8 | -122.2 | -117.7 |
| 0.5 | 0.01 | +187.0 | -179.4 | -167.8 |
| 0.5 | 0.5 | +200.9 | -162.0 | -167.8 |
| 0.5 | 1.5 | +266.1 | -178.6 | -167.8 |
| 1.5 | 0.01 | +278.4 | -262.8 | -254.2 |
| 1.5 | 0.5 | +291.7 | -247.1 | -254.2 |
| 1.5 | 1.5 | +356.5 | -263.4 | -254.2 |

## hdll (sky130_fd_sc_hdll__dfrtp_1)

#### pass-fail

recovery_rising of RESET_B against CLK (ps): own / kit / own minus kit, rows by CLK transition, columns by RESET_B transition (ns)

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -179.6 / -245.8 / +66.2 | -288.9 / -150.4 / -138.5 | -484.6 / 41.2 / -525.8 |
| 0.5 | -264.5 / -368.0 / +103.5 | -371.5 / -277.5 / -94.0 | -560.5 / -101.8 / -458.7 |
| 1.5 | -327.8 / -481.5 / +153.8 | -430.9 / -395.9 / -34.9 | -613.7 / -232.4 / -381.3 |

Transients per point (search and reference): 16, 14, 14, 14, 14, 14, 14, 14, 14

removal_rising of RESET_B against CLK (ps): own / kit / own minus kit, rows by CLK transition, columns by RESET_B transition (ns)

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 179.7 / 321.8 / -142.1 | 289.1 / 416.9 / -127.8 | 484.8 / 647.6 / -162.8 |
| 0.5 | 264.6 / 431.8 / -167.3 | 371.6 / 526.9 / -155.3 | 560.5 / 754.0 / -193.4 |
| 1.5 | 327.9 / 536.8 / -208.9 | 431.1 / 630.7 / -199.6 | 613.8 / 852.8 / -239.1 |

Transients per point (search and reference): 16, 14, 14, 14, 14, 14, 14, 14, 14

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +66.2 | -142.1 | -125.8 |
| 0.01 | 0.5 | -138.5 | -127.8 | -125.8 |
| 0.01 | 1.5 | -525.8 | -162.8 | -125.8 |
| 0.5 | 0.01 | +103.5 | -167.3 | -151.4 |
| 0.5 | 0.5 | -94.0 | -155.3 | -151.4 |
| 0.5 | 1.5 | -458.7 | -193.4 | -151.4 |
| 1.5 | 0.01 | +153.8 | -208.9 | -197.3 |
| 1.5 | 0.5 | -34.9 | -199.6 | -197.3 |
| 1.5 | 1.5 | -381.3 | -239.1 | -197.3 |

#### clock-to-Q pushout, fraction 0.10

recovery_rising of RESET_B against CLK (ps): own / kit / own minus kit, rows by CLK transition, columns by RESET_B transition (ns)

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -101.5 / -245.8 / +144.3 | 16.7 / -150.4 / +167.1 | 304.4 / 41.2 / +263.2 |
| 0.5 | -199.1 / -368.0 / +168.9 | -95.1 / -277.5 / +182.4 | 149.2 / -101.8 / +251.0 |
| 1.5 | -265.1 / -481.5 / +216.5 | -168.2 / -395.9 / +227.8 | 53.4 / -232.4 / +285.8 |

Transients per point (search and reference): 12, 10, 9, 10, 8, 10, 11, 9, 8

removal_rising of RESET_B against CLK (ps): own / kit / own minus kit, rows by CLK transition, columns by RESET_B transition (ns)

| | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 179.8 / 321.8 / -142.0 | 289.0 / 416.9 / -127.9 | 484.7 / 647.6 / -162.9 |
| 0.5 | 264.6 / 431.8 / -167.2 | 371.6 / 526.9 / -155.3 | 560.6 / 754.0 / -193.4 |
| 1.5 | 327.9 / 536.8 / -208.9 | 431.1 / 630.7 / -199.6 | 613.8 / 852.8 / -239.1 |

Transients per point (search and reference): 17, 14, 14, 13, 14, 14, 14, 14, 14

Each constraint offset beside the clock-to-Q offset at the same CLK transition and the lowest load (0.0005 pF), all own minus kit in ps:

| CLK transition | RESET_B transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|
| 0.01 | 0.01 | +144.3 | -142.0 | -125.8 |
| 0.01 | 0.5 | +167.1 | -127.9 | -125.8 |
| 0.01 | 1.5 | +263.2 | -162.9 | -125.8 |
| 0.5 | 0.01 | +168.9 | -167.2 | -151.4 |
| 0.5 | 0.5 | +182.4 | -155.3 | -151.4 |
| 0.5 | 1.5 | +251.0 | -193.4 | -151.4 |
| 1.5 | 0.01 | +216.5 | -208.9 | -197.3 |
| 1.5 | 0.5 | +227.8 | -199.6 | -197.3 |
| 1.5 | 1.5 | +285.8 | -239.1 | -197.3 |

## Sign-off

- pass-fail: signoff verdict PASS; kit_median_error_tt_constraints_pct = 33.2%, kit_median_error_tt_plain_pct = 22.9%
- clock-to-Q pushout, fraction 0.10: signoff verdict PASS; kit_median_error_tt_constraints_pct = 45.4%, kit_median_error_tt_plain_pct = 22.9%
