v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=TRIG}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=TMI}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=GATE}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN1T
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 2 0 {name=l7 lab=NOR}
C {devices/lab_pin.sym} 380 200 0 0 {name=l8 lab=TRIG}
C {devices/lab_pin.sym} 420 230 2 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 420 200 2 0 {name=l10 lab=VSS}
T {small first stage} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN1M
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 2 0 {name=l11 lab=NOR}
C {devices/lab_pin.sym} 380 400 0 0 {name=l12 lab=TMI}
C {devices/lab_pin.sym} 420 430 2 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 420 400 2 0 {name=l14 lab=VSS}
T {test-mode pull-down} 460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP1M
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -170 2 0 {name=l15 lab=NORX}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l16 lab=TMI}
C {devices/lab_pin.sym} 420 -230 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 420 -200 2 0 {name=l18 lab=VDD}
T {TMI pull-up on the rail side} 460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1T
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 2 0 {name=l19 lab=NOR}
C {devices/lab_pin.sym} 380 0 0 0 {name=l20 lab=TRIG}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l21 lab=NORX}
C {devices/lab_pin.sym} 420 0 2 0 {name=l22 lab=VDD}
T {series pull-up} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP2
l=0.4u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 2 0 {name=l23 lab=GB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l24 lab=NOR}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 820 0 2 0 {name=l26 lab=VDD}
T {taper about 10} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN2
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 2 0 {name=l27 lab=GB}
C {devices/lab_pin.sym} 780 200 0 0 {name=l28 lab=NOR}
C {devices/lab_pin.sym} 820 230 2 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 820 200 2 0 {name=l30 lab=VSS}
T {taper about 10} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP3
l=0.4u
w=250u
ng=25
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l31 lab=GATE}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l32 lab=GB}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l34 lab=VDD}
T {drives the clamp gate} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RG
w=1u
l=16.6u
model=rppd
body=VSS
spiceprefix=X
b=1
m=1
}
C {devices/lab_pin.sym} 1600 170 2 0 {name=l39 lab=GATE}
C {devices/lab_pin.sym} 1600 230 2 0 {name=l40 lab=VSS}
T {the gate's only pull-down, 9 kohm in two stripes. Once the first pulse ends it lets the gate down over about 0.4 us, so that most of a strike has passed before the rail reaches the level detector's trip. An NMOS beside it driven by GB pulled harder as the rail rose and let the rail reach the trip with 0.2 A still flowing. 10 kohm passed 0.7 mA on a 1 us power-up with fast transistors, slow passives and 85 C. GATE is low whenever the clamp is off, so it draws no standing current} 1640 190 0 0 0.2 0.2 {}
