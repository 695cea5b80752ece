# BRUNT

BRUNT is a hard input-protection macro for the photodiode pad of a 1.2 V optical-link receiver on IHP SG13G2. A
2 kV HBM strike on the pad leaves the receiver's gate within 3.0 V of either rail. Every amp of the strike flows as
forward diode current or MOS channel current, because the kit's compact models have no avalanche or snapback.

```
  PAD ──┬──────────── Rs (rppd, 60 ohm) ──┬──── RXIN ──> receiver gate (rx_tia)
        │                                 │
   DP: hv PMOS drain ─> VDD          DSP: lv PMOS drain ─> VDD
   DN: hv NMOS drain <─ VSS          DSN: lv NMOS drain <─ VSS

  VDD ── RE ──┬── DET ──> MSET powers the level detector ──> MSETH sets HOLD (CH, RH to VSS)
              CE            (MD1, MDL, MNS, RP, MFP; trips at 1.5 to 1.8 V)
  HOLD ── MHN ──> TRIG ──> NOR1 ──> INV2 ──> INV3 ──> GATE ──> clamp NMOS
                  RT, CT   TMI ──┘                    RG to VSS, CG from VDD
                                 │
  TM ──┬── RTI (rhigh, 2 Mohm) ──┴── TMI: DSPT, DSNT, CTI
       DPT, DNT: hv primaries into VDD and VSS, RTM pull-down to VSS
```

A strike is steered by a primary diode into one rail, and the rail clamp carries it to the grounded pin. The
clamp's gate coupling and TRIG's lag turn the clamp on at the strike's edge. While the rail edge holds DET below the
rail, MSET powers a level detector, which sets the hold node only if the rail stands above its trip, well above the
1.32 V supply maximum. The hold node then keeps the clamp on for microseconds. A supply ramp or a recovery from a
brown-out within the supply range can therefore never set the hold. The test-mode pin TM holds the clamp gate low
through the first driver stage, and has primaries and secondaries of its own, because a strike can land on it too.

## Ports

| Port | Direction | Function |
|---|---|---|
| PAD | inout | bond pad and photodiode cathode, biased near 0.6 V by the receiver |
| RXIN | output | receiver gate, behind the series resistor |
| VDD | supply | 1.08 to 1.32 V receiver rail, clamped during a strike |
| VSS | ground | receiver ground and clamp source |
| TM | input | test mode, active high, with an internal pull-down |

## Results

Every figure below comes from `signoff run signoff/brunt.toml` in CI on a clean clone of commit b8a25ab: the primaries, the TM
input, the clamp, the timer and the driver drawn and simulated extracted, the secondary stage and the receiver on
schematic. The worst figure is taken over the five locked corners and fast_cold_fastpass. The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives the project's own rows, the main curves, the Verilog-A model and the
limitations.

