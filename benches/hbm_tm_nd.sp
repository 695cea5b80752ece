BRUNT HBM strike on the test-mode pin, ND mode
.include $ROOT/benches/hbm_tester.inc
.include $ROOT/cells/brunt.spice

xzap PIN_TM 0 hbm_tester polarity=-1
xh PIN_PAD PIN_VDD PIN_VSS PIN_TM hbm_dut

* PINS
* The VDD pin is grounded, the others float through 1 Gohm. The pad floats with 10 pF of socket and board
* capacitance to the grounded pin.
vgnd PIN_VDD 0 0
rfloat PIN_VSS 0 1g
rpad PIN_PAD 0 1g
cpad PIN_PAD 0 10p

.include $ROOT/benches/hbm_run.inc
.end
