* cell_a, written for the finger-merging tests in the shape of Magic's extraction
.subckt cell_a PAD VDD VSS
X0 VDD VDD PAD VDD sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.4u pre_layout=0
X1 PAD VDD VDD VDD sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.4u pre_layout=0
X2 PAD VSS VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.45u pre_layout=0
X3 VSS VSS PAD VSS sg13_hv_nmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X4 PAD VSS VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
Cw0 PAD VDD 3.0e-13
.ends cell_a
