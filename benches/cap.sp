Capacitance added to the pad at 0.6 V and 1 GHz
.include $ROOT/cells/brunt.spice

* SUPPLIES
vsup vsup 0 {vdd}
rsup vsup VDD 1
xcdec VDD VSS cap_cmim w=81.6u l=81.6u
vsup0 vsup0 0 {vdd}
rsup0 vsup0 VDD0 1
xcdec0 VDD0 VSS cap_cmim w=81.6u l=81.6u
vss VSS 0 0
rtm TM VSS 10k

* PAD WITH MACRO AND RECEIVER
vpad drv VSS dc 0.6 ac 1
rpad drv PAD 1
xdut PAD RXIN VDD VSS TM brunt
xrx RXIN OUT VDD VSS rx_tia
xcload OUT VSS cap_cmim w=4.5u l=4.5u

* RECEIVER ALONE
vpad0 drv0 VSS dc 0.6 ac 1
rpad0 drv0 IN0 1
xrx0 IN0 OUT0 VDD0 VSS rx_tia
xcload0 OUT0 VSS cap_cmim w=4.5u l=4.5u

.control
set num_threads=1
save v(PAD) v(IN0) vpad#branch vpad0#branch
ac lin 1 1e9 1e9
let w = 2*pi*1e9
let c_with = imag(-vpad#branch/v(PAD))/w
let c_alone = imag(-vpad0#branch/v(IN0))/w
let added = abs(c_with - c_alone)*1e15
let c_with_ff = c_with*1e15
let c_alone_ff = c_alone*1e15
echo "pad_cap_ff = $&c_with_ff"
echo "receiver_cap_ff = $&c_alone_ff"
echo "added_ff = $&added"
.endc
.end
