BRUNT test-mode primaries, forward drop at the 2 kV HBM peak current

.param idis=1.33

* RAILS
vdd VDD 0 {vdd}

* DPT FORWARD, TM INTO VDD
xdpt TDP TIP VDD 0 brunt_tmin
idp 0 TDP {idis}

* DNT FORWARD, VSS INTO TM
xdnt TDN TIN VDD 0 brunt_tmin
idn TDN 0 {idis}

.control
set num_threads=1
save v(tdp) v(tdn) v(vdd)
op
let dpt_v = v(tdp) - v(vdd)
let dnt_v = -v(tdn)
let drop_v = dpt_v
if dnt_v > dpt_v
  let drop_v = dnt_v
end
print dpt_v dnt_v drop_v
.endc
.end
