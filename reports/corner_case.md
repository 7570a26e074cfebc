# The corner case: recovery and removal met at once

Written by `make dependent` at commit a6a78ed (702 rows in reports/corner_case.csv, 4.7 min). For every cell of lib/tt, each kit and each start that its library was measured from (the DC point with the asynchronous pin asserted, and the conditioned start whose node voltages the committed measurements hold), at each grid point of the kit's recovery table: one transient with the asynchronous pin released exactly at the library's recovery before the active clock edge and asserted again exactly at its removal after it, read from the library of each criterion (the own sets), and one at the kit's recovery and removal (the kit set). Each kit value is first run alone on the same netlist: the release at the kit's recovery with no re-assertion must store, and a release at the kit's removal lag must not; where either fails the point reads undecided, with the failing value's offset from the library's pass-fail value. A run stores where Q crosses half after the clock edge (for a latch, after the release) and comes within 10% of the stored rail (for a latch, at or after the closing edge) with no fall back past half before it; under pushout its delay must also stay within (1 + f) of the independent recovery's reference, taken on the DC start. A failing own point gives its shortfall from a direct search at its slew pair: the lead still missing with the re-assertion at the removal, or, where a lead 1 ns longer stores nothing there, the extra lag. Q's peak is a fraction of its swing after the clock edge (for a latch, after the release), the pin's peak a fraction of the supply, and the pushout the delay over the reference, less one.

The plain netlists carry no wiring parasitics, so the kit's values sit far from their boundaries here, and the kit set waits for the extracted netlists.

## hd

- own-passfail: sky130_fd_sc_hd__dfrtn_1, sky130_fd_sc_hd__dfrtp_1, sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__dfstp_2, sky130_fd_sc_hd__dlrtp_1, sky130_fd_sc_hd__sdfrtp_1 fail at 124 of 126 points.
  - dfrtn_1: 18 of 18 points fail, Q's peak 0.00 to 0.01; 18 short of lead, at most +146.3 ps.
  - dfrtp_1: 18 of 18 points fail, Q's peak 0.00 to 0.54; 18 short of lead, at most +103.3 ps.
  - dfrtp_4: 18 of 18 points fail, Q's peak 0.00 to 0.00; 8 short of lead, at most +364.6 ps, 10 short of lag, at most +49.6 ps.
  - dfstp_2: 18 of 18 points fail, Q's peak 0.00 to 0.01; 12 short of lead, at most +57.4 ps, 6 short of lag, at most +52.9 ps.
  - dlrtp_1: 16 of 18 points fail, Q's peak 0.00 to 0.01; 16 short of lead, at most +128.2 ps.
  - sdfrtp_1: 36 of 36 points fail, Q's peak 0.00 to 0.57; 36 short of lead, at most +103.9 ps.
- own-pushout10: sky130_fd_sc_hd__dfrtn_1, sky130_fd_sc_hd__dfrtp_1, sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__dfstp_2, sky130_fd_sc_hd__dlrtp_1, sky130_fd_sc_hd__sdfrtp_1 fail at 97 of 126 points.
  - dfrtn_1: 7 of 18 points fail, Q's peak 0.09 to 1.02; 5 short of lead, at most +21.6 ps, 2 short of lag, at most +7.0 ps.
  - dfrtp_1: 13 of 18 points fail, Q's peak 0.50 to 1.02; 9 short of lead, at most +79.1 ps, 4 short of lag, at most +93.9 ps.
  - dfrtp_4: 18 of 18 points fail, Q's peak 0.00 to 1.01; 18 short of lag, at most +290.2 ps.
  - dfstp_2: 15 of 18 points fail, Q's peak 0.00 to 1.04; 9 short of lead, at most +43.9 ps, 6 short of lag, at most +70.5 ps.
  - dlrtp_1: 16 of 18 points fail, Q's peak 0.00 to 0.07; 16 short of lead, at most +138.4 ps.
  - sdfrtp_1: 28 of 36 points fail, Q's peak 0.65 to 1.02; 16 short of lead, at most +17.2 ps, 12 short of lag, at most +95.6 ps.
- kit: 61 of 126 points undecided; sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__dlrtp_1 fail where decided.

