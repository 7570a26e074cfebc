* Output shapes for the pulse-width verdicts, written for tests/test_pulse.py

* Q leaves the old level (0) at tq for peak, moves to dip 50 ps later and to final 120 ps later, each level a part
* of the swing. tq is the pulse deck's start plus delay, and stretch scales delay in every run but the reference,
* whose pulse has a flat top longer than 1 ns.
.param delay=160 stretch=1 peak=1 dip=1 final=1

.subckt pulse_flop CLK D RESET_B VGND VNB VPB VPWR Q
.param tq={start + delay*((p2 - p1) > 1000 ? 1 : stretch)}
vq Q 0 pwl(0 0 {(tq - 2.5)*1e-12} 0 {(tq + 2.5)*1e-12} {peak*vdd} {(tq + 50)*1e-12} {peak*vdd}
+ {(tq + 70)*1e-12} {dip*vdd} {(tq + 120)*1e-12} {dip*vdd} {(tq + 140)*1e-12} {final*vdd})
.ends
