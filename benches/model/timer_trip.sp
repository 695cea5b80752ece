Level detector's trip, for the model

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* RAIL STEPS
* One timer a level, each rail from 0 in 5 ns, 1.2 to 2.4 V by 50 mV. A step at or above the trip sets HOLD to
* the rail within nanoseconds; one below it leaves HOLD within tens of millivolts of 0.
.subckt stepped level=1
vrail RAIL 0 pwl(0 0 5n {level})
xtimer RAIL 0 TRIG brunt_timer
.ends stepped
x1 stepped level=1.20
x2 stepped level=1.25
x3 stepped level=1.30
x4 stepped level=1.35
x5 stepped level=1.40
x6 stepped level=1.45
x7 stepped level=1.50
x8 stepped level=1.55
x9 stepped level=1.60
x10 stepped level=1.65
x11 stepped level=1.70
x12 stepped level=1.75
x13 stepped level=1.80
x14 stepped level=1.85
x15 stepped level=1.90
x16 stepped level=1.95
x17 stepped level=2.00
x18 stepped level=2.05
x19 stepped level=2.10
x20 stepped level=2.15
x21 stepped level=2.20
x22 stepped level=2.25
x23 stepped level=2.30
x24 stepped level=2.35
x25 stepped level=2.40

.control
set num_threads=1
tran 1n 300n 0 5n
let peak = vecmax(v(x1.xtimer.hold))
echo trip 1.20 $&peak
let peak = vecmax(v(x2.xtimer.hold))
echo trip 1.25 $&peak
let peak = vecmax(v(x3.xtimer.hold))
echo trip 1.30 $&peak
let peak = vecmax(v(x4.xtimer.hold))
echo trip 1.35 $&peak
let peak = vecmax(v(x5.xtimer.hold))
echo trip 1.40 $&peak
let peak = vecmax(v(x6.xtimer.hold))
echo trip 1.45 $&peak
let peak = vecmax(v(x7.xtimer.hold))
echo trip 1.50 $&peak
let peak = vecmax(v(x8.xtimer.hold))
echo trip 1.55 $&peak
let peak = vecmax(v(x9.xtimer.hold))
echo trip 1.60 $&peak
let peak = vecmax(v(x10.xtimer.hold))
echo trip 1.65 $&peak
let peak = vecmax(v(x11.xtimer.hold))
echo trip 1.70 $&peak
let peak = vecmax(v(x12.xtimer.hold))
echo trip 1.75 $&peak
let peak = vecmax(v(x13.xtimer.hold))
echo trip 1.80 $&peak
let peak = vecmax(v(x14.xtimer.hold))
echo trip 1.85 $&peak
let peak = vecmax(v(x15.xtimer.hold))
echo trip 1.90 $&peak
let peak = vecmax(v(x16.xtimer.hold))
echo trip 1.95 $&peak
let peak = vecmax(v(x17.xtimer.hold))
echo trip 2.00 $&peak
let peak = vecmax(v(x18.xtimer.hold))
echo trip 2.05 $&peak
let peak = vecmax(v(x19.xtimer.hold))
echo trip 2.10 $&peak
let peak = vecmax(v(x20.xtimer.hold))
echo trip 2.15 $&peak
let peak = vecmax(v(x21.xtimer.hold))
echo trip 2.20 $&peak
let peak = vecmax(v(x22.xtimer.hold))
echo trip 2.25 $&peak
let peak = vecmax(v(x23.xtimer.hold))
echo trip 2.30 $&peak
let peak = vecmax(v(x24.xtimer.hold))
echo trip 2.35 $&peak
let peak = vecmax(v(x25.xtimer.hold))
echo trip 2.40 $&peak
.endc
.end
