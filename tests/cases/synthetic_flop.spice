* Behavioural stand-in for a clear flop, with the search deck's own parameters as its inputs.
* It stores when skew is below the boundary; its clock-to-Q grows by slope per ps of skew past
* onset; when it does not store, Q shows a glitch of glitch_peak times the swing that falls
* linearly to zero over glitch_span ps of skew past the boundary. All times are in ps.
.param boundary=171.3 delay0=160 onset=0 slope=0.8 glitch_peak=0.3 glitch_span=20
.subckt synthetic_flop CLK D RESET_B VGND VNB VPB VPWR Q
.param stores={skew < boundary ? 1 : 0}
.param tq={(t50 + delay0 + slope*max(0, skew - onset))*1e-12}
.param height={glitch_peak*max(0, 1 - (skew - boundary)/glitch_span)}
.param tg={(t50 + 50)*1e-12}
bq Q 0 v={vdd}*({stores}*min(1, max(0, (time - {tq})/5e-12)) + (1 - {stores})*{height}*min(1, max(0, (time - {tg})/5e-12))*min(1, max(0, ({tg} + 60e-12 - time)/5e-12)))
.ends
