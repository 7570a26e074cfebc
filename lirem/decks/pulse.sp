* @title
.lib "@models" @section
.include "@netlist"
.temp @temp
.options method=gear noinit klu

* The pulse under test on @pulse_node: from @from_level it starts at @start ps and meets the second ramp at
* p1 and p2 (ps, levels v1 and v2 in volts) and ends at p3; the session sets p1, v1, p2, v2 and p3 before each run
* and checks that the times of every source increase. Every other edge is fixed.
.param vdd=@vdd start=@start
.param p1=@p1 v1=@v1 p2=@p2 v2=@v2 p3=@p3

vpwr vpwr 0 {vdd}
vpulse @pulse_node 0 pwl(@pulse_fixed {p1*1e-12} {v1} {p2*1e-12} {v2} {p3*1e-12} @from_level)
@sources
xdut @instance
cload @output_node 0 @load
@initial
.end
