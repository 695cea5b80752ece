BRUNT driver turn-on into the clamp gate

* RAIL AND TRIGGER
* the clamped rail of a strike, and TRIG falling in 5 ns at 100 ns
vdd VDD 0 1.8
vss VSS 0 0
vtrig TRIG 0 pwl(0 1.8 100n 1.8 105n 0)

* TMI low
xdut TRIG VSS GATE VDD VSS brunt_driver

* CLAMP GATE
* brunt_clamp's 75 units of 200 um, drains on the rail, and its 18 gate-coupling caps from the rail
xclamp VDD GATE VSS VSS sg13_hv_nmos w=200u l=0.45u ng=10 m=75
xcg VDD GATE cap_cmim w=30u l=30u m=18

.control
set num_threads=1
save v(trig) v(gate)
tran 0.2n 200n
meas tran trig_fall when v(trig)=0.9 fall=1
meas tran gate_high when v(gate)=1.62 rise=1
let gate_rise_ns = (gate_high - trig_fall)*1e9
print gate_rise_ns
.endc
.end
