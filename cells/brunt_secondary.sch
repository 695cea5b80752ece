v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RS
w=10e-6
l=2.04e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=PAD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=RXIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=DSP[19:0]
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 2 0 {name=l3 lab=RXIN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 0 2 0 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=DSN[19:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 2 0 {name=l7 lab=RXIN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 220 230 2 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 220 200 2 0 {name=l10 lab=VSS}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=RXIN}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=VSS}
T {60 ohm at typical} 20 -10 0 0 0.2 0.2 {}
T {Body on VSS, not sub!, because a sub! inside a subcircuit is a floating local node
and leaves the operating point singular.} 20 40 0 0 0.2 0.2 {}
T {20 instances keep each under IMAX (1.66 mA) at the 29 mA peak of PD at slow_hot.
2 um long, which leaks 7 times less than 0.5 um at 85 C and drops the same.} 260 -20 0 0 0.2 0.2 {}
T {20 instances, each near its IMAX (1.54 mA) at the 32 mA peak of NS at slow_hot. Minimum length, because the kit's halo
raises the short device's threshold: it leaks 10 times less than at 0.5 um.} 260 190 0 0 0.2 0.2 {}
