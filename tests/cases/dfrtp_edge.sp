* dfrtp_1 reset release and one clock edge
.lib "$models" tt
.include "$netlist"
.temp 25

* supplies and stimulus
vpwr vpwr 0 1.8
vreset reset_b 0 pwl(0 0 $release 0 $release_end 1.8)
vd d 0 1.8
vclk clk 0 pwl(0 0 $edge 0 $edge_end 1.8)

* cell and load
xdut $instance
cload q 0 0.5f

.tran 1p 4n
.meas tran q_before find v(q) at=$before
.meas tran q_end find v(q) at=4n
.meas tran clk_to_q trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
.end
