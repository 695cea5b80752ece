Design notes
============

Each design failure met on the way is kept here with its cause and fix. Figures name the bench and corner that
made them, and say whether they come from schematic or extracted netlists. The attempts at the capacitance trade
were run on schematic netlists with ``signoff sim`` at the corners named; the figures of the design as kept are in
the datasheet, from ``signoff run`` on the extracted netlists.

Primaries and the capacitance row
---------------------------------

**Attempt 1 at the trade (pad row against capacitance row).** We sized the primaries for the pad and gate rows.
DP is 250 single-finger sg13_hv_pmos units of 10 um (2.5 mm) and DN is 230 sg13_hv_nmos units (2.3 mm). The plan's
240 and 220 units dropped 2.251 V and 2.255 V at 1.33 A at the slow corner, over the 2.2 V that the pad row leaves,
so we added 4% more units. The ``primary`` bench gives 2.20 V for both at slow. The cost is large:

.. list-table::
   :header-rows: 1

   * - Part at 0.6 V and 1 GHz, typical
     - Added to PAD
     - Budget
   * - DP (4.64 fF a unit)
     - 1159 fF
     - 100 fF
   * - DN (6.63 fF a unit)
     - 1525 fF
     - 100 fF
   * - secondary seen through Rs
     - 23 fF
     - 40 fF

With 2.7 pF on the pad the series resistor's noise is limited by the pad admittance (Rs times the admittance is
about 1.2), and a ``.noise`` run of the resistors alone gives 12.8 pA/rtHz against 3.3 pA/rtHz for the feedback
resistor. The capacitance and noise rows therefore miss by a large factor, and their figures stand in
``signoff/pending``. The unit width hardly matters: 5, 10 and 20 um units at their share of 1.33 A drop within
10 mV of each other, because the bulk resistance per um of width is the same for any single-finger unit.

**Attempt 2: shared-drain units and the pad margin.** A unit of two 20 um fingers round a shared drain passes about
15% more current per fF than a single finger (DC and AC runs of single units at typical: 1.72 against 1.49 mA/fF
for the PMOS and 1.34 against 1.13 mA/fF for the NMOS at 2.5 V forward), because its drain junction is shared. We
sized DP and DN to a bond-pad peak near 4.3 V at the worst corner: 77 and 69 units of 40 um (3.1 mm and 2.8 mm).

**Attempt 3: a lower rail.** The primaries' drop is what the pad row leaves above the clamp rail. A clamp of 15000 um
in place of 10000 um lowers the rail at slow_hot from 1.86 V to 1.68 V at 1.33 A, and gives the primaries the
difference, so DP and DN shrank to 64 and 58 units on the schematic. A clamp of 20000 um lowered the rail by only
33 mV more (``hbm_ps`` at slow_hot), so 15000 um is the width beyond which the rail no longer moves. The wider clamp
pulls the rail lower during the hold row and shortens the hold, so RH grew from 2 to 5 Mohm (see the clamp trigger
below). Once drawn, the primaries proved stronger than their schematic (see the layout notes below), and we sized
them again on the extracted cell to a bond-pad peak of 4.29 V in ND at slow_hot: 54 and 49 units (2.2 mm and
2.0 mm).

Both attempts use the secondaries of the next section, which is what meets the pad leakage row.

.. list-table:: Worst figure over the five corners (noise at typical). Attempts 1 and 2 and the first row of
   attempt 3 are schematic; the kept design is extracted, from ``signoff run signoff/brunt.toml``.
   :header-rows: 1

   * - Attempt
     - Primaries
     - Clamp
     - added_cap
     - noise_ratio
     - testmode_pad
     - pad peak
     - gate
   * - 1
     - 250 and 230 single 10 um fingers
     - 10000 um
     - 2854 fF
     - 5.21
     - 101 nA
     - 4.23 V (ND, slow_hot)
     - 2.80 V (PS, slow_hot)
   * - 2
     - 77 and 69 units of 2 x 20 um
     - 10000 um
     - 2451 fF
     - 4.60
     - 13.2 nA
     - 4.26 V (ND, slow_hot)
     - 2.82 V (PS, slow_hot)
   * - 3, schematic
     - 64 and 58 units of 2 x 20 um
     - 15000 um
     - 2080 fF
     - 4.03
     - 7.8 nA
     - 4.28 V (ND, slow_hot)
     - 2.62 V (PS, slow_hot)
   * - 3, kept, extracted
     - 54 and 49 units of 2 x 20 um
     - 15000 um
     - 1925 fF
     - 3.79
     - 5.1 nA
     - 4.29 V (ND, slow_hot)
     - 2.62 V (PS, slow_hot)

The pad peak of attempt 1 is its 4.10 V at the macro's pad plus the 0.13 V of pad-path metal that the bond pad
adds. On the schematic the pad leakage of attempts 2 and 3 is also met at the hot crossings sf and fs (16.7 and
4.6 nA, and 13.9 and 5.3 nA).

**Why the capacitance and noise rows stay out of reach.** At slow_hot and 2.5 V forward the best schematic unit
passes 1.53 mA/fF (PMOS) and 1.18 mA/fF (NMOS), so 1.33 A costs about 870 fF of DP and 1130 fF of DN, which is
what the schematic of attempt 3 measures. The drawn fingers pass more (see the layout notes), but the drawn pad
bus adds its own sidewall capacitance (about 0.7 pF at 3 um between teeth), which a narrower bus trades against
pad-path resistance. The drop can grow only as far as the rail falls. Even a clamp that held the rail at 0 V would
leave the primaries 4.3 V, and the current per fF at 4.3 V is only about twice that at 2.5 V, because the bulk
resistance (rjundo and rwello) carries the current linearly above the knee. The primaries would still add about
1 pF, over three times the 300 fF row. The noise ratio follows the pad admittance: 5.21, 4.60, 4.03 and 3.79 at
2.9, 2.5, 2.1 and 1.9 pF, against 1.8 at 300 fF. Both rows stay in ``signoff/pending`` as attempt 3 of 3 with these
figures.

Each attempt has a record of its own, which the locked added_cap and noise_ratio rows name as their three attempts:
`attempt 1 <attempts/hv_primaries_1.md>`_, `attempt 2 <attempts/hv_primaries_2.md>`_ and
`attempt 3 with the design kept <attempts/hv_primaries_3.md>`_. Each gives the primaries and clamp tried, added_cap
and noise_ratio at typical and the worst 2 kV pad peak with the run and commit that made each figure, says plainly
where the history names no run, and gives why the rows stay unmet. The figures of attempts 1 and 3 were run again
on their own commits, and those of attempt 2, which no commit holds, on a reconstruction of its pad load.

**The kept primaries rested on one of two readings of the kit's card.** Each unit is drawn as one hv PCell of two
20 um fingers round a shared drain, and the schematic says the same (w = 40 um, ng = 2). Magic extracts it as two
single fingers, and the card gives two single fingers less bulk resistance than one ng = 2 instance. At a unit's
share of 1.33 A at slow_hot, DN dropped 2.82 V as the ng = 2 instance and 2.51 V as two fingers, so the 4.29 V ND
pad of the 54 and 49 units would have been near 4.6 V on the card's reading. We do not know which reading the
silicon follows, so the primaries are now signed off on the pessimistic one. ``brunt_tools.netlist`` merges the
fingers of each unit of Magic's extraction back into the schematic's ng = 2 instance, with the junction areas
summed, and the configurations name that netlist (``extracted``). DC runs of one ng = 2 unit at slow_hot sized the
cell again:

.. list-table:: One ng = 2 unit at its share of 1.33 A, slow_hot (DC runs of single kit units)
   :header-rows: 1

   * - Units
     - 49
     - 54
     - 60
     - 64
     - 68
   * - DP drop
     - 3.01 V
     - 2.81 V
     - 2.62 V
     - 2.51 V
     - 2.42 V
   * - DN drop
     - 2.82 V
     - 2.65 V
     - 2.48 V
     - 2.39 V
     - 2.31 V

