* brunt_secondary
.subckt brunt_secondary PAD RXIN VDD VSS
XRS PAD RXIN sub! rppd w=10u l=2u m=1 b=0
XDSP[2] RXIN VDD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XDSP[1] RXIN VDD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XDSP[0] RXIN VDD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XDSN[1] RXIN VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XDSN[0] RXIN VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends brunt_secondary
