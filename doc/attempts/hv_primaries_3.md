# Attempt 3 of 3: a lower clamp rail, and the design kept

## Design

The primaries' forward drop is what the pad row leaves above the clamp rail. A wider clamp lowers the rail and
gives the primaries the difference, so they can be smaller. We widened the clamp from 10000 to 15000 um, which
lowered the rail at 1.33 A and slow_hot from 1.86 to 1.68 V. A clamp of 20000 um lowered it by only 33 mV more
(`hbm_ps` at slow_hot), so 15000 um is where the rail stops moving. The design notes give these figures without
naming their runs. The wider clamp shortened the hold, and the timer's RH grew from 2 to 5 Mohm to keep it.

The attempt went through three sizings of the same shared-drain unit as attempt 2 (two 20 um fingers round a
shared drain, w = 40 um and ng = 2, L = 0.4 um for DP and 0.45 um for DN), with the 15000 um clamp and the
secondary of attempt 2. From commit bd9b620 on the clamp is 75 units of 200 um with 10 fingers, drawn as 750
fingers.

| Sizing | DP | DN | Netlist | Commits |
|---|---|---|---|---|
| A, on the schematic | 64 units, 2.6 mm | 58 units, 2.3 mm | schematic | none holds it |
| B, on the drawn cell as Magic extracts it (two single fingers a unit) | 54 units, 2.2 mm | 49 units, 2.0 mm | extracted | bd9b620 to 4fd89fd |
| C, kept, on the drawn cell as the kit's card reads a unit (one ng = 2 instance) | 64 units, 2.6 mm | 60 units, 2.4 mm | extracted, fingers merged into units | 7fe9aed on |

Sizing A overstated the drop. The card gives one ng = 2 instance more bulk resistance than the two single fingers
that Magic extracts from the same drawn unit, about 0.26 V more at a unit's share of 1.33 A at typical and 0.31 V
at slow_hot (DN). With the drawn cell extracted, the ND pad of sizing A read only 4.05 V at slow_hot (design notes,
run not named), and sizing B used that margin. Which reading the silicon follows is not known, so the design kept,
sizing C, is signed off on the more pessimistic ng = 2 reading. The build merges the fingers of each unit of
Magic's extraction back into one ng = 2 instance with the junction areas summed, and the configurations simulate
that netlist.

## Figures

| Sizing | Figure | Value | Bench and corner | Run |
|---|---|---|---|---|
| A | added_cap | 2080 fF | cap, corner not named | design notes at commit c37282d, the worst over five corners; the run is not named |
| A | added_cap at typical | 2080 fF | cap, typical | run here on a reconstruction (below) |
| A | noise_ratio at typical | 4.03 | noise, typical | design notes at commit c37282d, the run not named; 4.028 on the reconstruction |
| A | pad peak at 2 kV, bond pad | 4.28 V | hbm_nd, slow_hot | design notes at commit c37282d; the run is not named |
| B | added_cap at typical | 1925 fF | cap, typical | `signoff run signoff/brunt.toml` at commit c37282d, as its README records; run again here on that commit with `signoff sim signoff/brunt.toml cap noise --corner typical -j 2` (1924.8 fF) |
| B | noise_ratio at typical | 3.79 | noise, typical | the same runs (3.7895 here) |
| B | pad peak at 2 kV, bond pad | 4.29 V | hbm_nd, slow_hot, kv = 2 | `signoff run signoff/brunt.toml` at commit c37282d; run again here on that commit with `signoff sim signoff/brunt.toml hbm_nd --corner slow_hot --at kv=2 -j 2` (4.2932 V) |
| C | added_cap at typical | 2295 fF | cap, typical | `signoff run signoff/brunt.toml` as the datasheet records it at commit eb42f7c; run again here at commit 088a49a with `signoff sim signoff/brunt.toml cap noise --corner typical -j 2` (2295.1 fF) |
| C | noise_ratio at typical | 4.36 | noise, typical | the same runs (4.357 here) |
| C | pad peak at 2 kV, bond pad | 4.26 V | hbm_nd, slow_hot, kv = 2 | `signoff run signoff/brunt.toml` at commit eb42f7c; run again here at commit 088a49a with `signoff sim signoff/brunt.toml hbm_nd --corner slow_hot --at kv=2 -j 2` (4.255 V) |

