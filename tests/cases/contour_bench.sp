* $title
$models
.include "$netlist"
.temp $temperature
.options method=gear reltol=$reltol noinit klu

* Three instances of the cell with the asynchronous pin asserted and the data at the value opposite the forced
* one, started $start.
* Instances 1 and 2 share a clock whose active edge (a latch's closing edge) crosses half the supply at $t50 s.
* Instance 1 releases the pin $lead1 s before that edge and instance 2 $lead2 s before it.
* Both assert it again $lag s after the edge.
* Instance 3, the pushout reference, starts from its DC point with a clock of its own that stays idle until the
* same edge. It releases the pin $far s before the edge and never asserts it again.
vpwr vpwr 0 $vdd
$data
vclk clk 0 pwl($clock)
vclk3 clk3 0 pwl($reference_clock)
vrst1 rst1 0 pwl($pin1)
vrst2 rst2 0 pwl($pin2)
vrst3 rst3 0 pwl($reference)
$instances

.tran $print_step $stop 0 $max_step
* instances 1 and 2, as times after the clock edge: Q's first crossing of half after its origin (the clock edge; for
* a latch, the release), its first reach of 90% of the supply after the edge and its first fall back through half
* after its origin; Q's level at the edge; instance 3: its crossing after the edge. ngspice prints six digits, 10 ps
* at 1 us, so every time is taken as a difference within ngspice.
.meas tran dq_1 trig at=$t50 targ v(q1) val=$half rise=1 td=$origin1
.meas tran dr_1 trig at=$t50 targ v(q1) val=$rail rise=1 td=$t50
.meas tran df_1 trig at=$t50 targ v(q1) val=$half fall=1 td=$origin1
.meas tran vc_1 find v(q1) at=$t50
.meas tran dq_2 trig at=$t50 targ v(q2) val=$half rise=1 td=$origin2
.meas tran dr_2 trig at=$t50 targ v(q2) val=$rail rise=1 td=$t50
.meas tran df_2 trig at=$t50 targ v(q2) val=$half fall=1 td=$origin2
.meas tran vc_2 find v(q2) at=$t50
.meas tran dq_3 trig at=$t50 targ v(q3) val=$half rise=1 td=$t50

* instances 1 and 2: Q's highest level before the measured edges, and its peak from its origin to the end
.meas tran qs_1 max v(q1) from=0 to=$first
.meas tran qp_1 max v(q1) from=$origin1 to=$stop
.meas tran qs_2 max v(q2) from=0 to=$first
.meas tran qp_2 max v(q2) from=$origin2 to=$stop
.end
