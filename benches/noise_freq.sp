Receiver input noise against frequency with and without the macro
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
set wr_singlescale
set wr_vecnames

* WITH THE MACRO
* A swept noise analysis leaves its integrated plot current, so the spectrum is the plot before it.
noise v(OUT) ipd dec 10 1e7 1e10
setplot previous
let spectrum_with = inoise_spectrum*1e12
set with_plot = $curplot

* WITHOUT THE MACRO
noise v(OUT0) ipd0 dec 10 1e7 1e10
setplot previous
let WITH_PA = {$with_plot}.spectrum_with
let WITHOUT_PA = inoise_spectrum*1e12
let RATIO = WITH_PA/WITHOUT_PA

* RECORD
wrdata noise_freq.txt WITH_PA WITHOUT_PA RATIO

* FIGURES AT 1 GHZ
* Ten points a decade from 10 MHz put 1 GHz at the 21st point.
let with_ghz = WITH_PA[20]
let without_ghz = WITHOUT_PA[20]
let ratio_ghz = RATIO[20]
echo "noise_with_pa = $&with_ghz"
echo "noise_without_pa = $&without_ghz"
echo "ratio = $&ratio_ghz"
.endc
.end
