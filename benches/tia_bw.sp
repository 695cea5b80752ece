Receiver transimpedance and bandwidth, photodiode alone
.include $ROOT/cells/brunt.spice

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup VDD 1
xcdec VDD VSS cap_cmim w=81.6u l=81.6u
vss VSS 0 0

* PHOTODIODE ON THE RECEIVER INPUT
cpd RXIN VSS 500f
ipd VSS RXIN dc 0 ac 1

* RECEIVER AND ITS NEXT STAGE
xrx RXIN OUT VDD VSS rx_tia
xcload OUT VSS cap_cmim w=4.5u l=4.5u

.control
set num_threads=1
save v(OUT)
ac dec 50 1e6 3e10
let zt = abs(v(OUT))
let zt0 = zt[0]
let zt3 = zt0/sqrt(2)
meas ac bw when zt=zt3 fall=last
let bw_ghz = bw/1e9
echo "tia_zt_ohm = $&zt0"
echo "tia_bw_ghz = $&bw_ghz"
.endc
.end
