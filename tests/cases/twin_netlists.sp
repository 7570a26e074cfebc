* $title
.lib "$models" tt
.include "$spice"
.include "$converted"
.temp 25
.options method=gear

* supplies and stimulus: the asynchronous pin released, the clock storing the level opposite the forced one,
* then the data flipped and a second clock edge storing the forced level
vpwr vpwr 0 1.8
vasync async 0 pwl(0 0 0.2n 0 $ramp_end 1.8)
vd d 0 pwl(0 $stored 2n $stored 2.02n $forced)
vclk clk 0 pwl(0 0 1n 0 $clock_rise 1.8 3n 1.8 $clock_fall 0 5n 0 $clock_rise_again 1.8)

* both netlists, each with the same load
xspice $spice_instance
xconverted $converted_instance
cspice qspice 0 $load
cconverted qconverted 0 $load

.tran 1p 9n
.meas tran spice_first trig v(clk) val=0.9 rise=1 targ v(qspice) val=0.9 $first=1
.meas tran converted_first trig v(clk) val=0.9 rise=1 targ v(qconverted) val=0.9 $first=1
.meas tran spice_second trig v(clk) val=0.9 rise=2 targ v(qspice) val=0.9 $second=1
.meas tran converted_second trig v(clk) val=0.9 rise=2 targ v(qconverted) val=0.9 $second=1
.end
