# Own tables against the kit's

Written by `make compare` at commit a6a78ed from the committed libraries in lib/tt/ and the kits' Liberty, for dfrtp_1, dfrtp_4, dfstp_2, dfrtn_1, dlrtp_1, sdfrtp_1, buf_2, buf_8 at tt. `make lib` measured the libraries with ngspice on the kits' plain netlists. Every figure is own minus kit in ps, read at the kit's own grid points, which are points of every written table. The criteria are pass-fail and clock-to-Q pushout, fraction 0.10, with a pushout fraction of 0.10; delays do not depend on the criterion and are counted once. The rows are in kit_comparison.csv.

The plain netlists carry no wiring parasitics, so their clock-to-Q lies well below the kit's. Where a cell's recovery or removal offsets have the sign of its clock-to-Q offset at every kit grid point, the lists below name the plain netlist as the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

The pulse widths (mpw) are read at the kit's index of the pin's transition: the clock pin's high and low pulses and the asynchronous pin's asserting pulse. The kit's entries at 0.5 and 1.5 ns equal the transition divided by 0.6, the full length of one ramp, while Lirem's short pulses are two ramps that meet where they cross, with the width taken between the input thresholds, so the slow entries differ by design.

The buffers (buffer) have one arc, A to X, whose delay and transition tables are read at every point of the kit's 7 x 7 grid.

## hd

![hd histograms](kit_comparison_hd.png)

| arc | criterion | points | median | worst | bins of 20 ps (start: count) |
|---|---|---|---|---|---|
| recovery | passfail | 54 | +3.8 | -836.1 | -840: 1, -700: 1, -680: 2, -660: 1, -580: 2, -560: 1, -520: 1, -480: 1, -460: 1, -380: 1, -220: 1, -200: 1, -180: 1, -160: 1, -140: 1, -120: 2, -80: 1, -60: 1, -40: 1, -20: 4, +0: 5, +20: 3, +40: 1, +60: 2, +80: 2, +100: 3, +120: 1, +140: 3, +160: 2, +180: 1, +200: 3, +240: 1, +260: 1 |
| recovery | pushout10 | 54 | +192.9 | +353.1 | -20: 1, +0: 3, +20: 3, +40: 3, +60: 1, +80: 2, +100: 1, +120: 2, +140: 4, +160: 3, +180: 7, +200: 5, +220: 4, +240: 5, +260: 3, +280: 4, +300: 1, +320: 1, +340: 1 |
| removal | passfail | 54 | -152.6 | -263.4 | -280: 4, -260: 3, -240: 3, -220: 3, -200: 5, -180: 8, -160: 3, -140: 6, -120: 5, -100: 3, -80: 1, -60: 2, -40: 4, -20: 3, +0: 1 |
| removal | pushout10 | 54 | -152.6 | -263.4 | -280: 4, -260: 3, -240: 3, -220: 3, -200: 5, -180: 8, -160: 3, -140: 6, -120: 5, -100: 3, -80: 1, -60: 2, -40: 4, -20: 3, +0: 1 |
| clock to q | any | 294 | -130.7 | -301.7 | -320: 1, -300: 1, -280: 12, -260: 4, -240: 5, -220: 9, -200: 21, -180: 15, -160: 48, -140: 56, -120: 28, -100: 26, -80: 25, -60: 3, -40: 8, -20: 3, +0: 6, +20: 2, +40: 2, +60: 2, +80: 5, +100: 2, +120: 4, +140: 1, +180: 2, +200: 3 |
| clear | any | 245 | -63.5 | -168.0 | -180: 2, -160: 2, -140: 16, -120: 28, -100: 23, -80: 70, -60: 75, -40: 29 |
| preset | any | 49 | -92.5 | -144.2 | -160: 4, -140: 1, -120: 6, -100: 24, -80: 3, -60: 4, -40: 1, -20: 1, +0: 5 |
| clear release | any | 49 | -20.0 | +100.1 | -60: 5, -40: 19, -20: 12, +0: 2, +20: 4, +60: 2, +80: 4, +100: 1 |
| mpw clock high | passfail | 18 | -679.7 | -2431.0 | -2440: 1, -2380: 4, -2320: 1, -720: 1, -700: 1, -680: 3, -640: 1, -160: 1, -120: 1, -100: 2, -80: 1, -60: 1 |
| mpw clock high | pushout10 | 18 | -662.6 | -2374.5 | -2380: 2, -2320: 3, -2260: 1, -700: 1, -680: 3, -660: 1, -620: 1, -140: 1, -100: 1, -80: 3, -60: 1 |
| mpw clock low | passfail | 15 | -483.4 | -1842.4 | -1860: 2, -1840: 3, -500: 5, -140: 1, -100: 4 |
| mpw clock low | pushout10 | 15 | -482.1 | -1842.3 | -1860: 2, -1840: 2, -1820: 1, -500: 4, -480: 1, -120: 1, -100: 2, -80: 2 |
| mpw async | passfail | 18 | -339.3 | -1814.6 | -1820: 1, -1600: 3, -1540: 1, -1260: 1, -480: 1, -340: 4, -180: 1, -140: 1, -100: 1, -80: 1, -40: 1, +0: 2 |
| mpw async | pushout10 | 18 | -339.3 | -1814.6 | -1820: 1, -1600: 3, -1420: 1, -1220: 1, -480: 1, -340: 3, -260: 1, -160: 1, -140: 1, -80: 1, -60: 1, -40: 1, +0: 2 |
| buffer cell rise | any | 98 | -27.1 | -774.5 | -780: 2, -760: 5, -200: 5, -180: 2, -80: 8, -60: 12, -40: 23, -20: 29, +0: 1, +20: 4, +40: 1, +80: 3, +100: 3 |
| buffer cell fall | any | 98 | -17.4 | -359.2 | -360: 1, -340: 2, -320: 4, -140: 1, -120: 2, -100: 5, -80: 5, -60: 6, -40: 23, -20: 48, +0: 1 |
| buffer rise transition | any | 98 | -5.9 | -1089.6 | -1100: 4, -1080: 3, -260: 5, -240: 2, -60: 7, -20: 51, +0: 12, +40: 7, +140: 6, +160: 1 |
| buffer fall transition | any | 98 | -6.9 | -554.1 | -560: 4, -540: 3, -140: 1, -120: 6, -40: 11, -20: 73 |

