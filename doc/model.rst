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
     - the current with which the starved node charges back; cj is fitted to it by least squares
   * - inp stepped, out held
     - the onset current
   * - .noise of the follower, 10 Hz to 1 GHz
     - the input-referred noise density

The bench then reruns benches/settle.sp on the same netlists, measures both edges, and prints
settle_error_pct = 100 (model - transistors) / transistors for each edge. A failed simulation,
an unread result or a fit that misses its block run by more than 5% stops the bench with an
error, so the row has no figure. The fit of cj is the exception: it takes the least-squares best
from 2% to the whole of the node's capacitance at rest and stops the bench only if it does not
converge, and the row itself judges what it gives.

Agreement
---------

From the `make plots` run of 2026-12-25 on the extracted core (build/datasheet/spec/model):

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
     - 0.2055
     - 0.2252
     - +9.6
     - 0.2176
     - 0.2146
     - -1.4
   * - ss_cold
     - 0.1881
     - 0.2039
     - +8.4
     - 0.2115
     - 0.2110
     - -0.2
   * - ss_hot
     - 0.2043
     - 0.2306
     - +12.9
     - 0.2241
     - 0.2250
     - +0.4
   * - ff_cold
     - 0.1842
     - 0.1889
     - +2.6
     - 0.2008
     - 0.1947
     - -3.0
   * - ff_hot
     - 0.2557
     - 0.2718
     - +6.3
     - 0.2641
     - 0.2691
     - +1.9

The model is slow on the rising edge at every corner and within 3% on the falling one. The rising
edge's starved path is x1 with y1 behind it, and the model puts all of its recovery on x1. Fitted to
the recovery current of the held ramp, cj of the rising edge comes out between 104 and 161 fF, at
ss_hot the node's whole capacitance at rest, so the held run asks for a slower recovery than the
follower shows. Settling to 0.5 mV is decided by the tail of a 5 to 9 mV overshoot, so a few ns of
difference in that tail move the figure by 10%. doc/failures/model-slew-recovery.rst records the
first cut, which missed the row, and doc/failures/model-recovery-fit.rst the charge fit of cj, which
missed it again when Cc grew.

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
