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
T {edge detector, 1 Mohm. With CE a tau near 0.3 us, which a strike's edge outruns and a 10 us ramp does not} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CE
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 170 2 0 {name=l3 lab=DET}
C {devices/lab_pin.sym} 0 230 2 0 {name=l4 lab=VSS}
T {0.29 pF, tau_e near 0.3 us with RE} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MSET
l=0.4u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 2 0 {name=l5 lab=HOLD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=DET}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=VDD}
T {sets HOLD on a fast edge. 20 um, so that it charges HOLD to the rail while DET lags, at every corner. At 10 um, with 2.5 pF on HOLD, it left HOLD near 60% of a 0.85 V rail, and its threshold mismatch alone cut the shortest sample's hold by 0.23 us} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CH
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 170 2 0 {name=l9 lab=HOLD}
C {devices/lab_pin.sym} 400 230 2 0 {name=l10 lab=VSS}
T {hold store, 1.2 pF. With RH a hold of 3.3 to 3.8 us at slow_hot and fast_cold_fastpass, inside the hold bench's 5 us record} 440 190 0 0 0.2 0.2 {}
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
T {5 Mohm, tau_h near 6.5 us with CH. The ramp never sets HOLD, so only the edge detector's tau faces the 10 us ramp.} 440 390 0 0 0.2 0.2 {}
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
T {keeps TRIG low at a strike, tau near 0.15 us} 840 390 0 0 0.2 0.2 {}
