Secondary series resistor and diodes, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Rs alone: the diodes sit at zero bias with RXIN held at VSS
xres PADR 0 0 0 brunt_secondary
vres PADR 0 0

* diodes alone: PAD tied to RXIN, so Rs carries nothing
xdio RXD RXD SVDD SVSS brunt_secondary
vsvdd SVDD 0 0
vsvss SVSS 0 0
vrxd RXD 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vres 0 3 0.05
let IRS = -vres#branch
wrdata rs.txt IRS
dc vrxd 0 3 0.01
let ISP = vsvdd#branch
wrdata sp.txt ISP
dc vrxd -3 0 0.01
let ISN = -vsvss#branch
wrdata sn.txt ISN
* leakage with RXIN at mid-supply
alter vsvdd dc = $VDD
alter vrxd dc = $HALF
op
let isp = -vsvdd#branch
let isn = vsvss#branch
echo "leak $HALF $&isp $&isn"
.endc
.end
