Low-power offset at ff_hot on unseen samples
============================================

With lp high the offset row (sigma of 40 fixed-seed samples, at most 3 mV) is met in CI's draw, but
not on samples that it was not sized on. On the extracted core at ff_hot, `signoff sim
signoff/hawfold_lp.toml offset --corner ff_hot --samples 120 -j 4` gave:

.. list-table::
   :header-rows: 1

   * - Samples
     - Mean (mV)
     - Sigma (mV)
   * - 1 to 40, the ones CI draws
     - 0.09
     - 2.45
   * - 41 to 120
     - -0.17
     - 3.10
   * - 1 to 120
     - -0.08
     - 2.90

The same run after the vcpo stack change of doc/failures/slew-ff-hot-draw.rst gave the same
figures to within 0.01 mV. The main mode gives 1.70 mV at its worst corner in CI's draw (extracted) and 2.04 mV on the
schematic. The row stays in signoff/pending.

Cause
-----

A one-sigma threshold shift of one unit of each device group (`mismatch/spread.py` run by hand on
the offset bench at ff_hot with lp high, schematic) gives the shares of the offset variance:

.. list-table::
   :header-rows: 1

   * - Group
     - Share
   * - M3a and M4a, 8 units of 2/1 each
     - 51%
   * - M3c and M4c, 3 units each
     - 26%
   * - M9 and M10, 2/1
     - 16%
   * - input quad
     - 6%

At a third of the current the lvt mirror units sit deep in weak inversion, where their current
spread is their threshold spread over n UT, while in the main mode they are nearer moderate
inversion. The input quad was already in weak inversion, so its gm/Id cannot follow. The mirror
share therefore rises in lp, and most at ff_hot, where the thresholds are lowest and UT largest.
The plan's offset budget used the main mode's inversion levels.

Attempts
--------

1. M9 and M10 at 3/1.5 and at 4/2, which takes their share from 16% to about 7% and 4% (sigma
   about 2.76 and 2.72 mV by the shares above). On the schematic the main mode's switch-open margin
   fell from 69.25 to 67.43 and 65.94 deg at ss_cold and from 72.30 to 70.19 and 67.86 deg at
   ff_cold (loop bench rerun by hand on edited cells), because y1 carries their gates. Not taken:
   the main mode must stay as it is, and its pm_3sigma has 4 deg left.
2. Mirror units of 2/1.25 in place of 2/1, which takes the mirror shares down by 1.25 (sigma about
   2.67 mV). On the schematic the switch-open margin moved from 69.25 to 70.70 deg at ss_cold and
   from 72.30 to 69.98 deg at ff_cold, and the closed-switch margins fell by about 3 deg, with the
   mirror row 6.5 um wider. Not taken: it changes the main mode's core, its layout and every row
   that the margins work sized, which a low-power mode must leave as they are.
3. Extra mirror units switched in only while lp is high. Worked through by analysis only, not
   simulated: a unit whose drain is switched off still loads g3 through its gate, and switching its
   gate too puts switches on g3 and g4, which set the switch-open margin of the main mode.

The offset of the low-power mode needs more mirror area than the main mode's g3 pole allows, so it
is left for a change of the core that is judged in both modes at once.

Drawn blocks
------------

With the bias and power-down blocks drawn and extracted, and the vcpo stack at xmob 5/2, a
120-sample run at ff_hot with lp high (`signoff sim signoff/hawfold_lp.toml offset --corner ff_hot
--samples 120`, 2026-12-26) gave a sigma of 2.74 mV on samples 1 to 40 and 2.46 mV on samples 41
to 120, both within 3 mV, and the row left signoff/pending. The circuit of the mirror units did not
change. Each sample draws every device afresh, and the drawn bias added and renumbered devices, so
these are other draws than those above; the units' weak inversion at a third of the current still
leaves the row within 10% of its limit on CI's samples.
