* $title
$models
.include "$netlist"
.temp $temperature
.options method=gear noinit klu

* Three instances of the flop from its DC point with RESET_B low, D high and CLK low. Their clock edge crosses half
* the supply at $t50 s. Instances 1 and 2 release RESET_B $lead1 and $lead2 s before that and assert it again $lag s
* after it; instance 3, the pushout reference, releases it $far s before the clock and never asserts it again.
vpwr vpwr 0 $vdd
vd d 0 $vdd
vclk clk 0 pwl($clock)
vrst1 rst1 0 pwl($pin1)
vrst2 rst2 0 pwl($pin2)
vrst3 rst3 0 pwl($reference)
$instances

.tran $step $stop 0 $step
* instances 1 and 2: Q's first crossing of half after the clock edge, its first reach of 90% of the supply and its
* first fall back through half after it; instance 3: the reference's crossing
.meas tran tq_1 when v(q1)=$half rise=1 td=$t50
.meas tran tr_1 when v(q1)=$rail rise=1 td=$t50
.meas tran tf_1 when v(q1)=$half fall=1 td=$t50
.meas tran tq_2 when v(q2)=$half rise=1 td=$t50
.meas tran tr_2 when v(q2)=$rail rise=1 td=$t50
.meas tran tf_2 when v(q2)=$half fall=1 td=$t50
.meas tran tq_3 when v(q3)=$half rise=1 td=$t50
.end
