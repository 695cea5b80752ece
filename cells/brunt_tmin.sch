v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=TM}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=TMI}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=DPT[54:0]
l=0.4u
w=40u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=TM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {TM primary into VDD. Sized for the 5 V junction rule at 1.33 A, not for capacitance, which TM does not care about.} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=DNT[54:0]
l=0.45u
w=40u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l5 lab=TM}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 230 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=l8 lab=VSS}
T {TM primary from VSS, same units as the pad's primaries} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RTM
w=0.5u
l=41.66u
model=rhigh
body=VSS
spiceprefix=X
b=7
m=1
}
C {devices/lab_pin.sym} 400 -30 2 0 {name=l9 lab=TM}
C {devices/lab_pin.sym} 400 30 2 0 {name=l10 lab=VSS}
T {TM pull-down, 1 Mohm} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=RTI
w=0.5u
l=41.62u
model=rhigh
body=VSS
spiceprefix=X
b=15
m=1
}
C {devices/lab_pin.sym} 400 170 2 0 {name=l11 lab=TM}
C {devices/lab_pin.sym} 400 230 2 0 {name=l12 lab=TMI}
T {series resistor and filter, 2 Mohm} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=DSPT
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 2 0 {name=l13 lab=TMI}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 820 0 2 0 {name=l16 lab=VDD}
T {TMI secondary into VDD. Microamps through RTI, so the smallest unit.} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=DSNT
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 2 0 {name=l17 lab=TMI}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 820 230 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 200 2 0 {name=l20 lab=VSS}
T {TMI secondary from VSS} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CTI
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 2 0 {name=l21 lab=TMI}
C {devices/lab_pin.sym} 1200 30 2 0 {name=l22 lab=VSS}
T {holds TMI at a strike on the pad, 2 pF} 1240 -10 0 0 0.2 0.2 {}
