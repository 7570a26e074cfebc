# The contour of dependent recovery and removal

Written by `make dependent` at commit a6a78ed (73.1 min). Each cell of lib/tt and each kit, at the kit's smallest transitions of the clock and the asynchronous pin, from the DC start and the conditioned start: the pin released at lead L before the active clock edge and asserted again at lag R after it in one deck, and at each lag the least L that stores under pass-fail and under pushouts of 20%, 10% and 5% of the independent recovery's reference delay (taken on the DC start), to 0.1 ps, every run judged under every verdict. A run stores where Q crosses half after the clock edge (for a latch, after the release) and comes within 10% of the stored rail (for a latch, at or after the closing edge) with no fall back past half before it. The lags run from the least lag at which a release 1000 ps ahead of the independent recovery stores, to the pass-fail library's removal (for the latch, zero where its removal lies before the closing edge) plus 200 ps: 9 lags crowded toward the least by the cube of their rank, then the midpoint of every interval, then the midpoints of the intervals whose midpoint lay more than 1 ps from the linear reading of their ends, worst first, up to 32 lags; an interval narrower than 0.2 ps, or whose pass-fail lead falls by more than 20 ps a ps of lag, is not halved. The CSV marks each interval whose linear reading held (held) or was not shown (open); the replay draws its lags from held intervals. The independent recoveries are searched in the same session with the pin never asserted again. Each pushout contour must end within 0.5 ps of its independent recovery, and the pass-fail contour's gap to its own must not grow from one lag to the next by more than 0.1 ps (design review TR-4); the job fails otherwise.

The plain netlists carry no wiring parasitics. The CSV and plot of each cell lie beside this file as CELL_KIT_tt.csv and .png.

Columns: the lag count of the curve, its least lag and the lead there, the lead at the pass-fail library's removal (linear reading; "none" where the removal lies below the least lag, so that no release stores with the re-assertion there), the lead at the largest lag, the independent recovery, and the gap between the last two.

