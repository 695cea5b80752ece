BRUNT TLP calibration load, 10 ohm
.include $ROOT/benches/tlp_tester.inc

* UNPOWERED PART
* No cell is powered here either. signoff asks a bench that no row judges to name the corner's vdd, and it is
* named here alone.
.param unpowered_vdd={vdd}

* PULSES
* open-circuit amplitudes, up to 2 A into 10 ohm
.csparam first=6 last=120 count=20

* TESTER ON THE LOAD
xtester TLP 0 INCIDENT tlp_tester
vprobe TLP LOAD 0
rload LOAD 0 10

.include $ROOT/benches/tlp_run.inc
.end
