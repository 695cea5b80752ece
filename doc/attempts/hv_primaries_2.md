# Attempt 2 of 3: shared-drain hv primaries and the pad margin

## Design

A unit of two fingers round a shared drain has one drain junction for two channels, so it passes more current per
fF than a single finger. We sized the primaries to a bond-pad peak near 4.3 V at the worst corner, which spends the
pad row's margin down to about 0.2 V, as attempt 1 had.

| Part | Design |
|---|---|
| DP | 77 sg13_hv_pmos units of two 20 um fingers round a shared drain (w = 40 um, ng = 2), 3.1 mm, L = 0.4 um |
| DN | 69 sg13_hv_nmos units of the same shape, 2.8 mm, L = 0.45 um |
| Clamp | 10000 um of sg13_hv_nmos, as in attempt 1 |
| Secondary | Rs of 60 ohm, 20 lv diode units a side (DSP 0.5/2 um, DSN 0.5/0.13 um), the stage that meets the pad leakage row |
| Netlist | schematic, nothing drawn |

No commit holds this design. The primaries went from attempt 1's 250 and 230 units (commit 828311e) straight to
attempt 3's drawn 54 and 49 units (commit bd9b620). The design is described, with its figures, in the design notes
(section "Primaries and the capacitance row") from commit c37282d on.

## Figures

| Figure | Value | Bench and corner | Netlist | Run |
|---|---|---|---|---|
| added_cap | 2451 fF | cap, corner not named | schematic | recorded in the design notes at commit c37282d as the worst over five corners; the run is not named |
| added_cap at typical | 2453 fF | cap, typical | schematic, reconstructed | run here on a reconstruction (below) |
| noise_ratio at typical | 4.60 | noise, typical | schematic | recorded in the design notes at commit c37282d; the run is not named |
| noise_ratio at typical | 4.600 | noise, typical | schematic, reconstructed | run here on a reconstruction (below) |
| pad peak at 2 kV, bond pad | 4.26 V | ND, slow_hot | schematic | recorded in the design notes at commit c37282d; the run is not named, and no reconstruction was run |

The design notes say only that the attempts were run with `signoff sim` at the corners named. The figures of this
attempt therefore cannot be traced to a command at a commit. The shared-drain gain, about 15% (1.72 against
1.49 mA/fF for the PMOS and 1.34 against 1.13 mA/fF for the NMOS at 2.5 V forward and typical), comes from DC and
AC runs of single units that the design notes do not name either.

**Reconstruction.** We rebuilt the attempt's pad load on an export of commit 088a49a: the primary schematic set
to 77 and 69 units of w = 40 um and ng = 2, and the 30 fF pad wire estimate that the top cell carried until the
primaries were drawn (commits 49b723e to 828311e) put back into the top cell. With every cell on its schematic,
`signoff sim signoff/brunt.toml cap noise --corner typical --schematic -j 2` gave 2453.2 fF and 4.600. The same
reconstruction with attempt 1's primaries and secondary gave 2848.4 fF and 5.2072, against 2848.6 fF and 5.2065 on
attempt 1's own commit (2e0961d), although its clamp is 15000 um and attempt 1's was 10000 um. The reconstruction
is not committed. It covers the pad capacitance and the noise only, because the clamp, timer and pad path of the
time that set the pad peak are not in the history.

## Why the rows stay unmet

- The shared drain buys about 15% more current per fF. The pad margin gave little more, because attempt 1 had
  already spent most of it (about 4.23 V at the bond pad against 4.26 V here). added_cap falls from 2849 to 2453 fF
  at typical, by 14%, and stays eight times the specification's 300 fF.
- The bulk resistance in series with each drain junction still ties current to junction capacitance. A narrower
  primary would need more forward drop than the pad row leaves above the clamp rail.
- noise_ratio follows the pad admittance: 4.60 at about 2.5 pF against 1.8. It misses by a factor of 2.6 and
  added_cap by a factor of 8.2.
