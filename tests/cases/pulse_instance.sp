* $number: $label
$sources
x$number $ports $cell
cload_$number q_$number 0 $load

* Q threshold at half the supply. Just after the window it moves past the old rail, so that
* Q crosses it there when Q ends on the old side: the crossing measures always exist.
vhalf_$number half_$number 0 pwl(0 $half $window $half $marker $beyond)

.meas tran tstart_$number when v(${pin}_$number)=$first_threshold $first_edge=1 from=$pulse_start
.meas tran tend_$number when v(${pin}_$number)=$second_threshold $second_edge=1 from=$pulse_start
.meas tran qold_$number find v(q_$number) at=$pulse_start
.meas tran tfirst_$number when v(q_$number)=v(half_$number) cross=1 from=$pulse_start
.meas tran tlast_$number when v(q_$number)=v(half_$number) cross=LAST from=$pulse_start
.meas tran qpeak_$number $extreme v(q_$number) from=$pulse_start to=$window
.meas tran qend_$number find v(q_$number) at=$window
* Times are printed to six digits, 1 ps near 1 us, so the differences are taken here
.meas tran width_$number param='tend_$number-tstart_$number'
.meas tran delay_$number param='tfirst_$number-tstart_$number'
.meas tran back_$number param='tlast_$number-tfirst_$number'
.meas tran late_$number param='tfirst_$number-$window'
