* $number: $label
vclk_$number clk_$number 0 pwl($clock)
vrelease_$number release_$number 0 pwl($release)
$data
x$number $ports $cell
cload_$number q_$number 0 $load

* stored level, 0 forced and VDD stored
estored_$number stored_$number 0 $stored_from

* ngspice prints a crossing time to six digits, 1 ps near 1 us, so skew, delay and back are taken
* as differences within ngspice.
.meas tran tclk_$number when v(clk_$number)=$clock_threshold $clock_edge=1 from=$sequence
.meas tran trelease_$number when v(release_$number)=$release_threshold rise=1 from=$sequence
.meas tran tq_$number when v(stored_$number)=v(half) rise=1 from=$sequence
.meas tran tlast_$number when v(stored_$number)=v(half) cross=LAST from=$sequence
.meas tran skew_$number param='trelease_$number-tclk_$number'
.meas tran delay_$number param='tq_$number-tclk_$number'
.meas tran back_$number param='tlast_$number-tq_$number'
.meas tran qbefore_$number max v(stored_$number) from=0 to=$first_edge
.meas tran qend_$number find v(stored_$number) at=$window
.meas tran qpeak_$number max v(stored_$number) from=$sequence to=$window
