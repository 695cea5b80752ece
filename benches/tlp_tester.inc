* TLP TESTER
* A 100 ns rectangular pulse of open-circuit amplitude {amplitude} from a source with 50 ohm, behind a lossless
* 50 ohm line. The edges are linear ramps of 1 ns, and the pulse lasts 100 ns between its half-amplitude points.
* The matched source absorbs the device's reflection, so the device sees the amplitude behind 50 ohm.
* The trigger line carries the same pulse into 50 ohm, so INCIDENT is the incident wave at the device, whatever
* the device does, and marks the pulse's arrival.
.param amplitude=0
.subckt tlp_tester OUT GND INCIDENT
vpulse SOURCE GND pulse(0 {amplitude} 1n 1n 1n 99n 1)
rsource SOURCE LINE 50
tline LINE GND OUT GND z0=50 td=10n

* TRIGGER LINE
etrigger TSOURCE GND SOURCE GND 1
rtrigger TSOURCE TLINE 50
ttrigger TLINE GND INCIDENT GND z0=50 td=10n
rterm INCIDENT GND 50
.ends tlp_tester
