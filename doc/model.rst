Settling model
==============

The model predicts the 0.1% settling of both edges of the 0.65 V to 1.15 V step on the 2 pF
capacitor, with the loop's bandwidth and margin, the static error, the slew rate and the noise on
the sampled value. It is in model/buffer.py (the equations), model/blocks.py (the fits to block
runs) and model/bench.py (the command bench `model` of signoff/hawfold.toml). Every parameter is
taken at nets, so the same code runs on the extracted core and on the schematic.

Equations
---------

Each edge is modelled with its blocks linearised at its final level, where the band is decided.

- The static current u(out) into out, with inp at the final level and inn on out, carries the slew
  limit, the finite gain and the offset. The buffer rests where u = 0.
- Each folding node carries i0 + a or i0 - a, where the fold current a follows u through the mirror
  path Gm(s)/gm = (1 - s/wz) / (1 + s/wg). u = 2a until one side is starved, then u = i0 + abs(a).
- x1 and x2 pass i = i0 exp((x - rest)/slope) through their cascodes and hold
  c(x) = cj + tau i(x)/slope, so that c(rest) sets their measured pole. A starved node falls to its
  floor and must be charged back before its cascode passes current again.
- out carries its own capacitance, Cc behind Rz, the inn pin (part of it behind node t) and the
  switch with the 2 pF, and the buffer's current is i(x2) - i(x1).
- In the first 100 ns of an input step the buffer gives what the held-output run measured beyond
  the model (the kick through node t on a rising step, the slow start of a falling one).

Small-signal, the loop gain is T(s) = gm (1 - s/wz) / (1 + s/wg) X(s) / (Y_out + Y_inn + Y_sampler),
with X(s) the two folding-node poles. The `control` package gives its crossover and phase margin
and the closed loop to hold. The large-signal step is solved by scipy (LSODA) and measured by the
same code as the settle bench (measure/settling.py).

Block runs
----------

benches/model/blocks.sp runs four copies of the buffer at the corner, with the drawn core
extracted and the bias and enable blocks as schematics. signoff supplies the models and netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Gives
   * - AC on inn, out held
     - Gm(s) from the short-circuit current, the inn pin's admittance, the sampler's admittance
   * - AC on out, inputs held
     - out's conductance and capacitance, Cc and Rz
   * - AC on the cascode gate line vcpo
     - the poles of x1 and x2
   * - DC sweep of out, inn on out
     - the static current u(out), and x1 and x2 along it (law, floors)
   * - out ramped at 2 V/us, then held
     - the charge the starved node takes back, which sets cj
   * - inp stepped, out held
     - the onset current
   * - .noise of the follower, 10 Hz to 1 GHz
     - the input-referred noise density

The bench then reruns benches/settle.sp on the same netlists, measures both edges, and prints
settle_error_pct = 100 (model - transistors) / transistors for each edge. A failed simulation,
an unread result or a fit that misses its block run by more than 5% stops the bench with an
error, so the row has no figure.

Agreement
---------

From the `make plots` run on the extracted core (build/datasheet/spec/model):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Rising, transistors (us)
     - Rising, model (us)
     - Error (%)
     - Falling, transistors (us)
     - Falling, model (us)
     - Error (%)
   * - tt
     - 0.2240
     - 0.2339
     - +4.4
     - 0.2406
     - 0.2184
     - -9.2
   * - ss_cold
     - 0.2452
     - 0.2737
     - +11.6
     - 0.2640
     - 0.2530
     - -4.2
   * - ss_hot
     - 0.2227
     - 0.2521
     - +13.2
     - 0.2452
     - 0.2246
     - -8.4
   * - ff_cold
     - 0.2056
     - 0.2112
     - +2.7
     - 0.2245
     - 0.2016
     - -10.2
   * - ff_hot
     - 0.2354
     - 0.2406
     - +2.2
     - 0.2566
     - 0.2308
     - -10.0

The model is slow on the rising edge and fast on the falling one at every corner. The rising
edge's starved path is x1 with y1 behind it, and the model puts all of its recovery on x1, which
recovers more slowly than the pair does. On the falling edge node t follows out down and takes
part of the tail current, which the static curve does not see. Settling to 0.5 mV is decided by
the tail of an 8 to 12 mV overshoot, so a few ns of difference in that tail move the figure by
10%. doc/failures/model-slew-recovery.rst records the first cut, which missed the row.

Limits
------

- The model describes the follower with the switch closed, at the two final levels of the settle
  step. It is not used for the switch-open state, other step sizes or the power-down path.
- The noise on the sampled value adds the input density through the model's closed loop, up to
  1 GHz, to kT/C of the 2 pF. The switch's own noise is taken as kT/C, an estimate.
- The fault tests/faults/tail_reference_ratio.patch halves the bias currents. In a `signoff sim`
  run of the settle and model benches at tt and ss_cold with the patch applied, the model's slew
  rate at tt fell from 3.84 to 1.72 V/us and its crossover from 7.6 to 3.5 MHz, and its settling
  stayed within 7% of the transistors (+6.9% rising, -5.0% falling, near 0.5 us). At ss_cold the
  transconductance fit missed its 5% limit under the fault (0.066), so the model gave no figure
  there.
