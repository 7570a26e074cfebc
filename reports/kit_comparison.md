# Own tables against the kit's

Written by `make compare` at commit d7afc34 from the committed libraries in lib/tt/ and the kits' Liberty, for dfrtp_1, dfrtp_4, dfstp_2, dfrtn_1, dlrtp_1, sdfrtp_1 at tt. `make lib` measured the libraries with ngspice on the kits' plain netlists. Every figure is own minus kit in ps, read at the kit's own grid points, which are points of every written table. The criteria are pass-fail and clock-to-Q pushout, fraction 0.10, with a pushout fraction of 0.10; delays do not depend on the criterion and are counted once. The rows are in kit_comparison.csv.

The plain netlists carry no wiring parasitics, so their clock-to-Q lies well below the kit's. Where a cell's recovery or removal offsets have the sign of its clock-to-Q offset at every kit grid point, the lists below name the plain netlist as the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.

The pulse widths (mpw) are read at the kit's index of the pin's transition: the clock pin's high and low pulses and the asynchronous pin's asserting pulse. The kit's entries at 0.5 and 1.5 ns equal the transition divided by 0.6, the full length of one ramp, while Lirem's short pulses are two ramps that meet where they cross, with the width taken between the input thresholds, so the slow entries differ by design.

## hd

![hd histograms](kit_comparison_hd.png)

| arc | criterion | points | median | worst | bins of 20 ps (start: count) |
|---|---|---|---|---|---|
| recovery | passfail | 54 | -2.5 | -945.0 | -960: 1, -820: 1, -800: 1, -760: 1, -740: 1, -700: 1, -680: 1, -640: 2, -600: 1, -520: 1, -500: 1, -280: 1, -260: 1, -240: 1, -220: 1, -200: 2, -160: 2, -120: 1, -100: 1, -80: 1, -60: 1, -20: 4, +0: 5, +20: 2, +40: 3, +60: 3, +80: 2, +100: 1, +120: 3, +140: 2, +180: 1, +200: 4 |
| recovery | pushout10 | 54 | +186.3 | +356.5 | -20: 1, +0: 3, +20: 4, +40: 3, +80: 2, +100: 3, +120: 2, +140: 3, +160: 5, +180: 7, +200: 2, +220: 7, +240: 3, +260: 4, +280: 2, +300: 1, +320: 1, +340: 1 |
| removal | passfail | 54 | -152.6 | -263.4 | -280: 4, -260: 3, -240: 3, -220: 3, -200: 5, -180: 8, -160: 3, -140: 6, -120: 5, -100: 3, -80: 1, -60: 2, -40: 4, -20: 3, +0: 1 |
| removal | pushout10 | 54 | -152.6 | -263.4 | -280: 4, -260: 3, -240: 3, -220: 3, -200: 5, -180: 8, -160: 3, -140: 6, -120: 5, -100: 3, -80: 1, -60: 2, -40: 4, -20: 3, +0: 1 |
| clock to q | any | 294 | -130.7 | -301.7 | -320: 1, -300: 1, -280: 12, -260: 4, -240: 5, -220: 9, -200: 21, -180: 15, -160: 48, -140: 56, -120: 28, -100: 26, -80: 25, -60: 3, -40: 8, -20: 3, +0: 6, +20: 2, +40: 2, +60: 2, +80: 5, +100: 2, +120: 4, +140: 1, +180: 2, +200: 3 |
| clear | any | 245 | -63.5 | -168.0 | -180: 2, -160: 2, -140: 16, -120: 28, -100: 23, -80: 70, -60: 75, -40: 29 |
| preset | any | 49 | -92.5 | -144.2 | -160: 4, -140: 1, -120: 6, -100: 24, -80: 3, -60: 4, -40: 1, -20: 1, +0: 5 |
| mpw clock high | passfail | 18 | -680.1 | -2431.0 | -2440: 1, -2380: 4, -2320: 1, -720: 1, -700: 2, -680: 2, -640: 1, -160: 1, -120: 1, -100: 2, -80: 1, -60: 1 |
| mpw clock high | pushout10 | 18 | -662.6 | -2375.9 | -2380: 2, -2320: 3, -2260: 1, -700: 1, -680: 3, -660: 1, -620: 1, -140: 1, -100: 1, -80: 3, -60: 1 |
| mpw clock low | passfail | 15 | -483.5 | -1842.5 | -1860: 2, -1840: 3, -500: 5, -140: 1, -100: 4 |
| mpw clock low | pushout10 | 15 | -482.1 | -1842.4 | -1860: 2, -1840: 2, -1820: 1, -500: 4, -480: 1, -120: 1, -100: 3, -80: 1 |
| mpw async | passfail | 15 | -343.7 | -1814.9 | -1820: 1, -1600: 3, -1540: 1, -480: 1, -360: 3, -340: 1, -140: 1, -100: 1, -40: 1, +0: 2 |
| mpw async | pushout10 | 15 | -343.7 | -1814.9 | -1820: 1, -1600: 3, -1420: 1, -480: 1, -360: 3, -260: 1, -140: 1, -80: 1, -40: 1, +0: 2 |

