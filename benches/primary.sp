BRUNT primary and secondary forward drops at the 2 kV HBM peak current

.param idis=1.33
.param ndp=64 ndn=60
.param vrail=1.9 vpadpk=4.5
.option method=gear reltol=1e-4

* RAILS
vdd vdd 0 {vdd}
vrl rail 0 {vrail}

* ONE UNIT AT ITS SHARE
* Unit sizes must match brunt_primary.
xdpu pdpu vdd vdd vdd sg13_hv_pmos w=40u l=0.4u ng=2
idpu 0 fdpu {idis/ndp}
vdpu fdpu pdpu 0
xdnu pdnu 0 0 0 sg13_hv_nmos w=40u l=0.45u ng=2
idnu fdnu 0 {idis/ndn}
vdnu pdnu fdnu 0

* WHOLE CELL, DP AND DN FORWARD
x1 pdp vdd 0 brunt_primary
idp 0 pdp {idis}
x2 pdn vdd 0 brunt_primary
idn pdn 0 {idis}

* SECONDARY AT ITS PEAK
* The pad sits at its 4.5 V peak and the rails at the 1.9 V clamp budget, so the current
* settles at (4.5 - 1.9 - drop) / Rs with this corner's Rs and drop. PS drives DSP, ND drives DSN.
vsp sp 0 {vpadpk}
x3 sp rxp rail 0 brunt_secondary
vsn sn 0 {vrail-vpadpk}
x4 sn rxn rail 0 brunt_secondary

.control
set num_threads=1
op

let dp_unit_v = abs(v(pdpu) - v(vdd))
let dn_unit_v = abs(v(pdnu))
let dp_unit_ma = abs(i(vdpu))*1e3
let dn_unit_ma = abs(i(vdnu))*1e3
let dp_cell_v = abs(v(pdp) - v(vdd))
let dn_cell_v = abs(v(pdn))

let sec_dsp_v = abs(v(rxp) - v(rail))
let sec_dsn_v = abs(v(rxn))
let sec_dsp_ma = abs(i(vsp))*1e3
let sec_dsn_ma = abs(i(vsn))*1e3
* 20 equal instances a side in brunt_secondary, with no wiring between them
let sec_dsp_unit_ma = sec_dsp_ma/20
let sec_dsn_unit_ma = sec_dsn_ma/20
let sec_rs_ohm = abs(v(sp) - v(rxp))/abs(i(vsp))
let sec_drop_v = sec_dsp_v
if sec_dsn_v > sec_dsp_v
  let sec_drop_v = sec_dsn_v
end

print dp_unit_v dn_unit_v dp_unit_ma dn_unit_ma
print dp_cell_v dn_cell_v
print sec_dsp_v sec_dsn_v sec_drop_v
print sec_dsp_ma sec_dsn_ma sec_dsp_unit_ma sec_dsn_unit_ma sec_rs_ohm
.endc
.end
