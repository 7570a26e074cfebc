* $title
$models
.include "$netlist"
.temp $temperature
.options method=gear noinit klu

* Three instances of the cell from its DC point with the asynchronous pin asserted and the data at the value opposite
* the forced one. Their clock makes its active edge (a latch's closing edge) crossing half the supply at $t50 s.
* Instance 1 releases the pin $lead1 s before that, instance 2 $lead2 s before it; both assert it again $lag s
* after it. Instance 3, the pushout reference, releases it $far s before the clock and never asserts it again.
vpwr vpwr 0 $vdd
$data
vclk clk 0 pwl($clock)
vrst1 rst1 0 pwl($pin1)
vrst2 rst2 0 pwl($pin2)
vrst3 rst3 0 pwl($reference)
$instances

.tran $step $stop 0 $step
* each instance: Q's first crossing of half after its origin (the clock edge; for a latch, the release), its level
* at the clock edge, its first reach of 90% of the supply after the clock edge, and its first fall back through half
* after its origin; instance 3: its crossing after the clock edge
.meas tran tq_1 when v(q1)=$half rise=1 td=$origin1
.meas tran vc_1 find v(q1) at=$t50
.meas tran tr_1 when v(q1)=$rail rise=1 td=$t50
.meas tran tf_1 when v(q1)=$half fall=1 td=$origin1
.meas tran tq_2 when v(q2)=$half rise=1 td=$origin2
.meas tran vc_2 find v(q2) at=$t50
.meas tran tr_2 when v(q2)=$rail rise=1 td=$t50
.meas tran tf_2 when v(q2)=$half fall=1 td=$origin2
.meas tran tq_3 when v(q3)=$half rise=1 td=$t50
.end