DP is now 64 units and DN 60, which keeps the cell's own row (2.55 V) on the ng = 2 reading: 2.51 V at slow_hot
(``signoff run signoff/brunt_primary.toml``). Both readings of the kept cell, drawn cells extracted, 2 kV at
slow_hot:

.. list-table::
   :header-rows: 1

   * - Reading
     - PS pad
     - ND pad
     - PS gate
     - ND gate
     - TM PS junction
     - TM ND junction
   * - ng = 2, signed off (``signoff run signoff/brunt.toml``)
     - 4.23 V
     - 4.26 V
     - 2.62 V
     - 2.58 V
     - 4.56 V
     - 4.46 V
   * - Magic's single fingers (``signoff sim -D own_netlist="" ... --corner slow_hot --at kv=2``)
     - 3.93 V
     - 4.00 V
     - 2.61 V
     - 2.58 V
     - 4.20 V
     - 4.18 V

The pad rows hold under both. The cost is capacitance and noise: added_cap is 2295 fF and noise_ratio 4.36 at
typical, against 1925 fF and 3.79 for the 54 and 49 units that Magic's reading had allowed. brunt_tmin keeps its 55
units a side, because on the ng = 2 reading TM still stays under the 5 V junction rule (4.56 V) and its cell row
under 3.0 V (2.78 V at slow_hot). The clamp's ten-finger units give the same rail on either reading (``clamp_on``
at slow_hot, 1.601 V on the schematic and on the extracted fingers), because the bulk network carries none of its
channel current.

Low-capacitance primaries from the kit's ESD diodes
---------------------------------------------------

The option brunt_primary_esd replaces the hv drain junctions with the kit's ESD diode cells, diodevdd_2kv (DP)
and diodevss_2kv (DN), one instance a unit. Everything else is the macro of the specification, and
``signoff/brunt_lowcap.toml`` judges it with our own rows at the specification's limits. Records of the three
attempts at its capacitance and noise rows are in doc/attempts (esd_primaries_1.md to _3.md).

**Units per side.** The pad rows are weakest at slow_hot, where the clamp rail peaks at 1.86 V in a 2 kV strike.
The units' drop grows cold, where the rail is lower, so the pad peak is highest hot and the forward drop at
1.33 A is highest cold. Each unit adds about 26 fF of junction at the pad. On the schematic, with the hv cell's
drawn pad path standing in for the option's (``signoff sim signoff/brunt_lowcap.toml`` at commit 5578bb0 with the
cell's netlist rewritten to each count; cap and noise at typical, strikes at slow_hot, drop at slow):

.. list-table::
   :header-rows: 1

   * - DP and DN units
     - added_cap
     - noise_ratio
     - PS pad
     - ND pad
     - Forward drop, cold
   * - 6 and 4
     - 394.8 fF
     - 1.468
     - 4.525 V, missed
     - 4.716 V, missed
     - 3.01 V
   * - 7 and 5
     - 446.6 fF
     - 1.545
     - 4.268 V
     - 4.340 V
     - 2.62 V
   * - 8 and 6
     - 498.3 fF
     - 1.622
     - 4.073 V
     - 4.086 V
     - 2.41 V

Seven and five are the fewest that meet the pad rows. They drop 2.62 V at 1.33 A cold, over the 2.55 V that the
forward-drop row allows (the pad limit less the 1.75 V clamp rail budget and 0.2 V of wiring, as for the hv
primaries). The diode models carry no process spread, and 0.16 V of pad margin at slow_hot is little against it,
so we keep eight and six, which meet the drop row with 0.14 V to spare.

**Design failure: the kit's cells bring their own metal.** The first drawn cell of eight and six units read
711.9 fF and a noise ratio of 1.943 at typical (commit 9d3b65c, ``signoff sim signoff/brunt_lowcap.toml cap
noise --corner typical -j 2``), against 498 fF and 1.622 on the schematic. Cause: each kit ESD cell holds a Metal1
and Metal2 comb for its pad and rail, interleaved over its junction, and a C-only Magic extraction of one bare unit
gives 14.4 fF (diodevdd_2kv) or 13.5 fF (diodevss_2kv) at its PAD net, more than half of its junction's
capacitance. Of the 214 fF of wiring at PAD in the drawn cell, about 196 fF is the kit cells' own metal and about
18 fF ours. The diode cards scale their junction capacitance with area alone, so we take the cells' metal as a
load of its own and keep it in the cell's netlist. No layout of ours can remove it. Fix: none within the cell;
the noise row then misses, and the units are the same as on the schematic, because the pad rows and the drop row
set them.

**Design failure: the pad path.** The same cell's drawn pad path read 0.137 and 0.162 ohm and its rails 0.094
and 0.102 ohm, so the 2 kV pad peaks at slow_hot rose to 4.299 V (PS) and 4.321 V (ND), and with seven and five
units to 4.518 and 4.617 V, over the row (``signoff sim signoff/brunt_lowcap.toml hbm_ps hbm_nd --corner
slow_hot --at kv=2 -j 2``, commit 9d3b65c, and an export of it with seven and five units). Cause: the pad and rail
stripes were 6 um wide and fed each row from one end, and the via stacks down to the kit cells' Metal2 combs
were the larger part of each pad path. Fix: DP now stands over DN with the pad port between the rows, a 24 um
corridor of TopMetal1 and TopMetal2 feeds each row at its middle, the pad stacks cover the middle arms and the
spines beside them, and the rails' stacks and stripes sit on Metal2 bars of their own beyond the units' end arms.
The pad paths fell to 0.079 and 0.093 ohm and the rails to 0.041 and 0.053 ohm (``make layout``), for 14 fF more
wiring at PAD. TopMetal2 over the whole pad band would have cost 5 to 7 fF more in Magic's figures, so the band
is TopMetal1 alone. ``signoff run signoff/brunt_lowcap.toml`` at commit 76a93ec then reads 4.143 V (PS) and
4.171 V (ND) at slow_hot, 726.0 fF and a noise ratio of 1.964 at typical.

**Trade, drawn.** A drawn unit adds about 40 fF at the pad, 26 fF of junction and 14 fF of the kit cell's metal, and
each further unit a side takes 0.2 to 0.4 V off that side's pad peak at slow_hot. Seven and five drawn units gave
637.4 fF and 1.831 with the first pad path and missed both pad rows, and six and five gave 595.2 fF and 1.767
(attempt 2's runs, first pad path), which meets the noise row and misses the pad rows. The noise row needs a clamp
rail near the 1.60 V that a clamp with its gate on the rail gives at slow_hot, against 1.86 V with the present
driver. Halving Rs is no lever once the cell is drawn. With 553 fF on the pad the receiver's inductive input
resonates near 1 GHz through the smaller resistor and the ratio rose to 3.11.


Secondary stage
---------------

- **Pad leakage blamed on the primaries.** At 0.6 V, 85 C and fast the pad leaked 101 nA, and we took it for the
  primaries' subthreshold current. A DC run of the cells alone showed that the primaries net only 16.5 nA (DP feeds
  28.7 nA in, DN draws 12.2 nA out), while the secondaries' NMOS drew 118 nA. In the kit's lv NMOS model a 0.5 um
  long device leaks about ten times more than one of minimum length (5.1 against 0.52 nA for a 0.5 um wide unit),
  because the halo raises the threshold of short devices, and the forward drop at 24 mA is the same. DSN is now
  20 units of 0.5/0.13 um and DSP 20 units of 0.5/2 um (1.45 nA, seven times less than at 0.5 um). With 20 units
  an instance carries at most 1.59 mA, near the lv NMOS IMAX of 1.54 mA (NS at slow_hot, signoff run).

- **Secondary drop above its 1.0 V budget when cold.** 24 units of 0.5 um a side drop 1.020 V at the slow corner at
  their 24 mA peak. The drop moves only logarithmically with width (1.010 V at 1 um units and 0.997 V at 2 um, for
  43 fF and 82 fF). We kept 0.5 um units and took the 20 mV from the rail budget, because the clamp rail sits well
  below 1.90 V.
