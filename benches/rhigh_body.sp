Capacitance of the kit's rhigh bodies at their terminals
* Magic puts each rhigh body's capacitance on a floating net of its own. The kit's rhigh model already places
* that capacitance at the two terminals, half at each, from the body's area and perimeter, so the floating copy
* is left where Magic puts it. Each resistor here has the drawn size of the cell that holds it, one terminal
* driven and the other and the body at ground.

* TIMER
vre re 0 dc 0 ac 1
xre re 0 0 rhigh w=0.5u l=41.66u b=7
vrt rt 0 dc 0 ac 1
xrt rt 0 0 rhigh w=0.5u l=41.66u b=7
vrh rh 0 dc 0 ac 1
xrh rh 0 0 rhigh w=0.5u l=41.6u b=39

* TEST-MODE INPUT
vrti rti 0 dc 0 ac 1
xrti rti 0 0 rhigh w=0.5u l=41.62u b=15
vrtm rtm 0 dc 0 ac 1
xrtm rtm 0 0 rhigh w=0.5u l=41.66u b=7

.control
set num_threads=1
ac lin 1 1e4 1e4
let w = 2*pi*1e4
let re_end_ff = 1e15*imag(-vre#branch)/w
let rt_end_ff = 1e15*imag(-vrt#branch)/w
let rh_end_ff = 1e15*imag(-vrh#branch)/w
let rti_end_ff = 1e15*imag(-vrti#branch)/w
let rtm_end_ff = 1e15*imag(-vrtm#branch)/w
print re_end_ff rt_end_ff rh_end_ff rti_end_ff rtm_end_ff
.endc
.end
