* @title
.lib "@models" @section
.include "@netlist"
.temp @temp
.options method=gear noinit klu reltol=@reltol

.param vdd=@vdd
vpwr vpwr 0 {vdd}
@sources
xdut @instance
cload @output_node 0 @load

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
