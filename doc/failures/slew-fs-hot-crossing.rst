Slew at the fs_hot crossing
===========================

The slew rate at the fs_hot crossing (fs models, 1.62 V, 85 C, typical passives) was 2.94 V/us on
the falling edge and 3.10 V/us on the rising one, against at least 3 V/us (extracted core, `make
crossings`, and the same figure from `signoff sim crossings/hawfold.toml settle --corner fs_hot
--samples 0`). The schematic gave 3.21 V/us. The row stood in signoff/pending.

Cause
-----

While slewing, the M3a (or M4a) units carry about four times their rest current and run in
triode, so the slew rate follows the Vsd that the vcpo stack leaves them at rest, which is
I R + Vsg(xmob) - Vsg(M6). At rest, with out at 0.65 V, M3a had 0.244 V at fs_hot and 0.267 V at
ss_hot (extracted core, settle bench rerun by hand with the folding nodes saved). The gain with out
at 1.2 V limits the same drop at ss_hot and at ff_hot_passives_high, where the poly resistor is
high, because M6 takes what M4a leaves of 0.42 V.

The repair that the plan asked for ran xmob at a higher current density than M6 with a shorter
resistor, so that Vsg(xmob) - Vsg(M6) would grow at the slow PMOS corner. But the kit's
continuous models make fs a fast PMOS corner (doc/crossings.rst), so that growth lands at ss_hot,
where the gain binds, and not at fs_hot. Single-device operating points on the model (a
diode-connected xmob at 1 uA with its source 0.12 V below its well, against M6 at 2.5 uA, 85 C)
show it:

.. list-table:: Vsg(xmob) - Vsg(M6) in V, model
   :header-rows: 1

   * - xmob
     - tt
     - ss
     - ff
     - fs
     - sf
   * - 0.42/1
     - 0.226
     - 0.251
     - 0.207
     - 0.202
     - 0.250
   * - 2/1, before
     - 0.142
     - 0.144
     - 0.140
     - 0.137
     - 0.146
   * - 4.5/2, kept
     - 0.177
     - 0.176
     - 0.177
     - 0.178
     - 0.175
   * - 8/3
     - 0.178
     - 0.176
     - 0.179
     - 0.181
     - 0.175

A long xmob carries a share of the drop that does not move with the PMOS corner, so the resistor
can be shorter, and the resistor is what differs between fs_hot and ss_hot.

We swept xmob and the segment length on the extracted core with edited copies of the bias
netlist in signoff's run folders (settle bench at the fs_hot crossing and at ff_hot, gain bench at
ss_hot and at the ff_hot_passives_high crossing, nominal). Near 3.0 V/us at fs_hot the gain fell
as xmob got denser and rose as it got longer:

.. list-table:: Extracted core, nominal
   :header-rows: 1

   * - xmob, segment
     - Slew at fs_hot (V/us)
     - Gain at ss_hot (dB)
     - Gain at ff_hot_passives_high (dB)
   * - 0.5/1, 34 um
     - 3.007
     - 66.54
     - 67.40
   * - 1/1, 42 um
     - 3.003
     - 68.45
     - 67.03
   * - 1.6/1, 45 um
     - 3.001
     - 68.86
     - 67.02
   * - 2.5/1.5, 38 um
     - 3.003
     - 69.47
     - 67.41
   * - 4.5/2, 39 um
     - 3.025
     - 69.43
     - 67.09
   * - 8/3, 38 um
     - 3.016
     - 69.80
     - 67.34
   * - 12/4, 38 um
     - 2.998
     - 70.16
     - 67.65

The 2/1 device of the earlier repair gave 2.98 V/us at the longest segment allowed (46 um).

Resistor segments
-----------------

The layout draws the resistor as nine straight segments, three for each section, and the schematic
now carries the same nine devices. Each res_high_po device of 0.35 um adds a fixed 0.963 kOhm at
tt (its head term and the 0.247 um added to its length) to 0.995 kOhm per um of body, from a DC
run of single devices on the model. A section of three 39 um segments is 119.3 kOhm at tt, 123.2
kOhm at fs_hot, 135.7 kOhm at ss_hot and 108.7 kOhm at ff_hot. One 135 um device was 135.3 kOhm at
tt, and three 45 um segments 137.2 kOhm. The segment length was swept with the heads in place, so
the figures above include them.

Attempts
--------

1. **xmob 1.5/1, segments of 45 um.** About eleven times M6's density, as the plan asked. The slew
   rate at fs_hot was 3.01 V/us and the gain at ff_hot_passives_high 66.83 dB, but gain_3sigma at
   ss_hot missed: 65.88 dB on samples 1 to 40 and 65.23 dB on samples 41 to 120 (mean 68.47 and
   68.41 dB, sigma 0.86 and 1.06 dB; `signoff sim signoff/hawfold.toml gain --corner ss_hot
   --samples 120 -j 3`). `python3 -m mismatch.spread gain ss_hot` (schematic) put 25% of the gain
   variance on the vcpo copy xmno, 21% on the reference units and 20% on xmob. The copy's current
   error goes through the resistor, and the small xmob adds its own threshold. Not kept.
