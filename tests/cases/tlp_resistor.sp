TLP tester into a 10 ohm resistor with 1 nF across it
.include ../../benches/tlp_tester.inc
.csparam first=6 last=120 count=5

xtester TLP 0 INCIDENT tlp_tester
vprobe TLP LOAD 0
rload LOAD 0 10
cload LOAD 0 1n

.include ../../benches/tlp_run.inc
.end
