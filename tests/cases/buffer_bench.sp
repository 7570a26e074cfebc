* $title
$models
.include "$netlist"
.temp $temperature
.options method=gear noinit

* One buffer from its DC point with A low. A rises from $rise_start s and falls from $fall_start s, each a straight
* rail-to-rail ramp whose length the kit's slew thresholds and derate give for the point's transition; X drives the
* point's load.
vpwr vpwr 0 $vdd
va a 0 pwl($input)
xbuf $instance
cload x 0 $load

.tran $step $end 0 $step
* each delay runs from A crossing its input threshold to X crossing its output threshold
.meas tran a_rise when v(a)=$input_rise rise=1
.meas tran x_rise when v(x)=$output_rise rise=1
.meas tran a_fall when v(a)=$input_fall fall=1
.meas tran x_fall when v(x)=$output_fall fall=1
.meas tran settled_high find v(x) at=$fall_start
.meas tran settled_low find v(x) at=$stop
.end