- **Floating resistor bodies.** The kit's resistor symbols put the body on ``sub!``, which ngspice keeps local to
  each subcircuit, so the body floated and the operating point failed with a singular matrix. Every rppd and rhigh
  body is tied to VSS in the schematic.

Clamp trigger
-------------

- **A plain RC timer cannot meet the hold and the ramp together.** Changing its tau or trip ratio moves both times
  together. We split it into a short edge detector (1 Mohm and 0.30 pF, tau near 0.3 us) and a hold node (2 Mohm
  and 2.5 pF, tau near 5 us) that only the detector can set, through MSET. A 10 us ramp moves the detector by tens
  of millivolts, so it never sets the hold node.
- **A weak PMOS pull-up on TRIG failed the ramp.** With a 0.5/4 um PMOS and 150 fF on TRIG, the ramp passed 80 mA at
  typical and 115 mA at fast_cold. The hv PMOS stays below threshold until VDD is near 0.7 V, so TRIG lagged VDD by
  0.6 V and the driver fired. A 1 Mohm rhigh pull-up tracks VDD at any supply with a fixed 0.15 us lag and still
  keeps TRIG low during a strike.
- **Short hold at slow_hot.** The first hold node (1.5 Mohm, 4 um MHN) held 1.21 us at slow_hot. We raised RH to
  2 Mohm and MHN to 10 um.
- **Rail overshoot during the first nanoseconds.** A driver alone lags a rail rising at up to 4 V/ns, and the rail
  overshot to 2.73 V at typical. 20 pF of rail decoupling still gave 2.80 V. A 16 pF cap_cmim from VDD to the clamp
  gate (a gate-coupled start) removes the overshoot at every corner, where 5.4 pF still left 1.81 V.
- **A wider clamp shortened the hold.** The 15000 um clamp of attempt 3 pulls the driven rail to about 1.0 V during
  the hold row, and the hold node then releases sooner: 0.82 us at slow_hot on the schematic. RH went from 2 to
  3 Mohm (1.25 us), but the drawn clamp, whose single-finger devices are stronger than its ten-finger schematic
  instances, gave 0.98 us at slow_hot in the first extracted ``signoff run``. 4 Mohm gave 1.15 us, and 8 fixed-seed
  mismatch samples at slow_hot then reached down to 1.04 us.
- **The hold missed its row at a crossing.** With fast transistors and fast passives, cold or at 27 C, the clamp
  holds the driven rail near 0.9 V. The hold node then starts low, and MHN (10 um) could not hold TRIG against RT
  with a cold threshold: TRIG crept up to the NOR's threshold and the clamp let go for a moment at 0.63 us
  (``make crossings``, drawn cells extracted, RH of 5 Mohm). MHN is now 40 um, so that it holds TRIG with less gate
  drive, and RH is 5 Mohm. The hold is 2.08 us at slow_hot, and 1.41 and 1.28 us at the two crossings. The worse
  one, fast transistors with fast passives at -20 C, is now a corner of ``signoff/brunt.toml``, so every row runs
  there. The hold node's time constant is now near 12.5 us, longer than the 10 us ramp, which is harmless because
  the ramp never sets the hold node; only the edge detector's 0.3 us faces the ramp.
- **Where matching matters.** The hold ends where the slowly falling hold node lets TRIG rise through the NOR's
  threshold, so threshold mismatch in that chain becomes time. ``hold_time_mismatch`` runs 8 fixed-seed samples at
  slow_hot: 1.87 to 2.37 us, with a sigma of 0.16 us. The ramp row's 20 samples at fast_cold cover the other place
  where matching matters, the NOR's trip point against the edge detector's lag. The clamp's 750 fingers and the
  primaries average their mismatch away, and the driver's large stages switch rail to rail.
- **Mismatch in MSET shortened the hold.** With the rail driven to 2.5 V through 10 ohm, the clamp holds it near
  0.85 V at fast_cold_fastpass. A 10 um MSET charged the 2.5 pF hold node only to about 0.51 V before the edge
  detector closed it, so MHN sat in weak inversion against RT from the start, and TRIG crept up to the NOR's
  threshold after HOLD had fallen by only about 45 mV. Eight fixed-seed samples gave 1.08 to 1.83 us there (sigma
  0.25 us), and 1.13 to 2.71 us at slow. In the shortest sample HOLD was set at 0.504 V against 0.518 V nominal.
  With the mismatch of one group of devices switched off at a time, that sample held 1.31 us without MSET's,
  1.12 us without MHN's, 1.11 us without the resistors' and 1.08 us without the capacitors', so MSET's threshold,
  through the level it left on HOLD, set the hold.
- **MSET is now 20 um and CH 1.2 pF.** MSET charges HOLD to within 5% of the rail at every corner before DET closes
  it, so its threshold no longer sets the hold. With CH still at 2.5 pF every sample at fast_cold_fastpass outlasted
  the 5 us record and the mismatch row had nothing to compare, so CH is now 28 by 28 um. The hold is 3.28 us at
  slow_hot and 3.78 us at fast_cold_fastpass, and outlasts the record at typical, slow and fast_cold. The eight
  samples give 3.26 to 3.31 us at slow_hot and 3.74 to 3.82 us at fast_cold_fastpass (``signoff run
  signoff/brunt.toml``), and ``hold_time_mismatch`` now samples both corners and keeps 1.3 us in every sample. The
  old design's release moved with the simulator's step (1.30 us with 2 ns steps, 1.42 us with 20 ns steps); the
  new one does not (3.7765 and 3.7766 us). The timer cell shrank from 120 by 59 um to 107 by 59 um.
- **The rhigh bodies' capacitance is already at the terminals.** Magic leaves each rhigh body's capacitance on a
  floating net of its own (about 24, 24 and 109 fF for RE, RT and RH). The kit's rhigh model puts the body's area
  and perimeter capacitance at the two terminals, half at each, in the simulated instance: 16 fF at each end of RE
  and RT and 80 fF at each end of RH (``signoff sim signoff/brunt.toml rhigh_body --corner typical``). DET, TRIG
  and HOLD therefore carry it, and moving Magic's copy onto them would count it twice, so the floating copy stays.
