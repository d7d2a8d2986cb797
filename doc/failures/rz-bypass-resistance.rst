Rz bypass switch cost switch-open margin
========================================

The first cut of the low-power zero shorted its two extra Rz units with an nfet_01v8 of 10/0.15.
In the main mode that switch sits in series with Rz, and the loop bench at ss_cold gave 68.34 deg
with the sampling switch open, against 69.23 deg with the switch replaced by a short (schematic,
`signoff sim signoff/hawfold.toml loop --corner ss_cold --schematic`, then the same deck rerun by
hand on edited cells). The main mode must keep its switch-open margin.

Cause
-----

The switch gave about 65 Ohm at ss_cold. The switch-open margin at ss_cold sits on a steep side of
its optimum in Rz: in the same runs, Rz 0.05 um (about 45 Ohm) shorter gave 0.7 deg more, so each 10 Ohm in series
moves the margin by about 0.15 deg.

Fix
---

The switch is 80/0.15 (about 9 Ohm at ss_cold), and Rz and its two lp units are 3.24 um instead of
3.25 um, which takes the same 9 Ohm off. On the schematic the switch-open margin is then 69.25 deg
at ss_cold and 72.30 deg at ff_cold, against 69.23 and 72.29 deg with no switch at all.
