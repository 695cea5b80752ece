Pad capacitance at 1 GHz against the pad's DC bias, with and without the macro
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
set wr_singlescale
set wr_vecnames
save v(PAD) v(IN0) vpad#branch vpad0#branch

* SWEEP VECTORS
* Made before the first analysis, they live in the const plot, which every ac plot reads and writes.
* The receiver's loop is active only within about 50 mV of its operating point near 0.6 V, where its
* input capacitance turns negative, so the bias steps are finer there.
compose BIAS values 0 0.1 0.2 0.3 0.4 0.5 0.55 0.58 0.6 0.62 0.65 0.7 0.8 0.9 1.0 1.1 1.2
let points = length(BIAS)
let PAD_FF = vector(points)
let RECEIVER_FF = vector(points)
let ADDED_FF = vector(points)

* BIAS SWEEP
let index = 0
while index < points
  alter vpad dc = BIAS[index]
  alter vpad0 dc = BIAS[index]
  ac lin 1 1e9 1e9
  let w = 2*pi*1e9
  let PAD_FF[index] = imag(-vpad#branch/v(PAD))/w*1e15
  let RECEIVER_FF[index] = imag(-vpad0#branch/v(IN0))/w*1e15
  let ADDED_FF[index] = abs(PAD_FF[index] - RECEIVER_FF[index])
  let index = index + 1
end

* RECORD
setplot const
setscale BIAS
wrdata cap_bias.txt PAD_FF RECEIVER_FF ADDED_FF

* FIGURES AT 0.6 V
* The ninth bias is 0.6 V, the bias of the added_cap row.
let pad_row = PAD_FF[8]
let receiver_row = RECEIVER_FF[8]
let added_row = ADDED_FF[8]
echo "pad_cap_ff = $&pad_row"
echo "receiver_cap_ff = $&receiver_row"
echo "added_ff = $&added_row"
.endc
.end
