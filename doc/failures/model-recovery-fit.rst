Model row missed with larger Cc
===============================

With Cc grown from 2.35 to 2.64 pF (plates of 18 um) for the phase margin under mismatch, the
`make plots` run on the extracted core gave +22.9% on the rising edge at ss_cold, against the
model row's 15%. A run of the model bench at ss_cold on a scratch copy with 17 um plates gave
+10.1%. A run of the model bench at ss_cold on a scratch copy with 18 um plates and Rz of 3.0 um
gave +20.3% (`signoff sim signoff/hawfold.toml model --corner ss_cold`).

Cause
-----

The junction part cj of the folding nodes was fitted to the charge that the held buffer gives back
in the 150 ns after the recovery ramp of the block run. The charge came out right, but its time did
not: at ss_cold on the rising edge the transistors gave the charge back within about 55 ns of the
ramp's end and the model within about 75 ns (cj of 167 fF). In the follower that slower recovery
turned into a larger and later overshoot, 9.3 mV at 192 ns after the edge against 6.6 mV at 176 ns,
whose tail hung at the 0.5 mV band edge for 20 ns. The larger Cc moved that tail onto the band
edge, where a few tenths of a millivolt decide 40 ns of settling time.

Fix
---

cj is now fitted to the recovery current itself, by least squares over the same 150 ns
(model/blocks.py, fit_junction), so that the model gives the charge back at the transistors' pace.
Refitted offline on the raw files of the run that missed (the same block and settle runs, no new
simulation), the errors became +11.4 and -1.4% at tt, +8.9 and -0.2% at ss_cold, +12.0 and +0.3% at
ss_hot, +2.8 and -3.1% at ff_cold and +6.9 and +2.5% at ff_hot (rising, falling), against +12.0 and
-7.2, +22.9 and -4.2, +11.0 and +5.0, +3.4 and -9.1, +5.2 and -8.7% with the charge fit.

The new fit then missed once itself. On the design with Rz of 3.0 um it asked for more cj at
ss_hot on the rising edge than the node holds at rest, and the first cut, which stopped the bench
when the fit reached that bound, left the row without a figure there. Refitted offline, with cj
allowed up to the whole capacitance at rest, that design gave +17.7% at ss_hot (+15.6% with the
charge fit), and Rz went to 3.25 um (doc/failures/margins-under-mismatch.rst, attempt 4). The
landed design gives +9.6 and -1.4% at tt, +8.4 and -0.2% at ss_cold, +12.9 and +0.4% at ss_hot,
+2.6 and -3.0% at ff_cold and +6.3 and +1.9% at ff_hot (`make plots` of 2026-12-25, model against
extracted). The rising edge keeps a bias of +3 to +13%, which doc/model.rst explains.
