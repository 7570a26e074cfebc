* @title
.lib "@models" @section
@netlists
.temp @temp
.options method=gear noinit klu reltol=@reltol

* edge_N: capture flop N's measured clock edge after the launching edge, each at its input threshold (ps)
* conditioned_N: 1 where its clock runs with the others under reset, 0 where it rests low until its edge
.param vdd=@vdd
@parameters

vpwr vpwr 0 {vdd}
vclk clk 0 @clock
vreset rst_n 0 @reset
@capture_clocks

@instances
@loads

* every signal node is low at the DC point, with the reset asserted
@nodesets
.end