Each constraint offset beside the clock-to-Q offset of the same cell at the same clock transition and the kit's smallest load, in ps:

| cell | criterion | clock transition | release transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|---|---|
| dfrtn_1 | passfail | 0.01 | 0.01 | +73.9 | -179.1 | -151.8 |
| dfrtn_1 | passfail | 0.01 | 0.5 | -209.5 | -156.9 | -151.8 |
| dfrtn_1 | passfail | 0.01 | 1.5 | -723.3 | -168.0 | -151.8 |
| dfrtn_1 | passfail | 0.5 | 0.01 | +124.3 | -203.9 | -175.6 |
| dfrtn_1 | passfail | 0.5 | 0.5 | -149.9 | -182.4 | -175.6 |
| dfrtn_1 | passfail | 0.5 | 1.5 | -625.1 | -195.4 | -175.6 |
| dfrtn_1 | passfail | 1.5 | 0.01 | +200.3 | -248.2 | -227.5 |
| dfrtn_1 | passfail | 1.5 | 0.5 | -63.4 | -227.4 | -227.5 |
| dfrtn_1 | passfail | 1.5 | 1.5 | -502.5 | -238.8 | -227.5 |
| dfrtn_1 | pushout10 | 0.01 | 0.01 | +172.8 | -179.1 | -151.8 |
| dfrtn_1 | pushout10 | 0.01 | 0.5 | +193.3 | -156.9 | -151.8 |
| dfrtn_1 | pushout10 | 0.01 | 1.5 | +276.3 | -168.0 | -151.8 |
| dfrtn_1 | pushout10 | 0.5 | 0.01 | +196.2 | -203.9 | -175.6 |
| dfrtn_1 | pushout10 | 0.5 | 0.5 | +195.2 | -182.4 | -175.6 |
| dfrtn_1 | pushout10 | 0.5 | 1.5 | +227.3 | -195.4 | -175.6 |
| dfrtn_1 | pushout10 | 1.5 | 0.01 | +246.1 | -248.2 | -227.5 |
| dfrtn_1 | pushout10 | 1.5 | 0.5 | +238.1 | -227.4 | -227.5 |
| dfrtn_1 | pushout10 | 1.5 | 1.5 | +249.1 | -238.8 | -227.5 |
| dfrtp_1 | passfail | 0.01 | 0.01 | +57.5 | -129.8 | -117.7 |
| dfrtp_1 | passfail | 0.01 | 0.5 | -225.8 | -108.9 | -117.7 |
| dfrtp_1 | passfail | 0.01 | 1.5 | -749.6 | -122.2 | -117.7 |
| dfrtp_1 | passfail | 0.5 | 0.01 | +123.1 | -179.4 | -167.8 |
| dfrtp_1 | passfail | 0.5 | 0.5 | -145.9 | -162.0 | -167.8 |
| dfrtp_1 | passfail | 0.5 | 1.5 | -626.2 | -178.5 | -167.8 |
| dfrtp_1 | passfail | 1.5 | 0.01 | +211.4 | -262.9 | -254.2 |
| dfrtp_1 | passfail | 1.5 | 0.5 | -43.8 | -247.1 | -254.2 |
| dfrtp_1 | passfail | 1.5 | 1.5 | -497.4 | -263.4 | -254.2 |
| dfrtp_1 | pushout10 | 0.01 | 0.01 | +134.0 | -129.8 | -117.7 |
| dfrtp_1 | pushout10 | 0.01 | 0.5 | +162.1 | -108.9 | -117.7 |
| dfrtp_1 | pushout10 | 0.01 | 1.5 | +254.8 | -122.2 | -117.7 |
| dfrtp_1 | pushout10 | 0.5 | 0.01 | +187.0 | -179.4 | -167.8 |
| dfrtp_1 | pushout10 | 0.5 | 0.5 | +200.9 | -162.0 | -167.8 |
| dfrtp_1 | pushout10 | 0.5 | 1.5 | +265.9 | -178.5 | -167.8 |
| dfrtp_1 | pushout10 | 1.5 | 0.01 | +278.4 | -262.9 | -254.2 |
| dfrtp_1 | pushout10 | 1.5 | 0.5 | +291.6 | -247.1 | -254.2 |
| dfrtp_1 | pushout10 | 1.5 | 1.5 | +356.5 | -263.4 | -254.2 |
| dfrtp_4 | passfail | 0.01 | 0.01 | +46.4 | -129.7 | -134.3 |
| dfrtp_4 | passfail | 0.01 | 0.5 | -268.6 | -108.9 | -134.3 |
| dfrtp_4 | passfail | 0.01 | 1.5 | -945.0 | -122.1 | -134.3 |
| dfrtp_4 | passfail | 0.5 | 0.01 | +113.2 | -180.5 | -184.6 |
| dfrtp_4 | passfail | 0.5 | 0.5 | -186.3 | -161.9 | -184.6 |
| dfrtp_4 | passfail | 0.5 | 1.5 | -814.2 | -178.5 | -184.6 |
| dfrtp_4 | passfail | 1.5 | 0.01 | +202.7 | -262.7 | -270.9 |
| dfrtp_4 | passfail | 1.5 | 0.5 | -81.7 | -247.0 | -270.9 |
| dfrtp_4 | passfail | 1.5 | 1.5 | -675.7 | -263.3 | -270.9 |
| dfrtp_4 | pushout10 | 0.01 | 0.01 | +117.3 | -129.7 | -134.3 |
| dfrtp_4 | pushout10 | 0.01 | 0.5 | +141.5 | -108.9 | -134.3 |
| dfrtp_4 | pushout10 | 0.01 | 1.5 | +185.5 | -122.1 | -134.3 |
| dfrtp_4 | pushout10 | 0.5 | 0.01 | +172.4 | -180.5 | -184.6 |
| dfrtp_4 | pushout10 | 0.5 | 0.5 | +188.5 | -161.9 | -184.6 |
| dfrtp_4 | pushout10 | 0.5 | 1.5 | +221.5 | -178.5 | -184.6 |
| dfrtp_4 | pushout10 | 1.5 | 0.01 | +264.5 | -262.7 | -270.9 |
| dfrtp_4 | pushout10 | 1.5 | 0.5 | +282.7 | -247.0 | -270.9 |
| dfrtp_4 | pushout10 | 1.5 | 1.5 | +327.2 | -263.3 | -270.9 |
| dfstp_2 | passfail | 0.01 | 0.01 | +65.0 | -84.8 | -127.8 |
| dfstp_2 | passfail | 0.01 | 0.5 | +41.6 | -66.3 | -127.8 |
| dfstp_2 | passfail | 0.01 | 1.5 | +16.5 | -47.3 | -127.8 |
| dfstp_2 | passfail | 0.5 | 0.01 | +120.9 | -137.1 | -178.7 |
| dfstp_2 | passfail | 0.5 | 0.5 | +95.5 | -116.5 | -178.7 |
| dfstp_2 | passfail | 0.5 | 1.5 | +70.3 | -96.2 | -178.7 |
| dfstp_2 | passfail | 1.5 | 0.01 | +205.3 | -220.2 | -264.4 |
| dfstp_2 | passfail | 1.5 | 0.5 | +181.4 | -200.0 | -264.4 |
| dfstp_2 | passfail | 1.5 | 1.5 | +152.8 | -176.3 | -264.4 |
| dfstp_2 | pushout10 | 0.01 | 0.01 | +80.2 | -84.8 | -127.8 |
| dfstp_2 | pushout10 | 0.01 | 0.5 | +59.8 | -66.3 | -127.8 |
| dfstp_2 | pushout10 | 0.01 | 1.5 | +38.3 | -47.3 | -127.8 |
| dfstp_2 | pushout10 | 0.5 | 0.01 | +131.4 | -137.1 | -178.7 |
| dfstp_2 | pushout10 | 0.5 | 0.5 | +109.7 | -116.5 | -178.7 |
| dfstp_2 | pushout10 | 0.5 | 1.5 | +87.5 | -96.2 | -178.7 |
| dfstp_2 | pushout10 | 1.5 | 0.01 | +215.0 | -220.2 | -264.4 |
| dfstp_2 | pushout10 | 1.5 | 0.5 | +195.2 | -200.0 | -264.4 |
| dfstp_2 | pushout10 | 1.5 | 1.5 | +169.5 | -176.3 | -264.4 |
| dlrtp_1 | passfail | 0.01 | 0.01 | +11.1 | -24.8 | -78.6 |
| dlrtp_1 | passfail | 0.01 | 0.5 | -2.5 | -12.4 | -78.6 |
| dlrtp_1 | passfail | 0.01 | 1.5 | -14.3 | +0.6 | -78.6 |
| dlrtp_1 | passfail | 0.5 | 0.01 | +20.7 | -39.2 | -123.2 |
| dlrtp_1 | passfail | 0.5 | 0.5 | +7.2 | -24.5 | -123.2 |
| dlrtp_1 | passfail | 0.5 | 1.5 | -4.4 | -11.8 | -123.2 |
| dlrtp_1 | passfail | 1.5 | 0.01 | +16.4 | -45.9 | -192.1 |
| dlrtp_1 | passfail | 1.5 | 0.5 | +5.4 | -30.1 | -192.1 |
| dlrtp_1 | passfail | 1.5 | 1.5 | -2.6 | -17.2 | -192.1 |
| dlrtp_1 | pushout10 | 0.01 | 0.01 | +20.6 | -24.5 | -78.6 |
| dlrtp_1 | pushout10 | 0.01 | 0.5 | +7.1 | -11.9 | -78.6 |
| dlrtp_1 | pushout10 | 0.01 | 1.5 | -4.3 | +1.6 | -78.6 |
| dlrtp_1 | pushout10 | 0.5 | 0.01 | +40.9 | -38.8 | -123.2 |
| dlrtp_1 | pushout10 | 0.5 | 0.5 | +20.0 | -23.8 | -123.2 |
| dlrtp_1 | pushout10 | 0.5 | 1.5 | +8.0 | -10.6 | -123.2 |
| dlrtp_1 | pushout10 | 1.5 | 0.01 | +54.5 | -45.4 | -192.1 |
| dlrtp_1 | pushout10 | 1.5 | 0.5 | +23.6 | -29.3 | -192.1 |
| dlrtp_1 | pushout10 | 1.5 | 1.5 | +14.1 | -15.9 | -192.1 |
| sdfrtp_1 | passfail | 0.01 | 0.01 | +37.2 | -110.4 | -100.7 |
| sdfrtp_1 | passfail | 0.01 | 0.5 | -249.6 | -91.0 | -100.7 |
| sdfrtp_1 | passfail | 0.01 | 1.5 | -784.2 | -104.2 | -100.7 |
| sdfrtp_1 | passfail | 0.5 | 0.01 | +89.5 | -148.3 | -139.3 |
| sdfrtp_1 | passfail | 0.5 | 0.5 | -184.0 | -132.1 | -139.3 |
| sdfrtp_1 | passfail | 0.5 | 1.5 | -681.5 | -147.6 | -139.3 |
| sdfrtp_1 | passfail | 1.5 | 0.01 | +153.9 | -208.2 | -203.0 |
| sdfrtp_1 | passfail | 1.5 | 0.5 | -107.3 | -193.4 | -203.0 |
| sdfrtp_1 | passfail | 1.5 | 1.5 | -580.2 | -209.4 | -203.0 |
| sdfrtp_1 | pushout10 | 0.01 | 0.01 | +116.6 | -110.4 | -100.7 |
| sdfrtp_1 | pushout10 | 0.01 | 0.5 | +144.2 | -91.0 | -100.7 |
| sdfrtp_1 | pushout10 | 0.01 | 1.5 | +233.5 | -104.2 | -100.7 |
| sdfrtp_1 | pushout10 | 0.5 | 0.01 | +156.3 | -148.3 | -139.3 |
| sdfrtp_1 | pushout10 | 0.5 | 0.5 | +170.0 | -132.1 | -139.3 |
| sdfrtp_1 | pushout10 | 0.5 | 1.5 | +229.1 | -147.6 | -139.3 |
| sdfrtp_1 | pushout10 | 1.5 | 0.01 | +224.2 | -208.2 | -203.0 |
| sdfrtp_1 | pushout10 | 1.5 | 0.5 | +238.2 | -193.4 | -203.0 |
| sdfrtp_1 | pushout10 | 1.5 | 1.5 | +302.4 | -209.4 | -203.0 |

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

