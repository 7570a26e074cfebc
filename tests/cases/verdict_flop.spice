* Output shapes for the verdict limits

* Q rises to peak, moves to dip 50 ps later and to final 120 ps later, each level a part of the swing.
* delay (ps) runs from the clock threshold to the middle of the rise, and stretch scales it in every
* run but the pushout reference at -5000 ps.
.param delay=160 stretch=1 peak=1 dip=1 final=1

.subckt verdict_flop CLK D RESET_B VGND VNB VPB VPWR Q
.param tq={t50 + delay*(skew > -1000 ? stretch : 1)}
vq Q 0 pwl(0 0 {(tq - 2.5)*1e-12} 0 {(tq + 2.5)*1e-12} {peak*vdd} {(tq + 50)*1e-12} {peak*vdd}
+ {(tq + 70)*1e-12} {dip*vdd} {(tq + 120)*1e-12} {dip*vdd} {(tq + 140)*1e-12} {final*vdd})
.ends
