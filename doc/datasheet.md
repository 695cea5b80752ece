# BRUNT datasheet

BRUNT is a hard input-protection macro for the photodiode pad of a 1.2 V optical-link receiver on IHP SG13G2. A
2 kV HBM strike on the pad, in any of the PS, NS, PD and ND modes, leaves the receiver's input gate within 3.0 V of
either rail and the pad below 4.5 V. Every amp of a strike flows as forward diode current or MOS channel current,
so no junction is taken into breakdown. The kit's compact models have no avalanche or snapback, and a design that
relied on either could not be simulated truthfully.

The macro is built from five blocks:

- primary dual diodes from the drains of gate-tied-off sg13_hv PMOS (DP, pad to VDD) and NMOS (DN, VSS to pad);
- a 60 ohm rppd series resistor (Rs) with secondary sg13_lv diodes (DSP, DSN) at the receiver gate;
- an RC-triggered timer of rhigh and cap_cmim (edge detector, level detector, hold node and trip);
- a three-stage sg13_hv driver whose first stage is a NOR with the test-mode input;
- a fingered sg13_hv rail clamp NMOS of 15000 um.

The test-mode pin TM has its own primaries, secondaries and a pull-down, because a strike can land on it too.

## Ports

| Port | Direction | Function | Normal level |
|---|---|---|---|
| PAD | inout | bond pad and photodiode cathode | 0.6 V, set by the receiver |
| RXIN | output | receiver gate, behind Rs | follows PAD |
| VDD | supply | receiver rail, clamped during a strike | 1.08 to 1.32 V |
| VSS | ground | receiver ground and clamp source | 0 V |
| TM | input | test mode, active high, internal 1 Mohm pull-down | 0 V, or VDD in test mode |

The macro works from -20 to 85 C and has no trim.

## Operation

**Normal operation.** With the part powered and TM low, the driver holds the clamp gate at VSS and the macro draws
0.66 nA from the rail at typical. The hold node is set only while the rail stands above the level detector's trip,
about 1.5 to 1.8 V across the corners, so no supply ramp or edge within 1.08 to 1.32 V sets it. The clamp passes at
most 0.0055 mA during a 10 us power-up. A 100 mV supply step of 1 ns lifts the clamp gate by at most 0.089 V. The
primaries stay reverse biased with the pad at 0.6 V and load it with about 2.3 pF (see the limitations). The supply
requirement below states how fast the supply may rise.

**During a strike.** A strike on the pad is steered by a primary into a rail. In PS and ND mode it goes through the
rail clamp to the grounded pin. In NS and PD mode it goes straight into the grounded rail through DN or DP. The
clamp's gate coupling and TRIG's lag (RT, CT, about 0.15 us) turn the clamp on at once: it carries half the strike
current about 1.9 ns after the zap edge starts. The edge detector (RE, CE, about 0.9 us) meanwhile powers the level
detector. Where the clamped rail stands above the trip, as at 4 kV, the detector sets the hold node at once. Where
it does not, the first pulse ends after 0.1 to 0.4 us and RG lets the clamp gate down over about 0.4 us, so that
most of the strike has passed before the rail climbs back. Where the strike's tail still lifts the rail to the
trip, the detector sets the hold node then, and otherwise the strike is spent first. The hold node (RH, CH) keeps
the clamp on for microseconds, far longer than the 150 ns decay of an HBM strike. At 2 kV the rail peaks at 1.86 V
and the receiver gate stays below 2.66 V (slow_hot), and below 2.75 V with slow transistors, fast passives and
-20 C, where the trip is highest.

**Test mode.** With TM high the NOR stage holds the clamp gate low, so that a tester can screen the pin and rail
leakage for ESD damage. At 1.32 V and 85 C, at the five locked corners, the macro draws at most 0.13 uA from the
rail and the pad leaks at most 7.4 nA at 0.6 V. TM reaches the NOR through RTI and CTI with a time constant of about
4.5 us. TM is pulled down by RTM, so an unpowered part, or one whose TM floats, is protected. The HBM benches leave
TM floating.

The pad screen reads the net of leakages of both signs. At fast, 1.32 V and 85 C (`make testmode`), DP feeds
28.5 nA and DSP 1.2 nA into the pad, while DN and DSN draw 11.9 and 10.4 nA out of it: 52 nA gross for a net of
7.4 nA into the pad. A damaged junction on the VSS side (DN, DSN) must therefore leak more than about 27 nA extra
before the pad reads above 20 nA, and one on the VDD side (DP, DSP) more than about 13 nA. The screen catches a
large leak on either side but cannot tell a small one from the spread of healthy parts. The bench prints each
part's current (dp_na, dn_na, dsp_na, dsn_na, signed as current out of the pad) and their gross sum.

**Sustained overvoltage.** A supply held above 1.32 V by a source stiff enough to pass the clamp's current is
treated as a strike that does not end. With the rail driven from 0 V to 2.5 V through 10 ohm, the first pulse ends
and the clamp current falls below 100 mA before the level detector sets the hold, and the hold_time figure is the
stretch that follows. The clamp then releases after each hold, the rail rises to the level detector's trip and the
clamp holds again, so the rail stays near 1 V but for a short rise at each release. When the drive returns to the
supply, the clamp lets go (`make overdrive`; figures in the design notes).

## Supply requirement

The supply must rise from 0 V to its level in 1 us or more, both at power-up and when it recovers from a dip,
through at most 0.5 ohm. Within that requirement the clamp passes at most 1 mA at every corner and at every
crossing that the ranges allow, and the hold is never set.

