# The releasing-level min_pulse_width of the asynchronous pins

Written by `lirem releasing-report` (make publish) at commit a6a78ed from the measurements committed in lib/ beside each library. Each cell's asynchronous pin is released at lead L before an active clock edge and asserted again at lag R after it, in one dependent deck, and the width is the least L + R at which that edge still stores under the library's criterion: the knee (the least R at which a release at the independent recovery stores) where runs 2 ps either side, with a sum 0.2 ps narrower, do not store (method knee), and otherwise a golden-section search on R to 0.5 ps with the least L searched at each R to 0.1 ps (method search). Each cell of the table gives the width in ps as lead + lag. The states are each start at each of the kit's clock transitions (ns); the library writes the largest at every transition on the written axis. The kit gives the asserting level only, beside it here.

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
| 0.01 | 97.8 (-71.9 + 169.6, knee) | 95.8 (-168.9 + 264.7, knee) | 98.8 (-201.0 + 299.8, knee) | 75.2 (-94.4 + 169.6, knee) | 73.4 (-191.2 + 264.5, knee) | 74.4 (-225.4 + 299.7, knee) | 98.8 (RESET_B high clock 1.5 conditioned) | 98.8 | 180.8 |
| 0.5 | 407.4 (77.6 + 329.8, search) | 352.0 (-37.9 + 389.9, search) | 340.9 (-75.4 + 416.3, search) | 407.0 (77.4 + 329.6, search) | 347.9 (-41.4 + 389.3, search) | 330.1 (-83.1 + 413.2, search) | 407.4 (RESET_B high clock 0.01 conditioned) | 407.4 | 833.3 |
| 1.5 | 1138.3 (442.1 + 696.2, search) | 952.1 (260.0 + 692.1, search) | 890.7 (196.9 + 693.9, search) | 1138.4 (443.4 + 695.0, search) | 952.2 (261.4 + 690.8, search) | 890.6 (196.4 + 694.2, search) | 1138.4 (RESET_B high clock 0.01) | 1138.4 | 2500.0 |

Full replay: 2 unseen transitions, worst error 0.16 ps (library minus direct): 1.369 ns +0.03 ps; 0.2005 ns -0.16 ps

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
| 0.01 | 104.0 (-83.7 + 187.6, search) | 102.1 (-169.6 + 271.8, knee) | 103.3 (-210.8 + 314.1, knee) | 80.5 (-105.7 + 186.2, knee) | 78.7 (-192.9 + 271.6, knee) | 79.1 (-234.8 + 313.9, knee) | 104.0 (RESET_B high clock 0.01 conditioned) | 104.0 | 329.9 |
| 0.5 | 327.9 (30.8 + 297.1, search) | 296.4 (-67.4 + 363.8, search) | 289.3 (-112.2 + 401.5, search) | 319.8 (20.8 + 299.0, search) | 283.8 (-75.7 + 359.5, search) | 272.1 (-123.4 + 395.5, search) | 327.9 (RESET_B high clock 0.01 conditioned) | 327.9 | 627.0 |
| 1.5 | 864.6 (293.1 + 571.5, search) | 747.8 (154.9 + 592.9, search) | 702.5 (92.0 + 610.6, search) | 864.7 (292.4 + 572.3, search) | 747.8 (154.6 + 593.2, search) | 702.3 (91.4 + 610.9, search) | 864.7 (RESET_B high clock 0.01) | 864.7 | 1877.0 |

Full replay: 2 unseen transitions, worst error 0.09 ps (library minus direct): 1.448 ns +0.03 ps; 0.1629 ns -0.09 ps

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
