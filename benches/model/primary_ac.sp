Primary junction capacitance against bias, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Both rails at 3 V and 0 V, so the pad bias sets DN's reverse voltage and 3 V less it DP's.
xprim PAD PVDD PVSS brunt_primary
vpvdd PVDD 0 3
vpvss PVSS 0 0
vpad PAD 0 dc 0 ac 1

.control
set num_threads=1
foreach bias -0.3 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3
  alter vpad dc = $bias
  ac lin 1 1e9 1e9
  let cdp = imag(vpvdd#branch)/(2*pi*1e9)
  let cdn = imag(vpvss#branch)/(2*pi*1e9)
  echo "cv $bias $&cdp $&cdn"
end
.endc
.end
