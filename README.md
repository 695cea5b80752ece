# BRUNT

BRUNT is a hard input-protection macro for the photodiode pad of a 1.2 V optical-link receiver on IHP SG13G2. A
2 kV HBM strike on the pad leaves the receiver's gate within 3.0 V of either rail. Every amp of the strike flows as
forward diode current or MOS channel current, because the kit's compact models have no avalanche or snapback.

```
  PAD ──┬──────────── Rs (rppd, 60 ohm) ──┬──── RXIN ──> receiver gate (rx_tia)
        │                                 │
   DP: hv PMOS drain ─> VDD          DSP: lv PMOS drain ─> VDD
   DN: hv NMOS drain <─ VSS          DSN: lv NMOS drain <─ VSS

  VDD ── RE ──┬── DET ──> MSET sets HOLD ── MHN ──> TRIG ──> NOR1 ──> INV2 ──> INV3 ──> GATE ──> clamp NMOS
              CE           HOLD: CH, RH to VSS     RT, CT       TMI ──┘                 CG from VDD
                                                                 │
  TM ──┬── RTI (rhigh, 2 Mohm) ──────────────────────────────────┴── TMI: DSPT, DSNT, CTI
       DPT, DNT: hv primaries into VDD and VSS, RTM pull-down to VSS
```

A strike is steered by a primary diode into one rail, and the rail clamp carries it to the grounded pin. The edge
detector (RE, CE) sees the fast rail edge and sets the hold node, which keeps the clamp on for microseconds. A slow
supply ramp moves the detector by tens of millivolts, so it never sets the hold node. The test-mode pin TM holds the
clamp gate low through the first driver stage, and has primaries and secondaries of its own, because a strike can
land on it too.

## Ports

| Port | Direction | Function |
|---|---|---|
| PAD | inout | bond pad and photodiode cathode, biased near 0.6 V by the receiver |
| RXIN | output | receiver gate, behind the series resistor |
| VDD | supply | 1.08 to 1.32 V receiver rail, clamped during a strike |
| VSS | ground | receiver ground and clamp source |
| TM | input | test mode, active high, with an internal pull-down |

## Results

The primaries, the TM input, the clamp, the timer and the driver are drawn. Every bench simulates their extracted
netlists (capacitance only), with their drawn path resistance added in the top cell from the layout scripts. The
secondary stage and the receiver are not drawn and stay schematic, so signoff reports each row as "met on the
schematic". "signoff run" is `signoff run signoff/brunt.toml` of this commit; the pad's figure is the bond pad,
ahead of the pad-path metal, against the die node of the grounded rail. Besides the five locked corners, the models
configuration runs every row at a sixth, fast transistors with fast passives at -20 C, where the hold once missed
its row (`make crossings`).

| Row | Limit | Worst figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| hbm gate, 2 kV, four modes | 3.0 V | 2.62 V (PS) | slow_hot | extracted | met |
| hbm pad peak, 2 kV, four modes | 4.5 V | 4.29 V (ND) | slow_hot | extracted | met |
| main_typical, 2 kV PS gate | 3.0 V | 2.50 V | typical | extracted | met |
| main_corners, 2 kV PS gate | 3.0 V | 2.62 V | slow_hot | extracted | met |
| added_cap | 300 fF | 1925 fF | typical | extracted | missed, out of reach after three attempts |
| ramp_clamp | 1 mA | 0.046 mA | slow | extracted | met |
| ramp_clamp_mismatch, 20 samples | 1 mA | 0.040 mA | fast_cold | extracted | met |
| step_gate | 0.3 V | 0.071 V | slow | extracted | met |
| hold_time | 1 us | 1.30 us | fast_cold_fastpass | extracted | met |
| noise_ratio | 1.8 | 3.79 | typical | extracted | missed, out of reach after three attempts |
| testmode_rail | 3 uA | 0.13 uA | fast_cold | extracted | met |
| testmode_pad | 20 nA | 5.1 nA | fast_cold | extracted | met |
| quiescent | 200 nA | 0.64 nA | typical | extracted | met |
| tia_stability | 45 deg | 95.4 deg | typical | extracted | met |
| tia_startup | 1 us | 0 us | all | extracted | met |
| model_agreement | 10% | | | | model not built |

