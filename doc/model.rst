Settling model
==============

The model predicts the 0.1% settling of the follower on the 2 pF capacitor for three steps, with
the loop's bandwidth and margin, the static error, the slew rate and the noise on the sampled
value. It is in model/buffer.py (the equations), model/blocks.py (the fits to block runs) and
model/bench.py (the command bench `model` of signoff/hawfold.toml and signoff/hawfold_lp.toml).
Every parameter is taken at nets, so the same code runs on the extracted core and on the
schematic, in either mode.

Steps
-----

Each step is run rising and then falling, and the bench prints settle_error_pct for all six
edges, so the model row judges every one of them.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Step
     - Size
     - Transistor run
   * - 0.65 V to 1.15 V
     - 0.5 V
     - benches/settle.sp, the specification's settle bench
   * - 0.8 V to 1.0 V
     - 0.2 V
     - benches/model/steps.sp
   * - 0.6 V to 0.9 V
     - 0.3 V
     - benches/model/steps.sp

benches/model/steps.sp drives the follower as the settle bench does (1 kOhm source, edges at 2 us
and 5 us, reltol 1e-4, 2 ns step cap) and then runs the input noise at 0.9 V, as the noise bench
does.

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
- The left cascode M5 feeds y1, the gate of the NMOS load mirror, and M10 sinks from out what M9
  takes from y1. y1 follows C dy/dt = i(x1) - i(y1) with
  i(y1) = spec ln(1 + exp((y1 - knee)/(2 slope)))^2, exponential in weak inversion and square in
  strong. The buffer's current is i(x2) - i(y1).
- out carries its own capacitance, Cc behind Rz, the inn pin (part of it behind node t) and the
  switch with the 2 pF.
- In the first 100 ns of an input step the buffer gives what the held-output run measured beyond
  the model (the kick through node t on a rising step, the slow start of a falling one), scaled by
  u(out)/u(start) within 0 and 1.

Small-signal, the loop gain is T(s) = gm (1 - s/wz) / (1 + s/wg) X(s) / (Y_out + Y_inn + Y_sampler),
with X(s) the two folding-node poles. The `control` package gives its crossover and phase margin
and the closed loop to hold. The large-signal step is solved by scipy (LSODA) and measured by the
same code as the settle bench (measure/settling.py).

What each term models
---------------------

These terms are new with the three steps. The first cut had y1 inside x1, a cj of its own for
each edge and an onset that ran on after the buffer had stopped slewing.

- **y1.** On a rising edge x1 is starved and M5 passes nothing, so y1 droops through M9 and M10
  stops sinking. When x1 recovers, y1 must be charged back before M10 sinks again. With all of
  that charge put on x1, the fit of cj on the held ramp came out at 83 to 93 fF for the rising
  edges against 45 to 46 fF for the falling ones (schematic at tt, the block deck's raw file
  fitted offline), and the model was slow on every rising edge. The held ramp starts with y1 collapsed to 0.1 V, while in a follower's step it droops only
  to about 0.45 V, so that charge was never the follower's. y1's law is fitted to y1 along the
  static sweep, where the left side carries a tenth to three times its current at rest. Its
  capacitance is fitted to y1's droop in the onset run of the rising edge, from 5 ns after the
  input edge, with x1 of the same run driving it. y1 does not droop on a falling edge, so the
  falling edge takes the capacitance of its step's rising edge.
- **One cj for x1 and x2.** The two nodes are drawn alike. cj is fitted where x2 alone charges
  back into out, on the falling edge's ramp, and the rising edge of the same step takes it. The
  rising ramp's recovery holds y1 and the mirror gate g3 as well, which a fit of x1 alone takes as
  junction.
- **Onset fade.** The onset is measured with out held at its start. In a step it is scaled by
  how far the drive still is from its start value, so that on a 0.2 V step, which stops slewing
  inside the onset's 100 ns, it does not push on through the landing.
