v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=GATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MC[74:0]
l=0.45u
w=200u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {15000 um in 75 units, 20 um fingers, rail near 1.7 V at 1.33 A at slow_hot} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CG[17:0]
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 400 30 2 0 {name=l6 lab=GATE}
T {gate-coupled start, 24 pF. It lifts the gate with the rail before the driver can, which removes a 2.7 V overshoot.} 440 -10 0 0 0.2 0.2 {}
