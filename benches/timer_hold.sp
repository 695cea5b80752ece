BRUNT timer hold after a rail edge

* RAIL
* unpowered start, then 2.2 V with a 5 ns edge: the rail that the hold row's 2.5 V drive through 10 ohm reaches
* once the clamp's first pulse lets go. The level detector sets HOLD only above 1.5 to 1.8 V, so a 1.8 V rail
* would test its margin rather than the hold.
vdd VDD 0 pwl(0 0 5n 2.2)
vss VSS 0 0

xdut VDD VSS TRIG brunt_timer

* TRIG LOAD
* the NOR input of brunt_driver, at its sizes, with TMI low
xmp1m NORX VSS VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xmp1t NOR TRIG NORX VDD sg13_hv_pmos w=4u l=0.4u ng=1
xmn1t NOR TRIG VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xmn1m NOR VSS VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

.control
set num_threads=1
save v(trig)
tran 20n 80u
meas tran trig_cross when v(trig)=1.1 rise=1
let trig_low_us = trig_cross*1e6
print trig_low_us
.endc
.end