Each constraint offset beside the clock-to-Q offset of the same cell at the same clock transition and the kit's smallest load, in ps:

| cell | criterion | clock transition | release transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|---|---|
| dfrtn_1 | passfail | 0.01 | 0.01 | +103.4 | -179.1 | -151.8 |
| dfrtn_1 | passfail | 0.01 | 0.5 | -174.4 | -156.9 | -151.8 |
| dfrtn_1 | passfail | 0.01 | 1.5 | -665.6 | -168.0 | -151.8 |
| dfrtn_1 | passfail | 0.5 | 0.01 | +148.3 | -203.9 | -175.6 |
| dfrtn_1 | passfail | 0.5 | 0.5 | -121.1 | -182.4 | -175.6 |
| dfrtn_1 | passfail | 0.5 | 1.5 | -576.7 | -195.4 | -175.6 |
| dfrtn_1 | passfail | 1.5 | 0.01 | +217.5 | -248.2 | -227.5 |
| dfrtn_1 | passfail | 1.5 | 0.5 | -42.4 | -227.4 | -227.5 |
| dfrtn_1 | passfail | 1.5 | 1.5 | -465.5 | -238.8 | -227.5 |
| dfrtn_1 | pushout10 | 0.01 | 0.01 | +183.3 | -179.1 | -151.8 |
| dfrtn_1 | pushout10 | 0.01 | 0.5 | +196.4 | -156.9 | -151.8 |
| dfrtn_1 | pushout10 | 0.01 | 1.5 | +278.8 | -168.0 | -151.8 |
| dfrtn_1 | pushout10 | 0.5 | 0.01 | +202.6 | -203.9 | -175.6 |
| dfrtn_1 | pushout10 | 0.5 | 0.5 | +199.0 | -182.4 | -175.6 |
| dfrtn_1 | pushout10 | 0.5 | 1.5 | +228.6 | -195.4 | -175.6 |
| dfrtn_1 | pushout10 | 1.5 | 0.01 | +252.1 | -248.2 | -227.5 |
| dfrtn_1 | pushout10 | 1.5 | 0.5 | +241.0 | -227.4 | -227.5 |
| dfrtn_1 | pushout10 | 1.5 | 1.5 | +261.2 | -238.8 | -227.5 |
| dfrtp_1 | passfail | 0.01 | 0.01 | +111.6 | -129.8 | -117.7 |
| dfrtp_1 | passfail | 0.01 | 0.5 | -158.2 | -108.9 | -117.7 |
| dfrtp_1 | passfail | 0.01 | 1.5 | -640.7 | -122.2 | -117.7 |
| dfrtp_1 | passfail | 0.5 | 0.01 | +175.9 | -179.4 | -167.8 |
| dfrtp_1 | passfail | 0.5 | 0.5 | -72.5 | -162.0 | -167.8 |
| dfrtp_1 | passfail | 0.5 | 1.5 | -509.6 | -178.5 | -167.8 |
| dfrtp_1 | passfail | 1.5 | 0.01 | +266.8 | -262.9 | -254.2 |
| dfrtp_1 | passfail | 1.5 | 0.5 | +36.3 | -247.1 | -254.2 |
| dfrtp_1 | passfail | 1.5 | 1.5 | -374.8 | -263.4 | -254.2 |
| dfrtp_1 | pushout10 | 0.01 | 0.01 | +156.8 | -129.8 | -117.7 |
| dfrtp_1 | pushout10 | 0.01 | 0.5 | +163.7 | -108.9 | -117.7 |
| dfrtp_1 | pushout10 | 0.01 | 1.5 | +257.6 | -122.2 | -117.7 |
| dfrtp_1 | pushout10 | 0.5 | 0.01 | +209.3 | -179.4 | -167.8 |
| dfrtp_1 | pushout10 | 0.5 | 0.5 | +204.3 | -162.0 | -167.8 |
| dfrtp_1 | pushout10 | 0.5 | 1.5 | +266.1 | -178.5 | -167.8 |
| dfrtp_1 | pushout10 | 1.5 | 0.01 | +302.1 | -262.9 | -254.2 |
| dfrtp_1 | pushout10 | 1.5 | 0.5 | +296.9 | -247.1 | -254.2 |
| dfrtp_1 | pushout10 | 1.5 | 1.5 | +353.1 | -263.4 | -254.2 |
| dfrtp_4 | passfail | 0.01 | 0.01 | +100.5 | -129.7 | -134.3 |
| dfrtp_4 | passfail | 0.01 | 0.5 | -200.9 | -108.9 | -134.3 |
| dfrtp_4 | passfail | 0.01 | 1.5 | -836.1 | -122.1 | -134.3 |
| dfrtp_4 | passfail | 0.5 | 0.01 | +166.0 | -180.5 | -184.6 |
| dfrtp_4 | passfail | 0.5 | 0.5 | -112.9 | -161.9 | -184.6 |
| dfrtp_4 | passfail | 0.5 | 1.5 | -697.8 | -178.5 | -184.6 |
| dfrtp_4 | passfail | 1.5 | 0.01 | +258.1 | -262.7 | -270.9 |
| dfrtp_4 | passfail | 1.5 | 0.5 | -1.7 | -247.0 | -270.9 |
| dfrtp_4 | passfail | 1.5 | 1.5 | -553.2 | -263.3 | -270.9 |
| dfrtp_4 | pushout10 | 0.01 | 0.01 | +139.6 | -129.7 | -134.3 |
| dfrtp_4 | pushout10 | 0.01 | 0.5 | +142.5 | -108.9 | -134.3 |
| dfrtp_4 | pushout10 | 0.01 | 1.5 | +188.0 | -122.1 | -134.3 |
| dfrtp_4 | pushout10 | 0.5 | 0.01 | +196.2 | -180.5 | -184.6 |
| dfrtp_4 | pushout10 | 0.5 | 0.5 | +189.6 | -161.9 | -184.6 |
| dfrtp_4 | pushout10 | 0.5 | 1.5 | +221.8 | -178.5 | -184.6 |
| dfrtp_4 | pushout10 | 1.5 | 0.01 | +289.6 | -262.7 | -270.9 |
| dfrtp_4 | pushout10 | 1.5 | 0.5 | +284.8 | -247.0 | -270.9 |
| dfrtp_4 | pushout10 | 1.5 | 1.5 | +324.1 | -263.3 | -270.9 |
| dfstp_2 | passfail | 0.01 | 0.01 | +67.9 | -84.8 | -127.8 |
| dfstp_2 | passfail | 0.01 | 0.5 | +46.1 | -66.3 | -127.8 |
| dfstp_2 | passfail | 0.01 | 1.5 | +23.0 | -47.3 | -127.8 |
| dfstp_2 | passfail | 0.5 | 0.01 | +123.7 | -137.1 | -178.7 |
| dfstp_2 | passfail | 0.5 | 0.5 | +99.9 | -116.5 | -178.7 |
| dfstp_2 | passfail | 0.5 | 1.5 | +76.8 | -96.2 | -178.7 |
| dfstp_2 | passfail | 1.5 | 0.01 | +207.9 | -220.2 | -264.4 |
| dfstp_2 | passfail | 1.5 | 0.5 | +185.5 | -200.0 | -264.4 |
| dfstp_2 | passfail | 1.5 | 1.5 | +159.2 | -176.3 | -264.4 |
| dfstp_2 | pushout10 | 0.01 | 0.01 | +85.3 | -84.8 | -127.8 |
| dfstp_2 | pushout10 | 0.01 | 0.5 | +66.3 | -66.3 | -127.8 |
| dfstp_2 | pushout10 | 0.01 | 1.5 | +47.6 | -47.3 | -127.8 |
| dfstp_2 | pushout10 | 0.5 | 0.01 | +135.1 | -137.1 | -178.7 |
| dfstp_2 | pushout10 | 0.5 | 0.5 | +115.2 | -116.5 | -178.7 |
| dfstp_2 | pushout10 | 0.5 | 1.5 | +95.6 | -96.2 | -178.7 |
| dfstp_2 | pushout10 | 1.5 | 0.01 | +218.1 | -220.2 | -264.4 |
| dfstp_2 | pushout10 | 1.5 | 0.5 | +200.1 | -200.0 | -264.4 |
| dfstp_2 | pushout10 | 1.5 | 1.5 | +176.9 | -176.3 | -264.4 |
| dlrtp_1 | passfail | 0.01 | 0.01 | +11.5 | -24.8 | -78.6 |
| dlrtp_1 | passfail | 0.01 | 0.5 | -1.2 | -12.4 | -78.6 |
| dlrtp_1 | passfail | 0.01 | 1.5 | -11.1 | +0.6 | -78.6 |
| dlrtp_1 | passfail | 0.5 | 0.01 | +21.3 | -39.2 | -123.2 |
| dlrtp_1 | passfail | 0.5 | 0.5 | +8.5 | -24.5 | -123.2 |
| dlrtp_1 | passfail | 0.5 | 1.5 | -1.6 | -11.8 | -123.2 |
| dlrtp_1 | passfail | 1.5 | 0.01 | +17.4 | -45.9 | -192.1 |
| dlrtp_1 | passfail | 1.5 | 0.5 | +7.1 | -30.1 | -192.1 |
| dlrtp_1 | passfail | 1.5 | 1.5 | +0.4 | -17.2 | -192.1 |
| dlrtp_1 | pushout10 | 0.01 | 0.01 | +20.7 | -24.5 | -78.6 |
| dlrtp_1 | pushout10 | 0.01 | 0.5 | +8.4 | -11.9 | -78.6 |
| dlrtp_1 | pushout10 | 0.01 | 1.5 | -0.1 | +1.6 | -78.6 |
| dlrtp_1 | pushout10 | 0.5 | 0.01 | +41.0 | -38.8 | -123.2 |
| dlrtp_1 | pushout10 | 0.5 | 0.5 | +20.8 | -23.8 | -123.2 |
| dlrtp_1 | pushout10 | 0.5 | 1.5 | +11.0 | -10.6 | -123.2 |
| dlrtp_1 | pushout10 | 1.5 | 0.01 | +54.4 | -45.4 | -192.1 |
| dlrtp_1 | pushout10 | 1.5 | 0.5 | +24.0 | -29.3 | -192.1 |
| dlrtp_1 | pushout10 | 1.5 | 1.5 | +16.4 | -15.9 | -192.1 |
| sdfrtp_1 | passfail | 0.01 | 0.01 | +92.4 | -110.4 | -100.7 |
| sdfrtp_1 | passfail | 0.01 | 0.5 | -183.1 | -91.0 | -100.7 |
| sdfrtp_1 | passfail | 0.01 | 1.5 | -677.0 | -104.2 | -100.7 |
| sdfrtp_1 | passfail | 0.5 | 0.01 | +144.9 | -148.3 | -139.3 |
| sdfrtp_1 | passfail | 0.5 | 0.5 | -111.0 | -132.1 | -139.3 |
| sdfrtp_1 | passfail | 0.5 | 1.5 | -565.9 | -147.6 | -139.3 |
| sdfrtp_1 | passfail | 1.5 | 0.01 | +211.6 | -208.2 | -203.0 |
| sdfrtp_1 | passfail | 1.5 | 0.5 | -27.0 | -193.4 | -203.0 |
| sdfrtp_1 | passfail | 1.5 | 1.5 | -458.0 | -209.4 | -203.0 |
| sdfrtp_1 | pushout10 | 0.01 | 0.01 | +142.9 | -110.4 | -100.7 |
| sdfrtp_1 | pushout10 | 0.01 | 0.5 | +145.5 | -91.0 | -100.7 |
| sdfrtp_1 | pushout10 | 0.01 | 1.5 | +236.2 | -104.2 | -100.7 |
| sdfrtp_1 | pushout10 | 0.5 | 0.01 | +181.2 | -148.3 | -139.3 |
| sdfrtp_1 | pushout10 | 0.5 | 0.5 | +173.0 | -132.1 | -139.3 |
| sdfrtp_1 | pushout10 | 0.5 | 1.5 | +229.6 | -147.6 | -139.3 |
| sdfrtp_1 | pushout10 | 1.5 | 0.01 | +252.3 | -208.2 | -203.0 |
| sdfrtp_1 | pushout10 | 1.5 | 0.5 | +243.3 | -193.4 | -203.0 |
| sdfrtp_1 | pushout10 | 1.5 | 1.5 | +299.8 | -209.4 | -203.0 |

