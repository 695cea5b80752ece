v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=TRIG}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RE
w=0.5u
l=41.66u
model=rhigh
body=VSS
spiceprefix=X
b=7
m=1
}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 2 0 {name=l2 lab=DET}
T {edge detector, 1 Mohm. With CE a tau near 0.9 us, so that the level detector is powered through a rail edge and the clamp's slow release} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CE
model=cap_cmim
w=24u
l=24u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 170 2 0 {name=l3 lab=DET}
C {devices/lab_pin.sym} 0 230 2 0 {name=l4 lab=VSS}
T {0.86 pF. RG lets the clamp gate down over about 0.4 us, and with 0.29 pF DET caught up with the rail before the hold bench's rail reached the trip, so HOLD was never set (0.29 us of hold at slow_hot)} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MSET
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 2 0 {name=l5 lab=S}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=DET}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=VDD}
T {powers the level detector while DET lags the rail, so that it draws nothing once DET has caught up. 10 um, so that S stays within tens of mV of the rail at the detector's current with DET up to 1 V below it} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CH
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 170 2 0 {name=l9 lab=HOLD}
C {devices/lab_pin.sym} 400 230 2 0 {name=l10 lab=VSS}
T {hold store, 1.2 pF. With RH a hold of 3.4 to 4.6 us after the first pulse, inside the hold bench's 5 us record} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=RH
w=0.5u
l=41.6u
model=rhigh
body=VSS
spiceprefix=X
b=39
m=1
}
C {devices/lab_pin.sym} 400 370 2 0 {name=l11 lab=HOLD}
C {devices/lab_pin.sym} 400 430 2 0 {name=l12 lab=VSS}
T {5 Mohm, tau_h near 6.5 us with CH. Only the level detector sets HOLD, so no supply ramp or edge within the supply range does} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RT
w=0.5u
l=41.66u
model=rhigh
body=VSS
spiceprefix=X
b=7
m=1
}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 800 30 2 0 {name=l14 lab=TRIG}
T {TRIG pull-up, 1 Mohm. A resistor rather than a weak PMOS, so that TRIG follows VDD below the PMOS threshold on a slow ramp.} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MHN
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 2 0 {name=l15 lab=TRIG}
C {devices/lab_pin.sym} 780 200 0 0 {name=l16 lab=HOLD}
C {devices/lab_pin.sym} 820 230 2 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 820 200 2 0 {name=l18 lab=VSS}
T {holds TRIG while HOLD is high. 40 um, so that it still holds TRIG against RT with the rail near 0.9 V and a cold threshold} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CT
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 800 370 2 0 {name=l19 lab=TRIG}
C {devices/lab_pin.sym} 800 430 2 0 {name=l20 lab=VSS}
T {keeps TRIG low at a fast rail edge, tau near 0.15 us. That is the clamp's first pulse, after which the rail shows whether the source is above the trip} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MD1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l21 lab=S}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=S}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l23 lab=L}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l24 lab=VSS}
T {upper diode of the level stack. 2 by 2 um, near the zero-temperature-coefficient current of the hv NMOS at the trip, and large enough that threshold mismatch moves the trip by about 13 mV (one sigma)} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MDL
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l25 lab=L}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l26 lab=L}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l28 lab=VSS}
T {lower diode of the level stack and the input of the mirror into MNS, the same size as MD1} 1260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MNS
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l29 lab=P}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l30 lab=L}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l32 lab=VSS}
T {mirrors four times the stack current into RP. The trip is where that pulls P one PMOS threshold below the rail: 1.50 V at fast, 1.82 V at slow, 1.38 V with fast transistors and slow passives at 85 C} 1660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=RP
w=0.5u
l=16.6u
model=rhigh
body=VSS
spiceprefix=X
b=1
m=1
}
C {devices/lab_pin.sym} 1600 -30 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1600 30 2 0 {name=l34 lab=P}
T {P pull-up, 100 kohm. It carries current only while the rail is above the trip. rhigh, because its falling resistance with temperature offsets part of the stack's falling threshold} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MFP
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l35 lab=L}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l36 lab=P}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l37 lab=S}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l38 lab=VDD}
T {latch. Once P falls it lifts L to S, so the trip completes within a nanosecond and holds while MSET powers the detector. Without it the detector settled half way and left HOLD just above MHN's threshold} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MSETH
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 230 2 0 {name=l39 lab=HOLD}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l40 lab=P}
C {devices/lab_pin.sym} 2020 170 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2020 200 2 0 {name=l42 lab=VDD}
T {sets HOLD to the rail while the detector is tripped. 10 um charges CH to a 2 V rail in about 3 ns} 2060 190 0 0 0.2 0.2 {}
