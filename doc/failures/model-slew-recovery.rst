Model blind to the slew recovery
================================

The first cut of the settling model missed the transistors by -19 to -22% on the falling edge at
ff_cold and ff_hot, against the model row's 15%. It was a linear loop (Gm with two poles and a zero
from the AC runs, out's admittance and the sampler) behind the buffer's static current, which
carried the slew limit. Its figures come from runs of the model bench on the extracted core
while the model was written, one at tt by hand and then `signoff sim signoff/hawfold.toml model
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot`. Before the inn pin was counted, tt gave -12% on the
rising edge and -19% on the falling one. With the pin counted, the five corners gave -5 and -12%
at tt, +2 and -6% at ss_cold, +13 and +3% at ss_hot, -15 and -22% at ff_cold, and -13 and -19% at
ff_hot (rising, falling).

Cause
-----

Two things were missing, and both were found in transistor runs that printed x1, x2, g3, g4, y1
and t through a falling step at ff_cold.

- In the follower inn hangs on out, so the quad's gates load out by 0.44 pF at tt. The loop had
  been built from Gm into out's own admittance alone, which put the crossover 11% above the loop
  bench.
- In slewing the starved folding node (x2 on a falling step, x1 on a rising one) falls by more
  than 1 V onto node t. When out reaches its final level, that node must be charged back before
  its cascode passes current again, and the charge comes out of the output current. On the
  falling edge at ff_cold the out held at 0.65 V still sank 1 to 1.6 uA for 50 ns after a ramp
  (61.8 fC), and the follower undershot by 8 mV at 200 ns. A linear model settles monotonically
  there.

Fix
---

The inn pin's admittance, measured with out held, joined out's load. x1 and x2 became states of
the model, each with the exponential law of its cascode (current and slope fitted to x1 and x2 on
the static sweep), a floor from the same sweep, and a capacitance that is its junctions plus the
cascode's channel charge, so that it holds the node's measured pole at rest. The junction part is
fitted to the charge that the held buffer gives back after a 2 V/us ramp. The first 100 ns of an
input step with out held, which the static curve cannot hold (the kick through node t on a rising
step, the slow start of the falling one), are added as measured. With these the model meets the
row at every corner, from -10.2% (ff_cold, falling) to +13.2% (ss_hot, rising), in the `make plots`
run on the extracted core (build/datasheet).
