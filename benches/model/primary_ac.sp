Primary junction capacitance against bias, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* VDD is held at rail and VSS at 0 V, so the pad bias is DN's reverse voltage and rail less it DP's. Each
* line echoes both reverse voltages and both capacitances.
xprim PAD PVDD PVSS brunt_primary
vpvdd PVDD 0 0
vpvss PVSS 0 0
vpad PAD 0 dc 0 ac 1

.control
set num_threads=1
set rail = 3
alter vpvdd dc = $rail
foreach bias -0.3 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3
  alter vpad dc = $bias
  ac lin 1 1e9 1e9
  let cdp = imag(vpvdd#branch)/(2*pi*1e9)
  let cdn = imag(vpvss#branch)/(2*pi*1e9)
  let dp_reverse = $rail - $bias
  echo "cv $&dp_reverse $bias $&cdp $&cdn"
end
.endc
.end
