Added pad capacitance at 0.6 V and 1 GHz, split between the primaries and the receiver's reading through Rs
.include $ROOT/cells/brunt.spice

* SUPPLIES
* Each pad has a receiver and a rail of its own, so that no receiver loads another.
vss VSS 0 0
rtm TM VSS 10k
vsup0 vsup0 0 {vdd}
rsup0 vsup0 VDD0 1
xcdec0 VDD0 VSS cap_cmim w=81.6u l=81.6u
vsup vsup 0 {vdd}
rsup vsup VDD 1
xcdec VDD VSS cap_cmim w=81.6u l=81.6u
vsup1 vsup1 0 {vdd}
rsup1 vsup1 VDD1 1
xcdec1 VDD1 VSS cap_cmim w=81.6u l=81.6u
vsup2 vsup2 0 {vdd}
rsup2 vsup2 VDD2 1
xcdec2 VDD2 VSS cap_cmim w=81.6u l=81.6u

* RECEIVER ALONE
vpad0 drv0 VSS dc 0.6 ac 1
rpad0 drv0 IN0 1
xrx0 IN0 OUT0 VDD0 VSS rx_tia
xcload0 OUT0 VSS cap_cmim w=4.5u l=4.5u

* WHOLE MACRO
vpad drv VSS dc 0.6 ac 1
rpad drv PAD 1
xdut PAD RXIN VDD VSS TM brunt
xrx RXIN OUT VDD VSS rx_tia
xcload OUT VSS cap_cmim w=4.5u l=4.5u

* MACRO WITHOUT ITS PRIMARIES
* The secondary stage as the top cell places it: Rs on the bond pad and the diodes' rail straps.
vpad1 drv1 VSS dc 0.6 ac 1
rpad1 drv1 PAD1 1
xsec PAD1 RXIN1 SVDD1 SVSS1 brunt_secondary
rsecp SVDD1 VDD1 {rstrap_sec}
rsecn SVSS1 VSS {rstrap_sec}
xrx1 RXIN1 OUT1 VDD1 VSS rx_tia
xcload1 OUT1 VSS cap_cmim w=4.5u l=4.5u

* RS ALONE
* The same rppd as RS in brunt_secondary (10 um by 2.04 um, body on VSS).
vpad2 drv2 VSS dc 0.6 ac 1
rpad2 drv2 PAD2 1
xrs PAD2 RXIN2 VSS rppd w=10e-6 l=2.04e-6 m=1 b=0
xrx2 RXIN2 OUT2 VDD2 VSS rx_tia
xcload2 OUT2 VSS cap_cmim w=4.5u l=4.5u

.control
set num_threads=1
save v(IN0) v(PAD) v(PAD1) v(PAD2) vpad0#branch vpad#branch vpad1#branch vpad2#branch
ac lin 1 1e9 1e9
let w = 2*pi*1e9

* PAD CAPACITANCE OF EACH PAD
let c_alone = imag(-vpad0#branch/v(IN0))/w
let c_macro = imag(-vpad#branch/v(PAD))/w
let c_bare = imag(-vpad1#branch/v(PAD1))/w
let c_rs = imag(-vpad2#branch/v(PAD2))/w

* ADDED AGAINST THE RECEIVER ALONE
* The same magnitude as the added_cap row's bench. The parts are signed differences, because the primaries sit
* in parallel with the rest at the pad and their admittance adds.
let receiver = c_alone*1e15
let pad_macro = c_macro*1e15
let pad_bare = c_bare*1e15
let pad_rs = c_rs*1e15
let added = abs(c_macro - c_alone)*1e15
let added_bare = abs(c_bare - c_alone)*1e15
let added_rs = abs(c_rs - c_alone)*1e15
let primaries = (c_macro - c_bare)*1e15
let secondaries = (c_bare - c_rs)*1e15
echo "receiver_cap_ff = $&receiver"
echo "pad_cap_ff = $&pad_macro"
echo "pad_cap_no_primaries_ff = $&pad_bare"
echo "pad_cap_rs_ff = $&pad_rs"
echo "added_ff = $&added"
echo "added_no_primaries_ff = $&added_bare"
echo "added_rs_ff = $&added_rs"
echo "primaries_ff = $&primaries"
echo "secondaries_ff = $&secondaries"
.endc
.end
