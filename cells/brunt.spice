* BRUNT input-protection macro
.subckt brunt PAD RXIN VDD VSS TM
xprim PAD VDD VSS brunt_primary
xsec PAD RXIN SVDD SVSS brunt_secondary
xtimer VDD VSS TRIG brunt_timer
xdrv TRIG TM GATE VDD VSS brunt_driver
xclamp CD CS GATE brunt_clamp

* CLAMP METAL INSIDE THE RECEIVER TAPS
* The receiver and the macro tap the rails at the clamp's bars, so the finger, via and bar resistance
* of the discharge path sits between the taps and the channel and adds to the gate voltage.
* Estimated as one third of the path budget until the layout prints its drawn figure.
rbard VDD CD 25m
rbars CS VSS 25m

* SECONDARY RAIL STRAPS
rsecp SVDD VDD 0.2
rsecn SVSS VSS 0.2

* ESTIMATED WIRE LOADS
cwpad PAD VSS 30f
cwgate GATE VSS 50f
cwtrig TRIG VSS 5f
.ends brunt
