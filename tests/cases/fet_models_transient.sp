* $title
.lib "$models" tt
.include "$netlist"
.temp 25
* hd and hdll dfrtp_1: D = 1, reset released, two rising clock edges; every value of Q and of each internal
* node is written to a file, so that two model libraries can be compared value for value
vpwr vpwr 0 1.8
vclk clk 0 pulse(0 1.8 1n 10p 10p 1n 2n)
vd d 0 1.8
vr reset_b 0 pwl(0 0 0.5n 0 0.51n 1.8)
x1 clk d reset_b 0 0 vpwr vpwr q $cell
cq q 0 2f
.control
tran 1p 4n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata values.dat v(q) $nodes
quit 0
.endc
.end
