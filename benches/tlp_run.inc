* PULSE SCHEDULE
* The deck sets first, last and count with .csparam, and connects the tester's probe vprobe from TLP to the
* device. Every pulse is a transient run of its own, which starts from the operating point with the source at
* zero, so the device is unpowered and discharged.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let amplitudes = first + (last - first)*vector(count)/(count - 1)

* MANIFEST
* Written before any pulse, so that a pulse that did not finish leaves a missing record.
echo record amplitude > pulses.txt
let pulse = 0
while pulse < count
  let value = amplitudes[pulse]
  echo pulse_{$&pulse}.txt $&value >> pulses.txt
  let pulse = pulse + 1
end

* PULSES
* The record stops at 105 ns, after the late window closes (101.5 ns) and before the pulse falls (111 ns).
* Steps of at most 200 ps keep a clamp run near three minutes. At typical, 100 ps steps moved no clamp point by
* 0.2 mV.
let pulse = 0
while pulse < count
  let value = amplitudes[pulse]
  alterparam amplitude = $&value
  reset
  save v(tlp) v(incident) i(vprobe)
  tran 200p 105n
  let VDEVICE = v(tlp)
  let IDEVICE = i(vprobe)
  let INCIDENT = v(incident)
  wrdata pulse_{$&pulse}.txt VDEVICE IDEVICE INCIDENT
  destroy $curplot
  let pulse = pulse + 1
end
let pulses = pulse
print pulses
.endc