All figures come from signoff run. The pad rows leave 0.21 V of margin (ND at slow_hot) at the bond pad, where the
die's pad behind the 53 to 56 mohm of pad-path metal sits about 0.07 V lower. The gate rows leave 0.38 V.

The project's own configuration adds four rows for strikes on TM, with the pad
floating, every corner, and a mismatch run of the hold, where the end of the hold is a threshold against a slow RC
decay:

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| hold_time_mismatch, 8 samples | 1 us | 1.87 us | slow_hot | met |
| tm_ps_gate, TMI from either rail | 3.0 V | 1.65 V | slow_hot | met |
| tm_ps_junction | 5.0 V | 4.20 V | slow_hot | met |
| tm_nd_gate, TMI from either rail | 3.0 V | 1.78 V | slow_hot | met |
| tm_nd_junction | 5.0 V | 4.18 V | slow_hot | met |

The HBM benches also print the figures of the plan's budgets (signoff run, every corner). At 2 kV the clamp rail
peaks at 1.67 V at slow_hot, the secondary drop is at most 1.03 V (slow), a secondary instance carries at most
1.59 mA (NS, slow_hot), TMI stays below 0.15 V during strikes on the pad, and no junction or hv oxide sees more than
4.22 V. The clamp carries half the strike current 1.9 ns after the zap edge starts.

The stretch rows gate nothing. At 4 kV the gate reaches 3.10 V (PS) and 3.07 V (ND) at slow_hot against the 3.3 V
stretch limit, but the pad reaches 6.5 V, so a primary junction and its hv oxide see more than the 5 V we allow
(signoff run). The added capacitance misses the 200 fF stretch limit with the binding row.

![PS strike at 2 kV, typical](doc/img/hbm_ps_typical_2kv.png)

The plot above was written by `make hbm MODE=PS CORNER=typical KV=2` and copied into doc/img.

## Drawn cells

Each drawn cell has a KLayout script in layout/ and an analog configuration in signoff/ with DRC (the kit's deck),
LVS (netgen) and capacitance extraction, and one row on the block alone. Every configuration ends in SIGNOFF PASS
(signoff run of each).

| Cell | Size | Extracted devices | Row of its configuration | Worst figure |
|---|---|---|---|---|
| brunt_primary | 176 x 114 um | 206 hv fingers of 20 um | forward drop at 1.33 A, at most 2.55 V | 2.51 V, slow_hot |
| brunt_tmin | 179 x 173 um | 222 hv fingers, 2 rhigh, 1 cap_cmim | forward drop at 1.33 A, at most 3.0 V | 2.42 V, slow_hot |
| brunt_clamp | 118 x 243 um | 750 hv fingers of 20 um, 18 cap_cmim | rail at 1.33 A, gate on the rail, at most 1.75 V | 1.60 V, slow_hot |
| brunt_timer | 120 x 59 um | 6 hv fingers, 3 rhigh, 3 cap_cmim | TRIG low after a rail edge, at least 1.0 us | 11.2 us, slow_hot |
| brunt_driver | 50 x 36 um | 45 hv fingers | TRIG to GATE at 90%, at most 50 ns | 6.5 ns, slow_hot |

`make layout` prints the drawn resistance of each discharge path from the kit's typical sheet and cut resistances,
and writes it beside the GDS for the top cell, which adds it in series with the extracted cells:

| Path | Drawn |
|---|---|
| bond pad to the DP and DN drains | 52.6 and 55.7 mohm |
| DP sources to VDD, DN sources to VSS | 32.2 and 33.2 mohm |
| clamp, VDD taps to drains and sources to VSS taps | 9.3 and 11.3 mohm |
| assembly straps from the clamp's taps to the primaries (not drawn, estimated) | 14 and 55 mohm |

At the 2 kV peak the pad-path and rail metal carries up to 35 mA/um on TopMetal1 and 30 mA/um on TopMetal2, about
twice the kit's DC rules (15 and 16 mA/um for 11 years at 105 C), and Metal1 drain straps carry up to 26 times
their DC rule; at 4 kV these double. The DC rules bound nothing during a strike of 150 ns. The adiabatic limit does
("On-chip ESD protection design by using short-circuited stub for RF applications", section VI): at 4 kV the
narrowest pad-path strap (0.26 um of Metal1) would melt only below 0.04 um, and a clamp stripe below 0.52 um of
TopMetal2. The series resistor (rppd, 10 um wide) carries at most 32 mA at 2 kV, 3.2 mA/um against the kit's
1.2 mA/um DC rule, and about twice that at 4 kV.

| brunt_primary | brunt_tmin | brunt_clamp | brunt_timer | brunt_driver |
|---|---|---|---|---|
| ![](doc/img/brunt_primary_layout.png) | ![](doc/img/brunt_tmin_layout.png) | ![](doc/img/brunt_clamp_layout.png) | ![](doc/img/brunt_timer_layout.png) | ![](doc/img/brunt_driver_layout.png) |

The pictures come from `make images`. The planted layout fault (`tests/faults/clamp_gate_via.patch`, the clamp's
gate straps without their via to the gate spine) is caught by LVS in the clamp's configuration.

## The kit's hv junction model against the capacitance row

The hv model cards place PSP's bulk resistance in series with every drain junction (rjundo = 5000 l/w, and
rwello = 0.002 ng/w for NMOS or 0.001 ng/w for PMOS), so the primaries pass current in proportion to their width
and capacitance. We made three recorded attempts at the trade (doc/design_notes.rst):