## hdll

![hdll histograms](kit_comparison_hdll.png)

| arc | criterion | points | median | worst | bins of 20 ps (start: count) |
|---|---|---|---|---|---|
| recovery | passfail | 45 | +6.1 | -705.1 | -720: 1, -640: 1, -620: 1, -580: 1, -540: 1, -520: 1, -500: 1, -480: 1, -420: 1, -180: 2, -160: 1, -140: 2, -120: 1, -80: 1, -60: 1, -40: 1, -20: 2, +0: 6, +20: 3, +40: 3, +60: 3, +80: 2, +100: 2, +120: 2, +140: 1, +160: 3 |
| recovery | pushout10 | 45 | +154.2 | +303.9 | +0: 3, +20: 4, +40: 3, +60: 2, +80: 2, +100: 1, +120: 4, +140: 5, +160: 4, +180: 3, +200: 5, +220: 3, +240: 4, +280: 1, +300: 1 |
| removal | passfail | 45 | -122.5 | -236.3 | -240: 4, -220: 2, -200: 2, -180: 5, -160: 5, -140: 5, -120: 7, -100: 4, -80: 1, -60: 2, -40: 5, -20: 3 |
| removal | pushout10 | 45 | -122.5 | -236.3 | -240: 4, -220: 2, -200: 2, -180: 5, -160: 5, -140: 5, -120: 7, -100: 4, -80: 1, -60: 2, -40: 5, -20: 3 |
| clock to q | any | 245 | -129.9 | -269.8 | -280: 1, -260: 6, -240: 9, -220: 3, -200: 10, -180: 22, -160: 42, -140: 42, -120: 33, -100: 19, -80: 22, -60: 8, -40: 10, -20: 1, +0: 4, +20: 2, +40: 1, +60: 5, +80: 3, +100: 2 |
| clear | any | 196 | -60.9 | -123.4 | -140: 1, -120: 11, -100: 27, -80: 65, -60: 64, -40: 28 |
| preset | any | 49 | -29.7 | -57.2 | -60: 5, -40: 31, -20: 6, +0: 1, +20: 6 |
| mpw clock high | passfail | 15 | -481.2 | -1781.4 | -1800: 1, -1760: 2, -1740: 1, -1680: 1, -800: 1, -520: 1, -500: 1, -480: 1, -440: 1, -60: 2, -40: 1, +20: 1, +60: 1 |
| mpw clock high | pushout10 | 15 | -463.1 | -1718.2 | -1720: 1, -1700: 2, -1680: 1, -1640: 1, -780: 1, -500: 1, -480: 1, -460: 1, -420: 1, -60: 1, -40: 2, +40: 1, +100: 1 |
| mpw clock low | passfail | 12 | -273.5 | -1207.1 | -1220: 1, -1200: 3, -300: 1, -280: 3, -140: 1, -120: 1, -100: 2 |
| mpw clock low | pushout10 | 12 | -272.3 | -1206.4 | -1220: 1, -1200: 3, -280: 4, -120: 1, -100: 3 |
| mpw async | passfail | 12 | -172.5 | -1189.2 | -1200: 1, -1040: 2, -980: 1, -500: 1, -180: 3, -140: 2, -120: 1, -40: 1 |
| mpw async | pushout10 | 12 | -172.5 | -1189.2 | -1200: 1, -1040: 2, -860: 1, -500: 1, -180: 2, -140: 2, -100: 1, -80: 1, -40: 1 |

