# The conditioned start against the clock's active phase

Written by `make phases` at commit a6a78ed: hd dfrtp_1 at tt, both ramps at 0.01 ns, the kit's lowest load, the last release that still stores in ps after the clock edge. The conditioned start is one clock cycle under the asserted RESET_B, the clock high for the phase given and low for 5 ns, simulated once and given to every transient of the search by .ic. a_639_47 is the floating stack node of the master's clocked feedback at the end of that cycle.

| criterion | start | active phase | a_639_47 | boundary | reference clock-to-Q |
|---|---|---|---|---|---|
| passfail | dc | none | DC point | 171.20 ps | not used |
| pushout10 | dc | none | DC point | 94.42 ps | 162.65 ps |
| passfail | conditioned | 5 ns | 1.0328 V | 118.53 ps | not used |
| passfail | conditioned | 1000 ns | 1.0909 V | 117.13 ps | not used |
| passfail | conditioned | 10000 ns | 1.0993 V | 117.00 ps | not used |
| pushout10 | conditioned | 5 ns | 1.0328 V | 72.75 ps | 162.65 ps |
| pushout10 | conditioned | 1000 ns | 1.0909 V | 71.90 ps | 162.65 ps |
| pushout10 | conditioned | 10000 ns | 1.0993 V | 72.01 ps | 162.65 ps |

The library states the phase it was conditioned with in its header comment. From 1000 to 10000 ns the boundary moves by -0.12 ps under passfail and +0.11 ps under pushout10, where a negative move asks the release to come earlier than the library's conditioned start does.