- dfrtn_1 passfail recovery: does not follow the clock-to-Q offset at every point
- dfrtn_1 passfail removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfrtn_1 pushout10 recovery: does not follow the clock-to-Q offset at every point
- dfrtn_1 pushout10 removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfrtp_1 passfail recovery: does not follow the clock-to-Q offset at every point
- dfrtp_1 passfail removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfrtp_1 pushout10 recovery: does not follow the clock-to-Q offset at every point
- dfrtp_1 pushout10 removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfrtp_4 passfail recovery: does not follow the clock-to-Q offset at every point
- dfrtp_4 passfail removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfrtp_4 pushout10 recovery: does not follow the clock-to-Q offset at every point
- dfrtp_4 pushout10 removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfstp_2 passfail recovery: does not follow the clock-to-Q offset at every point
- dfstp_2 passfail removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfstp_2 pushout10 recovery: does not follow the clock-to-Q offset at every point
- dfstp_2 pushout10 removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dlrtp_1 passfail recovery: does not follow the clock-to-Q offset at every point
- dlrtp_1 passfail removal: does not follow the clock-to-Q offset at every point
- dlrtp_1 pushout10 recovery: does not follow the clock-to-Q offset at every point
- dlrtp_1 pushout10 removal: does not follow the clock-to-Q offset at every point
- sdfrtp_1 passfail recovery: does not follow the clock-to-Q offset at every point
- sdfrtp_1 passfail removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- sdfrtp_1 pushout10 recovery: does not follow the clock-to-Q offset at every point
- sdfrtp_1 pushout10 removal: follows the clock-to-Q offset, so the plain netlist is the first cause

