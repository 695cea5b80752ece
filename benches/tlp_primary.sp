BRUNT TLP of the primary diodes, DP forward
.include $ROOT/benches/tlp_tester.inc

* UNPOWERED PART
* Every pulse lands on an unpowered part, so no source follows the corner's supply. signoff asks a bench that no
* row judges to name the corner's vdd, and it is named here alone.
.param unpowered_vdd={vdd}

* PULSES
* open-circuit amplitudes, up to about 2.3 A into the pad
.csparam first=6 last=120 count=20

* TESTER ON PAD
* VDD and VSS are grounded, so DP conducts forward from PAD into VDD.
xtester TLP 0 INCIDENT tlp_tester
vprobe TLP PAD 0
xprimary PAD 0 0 brunt_primary

.include $ROOT/benches/tlp_run.inc
.end
