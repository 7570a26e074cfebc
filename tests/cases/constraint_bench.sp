* $title
$models
.include "$netlist"
.temp $temperature
* The floating stack nodes charge through a subthreshold tail over the conditioning cycle. At the
* default reltol, hd dfrtp_1's a_639_47 ends it at 1.22 V with 100 ps steps and reaches 1.09 V only
* with 1 ps steps, which took 400 s. The tight reltol follows it with steps of nanoseconds.
.options method=gear reltol=$reltol noinit klu

* supply shared by every instance
vpwr vpwr 0 $vdd

* Stored-level threshold at half the supply. It drops below ground just after the window, so that
* every crossing measure exists: a level that never stored crosses it there, and a level that
* stored and never fell back crosses it exactly once.
vhalf half 0 pwl(0 $half $window $half $marker -$vdd)

$instances

.tran $print_step $stop 0 $max_step
.end
