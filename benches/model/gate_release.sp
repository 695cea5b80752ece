Driver letting the clamp gate down, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The driver on a 1.8 V rail into the clamp's gate: TRIG low for 50 ns, then high in 2 ns, so that the gate
* falls through RG with the clamp's gate and coupling caps on it.
vrail VDD 0 1.8
vtrig TRIG 0 pwl(0 0 50n 0 52n 1.8)
xdrv TRIG 0 GATE VDD 0 brunt_driver
xclamp VDD 0 GATE brunt_clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1.5u 0 5n
let GATE = v(gate)
wrdata release.txt GATE
.endc
.end
