TLP tester into a junction diode, amplitudes rising
.include ../../benches/tlp_tester.inc
.csparam first=6 last=120 count=6

xtester TLP 0 INCIDENT tlp_tester
vprobe TLP ANODE 0
dload ANODE 0 dtlp
.model dtlp d(is=1e-14 n=1.05 rs=0.8 cjo=20p tt=2n)

.include ../../benches/tlp_run.inc
.end
