BRUNT supply power-up, brown-out and recovery
.include $ROOT/benches/pins.inc
.include $ROOT/cells/brunt.spice

* TIMELINE
* Power-up from 0 V in ramp, 8 us at vdd, a brown-out that falls in 0.1 us and stays at 0 V for 4 us, then a
* recovery in edge and 8 us at vdd. The 4 us at 0 V discharge DET, TRIG and the clamp gate and let a set hold
* node fall below MHN's threshold, so the recovery meets the trigger as a power-up does. ramp and edge are set
* by the row or by --at.
.param t_down={ramp+8u}
.param t_up={ramp+8u+0.1u+4u}
.param t_end={ramp+8u+0.1u+4u+edge+8u}
.csparam ramp={ramp}
.csparam edge={edge}
.csparam t_down={t_down}
.csparam t_up={t_up}
.csparam t_end={t_end}

* SUPPLY
* The ramp bench's supply: 0.5 ohm and the bond.
vsup SUP 0 pwl(0 0 {ramp} {vdd} {t_down} {vdd} {t_down+0.1u} 0 {t_up} 0 {t_up+edge} {vdd})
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
save v(vdd) v(vss) @r.xdut.rbard[i]
* The supply's corners are breakpoints, so a fine first step resolves a fast edge and tmax the quiet stretches.
tran 1n $&t_end 0 50n
let RAIL = v(vdd) - v(vss)
let ICLAMP = @r.xdut.rbard[i]
wrdata supply_edge.txt RAIL ICLAMP
* TIMELINE FOR THE MEASUREMENT
let ramp_us = ramp * 1e6
let edge_us = edge * 1e6
let down_us = t_down * 1e6
let up_us = t_up * 1e6
print ramp_us edge_us down_us up_us
.endc
.end
