BRUNT supply step
.include $ROOT/benches/pins.inc
.include $ROOT/cells/brunt.spice

* SUPPLY
* settled at vdd, then 100 mV up in 1 ns at 2 us
vsup SUP 0 pwl(0 {vdd} 2u {vdd} 2.001u {vdd+0.1})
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
save v(xdut.gate) v(vss)
* The supply's corners are breakpoints, so a fine first step resolves the gate peak and tmax the rest.
tran 0.1n 4u 0 20n
let GATE = v(xdut.gate) - v(vss)
wrdata step.txt GATE
.endc
.end