- **Retriggering under a sustained overvoltage is designed behaviour.** With the rail held at 2.5 V through 10 ohm
  (the hold row's drive, left on), the clamp releases after its first hold, the rail jumps towards 2 V, the edge
  detector takes the jump for a strike and the clamp turns on again. From then on it runs as a relaxation
  oscillator that keeps the rail below 2.0 V. A supply held above the specification's 1.32 V by a source stiff
  enough to pass that current is treated as a strike that goes on, and the clamp keeps the receiver's rail near
  1 V. When the drive returns to the supply, the clamp lets go. ``make overdrive`` (12 us of overvoltage, then the
  supply; drawn cells extracted) gives:

  .. list-table::
     :header-rows: 1

     * - Corner
       - First hold
       - Period
       - Mean clamp current
       - Lowest clamp current
       - Rail
       - Clamp current back at the supply
     * - typical
       - 5.32 us
       - 108 ns
       - 152 mA
       - 67 mA
       - 0.89 to 1.70 V
       - 0.4 nA
     * - slow_hot
       - 2.10 us
       - 77 ns
       - 143 mA
       - 58 mA
       - 0.95 to 1.80 V
       - 4.1 nA
     * - fast
       - 6.50 us
       - 56 ns
       - 157 mA
       - 88 mA
       - 0.82 to 1.50 V
       - 99 nA

Supply edges and the level condition
------------------------------------

**A fast supply edge set the hold.** The supply-edge bench (``benches/supply_edge.sp``) powers the macro with its
receiver through the ramp bench's 0.5 ohm and bond: a power-up from 0 V in ``ramp``, 8 us at the supply, a
brown-out that falls in 0.1 us and stays at 0 V for 4 us, and a recovery in ``edge``. With the timer as it was, a
0.1 us power-up and a 50 ns recovery each turned the clamp on at 439 mA for 4.98 us at fast and held the rail at
1.01 V, below the supply's 1.08 V minimum. At fast_cold a 1 us ramp or edge still gave 458 mA for 2.2 to 2.3 us
(``make supply``, extracted, each corner at its own supply). MSET set HOLD whenever the rail rose by about 0.75 V
within the edge detector's 0.3 us, whatever level it reached, and nothing tied the hold to an overvoltage.

**The rail alone cannot show an overvoltage while the clamp is on.** The gate-coupled start (CG) and TRIG's lag
turn the clamp on during any fast rail edge, and the clamp then holds the rail below the source. In the hold bench
the rail peaked at 1.08 to 1.28 V at the six corners, below the 1.32 V supply maximum, and in a 2 kV PS strike at
1.35 V at fast_cold_fastpass (runs of the schematic timer and driver in the macro, outside signoff). A level condition on the
rail during that first pulse would have to sit below 1.32 V. The mend therefore lets the first pulse end, as it
did before, and looks at the rail once the clamp has let go. A supply within its range then settles at 1.32 V or
less, while the hold bench's 2.5 V drive takes the rail to about 2.2 V and a strike's tail takes it as high as
it must.

**A diode stack in series with MSET has no usable knee.** With one diode-connected hv PMOS in series, the stack
passed 11 uA at 1.32 V at fast and only 22 uA at 2.0 V at slow; with two, 121 nA at 1.32 V at fast and 2 nA at
2.0 V at slow (DC sweeps of the stack alone, schematic). Each device adds its subthreshold slope and its spread
between fast and hot and slow and cold, so no stack both stays off at 1.32 V and charges HOLD at 2 V.

**The level detector.** MSET powers a detector from VDD while DET lags the rail, so that it draws nothing once
DET has caught up. The detector is a stack of two 2 by 2 um hv NMOS diodes (MD1 over MDL) whose lower diode
mirrors four times its current into MNS, against a 100 kohm rhigh pull-up (RP). Where the mirror pulls P one PMOS
threshold below the rail, MFP lifts the mirror's input to S and latches the detector, and MSETH charges HOLD to
the rail. MHN, RH and CH hold TRIG as before. The trip lies near the zero-temperature-coefficient current of the
stack, and RP's falling resistance with temperature offsets part of the stack's falling threshold:

.. list-table:: Rail level that sets HOLD, midway between the highest 50 mV step of the rail that leaves HOLD low and the lowest that sets it (``signoff run signoff/brunt.toml``, bench model, block deck timer_trip, extracted timer)
   :header-rows: 1

   * - typical
     - slow
     - fast
     - slow_hot
     - fast_cold
     - fast_cold_fastpass
   * - 1.675 V
     - 1.825 V
     - 1.475 V
     - 1.825 V
     - 1.525 V
     - 1.625 V

A DC sweep of the detector alone on the schematic gives the same order, and 1.38 V with fast transistors, slow
passives and 85 C, the lowest of the crossing corners. Twelve fixed-seed mismatch samples of that sweep at fast
spread the trip with a sigma of 13 mV, so the lowest crossing keeps 4.6 sigma above 1.32 V. With the slow gate
release described below, the supply-edge bench at the ten crossing corners, each at 1.32 V with a 0.1 us power-up
and a 50 ns recovery, set no hold: the clamp carried 313 to 433 mA for at most 0.46 us a edge. At the supply
requirement's 1 us it passed at most 0.41 mA, with fast transistors, slow passives and 85 C (``signoff sim
crossings/brunt.toml supply_edge --corner`` the ten crossings ``--at vdd=1.32 -j 4``, extracted).

**The detector settled half way without a latch.** Before MFP, the detector and the clamp regulated each other:
the rail rose to the trip, HOLD crept just past MHN's threshold, the clamp pulled the rail back down and the
detector let go, which left HOLD at 0.61 V and a hold of 2.6 us at fast. MFP latches the detector for as long as
MSET powers it, so HOLD follows the rail.

