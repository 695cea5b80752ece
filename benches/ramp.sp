BRUNT supply ramp
.include $ROOT/benches/pins.inc
.include $ROOT/cells/brunt.spice

* SUPPLY
* 0 to vdd in 10 us from a cold start, through the bond and 0.5 ohm of supply impedance. The transient starts
* from the pwl's 0 V; the dc value is the operating point that the receiver must settle to.
vsup SUP 0 dc {vdd} pwl(0 0 10u {vdd})
rsup SUP PIN_VDD 0.5
xbvdd PIN_VDD VDD bond
xbvss 0 VSS bond
rtm TM VSS 1k

xdut PAD RXIN VDD VSS TM brunt
xrx RXIN OUT VDD VSS rx_tia
cout OUT VSS 20f
cpd PAD VSS 500f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rxin) @r.xdut.rbard[i]
* The ramp is slow, so the step control alone resolves it; tmax keeps the clamp current's peak.
tran 5n 15u 0 50n
let RXIN = v(rxin)
let ICLAMP = @r.xdut.rbard[i]
wrdata ramp.txt RXIN ICLAMP
* RECEIVER OPERATING POINT
op
let rxin_dc = v(rxin)
print rxin_dc
.endc
.end
