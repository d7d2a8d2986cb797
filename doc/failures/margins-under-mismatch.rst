Margins under mismatch
======================

The slew rate, the switch-open phase margin and the gain at the top of the output range met their
limits at the nominal draw only. With 40 fixed-seed samples on the extracted core (`signoff sim
signoff/hawfold.toml BENCH --corner C --samples 40` on 6a9369e), mean minus three sigma of each
run's worst figure was 2.59 V/us at ss_cold and 3.05 V/us at ss_hot, 60.15 deg at ff_cold and
63.68 dB at ss_hot. Four attempts missed before the design that landed, and each is recorded here.

The attempts were judged by mismatch shares on the schematic of each variant, in a scratch copy of
the tree, with an earlier script of the method that `make spread` (mismatch/spread.py) now runs. The
method shifts one unit of each device group by one sigma of threshold and sums the groups'
variances, so its figures are linear predictions on the schematic, not 40-sample runs. Two offsets from the CI run of 6a9369e carry them
over to the extracted core: wiring takes about 0.15 V/us of slew at ss_cold and about 4 deg of
switch-open margin at ff_cold.

Where the spread came from
--------------------------

On 6a9369e (schematic) the shares of the variance were as follows.

- Slew at ss_cold, predicted sigma 0.24 V/us: the one reference unit that the tail copies 10:1
  (43%), the triode devices and NMOS copies of the vcp and vcpo stacks (36%), the M4 (M3) mirror
  units (15%).
- Switch-open margin at ff_cold, predicted sigma 1.55 deg: the load mirror M9 and M10 (44%), the
  single units M3b and M4b (24%), the other mirror units (14%), the quad (9%), the bias (8%).
- Gain at ss_hot with out at 1.2 V, predicted sigma 1.27 dB: the vcpo copy (31%), the reference unit
  (22%), the vcpo triode device (20%), M3c (9%).

A transient of the settle step at ss_cold showed the mechanism behind the slew spread. While
slewing, each M4a unit carries 2.35 uA, four times its rest current, and x2 rises to 0.106 V below
vdd, so the mirror output runs in triode. The slew current then follows the vcpo line, which sets x2,
as much as it follows the tail.

Attempt 1: the bias spread alone
--------------------------------

The reference became four M0 units (with four self-cascode devices) and the tail 40 units, so the
copy stayed 10:1, and the vcp and vcpo copies became four units each. The triode devices of the vcp
and vcpo stacks grew to about 9 um² at the same drop.

- Predicted (schematic): slew at ss_cold 3.74 V/us, sigma 0.165, so 3.25 V/us. Switch-open margin at
  ff_cold 68.6 deg, sigma 1.51, so 64.1 deg, about 60 deg on the extracted core. Gain at ss_hot
  68.43 dB, sigma 0.80, so 66.03 dB.
- Cause of the miss: the phase margin spread comes from the spread of Gm (M9 and M10 scale half of
  the output current, and M3b and M4b move the g3 and g4 poles), which the bias does not touch, and
  the gain kept the vcpo stack's steep dependence on its current. Other sizes of M9 and M10 (from
  1/1 to 4/2) moved the margin's mean minus three sigma by -3.6 to +0.4 deg on the schematic, since a
  lower gm/Id shrinks their share but loads y1.
- Kept: the four-unit reference and copies, and the larger vcp triode devices.

Attempt 2: a resistor in the vcpo stack
---------------------------------------

The long triode device in attempt 1 had raised the slew at ss_cold from 3.40 to 3.74 V/us only
mostly because it left M4a 17 mV more at -40 C. A res_high_po strip, whose drop hardly moves with
temperature, took its place (length 220 um).

- Predicted (schematic): slew at ss_cold 4.25 V/us and at ss_hot 3.76 V/us, but gain at ss_hot
  68.5 dB with sigma 1.14, so 65.08 dB.
- Cause of the miss: a linear resistor passes the whole current spread of the vcpo copy and of the
  reference into Vsd of M4a, where the triode device had compressed it, and M6 sat on the steep side
  of the gain curve. A sweep of the length gave 72.9 dB at ss_hot near 150 to 170 um, where M4a and
  M6 share the 0.42 V roughly equally, and 68.5 dB at 220 um.
- Fix: a length of 205 um, which gives 70.5 dB at ss_hot with sigma 0.80 and still leaves M4a
  0.24 V at ss_cold.

Attempt 3: Cc against slew and phase margin
-------------------------------------------

- Predicted (schematic), resistor of 205 um and 17 um plates: slew at ss_hot 3.58 V/us, sigma 0.137,
  so 3.17 V/us (about 3.0 V/us extracted), and switch-open margin at ff_cold 68.8 deg, sigma 1.53,
  so 64.2 deg (about 60 deg extracted).
- Cause of the miss: Cc trades one against the other. One um more of plate side (16, 17, 18 and
  19 um) cost about 0.2 V/us of slew at ss_hot and bought about 4.5 deg of switch-open margin, so no
  plate size met both rows with any margin.
