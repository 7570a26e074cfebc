* @title
.lib "@models" @section
.include "@netlist"
.temp @temp
.options method=gear noinit klu reltol=@reltol

* Several conditionings of one cell, an instance each with its own inputs and load, sharing the supply and the
* time steps; each instance is read at the end of its own cycle.
.param vdd=@vdd
vpwr vpwr 0 {vdd}

@instances

.control
set num_threads=1
tran @step @stop 0 @step
let lirem_last = time[length(time)-1]
echo lirem end $&lirem_last
@report
echo "lirem done"
quit 0
.endc
.end
