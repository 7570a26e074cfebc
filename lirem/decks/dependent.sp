* @title
.lib "@models" @section
.include "@netlist"
.temp @temp
.options method=gear noinit klu

* One active clock edge, from tclk for rclk (ps), and the asynchronous pin released around it: its release ramp
* starts at p0, meets the re-assertion ramp at p1 and p2 (levels v1 and v2 in volts, both at the supply where the
* pin reaches it) and the re-assertion ends at p3. The session sets every time and level before each run and
* checks that the times of each source increase.
.param vdd=@vdd
.param tclk=@tclk rclk=@rclk p0=@p0 p1=@p1 v1=@v1 p2=@p2 v2=@v2 p3=@p3

vpwr vpwr 0 {vdd}
vclk @clock_node 0 pwl(0 @clock_from {tclk*1e-12} @clock_from {(tclk+rclk)*1e-12} @clock_to)
vrel @release_node 0 pwl(0 0 {p0*1e-12} 0 {p1*1e-12} {v1} {p2*1e-12} {v2} {p3*1e-12} 0)
@static_sources
xdut @instance
cload @output_node 0 @load
@initial
.end
