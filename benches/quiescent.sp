BRUNT quiescent current
.include $ROOT/benches/pins.inc
.include $ROOT/cells/brunt.spice

* The receiver is left out and the pad held at its 0.6 V operating point in its place.
vsup PIN_VDD 0 {vdd}
xbvdd PIN_VDD VDD bond
xbvss 0 VSS bond
rtm TM VSS 1k
vpad PAD 0 0.6

xdut PAD RXIN VDD VSS TM brunt

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup)
tran 50n 20u
let IRAIL = i(vsup)
wrdata quiescent.txt IRAIL
.endc
.end
