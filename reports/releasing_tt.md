# The releasing-level min_pulse_width of the asynchronous pins

Written by `lirem releasing-report` (make publish) at commit 4cf794c from the measurements committed in lib/ beside each library. Each cell's asynchronous pin is released at lead L before an active clock edge and asserted again at lag R after it, in one dependent deck, and the width is the least L + R at which that edge still stores under the library's criterion: the knee (the least R at which a release at the independent recovery stores) where runs 2 ps either side, with a sum 0.2 ps narrower, do not store (method knee), and otherwise a golden-section search on R to 0.5 ps with the least L searched at each R to 0.1 ps (method search). Each cell of the table gives the width in ps as lead + lag. The states are each start at each of the kit's clock transitions (ns); the library writes the largest at every transition on the written axis. The kit gives the asserting level only, beside it here.

### hd dfrtp_1, pass-fail

| pin transition (ns) | RESET_B high clock 0.01 conditioned | RESET_B high clock 0.5 conditioned | RESET_B high clock 1.5 conditioned | RESET_B high clock 0.01 | RESET_B high clock 0.5 | RESET_B high clock 1.5 | largest | written | kit asserting-level |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 93.9 (-86.2 + 180.1, search) | 95.6 (-171.0 + 266.6, search) | 98.3 (-206.1 + 304.4, search) | 70.3 (-125.3 + 195.6, search) | 71.3 (-208.9 + 280.2, search) | 72.1 (-247.4 + 319.4, search) | 98.3 (RESET_B high clock 1.5 conditioned) | 98.3 | 180.8 |
| 0.5 | 168.5 (-207.0 + 375.4, search) | 169.9 (-270.9 + 440.8, search) | 171.0 (-296.5 + 467.5, search) | 161.8 (-258.6 + 420.4, search) | 162.1 (-339.5 + 501.5, search) | 162.1 (-366.1 + 528.2, search) | 171.0 (RESET_B high clock 1.5 conditioned) | 171.0 | 833.3 |
| 1.5 | 151.2 (-383.7 + 534.9, search) | 152.9 (-453.0 + 605.9, search) | 154.0 (-467.3 + 621.4, search) | 144.7 (-484.1 + 628.8, search) | 145.0 (-540.9 + 686.0, search) | 145.1 (-566.2 + 711.3, search) | 154.0 (RESET_B high clock 1.5 conditioned) | 154.0 | 2500.0 |

Full replay: 2 unseen transitions, worst error 0.46 ps (library minus direct): 1.416 ns -0.46 ps; 0.2005 ns -0.44 ps

### hd dfrtp_1, clock-to-Q pushout, fraction 0.10

| pin transition (ns) | RESET_B high clock 0.01 conditioned | RESET_B high clock 0.5 conditioned | RESET_B high clock 1.5 conditioned | RESET_B high clock 0.01 | RESET_B high clock 0.5 | RESET_B high clock 1.5 | largest | written | kit asserting-level |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 97.6 (-72.3 + 169.9, knee) | 95.8 (-168.9 + 264.7, knee) | 98.9 (-200.5 + 299.4, knee) | 75.1 (-94.7 + 169.8, knee) | 73.3 (-191.2 + 264.5, knee) | 74.5 (-224.7 + 299.2, knee) | 98.9 (RESET_B high clock 1.5 conditioned) | 98.9 | 180.8 |
| 0.5 | 405.7 (76.9 + 328.8, search) | 351.9 (-35.9 + 387.9, search) | 342.9 (-74.0 + 416.9, search) | 405.2 (76.0 + 329.2, search) | 347.8 (-41.7 + 389.5, search) | 332.2 (-83.0 + 415.2, search) | 405.7 (RESET_B high clock 0.01 conditioned) | 405.7 | 833.3 |
| 1.5 | 1132.9 (439.7 + 693.1, search) | 951.9 (260.6 + 691.3, search) | 897.3 (200.7 + 696.6, search) | 1132.9 (439.7 + 693.2, search) | 951.9 (261.1 + 690.8, search) | 897.1 (200.1 + 697.0, search) | 1132.9 (RESET_B high clock 0.01) | 1132.9 | 2500.0 |

Full replay: 2 unseen transitions, worst error 0.09 ps (library minus direct): 1.416 ns -0.00 ps; 0.2005 ns -0.09 ps

### hdll dfrtp_1, pass-fail

