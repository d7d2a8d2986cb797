Phase margin with the switch open
=================================

With 1.5/2 mirror units and Cc of 2.5 pF, the loop bench gave 50 deg at tt and 46 deg at ff_cold
with the sampling switch open, against at least 60 deg. The closed-switch points met the row.

All figures here are from the schematic, with estimated wire loads, unless a sentence says
otherwise. Those before the fix come from `signoff sim` runs of the bench on the earlier netlist;
those after it come from the CI run of `signoff run signoff/hawfold.toml` on the first cut, before
the core was drawn.

Cause
-----

The g3 pole, gm of the three M3c units over the gates of twelve mirror units, sat at 11 MHz at tt,
on the switch-open crossover of 10 MHz, where the plan expected a ratio of 0.6. The mirror paths
carry most of Gm, so the zero of the doublet gave little back. The y1 and z2 nodes took another
5 to 8 deg. A first check with a plain series voltage injection at inn read 5 deg high, because it
counts the gate load of inn as loop gain, so the bench uses voltage and current injection.

Fix
---

The mirror units became 2/1. At one area the shorter unit halves the gate capacitance on g3 and
keeps gm, and the offset sigma stays at 2.2 mV. A 4.4 kOhm res_high_po in series with Cc puts a
zero near 15 MHz that buys back the phase of the g3 and y1 poles. With the margin back, Cc was cut
to 2.35 pF, which keeps the slew rate above 3 V/us. The loop bench then gave 67.4 deg at ff_cold with
the switch open, the worst point, in the CI run of the first cut (schematic with estimated wire
loads). On the drawn core the same point gives 65.3 deg in the CI run (extracted), after the track
spacing that doc/layout.rst describes.