| Row | Limit | Worst figure | Corner | Status | Low-capacitance option |
|---|---|---|---|---|---|
| hbm_ps_gate, receiver gate from either rail, 2 kV PS | at most 3.0 V | 2.66 V | slow_hot | met | 2.70 V, slow_hot, met |
| hbm_ns_gate, 2 kV NS | at most 3.0 V | 1.03 V | slow | met | 1.03 V, fast_cold_fastpass, met |
| hbm_pd_gate, 2 kV PD | at most 3.0 V | 1.03 V | fast_cold_fastpass | met | 1.03 V, fast_cold_fastpass, met |
| hbm_nd_gate, 2 kV ND | at most 3.0 V | 2.62 V | slow_hot | met | 2.66 V, slow_hot, met |
| hbm_ps_pad, bond pad against the grounded rail, 2 kV PS | at most 4.5 V | 4.24 V | slow_hot | met | 4.14 V, slow_hot, met |
| hbm_ns_pad, 2 kV NS | at most 4.5 V | 2.64 V | slow_hot | met | 2.62 V, slow, met |
| hbm_pd_pad, 2 kV PD | at most 4.5 V | 2.61 V | slow_hot | met | 2.60 V, fast_cold, met |
| hbm_nd_pad, 2 kV ND | at most 4.5 V | 4.26 V | slow_hot | met | 4.17 V, slow_hot, met |
| main_typical, 2 kV PS gate | at most 3.0 V | 2.51 V | typical | met | 2.51 V, typical, met |
| main_corners, 2 kV PS gate | at most 3.0 V | 2.66 V | slow_hot | met | 2.70 V, slow_hot, met |
| ramp_clamp, clamp current in a 10 us ramp to 1.32 V | at most 1 mA | 0.0055 mA | slow | met | 0.0055 mA, slow, met |
| ramp_clamp_mismatch, 20 fixed-seed samples | at most 1 mA | 0.0055 mA | fast_cold | met | not judged again, the same blocks |
| step_gate, clamp gate after a 100 mV step of 1 ns | at most 0.3 V | 0.089 V | slow | met | not judged again, the same blocks |
| hold_time, longest stretch at 100 mA or more, rail driven from 0 V to 2.5 V through 10 ohm | at least 1 us | 3.77 us | slow_hot | met | not judged again, the same blocks |
| testmode_rail, 1.32 V and 85 C | at most 3 uA | 0.13 uA | fast_cold at 85 C | met | 0.11 uA, fast_cold at 85 C, met |
| testmode_pad, 1.32 V and 85 C | at most 20 nA | 7.4 nA | fast at 85 C | met | 9.2 nA, fast at 85 C, met |
| quiescent | at most 200 nA | 0.66 nA | typical | met | 0.56 nA, typical, met |
| tia_stability, phase margin | at least 45 deg | 97.9 deg | typical | met | 80.1 deg, typical, met |
| tia_startup | at most 1 us | 0 us | typical | met | 0 us, every corner, met |
| model_agreement, 2 kV PS pad | at most 10% | 1.87% | fast_cold | met | not run, the model has the hv primaries |
| added_cap, 0.6 V and 1 GHz | at most 300 fF | 2300 fF | typical | unmet, out of reach, in signoff/pending | 726 fF, typical, unmet, out of reach, in signoff/pending |
| noise_ratio, 1 GHz | at most 1.8 | 4.37 | typical | unmet, out of reach, in signoff/pending | 1.96, typical, unmet, in signoff/pending |
| hbm4 gate, 4 kV, four modes (stretch) | at most 3.3 V | 3.11 V (PS) | slow_hot | met, gates nothing | not run |
| added capacitance (stretch) | at most 200 fF | 2300 fF | typical | unmet, gates nothing | 726 fF, typical, unmet, no row |

The secondary stage and the straps between the cells have been drawn since that run, and the rows of
signoff/brunt.toml now run on them, so the table predates them. The datasheet's sections on the secondary stage and
the assembled macro give the strikes and the secondary's drop run since.

added_cap and noise_ratio are out of reach with the specification's hv primaries in this kit's junction model,
after three recorded attempts (doc/attempts). The last column is the low-capacitance option, brunt_primary_esd, a
pin-compatible primary cell of the kit's ESD diodes, from `signoff run signoff/brunt_lowcap.toml` at commit 4cc925a
with our own rows at the specification's limits (datasheet, section on the option). Rows marked "not judged again" do not
pass through the pad's primaries. The primaries are signed off on the kit's card as it reads their
two-finger units, the more pessimistic of two readings; the datasheet gives the other.

BRUNT has no digital logic. The test mode is a static transistor path through the driver's first stage, so the
project has no logic bench, reset test or OpenROAD flow.

![PS strike at 2 kV, typical](doc/img/hbm_ps_typical_2kv.png)

The plot above was written by `make hbm MODE=PS CORNER=typical KV=2` and copied into doc/img.

## Drawn cells