| cell | SCE | start | clock, release (ns) | own-passfail | own-pushout10 | kit |
|---|---|---|---|---|---|---|
| dfrtn_1 | - | dc | 0.01, 0.01 | fails, Q 0.01, pin 1.00, lead +37.0 ps | stores, Q 1.05, pin 1.00, pushout +6.6% | undecided: recovery alone does not store (recovery -103.4 ps from the library's, pass-fail) |
| dfrtn_1 | - | dc | 0.01, 0.5 | fails, Q 0.00, pin 0.52, lead +127.9 ps | stores, Q 1.02, pin 0.74, pushout +9.8% | stores, Q 1.02, pin 0.72, pushout +74.1% |
| dfrtn_1 | - | dc | 0.01, 1.5 | fails, Q 0.01, pin 0.51, lead +86.2 ps | fails, Q 1.01, pin 0.70, pushout +11.2%, lag +7.0 ps | stores, Q 1.01, pin 0.68, pushout +35.5% |
| dfrtn_1 | - | dc | 0.5, 0.01 | fails, Q 0.01, pin 1.00, lead +43.2 ps | stores, Q 1.04, pin 1.00, pushout +8.5% | undecided: recovery alone does not store (recovery -148.3 ps from the library's, pass-fail) |
| dfrtn_1 | - | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.52, lead +134.7 ps | stores, Q 1.02, pin 0.71, pushout +9.6% | stores, Q 1.02, pin 0.70, pushout +52.4% |
| dfrtn_1 | - | dc | 0.5, 1.5 | fails, Q 0.01, pin 0.51, lead +95.6 ps | stores, Q 1.01, pin 0.67, pushout +10.0% | stores, Q 1.01, pin 0.66, pushout +27.6% |
| dfrtn_1 | - | dc | 1.5, 0.01 | fails, Q 0.00, pin 1.00, lead +50.7 ps | fails, Q 0.24, pin 1.00, lead +16.1 ps | undecided: recovery alone does not store (recovery -217.5 ps from the library's, pass-fail) |
| dfrtn_1 | - | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.51, lead +142.9 ps | stores, Q 1.02, pin 0.68, pushout +9.7% | stores, Q 1.02, pin 0.67, pushout +48.0% |
| dfrtn_1 | - | dc | 1.5, 1.5 | fails, Q 0.00, pin 0.51, lead +107.4 ps | stores, Q 1.01, pin 0.65, pushout +9.5% | stores, Q 1.01, pin 0.65, pushout +28.8% |
| dfrtn_1 | - | conditioned | 0.01, 0.01 | fails, Q 0.00, pin 1.00, lead +44.4 ps | stores, Q 1.05, pin 1.00, pushout +10.0% | undecided: recovery alone does not store (recovery -103.4 ps from the library's, pass-fail) |
| dfrtn_1 | - | conditioned | 0.01, 0.5 | fails, Q 0.00, pin 0.52, lead +131.5 ps | fails, Q 1.02, pin 0.74, pushout +10.1%, lead +0.8 ps | stores, Q 1.02, pin 0.72, pushout +75.4% |
| dfrtn_1 | - | conditioned | 0.01, 1.5 | fails, Q 0.00, pin 0.51, lead +89.0 ps | fails, Q 1.01, pin 0.70, pushout +11.2%, lag +7.0 ps | stores, Q 1.01, pin 0.68, pushout +35.5% |
| dfrtn_1 | - | conditioned | 0.5, 0.01 | fails, Q 0.00, pin 1.00, lead +49.5 ps | stores, Q 0.99, pin 1.00, pushout +9.9% | undecided: recovery alone does not store (recovery -148.3 ps from the library's, pass-fail) |
| dfrtn_1 | - | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.52, lead +138.2 ps | fails, Q 1.02, pin 0.71, pushout +10.0%, lead +0.2 ps | stores, Q 1.02, pin 0.70, pushout +53.0% |
| dfrtn_1 | - | conditioned | 0.5, 1.5 | fails, Q 0.00, pin 0.51, lead +98.2 ps | stores, Q 1.01, pin 0.67, pushout +10.0% | stores, Q 1.01, pin 0.66, pushout +27.9% |
| dfrtn_1 | - | conditioned | 1.5, 0.01 | fails, Q 0.00, pin 1.00, lead +56.2 ps | fails, Q 0.09, pin 1.00, lead +21.6 ps | undecided: recovery alone does not store (recovery -217.5 ps from the library's, pass-fail) |
| dfrtn_1 | - | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.51, lead +146.3 ps | fails, Q 1.02, pin 0.68, pushout +10.1%, lead +0.6 ps | stores, Q 1.02, pin 0.67, pushout +48.4% |
| dfrtn_1 | - | conditioned | 1.5, 1.5 | fails, Q 0.00, pin 0.51, lead +109.7 ps | stores, Q 1.01, pin 0.65, pushout +10.0% | stores, Q 1.01, pin 0.65, pushout +29.1% |
| dfrtp_1 | - | dc | 0.01, 0.01 | fails, Q 0.20, pin 1.00, lead +20.2 ps | stores, Q 1.04, pin 1.00, pushout +3.3% | undecided: recovery alone does not store (recovery -111.6 ps from the library's, pass-fail) |
| dfrtp_1 | - | dc | 0.01, 0.5 | fails, Q 0.00, pin 0.54, lead +98.8 ps | fails, Q 1.02, pin 0.73, pushout +11.4%, lead +17.7 ps | stores, Q 1.02, pin 0.70, pushout +62.2% |
| dfrtp_1 | - | dc | 0.01, 1.5 | fails, Q 0.34, pin 0.52, lead +36.2 ps | fails, Q 1.01, pin 0.70, pushout +15.8%, lag +93.9 ps | stores, Q 1.01, pin 0.67, pushout +32.0% |
| dfrtp_1 | - | dc | 0.5, 0.01 | fails, Q 0.14, pin 1.00, lead +24.2 ps | stores, Q 1.00, pin 1.00, pushout +4.1% | undecided: recovery alone does not store (recovery -175.9 ps from the library's, pass-fail) |
| dfrtp_1 | - | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.54, lead +93.6 ps | fails, Q 1.02, pin 0.71, pushout +10.4%, lead +3.7 ps | stores, Q 1.02, pin 0.68, pushout +67.4% |
| dfrtp_1 | - | dc | 0.5, 1.5 | fails, Q 0.45, pin 0.52, lead +28.9 ps | fails, Q 1.01, pin 0.68, pushout +11.7%, lag +18.4 ps | stores, Q 1.01, pin 0.66, pushout +33.2% |
| dfrtp_1 | - | dc | 1.5, 0.01 | fails, Q 0.19, pin 1.00, lead +21.9 ps | stores, Q 1.02, pin 1.00, pushout +4.6% | undecided: recovery alone does not store (recovery -266.8 ps from the library's, pass-fail) |
| dfrtp_1 | - | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.55, lead +86.9 ps | stores, Q 1.02, pin 0.70, pushout +9.9% | stores, Q 1.02, pin 0.67, pushout +94.8% |
| dfrtp_1 | - | dc | 1.5, 1.5 | fails, Q 0.54, pin 0.52, pushout +202.9%, lead +23.0 ps | fails, Q 1.01, pin 0.67, pushout +11.1%, lead +78.7 ps | stores, Q 1.01, pin 0.65, pushout +48.3% |
| dfrtp_1 | - | conditioned | 0.01, 0.01 | fails, Q 0.01, pin 1.00, lead +42.3 ps | stores, Q 0.95, pin 1.00, pushout +9.6% | undecided: recovery alone does not store (recovery -111.6 ps from the library's, pass-fail) |
| dfrtp_1 | - | conditioned | 0.01, 0.5 | fails, Q 0.00, pin 0.54, lead +103.3 ps | fails, Q 1.02, pin 0.73, pushout +11.4%, lead +18.1 ps | stores, Q 1.02, pin 0.70, pushout +63.7% |
| dfrtp_1 | - | conditioned | 0.01, 1.5 | fails, Q 0.00, pin 0.52, lead +45.0 ps | fails, Q 1.01, pin 0.70, pushout +15.8%, lag +93.9 ps | stores, Q 1.01, pin 0.67, pushout +32.0% |
| dfrtp_1 | - | conditioned | 0.5, 0.01 | fails, Q 0.01, pin 1.00, lead +50.3 ps | fails, Q 0.50, pin 1.00, lead +16.8 ps | undecided: recovery alone does not store (recovery -175.9 ps from the library's, pass-fail) |
| dfrtp_1 | - | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.54, lead +98.6 ps | fails, Q 1.02, pin 0.71, pushout +10.9%, lead +7.6 ps | stores, Q 1.02, pin 0.68, pushout +68.8% |
| dfrtp_1 | - | conditioned | 0.5, 1.5 | fails, Q 0.00, pin 0.52, lead +40.3 ps | fails, Q 1.01, pin 0.68, pushout +11.7%, lag +18.3 ps | stores, Q 1.01, pin 0.66, pushout +33.2% |
| dfrtp_1 | - | conditioned | 1.5, 0.01 | fails, Q 0.01, pin 1.00, lead +49.7 ps | fails, Q 0.56, pin 1.00, pushout +11.2%, lead +14.3 ps | undecided: recovery alone does not store (recovery -266.8 ps from the library's, pass-fail) |
| dfrtp_1 | - | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.55, lead +92.4 ps | fails, Q 1.02, pin 0.70, pushout +10.8%, lead +7.4 ps | undecided: recovery alone does not store (recovery -36.3 ps from the library's, pass-fail) |
| dfrtp_1 | - | conditioned | 1.5, 1.5 | fails, Q 0.00, pin 0.52, lead +36.9 ps | fails, Q 1.01, pin 0.67, pushout +11.1%, lead +79.1 ps | stores, Q 1.01, pin 0.65, pushout +48.7% |
| dfrtp_4 | - | dc | 0.01, 0.01 | fails, Q 0.00, pin 1.00, lag +47.5 ps | fails, Q 0.01, pin 1.00, lag +47.5 ps | undecided: recovery alone does not store (recovery -100.5 ps from the library's, pass-fail) |
| dfrtp_4 | - | dc | 0.01, 0.5 | fails, Q 0.00, pin 0.54, lead +364.5 ps | fails, Q 0.87, pin 0.75, pushout +41.1%, lag +74.5 ps | stores, Q 1.01, pin 0.73, pushout +47.6% |
| dfrtp_4 | - | dc | 0.01, 1.5 | fails, Q 0.00, pin 0.52, lead +343.8 ps | fails, Q 1.01, pin 0.73, pushout +41.3%, lag +290.2 ps | stores, Q 1.01, pin 0.71, pushout +26.3% |
| dfrtp_4 | - | dc | 0.5, 0.01 | fails, Q 0.00, pin 1.00, lag +49.6 ps | fails, Q 0.01, pin 1.00, lag +49.6 ps | undecided: recovery alone does not store (recovery -166.0 ps from the library's, pass-fail) |
| dfrtp_4 | - | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.54, lag +4.9 ps | fails, Q 0.64, pin 0.73, pushout +40.0%, lag +60.1 ps | stores, Q 1.00, pin 0.71, pushout +58.1% |
| dfrtp_4 | - | dc | 0.5, 1.5 | fails, Q 0.00, pin 0.52, lead +341.9 ps | fails, Q 1.01, pin 0.71, pushout +32.4%, lag +234.5 ps | stores, Q 1.01, pin 0.70, pushout +25.2% |
| dfrtp_4 | - | dc | 1.5, 0.01 | fails, Q 0.00, pin 1.00, lag +44.5 ps | fails, Q 0.01, pin 1.00, lag +44.5 ps | undecided: recovery alone does not store (recovery -258.1 ps from the library's, pass-fail) |
| dfrtp_4 | - | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.55, lag +6.3 ps | fails, Q 0.57, pin 0.72, pushout +41.0%, lag +54.6 ps | stores, Q 0.99, pin 0.70, pushout +84.5% |
| dfrtp_4 | - | dc | 1.5, 1.5 | fails, Q 0.00, pin 0.52, lead +338.2 ps | fails, Q 1.00, pin 0.70, pushout +30.4%, lag +219.0 ps | stores, Q 1.01, pin 0.69, pushout +36.1% |
| dfrtp_4 | - | conditioned | 0.01, 0.01 | fails, Q 0.00, pin 1.00, lag +47.5 ps | fails, Q 0.00, pin 1.00, lag +47.5 ps | undecided: recovery alone does not store (recovery -100.5 ps from the library's, pass-fail) |
| dfrtp_4 | - | conditioned | 0.01, 0.5 | fails, Q 0.00, pin 0.54, lead +364.6 ps | fails, Q 0.87, pin 0.75, pushout +41.1%, lag +74.5 ps | stores, Q 1.01, pin 0.73, pushout +48.4% |
| dfrtp_4 | - | conditioned | 0.01, 1.5 | fails, Q 0.00, pin 0.52, lead +344.9 ps | fails, Q 1.01, pin 0.73, pushout +41.3%, lag +290.1 ps | stores, Q 1.01, pin 0.71, pushout +26.3% |
| dfrtp_4 | - | conditioned | 0.5, 0.01 | fails, Q 0.00, pin 1.00, lag +49.6 ps | fails, Q 0.00, pin 1.00, lag +49.6 ps | undecided: recovery alone does not store (recovery -166.0 ps from the library's, pass-fail) |
| dfrtp_4 | - | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.54, lag +4.9 ps | fails, Q 0.63, pin 0.73, pushout +40.8%, lag +60.1 ps | stores, Q 1.00, pin 0.71, pushout +59.5% |
| dfrtp_4 | - | conditioned | 0.5, 1.5 | fails, Q 0.00, pin 0.52, lead +343.2 ps | fails, Q 1.01, pin 0.71, pushout +32.4%, lag +234.5 ps | stores, Q 1.01, pin 0.70, pushout +25.2% |
| dfrtp_4 | - | conditioned | 1.5, 0.01 | fails, Q 0.00, pin 1.00, lag +44.5 ps | fails, Q 0.00, pin 1.00, lag +44.5 ps | undecided: recovery alone does not store (recovery -258.1 ps from the library's, pass-fail) |
| dfrtp_4 | - | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.55, lag +6.3 ps | fails, Q 0.53, pin 0.72, pushout +45.2%, lag +54.6 ps | fails, Q 0.01, pin 0.70 |
| dfrtp_4 | - | conditioned | 1.5, 1.5 | fails, Q 0.00, pin 0.52, lead +340.0 ps | fails, Q 1.00, pin 0.70, pushout +30.4%, lag +219.0 ps | stores, Q 1.01, pin 0.69, pushout +36.1% |
| dfstp_2 | - | dc | 0.01, 0.01 | fails, Q 0.00, pin 0.59, lag +50.9 ps | fails, Q 0.00, pin 1.00, lag +69.0 ps | undecided: recovery alone does not store (recovery -67.9 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 0.01, 0.5 | fails, Q 0.00, pin 0.50, lead +52.2 ps | fails, Q 0.00, pin 0.51, lead +35.2 ps | undecided: recovery alone does not store (recovery -46.1 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 0.01, 1.5 | fails, Q 0.01, pin 0.50, lead +1.3 ps | stores, Q 1.04, pin 0.51, pushout +6.3% | undecided: recovery alone does not store (recovery -23.0 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 0.5, 0.01 | fails, Q 0.00, pin 0.58, lag +51.4 ps | fails, Q 0.00, pin 0.93, lag +58.5 ps | undecided: recovery alone does not store (recovery -123.7 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.50, lead +52.4 ps | fails, Q 0.00, pin 0.51, lead +38.5 ps | undecided: recovery alone does not store (recovery -99.9 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 0.5, 1.5 | fails, Q 0.01, pin 0.50, lead +1.3 ps | stores, Q 1.04, pin 0.51, pushout +6.2% | undecided: recovery alone does not store (recovery -76.8 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 1.5, 0.01 | fails, Q 0.00, pin 0.58, lag +52.9 ps | fails, Q 0.00, pin 0.89, lag +57.4 ps | undecided: recovery alone does not store (recovery -207.9 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.50, lead +53.3 ps | fails, Q 0.00, pin 0.51, lead +39.7 ps | undecided: recovery alone does not store (recovery -185.5 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 1.5, 1.5 | fails, Q 0.01, pin 0.50, lead +1.6 ps | stores, Q 1.04, pin 0.50, pushout +6.5% | undecided: recovery alone does not store (recovery -159.2 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.01, 0.01 | fails, Q 0.00, pin 0.59, lag +51.5 ps | fails, Q 0.00, pin 1.00, lag +70.5 ps | undecided: recovery alone does not store (recovery -67.9 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.01, 0.5 | fails, Q 0.00, pin 0.50, lead +56.5 ps | fails, Q 0.00, pin 0.51, lead +39.9 ps | undecided: recovery alone does not store (recovery -46.1 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.01, 1.5 | fails, Q 0.00, pin 0.50, lead +8.1 ps | fails, Q 1.04, pin 0.51, pushout +11.4%, lead +2.0 ps | undecided: recovery alone does not store (recovery -23.0 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.5, 0.01 | fails, Q 0.00, pin 0.58, lag +51.8 ps | fails, Q 0.00, pin 0.93, lag +59.3 ps | undecided: recovery alone does not store (recovery -123.7 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.50, lead +56.6 ps | fails, Q 0.00, pin 0.51, lead +42.9 ps | undecided: recovery alone does not store (recovery -99.9 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.5, 1.5 | fails, Q 0.00, pin 0.50, lead +8.1 ps | fails, Q 1.04, pin 0.51, pushout +12.2%, lead +2.3 ps | undecided: recovery alone does not store (recovery -76.8 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 1.5, 0.01 | fails, Q 0.00, pin 0.58, lag +52.9 ps | fails, Q 0.00, pin 0.89, lag +57.3 ps | undecided: recovery alone does not store (recovery -207.9 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.50, lead +57.4 ps | fails, Q 0.00, pin 0.51, lead +43.9 ps | undecided: recovery alone does not store (recovery -185.5 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 1.5, 1.5 | fails, Q 0.00, pin 0.50, lead +8.1 ps | fails, Q 1.04, pin 0.50, pushout +12.6%, lead +2.5 ps | undecided: recovery alone does not store (recovery -159.2 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 0.01, 0.01 | fails, Q 0.01, pin 0.51, lead +55.4 ps | fails, Q 0.01, pin 0.80, lead +46.0 ps | undecided: recovery alone does not store (recovery -11.5 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 0.01, 0.5 | undecided: the removal lies 12.2 ps before the closing edge, where a latch's re-assertion never comes, so the joint run is not made | undecided: the removal lies 11.7 ps before the closing edge, where a latch's re-assertion never comes, so the joint run is not made | fails, Q 0.00, pin 0.51 |
| dlrtp_1 | - | dc | 0.01, 1.5 | fails, Q 0.01, pin 0.50, lead +80.4 ps | fails, Q 0.01, pin 0.50, lead +116.6 ps | undecided: removal alone stores (removal -0.6 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 0.5, 0.01 | fails, Q 0.01, pin 0.52, lead +54.0 ps | fails, Q 0.01, pin 1.00, lead +34.0 ps | undecided: recovery alone does not store (recovery -21.3 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.50, lead +127.7 ps | fails, Q 0.00, pin 0.51, lead +138.4 ps | undecided: recovery alone does not store (recovery -8.5 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 0.5, 1.5 | fails, Q 0.01, pin 0.50, lead +78.7 ps | fails, Q 0.01, pin 0.50, lead +117.0 ps | fails, Q 0.01, pin 0.50 |
| dlrtp_1 | - | dc | 1.5, 0.01 | fails, Q 0.01, pin 0.53, lead +56.5 ps | fails, Q 0.07, pin 1.00, lead +19.0 ps | undecided: recovery alone does not store (recovery -17.4 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.50, lead +126.3 ps | fails, Q 0.00, pin 0.51, lead +132.3 ps | undecided: recovery alone does not store (recovery -7.1 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 1.5, 1.5 | fails, Q 0.01, pin 0.50, lead +78.7 ps | fails, Q 0.01, pin 0.50, lead +106.7 ps | fails, Q 0.01, pin 0.50 |
| dlrtp_1 | - | conditioned | 0.01, 0.01 | fails, Q 0.01, pin 0.51, lead +55.5 ps | fails, Q 0.01, pin 0.80, lead +46.0 ps | undecided: recovery alone does not store (recovery -11.5 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 0.01, 0.5 | undecided: the removal lies 12.2 ps before the closing edge, where a latch's re-assertion never comes, so the joint run is not made | undecided: the removal lies 11.7 ps before the closing edge, where a latch's re-assertion never comes, so the joint run is not made | fails, Q 0.00, pin 0.51 |
| dlrtp_1 | - | conditioned | 0.01, 1.5 | fails, Q 0.01, pin 0.50, lead +81.3 ps | fails, Q 0.01, pin 0.50, lead +116.9 ps | fails, Q 0.01, pin 0.50 |
| dlrtp_1 | - | conditioned | 0.5, 0.01 | fails, Q 0.01, pin 0.52, lead +54.1 ps | fails, Q 0.01, pin 1.00, lead +34.1 ps | undecided: recovery alone does not store (recovery -21.3 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.50, lead +128.2 ps | fails, Q 0.00, pin 0.51, lead +138.4 ps | undecided: recovery alone does not store (recovery -8.5 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 0.5, 1.5 | fails, Q 0.01, pin 0.50, lead +80.1 ps | fails, Q 0.01, pin 0.50, lead +117.5 ps | fails, Q 0.01, pin 0.50 |
| dlrtp_1 | - | conditioned | 1.5, 0.01 | fails, Q 0.01, pin 0.53, lead +56.6 ps | fails, Q 0.07, pin 1.00, lead +19.0 ps | undecided: recovery alone does not store (recovery -17.4 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.50, lead +126.8 ps | fails, Q 0.00, pin 0.51, lead +132.3 ps | undecided: recovery alone does not store (recovery -7.1 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 1.5, 1.5 | fails, Q 0.01, pin 0.50, lead +80.1 ps | fails, Q 0.01, pin 0.50, lead +107.2 ps | undecided: recovery alone does not store (recovery -0.4 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | dc | 0.01, 0.01 | fails, Q 0.26, pin 1.00, lead +18.0 ps | stores, Q 1.05, pin 1.00, pushout +2.8% | undecided: recovery alone does not store (recovery -92.4 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | dc | 0.01, 0.5 | fails, Q 0.00, pin 0.54, lead +99.3 ps | fails, Q 1.02, pin 0.74, pushout +11.3%, lead +16.8 ps | stores, Q 1.02, pin 0.70, pushout +53.3% |
| sdfrtp_1 | sce0 | dc | 0.01, 1.5 | fails, Q 0.33, pin 0.52, lead +37.2 ps | fails, Q 1.01, pin 0.70, pushout +15.9%, lag +95.5 ps | stores, Q 1.01, pin 0.68, pushout +29.0% |
| sdfrtp_1 | sce0 | dc | 0.5, 0.01 | fails, Q 0.26, pin 1.00, lead +19.3 ps | stores, Q 1.03, pin 1.00, pushout +3.6% | undecided: recovery alone does not store (recovery -144.9 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.54, lead +92.1 ps | fails, Q 1.02, pin 0.72, pushout +10.4%, lead +3.9 ps | stores, Q 1.02, pin 0.69, pushout +57.9% |
| sdfrtp_1 | sce0 | dc | 0.5, 1.5 | fails, Q 0.48, pin 0.52, lead +27.2 ps | fails, Q 1.01, pin 0.68, pushout +12.0%, lag +27.4 ps | stores, Q 1.01, pin 0.67, pushout +28.4% |
| sdfrtp_1 | sce0 | dc | 1.5, 0.01 | fails, Q 0.29, pin 1.00, lead +18.7 ps | stores, Q 1.04, pin 1.00, pushout +3.9% | undecided: recovery alone does not store (recovery -211.6 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.55, lead +85.3 ps | fails, Q 1.02, pin 0.71, pushout +10.1%, lead +0.7 ps | stores, Q 1.02, pin 0.68, pushout +83.0% |
| sdfrtp_1 | sce0 | dc | 1.5, 1.5 | fails, Q 0.57, pin 0.52, pushout +230.5%, lead +21.5 ps | fails, Q 1.01, pin 0.68, pushout +11.8%, lag +18.7 ps | stores, Q 1.01, pin 0.66, pushout +39.0% |
| sdfrtp_1 | sce0 | conditioned | 0.01, 0.01 | fails, Q 0.01, pin 1.00, lead +42.3 ps | stores, Q 0.99, pin 1.00, pushout +9.7% | undecided: recovery alone does not store (recovery -92.4 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | conditioned | 0.01, 0.5 | fails, Q 0.00, pin 0.54, lead +103.9 ps | fails, Q 1.02, pin 0.74, pushout +11.3%, lead +17.1 ps | stores, Q 1.02, pin 0.70, pushout +54.7% |
| sdfrtp_1 | sce0 | conditioned | 0.01, 1.5 | fails, Q 0.00, pin 0.52, lead +45.7 ps | fails, Q 1.01, pin 0.70, pushout +15.9%, lag +95.5 ps | stores, Q 1.01, pin 0.68, pushout +29.0% |
| sdfrtp_1 | sce0 | conditioned | 0.5, 0.01 | fails, Q 0.01, pin 1.00, lead +46.1 ps | fails, Q 0.65, pin 1.00, pushout +10.4%, lead +9.7 ps | undecided: recovery alone does not store (recovery -144.9 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.54, lead +97.3 ps | fails, Q 1.02, pin 0.72, pushout +10.8%, lead +7.2 ps | stores, Q 1.02, pin 0.69, pushout +59.2% |
| sdfrtp_1 | sce0 | conditioned | 0.5, 1.5 | fails, Q 0.00, pin 0.52, lead +38.9 ps | fails, Q 1.01, pin 0.68, pushout +12.0%, lag +27.4 ps | stores, Q 1.01, pin 0.67, pushout +28.4% |
| sdfrtp_1 | sce0 | conditioned | 1.5, 0.01 | fails, Q 0.01, pin 1.00, lead +49.7 ps | fails, Q 0.70, pin 1.00, pushout +10.1%, lead +9.0 ps | undecided: recovery alone does not store (recovery -211.6 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.55, lead +91.2 ps | fails, Q 1.02, pin 0.71, pushout +10.9%, lead +8.8 ps | stores, Q 1.02, pin 0.68, pushout +86.8% |
| sdfrtp_1 | sce0 | conditioned | 1.5, 1.5 | fails, Q 0.00, pin 0.52, lead +35.9 ps | fails, Q 1.01, pin 0.68, pushout +11.8%, lag +18.7 ps | stores, Q 1.01, pin 0.66, pushout +39.1% |
| sdfrtp_1 | sce1 | dc | 0.01, 0.01 | fails, Q 0.26, pin 1.00, lead +17.9 ps | stores, Q 1.05, pin 1.00, pushout +2.8% | undecided: recovery alone does not store (recovery -92.4 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | dc | 0.01, 0.5 | fails, Q 0.00, pin 0.54, lead +99.3 ps | fails, Q 1.02, pin 0.74, pushout +11.3%, lead +16.8 ps | stores, Q 1.02, pin 0.70, pushout +53.3% |
| sdfrtp_1 | sce1 | dc | 0.01, 1.5 | fails, Q 0.33, pin 0.52, lead +37.2 ps | fails, Q 1.01, pin 0.70, pushout +15.9%, lag +95.6 ps | stores, Q 1.01, pin 0.68, pushout +29.0% |
| sdfrtp_1 | sce1 | dc | 0.5, 0.01 | fails, Q 0.26, pin 1.00, lead +19.0 ps | stores, Q 1.03, pin 1.00, pushout +3.6% | undecided: recovery alone does not store (recovery -144.9 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.54, lead +92.0 ps | fails, Q 1.02, pin 0.72, pushout +10.4%, lead +4.1 ps | stores, Q 1.02, pin 0.69, pushout +58.0% |
| sdfrtp_1 | sce1 | dc | 0.5, 1.5 | fails, Q 0.48, pin 0.52, lead +27.2 ps | fails, Q 1.01, pin 0.68, pushout +12.1%, lag +27.6 ps | stores, Q 1.01, pin 0.67, pushout +28.4% |
| sdfrtp_1 | sce1 | dc | 1.5, 0.01 | fails, Q 0.29, pin 1.00, lead +18.5 ps | stores, Q 1.04, pin 1.00, pushout +3.9% | undecided: recovery alone does not store (recovery -211.6 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.55, lead +85.3 ps | fails, Q 1.02, pin 0.71, pushout +10.1%, lead +0.7 ps | stores, Q 1.02, pin 0.68, pushout +83.1% |
| sdfrtp_1 | sce1 | dc | 1.5, 1.5 | fails, Q 0.57, pin 0.52, pushout +230.6%, lead +21.5 ps | fails, Q 1.01, pin 0.68, pushout +11.8%, lag +18.7 ps | stores, Q 1.01, pin 0.66, pushout +39.0% |
| sdfrtp_1 | sce1 | conditioned | 0.01, 0.01 | fails, Q 0.01, pin 1.00, lead +42.2 ps | stores, Q 0.99, pin 1.00, pushout +9.6% | undecided: recovery alone does not store (recovery -92.4 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | conditioned | 0.01, 0.5 | fails, Q 0.00, pin 0.54, lead +103.9 ps | fails, Q 1.02, pin 0.74, pushout +11.3%, lead +17.2 ps | stores, Q 1.02, pin 0.70, pushout +54.7% |
| sdfrtp_1 | sce1 | conditioned | 0.01, 1.5 | fails, Q 0.00, pin 0.52, lead +45.5 ps | fails, Q 1.01, pin 0.70, pushout +15.9%, lag +95.5 ps | stores, Q 1.01, pin 0.68, pushout +29.0% |
| sdfrtp_1 | sce1 | conditioned | 0.5, 0.01 | fails, Q 0.01, pin 1.00, lead +45.2 ps | fails, Q 0.68, pin 1.00, pushout +10.0%, lead +8.8 ps | undecided: recovery alone does not store (recovery -144.9 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.54, lead +97.2 ps | fails, Q 1.02, pin 0.72, pushout +10.8%, lead +7.3 ps | stores, Q 1.02, pin 0.69, pushout +59.3% |
| sdfrtp_1 | sce1 | conditioned | 0.5, 1.5 | fails, Q 0.01, pin 0.52, lead +38.0 ps | fails, Q 1.01, pin 0.68, pushout +12.1%, lag +27.6 ps | stores, Q 1.01, pin 0.67, pushout +28.4% |
| sdfrtp_1 | sce1 | conditioned | 1.5, 0.01 | fails, Q 0.01, pin 1.00, lead +49.1 ps | fails, Q 0.72, pin 1.00, pushout +9.9%, lead +8.4 ps | undecided: recovery alone does not store (recovery -211.6 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.55, lead +91.1 ps | fails, Q 1.02, pin 0.71, pushout +10.9%, lead +8.8 ps | stores, Q 1.02, pin 0.68, pushout +86.6% |
| sdfrtp_1 | sce1 | conditioned | 1.5, 1.5 | fails, Q 0.00, pin 0.52, lead +35.1 ps | fails, Q 1.01, pin 0.68, pushout +11.8%, lag +18.7 ps | stores, Q 1.01, pin 0.66, pushout +39.2% |

## hdll

- own-passfail: sky130_fd_sc_hdll__dfrtp_1, sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__dfstp_2, sky130_fd_sc_hdll__dlrtp_1, sky130_fd_sc_hdll__sdfrtp_1 fail at 106 of 108 points.
  - dfrtp_1: 18 of 18 points fail, Q's peak 0.00 to 0.25; 18 short of lead, at most +106.6 ps.
  - dfrtp_4: 18 of 18 points fail, Q's peak 0.00 to 0.00; 6 short of lead, at most +349.9 ps, 12 short of lag, at most +50.9 ps.
  - dfstp_2: 18 of 18 points fail, Q's peak 0.00 to 0.00; 12 short of lead, at most +67.4 ps, 6 short of lag, at most +61.8 ps.
  - dlrtp_1: 16 of 18 points fail, Q's peak 0.00 to 0.01; 16 short of lead, at most +131.7 ps.
  - sdfrtp_1: 36 of 36 points fail, Q's peak 0.00 to 0.32; 36 short of lead, at most +107.1 ps.
- own-pushout10: sky130_fd_sc_hdll__dfrtp_1, sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__dfstp_2, sky130_fd_sc_hdll__dlrtp_1, sky130_fd_sc_hdll__sdfrtp_1 fail at 88 of 108 points.
  - dfrtp_1: 12 of 18 points fail, Q's peak 0.58 to 1.03; 10 short of lead, at most +13.9 ps, 2 short of lag, at most +14.6 ps.
  - dfrtp_4: 18 of 18 points fail, Q's peak 0.00 to 1.01; 18 short of lag, at most +174.7 ps.
  - dfstp_2: 18 of 18 points fail, Q's peak 0.00 to 1.06; 12 short of lead, at most +53.5 ps, 6 short of lag, at most +81.7 ps.
  - dlrtp_1: 16 of 18 points fail, Q's peak 0.00 to 0.03; 16 short of lead, at most +150.6 ps.
  - sdfrtp_1: 24 of 36 points fail, Q's peak 0.72 to 1.03; 20 short of lead, at most +15.5 ps, 4 short of lag, at most +14.5 ps.
- kit: 58 of 108 points undecided; sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__dlrtp_1, sky130_fd_sc_hdll__sdfrtp_1 fail where decided.

| cell | SCE | start | clock, release (ns) | own-passfail | own-pushout10 | kit |
|---|---|---|---|---|---|---|
| dfrtp_1 | - | dc | 0.01, 0.01 | fails, Q 0.25, pin 1.00, lead +19.2 ps | stores, Q 1.05, pin 1.00, pushout +3.3% | undecided: recovery alone does not store (recovery -114.0 ps from the library's, pass-fail) |
| dfrtp_1 | - | dc | 0.01, 0.5 | fails, Q 0.00, pin 0.55, lead +102.1 ps | fails, Q 1.03, pin 0.76, pushout +10.3%, lead +2.4 ps | stores, Q 1.03, pin 0.71, pushout +69.8% |
| dfrtp_1 | - | dc | 0.01, 1.5 | fails, Q 0.01, pin 0.53, lead +75.8 ps | fails, Q 1.02, pin 0.72, pushout +12.0%, lag +14.6 ps | stores, Q 1.02, pin 0.68, pushout +39.1% |
| dfrtp_1 | - | dc | 0.5, 0.01 | fails, Q 0.18, pin 1.00, lead +22.9 ps | stores, Q 1.03, pin 1.00, pushout +4.3% | undecided: recovery alone does not store (recovery -159.9 ps from the library's, pass-fail) |
| dfrtp_1 | - | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.55, lead +99.3 ps | stores, Q 1.03, pin 0.73, pushout +9.8% | stores, Q 1.03, pin 0.70, pushout +67.3% |
| dfrtp_1 | - | dc | 0.5, 1.5 | fails, Q 0.01, pin 0.53, lead +69.8 ps | fails, Q 1.02, pin 0.70, pushout +10.6%, lead +13.9 ps | stores, Q 1.02, pin 0.67, pushout +38.8% |
| dfrtp_1 | - | dc | 1.5, 0.01 | fails, Q 0.17, pin 1.00, lead +23.5 ps | stores, Q 1.03, pin 1.00, pushout +4.7% | undecided: recovery alone does not store (recovery -233.3 ps from the library's, pass-fail) |
| dfrtp_1 | - | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.56, lead +95.6 ps | stores, Q 1.03, pin 0.73, pushout +9.6% | stores, Q 1.03, pin 0.69, pushout +87.1% |
| dfrtp_1 | - | dc | 1.5, 1.5 | fails, Q 0.02, pin 0.53, lead +64.0 ps | fails, Q 1.02, pin 0.69, pushout +10.4%, lead +7.3 ps | stores, Q 1.02, pin 0.67, pushout +53.1% |
| dfrtp_1 | - | conditioned | 0.01, 0.01 | fails, Q 0.01, pin 1.00, lead +42.6 ps | stores, Q 0.99, pin 1.00, pushout +9.6% | undecided: recovery alone does not store (recovery -114.0 ps from the library's, pass-fail) |
| dfrtp_1 | - | conditioned | 0.01, 0.5 | fails, Q 0.00, pin 0.55, lead +106.6 ps | fails, Q 1.03, pin 0.76, pushout +11.4%, lead +10.6 ps | stores, Q 1.03, pin 0.71, pushout +71.6% |
| dfrtp_1 | - | conditioned | 0.01, 1.5 | fails, Q 0.00, pin 0.53, lead +81.2 ps | fails, Q 1.02, pin 0.72, pushout +12.0%, lag +14.6 ps | stores, Q 1.02, pin 0.68, pushout +39.2% |
| dfrtp_1 | - | conditioned | 0.5, 0.01 | fails, Q 0.01, pin 1.00, lead +47.3 ps | fails, Q 0.66, pin 1.00, pushout +10.3%, lead +8.9 ps | undecided: recovery alone does not store (recovery -159.9 ps from the library's, pass-fail) |
| dfrtp_1 | - | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.55, lead +104.1 ps | fails, Q 1.03, pin 0.73, pushout +11.2%, lead +8.7 ps | stores, Q 1.03, pin 0.70, pushout +69.6% |
| dfrtp_1 | - | conditioned | 0.5, 1.5 | fails, Q 0.00, pin 0.53, lead +76.2 ps | fails, Q 1.02, pin 0.70, pushout +10.6%, lead +13.9 ps | stores, Q 1.02, pin 0.67, pushout +39.1% |
| dfrtp_1 | - | conditioned | 1.5, 0.01 | fails, Q 0.01, pin 1.00, lead +49.6 ps | fails, Q 0.58, pin 1.00, pushout +11.1%, lead +12.2 ps | undecided: recovery alone does not store (recovery -233.3 ps from the library's, pass-fail) |
| dfrtp_1 | - | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.56, lead +100.7 ps | fails, Q 1.03, pin 0.73, pushout +11.2%, lead +9.5 ps | undecided: recovery alone does not store (recovery -46.3 ps from the library's, pass-fail) |
| dfrtp_1 | - | conditioned | 1.5, 1.5 | fails, Q 0.00, pin 0.53, lead +71.5 ps | fails, Q 1.02, pin 0.69, pushout +10.4%, lead +7.4 ps | stores, Q 1.02, pin 0.67, pushout +53.7% |
| dfrtp_4 | - | dc | 0.01, 0.01 | fails, Q 0.00, pin 1.00, lag +48.3 ps | fails, Q 0.01, pin 1.00, lag +48.3 ps | undecided: recovery alone does not store (recovery -105.4 ps from the library's, pass-fail) |
| dfrtp_4 | - | dc | 0.01, 0.5 | fails, Q 0.00, pin 0.55, lag +11.2 ps | fails, Q 0.38, pin 0.76, lag +52.9 ps | fails, Q 0.82, pin 0.73, pushout +72.8% |
| dfrtp_4 | - | dc | 0.01, 1.5 | fails, Q 0.00, pin 0.53, lead +348.4 ps | fails, Q 1.01, pin 0.74, pushout +32.1%, lag +174.7 ps | stores, Q 1.01, pin 0.72, pushout +28.7% |
| dfrtp_4 | - | dc | 0.5, 0.01 | fails, Q 0.00, pin 1.00, lag +50.9 ps | fails, Q 0.01, pin 1.00, lag +50.9 ps | undecided: recovery alone does not store (recovery -153.7 ps from the library's, pass-fail) |
| dfrtp_4 | - | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.55, lag +15.6 ps | fails, Q 0.18, pin 0.74, lag +44.9 ps | fails, Q 0.43, pin 0.72 |
| dfrtp_4 | - | dc | 0.5, 1.5 | fails, Q 0.00, pin 0.53, lead +346.7 ps | fails, Q 1.01, pin 0.72, pushout +26.6%, lag +141.7 ps | stores, Q 1.01, pin 0.71, pushout +30.0% |
| dfrtp_4 | - | dc | 1.5, 0.01 | fails, Q 0.00, pin 1.00, lag +48.4 ps | fails, Q 0.01, pin 1.00, lag +48.5 ps | undecided: recovery alone does not store (recovery -228.3 ps from the library's, pass-fail) |
| dfrtp_4 | - | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.56, lag +16.4 ps | fails, Q 0.11, pin 0.74, lag +40.6 ps | fails, Q 0.16, pin 0.71 |
| dfrtp_4 | - | dc | 1.5, 1.5 | fails, Q 0.00, pin 0.53, lead +343.4 ps | fails, Q 1.01, pin 0.71, pushout +25.1%, lag +130.1 ps | stores, Q 1.01, pin 0.70, pushout +40.9% |
| dfrtp_4 | - | conditioned | 0.01, 0.01 | fails, Q 0.00, pin 1.00, lag +48.3 ps | fails, Q 0.00, pin 1.00, lag +48.3 ps | undecided: recovery alone does not store (recovery -105.4 ps from the library's, pass-fail) |
| dfrtp_4 | - | conditioned | 0.01, 0.5 | fails, Q 0.00, pin 0.55, lag +11.2 ps | fails, Q 0.34, pin 0.76, lag +52.9 ps | fails, Q 0.74, pin 0.73, pushout +76.8% |
| dfrtp_4 | - | conditioned | 0.01, 1.5 | fails, Q 0.00, pin 0.53, lead +349.9 ps | fails, Q 1.01, pin 0.74, pushout +32.1%, lag +174.7 ps | stores, Q 1.01, pin 0.72, pushout +28.7% |
| dfrtp_4 | - | conditioned | 0.5, 0.01 | fails, Q 0.00, pin 1.00, lag +50.9 ps | fails, Q 0.00, pin 1.00, lag +50.9 ps | undecided: recovery alone does not store (recovery -153.7 ps from the library's, pass-fail) |
| dfrtp_4 | - | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.55, lag +15.6 ps | fails, Q 0.12, pin 0.74, lag +44.9 ps | fails, Q 0.33, pin 0.72 |
| dfrtp_4 | - | conditioned | 0.5, 1.5 | fails, Q 0.00, pin 0.53, lead +348.5 ps | fails, Q 1.01, pin 0.72, pushout +26.6%, lag +141.7 ps | stores, Q 1.01, pin 0.71, pushout +30.0% |
| dfrtp_4 | - | conditioned | 1.5, 0.01 | fails, Q 0.00, pin 1.00, lag +48.4 ps | fails, Q 0.00, pin 1.00, lag +48.4 ps | undecided: recovery alone does not store (recovery -228.3 ps from the library's, pass-fail) |
| dfrtp_4 | - | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.56, lag +16.4 ps | fails, Q 0.06, pin 0.74, lag +40.6 ps | undecided: recovery alone does not store (recovery -29.1 ps from the library's, pass-fail) |
| dfrtp_4 | - | conditioned | 1.5, 1.5 | fails, Q 0.00, pin 0.53, lead +345.6 ps | fails, Q 1.01, pin 0.71, pushout +25.1%, lag +130.1 ps | stores, Q 1.01, pin 0.70, pushout +41.1% |
| dfstp_2 | - | dc | 0.01, 0.01 | fails, Q 0.00, pin 0.61, lag +60.4 ps | fails, Q 0.00, pin 1.00, lag +80.1 ps | undecided: recovery alone does not store (recovery -68.3 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 0.01, 0.5 | fails, Q 0.00, pin 0.50, lead +63.7 ps | fails, Q 0.00, pin 0.52, lead +46.8 ps | undecided: recovery alone does not store (recovery -50.0 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 0.01, 1.5 | fails, Q 0.00, pin 0.50, lead +13.4 ps | fails, Q 1.06, pin 0.51, pushout +10.2%, lead +0.2 ps | undecided: recovery alone does not store (recovery -27.1 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 0.5, 0.01 | fails, Q 0.00, pin 0.61, lag +60.6 ps | fails, Q 0.00, pin 1.00, lag +70.2 ps | undecided: recovery alone does not store (recovery -107.8 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.50, lead +63.8 ps | fails, Q 0.00, pin 0.52, lead +49.1 ps | undecided: recovery alone does not store (recovery -87.3 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 0.5, 1.5 | fails, Q 0.00, pin 0.50, lead +13.2 ps | fails, Q 1.06, pin 0.51, pushout +12.1%, lead +1.6 ps | undecided: recovery alone does not store (recovery -65.8 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 1.5, 0.01 | fails, Q 0.00, pin 0.60, lag +61.6 ps | fails, Q 0.00, pin 1.00, lag +67.4 ps | undecided: recovery alone does not store (recovery -174.9 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.50, lead +64.3 ps | fails, Q 0.00, pin 0.51, lead +50.3 ps | undecided: recovery alone does not store (recovery -154.2 ps from the library's, pass-fail) |
| dfstp_2 | - | dc | 1.5, 1.5 | fails, Q 0.00, pin 0.50, lead +13.4 ps | fails, Q 1.06, pin 0.51, pushout +13.8%, lead +2.6 ps | undecided: recovery alone does not store (recovery -129.7 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.01, 0.01 | fails, Q 0.00, pin 0.61, lag +61.0 ps | fails, Q 0.00, pin 1.00, lag +81.7 ps | undecided: recovery alone does not store (recovery -68.3 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.01, 0.5 | fails, Q 0.00, pin 0.50, lead +67.1 ps | fails, Q 0.00, pin 0.52, lead +50.6 ps | undecided: recovery alone does not store (recovery -50.0 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.01, 1.5 | fails, Q 0.00, pin 0.50, lead +19.5 ps | fails, Q 1.06, pin 0.51, pushout +21.6%, lead +8.1 ps | undecided: recovery alone does not store (recovery -27.1 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.5, 0.01 | fails, Q 0.00, pin 0.61, lag +61.2 ps | fails, Q 0.00, pin 1.00, lag +71.3 ps | undecided: recovery alone does not store (recovery -107.8 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.50, lead +67.1 ps | fails, Q 0.00, pin 0.52, lead +52.6 ps | undecided: recovery alone does not store (recovery -87.3 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 0.5, 1.5 | fails, Q 0.00, pin 0.50, lead +19.3 ps | fails, Q 0.87, pin 0.51, pushout +46.9%, lead +8.9 ps | undecided: recovery alone does not store (recovery -65.8 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 1.5, 0.01 | fails, Q 0.00, pin 0.60, lag +61.8 ps | fails, Q 0.00, pin 1.00, lag +67.6 ps | undecided: recovery alone does not store (recovery -174.9 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.50, lead +67.4 ps | fails, Q 0.00, pin 0.51, lead +53.5 ps | undecided: recovery alone does not store (recovery -154.2 ps from the library's, pass-fail) |
| dfstp_2 | - | conditioned | 1.5, 1.5 | fails, Q 0.00, pin 0.50, lead +19.3 ps | fails, Q 0.02, pin 0.51, lead +9.2 ps | undecided: recovery alone does not store (recovery -129.7 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 0.01, 0.01 | fails, Q 0.01, pin 0.51, lead +57.4 ps | fails, Q 0.01, pin 0.96, lead +46.4 ps | undecided: recovery alone does not store (recovery -16.7 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 0.01, 0.75 | undecided: the removal lies 2.1 ps before the closing edge, where a latch's re-assertion never comes, so the joint run is not made | undecided: the removal lies 1.8 ps before the closing edge, where a latch's re-assertion never comes, so the joint run is not made | undecided: recovery alone does not store (recovery -4.5 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 0.01, 1.5 | fails, Q 0.01, pin 0.50, lead +106.6 ps | fails, Q 0.01, pin 0.50, lead +143.9 ps | fails, Q 0.01, pin 0.50 |
| dlrtp_1 | - | dc | 0.75, 0.01 | fails, Q 0.01, pin 0.52, lead +56.6 ps | fails, Q 0.01, pin 1.00, lead +34.6 ps | undecided: recovery alone does not store (recovery -26.1 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 0.75, 0.75 | fails, Q 0.00, pin 0.50, lead +131.2 ps | fails, Q 0.00, pin 0.51, lead +150.6 ps | undecided: recovery alone does not store (recovery -12.7 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 0.75, 1.5 | fails, Q 0.01, pin 0.50, lead +103.5 ps | fails, Q 0.01, pin 0.50, lead +145.9 ps | undecided: recovery alone does not store (recovery -7.7 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 1.5, 0.01 | fails, Q 0.01, pin 0.52, lead +58.4 ps | fails, Q 0.03, pin 1.00, lead +25.1 ps | undecided: recovery alone does not store (recovery -12.1 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 1.5, 0.75 | fails, Q 0.00, pin 0.50, lead +130.1 ps | fails, Q 0.00, pin 0.51, lead +146.1 ps | undecided: recovery alone does not store (recovery -2.0 ps from the library's, pass-fail) |
| dlrtp_1 | - | dc | 1.5, 1.5 | fails, Q 0.01, pin 0.50, lead +102.4 ps | fails, Q 0.01, pin 0.51, lead +140.4 ps | fails, Q 0.01, pin 0.51 |
| dlrtp_1 | - | conditioned | 0.01, 0.01 | fails, Q 0.01, pin 0.51, lead +57.5 ps | fails, Q 0.01, pin 0.96, lead +46.4 ps | undecided: recovery alone does not store (recovery -16.7 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 0.01, 0.75 | undecided: the removal lies 2.1 ps before the closing edge, where a latch's re-assertion never comes, so the joint run is not made | undecided: the removal lies 1.8 ps before the closing edge, where a latch's re-assertion never comes, so the joint run is not made | undecided: recovery alone does not store (recovery -4.5 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 0.01, 1.5 | fails, Q 0.01, pin 0.50, lead +106.8 ps | fails, Q 0.01, pin 0.50, lead +143.7 ps | fails, Q 0.01, pin 0.50 |
| dlrtp_1 | - | conditioned | 0.75, 0.01 | fails, Q 0.01, pin 0.52, lead +56.6 ps | fails, Q 0.01, pin 1.00, lead +34.7 ps | undecided: recovery alone does not store (recovery -26.1 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 0.75, 0.75 | fails, Q 0.00, pin 0.50, lead +131.7 ps | fails, Q 0.00, pin 0.51, lead +150.4 ps | undecided: recovery alone does not store (recovery -12.7 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 0.75, 1.5 | fails, Q 0.01, pin 0.50, lead +103.9 ps | fails, Q 0.01, pin 0.50, lead +145.6 ps | undecided: recovery alone does not store (recovery -7.7 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 1.5, 0.01 | fails, Q 0.01, pin 0.52, lead +58.5 ps | fails, Q 0.03, pin 1.00, lead +25.2 ps | undecided: recovery alone does not store (recovery -12.1 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 1.5, 0.75 | fails, Q 0.00, pin 0.50, lead +130.6 ps | fails, Q 0.00, pin 0.51, lead +145.8 ps | undecided: recovery alone does not store (recovery -2.0 ps from the library's, pass-fail) |
| dlrtp_1 | - | conditioned | 1.5, 1.5 | fails, Q 0.01, pin 0.50, lead +102.9 ps | fails, Q 0.01, pin 0.51, lead +140.2 ps | fails, Q 0.01, pin 0.51 |
| sdfrtp_1 | sce0 | dc | 0.01, 0.01 | fails, Q 0.29, pin 1.00, lead +17.5 ps | stores, Q 1.05, pin 1.00, pushout +2.7% | undecided: recovery alone does not store (recovery -97.1 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | dc | 0.01, 0.5 | fails, Q 0.00, pin 0.55, lead +102.4 ps | fails, Q 1.03, pin 0.76, pushout +10.4%, lead +3.2 ps | stores, Q 1.03, pin 0.72, pushout +63.4% |
| sdfrtp_1 | sce0 | dc | 0.01, 1.5 | fails, Q 0.01, pin 0.53, lead +76.7 ps | fails, Q 1.02, pin 0.72, pushout +11.9%, lag +14.4 ps | stores, Q 1.02, pin 0.69, pushout +35.3% |
| sdfrtp_1 | sce0 | dc | 0.5, 0.01 | fails, Q 0.31, pin 1.00, lead +17.5 ps | stores, Q 1.05, pin 1.00, pushout +3.6% | undecided: recovery alone does not store (recovery -136.9 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.55, lead +97.4 ps | stores, Q 1.03, pin 0.74, pushout +9.7% | stores, Q 1.03, pin 0.70, pushout +60.7% |
| sdfrtp_1 | sce0 | dc | 0.5, 1.5 | fails, Q 0.01, pin 0.53, lead +68.2 ps | fails, Q 1.02, pin 0.70, pushout +10.6%, lead +15.0 ps | stores, Q 1.02, pin 0.68, pushout +34.0% |
| sdfrtp_1 | sce0 | dc | 1.5, 0.01 | fails, Q 0.29, pin 1.00, lead +18.9 ps | stores, Q 1.04, pin 1.00, pushout +3.9% | undecided: recovery alone does not store (recovery -189.4 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.56, lead +92.5 ps | stores, Q 1.03, pin 0.73, pushout +9.5% | stores, Q 1.03, pin 0.69, pushout +75.9% |
| sdfrtp_1 | sce0 | dc | 1.5, 1.5 | fails, Q 0.02, pin 0.53, lead +62.5 ps | fails, Q 1.02, pin 0.69, pushout +10.5%, lead +11.0 ps | stores, Q 1.02, pin 0.67, pushout +43.5% |
| sdfrtp_1 | sce0 | conditioned | 0.01, 0.01 | fails, Q 0.01, pin 1.00, lead +44.1 ps | stores, Q 1.02, pin 1.00, pushout +9.9% | undecided: recovery alone does not store (recovery -97.1 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | conditioned | 0.01, 0.5 | fails, Q 0.00, pin 0.55, lead +107.1 ps | fails, Q 1.03, pin 0.76, pushout +11.2%, lead +9.3 ps | stores, Q 1.03, pin 0.72, pushout +65.1% |
| sdfrtp_1 | sce0 | conditioned | 0.01, 1.5 | fails, Q 0.00, pin 0.53, lead +82.0 ps | fails, Q 1.02, pin 0.72, pushout +11.9%, lag +14.4 ps | stores, Q 1.02, pin 0.69, pushout +35.3% |
| sdfrtp_1 | sce0 | conditioned | 0.5, 0.01 | fails, Q 0.01, pin 1.00, lead +44.9 ps | fails, Q 0.84, pin 1.00, pushout +9.5%, lead +2.4 ps | undecided: recovery alone does not store (recovery -136.9 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.55, lead +102.5 ps | fails, Q 1.03, pin 0.74, pushout +11.0%, lead +7.4 ps | stores, Q 1.03, pin 0.70, pushout +62.4% |
| sdfrtp_1 | sce0 | conditioned | 0.5, 1.5 | fails, Q 0.00, pin 0.53, lead +74.8 ps | fails, Q 1.02, pin 0.70, pushout +10.6%, lead +15.0 ps | stores, Q 1.02, pin 0.68, pushout +34.2% |
| sdfrtp_1 | sce0 | conditioned | 1.5, 0.01 | fails, Q 0.01, pin 1.00, lead +49.1 ps | fails, Q 0.72, pin 1.00, pushout +9.9%, lead +7.2 ps | undecided: recovery alone does not store (recovery -189.4 ps from the library's, pass-fail) |
| sdfrtp_1 | sce0 | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.56, lead +98.1 ps | fails, Q 1.03, pin 0.73, pushout +11.1%, lead +9.2 ps | fails, Q 0.18, pin 0.69 |
| sdfrtp_1 | sce0 | conditioned | 1.5, 1.5 | fails, Q 0.00, pin 0.53, lead +70.3 ps | fails, Q 1.02, pin 0.69, pushout +10.5%, lead +11.1 ps | stores, Q 1.02, pin 0.67, pushout +44.0% |
| sdfrtp_1 | sce1 | dc | 0.01, 0.01 | fails, Q 0.30, pin 1.00, lead +17.4 ps | stores, Q 1.05, pin 1.00, pushout +2.7% | undecided: recovery alone does not store (recovery -97.1 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | dc | 0.01, 0.5 | fails, Q 0.00, pin 0.55, lead +102.4 ps | fails, Q 1.03, pin 0.76, pushout +10.4%, lead +3.2 ps | stores, Q 1.03, pin 0.72, pushout +63.4% |
| sdfrtp_1 | sce1 | dc | 0.01, 1.5 | fails, Q 0.01, pin 0.53, lead +76.7 ps | fails, Q 1.02, pin 0.72, pushout +11.9%, lag +14.5 ps | stores, Q 1.02, pin 0.69, pushout +35.3% |
| sdfrtp_1 | sce1 | dc | 0.5, 0.01 | fails, Q 0.32, pin 1.00, lead +17.2 ps | stores, Q 1.05, pin 1.00, pushout +3.6% | undecided: recovery alone does not store (recovery -136.9 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | dc | 0.5, 0.5 | fails, Q 0.00, pin 0.55, lead +97.4 ps | stores, Q 1.03, pin 0.74, pushout +9.8% | stores, Q 1.03, pin 0.70, pushout +60.8% |
| sdfrtp_1 | sce1 | dc | 0.5, 1.5 | fails, Q 0.01, pin 0.53, lead +68.2 ps | fails, Q 1.02, pin 0.70, pushout +10.6%, lead +15.5 ps | stores, Q 1.02, pin 0.68, pushout +34.1% |
| sdfrtp_1 | sce1 | dc | 1.5, 0.01 | fails, Q 0.30, pin 1.00, lead +18.7 ps | stores, Q 1.04, pin 1.00, pushout +3.9% | undecided: recovery alone does not store (recovery -189.4 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | dc | 1.5, 0.5 | fails, Q 0.00, pin 0.56, lead +92.5 ps | stores, Q 1.03, pin 0.73, pushout +9.5% | stores, Q 1.03, pin 0.69, pushout +76.0% |
| sdfrtp_1 | sce1 | dc | 1.5, 1.5 | fails, Q 0.02, pin 0.53, lead +62.5 ps | fails, Q 1.02, pin 0.69, pushout +10.5%, lead +11.2 ps | stores, Q 1.02, pin 0.67, pushout +43.5% |
| sdfrtp_1 | sce1 | conditioned | 0.01, 0.01 | fails, Q 0.01, pin 1.00, lead +43.9 ps | stores, Q 1.02, pin 1.00, pushout +9.8% | undecided: recovery alone does not store (recovery -97.1 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | conditioned | 0.01, 0.5 | fails, Q 0.00, pin 0.55, lead +107.0 ps | fails, Q 1.03, pin 0.76, pushout +11.2%, lead +9.3 ps | stores, Q 1.03, pin 0.72, pushout +65.1% |
| sdfrtp_1 | sce1 | conditioned | 0.01, 1.5 | fails, Q 0.00, pin 0.53, lead +81.9 ps | fails, Q 1.02, pin 0.72, pushout +11.9%, lag +14.4 ps | stores, Q 1.02, pin 0.69, pushout +35.3% |
| sdfrtp_1 | sce1 | conditioned | 0.5, 0.01 | fails, Q 0.01, pin 1.00, lead +44.0 ps | fails, Q 0.86, pin 1.00, pushout +9.3%, lead +1.5 ps | undecided: recovery alone does not store (recovery -136.9 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | conditioned | 0.5, 0.5 | fails, Q 0.00, pin 0.55, lead +102.4 ps | fails, Q 1.03, pin 0.74, pushout +11.0%, lead +7.4 ps | stores, Q 1.03, pin 0.70, pushout +62.5% |
| sdfrtp_1 | sce1 | conditioned | 0.5, 1.5 | fails, Q 0.00, pin 0.53, lead +74.5 ps | fails, Q 1.02, pin 0.70, pushout +10.6%, lead +15.5 ps | stores, Q 1.02, pin 0.68, pushout +34.2% |
| sdfrtp_1 | sce1 | conditioned | 1.5, 0.01 | fails, Q 0.01, pin 1.00, lead +48.3 ps | fails, Q 0.74, pin 1.00, pushout +9.7%, lead +6.4 ps | undecided: recovery alone does not store (recovery -189.4 ps from the library's, pass-fail) |
| sdfrtp_1 | sce1 | conditioned | 1.5, 0.5 | fails, Q 0.00, pin 0.56, lead +98.0 ps | fails, Q 1.03, pin 0.73, pushout +11.1%, lead +9.2 ps | stores, Q 0.96, pin 0.69, pushout +117.9% |
| sdfrtp_1 | sce1 | conditioned | 1.5, 1.5 | fails, Q 0.00, pin 0.53, lead +69.9 ps | fails, Q 1.02, pin 0.69, pushout +10.5%, lead +11.4 ps | stores, Q 1.02, pin 0.67, pushout +44.0% |