How far the conditioned start moved each written table from the DC start alone, in ps at the kit's grid points (written minus DC start; median, least and most), and the window between the written recovery and removal (recovery plus removal). Under pass-fail each start alone has no window, so there the two starts open all of it:

| cell | criterion | recovery moved | removal moved | window |
|---|---|---|---|---|
| dfrtn_1 | passfail | +29.5 (+17.1 to +57.8) | +0.0 (+0.0 to +0.0) | 29.6 (17.2 to 57.9) |
| dfrtn_1 | pushout10 | +3.5 (+0.0 to +11.9) | +0.0 (+0.0 to +0.0) | 349.0 (51.8 to 1002.3) |
| dfrtp_1 | passfail | +73.4 (+52.8 to +122.6) | +0.0 (+0.0 to +0.0) | 73.5 (52.9 to 122.7) |
| dfrtp_1 | pushout10 | +3.3 (+0.0 to +24.3) | +0.0 (+0.0 to +0.0) | 350.3 (86.3 to 1007.3) |
| dfrtp_4 | passfail | +73.4 (+52.9 to +122.5) | +0.0 (-0.0 to +0.0) | 73.5 (53.0 to 122.6) |
| dfrtp_4 | pushout10 | +1.1 (+0.0 to +25.5) | +0.0 (-0.0 to +0.0) | 376.0 (83.1 to 1133.2) |
| dfstp_2 | passfail | +4.4 (+2.5 to +6.5) | +0.0 (-0.0 to +0.0) | 4.5 (2.6 to 6.6) |
| dfstp_2 | pushout10 | +5.5 (+3.1 to +9.3) | +0.0 (-0.0 to +0.0) | 20.3 (12.9 to 31.2) |
| dlrtp_1 | passfail | +1.3 (+0.4 to +3.2) | +0.0 (-0.0 to +0.0) | 1.4 (0.5 to 3.3) |
| dlrtp_1 | pushout10 | +0.8 (-0.0 to +4.2) | +0.0 (-0.0 to +0.0) | 16.6 (10.0 to 38.7) |
| sdfrtp_1 | passfail | +73.0 (+55.2 to +122.1) | +0.0 (+0.0 to +0.0) | 74.6 (55.6 to 124.0) |
| sdfrtp_1 | pushout10 | +2.8 (-0.0 to +28.5) | +0.0 (+0.0 to +0.0) | 358.6 (93.1 to 1021.1) |

