* hd dlrtp_1 RESET_B rising to Q rising with GATE open and D = 1, transitions 0.01 ns, load 0.5 fF
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "dlrtp_1.spice"
.temp 25
.options method=gear

* 0.01 ns between 20% and 80%, derate 1.0, as a 0-100% ramp
.param ramp={0.01e-9/0.6}

vdd vdd 0 1.8
vd d 0 1.8
vgate gate 0 1.8
vreset reset 0 pwl(0 0 1n 0 {1n + ramp} 1.8)
x1 d gate reset 0 0 vdd vdd q sky130_fd_sc_hd__dlrtp_1
cq q 0 0.0005p

.control
tran 1p 3n 0 1p
meas tran treset when v(reset)=0.9 rise=1
meas tran tq when v(q)=0.9 rise=1
let delay = tq - treset
print delay
.endc
.end