Each constraint offset beside the clock-to-Q offset of the same cell at the same clock transition and the kit's smallest load, in ps:

| cell | criterion | clock transition | release transition | recovery | removal | clock-to-Q |
|---|---|---|---|---|---|---|
| dfrtp_1 | passfail | 0.01 | 0.01 | +54.8 | -130.7 | -120.9 |
| dfrtp_1 | passfail | 0.01 | 0.5 | -157.9 | -108.5 | -120.9 |
| dfrtp_1 | passfail | 0.01 | 1.5 | -575.6 | -113.1 | -120.9 |
| dfrtp_1 | passfail | 0.5 | 0.01 | +102.2 | -165.9 | -155.7 |
| dfrtp_1 | passfail | 0.5 | 0.5 | -103.9 | -145.4 | -155.7 |
| dfrtp_1 | passfail | 0.5 | 1.5 | -499.1 | -153.0 | -155.7 |
| dfrtp_1 | passfail | 1.5 | 0.01 | +175.2 | -230.3 | -223.4 |
| dfrtp_1 | passfail | 1.5 | 0.5 | -23.0 | -211.7 | -223.4 |
| dfrtp_1 | passfail | 1.5 | 1.5 | -400.0 | -220.3 | -223.4 |
| dfrtp_1 | pushout10 | 0.01 | 0.01 | +139.7 | -130.7 | -120.9 |
| dfrtp_1 | pushout10 | 0.01 | 0.5 | +154.2 | -108.5 | -120.9 |
| dfrtp_1 | pushout10 | 0.01 | 1.5 | +231.9 | -113.1 | -120.9 |
| dfrtp_1 | pushout10 | 0.5 | 0.01 | +174.9 | -165.9 | -155.7 |
| dfrtp_1 | pushout10 | 0.5 | 0.5 | +181.2 | -145.4 | -155.7 |
| dfrtp_1 | pushout10 | 0.5 | 1.5 | +234.9 | -153.0 | -155.7 |
| dfrtp_1 | pushout10 | 1.5 | 0.01 | +246.9 | -230.3 | -223.4 |
| dfrtp_1 | pushout10 | 1.5 | 0.5 | +253.3 | -211.7 | -223.4 |
| dfrtp_1 | pushout10 | 1.5 | 1.5 | +303.9 | -220.3 | -223.4 |
| dfrtp_4 | passfail | 0.01 | 0.01 | +46.1 | -133.0 | -141.2 |
| dfrtp_4 | passfail | 0.01 | 0.5 | -177.4 | -110.9 | -141.2 |
| dfrtp_4 | passfail | 0.01 | 1.5 | -705.1 | -116.6 | -141.2 |
| dfrtp_4 | passfail | 0.5 | 0.01 | +95.9 | -169.4 | -177.0 |
| dfrtp_4 | passfail | 0.5 | 0.5 | -122.3 | -147.8 | -177.0 |
| dfrtp_4 | passfail | 0.5 | 1.5 | -620.0 | -156.6 | -177.0 |
| dfrtp_4 | passfail | 1.5 | 0.01 | +170.2 | -236.3 | -245.9 |
| dfrtp_4 | passfail | 1.5 | 0.5 | -40.1 | -216.5 | -245.9 |
| dfrtp_4 | passfail | 1.5 | 1.5 | -514.8 | -226.4 | -245.9 |
| dfrtp_4 | pushout10 | 0.01 | 0.01 | +125.0 | -133.0 | -141.2 |
| dfrtp_4 | pushout10 | 0.01 | 0.5 | +141.7 | -110.9 | -141.2 |
| dfrtp_4 | pushout10 | 0.01 | 1.5 | +184.8 | -116.6 | -141.2 |
| dfrtp_4 | pushout10 | 0.5 | 0.01 | +163.5 | -169.4 | -177.0 |
| dfrtp_4 | pushout10 | 0.5 | 0.5 | +173.9 | -147.8 | -177.0 |
| dfrtp_4 | pushout10 | 0.5 | 1.5 | +207.9 | -156.6 | -177.0 |
| dfrtp_4 | pushout10 | 1.5 | 0.01 | +236.6 | -236.3 | -245.9 |
| dfrtp_4 | pushout10 | 1.5 | 0.5 | +248.2 | -216.5 | -245.9 |
| dfrtp_4 | pushout10 | 1.5 | 1.5 | +286.3 | -226.4 | -245.9 |
| dfstp_2 | passfail | 0.01 | 0.01 | +65.6 | -86.6 | -130.2 |
| dfstp_2 | passfail | 0.01 | 0.5 | +46.1 | -70.7 | -130.2 |
| dfstp_2 | passfail | 0.01 | 1.5 | +21.5 | -53.5 | -130.2 |
| dfstp_2 | passfail | 0.5 | 0.01 | +105.2 | -122.5 | -164.7 |
| dfstp_2 | passfail | 0.5 | 0.5 | +83.4 | -105.7 | -164.7 |
| dfstp_2 | passfail | 0.5 | 1.5 | +60.3 | -87.4 | -164.7 |
| dfstp_2 | passfail | 1.5 | 0.01 | +172.4 | -187.3 | -230.6 |
| dfstp_2 | passfail | 1.5 | 0.5 | +150.7 | -170.5 | -230.6 |
| dfstp_2 | passfail | 1.5 | 1.5 | +124.2 | -148.9 | -230.6 |
| dfstp_2 | pushout10 | 0.01 | 0.01 | +81.3 | -86.6 | -130.2 |
| dfstp_2 | pushout10 | 0.01 | 0.5 | +64.2 | -70.7 | -130.2 |
| dfstp_2 | pushout10 | 0.01 | 1.5 | +43.4 | -53.5 | -130.2 |
| dfstp_2 | pushout10 | 0.5 | 0.01 | +116.5 | -122.5 | -164.7 |
| dfstp_2 | pushout10 | 0.5 | 0.5 | +97.9 | -105.7 | -164.7 |
| dfstp_2 | pushout10 | 0.5 | 1.5 | +78.0 | -87.4 | -164.7 |
| dfstp_2 | pushout10 | 1.5 | 0.01 | +182.3 | -187.3 | -230.6 |
| dfstp_2 | pushout10 | 1.5 | 0.5 | +164.3 | -170.5 | -230.6 |
| dfstp_2 | pushout10 | 1.5 | 1.5 | +141.0 | -148.9 | -230.6 |
| dlrtp_1 | passfail | 0.01 | 0.01 | +16.4 | -30.1 | -69.7 |
| dlrtp_1 | passfail | 0.01 | 0.75 | +3.5 | -18.4 | -69.7 |
| dlrtp_1 | passfail | 0.01 | 1.5 | -3.5 | -10.1 | -69.7 |
| dlrtp_1 | passfail | 0.75 | 0.01 | +25.7 | -45.3 | -125.6 |
| dlrtp_1 | passfail | 0.75 | 0.75 | +11.8 | -31.6 | -125.6 |
| dlrtp_1 | passfail | 0.75 | 1.5 | +6.1 | -24.7 | -125.6 |
| dlrtp_1 | passfail | 1.5 | 0.01 | +11.6 | -39.9 | -166.6 |
| dlrtp_1 | passfail | 1.5 | 0.75 | +0.9 | -24.4 | -166.6 |
| dlrtp_1 | passfail | 1.5 | 1.5 | -5.7 | -16.7 | -166.6 |
| dlrtp_1 | pushout10 | 0.01 | 0.01 | +27.5 | -30.0 | -69.7 |
| dlrtp_1 | pushout10 | 0.01 | 0.75 | +15.2 | -18.2 | -69.7 |
| dlrtp_1 | pushout10 | 0.01 | 1.5 | +8.0 | -9.7 | -69.7 |
| dlrtp_1 | pushout10 | 0.75 | 0.01 | +47.9 | -45.1 | -125.6 |
| dlrtp_1 | pushout10 | 0.75 | 0.75 | +27.3 | -31.3 | -125.6 |
| dlrtp_1 | pushout10 | 0.75 | 1.5 | +20.7 | -24.3 | -125.6 |
| dlrtp_1 | pushout10 | 1.5 | 0.01 | +45.2 | -39.7 | -166.6 |
| dlrtp_1 | pushout10 | 1.5 | 0.75 | +20.2 | -24.1 | -166.6 |
| dlrtp_1 | pushout10 | 1.5 | 1.5 | +12.1 | -16.2 | -166.6 |
| sdfrtp_1 | passfail | 0.01 | 0.01 | +37.0 | -112.6 | -108.3 |
| sdfrtp_1 | passfail | 0.01 | 0.5 | -177.4 | -91.1 | -108.3 |
| sdfrtp_1 | passfail | 0.01 | 1.5 | -604.5 | -97.2 | -108.3 |
| sdfrtp_1 | passfail | 0.5 | 0.01 | +76.4 | -139.8 | -134.4 |
| sdfrtp_1 | passfail | 0.5 | 0.5 | -132.6 | -119.9 | -134.4 |
| sdfrtp_1 | passfail | 0.5 | 1.5 | -537.8 | -127.8 | -134.4 |
| sdfrtp_1 | passfail | 1.5 | 0.01 | +128.1 | -183.3 | -182.2 |
| sdfrtp_1 | passfail | 1.5 | 0.5 | -73.4 | -166.1 | -182.2 |
| sdfrtp_1 | passfail | 1.5 | 1.5 | -462.6 | -174.3 | -182.2 |
| sdfrtp_1 | pushout10 | 0.01 | 0.01 | +125.4 | -112.6 | -108.3 |
| sdfrtp_1 | pushout10 | 0.01 | 0.5 | +139.6 | -91.1 | -108.3 |
| sdfrtp_1 | pushout10 | 0.01 | 1.5 | +213.6 | -97.2 | -108.3 |
| sdfrtp_1 | pushout10 | 0.5 | 0.01 | +152.2 | -139.8 | -134.4 |
| sdfrtp_1 | pushout10 | 0.5 | 0.5 | +157.8 | -119.9 | -134.4 |
| sdfrtp_1 | pushout10 | 0.5 | 1.5 | +209.2 | -127.8 | -134.4 |
| sdfrtp_1 | pushout10 | 1.5 | 0.01 | +202.7 | -183.3 | -182.2 |
| sdfrtp_1 | pushout10 | 1.5 | 0.5 | +209.0 | -166.1 | -182.2 |
| sdfrtp_1 | pushout10 | 1.5 | 1.5 | +258.1 | -174.3 | -182.2 |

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
