v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l4 lab=VDD}
T {input stage, sets noise} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 2 0 {name=l5 lab=N1}
C {devices/lab_pin.sym} 20 130 2 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=IN}
C {devices/lab_pin.sym} 20 100 2 0 {name=l8 lab=VSS}
T {input stage, sets noise} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPL1
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -70 2 0 {name=l9 lab=N1}
C {devices/lab_pin.sym} 320 -130 2 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l11 lab=N1}
C {devices/lab_pin.sym} 320 -100 2 0 {name=l12 lab=VDD}
T {diode load, gain about 3} 360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNL1
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 2 0 {name=l13 lab=N1}
C {devices/lab_pin.sym} 320 130 2 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 280 100 0 0 {name=l15 lab=N1}
C {devices/lab_pin.sym} 320 100 2 0 {name=l16 lab=VSS}
T {diode load, gain about 3} 360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -70 2 0 {name=l17 lab=N2}
C {devices/lab_pin.sym} 620 -130 2 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l19 lab=N1}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l20 lab=VDD}
T {second stage} 660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 2 0 {name=l21 lab=N2}
C {devices/lab_pin.sym} 620 130 2 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 580 100 0 0 {name=l23 lab=N1}
C {devices/lab_pin.sym} 620 100 2 0 {name=l24 lab=VSS}
T {second stage} 660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPL2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -70 2 0 {name=l25 lab=N2}
C {devices/lab_pin.sym} 920 -130 2 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l27 lab=N2}
C {devices/lab_pin.sym} 920 -100 2 0 {name=l28 lab=VDD}
T {diode load, gain about 2} 960 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNL2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 70 2 0 {name=l29 lab=N2}
C {devices/lab_pin.sym} 920 130 2 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 880 100 0 0 {name=l31 lab=N2}
C {devices/lab_pin.sym} 920 100 2 0 {name=l32 lab=VSS}
T {diode load, gain about 2} 960 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -70 2 0 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 1220 -130 2 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l35 lab=N2}
C {devices/lab_pin.sym} 1220 -100 2 0 {name=l36 lab=VDD}
T {output stage, drives Rf} 1260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN3
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l39 lab=N2}
C {devices/lab_pin.sym} 1220 100 2 0 {name=l40 lab=VSS}
T {output stage, drives Rf} 1260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RF
w=1.4u
l=8.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 -30 2 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 1500 30 2 0 {name=l42 lab=IN}
T {Rf about 1.5 kohm} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CF
w=4.5u
l=4.5u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 2 0 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 1700 30 2 0 {name=l44 lab=IN}
T {Cf 30 fF, phase lead; the three-stage loop rings without it} 1740 -10 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -260 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=VSS}
