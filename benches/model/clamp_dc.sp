Clamp channel over gate and drain voltage, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

xclamp CD 0 CG brunt_clamp
vcd CD 0 0
vcg CG 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcd 0 3 0.1 vcg 0.4 3 0.2
let VDS = v(cd)
let VGS = v(cg)
let ID = -vcd#branch
wrdata channel.txt VDS VGS ID
* the drain junction forward, for a reversed rail
alter vcg dc = 0
dc vcd -2 0 0.01
let IBD = vcd#branch
wrdata body.txt IBD
.endc
.end
