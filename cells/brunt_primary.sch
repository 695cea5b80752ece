v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=DP[63:0]
l=0.4u
w=40u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=PAD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=DN[59:0]
l=0.45u
w=40u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l5 lab=PAD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 230 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l8 lab=VSS}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=VSS}
T {64 units, 2.6 mm. Sized so that one ng=2 unit, as the kit's card reads it, drops 2.51 V at its share of 1.33 A at slow_hot} 60 -20 0 0 0.2 0.2 {}
T {The drain's bulk resistance (rjundo, rwello) sets the width, not the junction.
Two 20 um fingers round a shared drain pass about 15% more current per fF than single fingers.} 60 0 0 0 0.2 0.2 {}
T {60 units, 2.4 mm. 2.48 V a unit at its share of 1.33 A at slow_hot, in the ng=2 reading, for the ND pad row} 60 190 0 0 0.2 0.2 {}
