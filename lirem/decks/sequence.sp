* @title
.lib "@models" @section
.include "@netlist"
.temp @temp
.options method=gear noinit

.param vdd=@vdd
vpwr vpwr 0 {vdd}
@sources
xdut @instance
cload @output_node 0 @load

.control
set num_threads=1

@body

echo "lirem done"
quit 0
.endc
.end
