Receiver loop gain with the macro at its input
.include $ROOT/cells/brunt.spice

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup VDD 1
xcdec VDD VSS cap_cmim w=81.6u l=81.6u
vss VSS 0 0
rtm TM VSS 10k

* PHOTODIODE, MACRO AND RECEIVER
cpd PAD VSS 500f
xdut PAD RXIN VDD VSS TM brunt
xrx RXIN OUT VDD VSS rx_tia
xcload OUT VSS cap_cmim w=4.5u l=4.5u

* LOOP PROBES
* The feedback path is inside rx_tia, so the loop is cut in two halves. The forward half is taken with RXIN
* held by an AC source behind a large capacitor, which leaves the DC point to Rf. The return half is taken with
* the probe capacitor removed and a test current at OUT. The product is the return ratio of the IN-OUT node
* pair, whose reference state (either node held) is stable, so its Nyquist plot decides stability.
vprb RXIN prb dc 0 ac 1
cprb prb VSS 1
itst VSS OUT dc 0 ac 0

.control
set num_threads=1
save v(RXIN) v(OUT)
ac dec 50 1e6 5e10
let fwd = v(OUT)/v(RXIN)

alter cprb 1e-18
alter @vprb[acmag]=0
alter @itst[acmag]=1
ac dec 50 1e6 5e10
let loop = -ac1.fwd*v(RXIN)/v(OUT)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc when loop_mag=1 fall=last
meas ac ph_c find loop_ph at=fc
let pm = 180 + ph_c

* Here loop is the return ratio, positive for negative feedback. A negative low-frequency value means
* positive feedback, which has no margin to report.
let re0 = real(loop[0])
if re0 < 0
  let pm = 0
end
let fc_ghz = fc/1e9
echo "loop_crossover_ghz = $&fc_ghz"
echo "phase_margin_deg = $&pm"
.endc
.end
