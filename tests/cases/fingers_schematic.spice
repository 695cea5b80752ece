* cell_a, written for the finger-merging tests
.subckt cell_a PAD VDD VSS
XDP[0] PAD VDD VDD VDD sg13_hv_pmos w=40u l=0.4u ng=2 m=1
XDN[0] PAD VSS VSS VSS sg13_hv_nmos w=40u l=0.45u ng=2 m=1
XDS PAD VSS VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends
