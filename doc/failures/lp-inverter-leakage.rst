Supply current with en low and lp high
======================================

With en low the buffer should draw next to nothing in either mode. The iq bench rerun by hand with
its enable source at 0 V (extracted core, five corners) gave at most 1.08 nA with lp low, but
57.7 nA at ff_hot with lp high.

Cause
-----

The lp inverter was a minimum inverter of 1/0.15 and 0.5/0.15 devices. With lp high its PMOS is
off with the whole supply across it, and a 0.15 um pfet_01v8 leaks tens of nA at ff_hot. The inverter
is not gated by en, since every branch that lp reroutes is off while en is low, so its leakage is
the whole disabled current.

Fix
---

Both devices of the lp inverter are 0.42/1, since lp is a static level and its edge speed does not
matter. The same runs then gave at most 1.08 nA with lp high and with lp low at every corner
(0.98 nA at ff_hot with lp high). The off state is not a row yet, so CI does not run this case.