**A hard release during a strike overshot.** When TRIG let go with 0.5 A of a 2 kV strike still flowing, MN3
(100 um) emptied the clamp gate in nanoseconds and the strike drove the rail to 3.9 V at slow_hot before the
detector could act, 4.83 V on the receiver gate. A 4 um MN3 still left 3.95 V, because the detector's P node then
took 30 ns to fall. MN3 became 2 by 2 um, with a 5 kohm rppd (RG) beside it that lets the gate down over about
180 ns (the model's fitted toff at typical), so the rail rose at about 10 mV/ns once the first pulse ended and the
detector caught it near its trip. RG also holds the gate where the driver has no headroom, so a 1 us power-up
lifted the gate by 0.2 V instead of 0.6 V. That release was still too fast at one crossing, and RG now works
alone (below).

**A longer first pulse failed the supply edge.** Doubling CT so that the first pulse outlasted more of a strike
turned a 1 us ramp at fast_cold into a 315 mA pulse, because TRIG's lag grew with it. CT stays at 10 by 10 um.

**The timer's own bench sat on the trip.** Its 1.8 V rail lies just below the slow trip of 1.825 V. The bench now drives
2.2 V, the level that the hold row's drive reaches once the clamp lets go.

**The level detector's stubs missed their vias.** A stub drawn upwards from a drop started above its Via1 and left
S and L open (LVS, ``signoff run signoff/brunt_timer.toml``). The drop now starts an upward stub below the via.

**Figures before and after.** All from drawn cells extracted. The first column is the edge detector that set
HOLD alone, the second the level detector with a 5 kohm RG and a 2 by 2 um MN3, the third the level detector with
a 9 kohm RG alone and a 0.86 pF CE (the crossing miss below).

.. list-table::
   :header-rows: 1

   * - Case
     - Edge detector
     - Level detector
     - Slow release
     - Run of the last column
   * - 0.1 us power-up and 50 ns recovery, worst clamp current and time at 100 mA or more
     - 458 mA for 8.0 us (fast_cold)
     - 447 mA for 0.40 us, no hold (fast_cold)
     - 452 mA for 0.52 us, no hold (fast_cold)
     - ``make supply``
   * - the same, lowest rail after the recovery
     - 0.97 V (slow_hot)
     - back at the supply once the first pulse ends (0.98 V during it, slow_hot)
     - back at the supply once the first pulse ends (1.00 V during it, fast_cold)
     - ``make supply``
   * - shortest ramp and edge with 1 mA or less at every corner
     - 5 us ramp and 2 us edge (fast_cold)
     - 1 us ramp and 1 us edge; at fast_cold 0.8 us is met and 0.7 us is not
     - 1 us ramp and 1 us edge; at fast_cold 0.8 us is met and 0.7 us is not, at fast 0.6 us passes 0.84 mA and
       0.5 us 2.26 mA
     - ``make supply``; ``signoff sim signoff/brunt.toml supply_edge --corner fast_cold,fast --at
       ramp=0.6u,0.7u,0.8u --at edge=0.6u -j 4``
   * - hbm PS gate, 2 kV
     - 2.62 V (slow_hot)
     - 2.86 V (slow_hot)
     - 2.66 V (slow_hot)
     - ``signoff sim signoff/brunt.toml hbm_ps hbm_ns hbm_pd hbm_nd --at kv=2,4 -j 4``
   * - hbm PS gate, 2 kV, slow transistors with fast passives at -20 C
     - not run
     - 3.02 V
     - 2.75 V
     - ``signoff sim signoff/brunt.toml hbm_ps hbm_nd --corner slow_hot --at temp=-20 --at kv=2 -j 4``
   * - hbm ND pad, 2 kV
     - 4.26 V (slow_hot)
     - 4.27 V (slow_hot)
     - 4.26 V (slow_hot)
     - as the PS gate
   * - hbm PS gate, 4 kV (stretch)
     - 3.10 V (slow_hot)
     - 3.12 V (slow_hot)
     - 3.11 V (slow_hot)
     - as the PS gate
   * - hold_time, 2.5 V through 10 ohm
     - 3.28 us (slow_hot)
     - 3.86 us (slow_hot)
     - 3.77 us (slow_hot)
     - ``signoff sim signoff/brunt.toml hold ramp step -j 4``
   * - ramp_clamp, 10 us ramp to 1.32 V
     - 0.046 mA (slow)
     - 0.0055 mA (slow)
     - 0.0055 mA (slow)
     - as the hold
   * - step_gate, 100 mV in 1 ns
     - 0.070 V (slow)
     - 0.087 V (slow)
     - 0.089 V (slow)
     - as the hold

The first two columns come from ``signoff run signoff/brunt.toml`` and ``make supply`` of their designs.

**The requirement and the trade.** The datasheet asks for a power-up and a recovery from a brown-out of at least
1 us from 0 V to the supply, with at most 0.5 ohm of supply impedance. A faster edge lets TRIG lag the rail and
turns the clamp on for its first pulse: up to 452 mA for at most 0.52 us a edge with the slow release, after which
the rail returns to the supply and no hold follows, whatever the edge and at every corner. The cost is in the
strike: the first pulse ends while a 2 kV strike still carries a few hundred mA, and the rail rises to the trip
before the hold takes over. With the 5 kohm RG and MN3 the PS gate at slow_hot rose from 2.62 to 2.86 V against
the 3.0 V limit, and to 3.02 V at one crossing, which the slow release below mends. The timer grew from 107 by
59 um to 158 by 59 um, and to 170 by 59 um with the larger CE. Under a sustained overvoltage the clamp now holds
for the full hold each time it trips (``make overdrive``, drawn cells extracted, 12 us at 2.5 V through 10 ohm, then the supply). The bench's
measurement looked for the old relaxation's periods of about 100 ns and found fewer than two, so it now prints the
longest hold, the releases between holds and the longest of them. The figures are of the slow release (``make
overdrive``, whose record now bounds the step at 2 ns: at fast the step collapsed where the detector's latch
snapped, and the run stopped at 4.95 us):

.. list-table::
   :header-rows: 1

   * - Corner
     - Longest hold
     - Releases
     - Longest release
     - Mean clamp current
     - Rail
     - Clamp current back at the supply
   * - typical
     - 5.76 us
     - 2
     - 126 ns
     - 154 mA
     - 0.91 to 1.74 V
     - 87 nA
   * - slow_hot
     - 4.29 us
     - 3
     - 162 ns
     - 147 mA
     - 0.97 to 1.91 V
     - 63 nA
   * - fast
     - 4.86 us
     - 3
     - 66 ns
     - 161 mA
     - 0.83 to 1.59 V
     - 11.7 uA

With the 5 kohm RG and MN3 the releases were 66, 91 and 43 ns long and the clamp current back at the supply 0.4 nA,
4.1 nA and 406 nA. RG alone lets the gate down more slowly, so each release lasts longer and the rail rises less
far, and at the end of the record the gate of the last hold is still coming down at every corner.

**The 2 kV PS gate missed its row at a crossing.** With slow transistors, fast passives and -20 C (slow_hot at
-20 C) the 2 kV PS gate reached 3.02 V and the ND gate 2.98 V, while every locked corner met the 3.0 V row
(``signoff sim signoff/brunt.toml hbm_ps hbm_nd --corner slow_hot --at temp=-20 --at kv=2 -j 4``, drawn cells
extracted). The same deck, run outside signoff with a 1 us record and TRIG, GB, HOLD and the detector's nodes saved,
shows the sequence:

- The clamp's first pulse ends at 157 ns, when TRIG passes the NOR's threshold, with 0.47 A of the strike still
  flowing.
- RG and MN3 let the gate down from 1.16 V, and the rail climbs at about 8 mV/ns from 1.18 V.
- The detector's trip is the highest of all corners here (1.91 V on the schematic timer), so P falls and HOLD is
  set only near 265 ns.
- The rail peaks at 2.06 V at 269 ns with 0.22 A still flowing, and the receiver gate rides 0.96 V above it through
  a cold secondary diode.

Two causes add: the latest trip of any corner, and a release fast enough to leave a sixth of the strike's peak
current when the rail gets there. MN3 made the release faster the higher the rail climbed, because its gate GB
follows the rail.

We tried these levers. Each ran in the macro with the timer and driver netlisted from their schematics and every
other cell extracted, on the signoff decks run outside signoff with 1 us records (the schematic timer and driver
gave 3.02 V as landed, as the extracted ones do). The supply column is the 1 us power-up and recovery at 1.32 V
with fast transistors, slow passives and 85 C, where a slower release costs most.

.. list-table::
   :header-rows: 1

   * - Lever
     - PS gate, 2 kV, at the crossing
     - Clamp current at the 1 us supply edge
     - Outcome
   * - as landed: 5 kohm RG and MN3, CE 0.29 pF
     - 3.02 V
     - 0.064 mA
     - the miss
   * - RP of rppd (100 kohm) instead of rhigh, for a trip with less spread
     - trip 1.39 to 1.93 V over the sixteen corners, against 1.37 to 1.91 V
     - not run
     - no gain: rppd's narrower corners are undone by the loss of rhigh's temperature coefficient
   * - stack devices of 1 by 2, 4 by 2 or 2 by 4 um, MNS scaled with them
     - trip spread 0.54 to 0.60 V, lowest trip 1.25 to 1.51 V
     - not run
     - no gain: the spread is that of two hv NMOS thresholds
   * - CT of 14 by 14 um, a longer first pulse
     - 2.92 V
     - 315 mA first pulse at fast_cold
     - fails the supply row
   * - MN3 removed, RG 5 kohm
     - 2.98 V (400 ns record)
     - 0.066 mA
     - too little
   * - RG 10 kohm with MN3, CE 0.6 pF
     - 2.90 V
     - 0.22 mA
     - MN3 still speeds the release
   * - RG alone, 7.5, 8, 8.5, 9 and 10 kohm, CE 0.6 pF
     - 2.87, 2.84, 2.82, 2.79 and 2.73 V
     - 0.16, 0.22, 0.29, 0.39 and 0.72 mA
     - the trade, 9 kohm kept
   * - RG 20 kohm with MN3
     - 2.59 V (400 ns record)
     - 4.4 mA
     - fails the supply row
   * - RG 9 kohm alone, CE 0.29 pF
     - not kept
     - not run
     - the hold row fell to 0.29 us at slow_hot
   * - kept: RG 9 kohm alone, CE 0.86 pF, drawn and extracted
     - 2.75 V (ND 2.69 V)
     - 0.41 mA
     - met, every row kept

The trip figures come from rail steps of the schematic timer alone, 20 mV apart, at the five locked corners,
fast_cold_fastpass and the ten crossings. Of the 0.54 V spread, 0.32 V lies between ss and ff at the same passives
and temperature, 0.12 to 0.14 V between rhigh's corners and 0.10 to 0.14 V between -20 and 85 C. A hold that is set
earlier in a strike was not tried, because during the first pulse the clamped rail of a strike (1.2 to 1.6 V at
this crossing) overlaps the supply's own range, as the section above found.

**The fix.** RG now lets the gate down alone, 9 kohm of rppd in two stripes of 1 by 16.6 um, and MN3 is gone. The
model fits a release time of 0.38 us at slow_hot and 0.45 us at typical (``signoff sim signoff/brunt.toml model
--corner slow_hot,typical -j 2``), against about 0.18 us before. The first pulse still ends near 165 ns with 0.46 A
flowing, but the rail now climbs slowly and reaches the trip near 478 ns, when 0.055 A are left. The secondary then
drops 0.78 V instead of 0.96 V, and the PS gate is 2.75 V, the ND gate 2.69 V (the ``signoff sim`` run above, drawn
cells extracted). At slow, fast_cold and two of the crossings with slow passives the strike is spent before the
rail reaches the trip, and the hold is not set at all.

- **The detector let go before the rail reached the trip.** With the slower release and the 0.29 pF CE, DET caught
  up with the rail before the rail reached the trip, MSET stopped powering the detector and HOLD was never set. The
  hold row fell to 0.29 us at slow_hot and 0.35 us at the crossing (hold bench, schematic timer and driver, outside
  signoff). CE is now 24 by 24 um (0.86 pF), so that the edge detector's time constant is near 0.9 us. When HOLD is
  set, the rail then leads DET by 0.98 to 1.27 V at slow_hot, fast, fast_cold_fastpass and the two crossings with
  fast passives, against 0.83 to 1.09 V with 0.6 pF. The timer cell grew to 170 by 59 um, with MHN and the level
  detector moved east to make room.
- **A 400 ns record hid the late peak.** RG of 10 kohm alone with the old CE read 2.62 V at the crossing in the HBM
  deck's 400 ns record and 2.81 V over 1 us, where the rail climbed on without a hold. With the slow release the
  gate peaks as late as 0.48 us and the rail climbs on until about 0.73 us where no hold is set, so every HBM deck now
  records 1 us. One ``hbm_ps`` run at the crossing takes 14.4 s of CPU against 10.9 s with the 400 ns record.
- **make hbm read the colder run.** The rows of the crossing run ``hbm_ps`` and ``hbm_nd`` at slow_hot a second
  time at -20 C, and make hbm found two records at slow_hot and stopped. It now reads the run whose folder names the
  corner and the kV alone.
- **The cost.** The slower release lifts the clamp gate more on a fast power-up. At the 1 us requirement the clamp
  passes at most 0.084 mA at the six corners of ``signoff/brunt.toml`` and 0.41 mA with fast transistors, slow
  passives and 85 C, against 0.064 mA before. At that crossing a 0.9 us ramp passes 5.5 mA and a 0.8 us ramp fires
  the first pulse (``signoff sim crossings/brunt.toml supply_edge --corner x_fast_hot_low_slowpass --at vdd=1.32
  --at ramp=0.8u,0.9u --at edge=0.8u``), so the requirement keeps 10% of margin in edge time there, where it had
  about 20%. We keep the 1 us requirement. A faster edge's first pulse lasts up to 0.52 us instead of 0.43 us,
  and the driver lost one device.

Crossing corners
----------------

``make crossings`` runs each block's bench and the macro's benches once, outside CI, at eleven corners that the
specification's ranges allow beyond the five locked ones: slow transistors with fast passives cold, fast and hot at
1.08 V (with fast and with slow passives), sf and fs at both ends, typical transistors with slow and with fast
passives, slow and hot with slow passives, and fast and cold with fast passives. All figures are with the drawn
cells extracted.

- Every HBM row, both TM strike rows, the ramp, step, test-mode and quiescent rows, the receiver's phase margin and
  every block's own row were met at every crossing. The worst were the ND pad at 4.31 V and the PS gate at 2.62 V
  (both slow and hot with slow passives), the pad leakage at 11.7 nA (sf), the ramp at 0.040 mA (fs, cold) and the
  step at 0.073 V (slow and hot with slow passives).
- The hold missed its row with fast passives at 27 C (0.69 us) and at -20 C (0.63 us). The mend is in the clamp
  trigger section above; after it the hold is at least 1.42 us at every crossing (typical transistors with fast
  passives), and fast and cold with fast passives is a corner of ``signoff/brunt.toml``.
- The quiescent rail current, which the specification judges at typical alone, reaches 144 nA with fast
  transistors, hot, at 1.08 V, against its 200 nA limit, nearly all of it the clamp's subthreshold current.
- The receiver's own bandwidth falls to 0.98 GHz with slow transistors, cold, and fast passives (``tia_bw``, which
  no row judges).