2. **xmob 8/3, segments of 39 um.** Slew at fs_hot 3.04 V/us, gain_3sigma at ss_hot 67.20 and
   66.96 dB on samples 1 to 40 and 41 to 120, slew_3sigma at ff_hot 3.16 and 3.23 V/us. The whole
   `signoff run signoff/hawfold.toml` then failed the model row at ff_cold, +18.8% on the 1.0 V to
   0.8 V edge. About 0.15 us after the edge the transistors' slow tail came to 0.196 mV from its
   final value, inside the 0.2 mV band, and the model's to about 0.21 mV, outside it, so the
   transistors settled at 0.132 us and the model at 0.157 us. Every size at l 3 that we ran (w 8 to
   12, segments of 34 to 42 um) missed by 15.5 to 19.2%, and every size at l 1.5 and 2 gave under
   6% there (model bench rerun by hand on edited copies of the run's netlist). Not kept.
3. **xmob 4.5/2, segments of 39 um.** Kept.

Result
------

All figures are from the extracted core with the bias and enable blocks as schematics. Samples 1
to 40 are the ones CI draws.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (2/1, one 135 um device a section)
     - After (4.5/2, nine 39 um segments)
   * - Slew at fs_hot crossing, falling edge (V/us)
     - 2.94
     - 3.03
   * - Gain at ff_hot_passives_high crossing (dB)
     - 67.88
     - 67.09
   * - Gain at fs_hot crossing (dB)
     - 67.79
     - 67.13
   * - Rest Vsd of M3a at fs_hot, ss_hot, ff_hot (V)
     - 0.244, 0.267, 0.240
     - 0.255, 0.272, 0.251
   * - slew_3sigma at ff_hot, samples 1 to 40 (V/us)
     - 3.044
     - 3.145
   * - slew_3sigma at ff_hot, samples 41 to 120 (V/us)
     - 3.102
     - 3.217
   * - Lowest slew at ff_hot of 120 samples (V/us)
     - 3.18
     - 3.28
   * - gain_3sigma at ss_hot, samples 1 to 40 (dB)
     - 67.67
     - 67.18
   * - gain_3sigma at ss_hot, samples 41 to 120 (dB)
     - 67.19
     - 66.89
   * - Lowest gain at ss_hot of 120 samples (dB)
     - 66.94
     - 66.97
   * - pm_3sigma at ss_cold (deg)
     - 62.50
     - 62.22
   * - Model row, worst edge (%)
     - -14.36 at tt
     - -14.6 at tt

The crossing figures after the repair come from the `make crossings` run that doc/crossings.rst
gives, and those before it from `signoff sim crossings/hawfold.toml settle gain` at the eight
crossings on the tree before the repair, which repeated the earlier make crossings figures. The
rest Vsd comes from the settle bench rerun by hand with the folding nodes saved. The 120-sample
figures come from `signoff sim signoff/hawfold.toml settle --corner ff_hot --samples 120 -j 3` and
the same with the gain bench at ss_hot, and the 40-sample rows and the model row from `signoff run`
of signoff/hawfold.toml, which gave SIGNOFF PASS both before and after the repair. On the
schematic the slew at fs_hot went from 3.21 to 3.33 V/us and the gain at ss_hot from 70.23 to 69.80
dB.

With lp high the three sections carry a third of the current. At the fs_hot crossing the settling
went from 1.40 to 1.38 us and the gain from 67.5 to 67.2 dB, and at ff_hot_passives_high the gain
went from 68.1 to 67.5 dB (extracted, same runs with crossings/hawfold_lp.toml). `signoff run` of
signoff/hawfold_lp.toml stays open on its model row alone, as before.

The fs_hot slew, the gain at ff_hot_passives_high and gain_3sigma at ss_hot now have margins of
0.03 V/us, 1.1 dB and 0.9 dB, and each costs the others, so no size on the table above holds all
three with much more.

The model row's 1.0 V to 0.8 V edge at ff_cold is decided by microvolts. With 4.5/2 the transistors'
tail reaches 0.201 mV, just outside the band as the model's is, and the edge agrees within 2%.
Across every size we ran the tail came to between 0.187 and 0.203 mV, and the 2/1 stack passed with
both tails inside. The row must be rerun whenever vcpo's capacitance changes, as it will when the
bias is drawn and its estimated wiring loads go.

Drawn bias
----------

With the bias block drawn and extracted, 4.5/2 left the model row at -15.02% at tt, on the 0.3 V
falling step, and xmob became 5/2 (doc/failures/model-row-vcpo-tail.rst). On the drawn blocks
(`make crossings`, `make plots` and the 120-sample settle run at ff_hot of 2026-12-26) the slew at
the fs_hot crossing is 3.06 V/us, the gain there 67.5 dB, and slew_3sigma at ff_hot 3.16 V/us on
samples 1 to 40 and 3.21 V/us on samples 41 to 120.
