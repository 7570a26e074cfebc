* $title
$models
.include "$netlist"
.temp $temperature
.options method=gear reltol=$reltol noinit klu

* shared supply, clock and reset
vpwr vpwr 0 $vdd
vclk clk 0 pwl($clock)
vrst rst_n 0 pwl($reset)

* Each copy holds its own synchroniser and capture flop, with its own capture clock. Its thresholds sit at half
* and 90% of the supply until its window closes and then drop below ground, so that every crossing measure
* exists: a level that never got there crosses them after the window.
$instances

.tran $step $stop 0 $step
* each copy: its measured edge, Q ahead of it, Q's crossings after it and stage2's release
$measures
.end