| kit | cell | SCE | start | criterion | lags | least lag (ps) | lead there (ps) | lead at removal (ps) | lead at largest lag (ps) | independent (ps) | gap (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | dfrtn_1 | - | dc | passfail | 32 | 184.9 | 596.0 | -165.2 | -231.3 | -231.7 | +0.38 |
| hd | dfrtn_1 | - | dc | pushout20 | 32 | 184.9 | 596.0 | -156.3 | -156.0 | -156.0 | +0.00 |
| hd | dfrtn_1 | - | dc | pushout10 | 32 | 184.9 | 596.0 | -132.5 | -132.5 | -132.5 | +0.00 |
| hd | dfrtn_1 | - | dc | pushout05 | 32 | 184.9 | 596.0 | -116.4 | -116.4 | -116.4 | +0.00 |
| hd | dfrtn_1 | - | conditioned | passfail | 32 | 184.9 | 609.7 | -157.8 | -201.9 | -202.2 | +0.31 |
| hd | dfrtn_1 | - | conditioned | pushout20 | 32 | 184.9 | 609.7 | -149.1 | -148.8 | -148.8 | +0.00 |
| hd | dfrtn_1 | - | conditioned | pushout10 | 32 | 184.9 | 609.7 | -122.3 | -122.3 | -122.3 | +0.00 |
| hd | dfrtn_1 | - | conditioned | pushout05 | 32 | 184.9 | 609.7 | -90.1 | -90.1 | -90.1 | +0.00 |
| hd | dfrtp_1 | - | dc | passfail | 32 | 153.5 | 784.8 | -96.9 | -170.8 | -171.2 | +0.44 |
| hd | dfrtp_1 | - | dc | pushout20 | 32 | 153.5 | 784.8 | -96.9 | -115.0 | -115.0 | +0.00 |
| hd | dfrtp_1 | - | dc | pushout10 | 32 | 153.5 | 784.8 | -95.4 | -94.4 | -94.4 | +0.00 |
| hd | dfrtp_1 | - | dc | pushout05 | 32 | 153.5 | 784.8 | -79.9 | -79.8 | -79.8 | +0.00 |
| hd | dfrtp_1 | - | conditioned | passfail | 32 | 153.5 | 740.8 | -74.8 | -116.8 | -117.1 | +0.31 |
| hd | dfrtp_1 | - | conditioned | pushout20 | 32 | 153.5 | 740.8 | -74.8 | -91.6 | -91.6 | +0.00 |
| hd | dfrtp_1 | - | conditioned | pushout10 | 32 | 153.5 | 740.8 | -73.3 | -71.9 | -71.9 | +0.00 |
| hd | dfrtp_1 | - | conditioned | pushout05 | 32 | 153.5 | 740.8 | -34.4 | -33.8 | -33.8 | +0.00 |
| hd | dfrtp_4 | - | dc | passfail | 32 | 218.9 | 412.4 | none | -168.4 | -171.3 | +2.94 |
| hd | dfrtp_4 | - | dc | pushout20 | 32 | 218.9 | 412.4 | none | -124.9 | -124.9 | +0.00 |
| hd | dfrtp_4 | - | dc | pushout10 | 32 | 218.9 | 412.4 | none | -100.1 | -100.1 | +0.00 |
| hd | dfrtp_4 | - | dc | pushout05 | 32 | 218.9 | 412.4 | none | -83.3 | -83.3 | +0.00 |
| hd | dfrtp_4 | - | conditioned | passfail | 32 | 218.9 | 404.5 | none | -115.8 | -117.2 | +1.38 |
| hd | dfrtp_4 | - | conditioned | pushout20 | 32 | 218.9 | 404.5 | none | -96.9 | -96.9 | +0.00 |
| hd | dfrtp_4 | - | conditioned | pushout10 | 32 | 218.9 | 404.5 | none | -78.1 | -78.1 | +0.00 |
| hd | dfrtp_4 | - | conditioned | pushout05 | 32 | 218.9 | 404.5 | none | -48.8 | -48.8 | -0.06 |
| hd | dfstp_2 | - | dc | passfail | 32 | 115.8 | 921.2 | none | -64.1 | -64.8 | +0.62 |
| hd | dfstp_2 | - | dc | pushout20 | 32 | 115.8 | 921.2 | none | -57.5 | -57.5 | +0.00 |
| hd | dfstp_2 | - | dc | pushout10 | 26 | 134.4 | 168.4 | none | -49.6 | -49.6 | +0.00 |
| hd | dfstp_2 | - | dc | pushout05 | 15 | 152.2 | 61.9 | none | -35.1 | -35.1 | +0.00 |
| hd | dfstp_2 | - | conditioned | passfail | 32 | 116.4 | 323.3 | none | -61.2 | -61.9 | +0.69 |
| hd | dfstp_2 | - | conditioned | pushout20 | 32 | 116.4 | 323.3 | none | -53.7 | -53.7 | +0.00 |
| hd | dfstp_2 | - | conditioned | pushout10 | 22 | 143.8 | 3.0 | none | -44.5 | -44.5 | +0.00 |
| hd | dfstp_2 | - | conditioned | pushout05 | 21 | 152.7 | 132.5 | none | -26.6 | -26.6 | +0.00 |
| hd | dlrtp_1 | - | dc | passfail | 23 | 0.0 | 55.3 | 28.7 | -27.0 | -27.2 | +0.19 |
| hd | dlrtp_1 | - | dc | pushout20 | 23 | 0.0 | 55.3 | 28.7 | -20.4 | -20.4 | +0.00 |
| hd | dlrtp_1 | - | dc | pushout10 | 23 | 0.0 | 55.3 | 28.7 | -17.7 | -17.7 | +0.00 |
| hd | dlrtp_1 | - | dc | pushout05 | 23 | 0.0 | 55.3 | 28.7 | -15.5 | -15.5 | +0.00 |
| hd | dlrtp_1 | - | conditioned | passfail | 21 | 0.0 | 55.3 | 28.7 | -26.5 | -26.7 | +0.19 |
| hd | dlrtp_1 | - | conditioned | pushout20 | 21 | 0.0 | 55.3 | 28.7 | -20.2 | -20.2 | +0.00 |
| hd | dlrtp_1 | - | conditioned | pushout10 | 21 | 0.0 | 55.3 | 28.7 | -17.5 | -17.5 | +0.00 |
| hd | dlrtp_1 | - | conditioned | pushout05 | 21 | 0.0 | 55.3 | 28.7 | -15.4 | -15.4 | +0.00 |
| hd | sdfrtp_1 | sce0 | dc | passfail | 32 | 147.5 | 700.9 | -93.9 | -166.6 | -167.1 | +0.50 |
| hd | sdfrtp_1 | sce0 | dc | pushout20 | 32 | 147.5 | 700.9 | -93.9 | -107.8 | -107.8 | +0.00 |
| hd | sdfrtp_1 | sce0 | dc | pushout10 | 32 | 147.5 | 700.9 | -88.3 | -87.4 | -87.4 | +0.00 |
| hd | sdfrtp_1 | sce0 | dc | pushout05 | 32 | 147.5 | 700.9 | -72.6 | -72.8 | -72.8 | +0.00 |
| hd | sdfrtp_1 | sce0 | conditioned | passfail | 32 | 147.5 | 669.3 | -69.6 | -111.6 | -111.9 | +0.31 |
| hd | sdfrtp_1 | sce0 | conditioned | pushout20 | 32 | 147.5 | 669.3 | -69.6 | -82.9 | -82.9 | +0.00 |
| hd | sdfrtp_1 | sce0 | conditioned | pushout10 | 32 | 147.5 | 669.3 | -62.6 | -61.3 | -61.3 | +0.00 |
| hd | sdfrtp_1 | sce0 | conditioned | pushout05 | 32 | 147.5 | 669.3 | -33.8 | -34.0 | -34.0 | +0.00 |
| hd | sdfrtp_1 | sce1 | dc | passfail | 32 | 147.5 | 531.5 | -93.9 | -166.9 | -167.4 | +0.44 |
| hd | sdfrtp_1 | sce1 | dc | pushout20 | 32 | 147.5 | 531.5 | -93.9 | -107.8 | -107.8 | +0.00 |
| hd | sdfrtp_1 | sce1 | dc | pushout10 | 32 | 147.5 | 531.5 | -88.3 | -87.4 | -87.4 | +0.00 |
| hd | sdfrtp_1 | sce1 | dc | pushout05 | 32 | 147.5 | 531.5 | -72.6 | -72.8 | -72.8 | +0.00 |
| hd | sdfrtp_1 | sce1 | conditioned | passfail | 32 | 147.5 | 508.8 | -69.7 | -111.9 | -112.2 | +0.31 |
| hd | sdfrtp_1 | sce1 | conditioned | pushout20 | 32 | 147.5 | 508.8 | -69.7 | -83.0 | -83.0 | +0.00 |
| hd | sdfrtp_1 | sce1 | conditioned | pushout10 | 32 | 147.5 | 508.8 | -62.7 | -61.4 | -61.4 | +0.00 |
| hd | sdfrtp_1 | sce1 | conditioned | pushout05 | 32 | 147.5 | 508.8 | -33.8 | -34.1 | -34.1 | +0.00 |
| hdll | dfrtp_1 | - | dc | passfail | 32 | 168.5 | 487.2 | -112.5 | -190.4 | -191.0 | +0.62 |
| hdll | dfrtp_1 | - | dc | pushout20 | 32 | 168.5 | 487.2 | -112.5 | -128.4 | -128.4 | +0.00 |
| hdll | dfrtp_1 | - | dc | pushout10 | 32 | 168.5 | 487.2 | -106.9 | -105.7 | -105.7 | +0.00 |
| hdll | dfrtp_1 | - | dc | pushout05 | 32 | 168.5 | 487.2 | -89.4 | -89.6 | -89.6 | +0.00 |
| hdll | dfrtp_1 | - | conditioned | passfail | 32 | 168.5 | 473.7 | -89.2 | -131.2 | -131.8 | +0.56 |
| hdll | dfrtp_1 | - | conditioned | pushout20 | 32 | 168.5 | 473.7 | -89.2 | -103.3 | -103.3 | +0.00 |
| hdll | dfrtp_1 | - | conditioned | pushout10 | 32 | 168.5 | 473.7 | -82.9 | -81.3 | -81.3 | +0.00 |
| hdll | dfrtp_1 | - | conditioned | pushout05 | 32 | 168.5 | 473.7 | -27.6 | -30.8 | -30.8 | +0.00 |
| hdll | dfrtp_4 | - | dc | passfail | 32 | 239.5 | 769.1 | none | -186.5 | -191.1 | +4.69 |
| hdll | dfrtp_4 | - | dc | pushout20 | 32 | 239.5 | 769.1 | none | -139.5 | -139.5 | +0.00 |
| hdll | dfrtp_4 | - | dc | pushout10 | 32 | 239.5 | 769.1 | none | -112.0 | -112.0 | +0.00 |
| hdll | dfrtp_4 | - | dc | pushout05 | 32 | 239.5 | 769.1 | none | -93.3 | -93.3 | +0.00 |
| hdll | dfrtp_4 | - | conditioned | passfail | 32 | 239.5 | 750.7 | none | -129.6 | -131.8 | +2.19 |
| hdll | dfrtp_4 | - | conditioned | pushout20 | 32 | 239.5 | 750.7 | none | -109.1 | -109.1 | +0.00 |
| hdll | dfrtp_4 | - | conditioned | pushout10 | 32 | 239.5 | 750.7 | none | -88.0 | -88.0 | +0.00 |
| hdll | dfrtp_4 | - | conditioned | pushout05 | 32 | 239.5 | 750.7 | none | -52.0 | -52.0 | +0.00 |
| hdll | dfstp_2 | - | dc | passfail | 32 | 138.1 | 476.6 | none | -76.6 | -77.7 | +1.12 |
| hdll | dfstp_2 | - | dc | pushout20 | 32 | 138.1 | 476.6 | none | -70.3 | -70.3 | +0.00 |
| hdll | dfstp_2 | - | dc | pushout10 | 19 | 159.7 | 79.7 | none | -62.0 | -62.0 | +0.00 |
| hdll | dfstp_2 | - | dc | pushout05 | 14 | 178.4 | 54.3 | none | -45.3 | -45.3 | +0.00 |
| hdll | dfstp_2 | - | conditioned | passfail | 32 | 138.8 | 681.3 | none | -73.8 | -75.0 | +1.25 |
| hdll | dfstp_2 | - | conditioned | pushout20 | 32 | 138.8 | 681.3 | none | -66.8 | -66.8 | +0.00 |
| hdll | dfstp_2 | - | conditioned | pushout10 | 20 | 160.3 | 159.3 | none | -57.2 | -57.2 | +0.00 |
| hdll | dfstp_2 | - | conditioned | pushout05 | 14 | 178.9 | 125.8 | none | -37.1 | -37.1 | +0.00 |
| hdll | dlrtp_1 | - | dc | passfail | 27 | 0.0 | 57.9 | 18.6 | -38.6 | -38.9 | +0.38 |
| hdll | dlrtp_1 | - | dc | pushout20 | 27 | 0.0 | 57.9 | 18.6 | -30.8 | -30.8 | +0.00 |
| hdll | dlrtp_1 | - | dc | pushout10 | 27 | 0.0 | 57.9 | 18.6 | -27.8 | -27.8 | +0.00 |
| hdll | dlrtp_1 | - | dc | pushout05 | 27 | 0.0 | 57.9 | 18.6 | -25.6 | -25.6 | +0.00 |
| hdll | dlrtp_1 | - | conditioned | passfail | 27 | 0.0 | 58.0 | 18.7 | -38.2 | -38.6 | +0.44 |
| hdll | dlrtp_1 | - | conditioned | pushout20 | 27 | 0.0 | 58.0 | 18.7 | -30.6 | -30.6 | +0.00 |
| hdll | dlrtp_1 | - | conditioned | pushout10 | 27 | 0.0 | 58.0 | 18.7 | -27.7 | -27.7 | +0.00 |
| hdll | dlrtp_1 | - | conditioned | pushout05 | 27 | 0.0 | 58.0 | 18.7 | -25.5 | -25.5 | +0.00 |
| hdll | sdfrtp_1 | sce0 | dc | passfail | 32 | 162.2 | 388.5 | -109.3 | -186.2 | -186.8 | +0.62 |
| hdll | sdfrtp_1 | sce0 | dc | pushout20 | 32 | 162.2 | 388.5 | -109.3 | -120.7 | -120.7 | +0.00 |
| hdll | sdfrtp_1 | sce0 | dc | pushout10 | 32 | 162.2 | 388.5 | -98.6 | -98.1 | -98.1 | +0.00 |
| hdll | sdfrtp_1 | sce0 | dc | pushout05 | 32 | 162.2 | 388.5 | -81.8 | -82.0 | -82.0 | +0.00 |
| hdll | sdfrtp_1 | sce0 | conditioned | passfail | 32 | 162.1 | 822.7 | -82.5 | -126.2 | -126.8 | +0.56 |
| hdll | sdfrtp_1 | sce0 | conditioned | pushout20 | 32 | 162.1 | 822.7 | -82.5 | -93.6 | -93.6 | +0.00 |
| hdll | sdfrtp_1 | sce0 | conditioned | pushout10 | 32 | 162.1 | 822.7 | -69.2 | -68.5 | -68.5 | +0.00 |
| hdll | sdfrtp_1 | sce0 | conditioned | pushout05 | 32 | 162.1 | 822.7 | -36.3 | -36.6 | -36.6 | +0.00 |
| hdll | sdfrtp_1 | sce1 | dc | passfail | 32 | 162.1 | 649.7 | -109.4 | -186.5 | -187.2 | +0.69 |
| hdll | sdfrtp_1 | sce1 | dc | pushout20 | 32 | 162.1 | 649.7 | -109.4 | -120.7 | -120.7 | +0.00 |
| hdll | sdfrtp_1 | sce1 | dc | pushout10 | 32 | 162.1 | 649.7 | -98.6 | -98.1 | -98.1 | +0.00 |
| hdll | sdfrtp_1 | sce1 | dc | pushout05 | 32 | 162.1 | 649.7 | -81.8 | -82.0 | -82.0 | +0.00 |
| hdll | sdfrtp_1 | sce1 | conditioned | passfail | 32 | 162.1 | 636.1 | -82.7 | -126.6 | -127.1 | +0.56 |
| hdll | sdfrtp_1 | sce1 | conditioned | pushout20 | 32 | 162.1 | 636.1 | -82.7 | -93.8 | -93.8 | +0.00 |
| hdll | sdfrtp_1 | sce1 | conditioned | pushout10 | 32 | 162.1 | 636.1 | -69.4 | -68.6 | -68.6 | +0.00 |
| hdll | sdfrtp_1 | sce1 | conditioned | pushout05 | 32 | 162.1 | 636.1 | -36.4 | -36.6 | -36.6 | +0.00 |

The corner-case point that each plot marks (reports/corner_case.md runs it): the library's recovery and removal of the pushout criterion at the smallest transitions, read from lib/tt, beside the larger of the two starts' independent recoveries of that criterion measured here on the dependent deck.

| kit | cell | SCE | library recovery (ps) | library removal (ps) | independent recovery here (ps) | here minus library (ps) |
|---|---|---|---|---|---|---|
| hd | dfrtn_1 | - | -122.67 | 231.81 | -122.27 | +0.40 |
| hd | dfrtp_1 | - | -72.29 | 171.26 | -71.88 | +0.42 |
| hd | dfrtp_4 | - | -78.43 | 171.39 | -78.12 | +0.31 |
| hd | dfstp_2 | - | -44.53 | 64.88 | -44.51 | +0.02 |
| hd | dlrtp_1 | - | -17.55 | 27.50 | -17.55 | -0.00 |
| hd | sdfrtp_1 | sce0 | -61.77 | 167.48 | -61.31 | +0.45 |
| hd | sdfrtp_1 | sce1 | -61.77 | 167.48 | -61.44 | +0.33 |
| hdll | dfrtp_1 | - | -81.72 | 191.10 | -81.27 | +0.44 |
| hdll | dfrtp_4 | - | -88.30 | 191.22 | -87.96 | +0.33 |
| hdll | dfstp_2 | - | -57.19 | 77.76 | -57.20 | -0.01 |
| hdll | dlrtp_1 | - | -27.75 | 39.14 | -27.70 | +0.05 |
| hdll | sdfrtp_1 | sce0 | -68.99 | 187.26 | -68.46 | +0.53 |
| hdll | sdfrtp_1 | sce1 | -68.99 | 187.26 | -68.58 | +0.41 |