## hdll

![hdll histograms](kit_comparison_hdll.png)

| arc | criterion | points | median | worst | bins of 20 ps (start: count) |
|---|---|---|---|---|---|
| recovery | passfail | 45 | +12.7 | -609.9 | -620: 1, -520: 2, -500: 1, -440: 1, -420: 1, -400: 1, -360: 1, -300: 1, -120: 2, -100: 1, -80: 1, -60: 1, -40: 1, -20: 3, +0: 6, +20: 3, +40: 2, +60: 2, +80: 2, +100: 3, +120: 2, +140: 3, +160: 1, +180: 1, +220: 2 |
| recovery | pushout10 | 45 | +165.5 | +302.9 | +0: 3, +20: 4, +40: 3, +60: 1, +80: 2, +100: 1, +120: 1, +140: 5, +160: 6, +180: 5, +200: 4, +220: 3, +240: 2, +260: 3, +280: 1, +300: 1 |
| removal | passfail | 45 | -122.5 | -236.3 | -240: 4, -220: 2, -200: 2, -180: 5, -160: 5, -140: 5, -120: 7, -100: 4, -80: 1, -60: 2, -40: 5, -20: 3 |
| removal | pushout10 | 45 | -122.5 | -236.3 | -240: 4, -220: 2, -200: 2, -180: 5, -160: 5, -140: 5, -120: 7, -100: 4, -80: 1, -60: 2, -40: 5, -20: 3 |
| clock to q | any | 245 | -129.9 | -269.8 | -280: 1, -260: 6, -240: 9, -220: 3, -200: 10, -180: 22, -160: 42, -140: 42, -120: 33, -100: 19, -80: 22, -60: 8, -40: 10, -20: 1, +0: 4, +20: 2, +40: 1, +60: 5, +80: 3, +100: 2 |
| clear | any | 196 | -60.9 | -123.4 | -140: 1, -120: 11, -100: 27, -80: 65, -60: 64, -40: 28 |
| preset | any | 49 | -29.7 | -57.2 | -60: 5, -40: 31, -20: 6, +0: 1, +20: 6 |
| clear release | any | 49 | -18.0 | +67.2 | -60: 3, -40: 16, -20: 17, +0: 6, +40: 3, +60: 4 |
| mpw clock high | passfail | 15 | -481.2 | -1781.4 | -1800: 1, -1760: 2, -1740: 1, -1680: 1, -800: 1, -520: 1, -500: 1, -480: 1, -440: 1, -60: 2, -40: 1, +20: 1, +60: 1 |
| mpw clock high | pushout10 | 15 | -463.1 | -1718.2 | -1720: 1, -1700: 2, -1680: 1, -1640: 1, -780: 1, -500: 1, -480: 1, -460: 1, -420: 1, -60: 1, -40: 2, +40: 1, +100: 1 |
| mpw clock low | passfail | 12 | -273.4 | -1207.0 | -1220: 1, -1200: 3, -300: 1, -280: 3, -140: 1, -120: 1, -100: 2 |
| mpw clock low | pushout10 | 12 | -272.2 | -1206.2 | -1220: 1, -1200: 3, -280: 4, -120: 1, -100: 3 |
| mpw async | passfail | 15 | -167.9 | -1188.9 | -1200: 1, -1040: 2, -980: 1, -700: 1, -500: 1, -180: 3, -120: 3, -100: 1, -80: 1, -40: 1 |
| mpw async | pushout10 | 15 | -167.9 | -1188.9 | -1200: 1, -1040: 2, -860: 1, -700: 1, -500: 1, -180: 2, -120: 2, -100: 2, -80: 2, -40: 1 |
| buffer cell rise | any | 98 | -22.1 | -139.3 | -140: 7, -80: 2, -60: 11, -40: 36, -20: 31, +0: 5, +20: 2, +40: 4 |
| buffer cell fall | any | 98 | -15.2 | -75.9 | -80: 7, -60: 3, -40: 39, -20: 35, +0: 7, +20: 7 |
| buffer rise transition | any | 98 | -11.7 | -259.0 | -260: 7, -100: 7, -40: 7, -20: 57, +0: 10, +20: 3, +60: 7 |
| buffer fall transition | any | 98 | -10.0 | -105.8 | -120: 7, -40: 7, -20: 84 |

