* $title
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $section
.include "$netlist"
.temp $temperature
.options method=gear minbreak=1e-15
* With ngspice's default minbreak, 7 of 8 hdll dfrtp_1 runs whose D edge started between 2.90 and
* 3.25 ns stopped with "Timestep too small" right at that edge; with breakpoints closer than 1e-15 s
* merged, none did. The closest breakpoints of a deck, either side of a cut apex, lie 2e-14 s apart.

* supply and load
vpwr vpwr 0 $vdd
cload q 0 $load

* reset, clock and data: straight ramps from rail to rail, the pulse among them
vreset reset_b 0 pwl($reset)
vclk clk 0 pwl($clock)
vd d 0 pwl($data)

xdut $ports $cell

* Q threshold at half the supply. Just after the window it moves past the old rail, so that
* Q crosses it there when Q ends on the old side: the crossing measures always exist.
vhalf half 0 pwl(0 $half $window $half $marker $beyond)

.tran 1p $stop 0 1p

.meas tran tstart when v($pin)=$fall_threshold fall=1 from=$pulse_start
.meas tran tend when v($pin)=$rise_threshold rise=1 from=$pulse_start
.meas tran qold find v(q) at=$pulse_start
.meas tran tfirst when v(q)=v(half) cross=1 from=$pulse_start
.meas tran tlast when v(q)=v(half) cross=LAST from=$pulse_start
.meas tran qend find v(q) at=$window
.end
