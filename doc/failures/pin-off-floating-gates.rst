Pin variant: disabled current through the floating pair
=======================================================

The off bench (en low, pad forced to 0.3 V and 1.5 V) gave about 1 uA of supply current at the cold
corners: 1002 nA at ss_cold, 957 nA at ff_cold, 718 nA at ff_hot, against the 100 nA row, and 10.4
nA at tt against the 10 nA row (schematic, `signoff sim signoff/hawfold_pin.toml off` at the five
corners, 2026-12-26, first cut of hawfold_classab).

Cause
-----

With en low the clamps held gp at vdd and gn at vss, but nothing held the gates of the floating
pair. cp and cn settled on leakage (cn at 0.68 V, cp at 1.11 V at ss_cold, from an operating point
of the same deck), so MFN conducted about 0.98 uA from the gp clamp to the gn clamp.

Fix
---

Two more minimum clamps pull cp to vdd and cn to vss while en is low. The same bench then gives
0.18 nA at tt and 24 nA at ff_hot, where the pad leaks 13 nA through MN and MP's header.