| Edge from 0 V to the supply, 0.5 ohm and the bond | Clamp current | Time at 100 mA or more | Hold |
|---|---|---|---|
| 1 us or slower, power-up or recovery | at most 0.084 mA (fast, 1.32 V); 0.41 mA with fast transistors, slow passives and 85 C | none | not set |
| 0.5 us | 0.18 to 2.26 mA (slow_hot to fast), except at slow and fast_cold: 320 and 452 mA | at slow and fast_cold 0.26 and 0.41 us | not set |
| 0.1 us power-up, 50 ns recovery | 312 to 452 mA (slow_hot to fast_cold) | 0.22 to 0.52 us a edge | not set |

A faster edge lets the trigger's TRIG node lag the rail, and the driver turns the clamp on for a first pulse of a
few hundred nanoseconds. The rail sags to about 1.0 V during that pulse and returns to the supply when it ends.
The hold, which keeps the clamp on for microseconds, is set only when the rail stands above the level detector's
trip of about 1.5 to 1.8 V once the first pulse ends, which no supply within 1.08 to 1.32 V does. A supply that
comes back faster than 1 us therefore costs a short pulse of current at every such edge, and no more. A stiffer
supply than 0.5 ohm passes more current during the pulse.

The figures come from `make supply` (drawn cells extracted, 1.32 V) and from the row supply_edge_clamp (at
1.32 V), and the crossing's from `signoff sim crossings/brunt.toml supply_edge --at vdd=1.32` at the ten
crossings. At fast_cold, the corner with the slowest TRIG, a 0.8 us ramp keeps the clamp at 0.13 mA and a 0.7 us
ramp fires the first pulse, and at fast a 0.6 us edge passes 0.84 mA (`signoff sim signoff/brunt.toml supply_edge
--corner fast_cold,fast --at ramp=0.6u,0.7u,0.8u --at edge=0.6u`). With fast transistors, slow passives and 85 C a
0.9 us ramp passes 5.5 mA and a 0.8 us ramp fires the first pulse (`signoff sim crossings/brunt.toml supply_edge
--corner x_fast_hot_low_slowpass --at vdd=1.32 --at ramp=0.8u,0.9u --at edge=0.8u`). The stated 1 us therefore
leaves about 20% of margin at the locked corners and 10% at that crossing. The clamp gate's slow release, which
keeps the receiver gate within its row at every crossing, costs that margin: with the faster release the crossing
passed 0.064 mA at 1 us.

## Results

Every figure of the tables below comes from `signoff run signoff/brunt.toml`, as CI runs it on this commit. The
primaries, the TM input, the clamp, the timer and the driver are drawn and simulated as extracted netlists
(capacitance only) with their drawn path resistance added in the top cell. The secondary stage and the receiver are
simulated on schematic. The pad's figure is taken at the bond pad against the die node of the grounded rail.
Besides the five locked corners the configuration runs every row at a sixth, fast transistors with fast passives
at -20 C (fast_cold_fastpass), where the hold once missed its row.

| Row | Limit | Worst figure | Corner | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| hbm gate, 2 kV, four modes | 3.0 V | 2.66 V (PS) | slow_hot | extracted | met | signoff run |
| hbm pad peak, 2 kV, four modes | 4.5 V | 4.26 V (ND) | slow_hot | extracted | met | signoff run |
| main_typical, 2 kV PS gate | 3.0 V | 2.51 V | typical | extracted | met | signoff run |
| main_corners, 2 kV PS gate | 3.0 V | 2.66 V | slow_hot | extracted | met | signoff run |
| added_cap, 0.6 V and 1 GHz | 300 fF | 2300 fF | typical | extracted | missed, out of reach after three attempts | signoff run |
| ramp_clamp, 10 us ramp to 1.32 V | 1 mA | 0.0055 mA | slow | extracted | met | signoff run |
| ramp_clamp_mismatch, 20 samples | 1 mA | 0.0055 mA | fast_cold | extracted | met | signoff run |
| step_gate, 100 mV step of 1 ns | 0.3 V | 0.089 V | slow | extracted | met | signoff run |
| hold_time, longest stretch at 100 mA or more, rail driven from 0 V to 2.5 V through 10 ohm | 1 us | 3.77 us | slow_hot | extracted | met | signoff run |
| noise_ratio, 1 GHz | 1.8 | 4.37 | typical | extracted | missed, out of reach after three attempts | signoff run |
| testmode_rail, 1.32 V, 85 C | 3 uA | 0.13 uA | fast_cold at 85 C | extracted | met | signoff run |
| testmode_pad, 1.32 V, 85 C | 20 nA | 7.4 nA | fast | extracted | met | signoff run |
| quiescent | 200 nA | 0.66 nA | typical | extracted | met | signoff run |
| tia_stability | 45 deg | 97.9 deg | typical | extracted | met | signoff run |
| tia_startup | 1 us | 0 us | all | extracted | met | signoff run |
| model_agreement, 2 kV PS pad | 10% | 1.87% | fast_cold | model against extracted | met | signoff run |
| 4 kV gate (stretch) | 3.3 V | 3.11 V (PS) | slow_hot | extracted | met, gates nothing | signoff run |
| added capacitance (stretch) | 200 fF | 2300 fF | typical | extracted | missed, gates nothing | signoff run |

The pad rows leave 0.24 V of margin and the gate rows 0.34 V. At 4 kV the pad reaches 6.4 V, so a primary junction
and its hv oxide then see more than the 5 V that we allow, although the gate stays within the 3.3 V stretch limit.

**Two readings of the primaries.** Each primary unit is drawn as one hv PCell of two fingers round a shared drain.
The kit's card gives that ng = 2 instance more bulk resistance than the two single fingers that Magic extracts,
about 0.3 V more drop at a unit's share of 1.33 A, and we do not know which reading the silicon follows. Every
figure above is on the pessimistic ng = 2 reading, for which the primaries were sized. On Magic's reading the
2 kV pad peaks at slow_hot are 3.93 V (PS) and 4.00 V (ND) instead of 4.23 and 4.26 V, the gates move by less
than 10 mV, and the TM junction peaks are 4.20 and 4.18 V instead of 4.56 and 4.46 V (`signoff sim -D
own_netlist="" signoff/brunt.toml ... --corner slow_hot --at kv=2`). The pad capacitance is the same on both
readings, because the junction areas are.

