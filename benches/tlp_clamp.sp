BRUNT TLP of the rail clamp with its trigger
.include $ROOT/benches/tlp_tester.inc

* UNPOWERED PART
* Every pulse lands on an unpowered part, so no source follows the corner's supply. signoff asks a bench that no
* row judges to name the corner's vdd, and it is named here alone.
.param unpowered_vdd={vdd}

* PULSES
* open-circuit amplitudes, up to about 2.3 A into the clamp
.csparam first=6 last=120 count=20

* TESTER ON VDD
xtester TLP 0 INCIDENT tlp_tester
vprobe TLP VDD 0

* CLAMP AND TRIGGER
* VSS is grounded. TMI is tied to VSS, so test mode is off.
xtimer VDD 0 TRIG brunt_timer
xdriver TRIG 0 GATE VDD 0 brunt_driver
xclamp VDD 0 GATE brunt_clamp

.include $ROOT/benches/tlp_run.inc
.end
