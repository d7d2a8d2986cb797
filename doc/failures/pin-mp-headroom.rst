Pin variant: MP too wide for the cascode under it
=================================================

The first cut of hawfold_classab followed the plan: an lvt MP of 400/0.5 in weak inversion, for a
gm/Id near 20, with M5 and M6 kept at hawfold_output's 40/1. The open-loop gain with the pad at
0.9 V came out at 68.0 dB at tt and 54.0 dB at ss_hot, and at 43.6 dB at ff_hot once the quiescent
current was set (schematic, `signoff sim signoff/hawfold_pin.toml gain --corner C`, 2026-12-26).

Cause
-----

gp sits a Vsg of MP under vdd, and the cascode M6 above it needs its own Vsd. x2 sits about 0.23 V
under vdd, the Vsd that vcpo gives M4a, so gp must stay at least about 0.1 V under that. In weak
inversion a 400 um MP needs only 0.27 V of Vsg at 18 uA (tt), 0.21 V at ff_hot, and M6 had 33 mV
of Vsd at ss_hot: it sat in triode, and gp lost the cascode's output resistance.

The headroom budget is vdd - Vsd(M4a) - Vsd(M6), so the fix must raise Vsg(MP) at the hot, fast
corner. A regular MP would do it, but the PMOS loop then stacks a regular diode over an lvt one and
needs more than 1.62 V at ss_cold.

Fix
---

- MP is 22/0.5, in moderate inversion: 0.30 V of Vsg at 18 uA at ff_hot, against 0.21 V at
  100/0.5 (single-device runs at the kit's corners).
- M5 and M6 are 5/1. The narrower M6 has a larger Vsg on the same vcpo, which lifts x2 toward vdd
  and gives gp more room, while M4a keeps about 0.17 V at ff_hot.

With the final sizes the worst gain is 66.8 dB (ff_hot, pad 0.9 V) on the schematic. The price
is MP's gm/Id, 12 instead of 20 at 85 C, so the output pole with RL open and 50 pF needs about 22 uA
of quiescent current where the plan counted 18 uA. M5 and M6 at 5/1 also cost slew (see
pin-ugb-and-slew.rst).
