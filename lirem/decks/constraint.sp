* @title
.lib "@models" @section
.include "@netlist"
.temp @temp
.options method=gear noinit klu

* skew: release minus clock edge, each at its input threshold (ps); the search sets skew, rclk and rrel
.param vdd=@vdd
.param skew=0 rclk=@rclk0 rrel=@rrel0
.param thc=@clock_threshold thr=@release_threshold
.param t50={@lead + max(rclk*thc, rrel*thr - skew)}
.param tclk0={t50 - rclk*thc}
.param trel0={t50 + skew - rrel*thr}

vpwr vpwr 0 {vdd}
vclk @clock_node 0 pwl(0 @clock_from {tclk0*1e-12} @clock_from {(tclk0+rclk)*1e-12} @clock_to)
vrel @release_node 0 pwl(0 0 {trel0*1e-12} 0 {(trel0+rrel)*1e-12} {vdd})
@static_sources
xdut @instance
cload @output_node 0 @load
@initial
.end