The project adds its own rows for strikes on TM, with the pad floating, at every corner, a mismatch run of the
hold, two rows of the supply requirement, and two rows for the 2 kV gate with slow transistors, fast passives and
-20 C, a crossing that the specification's ranges allow and no locked corner runs, where the level detector trips
highest:

| Row | Limit | Worst figure | Corner | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| hold_time_mismatch, the hold_time measure, 8 samples at slow_hot and fast_cold_fastpass | 1.3 us | 3.72 us | slow_hot | extracted | met | signoff run |
| tm_ps_gate, TMI from either rail | 3.0 V | 1.66 V | slow_hot | extracted | met | signoff run |
| tm_ps_junction | 5.0 V | 4.57 V | slow_hot | extracted | met | signoff run |
| tm_nd_gate, TMI from either rail | 3.0 V | 2.07 V | slow_hot | extracted | met | signoff run |
| tm_nd_junction | 5.0 V | 4.47 V | slow_hot | extracted | met | signoff run |
| supply_edge_clamp, 1 us power-up and 1 us recovery at 1.32 V | 1 mA | 0.084 mA | fast | extracted | met | signoff run |
| supply_edge_no_hold, time at 100 mA or more after a 0.1 us power-up or 50 ns recovery at 1.32 V | 1 us | 0.52 us | fast_cold | extracted | met | signoff run |
| hbm_ps_gate_slow_cold_fastpass, 2 kV PS gate, slow transistors, fast passives, -20 C | 3.0 V | 2.75 V | slow_hot at -20 C | extracted | met | signoff run |
| hbm_nd_gate_slow_cold_fastpass, 2 kV ND gate, slow transistors, fast passives, -20 C | 3.0 V | 2.69 V | slow_hot at -20 C | extracted | met | signoff run |

The mismatch row keeps 1.3 us, 30% over the specification's 1 us, in every sample. At typical, slow and fast_cold
the hold outlasts the bench's 5 us record.

## Curves

The worst strikes at 2 kV are PS for the gate and ND for the pad, both at slow_hot (`make plots`, which runs
`make hbm`; drawn cells extracted):

| PS, slow_hot: gate 2.66 V, pad 4.24 V | ND, slow_hot: gate 2.62 V, pad 4.26 V |
|---|---|
| ![](img/hbm_ps_slow_hot_2kv.png) | ![](img/hbm_nd_slow_hot_2kv.png) |

The clamp with its trigger under 100 ns TLP pulses at typical, averaged from 5 to 15 ns (early) and from 70 to
90 ns (late) after the pulse reaches it (`make plots`, which runs `make tlp DEV=clamp WINDOW=early`). The clamp
holds the rail at 1.31 V at 1 A and 1.63 V at 2 A in both windows, with 0.30 ohm of slope. The windows differ only
below 0.3 A, where the early window still sees the gate rising. The primary DP drops 2.04 V at 1 A and 3.14 V at
2 A on the ng = 2 reading (late window, `make tlp DEV=primary WINDOW=late`).

![TLP of the clamp](img/tlp_clamp.png)

The pad capacitance at 1 GHz against the pad's bias, with and without the macro, at typical (`make plots`). The
receiver's own loop is active only within about 50 mV of its 0.6 V operating point, where the receiver alone shows
a negative capacitance of -309 fF. The row's figure at 0.6 V is therefore 2300 fF (`signoff run`), while the macro
adds 2.22 and 2.19 pF at 0 and 1.2 V. The curve was plotted before the collector rings were strapped, which added
about 5 fF at 0.6 V, and was not plotted again.

![Pad capacitance against bias](img/pad_cap_bias.png)

Most of the added figure is the primaries, but not all of it. The receiver's input is inductive at 1 GHz, and Rs in
front of it changes how it reads at the pad. The bench `cap_split`, which no row judges, loads four pads at 0.6 V
and 1 GHz with the method of the added_cap row (`signoff sim signoff/brunt.toml cap_split --corner typical`, drawn
cells extracted, secondary stage and receiver schematic):

| Pad loaded with | Pad capacitance | Added against the receiver alone |
|---|---|---|
| the receiver alone | -309 fF | |
| the whole macro and the receiver | 1992 fF | 2300 fF |
| the macro without its primaries (Rs, the secondary diodes and their rail straps) and the receiver | -170 fF | 139 fF |
| Rs alone in front of the receiver | -180 fF | 129 fF |

The primaries with their pad bus therefore add 2162 fF and the secondary diodes 10 fF, while 129 fF is the
receiver's own input read through the 60 ohm of Rs. The primaries sit in parallel with the rest at the pad, so
their part is exactly the difference of the second and third rows. With this Rs and secondary stage, 139 fF stay whatever
the primaries are, which leaves them 161 fF of the specification's 300 fF.

The receiver's input-referred noise current density against frequency, with and without the macro, at typical
(`make plots`). At 1 GHz it is 47.0 against 10.8 pA/rtHz, a ratio of 4.37 (`signoff sim signoff/brunt.toml noise
--corner typical`). The ratio is 1.58 at 100 MHz and
passes the 1.8 limit near 130 MHz.

![Noise against frequency](img/noise_freq.png)

## Verilog-A model

model/brunt.va is a behavioural model of the whole macro with the ports of the transistor macro, built with
OpenVAF and loaded into ngspice as an OSDI device. It is continuous-time throughout: the timer's states are RC
nodes and its trip is a smooth step, so it needs none of the operators that OpenVAF cannot run.