Each constraint offset beside the clock-to-Q offset of the same cell at the same clock transition and the kit's smallest load, in ps:

| cell | criterion | clock transition | release transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|---|---|
| dfrtp_1 | passfail | 0.01 | 0.01 | +114.0 | -130.7 | -120.9 |
| dfrtp_1 | passfail | 0.01 | 0.5 | -95.5 | -108.5 | -120.9 |
| dfrtp_1 | passfail | 0.01 | 1.5 | -480.3 | -113.1 | -120.9 |
| dfrtp_1 | passfail | 0.5 | 0.01 | +159.9 | -165.9 | -155.7 |
| dfrtp_1 | passfail | 0.5 | 0.5 | -38.3 | -145.4 | -155.7 |
| dfrtp_1 | passfail | 0.5 | 1.5 | -397.3 | -153.0 | -155.7 |
| dfrtp_1 | passfail | 1.5 | 0.01 | +233.3 | -230.3 | -223.4 |
| dfrtp_1 | passfail | 1.5 | 0.5 | +46.3 | -211.7 | -223.4 |
| dfrtp_1 | passfail | 1.5 | 1.5 | -292.2 | -220.3 | -223.4 |
| dfrtp_1 | pushout10 | 0.01 | 0.01 | +164.5 | -130.7 | -120.9 |
| dfrtp_1 | pushout10 | 0.01 | 0.5 | +161.9 | -108.5 | -120.9 |
| dfrtp_1 | pushout10 | 0.01 | 1.5 | +234.1 | -113.1 | -120.9 |
| dfrtp_1 | pushout10 | 0.5 | 0.01 | +198.3 | -165.9 | -155.7 |
| dfrtp_1 | pushout10 | 0.5 | 0.5 | +189.4 | -145.4 | -155.7 |
| dfrtp_1 | pushout10 | 0.5 | 1.5 | +236.0 | -153.0 | -155.7 |
| dfrtp_1 | pushout10 | 1.5 | 0.01 | +270.7 | -230.3 | -223.4 |
| dfrtp_1 | pushout10 | 1.5 | 0.5 | +262.1 | -211.7 | -223.4 |
| dfrtp_1 | pushout10 | 1.5 | 1.5 | +302.9 | -220.3 | -223.4 |
| dfrtp_4 | passfail | 0.01 | 0.01 | +105.4 | -133.0 | -141.2 |
| dfrtp_4 | passfail | 0.01 | 0.5 | -115.2 | -110.9 | -141.2 |
| dfrtp_4 | passfail | 0.01 | 1.5 | -609.9 | -116.6 | -141.2 |
| dfrtp_4 | passfail | 0.5 | 0.01 | +153.7 | -169.4 | -177.0 |
| dfrtp_4 | passfail | 0.5 | 0.5 | -56.7 | -147.8 | -177.0 |
| dfrtp_4 | passfail | 0.5 | 1.5 | -518.3 | -156.6 | -177.0 |
| dfrtp_4 | passfail | 1.5 | 0.01 | +228.3 | -236.3 | -245.9 |
| dfrtp_4 | passfail | 1.5 | 0.5 | +29.1 | -216.5 | -245.9 |
| dfrtp_4 | passfail | 1.5 | 1.5 | -407.1 | -226.4 | -245.9 |
| dfrtp_4 | pushout10 | 0.01 | 0.01 | +149.3 | -133.0 | -141.2 |
| dfrtp_4 | pushout10 | 0.01 | 0.5 | +146.4 | -110.9 | -141.2 |
| dfrtp_4 | pushout10 | 0.01 | 1.5 | +186.7 | -116.6 | -141.2 |
| dfrtp_4 | pushout10 | 0.5 | 0.01 | +188.5 | -169.4 | -177.0 |
| dfrtp_4 | pushout10 | 0.5 | 0.5 | +179.4 | -147.8 | -177.0 |
| dfrtp_4 | pushout10 | 0.5 | 1.5 | +209.0 | -156.6 | -177.0 |
| dfrtp_4 | pushout10 | 1.5 | 0.01 | +262.1 | -236.3 | -245.9 |
| dfrtp_4 | pushout10 | 1.5 | 0.5 | +254.3 | -216.5 | -245.9 |
| dfrtp_4 | pushout10 | 1.5 | 1.5 | +285.5 | -226.4 | -245.9 |
| dfstp_2 | passfail | 0.01 | 0.01 | +68.3 | -86.6 | -130.2 |
| dfstp_2 | passfail | 0.01 | 0.5 | +50.0 | -70.7 | -130.2 |
| dfstp_2 | passfail | 0.01 | 1.5 | +27.1 | -53.5 | -130.2 |
| dfstp_2 | passfail | 0.5 | 0.01 | +107.8 | -122.5 | -164.7 |
| dfstp_2 | passfail | 0.5 | 0.5 | +87.3 | -105.7 | -164.7 |
| dfstp_2 | passfail | 0.5 | 1.5 | +65.8 | -87.4 | -164.7 |
| dfstp_2 | passfail | 1.5 | 0.01 | +174.9 | -187.3 | -230.6 |
| dfstp_2 | passfail | 1.5 | 0.5 | +154.2 | -170.5 | -230.6 |
| dfstp_2 | passfail | 1.5 | 1.5 | +129.7 | -148.9 | -230.6 |
| dfstp_2 | pushout10 | 0.01 | 0.01 | +86.1 | -86.6 | -130.2 |
| dfstp_2 | pushout10 | 0.01 | 0.5 | +69.9 | -70.7 | -130.2 |
| dfstp_2 | pushout10 | 0.01 | 1.5 | +51.2 | -53.5 | -130.2 |
| dfstp_2 | pushout10 | 0.5 | 0.01 | +120.2 | -122.5 | -164.7 |
| dfstp_2 | pushout10 | 0.5 | 0.5 | +102.9 | -105.7 | -164.7 |
| dfstp_2 | pushout10 | 0.5 | 1.5 | +85.1 | -87.4 | -164.7 |
| dfstp_2 | pushout10 | 1.5 | 0.01 | +185.3 | -187.3 | -230.6 |
| dfstp_2 | pushout10 | 1.5 | 0.5 | +168.5 | -170.5 | -230.6 |
| dfstp_2 | pushout10 | 1.5 | 1.5 | +147.4 | -148.9 | -230.6 |
| dlrtp_1 | passfail | 0.01 | 0.01 | +16.7 | -30.1 | -69.7 |
| dlrtp_1 | passfail | 0.01 | 0.75 | +4.5 | -18.4 | -69.7 |
| dlrtp_1 | passfail | 0.01 | 1.5 | -1.8 | -10.1 | -69.7 |
| dlrtp_1 | passfail | 0.75 | 0.01 | +26.1 | -45.3 | -125.6 |
| dlrtp_1 | passfail | 0.75 | 0.75 | +12.7 | -31.6 | -125.6 |
| dlrtp_1 | passfail | 0.75 | 1.5 | +7.7 | -24.7 | -125.6 |
| dlrtp_1 | passfail | 1.5 | 0.01 | +12.1 | -39.9 | -166.6 |
| dlrtp_1 | passfail | 1.5 | 0.75 | +2.0 | -24.4 | -166.6 |
| dlrtp_1 | passfail | 1.5 | 1.5 | -4.1 | -16.7 | -166.6 |
| dlrtp_1 | pushout10 | 0.01 | 0.01 | +27.6 | -30.0 | -69.7 |
| dlrtp_1 | pushout10 | 0.01 | 0.75 | +16.5 | -18.2 | -69.7 |
| dlrtp_1 | pushout10 | 0.01 | 1.5 | +10.8 | -9.7 | -69.7 |
| dlrtp_1 | pushout10 | 0.75 | 0.01 | +47.9 | -45.1 | -125.6 |
| dlrtp_1 | pushout10 | 0.75 | 0.75 | +28.0 | -31.3 | -125.6 |
| dlrtp_1 | pushout10 | 0.75 | 1.5 | +22.5 | -24.3 | -125.6 |
| dlrtp_1 | pushout10 | 1.5 | 0.01 | +45.2 | -39.7 | -166.6 |
| dlrtp_1 | pushout10 | 1.5 | 0.75 | +20.7 | -24.1 | -166.6 |
| dlrtp_1 | pushout10 | 1.5 | 1.5 | +13.5 | -16.2 | -166.6 |
| sdfrtp_1 | passfail | 0.01 | 0.01 | +97.1 | -112.6 | -108.3 |
| sdfrtp_1 | passfail | 0.01 | 0.5 | -115.9 | -91.1 | -108.3 |
| sdfrtp_1 | passfail | 0.01 | 1.5 | -510.7 | -97.2 | -108.3 |
| sdfrtp_1 | passfail | 0.5 | 0.01 | +136.9 | -139.8 | -134.4 |
| sdfrtp_1 | passfail | 0.5 | 0.5 | -67.1 | -119.9 | -134.4 |
| sdfrtp_1 | passfail | 0.5 | 1.5 | -437.1 | -127.8 | -134.4 |
| sdfrtp_1 | passfail | 1.5 | 0.01 | +189.4 | -183.3 | -182.2 |
| sdfrtp_1 | passfail | 1.5 | 0.5 | -2.5 | -166.1 | -182.2 |
| sdfrtp_1 | passfail | 1.5 | 1.5 | -355.3 | -174.3 | -182.2 |
| sdfrtp_1 | pushout10 | 0.01 | 0.01 | +155.3 | -112.6 | -108.3 |
| sdfrtp_1 | pushout10 | 0.01 | 0.5 | +145.5 | -91.1 | -108.3 |
| sdfrtp_1 | pushout10 | 0.01 | 1.5 | +215.7 | -97.2 | -108.3 |
| sdfrtp_1 | pushout10 | 0.5 | 0.01 | +179.4 | -139.8 | -134.4 |
| sdfrtp_1 | pushout10 | 0.5 | 0.5 | +165.5 | -119.9 | -134.4 |
| sdfrtp_1 | pushout10 | 0.5 | 1.5 | +210.2 | -127.8 | -134.4 |
| sdfrtp_1 | pushout10 | 1.5 | 0.01 | +231.3 | -183.3 | -182.2 |
| sdfrtp_1 | pushout10 | 1.5 | 0.5 | +218.4 | -166.1 | -182.2 |
| sdfrtp_1 | pushout10 | 1.5 | 1.5 | +257.5 | -174.3 | -182.2 |

