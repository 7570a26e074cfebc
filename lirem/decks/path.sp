* @title
.lib "@models" @section
.include "@netlist"
.temp @temp
.options method=gear noinit klu reltol=@reltol

* edge: the capture flop's measured clock edge after the launch edge, each at its input threshold (ps)
* conditioned: 1 where the capture clock runs with the others under reset, 0 where it rests low until its edge
.param vdd=@vdd
.param edge=0 conditioned=1

vpwr vpwr 0 {vdd}
vclk clk 0 @clock
vcapture clk_capture 0 @capture
vreset rst_n 0 @reset

* the synchroniser, the launching flop, and the flop that its Q releases
xfirst @first
xsecond @second
xcapture @capture_flop
cload q 0 @load
.end