| Part | Equations | Fitted from |
|---|---|---|
| DP, DN, DSP, DSN, clamp drain junction | ideal diode with ideality n, high injection above ikf and series resistance, plus drawn metal | DC sweeps of brunt_primary, brunt_secondary and brunt_clamp |
| reverse leakage | saturation current isr of each diode | DC point at mid-supply |
| pad and rail capacitance | depletion charge cj0, vj and m | AC of brunt_primary (1 GHz) and of the macro's rail (10 MHz) |
| Rs | linear resistor | DC sweep of brunt_secondary |
| clamp channel | smooth square law with mobility and velocity saturation | DC grid of brunt_clamp, gate and drain 0.4 to 3 V |
| edge detector, hold node, trip | first-order RC states, the set and MHN as smooth square laws | transient of brunt_timer after a strike and on a ramp |
| level detector | a smooth step at the trip on the set of the hold node | rail steps of brunt_timer from 1.2 to 2.4 V by 50 mV |
| driver and clamp gate | smooth NOR threshold, first-order drive, first-order release and drain coupling | transient of timer, driver and clamp under a 1.3 A strike, and of the driver letting the gate down |
| TM input | RTM pull-down and the RTI, CTI lag | transient of brunt_tmin |

The bench `model` (a command of `signoff/brunt.toml`) fits every parameter with numpy and scipy from these block
runs at the corner being judged, writes the model card, and runs the 2 kV PS strike once on the model and once on
the transistors. Each stage of the timer is fitted on the recorded waveforms of its own inputs. Nothing is cached
between corners or runs.

| Corner | Pad, model | Pad, transistors | Error | Gate, model | Gate, transistors |
|---|---|---|---|---|---|
| typical | 3.93 V | 3.98 V | 1.27% | 2.46 V | 2.51 V |
| slow | 4.12 V | 4.12 V | 0.07% | 2.53 V | 2.60 V |
| fast | 3.83 V | 3.89 V | 1.51% | 2.40 V | 2.40 V |
| slow_hot | 4.25 V | 4.24 V | 0.30% | 2.60 V | 2.63 V |
| fast_cold | 3.67 V | 3.74 V | 1.87% | 2.32 V | 2.38 V |
| fast_cold_fastpass | 3.66 V | 3.73 V | 1.82% | 2.34 V | 2.38 V |

All figures of this table come from `signoff sim signoff/brunt.toml model -j 4` (2 kV PS, drawn cells extracted), which
runs every corner. The bench's strike record is shorter than the HBM rows', so its transistor gate ends before the
clamp's first pulse lets go and reads below the hbm_ps row at slow_hot (2.63 against 2.66 V). TRIG's pull-up time
is fitted on the timer's supply ramp, where the hold node stays low, and MHN's slew on the strike. The `make sweep`
figures below were made before the level detector and were not run again.

`make sweep` refits the model at typical, slow_hot and fast and runs 0.5 to 8 kV in the four modes. No point failed
to converge. The gate crosses 3.0 V between 4 and 5 kV in PS and ND (3 and 4 kV at slow_hot), and the pad crosses
4.5 V between 2 and 3 kV in PS and ND and between 4 and 5 kV in NS and PD. NS and PD keep the gate near 1 V,
because the secondaries then conduct into the grounded rail.

| Mode | Gate at 2 kV | Pad at 2 kV | Gate at 4 kV | Pad at 4 kV | Gate at 8 kV | Pad at 8 kV |
|---|---|---|---|---|---|---|
| PS | 2.66 V | 4.25 V | 3.15 V | 6.44 V | 4.00 V | 10.57 V |
| NS | 0.89 V | 2.61 V | 0.95 V | 4.20 V | 1.03 V | 7.33 V |
| PD | 0.97 V | 2.63 V | 1.04 V | 4.35 V | 1.13 V | 7.71 V |
| ND | 2.62 V | 4.23 V | 3.06 V | 6.31 V | 3.90 V | 10.19 V |

The table is the slow_hot part of `make sweep`, the worst of the three corners. Against the transistors at
slow_hot the model gives the 2 kV PS pad within 0.6% and the ND pad within 0.6%, and the 4 kV PS gate 0.05 V high.

![HBM sweep on the model](img/model_sweep.png)

## Layout

| Cell | Size | Extracted devices | Simulated as |
|---|---|---|---|
| brunt_primary | 176 x 158 um | 248 hv fingers of 20 um | 124 units of two fingers (ng = 2) |
| brunt_tmin | 179 x 197 um | 222 hv fingers, 2 rhigh, 1 cap_cmim | 110 units of two fingers and the rest as extracted |
| brunt_clamp | 118 x 243 um | 750 hv fingers of 20 um, 18 cap_cmim | 75 units of ten fingers (ng = 10) and the caps |
| brunt_timer | 170 x 59 um | 12 hv fingers, 4 rhigh, 3 cap_cmim | as extracted |
| brunt_driver | 50 x 36 um | 35 hv fingers, 1 rppd | as extracted |
| brunt_secondary | 45 x 25 um | 40 lv fingers, 1 rppd | as extracted |

