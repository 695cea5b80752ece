Receiver input noise at 1 GHz with and without the macro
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

* PROTECTED PAD
cpd PAD VSS 500f
ipd VSS PAD dc 0 ac 1
xdut PAD RXIN VDD VSS TM brunt
xrx RXIN OUT VDD VSS rx_tia
xcload OUT VSS cap_cmim w=4.5u l=4.5u

* UNPROTECTED PAD
cpd0 IN0 VSS 500f
ipd0 VSS IN0 dc 0 ac 1
xrx0 IN0 OUT0 VDD0 VSS rx_tia
xcload0 OUT0 VSS cap_cmim w=4.5u l=4.5u

.control
set num_threads=1
noise v(OUT) ipd dec 1 1e9 1e9
let nz_with = inoise_spectrum*1e12
set nz_with_pa = $&nz_with
noise v(OUT0) ipd0 dec 1 1e9 1e9
let nz_without = inoise_spectrum*1e12
let ratio = $nz_with_pa/nz_without
echo "noise_with_pa = $nz_with_pa"
echo "noise_without_pa = $&nz_without"
echo "ratio = $&ratio"
.endc
.end