| pin transition (ns) | RESET_B high clock 0.01 conditioned | RESET_B high clock 0.5 conditioned | RESET_B high clock 1.5 conditioned | RESET_B high clock 0.01 | RESET_B high clock 0.5 | RESET_B high clock 1.5 | largest | written | kit asserting-level |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 100.6 (-98.8 + 199.4, search) | 101.5 (-174.5 + 276.0, search) | 102.9 (-214.3 + 317.2, search) | 75.1 (-139.1 + 214.2, search) | 76.0 (-214.9 + 290.9, search) | 76.7 (-257.5 + 334.2, search) | 102.9 (RESET_B high clock 1.5 conditioned) | 102.9 | 329.9 |
| 0.5 | 166.1 (-191.1 + 357.2, search) | 167.1 (-259.2 + 426.4, search) | 168.1 (-285.8 + 453.8, search) | 159.3 (-249.7 + 409.1, search) | 159.6 (-319.9 + 479.5, search) | 159.7 (-357.5 + 517.1, search) | 168.1 (RESET_B high clock 1.5 conditioned) | 168.1 | 627.0 |
| 1.5 | 176.6 (-353.4 + 530.1, search) | 178.1 (-413.1 + 591.2, search) | 179.1 (-440.9 + 620.1, search) | 169.9 (-438.6 + 608.5, search) | 170.2 (-497.8 + 667.9, search) | 170.3 (-525.1 + 695.3, search) | 179.1 (RESET_B high clock 1.5 conditioned) | 179.1 | 1877.0 |

Full replay: 2 unseen transitions, worst error 0.51 ps (library minus direct): 1.359 ns -0.51 ps; 1.434 ns -0.37 ps

### hdll dfrtp_1, clock-to-Q pushout, fraction 0.10

| pin transition (ns) | RESET_B high clock 0.01 conditioned | RESET_B high clock 0.5 conditioned | RESET_B high clock 1.5 conditioned | RESET_B high clock 0.01 | RESET_B high clock 0.5 | RESET_B high clock 1.5 | largest | written | kit asserting-level |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 103.8 (-84.0 + 187.8, search) | 102.0 (-169.9 + 271.9, knee) | 103.3 (-210.6 + 313.9, knee) | 80.4 (-106.1 + 186.5, knee) | 78.6 (-193.1 + 271.7, knee) | 79.1 (-234.6 + 313.7, knee) | 103.8 (RESET_B high clock 0.01 conditioned) | 103.8 | 329.9 |
| 0.5 | 326.7 (29.8 + 296.9, search) | 295.8 (-68.2 + 364.0, search) | 290.0 (-111.0 + 401.0, search) | 318.5 (21.0 + 297.5, search) | 283.2 (-76.5 + 359.7, search) | 272.7 (-122.9 + 395.6, search) | 326.7 (RESET_B high clock 0.01 conditioned) | 326.7 | 627.0 |
| 1.5 | 860.5 (290.1 + 570.4, search) | 746.0 (153.1 + 592.9, search) | 704.6 (93.0 + 611.6, search) | 860.6 (290.9 + 569.7, search) | 746.0 (152.0 + 594.0, search) | 704.4 (92.6 + 611.8, search) | 860.6 (RESET_B high clock 0.01) | 860.6 | 1877.0 |

Full replay: 2 unseen transitions, worst error 0.05 ps (library minus direct): 1.359 ns +0.05 ps; 1.434 ns +0.03 ps

## Not written

- hd tt passfail sky130_fd_sc_hd__dfrtp_4 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hd tt pushout10 sky130_fd_sc_hd__dfrtp_4 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hd tt passfail sky130_fd_sc_hd__dfstp_2 min_pulse_width:SET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hd tt pushout10 sky130_fd_sc_hd__dfstp_2 min_pulse_width:SET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hd tt passfail sky130_fd_sc_hd__dfrtn_1 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hd tt pushout10 sky130_fd_sc_hd__dfrtn_1 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hd tt passfail sky130_fd_sc_hd__dlrtp_1 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hd tt pushout10 sky130_fd_sc_hd__dlrtp_1 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hd tt passfail sky130_fd_sc_hd__sdfrtp_1 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hd tt pushout10 sky130_fd_sc_hd__sdfrtp_1 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hdll tt passfail sky130_fd_sc_hdll__dfrtp_4 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hdll tt pushout10 sky130_fd_sc_hdll__dfrtp_4 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hdll tt passfail sky130_fd_sc_hdll__dfstp_2 min_pulse_width:SET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hdll tt pushout10 sky130_fd_sc_hdll__dfstp_2 min_pulse_width:SET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hdll tt passfail sky130_fd_sc_hdll__dlrtp_1 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hdll tt pushout10 sky130_fd_sc_hdll__dlrtp_1 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hdll tt passfail sky130_fd_sc_hdll__sdfrtp_1 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
- hdll tt pushout10 sky130_fd_sc_hdll__sdfrtp_1 min_pulse_width:RESET_B:rise_constraint: not measured yet: the releasing-level width of this cell has no measurement