- After the primaries were resized for the ng = 2 reading (64 and 60 units) and the timer's MSET and CH changed,
  ``make crossings`` ran again at the ten crossings that remain outside ``signoff/brunt.toml``. Every row was met
  except the two that are out of reach. The worst were the ND pad at 4.27 V, the PS gate at 2.63 V and the TM
  junction at 4.57 V (slow and hot with slow passives), the hold at 3.15 us (slow transistors with fast passives,
  cold), the pad leakage at 13.8 nA (sf, at the row's 85 C), the ramp at 0.040 mA (fs, cold) and the step at
  0.073 V. The quiescent current, judged at typical alone, reached 149 nA with fast transistors, hot, at 1.08 V.

- With the level detector, the shortest benches ran again at the ten crossings (``signoff sim crossings/brunt.toml``,
  drawn cells extracted). The hold was at least 3.93 us (slow transistors with fast passives, cold). The supply
  edge at 1.32 V set no hold after a 0.1 us power-up or a 50 ns recovery (at most 0.36 us at 100 mA or more) and
  passed at most 0.064 mA at the 1 us requirement. The 2 kV PS gate was at most 2.81 V at nine crossings, but
  **3.02 V with slow transistors, fast passives and -20 C**, over the 3.0 V limit (ND 2.98 V, pads 4.11 and
  4.07 V). That corner has the highest trip, near 1.93 V on the schematic, so the rail climbs to 2.06 V after the
  first pulse lets go before the hold is set, and the receiver gate rides about 0.96 V above it. The slow release
  in the section above mends it, and the PS and ND gates at 2 kV there are rows of ``signoff/brunt.toml``
  (hbm_ps_gate_slow_cold_fastpass and hbm_nd_gate_slow_cold_fastpass, slow_hot at -20 C).
- With the slow release the shortest benches ran again at the ten crossings (the jobs of ``make crossings`` with
  ``-j 4``, drawn cells extracted; the brunt_primary and brunt_tmin jobs were not run, since those cells did not
  change). Every row was met except the two that are out of reach. The worst were:

  .. list-table::
     :header-rows: 1

     * - Row
       - Worst at the crossings
       - Crossing
     * - 2 kV PS and ND gate
       - 2.75 and 2.69 V
       - slow transistors with fast passives, cold
     * - 2 kV PS and ND pad
       - 4.25 and 4.28 V
       - slow and hot with slow passives
     * - TM strikes, TMI gate and junction
       - 2.14 V (ND) and 4.58 V (PS)
       - slow transistors with fast passives, cold; slow and hot with slow passives
     * - supply edge at 1 us, clamp current
       - 0.41 mA
       - fast and hot with slow passives
     * - supply edge at 0.1 us and 50 ns, time at 100 mA or more
       - 0.46 us, no hold
       - fast and hot with slow passives
     * - hold
       - 3.84 us
       - slow transistors with fast passives, cold
     * - ramp and step
       - 0.0057 mA and 0.088 V
       - fast and hot with slow passives; slow and hot with slow passives
     * - timer's trig_hold and driver's gate_rise
       - 8.31 us and 11.1 ns
       - slow transistors with fast passives, cold; slow and hot with slow passives
     * - pad leakage in test mode
       - 13.8 nA
       - sf

  The quiescent current, judged at typical alone, reached 150 nA with fast transistors, hot, at 1.08 V. Because the
  rows of the crossing name slow_hot at -20 C, the HBM job of ``make crossings`` now also runs ``hbm_ps`` and
  ``hbm_nd`` at -20 C at every crossing, where the gate was at most 2.75 V.

Test-mode pin
-------------

- **TM had no primary diodes.** A 2 kV strike on TM took TM to 1812 V and TMI to 148 V. ``brunt_tmin`` now gives TM
  a primary pair into VDD and VSS, served by the rail clamp, with RTI (2 Mohm) as its series resistor and one 2 um hv
  diode a side at TMI. The primaries use the pad's unit and are sized for the 5 V junction rule rather than the
  4.5 V pad row, 55 units a side, because TM has no capacitance limit. With 40 units a side (1.6 mm) TM reached
  4.92 V at typical.

Layout
------

- **The schematic's two-finger unit is weaker than its drawn fingers.** A 40 um ng=2 instance drops 2.41 V at a
  unit's share of 1.33 A, while the same unit extracted as two 20 um devices drops 2.15 V (typical, one ngspice
  run of each). The kit's card puts one rwello per instance, sized by the finger width, so two fingers in one
  instance share one well resistance that two devices each have. Sizing on the schematic therefore overstated the
  drop by about 0.26 V, and the extracted pad peak of attempt 3 at 64 and 58 units was only 4.05 V (ND, slow_hot).
  We sized the design on the extracted cell at first, to 54 and 49 units and 4.29 V. Which reading the silicon
  follows is not known, so the primaries are now signed off on the ng = 2 reading, with 64 and 60 units (see the
  primaries section).
