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
* With a hold node set short of the rail, the hold ended in a slow race at the NOR input whose time moved with the
* step (2 ns steps within 0.5% of 0.5 ns ones, 20 ns steps 9% longer), so the print step stays the bound.
tran 2n 5u
let ICLAMP = @r.xdut.rbard[i]
wrdata hold.txt ICLAMP
.endc
.end
