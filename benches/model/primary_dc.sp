Primary diodes forward, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

xprim PAD PVDD PVSS brunt_primary
vpvdd PVDD 0 0
vpvss PVSS 0 0
vpad PAD 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* DP into VDD, then DN out of VSS; 8 V reaches past the current of an 8 kV strike
dc vpad 0 8 0.02
let IDP = vpvdd#branch
wrdata dp.txt IDP
dc vpad -8 0 0.02
let IDN = -vpvss#branch
wrdata dn.txt IDN
* leakage with the pad at mid-supply
alter vpvdd dc = $VDD
alter vpad dc = $HALF
op
let idp = -vpvdd#branch
let idn = vpvss#branch
echo "leak $HALF $&idp $&idn"
.endc
.end