- Fix: the vcn and vbnc stacks, whose cascode gates need no precision, run on 0.5 uA each, and
  the 1 uA saved went to the tail (44 units, 11 uA). Gm, the g3 and y1 poles and the folding poles
  all scale with the core current in weak inversion, so the slew at ss_hot rose 10% (3.58 to
  3.96 V/us) while the switch-open margin at ff_cold fell only 0.7 deg, and the supply current rose
  from 19.7 to 20.0 uA at tt (all schematic). The plates then grew to 18 um (Cc from 2.35 to
  2.64 pF), which spends part of that slew on phase margin.

Attempt 4: met at the named corners, missed at the others
---------------------------------------------------------

The design of attempt 3's fix met the six rows at the two binding corners first chosen for each
(extracted, 40 samples a corner): slew 3.51 V/us at ss_cold and 3.18 V/us at ss_hot, switch-open
margin 64.11 deg at ff_cold and 76.63 deg at ff_hot, gain 66.84 dB at ss_hot and 77.79 dB at
ss_cold, all at mean minus three sigma. The `make plots` run, which takes every row to all five
corners, found three misses.

- Slew at ff_hot: mean 3.22 V/us, sigma 0.107, so 2.90 V/us. ff_hot has the lowest nominal slew of
  the five corners, and the larger Cc had taken 6% of it.
- Switch-open margin at ss_cold: mean 69.08 deg, sigma 2.65, so 61.13 deg, met by 1.1 deg. The
  crossover with the switch open is highest there (21 MHz, against 18 MHz at ff_cold), and the
  margin spreads most.
- The model row: +22.9% on the rising edge at ss_cold, against 15%. doc/failures/model-recovery-fit.rst
  records its cause and fix, a fit of cj to the recovery current in place of its charge.
- Fix, the landed design: two more tail units (46, 11.5 uA; the supply current at tt rose by
  0.5 uA) for the slew, and Rz from 3.5 to 3.25 um (4.45 to 4.2 kOhm at tt, fitted) for the margin
  at ss_cold. Both scratch runs of Rz on the extracted core with the 46-unit tail missed a row:
  3.5 um gave 59.27 deg at ss_cold (pm_3sigma), and 3.0 um gave 65.22 deg there but +17.7% on the
  rising edge at ss_hot in the model row. The slew and pm rows now carry the third corner too.

Result
------

On the extracted core, with 40 fixed-seed samples at each binding corner, from the `make plots` run
of 2026-12-25 (build/datasheet, `signoff sim signoff/hawfold.toml ... --samples 40` at the five
corners, the same samples that CI draws), which doc/design_review.rst M1 to M3 quote:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - Corner
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Limit
   * - Slew, worst edge
     - ss_cold
     - 4.20 V/us
     - 0.162
     - 3.72 V/us
     - 3 V/us
   * - Slew, worst edge
     - ss_hot
     - 3.69 V/us
     - 0.115
     - 3.34 V/us
     - 3 V/us
   * - Slew, worst edge
     - ff_hot
     - 3.38 V/us
     - 0.101
     - 3.07 V/us
     - 3 V/us
   * - Phase margin, worst point
     - ff_cold
     - 68.53 deg
     - 1.14
     - 65.10 deg
     - 60 deg
   * - Phase margin, worst point
     - ff_hot
     - 77.69 deg
     - 0.43
     - 76.42 deg
     - 60 deg
   * - Phase margin, worst point
     - ss_cold
     - 69.38 deg
     - 1.81
     - 63.97 deg
     - 60 deg
   * - Gain, worst level
     - ss_hot
     - 69.91 dB
     - 0.875
     - 67.29 dB
     - 66 dB
   * - Gain, worst level
     - ss_cold
     - 79.50 dB
     - 0.501
     - 77.99 dB
     - 66 dB

The gain at ss_hot spreads wider on the extracted core (sigma 0.875 dB) than the linear
prediction on the schematic (0.74 dB), and ff_hot's slew is the thinnest of the eight, 2.4% over
its limit. A shorter resistor moves gain against slew at ss_hot: on the schematic, 195 um gave
71.4 dB and 3.58 V/us, and 185 um 72.0 dB and 3.42 V/us, against 70.5 dB and 3.73 V/us at 205 um
(11 uA tail). The supply current at tt is 20.71 uA extracted and 20.75 uA on the schematic, under
the 21 uA cap that keeps the low-power mode at 7 uA. Of the other rows, wake moved most: from
0.714 us on 6a9369e to 1.008 us at ss_cold (limit 5 us, extracted); its cause was not traced.

Left open: slew at the fs_hot crossing
--------------------------------------

`make crossings` on the landed design gave 2.93 V/us on the falling edge at fs_hot (1.62 V, 85 C,
passives typical), where the design before the margins work gave 3.09 V/us. The resistor of the
vcpo stack follows the passive corner, not the slow PMOS, so it leaves M3a and M4a 0.24 V at fs_hot
against 0.26 V at ss_hot, and the slewing mirror units fall deeper into triode. Neither lever that
was tried closes it without reopening a mismatch row: a resistor of 225 um gave 3.22 V/us there on
the schematic (falling edge, 11 uA tail), but it costs about 2 dB of gain at ss_hot with out at
1.2 V, which binds gain_3sigma, and a smaller Cc takes phase margin from pm_3sigma (17.5 um plates
gave 60.75 deg at ff_cold, and 17 um 58.55 deg, with the 46-unit tail and Rz of 3.0 um). The row stands in
signoff/pending, and doc/crossings.rst gives the run.
