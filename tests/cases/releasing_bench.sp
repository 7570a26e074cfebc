* $title
$models
.include "$netlist"
.temp $temperature
* The floating stack nodes charge through a subthreshold tail over the conditioning cycle; the tight reltol
* follows it with steps of nanoseconds (see constraint_bench.sp).
.options method=gear reltol=$reltol noinit klu

* One clock for every instance: its conditioning cycle under the asserted pin (none for the DC start), then the
* measured edge, crossing its threshold at $edge s. D holds the value opposite the forced one throughout.
vpwr vpwr 0 $vdd
vd d 0 $vdd
vclk clk 0 pwl($clock)

* Each instance's RESET_B stays asserted through the cycle, is released at its lead before the measured edge and
* asserted again at its lag after it, each crossing half the supply there. Instance 1 is the recorded placement
* with the pulse 2 ps wider than the written width; the others sweep the lag in fixed steps with the pulse 2 ps
* narrower.
$instances

.tran $print_step $stop 0 $max_step
* each instance: Q's first crossing of half after the measured edge, its first reach of 90% of the supply after it,
* its first fall back through half after it, and the last two apart
$measures
.end