- **Gm fit range.** Gm is fitted up to the lower folding-node pole. In the low-power mode the nodes
  sit near 24 MHz, and the fit to 60 MHz missed its 5% limit at every corner.

y1's small-signal pole is not part of X(s). A fit of y1 against the cascode gate in the AC run
put it near 195 MHz (schematic at tt, fitted offline), far above the crossover. The droop
capacitance (51 to 122 fF in the main mode and 15 to 37 fF in the low-power mode on the extracted
core) would put it at tens of MHz, which the Gm fit could not follow in the low-power mode. The
large-signal step keeps y1 as a state.

Block runs
----------

benches/model/blocks.sp runs one copy of the buffer (the core, bias and enable blocks wired as in
cells/hawfold.spice, with a 0 V source in vcpo) and a sampler alone, for each of the six edges.
signoff supplies the models, netlists and lp. The bench names y1 as the netlist spells it
(xout.y1 in the schematic, xout_y1 in the extracted core) and stops if neither is there.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Gives
   * - AC on inn, out held
     - Gm(s) from the short-circuit current, the inn pin's admittance, the sampler's admittance
   * - AC on out, inn and inp held
     - out's conductance and capacitance, Cc and Rz
   * - AC on the cascode gate line vcpo
     - the poles of x1 and x2
   * - out ramped at 25 mV/us from 0.55 V to 1.25 V and back, inn on out
     - the static current u(out), and x1, x2 and y1 along it (laws, floors)
   * - out ramped at 2 V/us onto the final level, then held
     - the current with which the starved node charges back; cj is fitted to it by least squares
   * - inp stepped, out held
     - the onset current, and y1's droop
   * - .noise of the follower, 10 Hz to 1 GHz (in benches/model/steps.sp)
     - the input-referred noise density

The static curve comes from two slow ramps, not a dc sweep. Under signoff's ngspice settings
(ngbehavior=hsa) a dc sweep solved every point afresh: at tt one copy's sweep took 14 s against
2.4 s for the ramps (schematic). The old deck swept four copies that way.
The mean of the ramp up and the ramp down cancels the current that out's capacitance draws, and
points where the two disagree by more than 10 mV, near a node's fall onto its floor, are left out of
the laws.

A failed simulation, an unread result or a fit that misses its block run by more than its limit
stops the bench with an error, so the row has no figure. The limits are 5% in log size or phase
for the AC fits, 10 mV for the cascode law, 15% in current for y1's law and 20 mV rms for y1's
droop. The fit of cj takes the least-squares best from 2% to the whole of the node's capacitance
at rest and stops the bench only if it does not converge.

Agreement
---------

Runs of `signoff sim signoff/hawfold.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3` and
the same with signoff/hawfold_lp.toml, on the extracted core after the merge of the drawn lp zero
(commit b0bda0b). Each cell gives transistors and model in us, then the model's error.

.. list-table:: Main mode, extracted core
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 0.65 to 1.15
     - 1.15 to 0.65
     - 0.8 to 1.0
     - 1.0 to 0.8
     - 0.6 to 0.9
     - 0.9 to 0.6
   * - tt
     - 0.2057, 0.2050, -0.3%
     - 0.2177, 0.2137, -1.8%
     - 0.1706, 0.1768, +3.6%
     - 0.1673, 0.1740, +4.0%
     - 0.1885, 0.1927, +2.3%
     - 0.1762, 0.1992, +13.1%
   * - ss_cold
     - 0.1884, 0.2013, +6.8%
     - 0.2117, 0.2215, +4.6%
     - 0.1357, 0.1833, +35.1%
     - 0.1379, 0.1748, +26.7%
     - 0.1759, 0.1988, +13.0%
     - 0.1706, 0.2066, +21.1%
   * - ss_hot
     - 0.2045, 0.2178, +6.5%
     - 0.2243, 0.2264, +1.0%
     - 0.1454, 0.1843, +26.8%
     - 0.1680, 0.1588, -5.5%
     - 0.1744, 0.2025, +16.1%
     - 0.1770, 0.1778, +0.4%
   * - ff_cold
     - 0.1843, 0.1863, +1.1%
     - 0.2008, 0.2036, +1.4%
     - 0.1508, 0.1564, +3.7%
     - 0.1323, 0.1558, +17.8%
     - 0.1481, 0.1474, -0.5%
     - 0.1601, 0.1613, +0.7%
   * - ff_hot
     - 0.2559, 0.2598, +1.5%
     - 0.2646, 0.2705, +2.2%
     - 0.2042, 0.2047, +0.2%
     - 0.1990, 0.1987, -0.2%
     - 0.2248, 0.2262, +0.6%
     - 0.2262, 0.2276, +0.6%

