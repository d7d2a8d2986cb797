Low-power current over 7 uA
===========================

With eight reference units switched in, the buffer drew 7.22 uA at tt with lp high, against at most
7 uA, while the main mode drew 20.76 uA (`signoff sim signoff/hawfold_lp.toml iq --corner tt
--schematic`, and the same on signoff/hawfold.toml). Every copy of vbn should carry a third of its
main current, which would give 6.92 uA.

Cause
-----

An operating point of the same netlist in both modes, run outside the benches, gave each branch's
share of its main current:

.. list-table::
   :header-rows: 1

   * - Branch
     - Main mode (uA)
     - lp high (uA)
     - Share
   * - tail, M0c
     - 11.93
     - 3.91
     - 0.33
   * - output branches, M5 and M6 each
     - 2.56
     - 1.00
     - 0.39
   * - vcp stack
     - 1.23
     - 0.43
     - 0.35
   * - vcn and vbnc stacks, each
     - 0.67
     - 0.24
     - 0.37

The output branches carried 17% more than a third. The triode device of the vcp stack sets Vsd of
M3c and M4c (0.25 V in the main mode), and at a third of its current its drop fell to about 0.08 V.
M3c and M4c then left saturation, the mirror gate moved to keep their current, and M3a and M4a,
still at 0.24 V, gave x1 and x2 more than twice the diode's current. The vcn and vbnc stacks are
half-width copies of the vcp stack and lost their ratio the same way. The review's estimate that the
triodes only lose 70 to 90 mV of headroom was right about headroom and missed the ratio.

Fix
---

Each of the three triode devices gets a second section of twice its resistance in series (half its
width), shorted by a PMOS to vdd while lp is low, as the vcpo resistor is. With lp high the output
branches carry 0.83 uA (0.32 of the main mode), the vcn and vbnc stacks 0.22 uA, and the buffer draws
6.78 uA at tt (schematic, same commands). The main mode draws 20.75 uA. The switches add about 1 mV
to the triode drops in the main mode.
