BRUNT clamp on at the 2 kV HBM peak current

* DRAWN METAL
* rdrawn_d and rdrawn_s, the bar, via, finger and contact resistance from the taps to the channel,
* written by layout/brunt_clamp.py beside the GDS. Extraction keeps capacitance only.
.include $ROOT/build/gds/brunt_clamp_metal.sp

.param ipk=1.33

* STRIKE PEAK
* DC into the VDD tap with the gate on the rail, so the clamp runs at Vgs = Vds as in a strike
ipk 0 TAPD {ipk}
rdrawn_d TAPD VDD {rdrawn_d}
rdrawn_s VSS TAPS {rdrawn_s}
vtaps TAPS 0 0

xdut VDD VSS VDD brunt_clamp

.control
set num_threads=1
op
let rail_v = v(tapd)
let channel_v = v(vdd) - v(vss)
print rail_v channel_v
.endc
.end