.. list-table:: Low-power mode, extracted core
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 0.65 to 1.15
     - 1.15 to 0.65
     - 0.8 to 1.0
     - 1.0 to 0.8
     - 0.6 to 0.9
     - 0.9 to 0.6
   * - tt
     - 0.5921, 0.6141, +3.7%
     - 0.6477, 0.7223, +11.5%
     - 0.4738, 0.5203, +9.8%
     - 0.4062, 0.5241, +29.0%
     - 0.5369, 0.5801, +8.0%
     - 0.5031, 0.6043, +20.1%
   * - ss_cold
     - no figure: the cascode law missed x1 and x2 by 13.1 mV
     -
     -
     -
     -
     -
   * - ss_hot
     - no figure: the output admittance fit missed by 0.055
     -
     -
     -
     -
     -
   * - ff_cold
     - 0.5462, 0.5639, +3.2%
     - 0.5976, 0.6409, +7.2%
     - 0.4395, 0.4599, +4.6%
     - 0.4500, 0.4643, +3.2%
     - 0.4965, 0.5157, +3.9%
     - 0.4687, 0.5322, +13.5%
   * - ff_hot
     - 0.9838, 0.8874, -9.8%
     - 1.0823, 0.8368, -22.7%
     - 0.7383, 0.4938, -33.1%
     - 0.7809, 0.5481, -29.8%
     - 0.7959, 0.6157, -22.6%
     - 0.8793, 0.6010, -31.6%

In the main mode the settle bench's step is within 7% on both edges at every corner, and the rising
edge's bias of +3 to +13% is gone. The smaller steps miss the row at ss_cold (up to +35.1%), ss_hot
(+26.8%) and ff_cold (+17.8%), where the model overshoots by more than the transistors and its tail
lands later. doc/failures/model-small-steps.rst records what was found. The low-power mode misses
at tt and ff_hot and gives no figure at ss_cold and ss_hot.

Run time
--------

The whole bench at one corner (block deck, both step decks, the fits and the six predictions)
took 83 to 92 s in the main mode and 79 to 84 s in the low-power mode, three corners at a time on a
shared 8-core machine (the two low-power corners that stopped on a fit took about 50 s). The old
bench took 5 min 55 s at tt on the schematic, with two edges. None of the block decks above
printed a failed gmin stepping.

Limits
------

- The model describes the follower with the switch closed, at the final levels of its three
  steps. It is not used for the switch-open state, other levels or the power-down path.
- The noise on the sampled value adds the input density through the model's closed loop, up to
  1 GHz, to kT/C of the 2 pF. The switch's own noise is taken as kT/C, an estimate.
- The fault tests/faults/tail_reference_ratio.patch halves the bias currents. In a `signoff sim`
  run of the settle and model benches at tt and ss_cold with the patch applied, the model's slew
  rate at tt fell from 3.84 to 1.72 V/us and its crossover from 7.6 to 3.5 MHz, and its settling
  stayed within 7% of the transistors (+6.9% rising, -5.0% falling, near 0.5 us). At ss_cold the
  transconductance fit missed its 5% limit under the fault (0.066), so the model gave no figure
  there.
