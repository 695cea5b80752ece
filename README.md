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
                                                                 TM ── RTM to VSS, RTI to TMI, CTI
```

A strike is steered by a primary diode into one rail, and the rail clamp carries it to the grounded pin. The edge
detector (RE, CE) sees the fast rail edge and sets the hold node, which keeps the clamp on for microseconds. A slow
supply ramp moves the detector by tens of millivolts, so it never sets the hold node. The test-mode pin TM holds the
clamp gate low through the first driver stage.

## Ports

| Port | Direction | Function |
|---|---|---|
| PAD | inout | bond pad and photodiode cathode, biased near 0.6 V by the receiver |
| RXIN | output | receiver gate, behind the series resistor |
| VDD | supply | 1.08 to 1.32 V receiver rail, clamped during a strike |
| VSS | ground | receiver ground and clamp source |
| TM | input | test mode, active high, with an internal pull-down |

## Results

Every figure below comes from schematic netlists. No cell is drawn yet, so no figure is from an extracted layout,
although the specification judges the HBM, capacitance, hold and noise rows after extraction. "signoff run" is
`signoff run signoff/brunt.toml` of this commit. "make unpowered" is that target, which runs the unpowered benches
corner by corner with `signoff sim`, because the locked HBM and hold rows give no reason for a bench without a
supply and `signoff run` leaves them open.

| Row | Limit | Worst figure | Corner | Run | Status |
|---|---|---|---|---|---|
| main_typical, 2 kV PS gate | 3.0 V | 2.66 V | typical | signoff run | met |
| hbm gate, 2 kV, four modes | 3.0 V | 2.80 V (PS) | slow_hot | make unpowered | met on the schematic, open in signoff |
| hbm pad peak, 2 kV, four modes | 4.5 V | 4.10 V (ND) | slow_hot | make unpowered | met on the schematic, open in signoff |
| added_cap | 300 fF | 2854 fF | slow_hot | signoff run | missed |
| ramp_clamp | 1 mA | 0.033 mA | slow | signoff run | met |
| ramp_clamp_mismatch, 20 samples | 1 mA | 0.031 mA | fast_cold | signoff run | met |
| step_gate | 0.3 V | 0.056 V | slow | signoff run | met |
| hold_time | 1 us | 1.61 us | slow_hot | make unpowered | met on the schematic, open in signoff |
| noise_ratio | 1.8 | 5.21 | typical | signoff run | missed |
| testmode_rail | 3 uA | 0.11 uA | fast_cold | signoff run | met |
| testmode_pad | 20 nA | 101 nA | fast | signoff run | missed |
| quiescent | 200 nA | 0.48 nA | typical | signoff run | met |
| tia_stability | 45 deg | 100.7 deg | typical | signoff run | met |
| tia_startup | 1 us | 0 us | all | signoff run | met |
| model_agreement | 10% | | | | model not built |

The HBM benches also print the figures of the plan's budgets. At 2 kV PS the clamp rail peaks at 1.67 V typical
and 1.86 V at slow_hot, the secondary drop is at most 1.01 V (slow), no secondary instance carries more than 1.0 mA,
the NOR input on TM stays below 0.18 V in every mode, and no junction or hv oxide sees more than 4.10 V (make
unpowered). The clamp cell carries half the strike current 1.9 ns after the zap edge starts.

The stretch rows gate nothing. At 4 kV and typical, one run each with `signoff sim ... --corner typical --at kv=4`,
the gate reaches 3.28 V in PS and 3.26 V in ND against the 3.3 V stretch limit, but the pad reaches 5.6 V, so a
primary junction and its hv oxide see more than the 5 V we allow. The other corners and modes at 4 kV have not been
run.

![PS strike at 2 kV, typical](doc/img/hbm_ps_typical_2kv.png)

The plot above was written by `make hbm MODE=PS CORNER=typical KV=2` and copied into doc/img.

## The kit's hv junction model against the capacitance row

The hv model cards place PSP's bulk resistance in series with every drain junction (rjundo = 5000 l/w, and
rwello = 0.002 ng/w for NMOS or 0.001 ng/w for PMOS). One single-finger unit 10 um wide passes only 9 to 10 mA at 3 V
forward, about 220 ohm. Holding the pad at 4.5 V at 1.33 A therefore takes 250 DP units (2.5 mm) and 230 DN units
(2.3 mm), which drop 2.20 V at the slow corner (``primary`` bench). They add 1159 fF and 1525 fF to the pad at
0.6 V and 1 GHz, where the specification allows 300 fF for the whole macro. Primaries of 150 fF each would be about
325 um and 225 um wide and would let the pad reach about 13 V. No width meets both rows in this model. We size for
the pad and gate rows, which keeps every junction far from breakdown, and the capacitance, noise and pad leakage rows
stay unmet and listed with their figures.

## Setting up and running the tests

BRUNT needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command.
Only a run whose last line is SIGNOFF PASS is signed off. Two commands set everything up and run the tests:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the netlists from the xschem schematics, runs the tests of the waveform measurements, runs
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI runs the same through
`.ci/run`, which also runs `make unpowered` and `make blocks`.

| Command | What it does |
|---|---|
| `make hbm MODE=ND CORNER=slow KV=2` | one strike, prints its figures and writes a PNG of pad, rail and gate voltage and clamp current |
| `make noise` | the noise bench at typical |
| `make testmode` | the test-mode leakage bench at fast, 1.32 V and 85 C |
| `make unpowered` | the HBM and hold benches at every corner |
| `make blocks` | the primary forward-drop bench at every corner and the receiver bandwidth bench |
| `make netlists` | the leaf-cell netlists from cells/*.sch |
| `make tlp` | not built yet |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, and the top cell brunt.spice |
| benches/ | one ngspice deck a bench |
| brunt_tools/ | waveform measurements and `make hbm` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
