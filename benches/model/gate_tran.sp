Driver and clamp gate on a strike, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The rail takes a strike's current, 1.3 A with a 5 ns edge, into the clamp with its trigger.
xtimer VDD 0 TRIG brunt_timer
xdrv TRIG 0 GATE VDD 0 brunt_driver
xclamp VDD 0 GATE brunt_clamp
istrike 0 VDD pwl(0 0 5n 1.3 150n 0.5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 150n 0 1n
let RAIL = v(vdd)
let TRIG = v(trig)
let GATE = v(gate)
wrdata gate.txt RAIL TRIG GATE
.endc
.end