- **The primaries had tie rings of their own type only.** DP's well had an ntap ring and DN a ptap ring, which hold
  the well and the substrate but carry majority carriers only. Pushed a diode drop beyond a rail on a powered part,
  DN's drains inject electrons that nothing at VDD collected, and DP's well drives holes into the substrate
  through the vertical PNP, the parasitic thyristor of "A Study of CMOS Device Latch-up Model with Transient
  Radiation" (sections 2.3 and 3.1). DN and DNT now sit in an n-well ring with ntap at VDD, and the wells of DP and
  DPT in a ptap ring at VSS, each outside the old ring and tied to its rail by a Metal2 or Metal3 track under the
  pair. The pad capacitance moved from 1924.8 to 1925.6 fF (``cap`` at typical, 54 and 49 units).
- **The inner tie rings were not closed.** The tie columns stop 0.4 um short of the bars for Cnt.b, which left a gap
  in the diffusion at every column end. Our ring check (``layout/ring_check.py``), which traces the nets from the
  labels and takes a ring only where its diffusion is closed, counted every primary drain as lacking its inner
  ring. Short strips of Activ without contacts now close the gaps in the inner and outer rings alike, and both
  cells pass the kit's deck.
- **The collector rings reached their rails through one narrow track.** Each collector ring faces the header of
  the other rail, so the first rings met their own rail only along their bottom side, through a Metal2 (VDD) or
  Metal3 (VSS) track 1 um wide and about 77 um long, with a Metal1 frame 0.84 um wide round the ring. A ring that
  collects tens of mA during a latch-up injection rose by hundreds of mV at its far side. Our ring check now
  prints the worst resistance from any contact of each ring to its rail's pin shape, solved on a resistor network
  of the drawn metal and cuts (row collector_ring_ohm, at most 1 ohm). Each ring is now strapped along its whole
  length: Metal1 and Metal2 in the room beside the pad header, Metal1 to Metal5 over the other three sides, with
  the outer side running 14 um under the other rail's header, and a block from its bottom side down to a
  TopMetal1 and TopMetal2 band that joins its rail's header beneath the pair (VSS above, VDD below). The TM header
  of ``brunt_tmin`` now stops at its lowest tooth, and the TM track rises to it on Metal3 under the bands. The
  cells grow from 138 to 155 um (``brunt_primary``) and from 177 to 194 um (``brunt_tmin``) in height.

  .. list-table::
     :header-rows: 1

     * - Worst ring to rail
       - Before
       - After
     * - DN, DP collector rings
       - 17.80, 17.68 ohm
       - 0.763, 0.763 ohm
     * - DNT, DPT collector rings
       - 16.53, 16.60 ohm
       - 0.689, 0.696 ohm
     * - DN, DP tie rings (ptap, ntap)
       - 0.788, 0.716 ohm
       - 0.787, 0.716 ohm
     * - DNT, DPT tie rings (ptap, ntap)
       - 0.754, 0.683 ohm
       - 0.754, 0.681 ohm

  The figures before come from the present ring check run by hand on the GDS that the layout scripts drew before
  the straps; the figures after from ``signoff run`` of ``signoff/brunt_primary.toml`` and
  ``signoff/brunt_tmin.toml`` (bench rings). A run with 0.25 um pixels on the strapped ``brunt_primary`` read the
  collector rings 2% higher (0.777 ohm) and the tie rings within 6% of the 0.5 um pixels of the check. The
  worst points sit halfway up the pad-side straps, where only Metal1 and Metal2 may run. ``added_ff`` of the
  ``cap`` bench moved from 2295.1 to 2300.5 fF (``signoff sim signoff/brunt.toml cap --corner typical``), and
  the wiring capacitance on TM in the merged extraction of ``brunt_tmin`` fell from 690.0 to 673.1 fF with the
  shorter TM header. The drawn paths of ``brunt_primary`` are unchanged (``make layout``). The TM paths of
  ``brunt_tmin`` read 52.0 and 52.2 mohm against 51.4 and 51.6 mohm, because a header's path now counts only the
  TopVia2 between its label and its far tooth; counted that way, the old TM header gives the same 52.0 mohm.
  The ring check's user time grows from about 7 to 47 s a cell (one run of each under ``/usr/bin/time``).
- **The first straps loaded the pad by 14.6 fF.** The pad teeth end 1 um past each array's tie ring on the side of
  the other rail's header, and the first outer straps ran Metal1 to Metal5 from 0.7 um past the tie ring, under
  those ends. The fringe of the teeth onto Metal5 added most of it: PAD's wiring capacitance in the merged
  extraction rose from 749.2 to 763.8 fF, and ``added_ff`` to 2309.7 fF. The outer straps now keep to Metal1 and
  Metal2 within 3.5 um of the tie ring, the pad-side Metal2 stops 0.6 um short of the pad header and the top
  strap's upper metals 2 um short, which brings PAD's wiring capacitance to 754.6 fF. In a trial with Metal1 alone
  beside the pad header it was about 3 fF lower, but the rings read over 1.1 ohm.
- **The primaries' pad wiring.** The first pad bus added 1116 fF, mostly sidewall between long pad and rail straps
  on the lower metals. Short stacks under teeth of their own net gave 860 fF, and teeth on TopMetal1 alone, 3 um
  apart, 739 fF. Spacings of 2, 5 and 8 um gave 795, 640 and 526 fF at 50, 65 and 123 mohm of pad path, and 3 um was
  kept as the balance.
- **The assembly's straps.** The top cell's straps were estimates, 14 mohm for VDD and 55 mohm for VSS, and with
  the cells' drawn metal (``make layout``) the ND path summed 155.8 mohm against the plan's 150 mohm. The clamp's
  three VDD and four VSS stripes end side by side at its east edge, so one strap there cannot take both rails. We
  place brunt_primary over the clamp, mirrored so that its VSS header is on the west: its VDD header runs on down
  the clamp's east side as a column on both top metals into which the VDD stripes run, and its VSS header runs on
  down the west side as strip A over the clamp's spine, which already joins the VSS stripes. The header spacing of
  the primary leaves the clamp's top metals 2.8 um to spare. The straps draw 32.2 mohm (VDD) and 31.9 mohm (VSS), and the ND and
  PS paths 132.7 and 132.3 mohm. At slow_hot and 2 kV the ND pad falls from 4.26 to 4.23 V and the PS gate stays
  at 2.66 V (``signoff sim signoff/brunt.toml hbm_nd hbm_ps --corner slow_hot --at kv=2``, the secondary on
  schematic). With the drawn secondary and its own branch paths added in the top cell, the ND pad reads 4.24 V and
  the PS and ND gates 2.69 and 2.66 V.
- **The TM primaries and the secondary have longer straps.** Both rail columns run the clamp's height, so a cell
  beside the primary reaches the far rail only across one of them. The clamp's cap plates are VDD on TopMetal1
  up to its west edge, so tmin's VDD crosses under strip A on TopMetal1 alone into the upper plate, where strip A
  keeps TopMetal2 only (about 3 mohm of ND). tmin's VSS header drops along the macro's west edge into a strap below
  that band. The TM straps draw 58.2 and 74.4 mohm against the estimated 14 and 55 mohm, and the TM junctions reach
  4.63 V (PS) and 4.49 V (ND) at slow_hot and 2 kV against 4.57 and 4.47 V before, under the 5 V row. The
  secondary's rails run down the channel between tmin and the primary on straps of their own, 242 and 211 mohm
  against the estimated 200 mohm, about 7 mV at its 31 mA.