Sizings B and C are drawn and extracted (capacitance only, with the drawn pad-path resistance in the top cell); the
secondary stage and the receiver stay schematic. The runs of sizing B here used an export of commit c37282d under
build/, built by its own `make all`, and those of sizing C ran in the project at commit 088a49a. ND at slow_hot is the worst pad of the four modes and every corner for B
and C. For C on Magic's reading the ND pad is 4.00 V at slow_hot (datasheet, `signoff sim -D own_netlist=""`), with
the same capacitance, since the junction areas are the same. Keeping the pad rows under both readings cost 370 fF
and 0.57 of noise ratio against sizing B.

**Reconstruction of sizing A.** On an export of commit 088a49a we set the primary schematic to 64 and 58 units and
put back the top cell's 30 fF pad wire estimate of the time, as for attempt 2, and ran `signoff sim
signoff/brunt.toml cap noise --corner typical --schematic -j 2`: 2079.8 fF and 4.028. The reconstruction is not
committed, and it covers the pad capacitance and the noise only.

The split of sizing C at 0.6 V and 1 GHz comes from the bench `cap_split`, which no row judges (`signoff sim
signoff/brunt.toml cap_split --corner typical -j 2` at commit 689271d): of the 2295 fF, the primaries with their
drawn pad bus add 2157 fF, the secondary diodes 10 fF, and the receiver's inductive input read through Rs 129 fF.

**After the collector rings were strapped.** Sizing C's primaries got Metal1 and Metal2 straps on all four sides
of each collector ring, with no change to the units. The straps add about 5 fF at the pad: `signoff sim
signoff/brunt.toml cap_split noise --corner typical -j 2` at commit bb1f02d
reads 2300.5 fF and 4.365, and the primaries with their pad bus add 2162 fF of it.

## Why the rows stay unmet

- The drop that the primaries may take grows only as far as the rail falls, and the rail stopped falling at
  15000 um. At slow_hot and 2.5 V forward the best schematic unit passes 1.53 mA/fF (PMOS) and 1.18 mA/fF (NMOS),
  so 1.33 A costs about 870 fF of DP and 1130 fF of DN (DC and AC runs of single units in the design notes, section
  "Primaries and the capacitance row", whose commands the history does not name).
- Even a clamp that held the rail at 0 V would leave the primaries 4.3 V. The bulk network carries the current
  linearly above the knee, so the current per fF at 4.3 V is only about twice that at 2.5 V, and the primaries would
  still add about 1 pF, over three times the row.
- The drawn pad bus adds sidewall capacitance of its own, about 0.7 pF with its TopMetal1 teeth 3 um apart (design
  notes, section "Layout"). Wider spacing trades it against pad-path resistance, which the pad row pays for.
- With no primaries at all the macro adds 139 fF (`cap_split` above), which leaves any primaries 161 fF of the
  specification's 300 fF, far below the 1 pF that even a rail at 0 V would need.
- noise_ratio follows the pad admittance. Over the three attempts it fell with added_cap, from 5.21 at 2849 fF to
  3.79 at 1925 fF, and the kept design gives 4.36 at 2295 fF, against 1.8.

Both rows therefore stay unmet with the specification's blocks in this kit's models, and stay printed with the
figures of the design signed off, 2300 fF and 4.37 at typical (2295 fF and 4.36 before the rings were strapped). The smallest figures measured, 1925 fF and 3.79,
belong to sizing B, which holds the pad rows on Magic's reading alone. Primaries built from the kit's ESD diode
cells are not among the specification's blocks and are not one of these attempts.
