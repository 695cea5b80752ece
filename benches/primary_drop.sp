BRUNT primary diodes, forward drop at the 2 kV HBM peak current

.param idis=1.33

* RAILS
vdd VDD 0 {vdd}

* DP FORWARD, PAD INTO VDD
xdp PDP VDD 0 brunt_primary
idp 0 PDP {idis}

* DN FORWARD, VSS INTO PAD
xdn PDN VDD 0 brunt_primary
idn PDN 0 {idis}

.control
set num_threads=1
save v(pdp) v(pdn) v(vdd)
op
let dp_v = v(pdp) - v(vdd)
let dn_v = -v(pdn)
let drop_v = dp_v
if dn_v > dp_v
  let drop_v = dn_v
end
print dp_v dn_v drop_v
.endc
.end