- **Latch-up distances.** The kit's rules (SG13G2 Layout Rules, 7.2) ask for rings, not distances: guard rings
  round devices tied to a pad, double rings between pad devices and the core, and a tie within 20 um of every
  diffusion. Every primary array already sits in its tie ring and a collector ring of the other type, so the
  assembly keeps the timer and the driver in their own substrate rings and as far as the floorplan puts them,
  126.4 um from DN at the nearest. Both the deck's latch-up rules and our own LU.b check pass on the whole macro.
- **Kit PCells that fail quietly.** KLayout ends a SystemExit with status 0, and a kit PCell given bad parameters
  draws an empty cell and goes on. The layout scripts raise RuntimeError on both, so a failed build stops make.
- **Rule fixes in the first drawings.** Tie columns butted against the ring bars crowded the contacts (Cnt.b); they
  stop 0.4 um short and Metal1 joins them. A TopMetal1 edge on a MIM's edge fails MIM.e, because the kit draws the
  top plate inside the MIM; tabs start 1 um inside and plates run 0.6 um past. Abutting tie PCells left Metal1
  notches (M1.b) and are covered by one Metal1 frame. Two thick-oxide regions 0.53 um apart failed TGO.e and share
  one box.
- **Three rules that signoff's DRC does not report.** The kit's deck, as signoff runs it and run alone on its
  tables, passes cells that break TM2.bR, TV2.d and LU.b. Its TV2.d measures only the edges that TopMetal2 faces,
  so a TopVia2 outside TopMetal2 passes, and its LU.b marks only an N+ diffusion that lies wholly beyond 20 um, so
  the far end of a long one passes. Three places broke them.

  - The bands beneath each pair of primaries are 6 um wide and ran 2 um apart across the pair. They now keep
    TM2.bR's 5 um, and brunt_primary and brunt_tmin are 3 um taller. The assembly's straps and paths grow by under
    1 mohm each (ND 133.4 mohm, ``make layout``) and its latch-up distances by about 3 um.
  - The clamp's VDD TopVia2 arrays were fitted to the cap plates, which start 3.7 um west of the stripes. They now
    start at the stripes' ends, and the drain side reads 9.28 against 9.25 mohm.
  - The timer's MHN reached 21.5 um above the substrate ring's bottom side. A ptap column beside it, on its source
    bar, now keeps every part of it within reach.

  Our own check, ``brunt_tools/kitrules.py`` (``make kitrules``), reads the three rules as the Layout Rules state
  them on every layout. On the cells of commit 43ec774 it finds seven items in five layouts, and on those of
  commit 9bc7204 none.
- **The clamp's caps sit over its fingers.** The fingers and bars use Metal1 to Metal4, which leaves Metal5 and
  TopMetal1 over the rows for the 24 pF of gate coupling, whose TopMetal1 plate carries the drain current too.
  Beside the array the caps would add about 40% to the cell's area.

Receiver
--------

- **A single inverter cannot reach 2 GHz.** With 1.4 kohm of feedback it peaked at 1.47 GHz, limited by the Miller
  capacitance at a gain near 10 and the low gm per unit of capacitance at a 0.6 V self-bias. The receiver uses three
  inverter stages.
- **A plain three-inverter chain oscillated.** Its loop gain was near 1000, and the closed-loop AC response showed
  only 1.1 to 1.3 of peaking, so AC peaking was no evidence of stability. Diode-connected loads on the first two
  stages bring the loop gain near 10, and 30 fF across the feedback resistor adds phase lead.

Benches
-------

- **HBM runs too slow for CI.** With a 20 ps print step an HBM run of the whole macro took 2 min 44 s, because
  ngspice bounds its internal step by the print step. A 200 ps print step gives 31 s with the same figures to four
  digits, since the step control still resolves every edge.
- **CI outgrew a machine with 2 cores.** A clean-clone run took 171 CPU-minutes against 120. Nine in ten of the
  HBM run's device evaluations were the clamp's 750 extracted fingers. The benches now simulate the clamp as the
  schematic's 75 units of ten fingers, merged from Magic's extraction with their junctions summed, which gives the
  fingers' figures within 0.3% (PS at slow_hot and 2 kV, gate 2.6179 against 2.6174 V and pad 4.2269 against
  4.2268 V; hold at fast_cold_fastpass 1.416 against 1.412 us with the old timer). The HBM records take steps of up
  to 2 ns once the strike has peaked, and the ramp of up to 50 ns, which moves the ramp's clamp peak by 0.2% at
  fast_cold. One ``hbm_nd`` run at slow_hot and 2 kV (one ngspice process on an idle machine) took 104 s of CPU
  with the old deck, 44 s with the larger steps in the tail and every figure the same to four digits, and 13 s
  with the clamp's units in the final design. The hold bench keeps its 2 ns steps, because the old timer's release
  moved with the step.
- **A planted fault that crashes catches nothing.** Our first fault for the model's row wired the clamp's gate to
  TRIG in the top netlist. The transistors' pad then passed 20 V and ngspice stopped with "timestep too small" at
  slow, slow_hot and fast, so the model bench gave no value there, which signoff counts as an error and not as a
  catch. The kept fault swaps the primary cell's rail ports, whose strike stays on forward diodes and converges at
  every corner.
- **The stray capacitance bypassed the series inductance.** Our first tester placed the 1 pF stray across both the
  1.5 kohm resistor and the 5 uH inductance, so a 0.4 A spike reached the pad within 0.5 ns. The stray belongs across
  the resistor alone, ahead of the inductance.

Verilog-A model
---------------

The figures of this section come from ``signoff sim signoff/brunt.toml model`` or ``sweep`` at typical, drawn cells
extracted.

- **A diode with a linear series resistance misfit the primaries.** Above the knee a gate-tied-off hv unit
  conducts as a MOS channel as well as a junction, and the bulk network's resistance falls from about 1.4 ohm at
  1 A to 1.1 ohm at 4 A. The first fit settled at an ideality of 2.3 and a saturation current of 140 nA, which
  would have made the model's pad leak tens of nanoamps. The diode now has a high-injection knee (ikf) and a
  reverse saturation current of its own, taken from a point at mid-supply; the forward fit error fell from 71 to
  39 mV rms on DP.
- **The rail capacitance has a step.** Below about 0.9 V the driver does not hold the clamp gate and the rail
  shows 21 pF; above it, 39 pF. No depletion law fits both (31% rms). A strike takes the rail past 0.9 V within a
  nanosecond, so the fit starts there (0.9% rms).
- **The clamp gate follows the rail through its drain coupling.** The first gate stage, a first-order lag towards
  the rail, left 104 mV rms against the driver's record, because the clamp's drain-gate capacitance lifts the gate
  with the rail before the driver acts. A coupling term (kc) brings it to 79 mV.
- **The model held the clamp off in ND mode.** The first sweep gave a gate of 22 V at 2 kV ND. TM floats on its
  10 pF to the grounded VDD pin while VSS falls, so TM rose above VSS and the model read it as test mode. In the
  circuit TMI follows TM only through RTI and CTI, about 4.5 us. The model now has that lag as a state fitted from
  brunt_tmin. ND at 2 kV now gives 4.00 V at the pad at typical, and 4.28 V at slow_hot against the transistors'
  4.29 V there (``make sweep`` and ``signoff run``).
- **The replay fits stopped short of their minimum.** The timer, driver and TM input stages are fitted by replaying
  their equations with an integration tolerance of 1e-8, and least_squares took its difference Jacobian with a
  default step inside that integration error. The trust region shrank to a stop far from the minimum, at a point
  that moved with the machine's BLAS kernels. Fitted to a record made with a threshold of 0.5 V, MHN's slew read
  0.438 V (32 mV rms) with OpenBLAS's SkylakeX kernels and 0.494 V with its Haswell kernels, so tests/test_fit.py
  failed on one machine and passed on another. A relative step of 1e-5 returns 0.5 V at 0 mV rms with the SkylakeX,
  Haswell and Sandybridge kernels (set by OPENBLAS_CORETYPE). With it, model_agreement reads 1.51% at worst, at
  slow_hot (``signoff sim signoff/brunt.toml model``, all six corners).
