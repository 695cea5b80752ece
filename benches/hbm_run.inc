.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xh.pad) v(xh.xdut.padp) v(xh.rxin) v(xh.vdd) v(xh.vss) v(xh.xdut.gate) v(xh.tm) v(xh.xdut.tmi) i(v.xzap.vmeas) @r.xh.xdut.rbard[i] @r.xh.xdut.rsecp[i] @r.xh.xdut.rsecn[i]
* The step control resolves the strike's first 20 ns, where the pad peaks. Once the first pulse ends, RG lets
* the clamp gate down over about 0.4 us and the rail climbs until the level detector sets the hold or the strike
* is spent, as late as 0.73 us, so the record runs to 1 us. A print step no longer bounds the internal step;
* tmax of 2 ns lets the slow tail go in large steps.
tran 200p 1u 0 2n
let BOND = v(xh.pad)
let PAD = v(xh.xdut.padp)
let RXIN = v(xh.rxin)
let VDD = v(xh.vdd)
let VSS = v(xh.vss)
let GATE = v(xh.xdut.gate)
let TM = v(xh.tm)
let TMI = v(xh.xdut.tmi)
let ISTRIKE = i(v.xzap.vmeas)
let ICLAMP = @r.xh.xdut.rbard[i]
let ISECP = @r.xh.xdut.rsecp[i]
let ISECN = @r.xh.xdut.rsecn[i]
wrdata hbm.txt BOND PAD RXIN VDD VSS GATE TM TMI ISTRIKE ICLAMP ISECP ISECN
.endc
