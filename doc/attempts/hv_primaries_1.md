# Attempt 1 of 3: single-finger hv primaries sized for the pad row

## Design

We sized the primaries for the pad and gate rows and let the capacitance follow.

| Part | Design |
|---|---|
| DP | 250 sg13_hv_pmos units, one finger of 10 um each (2.5 mm), L = 0.4 um, gate, source and bulk on VDD |
| DN | 230 sg13_hv_nmos units, one finger of 10 um each (2.3 mm), L = 0.45 um, gate, source and bulk on VSS |
| Clamp | 10000 um of sg13_hv_nmos, 50 units of 200 um with 25 fingers |
| Secondary | Rs of 60 ohm, 24 lv diode units of 0.5/0.5 um a side |
| Netlist | schematic, nothing drawn, with the top cell's estimated pad wire load of 30 fF |

The plan's 240 and 220 units dropped 2.251 and 2.255 V at 1.33 A at the slow corner, over the 2.2 V that the pad
row leaves above the clamp rail, so we added 4% more units. Commits 49b723e to 828311e hold this design, and the
figures were first recorded at commit 2e0961d.

## Figures

| Figure | Value | Bench and corner | Netlist | Run |
|---|---|---|---|---|
| added_cap at typical | 2849 fF | cap, typical | schematic | `signoff sim signoff/brunt.toml cap noise --corner typical -j 2`, run again here on commit 2e0961d |
| added_cap, worst corner | 2854 fF | cap, slow_hot | schematic | `signoff run signoff/brunt.toml` at commit 2e0961d, as its README records; run again here on that commit with `signoff sim signoff/brunt.toml cap --corner slow_hot -j 2` (2853.8 fF) |
| noise_ratio at typical | 5.21 | noise, typical | schematic | `signoff run signoff/brunt.toml` at commit 2e0961d; run again here on that commit with the cap run above (5.2065) |
| pad peak at 2 kV, at the macro's pad port | 4.10 V | hbm_nd, slow_hot, kv = 2 | schematic | `make unpowered` at commit 2e0961d, which runs `signoff sim signoff/brunt.toml hbm_nd --corner slow_hot --at kv=2`; run again here on that commit (4.1033 V) |
| pad peak at 2 kV, at the bond pad | about 4.23 V | none | | not a run (see below) |

ND at slow_hot was the worst of the four modes and five corners for the pad. The runs of this attempt at 2e0961d
read the pad at the macro's pad port, behind the bench's 0.10 ohm of pad-path resistance, and against the die node
of the grounded rail. The 4.23 V of the bond pad is that 4.10 V plus the 0.13 V of pad-path drop that the design
review estimated (section "Review of the first landing"). No run of this attempt read the bond pad. Commit 828311e,
the only one that holds these primaries together with the bond-pad reading, cannot run its HBM benches: its bench
reads a node of the top cell that only the next commit adds (run here, `signoff sim signoff/brunt.toml hbm_nd
--corner slow_hot --at kv=2` on commit 828311e: "no such vector PAD").

The reruns used an export of each commit under build/, with its own netlists built by its own `make netlists`.

## Why the rows stay unmet

- The kit's hv model cards put the bulk resistance network (rjundo and rwello) in series with every drain
  junction. A single-finger unit of 10 um passes only 9.15 mA (PMOS) or 9.87 mA (NMOS) at 3 V forward and adds 4.64
  or 6.63 fF at 0.6 V and 1 GHz, so the current of a primary grows with its width and its junction capacitance
  together. These four figures come from one DC and AC run of single units here, on plain ngspice with the kit's
  typical MOS models (`ngspice -b` of a deck in build/unit, not kept in the project).
- Carrying 1.33 A within the 2.2 V that the pad row leaves takes 2.5 and 2.3 mm, which add 1159 fF (DP) and
  1525 fF (DN) at 0.6 V and 1 GHz against the specification's 300 fF for the whole macro.
- The unit width does not move the trade. Units of 5, 10 and 20 um drop within 10 mV of each other at their share
  of 1.33 A, because the bulk resistance per um of width is the same for any single-finger unit.
- The series resistor's noise reaches the receiver through the pad admittance. With 2.7 pF on the pad, Rs times that
  admittance is about 1.2, and a `.noise` run of the resistors alone gave 12.8 pA/rtHz against the 3.3 pA/rtHz of
  the feedback resistor, so noise_ratio misses with added_cap.

The part capacitances, the width comparison and the resistors' noise are those of the design notes (section
"Primaries and the capacitance row"). They come from DC, AC and `.noise` runs of single units and parts whose
commands and commits the history does not name. added_cap stays unmet by a factor of 9.5 and noise_ratio by a factor
of 2.9.
