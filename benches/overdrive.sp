BRUNT clamp under a sustained overvoltage
.include $ROOT/benches/pins.inc
.include $ROOT/cells/brunt.spice

* RAIL DRIVE
* The hold bench's drive, held for 12 us, well past the first release, then back to the supply.
vdrive DRV 0 pwl(0 0 5n 2.5 12u 2.5 12.1u {vdd})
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
save v(vdd) v(vss) @r.xdut.rbard[i]
* The level detector's latch snaps within a nanosecond at each trip. With the slower gate release the step
* collapsed there at fast and the run stopped, so tmax bounds it at 2 ns.
tran 5n 16u 0 2n
let ICLAMP = @r.xdut.rbard[i]
let RAIL = v(vdd) - v(vss)
wrdata overdrive.txt ICLAMP RAIL
.endc
.end
