Test-mode input filter and pull-down, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

xtm TM TMI TVDD 0 brunt_tmin
vtvdd TVDD 0 $VDD
vtm TM 0 pwl(0 0 5n $VDD)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 30u 0 100n
let VTM = v(tm)
let VTMI = v(tmi)
wrdata tmi.txt VTM VTMI
let itm = -vtm#branch
let iend = itm[length(itm) - 1]
echo "pull $VDD $&iend"
.endc
.end
