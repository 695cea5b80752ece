Timer states after a strike and on a supply ramp, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* STRIKE
* The rail jumps to 2.2 V in 3 ns, as the clamped rail of a strike, falls back over 1 us and then holds the
* supply until the hold has ended.
xstrike SRAIL 0 STRIG brunt_timer
vstrike SRAIL 0 pwl(0 0 3n 2.2 100n 1.8 1u $VDD 40u $VDD)

* RAMP
* A 1 us power-up ramp: the detector lags by the ramp rate times its time constant and must not set the hold.
xramp RRAIL 0 RTRIG brunt_timer
vramp RRAIL 0 pwl(0 0 1u $VDD 40u $VDD)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 40u 0 20n
let RAIL = v(srail)
let DET = v(xstrike.det)
let HOLD = v(xstrike.hold)
let TRIG = v(strig)
wrdata strike.txt RAIL DET HOLD TRIG
let RAIL = v(rrail)
let DET = v(xramp.det)
let HOLD = v(xramp.hold)
let TRIG = v(rtrig)
wrdata ramp.txt RAIL DET HOLD TRIG
.endc
.end