Each drawn cell has a KLayout script in layout/ and an analog configuration in signoff/ with DRC (the kit's deck),
LVS (netgen) and capacitance extraction, and one row on the block alone. Every configuration ends in SIGNOFF PASS,
and the figures below come from `signoff run` of each, on the extracted cell. Sizes, device counts and pictures are
in the datasheet. The primaries, the TM primaries and the clamp are simulated as the schematic's multi-finger
instances: make runs `signoff extract` for Magic's netlist, and `brunt_tools.netlist` merges each unit's fingers
into one instance with its junction areas summed (build/own). `-D own_netlist=""` on `signoff sim` runs Magic's
fingers instead. The option's cell, brunt_primary_esd, is matched by the kit's KLayout LVS deck, which knows the
ESD cells, and simulated as its schematic's units with the wiring capacitance of a C-only Magic extraction
(`brunt_tools.wiring`), since Magic's rules for this kit have no ESD diode. Its forward drop is a row of
signoff/brunt_lowcap.toml.

| Cell | Row of its configuration | Worst figure |
|---|---|---|
| brunt_primary | forward drop at 1.33 A, at most 2.55 V | 2.51 V, slow_hot |
| brunt_primary | PAD junctions without their collector ring or tie ring, none | 0 |
| brunt_primary | worst collector ring to rail resistance, at most 1 ohm | 0.764 ohm |
| brunt_primary_esd (option) | PAD junctions without their collector ring or tie ring, none | 0 |
| brunt_primary_esd (option) | worst collector ring to rail resistance, at most 1 ohm | 0.486 ohm |
| brunt_tmin | forward drop at 1.33 A, at most 3.0 V | 2.78 V, slow_hot |
| brunt_tmin | TM junctions without their collector ring or tie ring, none | 0 |
| brunt_tmin | worst collector ring to rail resistance, at most 1 ohm | 0.696 ohm |
| brunt_clamp | rail at 1.33 A, gate on the rail, at most 1.75 V | 1.60 V, slow_hot |
| brunt_timer | TRIG low after a rail edge, at least 1.0 us | 7.38 us, slow_hot |
| brunt_driver | TRIG to GATE at 90% into the clamp's gates and coupling caps, at most 50 ns | 10.2 ns, slow_hot |
| brunt (assembly) | drawn metal of the ND discharge path, at most 150 mohm | 133.4 mohm |

Every row above is from the clean-clone CI run of commit 6fb0efa. The forward drops, the clamp rail, the timer and
the driver are simulated on the extracted cells; the ring rows and the assembly's row read the drawn GDS and its
drawn metal.

The ring rows come from our own check, `layout/ring_check.py`, because the kit's deck checks only the distance to
a tie. It traces the nets from the labels and requires every PAD or TM junction to sit in its own tie ring and,
outside it, in a ring of the other type tied to the other rail (an n-well ring with ntap at VDD round DN and DNT,
a ptap ring at VSS round the wells of DP and DPT). The same check solves a resistor network of the drawn metal and
cuts of each rail at the kit's typical sheet and cut resistances and prints the worst resistance from any contact
of each ring to its rail's pin shape. The collector rings are strapped on all four sides down to bands on the top
metals at their rails, and read 0.764 ohm at worst, against about 17 ohm when each reached its rail through one
1 um track; the tie rings read up to 0.787 ohm.

`make layout` prints the drawn resistance of each discharge path from the kit's typical sheet and cut resistances,
and writes it beside the GDS for the top cell, which adds it in series with the extracted cells (figures of
`make layout` at commit 6fb0efa, drawn GDS):

| Path | Drawn |
|---|---|
| bond pad to the DP and DN drains | 47.6 and 49.2 mohm |
| DP sources to VDD, DN sources to VSS | 30.3 and 31.0 mohm |
| option: bond pad to the DP and DN units | 78.9 and 93.3 mohm |
| option: DP units to VDD, DN units to VSS | 40.9 and 53.3 mohm |
| clamp, VDD taps to drains and sources to VSS taps | 9.3 and 11.3 mohm |
| secondary, PAD port to the RXIN tap (Rs aside), and the tap through DSP to VDD and DSN to VSS | 2.48, 3.22 and 3.14 ohm |
| assembly straps, the primaries' VDD and VSS headers to the clamp's stripes | 33.0 and 32.6 mohm |
| assembly straps, the TM primaries' VDD and VSS headers to the clamp | 59.0 and 75.1 mohm |
| assembly straps, the secondary's VDD and VSS bars to the clamp, and PAD to Rs | 245, 213 and 311 mohm |
| ND and PS discharge paths, pad port to the clamp and back | 133.4 and 133.0 mohm |

The assembled macro, brunt, places the drawn cells and straps them on the top metals (`layout/brunt.py`, 391 x
408 um). Its configuration, signoff/brunt_assembly.toml, runs the kit's DRC on the whole macro, LVS against
cells/brunt.spice with its metal resistors shorted, and the ND path row in the table above. The datasheet's section
on the assembled macro gives its ports, straps and latch-up distances.

`make layout` also prints the current density of each strap at the strike's peak current. At the 2 kV peak the
pad-path and rail metal carries up to 35 mA/um on TopMetal1 and 30 mA/um on TopMetal2, about
twice the kit's DC rules (15 and 16 mA/um for 11 years at 105 C), and Metal1 drain straps carry up to 30 times
their DC rule (the TM primaries; 28 times in brunt_primary); at 4 kV these double. The DC rules bound nothing
during a strike of 150 ns. The adiabatic limit does ("On-chip ESD protection design by using short-circuited stub
for RF applications", section VI). `make layout` prints, for each cell, the width below which its narrowest
pad-path strap would melt during the decay. The strap heats from 85 C, the hot corner. Its resistivity is the
kit's typical sheet resistance times the layer's thickness, and it rises with temperature by the kit's coefficient
for that layer (3400 to 3800 ppm/K), taken as linear up to aluminium's melting point:

| Strap, drawn width | Melts below at 2 kV | at 4 kV | Drawn over melting width, 2 and 4 kV |
|---|---|---|---|
| brunt_primary, DP and DN drain straps, 0.26 um of Metal1 | 0.036 and 0.039 um | 0.072 and 0.077 um | 7.2 and 3.6 (DP), 6.7 and 3.4 (DN) |
| brunt_tmin, DPT and DNT drain straps, 0.26 um of Metal1 | 0.042 um | 0.084 um | 6.2 and 3.1 |
| brunt_primary_esd (option), DP and DN combs, 3.6 um of Metal2 | 0.49 and 0.66 um | 0.99 and 1.32 um | 7.3 and 3.6 (DP), 5.5 and 2.7 (DN) |
| brunt_clamp, a stripe carrying half the strike, 29.0 um of TopMetal2 | | 0.86 um | 34 at 4 kV |
| brunt_clamp, a column's Metal1 carrying the column alone, 0.3 um | | 0.038 um | 7.9 at 4 kV |

Every drawn strap keeps at least 2.7 times its melting width at 4 kV. With the kit's sheet resistance and the rise
of resistivity with temperature, the widths are 1.7 to 1.9 times those that bulk aluminium at 25 C gives. The
clamp's script prints the 4 kV strike only.

The series resistor (rppd, 10 um wide) carries at most 31 mA at 2 kV (20 secondary instances at the HBM benches'
1.56 mA, NS at slow_hot, `signoff run`, extracted), 3.1 mA/um against the kit's 1.2 mA/um DC rule, and about twice
that at 4 kV.

The layout pictures in the datasheet come from `make images`.

signoff's DRC does not report three rules of the SG13G2 Layout Rules where a cell breaks them, and neither does
the kit's KLayout deck run alone on their tables:

| Rule | What it asks | Held in our cells by |
|---|---|---|
| TM2.bR | 5 um beside a TopMetal2 line wider than 5 um, over a parallel run of more than 50 um | the VSS and VDD bands beneath each pair of primaries, 6 um wide, keep 5 um apart |
| TV2.d | 0.5 um of TopMetal2 round every TopVia2 | the clamp's VDD TopVia2 arrays start at their stripes' west ends, not at the cap plates' |
| LU.b | every part of N+Activ in the p-well within 20 um of a substrate tie | a ptap column beside the timer's MHN, whose fingers reach 21.5 um above the cell's ring |

`make kitrules`, part of `make test`, runs our own check of the three, `brunt_tools/kitrules.py`, on every drawn
cell that a configuration in signoff/ lists, the assembly included. It fails on a broken rule and on a layout that
it cannot read. At commit 9bc7204 it finds the three rules kept in all eight layouts, and `signoff run --only
drc,lvs` passes on every changed cell and on the assembly.

## Known issues

Breaks of the kit's rules or of our own limits that `signoff` does not show are listed here, each under its item
name (CONFIG:drc:CELL/RULE for a kit rule) and with its figure. Figures that signoff judges and does not meet stay
in signoff/pending. None is listed now.

## Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the project, and each must make a check fail
that passes without it:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/clamp_gate_via.patch | the clamp's gate straps lose their via to the gate spine | LVS, signoff/brunt_clamp.toml |
| tests/faults/secondary_dsn_gate.patch | DSN's gate label copied from DSP, so it reads VDD | LVS, signoff/brunt_secondary.toml |
| tests/faults/secondary_dsp_length.patch | DSP drawn at the kit's minimum length, as DSN is | testmode_pad, signoff/brunt.toml |
| tests/faults/primary_rails_swapped.patch | the top netlist names the primary cell's rail ports in the wrong order | model_agreement, signoff/brunt.toml |
| tests/faults/primary_dn_collector.patch | the line that draws DN's collector ring is lost | collector_rings, signoff/brunt_primary.toml |
| tests/faults/primary_esd_dn_collector.patch | the option's cell loses DN's collector ring | collector_rings, signoff/brunt_primary_esd.toml |
| tests/faults/secondary_dsn_collector.patch | the line that draws DSN's collector ring is lost | collector_rings, signoff/brunt_secondary.toml |

The secondary is simulated as drawn, so a slip in its schematic reaches LVS only, and the pad leakage row
watches the drawn cell: DSP at 0.13 um leaks 10 uA from the pad at fast and 85 C (`signoff sim`, testmode).

The fourth one moves the model's figure. The model is fitted from correctly wired blocks, so its pad peak parts from
the transistors', which now return DP's current straight to VSS (at slow_hot 4.25 V against 2.69 V, an error of
58%, `signoff run signoff/brunt.toml`, faults, drawn cells extracted). The last three leave every DRC and LVS
check clean, because a ring is only a wire to LVS; our ring check finds all 60 DN drains without their collector,
in the option's cell all six DN units, and in the secondary all 20 DSN drains.

## Setting up and running the tests

BRUNT needs ngspice, xschem, KLayout, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's
sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. Two commands set everything up and run
the tests:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the netlists from the xschem schematics, the layouts from their scripts and the Verilog-A model
with OpenVAF, runs the tests of the waveform measurements, the model fits and the TLP averaging, runs `signoff run`
on every configuration in `signoff/`, and prints `signoff/pending`. Between the tests and signoff it checks three
of the kit's layout rules on every layout (`make kitrules`). CI runs the same through `.ci/run`, which also
runs `make blocks`.

On a clean clone of commit 3a2ce1f with an empty HOME, `/usr/bin/time bash .ci/run` took 20.0 minutes of wall
time and 66.2 CPU-minutes of user time on 8 cores, against the 120 CPU-minutes that a machine with 2 cores can give
CI. That commit had the low-capacitance option's two configurations and not yet the drawn secondary and assembly. The longest single step is the kit's DRC of brunt_clamp, 346 s on one thread. The assembly's configuration,
added since, takes 10.2 to 11.5 CPU-minutes more in three runs (`/usr/bin/time signoff run
signoff/brunt_assembly.toml -j 2`, 8:41 to 9:37 of wall time), most of it the kit's DRC of the whole macro on one
thread (564 s of user time in a run of the DRC alone).

| Command | What it does |
|---|---|
| `make hbm MODE=ND CORNER=slow KV=2` | one strike, prints its figures and writes a PNG of pad, rail and gate voltage and clamp current, with signoff's output in a log beside it in build/hbm |
| `make noise` | the noise bench at typical |
| `make testmode` | the test-mode leakage bench at fast, 1.32 V and 85 C |
| `make hbm ... PRIMARY=lowcap`, `make noise PRIMARY=lowcap`, `make testmode PRIMARY=lowcap` | the same on the low-capacitance option (signoff/brunt_lowcap.toml); PRIMARY=hv is the default, and any other name is refused before anything is built |
| `make layout` | the GDS of every drawn cell and of the assembled macro in build/gds, with the drawn path resistance, the straps' current density and the latch-up distances |
| `make images` | the layout pictures in doc/img |
| `make kitrules` | TM2.bR, TV2.d and LU.b on every drawn cell and the assembly, which signoff's DRC does not report |
| `make blocks` | the secondary's forward drop and the receiver bandwidth bench |
| `make overdrive` | the clamp under a rail held at 2.5 V through 10 ohm for 12 us, then back to the supply, at typical, slow_hot and fast |
| `make supply` | power-up ramps from 0.1 to 10 us and recovery edges from 50 ns to 5 us after a brown-out, through 0.5 ohm, at every corner; the clamp's peak, its time at 100 mA or more and the lowest rail, in build/supply/table.md |
| `make crossings` | each block's bench at the crossing corners of the specification's ranges, outside CI |
| `make netlists` | the leaf-cell netlists from cells/*.sch |
| `make model` | the Verilog-A model, build/model/brunt.osdi |
| `make sweep` | 0.5 to 8 kV in the four modes on the model, fitted at typical, slow_hot and fast, and doc/img/model_sweep.png |
| `make plots` | the datasheet's curves in doc/img: pad capacitance against bias, noise against frequency, the worst strikes and the clamp's TLP |
| `make tlp DEV=clamp WINDOW=early` | 100 ns TLP pulses from 50 ohm into the clamp, the primary or a 10 ohm load, prints the I-V averaged over the early or late window and writes a PNG (CORNER=typical by default) |

`signoff sim` lists every row whose figure a bench prints, whatever kV the row names, so a 2 kV strike also lists
the 4 kV stretch rows, judged on its 2 kV figures. `make hbm` therefore prints only its own figures of the strike
and leaves signoff's row verdicts in the log.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the top cell brunt.spice, and primary_hv.spice and primary_esd.spice, which pick its primaries for a configuration |
| layout/ | one KLayout script a drawn cell, the assembly's script brunt.py, and the code they share |
| model/ | the Verilog-A model |
| benches/ | one ngspice deck a bench, and in benches/model/ the block decks that the model is fitted from |
| brunt_tools/ | waveform measurements, the model's fits and benches, `make hbm`, `make tlp`, `make sweep` and `make plots` |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners and the script of `make crossings` |
| doc/ | datasheet, design review, design notes and pictures |
| tests/ | tests of the measurements, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
