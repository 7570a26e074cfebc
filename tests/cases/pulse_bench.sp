* $title
$models
.include "$netlist"
.temp $temperature
* Gear at reltol 1e-7 and steps up to 10 ns. Against 1 ps steps at the default reltol, the
* boundaries of hdll dfrtp_1's RESET_B pulse and hd dfrtp_1's CLK low pulse moved by 0.1 ps at
* most. After the 1 us cycle, hd dfrtp_1's internal nodes lay within 0.12 mV of a run at 1 ns
* steps when its RESET_B pulse began. At reltol 1e-6 the RESET_B boundary fell 0.5 ps.
.options method=gear reltol=$reltol minbreak=1e-15 klu
* KLU took 8% less time than the default solver on hd sdfrtp_1's 20 runs of the DC start in one
* deck, and gave the same measures to 0.02 fs and 8 uV.
* With ngspice's default minbreak, 7 of 8 hdll dfrtp_1 runs whose D edge started between 2.90 and
* 3.25 ns stopped with "Timestep too small" right at that edge; with breakpoints closer than 1e-15 s
* merged, none did. The closest breakpoints of a deck, either side of a cut apex, lie 2e-14 s apart.

* supply shared by every instance
vpwr vpwr 0 $vdd

$instances

.tran $step $stop 0 $step
.end
