BRUNT test mode leakage
.include $ROOT/benches/pins.inc
.include $ROOT/cells/brunt.spice

* The receiver is left out, because its feedback resistor would set the pad current.
vsup PIN_VDD 0 {vdd}
xbvdd PIN_VDD VDD bond
xbvss 0 VSS bond
vtm TM 0 {vdd}
vpad PAD 0 0.6

xdut PAD RXIN VDD VSS TM brunt

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup) i(vpad) @r.xdut.rprimd[i] @r.xdut.rprims[i] @r.xdut.rsecp[i] @r.xdut.rsecn[i]
tran 50n 20u
let IRAIL = i(vsup)
let IPAD = i(vpad)
* each part's current through its rail strap, positive where it leaves the pad
let IDP = @r.xdut.rprimd[i]
let IDN = @r.xdut.rprims[i]
let IDSP = @r.xdut.rsecp[i]
let IDSN = @r.xdut.rsecn[i]
wrdata testmode.txt IRAIL IPAD IDP IDN IDSP IDSN
.endc
.end
