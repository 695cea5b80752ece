.include $ROOT/benches/pins.inc

* HBM TESTER
* A step of the charge voltage behind an uncharged 100 pF is the charged 100 pF with a closing switch.
* The 1 pF stray sits across the 1.5 kohm resistor, ahead of the 5 uH series inductance.
.subckt hbm_tester OUT GND polarity=1
vzap STEP GND pwl(0 0 5n {polarity*kv*1000})
cesd STEP N1 100p
resd N1 N2 1.5k
lesd N2 N3 5u
cs N1 N2 1p
vmeas N3 OUT 0
ct OUT GND 10p
.ends hbm_tester

* STRIKE ON THE MACRO
* The mode deck sets polarity and terminates PIN_VDD and PIN_VSS. The macro's PAD is the bond pad, and its
* pad-path metal is inside the top cell.
.subckt hbm_dut PIN_PAD PIN_VDD PIN_VSS PIN_TM
xbpad PIN_PAD PAD bond
xbvdd PIN_VDD VDD bond
xbvss PIN_VSS VSS bond
xbtm PIN_TM TM bond
xdut PAD RXIN VDD VSS TM brunt
xrx RXIN OUT VDD VSS rx_tia
cout OUT VSS 20f
* photodiode
cpd PAD VSS 500f
.ends hbm_dut