| Attempt | Design | added_cap | noise_ratio | Pad peak | Netlist |
|---|---|---|---|---|---|
| 1 | single-finger units, 2.5 and 2.3 mm, 10000 um clamp | 2854 fF | 5.21 | 4.23 V | schematic |
| 2 | shared-drain units, 3.1 and 2.8 mm, 10000 um clamp | 2451 fF | 4.60 | 4.26 V | schematic |
| 3 (kept) | shared-drain units, 2.2 and 2.0 mm, 15000 um clamp | 1925 fF | 3.79 | 4.29 V | extracted |

Even a clamp that held the rail at 0 V would leave the primaries only 4.3 V, about twice the current per fF they
have now, and about 1 pF of primaries. The capacitance and noise rows are therefore out of reach in this kit's
model and stay in `signoff/pending` with their best figures. The pad leakage row, which the first landing missed,
is met: its 101 nA came from the secondaries' lv NMOS, not the primaries.

## Setting up and running the tests

BRUNT needs ngspice, xschem, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off. Two commands set everything up and run the tests:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the netlists from the xschem schematics and the layouts from their scripts, runs the tests of
the waveform measurements, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.
CI runs the same through `.ci/run`, which also runs `make blocks`.

| Command | What it does |
|---|---|
| `make hbm MODE=ND CORNER=slow KV=2` | one strike, prints its figures and writes a PNG of pad, rail and gate voltage and clamp current |
| `make noise` | the noise bench at typical |
| `make testmode` | the test-mode leakage bench at fast, 1.32 V and 85 C |
| `make layout` | the GDS of every drawn cell in build/gds, with the drawn path resistance and current density |
| `make images` | the layout pictures in doc/img |
| `make blocks` | the secondary's forward drop and the receiver bandwidth bench |
| `make overdrive` | the clamp under a rail held at 2.5 V through 10 ohm for 12 us, then back to the supply, at typical, slow_hot and fast |
| `make crossings` | each block's bench at the crossing corners of the specification's ranges, outside CI |
| `make netlists` | the leaf-cell netlists from cells/*.sch |
| `make tlp` | not built yet |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, and the top cell brunt.spice |
| layout/ | one KLayout script a drawn cell, and the code they share |
| benches/ | one ngspice deck a bench |
| brunt_tools/ | waveform measurements and `make hbm` |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners and the script of `make crossings` |
| doc/ | design review, design notes and pictures |
| tests/ | tests of the measurements, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
