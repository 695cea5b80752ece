BRUNT HBM strike, ND mode
.include $ROOT/benches/hbm_tester.inc
.include $ROOT/cells/brunt.spice

xzap PIN_PAD 0 hbm_tester polarity=-1
xh PIN_PAD PIN_VDD PIN_VSS PIN_TM hbm_dut

* PINS
* The VDD pin is grounded, the others float through 1 Gohm. TM floats with 10 pF of socket and board
* capacitance to the grounded pin.
vgnd PIN_VDD 0 0
rfloat PIN_VSS 0 1g
rtm PIN_TM 0 1g
ctm PIN_TM 0 10p

.include $ROOT/benches/hbm_run.inc
.end
