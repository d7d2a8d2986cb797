Slew limited by the cascodes
============================

The first cut slewed at 2.5 V/us at tt on both edges, against at least 3 V/us. The settle bench's
first runs at all five corners gave 2.2 to 2.8 V/us.

All figures here are from the schematic, with estimated wire loads, unless a sentence says
otherwise. Those before the fix come from `signoff sim` runs of the bench on the earlier netlist;
those after it come from the CI run of `signoff run signoff/hawfold.toml` on the first cut, before
the core was drawn.

Cause
-----

On a rising step the whole tail runs through M1b, and M4a must deliver 4 (1 + p) Iu, about 20 uA,
through M6 into out. M6 was 4/1 with its gate on a fixed cascode line, so it could not pass 20 uA.
x2 rose until M4a fell into triode and the slew current stopped near 12 uA. On the falling edge
M5 and the 2/1 NMOS cascodes M7 and M8 limited the same way.

Fix
---

M5 and M6 were widened (now 40/1) and M7 and M8 were made 4/0.5, so that every device in the slew
path passes 20 uA with x1 and x2 clear of the rail. The settle bench now gives 3.38 V/us at
ss_cold, the worst corner, in the CI run.
