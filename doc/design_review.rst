Design review
=============

The plan was reviewed before any circuit existed, and the findings below were carried into the
first cut. A second reading of the plan and the specification added S1. The last column names the
bench or run that covers each case in this tree; "schematic" means the figure comes from the SPICE
netlists, since the core is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The crossover was estimated from the slew rate of a plain pair. With Gm near 3.7 gm1 it lands
       two to three times higher, so every pole target was set too low.
     - blocks pm
     - Crossover taken as Gm / (2 pi Cout). The loop bench measures Gm at 3.2 gm1 at tt, 0.65 V
       (CI run, schematic), since drain conductance on x1 and x2 takes the rest of the folded current.
     - loop bench at every corner prints gm1_us, cout_pf and gm_ota_us beside ugb_mhz and pm_deg.
   * - R2
     - With the published ratios and mirror units large enough for offset, the g3 pole falls below
       the crossover.
     - blocks pm or offset
     - Started from p = 1, q = 0.25, r = 0.75. The schematic still put g3 at the switch-open
       crossover with 2 um long units, so the units are 2/1 and a zero resistor sits in series
       with Cc (doc/failures/phase-margin-switch-open.rst).
     - loop bench, switch open, every corner. The sweep of gain and phase margin against K and r
       comes with the porting note, which is not written yet (signoff/pending).
   * - R3
     - With the sampling switch open, out carries only its own capacitance and the loop had no
       margin.
     - blocks the buffer's job
     - Cc of about 2.35 pF (four MIM plates) on out, and the pm row judged in both switch states.
     - loop bench point with the switch open at 0.9 V; function bench runs five sample and hold
       cycles from power-down.
   * - R4
     - A bench switch of regular devices is open mid-range at ss_cold, which hides the load.
     - blocks pm at ss_cold
     - Sampler of nfet_01v8_lvt and pfet_01v8_lvt.
     - loop bench prints switch_ohm at each closed point (2.3 kOhm at 0.9 V and ss_cold in the
       CI run, schematic).
   * - R5
     - The slew current is 4 (1 + p) Iu / (q + r), twice the first estimate, and every device in
       its path must pass it.
     - degrades margin
     - Cascodes M5 to M8 sized to pass 20 uA (doc/failures/slew-through-cascodes.rst).
     - settle bench, slew on both edges at every corner.
   * - R6
     - M11a and M12a split the current of n between g3 and g4, so their mismatch is an offset term.
     - blocks offset
     - M11a and M12a are a matched pair of 16 um2 each.
     - offset bench, 40 samples at each of the five corners.
   * - R7
     - The noise budget missed its own stretch row.
     - cosmetic (stretch)
     - Budget restated; mirror area not raised for flicker.
     - noise bench, every corner.
   * - R8
     - The worst gain point is ss_hot with out at 1.2 V, where M4a and M6 share 0.42 V.
     - degrades margin
     - M5 and M6 are regular pfet_01v8 on their own line vcpo (doc/failures/gain-at-top-of-range.rst).
     - gain bench at 0.6, 0.8, 1.0 and 1.2 V, every corner.
   * - R9
     - A deep n-well body tie on the quad loads t and slows the falling edge.
     - degrades margin
     - The quad's body stays on vss.
     - settle bench, slew on both edges.
   * - S1
     - Settling, gain, bandwidth, phase margin and slew are specified on the extracted core, but the
       only configuration is of kind models, which judges schematics. Layout capacitance on g3 or
       y1 could take the switch-open margin below 60 deg with every row passing.
     - blocks sign-off of five rows
     - Not built yet: the core has no layout. The rule stands in the README's verification section,
       and signoff/pending holds it as extracted-benches.
     - none yet.
