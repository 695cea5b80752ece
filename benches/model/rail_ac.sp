Rail capacitance and leakage of the macro, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/brunt.spice

* The pad and RXIN float as in a strike on an unpowered part; TM is held low. Below about 0.9 V the driver does
* not hold the clamp gate and the rail shows half its capacitance. A strike takes the rail past that within a
* nanosecond, so the curve starts at 0.9 V.
xdut PAD RXIN VDD 0 TM brunt
rpad PAD 0 1g
rrx RXIN 0 1g
rtm TM 0 1k
vrail VDD 0 dc 0 ac 1

.control
set num_threads=1
foreach bias 0.9 1.35 1.8 2.4 3.0
  alter vrail dc = $bias
  ac lin 1 1e7 1e7
  let crail = -imag(vrail#branch)/(2*pi*1e7)
  echo "cv $bias $&crail"
end
alter vrail dc = $VDD
op
let ileak = -vrail#branch
echo "leak $VDD $&ileak"
.endc
.end
