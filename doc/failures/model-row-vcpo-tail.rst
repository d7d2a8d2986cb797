Model row on the edge of its band after the bias was drawn
==========================================================

With the bias block drawn and extracted, and the vcpo stack at xmob 4.5/2 and 39 um segments,
`make plots` (2026-12-26, extracted) gave the main model row -15.02% at tt on the 0.9 V to 0.6 V
edge, against at least -15%. The same sizes with the bias as a schematic gave -14.73%.

Cause
-----

The transistors settle with a slow tail that the model lacks. After the step, out sits 0.29 to
0.31 mV below its final value from 0.17 to 0.19 us, on the edge of the 0.3 mV band, and decays
with about 25 ns. Hand runs of the model bench's step deck on the same extracted netlists at tt
(2 pF added on one bias net at a time) traced it to vcpo alone. vcpo is M5 and M6's gate line,
about 150 kOhm behind xmob and the resistor with about 0.5 pF of gate on it, and a step on out and
x1, x2 kicks it. With 2 pF on vcpo the transistors settled in 0.174 us instead of 0.193 us; the
same capacitor on vcp, vbn, vbnc or vcn moved nothing.

Attempts
--------

1. A MOS bypass on vcpo, xcpo (pfet_01v8 10/4, 0.34 pF to vdd), drawn at the top of the left
   well. The tail went (tt, 0.9 V to 0.6 V: -4.0%), but the 1.0 V to 0.8 V edge missed at tt
   (+21.0%) and ff_cold (+19.8%), model bench at the five corners. On that edge the model rings
   more than the transistors (first undershoot 9.8 mV against 5.9 mV at tt), and at ff_cold its
   second bump reaches 0.217 mV against the 0.2 mV band. The transistors' bump had reached the
   band only with the vcpo tail added to it (0.200 mV at ff_cold without the bypass, 0.158 mV
   with it).
2. Smaller bypasses, 2/4, 1/4 and 0.5/4 (down to 17 fF). Every one of them still missed at ff_cold
   (+18.2% with 0.5/4) because the transistors' bump at ff_cold drops under the band with any
   change that shortens the tail. The bypass was taken out again.
3. The stack's sizes without a bypass, each run at the five corners on the extracted blocks:
   segments of 38 um (-14.91% at tt), 40 um (-15.15%), xmob 4/2 (-15.34%) and xmob 5/2
   (-14.79%). xmob 5/2 with 39 um segments was kept. It leaves the 0.9 V to 0.6 V edge at
   -14.79% and every other edge within 9%, but the margin is that of the band edge, not of the
   model.

The row is met, thinly. It will stay fragile until the model gets the vcpo line (its kick and
recovery) or the transistors lose the tail through a bypass and the model's overshoot on the small
falling steps is brought down to the transistors' (doc/failures/model-small-steps.rst describes
the same overshoot).
