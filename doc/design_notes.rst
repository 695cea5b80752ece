Design notes
============

Each design failure met on the way is kept here with its cause and fix. Figures name the bench and corner that
made them. All figures are from schematic netlists, because no cell is drawn yet.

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

**DN at slow_hot.** DN drops 2.26 V at 1.33 A at slow_hot, 60 mV over its 2.2 V budget. The pad row still holds
there, because the clamp rail is lower than its budget (see the HBM results in the README). About 240 units would
restore the budget.

Secondary stage
---------------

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
- **Open: self-retriggering under overdrive.** With the rail held at 2.5 V through 10 ohm, the clamp releases once
  and the rail jumps from about 1 V to 2.2 V within nanoseconds. The edge detector takes that jump for a strike, so
  the clamp turns on again and runs as a slow relaxation oscillator. The first hold meets its row at every corner,
  and at the 1.32 V supply limit the clamp releases cleanly (1.32 V through 10 ohm or 1 ohm, block runs at typical,
  fast and fast_cold). No locked row covers the retriggering, and it is listed as open in ``signoff/pending``.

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
- **The stray capacitance bypassed the series inductance.** Our first tester placed the 1 pF stray across both the
  1.5 kohm resistor and the 5 uH inductance, so a 0.4 A spike reached the pad within 0.5 ns. The stray belongs across
  the resistor alone, ahead of the inductance.