- dfrtp_1 passfail recovery: does not follow the clock-to-Q offset at every point
- dfrtp_1 passfail removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfrtp_1 pushout10 recovery: does not follow the clock-to-Q offset at every point
- dfrtp_1 pushout10 removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfrtp_4 passfail recovery: does not follow the clock-to-Q offset at every point
- dfrtp_4 passfail removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfrtp_4 pushout10 recovery: does not follow the clock-to-Q offset at every point
- dfrtp_4 pushout10 removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfstp_2 passfail recovery: does not follow the clock-to-Q offset at every point
- dfstp_2 passfail removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dfstp_2 pushout10 recovery: does not follow the clock-to-Q offset at every point
- dfstp_2 pushout10 removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dlrtp_1 passfail recovery: does not follow the clock-to-Q offset at every point
- dlrtp_1 passfail removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- dlrtp_1 pushout10 recovery: does not follow the clock-to-Q offset at every point
- dlrtp_1 pushout10 removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- sdfrtp_1 passfail recovery: does not follow the clock-to-Q offset at every point
- sdfrtp_1 passfail removal: follows the clock-to-Q offset, so the plain netlist is the first cause
- sdfrtp_1 pushout10 recovery: does not follow the clock-to-Q offset at every point
- sdfrtp_1 pushout10 removal: follows the clock-to-Q offset, so the plain netlist is the first cause

