.control
* The pad and the gate peak within the first 20 ns of a strike, so the record stops at 120 ns.
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xh.pad) v(xh.rxin) v(xh.vdd) v(xh.vss) i(v.xzap.vmeas)
* tmax of 2 ns lets the tail go in large steps while the step control resolves the peaks.
tran 200p 120n 0 2n
let BOND = v(xh.pad)
let RXIN = v(xh.rxin)
let VDD = v(xh.vdd)
let VSS = v(xh.vss)
let ISTRIKE = i(v.xzap.vmeas)
wrdata strike.txt BOND RXIN VDD VSS ISTRIKE
.endc
