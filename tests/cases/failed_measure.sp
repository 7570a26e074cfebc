* RC step whose output never reaches the measured level
vin in 0 pwl(0 0 10p 1)
rin in out 1k
cout out 0 1f
.tran 1p 100p
.meas tran tq when v(out)=2 rise=1
.end
