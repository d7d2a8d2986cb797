Gain at the top of the output range
===================================

The gain bench gave 48.5 dB at ss_hot with out at 1.2 V, and 61.6 dB at ss_cold, against at least
66 dB. Mid-range gain was 72 dB at tt.

All figures here are from the schematic, with estimated wire loads, unless a sentence says
otherwise. Those before the fix come from `signoff sim` runs of the bench on the earlier netlist;
those after it come from the CI run of `signoff run signoff/hawfold.toml` on the first cut, before
the core was drawn.

Cause
-----

At 1.62 V with out at 1.2 V, M4a and M6 share 0.42 V. The bias split gave M4a 0.26 V and M6 0.16 V,
which put the lvt M6 at its saturation edge. The pfet_01v8_lvt has a poor output resistance at low
Vsd: at 0.2 V a 1.5/1 device at 0.625 uA reaches a gm/gds of about 8, where a regular pfet_01v8 of the same size
reaches about 35 (single-device operating points at ss, 85 C, run outside the benches). With M6 near triode, Rout fell to
1.4 MOhm.

Fix
---

M5 and M6 became regular pfet_01v8 devices on a cascode line of their own, vcpo, made by a second
replica stack in hawfold_bias at the M6 density. The mirror stays lvt, because a regular
mirror would put g3 below the tail node at ss_cold, and M11a/b and M12a/b stay lvt on vcp with it. The triode device of the vcpo
stack leaves M6 0.14 V and M4a 0.28 V at ss_hot with out at 1.2 V (an operating point run outside
the benches). The gain bench now gives 68.5 dB at ss_hot with out
at 1.2 V, the worst point, and above 80 dB mid-range, in the CI run.
