Pin variant: one nulling resistor could not hold both margins
=============================================================

With the same nulling resistor from the pad to gp and to gn, the phase margin with RL open and
50 pF at ff_cold and the gain margin with the pad at 0.3 V, RL 5 kOhm and 10 pF at ss_cold moved
against each other, and no length met both (schematic with the estimated wire loads, loop bench at
the five corners, 2026-12-26, Cm of 41 by 41 um on each side):

.. list-table::
   :header-rows: 1

   * - Rz, both sides
     - pm, ff_cold
     - gm, ss_cold
   * - 0.35 by 11 um
     - 55.4 deg
     - 12.75 dB
   * - 0.35 by 15 um
     - 60.5 deg
     - 9.74 dB
   * - 0.35 by 19 um
     - 65.0 deg
     - 7.22 dB

Cause
-----

Above the zero the Miller branch is resistive, and the loop gain flattens at about Gm1 times Rz
until the first stage's own poles, near 20 MHz at the cold corners, turn its phase through
-180 deg. The plateau is highest with the pad at 0.3 V, where MN sinks the load with a large gm.
Gm1 is highest at the cold corners, and the poly resistor is high at ss, so the gain margin binds at
ss_cold, while the phase margin with RL open binds at ff_cold, where the resistor is low.

Fix
---

The two resistors differ. With the pad low, the loop runs through MN and gn, so Rzn stays at 11 um
for the gain margin, and Rzp grows to 28 um, which buys the phase back at the quiescent point where
both devices conduct:

.. list-table::
   :header-rows: 1

   * - Rzp, Rzn
     - pm, ff_cold
     - gm, ss_cold
   * - 20 um, 11 um
     - 60.1 deg
     - 12.13 dB
   * - 28 um, 11 um
     - 63.7 deg
     - 11.33 dB
   * - 36 um, 11 um
     - 66.7 deg
     - 8.92 dB

These runs used a 0.5 um long MP replica; the landed figures are in the datasheet.
