* $title
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $section
.include "$netlist"
.temp $temperature
.options method=gear

* supply, data and load
vpwr vpwr 0 $vdd
vd d 0 $vdd
cload q 0 $load

* clock and reset release, straight ramps from rail to rail
vclk clk 0 pwl(0 0 $clock_start 0 $clock_end $vdd)
vreset reset_b 0 pwl(0 0 $release_start 0 $release_end $vdd)

xdut $ports $cell

* Q threshold at half the supply. It drops below ground just after the window, so that
* the rise measure of Q always exists and lands past the window when Q never rose.
vhalf half 0 pwl(0 $half $window $half $marker -$vdd)

* Q from its first crossing of half the supply on, and Q + 2 VDD before it. The switch
* closes when Q passes VDD/2 and, with its hysteresis, never opens again.
vblind blind_top 0 $blind
rblind blind_top blind 1meg
sfirst blind 0 q 0 first_crossing off
.model first_crossing sw vt=0 vh=$half ron=1 roff=1e12
egated gated blind q 0 1

.tran 1p $stop 0 1p

.meas tran tclk when v(clk)=$clock_threshold rise=1
.meas tran trelease when v(reset_b)=$release_threshold rise=1
.meas tran tq when v(q)=v(half) rise=1
.meas tran qend find v(q) at=$window
.meas tran qpeak max v(q) from=0 to=$window
.meas tran qlow min v(gated) from=0 to=$window
.end
