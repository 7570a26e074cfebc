* hd dfrtp_1 clock to Q, rising, at transition 0.0531329 ns and load 0.00352281 pF
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "dfrtp_1.spice"
.temp 25
.options method=gear

* the kit's 0.0531329 ns transition between 20% and 80%, derate 1.0, as a 0-100% ramp
.param ramp={0.0531329e-9/0.6}

vdd vdd 0 1.8
vreset reset 0 pwl(0 0 0.2n 0 0.21n 1.8)
vd d 0 1.8
vclk clk 0 pwl(0 0 1n 0 {1n + ramp} 1.8)
x1 clk d reset 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
cq q 0 0.00352281p

.control
tran 1p 3n 0 1p
meas tran tclk when v(clk)=0.9 rise=1
meas tran tq when v(q)=0.9 rise=1
let delay = tq - tclk
print delay
.endc
.end