How far the conditioned start moved each written table from the DC start alone, in ps at the kit's grid points (written minus DC start; median, least and most), and the window between the written recovery and removal (recovery plus removal). Under pass-fail each start alone has no window, so there the two starts open all of it:

| cell | criterion | recovery moved | removal moved | window |
|---|---|---|---|---|
| dfrtp_1 | passfail | +65.6 (+57.7 to +107.8) | +0.0 (-0.0 to +0.0) | 65.7 (57.8 to 107.9) |
| dfrtp_1 | pushout10 | +7.8 (+0.0 to +24.4) | +0.0 (-0.0 to +0.0) | 293.4 (95.6 to 809.8) |
| dfrtp_4 | passfail | +65.6 (+57.8 to +107.7) | +0.0 (+0.0 to +0.0) | 65.7 (57.9 to 107.8) |
| dfrtp_4 | pushout10 | +5.1 (+0.0 to +25.7) | +0.0 (+0.0 to +0.0) | 301.8 (92.0 to 891.9) |
| dfstp_2 | passfail | +3.9 (+2.5 to +5.6) | +0.0 (+0.0 to +0.0) | 3.9 (2.6 to 5.7) |
| dfstp_2 | pushout10 | +5.0 (+3.0 to +7.9) | +0.0 (+0.0 to +0.0) | 20.6 (13.0 to 29.8) |
| dlrtp_1 | passfail | +1.0 (+0.3 to +1.8) | +0.0 (-0.0 to +0.0) | 1.1 (0.4 to 1.9) |
| dlrtp_1 | pushout10 | +0.7 (+0.0 to +2.9) | +0.0 (-0.0 to +0.0) | 16.9 (11.4 to 33.9) |
| sdfrtp_1 | passfail | +65.5 (+60.1 to +107.2) | +0.0 (-0.0 to +0.0) | 67.2 (60.5 to 109.1) |
| sdfrtp_1 | pushout10 | +7.3 (+0.0 to +29.7) | +0.0 (-0.0 to +0.0) | 299.8 (104.5 to 820.7) |
