* $title
$models
.include "$netlist"
.temp $temperature
.options method=gear noinit klu

* Two instances of the flop from its DC point with RESET_B low, D high and CLK low. Both clocks cross half the
* supply at $t50 s. Instance 1: RESET_B crosses half $lead s before that and falls back through half $lag s after
* it. Instance 2, the pushout reference: RESET_B released $far s before the clock and never asserted again.
vpwr vpwr 0 $vdd
vd d 0 $vdd
vclk1 clk1 0 pwl($clock)
vclk2 clk2 0 pwl($clock)
vrst1 rst1 0 pwl($joint)
vrst2 rst2 0 pwl($reference)
$instances

.tran $step $stop 0 $step
* instance 1: Q's first crossing of half after the clock edge, its first reach of 90% of the supply, its first
* fall back through half, and its peak after the clock edge; instance 2: the reference's crossing
.meas tran tq_1 when v(q1)=$half rise=1 td=$t50
.meas tran tr_1 when v(q1)=$rail rise=1 td=$t50
.meas tran tf_1 when v(q1)=$half fall=1 td=$t50
.meas tran pk_1 max v(q1) from=$t50 to=$stop
.meas tran tq_2 when v(q2)=$half rise=1 td=$t50
.end
