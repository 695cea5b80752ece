BRUNT clamp hold
.include $ROOT/benches/pins.inc
.include $ROOT/cells/brunt.spice

* RAIL DRIVE
* unpowered start, then 2.5 V through 10 ohm with a 5 ns edge
vdrive DRV 0 pwl(0 0 5n 2.5)
rdrive DRV PIN_VDD 10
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
save v(vdd) @r.xdut.rbard[i]
* The hold ends in a slow race at the NOR input whose time moves with the step: steps of 2 ns give within 0.5% of
* 0.5 ns, and 20 ns steps 9% more, so the print step stays the bound.
tran 2n 5u
let ICLAMP = @r.xdut.rbard[i]
wrdata hold.txt ICLAMP
.endc
.end