The primaries, the TM primaries and the clamp are simulated as the schematic's multi-finger instances, which make
builds from Magic's extraction (`brunt_tools.netlist`) with each junction area summed, and the wiring capacitance
kept. For the clamp the two readings give the same figures within 0.3%. The primaries and the TM primaries sit in
double rings: their own tie ring inside, and outside it an n-well ring with ntap at VDD round DN and DNT, or a ptap
ring at VSS round the wells of DP and DPT, which collects the minority carriers that a junction pushed beyond a
rail injects. The secondary diodes sit in the same double rings, an n-well ring with ntap at VDD round DSN and a ptap
ring at VSS round DSP's well. Our own check, `layout/ring_check.py`, traces the nets from the labels and fails a
cell where a PAD, TM or RXIN junction lacks either ring (row collector_rings of each cell's configuration).

Each collector ring is strapped along its whole length, on Metal1 and Metal2 beside the pad header and on Metal1 to
Metal5 over its other sides, and a block below it drops to a TopMetal1 and TopMetal2 band that joins its rail's
header beneath the pair. The ring check also solves a resistor network of the drawn metal and cuts of each rail
(0.5 um pixels, the kit's typical sheet and cut resistances) and prints the worst resistance from any contact of
each ring to its rail's pin shape:

| Ring | Worst to its rail | Row |
|---|---|---|
| DN collector (n-well and ntap, VDD), DP collector (ptap, VSS) | 0.764 and 0.763 ohm | collector_ring_ohm, at most 1 ohm |
| DNT collector, DPT collector | 0.688 and 0.696 ohm | collector_ring_ohm, at most 1 ohm |
| DN and DP tie rings | 0.787 and 0.716 ohm | printed |
| DNT and DPT tie rings | 0.754 and 0.682 ohm | printed |
| DSN collector, DSP collector | 0.478 and 0.437 ohm | collector_ring_ohm, at most 1 ohm |
| DSN and DSP tie rings | 0.517 and 0.416 ohm | printed |

The figures come from `signoff sim` of the rings bench of `signoff/brunt_primary.toml` and
`signoff/brunt_tmin.toml` at commit 9bc7204, and from `signoff run` of `signoff/brunt_secondary.toml`. 10 mA injected at
the worst point of a ring lifts it by at most about 8 mV. 0.25 um pixels read the
collector rings 2% higher. The straps add about 5 fF to the pad (`cap` at typical, 2295.1 to 2300.5 fF).

The narrowest strap of each pad path is checked against melting during the HBM decay. `make layout` prints the
width below which it would melt, heated adiabatically from 85 C, with the kit's sheet resistance and thickness of
its layer and the rise of resistivity with temperature by the kit's coefficient of that layer:

| Strap | Drawn | Melts below at 2 and 4 kV | Drawn over melting width at 4 kV |
|---|---|---|---|
| brunt_primary drain straps (Metal1), DP and DN | 0.26 um | 0.036 and 0.072 um, 0.039 and 0.077 um | 3.6 and 3.4 |
| brunt_tmin drain straps (Metal1), DPT and DNT | 0.26 um | 0.042 and 0.084 um | 3.1 |
| brunt_clamp stripe (TopMetal2), half the strike | 29.0 um | 0.86 um at 4 kV | 34 |
| brunt_clamp column (Metal1), the column's current alone | 0.3 um | 0.038 um at 4 kV | 7.9 |
| brunt_primary_esd combs (Metal2), DP and DN | 3.6 um | 0.49 and 0.99 um, 0.66 and 1.32 um | 3.6 and 2.7 |

| brunt_primary | brunt_tmin | brunt_clamp | brunt_timer | brunt_driver | brunt_secondary |
|---|---|---|---|---|---|
| ![](img/brunt_primary_layout.png) | ![](img/brunt_tmin_layout.png) | ![](img/brunt_clamp_layout.png) | ![](img/brunt_timer_layout.png) | ![](img/brunt_driver_layout.png) | ![](img/brunt_secondary_layout.png) |

The clamp's top metals would cover its whole array, so its picture leaves them out, with the cuts, and outlines
Metal5 and the caps. The whole cell at the left shows the rows of fingers, the caps over them and the ties between
the rows. The zoom at the right is the south-west corner marked on it, with the guard ring, the gate spine and the
Via1 of a row's gate strap, a substrate tie and the first fingers.

### Secondary stage

brunt_secondary holds DSP on the left and DSN on the right, 20 single-finger units each in four rows of five, every
unit its own device. Each side sits in its tie ring and collector ring, and each ring is strapped on Metal1 to Metal5
all round. A VDD bar of both top metals runs over the rings' top sides and a VSS bar over their bottom sides, so
that DSP's tie ring and DSN's collector drop into VDD and DSN's tie ring and DSP's collector into VSS. The bars are
the rail ports, where the assembly's straps land. Rs lies above the bars, its PAD head under a 4 by 4 um stack to the
PAD port on TopMetal2, and its RXIN head on a Metal2 trunk that runs down between the two sides to the RXIN port at
the cell's foot. The receiver's gate therefore takes RXIN where the two sides' buses meet the trunk.

The layout script prints the drawn resistance from that tap, which Magic's capacitance-only netlist leaves out:

| Path | Drawn | Top-cell parameter |
|---|---|---|
| PAD port to the RXIN tap, through Rs's heads and the trunk (Rs aside) | 2.48 ohm | rsec_pad |
| RXIN tap through DSP's drains and sources to VDD | 3.22 ohm | rsec_dsp |
| RXIN tap through DSN's drains and sources to VSS | 3.14 ohm | rsec_dsn |

Half of each branch is the one contact on either side of each 0.5 um unit. At the secondary's 31 mA peak of a 2 kV
strike Rs carries 3.1 mA/um, 2.6 times rppd's DC rule of 1.2 mA/um, and twice that at 4 kV. The narrowest strap,
a 0.26 um drain strap of Metal1 at 1.55 mA, would melt only below 0.008 um (0.017 um at 4 kV). The top cell puts rsec_pad ahead of the cell's PAD port and each branch ahead of
its rail strap (section on the assembled macro).

The cell's own configuration, `signoff/brunt_secondary.toml`, judges the rings and the forward drop on the extracted
cell, with the pad at its 4.5 V limit and the rail at the 1.9 V clamp budget:

| Corner | DSP | DSN | Current | Row secondary_drop, at most 1.0 V |
|---|---|---|---|---|
| typical | 1.008 V | 0.984 V | 26.5 mA | missed |
| slow | 1.024 V | 1.022 V | 24.2 mA | missed |
| fast | 0.955 V | 0.919 V | 30.0 mA | met |
| slow_hot | 0.955 V | 0.921 V | 30.0 mA | met |
| fast_cold | 1.024 V | 1.020 V | 24.2 mA | missed |

The drawn cell reads the same as the schematic. The budget's estimate of the lv junction was 0.94 V at 27 C and
0.99 V at -20 C, and the kit's model gives about 30 mV more. The drop falls only with the logarithm of the unit
count: 40 units a side give 1.009 V and 60 give 1.000 V at slow. The row is pending (signoff/pending), while the
gate rows that the budget serves hold.

### Assembled macro

The top cell brunt places the drawn cells and straps them on the top metals (`layout/brunt.py`, 391 x 408 um,
0.159 mm2). The pad side is north. brunt_primary, mirrored so that its VSS header is on the west, sits over
brunt_clamp, and its two rail headers run on down either side of the clamp: VDD into the clamp's VDD stripe ends
on both top metals, VSS over the clamp's west spine, which joins its VSS stripes. The clamp's VDD and VSS stripe
ends interleave at its east edge, so one strap there could not reach both rails; the VSS current leaves through
the spine instead. brunt_tmin sits west of the primary, brunt_secondary in the channel between them near the pad,
and the driver and timer beneath tmin, beside the clamp's gate spine.

![](img/brunt_layout.png)

| Port | Metal | x, y of the pin's centre | At |
|---|---|---|---|
| PAD | TopMetal2 | 301.8, 403.5 um | top end of the primary's pad header |
| TM | TopMetal2 | 90.2, 400.5 um | top end of tmin's TM header |
| RXIN | TopMetal2 | 182.0, 405.5 um | north edge, beside the secondary |
| VDD | TopMetal2 | 367.9, 121.8 um | VDD column at the clamp's middle VDD stripe |
| VSS | TopMetal2 | 247.0, 232.0 um | clamp's west spine, where the secondary's VSS strap lands |

The receiver's rails tap the VDD and VSS ports, on the clamp's bars, as the top cell's netlist has them. Each strap
is drawn and computed from the kit's typical sheet and cut values (`make layout` at commit 9bc7204); extraction
keeps capacitance only, so `build/gds/brunt_metal.sp` gives them to the top cell:

| Strap | Drawn | Most loaded part at the 2 kV peak |
|---|---|---|
| rstrap_vdd, primary's VDD header to the clamp's VDD stripes | 33.0 mohm | 31.9 mA/um on TopMetal2 |
| rstrap_vss, primary's VSS header to the clamp's VSS stripes | 32.6 mohm | 38.3 mA/um on TopMetal2 where tmin's band crosses |
| rstrap_tmd, tmin's VDD header to the clamp | 59.0 mohm | 46 mA/um on TopMetal1 under strip A |
| rstrap_tms, tmin's VSS header to the clamp's VSS stripes | 75.1 mohm | 28.5 mA/um on TopMetal2 |
| rstrap_secd, rstrap_secs, the secondary's rails to the clamp | 245 and 213 mohm | 2.4 mA/um at 31 mA |
| rstrap_spad, PAD port to Rs | 311 mohm | 7.8 mA/um at 31 mA |

The top metals carry about two to three times the kit's DC rules during a strike, which bound nothing over
150 ns; at 4 kV a 29 um strap carrying the whole strike would melt only below 1.73 um of TopMetal2 or 2.69 um of TopMetal1 (`make layout`). The discharge paths,
from the pad port through a primary and the clamp and back, sum as follows:

| Path | Drawn | Plan |
|---|---|---|
| ND: pad path, DN's rail, VSS strap, clamp | 133.4 mohm | 150 mohm |
| PS: pad path, DP's rail, VDD strap, clamp | 133.0 mohm | 150 mohm |
| TM ND, TM PS | 194.6 and 178.3 mohm | none |

With these straps and the secondary's own paths a 2 kV strike at slow_hot leaves the pad at 4.24 V (ND) and
4.26 V (PS), and the receiver's gate at 2.66 V (ND) and 2.69 V (PS) (`signoff sim signoff/brunt.toml hbm_nd hbm_ps
--corner slow_hot --at kv=2` at commit 9bc7204, every drawn cell extracted, the receiver on schematic). The straps alone, with the
secondary on schematic, gave 4.23 and 4.26 V at the pad and 2.62 and 2.66 V at the gate, so the 30 to 36 mV at the
gate are the secondary's own branches. A strike on TM gives 4.63 V (PS) and 4.49 V (ND) across the TM junctions,
against 5 V.

The kit's latch-up rules (SG13G2 Layout Rules, 7.2) set no least distance between a pad's junctions and the core.
They ask for guard rings round every device tied to a pad, double rings between pad devices and the internal
circuit (7.2.1, items 3 and 5) and a tie within 20 um of every diffusion (7.2.2, LU.a and LU.b). Every primary
array sits in its tie ring and in a collector ring of the other type, and the timer and the driver each in their
own substrate ring on VSS. The distances follow from the floorplan:

| From | To the timer | To the driver | Between them |
|---|---|---|---|
| DP | 189.2 um | 162.0 um | strip A, the channel and tmin's VSS strap |
| DN | 162.7 um | 126.4 um | strip A, the channel and tmin's VSS strap |
| DPT | 181.5 um | 143.6 um | tmin's own parts, its band and its VSS strap |
| DNT | 181.5 um | 168.7 um | tmin's own parts, its band and its VSS strap |

signoff's DRC with the kit's KLayout deck finds no violation in the assembly, and LVS against the top cell's
netlist matches 395 devices and 5 ports (`signoff run signoff/brunt_assembly.toml --only drc,lvs` at commit
9bc7204). That DRC does not report TM2.bR, TV2.d or LU.b where they are broken, so `make kitrules` checks the
three on every drawn cell and the assembly as the Layout Rules read, and finds them kept. LU.b holds for every part
of each N+ diffusion, the timer's MHN included through the tie column beside it.

## Low-capacitance option

brunt_primary_esd is a primary cell with the same ports as brunt_primary (PAD, VDD, VSS), built from the kit's
ESD diode cells: eight diodevdd_2kv units from PAD into VDD (DP) and six diodevss_2kv units from VSS into PAD (DN),
each its own instance. The rest of the macro is unchanged. The cell sits in the same double rings as the hv
primaries, a ptap collector ring at VSS round DP and an n-well collector ring at VDD round DN, outside the units'
own rings, strapped to their rails on all four sides. The specification's hv primaries stay the default product.

The option is signed off by two configurations of our own, at the specification's limits, since the locked rows
live in one configuration. `signoff/brunt_primary_esd.toml` judges the drawn cell (DRC with the kit's deck, LVS
with the kit's KLayout deck, which knows the ESD cells, and the ring rows), and `signoff/brunt_lowcap.toml` judges
the macro with it at the six corners of signoff/brunt.toml. `make hbm`, `make noise` and `make testmode` take
`PRIMARY=lowcap` (the default is `PRIMARY=hv`, and any other name is refused before anything is built).

| | Specification's primaries (brunt_primary) | Low-capacitance option (brunt_primary_esd) |
|---|---|---|
| Devices | 64 and 60 two-finger hv drain junctions | 8 diodevdd_2kv and 6 diodevss_2kv |
| Cell size | 176 x 158 um | 97.8 x 100.1 um |
| added_cap, typical (limit 300 fF) | 2300 fF | 726 fF |
| noise_ratio, typical (limit 1.8) | 4.37 | 1.96 |
| Worst pad peak, 2 kV (limit 4.5 V) | 4.26 V, ND, slow_hot | 4.17 V, ND, slow_hot |
| Worst gate, 2 kV (limit 3.0 V) | 2.66 V, PS, slow_hot | 2.70 V, PS, slow_hot |
| Gate at slow_hot and -20 C, 2 kV (limit 3.0 V) | 2.75 V, PS | 2.87 V, PS |
| Pad leakage in test mode, 1.32 V, 85 C (limit 20 nA) | 7.4 nA, fast | 9.2 nA, fast |
| Forward drop at 1.33 A (limit 2.55 V) | 2.51 V, slow_hot | 2.41 V, slow |
| Drawn pad path, to DP and DN | 47.6 and 49.2 mohm | 78.9 and 93.3 mohm |
| Drawn rail path, DP and DN | 30.3 and 31.0 mohm | 40.9 and 53.3 mohm |
| Simulated as | Magic's extraction, fingers merged into the card's units | the schematic's units with the wiring capacitance of a C-only Magic extraction |
| Process spread of the primaries | the kit's MOS corners | none in the kit's models |

The option's figures come from `signoff run signoff/brunt_lowcap.toml` at commit 4cc925a and `signoff run
signoff/brunt_primary_esd.toml` at commit 76a93ec, and CI runs both on every commit. The option's configuration
does not run the step, hold, supply-edge and TM strike benches, which do not pass through the pad's primaries. The option cuts the pad
capacitance to a third and the noise ratio to 1.96, and it still misses both rows. Its rows:

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| hbm gate, 2 kV, four modes | 3.0 V | 2.70 V (PS) | slow_hot | met |
| hbm pad peak, 2 kV, four modes | 4.5 V | 4.17 V (ND) | slow_hot | met |
| hbm_ps_gate_slow_cold_fastpass, hbm_nd_gate_slow_cold_fastpass | 3.0 V | 2.87 V (PS) | slow_hot at -20 C | met |
| added_cap, typical | 300 fF | 726 fF | typical | missed, out of reach after three attempts |
| noise_ratio, typical | 1.8 | 1.96 | typical | missed after three attempts |
| testmode_pad, 1.32 V, 85 C | 20 nA | 9.2 nA | fast | met |
| testmode_rail, 1.32 V, 85 C | 3 uA | 0.11 uA | fast_cold at 85 C | met |
| quiescent | 200 nA | 0.56 nA | typical | met |
| tia_stability, phase margin | 45 deg | 80.1 deg | typical | met |
| tia_startup, 10 us ramp to 1.32 V | 1 us | 0 us | every corner | met |
| ramp_clamp, 10 us ramp to 1.32 V | 1 mA | 0.0055 mA | slow | met |
| primary_drop, DC at 1.33 A | 2.55 V | 2.41 V | slow | met |
| collector_rings (cell) | 0 | 0 | none | met |
| collector_ring_ohm (cell) | 1 ohm | 0.486 ohm | none | met |

Of the 726 fF, the primaries with their drawn wiring add 587 fF, the series resistor in front of the receiver's
inductive input 129 fF and the secondary diodes 10 fF (bench `cap_split`, no row, `signoff sim
signoff/brunt_lowcap.toml cap_split --corner typical` at commit 76a93ec). The cell's own netlist holds 228 fF of
wiring at PAD, and about 196 fF of that is the kit cells' own Metal1 and Metal2, 14.4 fF in a bare diodevdd_2kv
unit and 13.5 fF in a bare diodevss_2kv unit. The three attempts at the capacitance and noise rows are recorded
in doc/attempts (esd_primaries_1.md to _3.md) and summed up in the design notes.

| Units (DP and DN) | added_cap | noise_ratio | Worst pad at slow_hot | Forward drop, cold | Netlist |
|---|---|---|---|---|---|
| 6 and 4 | 395 fF | 1.47 | 4.72 V, missed | 3.01 V, missed | schematic |
| 7 and 5 | 447 fF | 1.55 | 4.34 V | 2.62 V, missed | schematic |
| 8 and 6 | 498 fF | 1.62 | 4.09 V | 2.41 V | schematic |
| 7 and 5 | 637 fF | 1.83 | 4.62 V, missed | 2.62 V, missed | drawn, first pad path |
| 8 and 6, kept | 726 fF | 1.96 | 4.17 V | 2.41 V | drawn |

![ND strike at 2 kV, slow_hot, low-capacitance option](img/hbm_nd_slow_hot_2kv_lowcap.png)

The plot was written by `make hbm MODE=ND CORNER=slow_hot KV=2 PRIMARY=lowcap` and copied into doc/img.

![brunt_primary_esd](img/brunt_primary_esd_layout.png)

**What the option's models can and cannot show.**

- The ESD cells are level-1 diodes with a series resistance that scales with area (8.3 ohm a diodevdd_2kv unit,
  5.7 ohm a diodevss_2kv unit) and a high-injection knee (ikf) per area. Every process corner of the kit's diode
  models includes the same file, so the option's figures carry no process spread of the primaries. Only the
  clamp, the secondaries and the receiver move with the corners.
- The cards' junction capacitance scales with area alone. We keep the cells' own metal from Magic's extraction as
  a load of its own. Were that metal already in the cards, the option would add about 196 fF less.
- Magic's rules for this kit list no ESD diode, only antenna diodes, which are no model of a strike. The option is
  therefore simulated on our own netlist, the schematic's units with the drawn wiring's capacitance, and its LVS
  is the kit's KLayout deck.
- Each unit adds an n-well-to-substrate diode from VDD to VSS, which the rail currents above include.
- The Verilog-A model, the TLP benches and the 4 kV stretch rows cover the hv primaries only. The option has no
  4 kV figure.

## Limitations

**What the kit's models cannot show.**

- The models have no avalanche, snapback or self-heating. BRUNT keeps every junction forward biased or below 5 V at
  2 kV, so none of them is needed there, but no bench shows what a junction does beyond that, and the 4 kV and
  8 kV figures assume that nothing breaks down or heats.
- The PSP junction model turns linear above IMAX for each device instance (2.0 mA hv NMOS, 2.45 mA hv PMOS, 1.5 mA
  lv NMOS). The secondaries are split into instances that stay near that current at 2 kV, and above it their
  drop is the model's straight line, not silicon's.
- The hv model cards put the bulk network in series with every drain junction. The primaries therefore pass
  current in proportion to their width and capacitance, which sets the capacitance and noise rows below.
- The card scales that bulk resistance with the finger count of an instance, so a two-finger unit reads about
  0.3 V more drop as one ng = 2 instance than as the two fingers that Magic extracts. We sign off on the ng = 2
  reading and give Magic's beside it (results). Neither reading is silicon's, and the pad figures carry that
  uncertainty.
- Extraction keeps capacitance only. The discharge path's metal resistance, the straps' included, is computed from
  the drawn layers by the layout scripts at the kit's typical sheet and cut values, and lumped: each strap counts
  every um with the square of the share of the strike that it carries.
- The kit's ESD diodes of the low-capacitance option are level-1 diodes with an area-scaled series resistance and
  a high-injection knee per area, and every process corner reads the same file, so the option's primaries have
  no process spread (section on the option).

**Rows out of reach.** Three attempts at the trade between the pad row and the capacitance row are recorded one
a file in doc/attempts, with the runs that made their figures, and summed up in the design notes. The table gives
the worst figure over the corners as each was first recorded:

| Attempt | Design | added_cap | noise_ratio | Pad peak | Netlist |
|---|---|---|---|---|---|
| 1 | single-finger units, 2.5 and 2.3 mm, 10000 um clamp | 2854 fF | 5.21 | 4.23 V | schematic |
| 2 | shared-drain units, 3.1 and 2.8 mm, 10000 um clamp | 2451 fF | 4.60 | 4.26 V | schematic |
| 3 | shared-drain units, 2.2 and 2.0 mm, 15000 um clamp, sized on Magic's reading | 1925 fF | 3.79 | 4.29 V | extracted |
| 3 (kept) | shared-drain units, 2.6 and 2.4 mm, 15000 um clamp, sized on the ng = 2 reading | 2295 fF | 4.36 | 4.26 V | extracted |

The pad row leaves the primaries about 2.2 V at 1.33 A, and through the hv bulk network that costs about 2 pF of
junction. Even a clamp that held the rail at 0 V would leave the primaries only 4.3 V, about twice the current
per fF that they have now, and about 1 pF. The series resistor's and the receiver's noise scale with the pad
admittance that the primaries set, so the noise row follows the capacitance row. Both stay printed as unmet with
their best figures (2300 fF and 4.37 on the ng = 2 reading that we sign off on, 2295 fF and 4.36 before the
collector rings were strapped; 1925 fF and 3.79 for the smaller
primaries that Magic's reading had allowed).

**The model.** The model covers the pad's strikes and the rail. It leaves out the TM pin's primaries and
secondaries (a strike on TM is not modelled), the secondaries' capacitance (about 10 fF at the pad, bench
`cap_split` at typical), diffusion charge and temperature dependence, so it is valid only at the corner it was
fitted at. The rail capacitance is fitted above 0.9 V, where the driver holds the clamp gate, and is about twice
the true value below it. The model is not a noise model.

**Sustained overvoltage.** The clamp treats a supply held above its rating as a strike that goes on, and holds the
rail near 1 V to 2 V while the source can pass its current (see operation). The clamp is not rated for that current
beyond a strike's duration: its metal is sized for the heating of an HBM pulse, not for DC.
