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
  limit, the finite gain and the offset. The buffer rests where u = 0. It sets the fold current a:
  u = 2a until one side is starved, then u = i0 + abs(a).
- The fold reaches each folding node through the gate of its recycling mirror, g3 for x1 and g4
  for x2. Each gate runs towards its level on the static sweep at the present out, and each side
  carries the fold that the static sweep gives at its own gate's level. A gate follows the diode
  law of its mirror, dv/dt = wg s (exp(-(v - rest)/s) - exp(-(target - rest)/s)), with wg the
  mirror pole at rest and s the law's slope. The share of the fitted right-half-plane zero,
  wg/wz of the drive, passes straight and with the opposite sign, so that small signals still
  see Gm(s)/gm = (1 - s/wz) / (1 + s/wg).
- Each folding node carries i0 - a - e or i0 + a - e, where e = loss i0 r^2 (1 - r), with
  r = abs(a)/i0 up to 1, is lost on both sides at part imbalance. It leaves u = 2a, and it is zero
  at rest and where one side starves.
- x1 and x2 pass i = i0 exp((x - rest)/slope) through their cascodes and hold
  c(x) = cj + tau i(x)/slope, so that c(rest) sets their measured pole. A starved node falls to its
  floor and must be charged back before its cascode passes current again.
- The left cascode M5 feeds y1, the gate of the NMOS load mirror, and M10 sinks from out what M9
  takes from y1. y1 follows C dy/dt = i(x1) - i(y1) with
  i(y1) = spec ln(1 + exp((y1 - knee)/(2 slope)))^2, exponential in weak inversion and square in
  strong. The buffer's current is i(x2) - i(y1).
- out carries its own capacitance, Cc behind Rz, the inn pin (part of it behind node t) and the
  switch with the 2 pF. Cc's bottom plate sits on vss while the Rz switch is closed. With lp high
  it sits on the two lp units of Rz (rb), shunted by the plate's own capacitance (cb).
- In the first 100 ns of an input step the buffer gives what the held-output run measured beyond
  the model (the kick through node t on a rising step, the slow start of a falling one), scaled by
  u(out)/u(start) within 0 and 1.

Small-signal, the loop gain is T(s) = gm (1 - s/wz) / (1 + s/wg) X(s) / (Y_out + Y_inn + Y_sampler),
with X(s) the two folding-node poles. The `control` package gives its crossover and phase margin
and the closed loop to hold. The large-signal step is solved by scipy (LSODA) and measured by the
same code as the settle bench (measure/settling.py).

What each term models
---------------------

The mirror gates, the recovery run from rest, the common loss and the bottom plate are new. They
replace a linear mirror path and a cj fitted to a ramp from the static slewing state, which
missed the smaller steps by up to +35.1% (doc/failures/model-small-steps.rst).

- **Mirror gates.** In a follower's step the gate of the starved side's mirror (g3 on a rising
  edge) loses its pull and rises 0.3 to 0.6 V towards vdd in the main mode, and it must be pulled
  back down before the starved node can recover. A linear pole brings it back in a few ns
  whatever its height. As nodes with the diode law, the gates droop and come back as the
  transistors' do: at ss_cold in the main mode the modelled drooping gate peaks at 1.32 to 1.45 V
  on the six edges, against 1.18 to 1.50 V for the transistors, and is back within 50 mV of rest
  0 to 17 ns before them. The law's slope is fitted to g3 and g4 in the onset run, where out is
  held at the start level and both gates run from rest to their slewing levels, one drooping and
  one pulled. The fitted slope is 80 to 290 mV, well above n kT/q, because the drooping gate is
  charged by the other mirror's recycled current through node n as much as by its own diode.
- **Recovery from rest.** cj is fitted to the current of a held buffer whose inp steps from rest
  and whose out is ramped from the same instant onto the final level at the model's own slew
  rate (benches/model/recovery.sp). The starved node, the gates and y1 start from rest and reach
  the landing as they do in the follower. The old ramp started from the static slewing state,
  where g3 sits at about 1.5 V and y1 at 0.1 V, which a follower's step never reaches, and cj
  absorbed the late return of that gate: 106 fF at ss_cold against 88 fF now.
- **Common loss.** Near the point where a side starves, x1 and x2 both sit lower than the
  symmetric split gives. In the low-power mode at ss_cold the cascode law missed x1 and x2 by
  10.8 to 13.1 mV without the term, against its 10 mV limit, and by 3.0 to 3.5 mV with it (loss
  0.8 to 1.0 there, 0.05 to 0.64 at the other corners, -0.05 to -0.03 at ff_hot with lp high).
  y1's law is still fitted against i0 - a, without the loss: with it, the fit of y1's droop
  missed by 21 mV rms at that corner, against its 20 mV limit, in an earlier run of the same
  command.
- **Bottom plate.** With lp high the Rz switch is open and the bottom plate of Cc sits on the two lp
  units of Rz and its own capacitance. Without the term the fit of out's admittance missed by 0.055 to 0.056 at ss_hot and
  0.050 to 0.051 at ss_cold, against 0.05, with the error at the top of the fitted band. With it,
  the fit holds to 0.0018. The bench reads the switch from lpb in the operating point, and takes
  the plate on vss when lpb is high: with the switch closed the plate's two parameters are not set
  by the admittance, and the wider fit did not converge at tt in the main mode.
- **y1.** On a rising edge x1 is starved and M5 passes nothing, so y1 droops through M9 and M10
  stops sinking. When x1 recovers, y1 must be charged back before M10 sinks again. y1's law is
  fitted to y1 along the static sweep, where the left side carries a tenth to three times its
  current at rest. Its capacitance is fitted to y1's droop in the onset run of the rising edge,
  from 5 ns after the input edge, with x1 of the same run driving it. y1 does not droop on a
  falling edge, so the falling edge takes the capacitance of its step's rising edge.
- **One cj for x1 and x2.** The two nodes are drawn alike. cj is fitted on the falling edge's
  recovery run, where x2 alone charges back into out, and the rising edge of the same step takes
  it. Behind x1 the recovery also holds y1, which a fit of x1 alone takes as junction.
- **Onset fade.** The onset is measured with out held at its start. In a step it is scaled by
  how far the drive still is from its start value, so that on a 0.2 V step, which stops slewing
  inside the onset's 100 ns, it does not push on through the landing.
- **Gm fit range.** Gm is fitted up to the lower folding-node pole. In the low-power mode the nodes
  sit near 24 MHz, and the fit to 60 MHz missed its 5% limit at every corner.

The figures of this section come from the runs of the Agreement section, refitted offline on
their raw files where a fit's residual is quoted, and from steps of the follower run by hand on
the same extracted netlists with x1, x2, y1, g3 and g4 saved.

y1's small-signal pole is not part of X(s). A fit of y1 against the cascode gate in the AC run
put it near 195 MHz (schematic at tt, fitted offline), far above the crossover. The droop
capacitance would put it at tens of MHz, which the Gm fit could not follow in the low-power mode.
The large-signal step keeps y1 as a state.

Low-power mode at ff_hot
------------------------

With lp high at ff_hot the transistors slew at 0.73 V/us against 1.1 to 1.4 V/us elsewhere, and
the static curve holds it: the model's slew rate there is 0.76 to 0.79 V/us. The cause is in the
recycling mirrors. g3 and g4 sit at 1.72 V with vdd at 1.98 V, only 18 mV below node n, so M11a
and M12a run in triode and tie the two gates together through n. Gm falls to 45 uS against
88 uS at tt. In slewing g3 rises by only 50 mV, M11a turns round and feeds n, and M3a keeps about
two thirds of its current. The starved node is then pulled by about 0.5 uA. It falls for
150 to 200 ns, turns at 0.7 to 0.9 V without reaching its 0.64 V floor in the 0.2 V step, and the
buffer lands on its linear time constant, C/Gm of about 100 ns. The node voltages and device
currents come from a hand run of the follower on the schematic at ff_hot with lp high, 0.8 V to
1.0 V, with the device currents saved, and Gm from the runs below.

Before these changes the model dropped the node onto its floor within 70 ns and charged it back
late, and it landed 9.8 to 33.1% early (runs of the same commands on the tree of commit
80ff767). With the gates as nodes the small swing of g3 is held as it is, the recovery fitted
from rest takes cj at 57 fF against 69 fF, and the corner landed within 10.7% in those runs. After
the vcpo stack change the cascode-law fit stops the bench at this corner (see Agreement).

Block runs
----------

benches/model/blocks.sp runs one copy of the buffer (the core, bias and enable blocks wired as in
cells/hawfold.spice, with a 0 V source in vcpo) and a sampler alone, for each of the six edges.
benches/model/recovery.sp runs the same buffer for each falling edge, after the fits of the
block runs have given the slew rate. signoff supplies the models, netlists and lp. The bench
names y1 as the netlist spells it (xout.y1 in the schematic, xout_y1 in the extracted core) and
stops if neither is there.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Gives
   * - operating point at the final level
     - lpb, which tells whether the Rz switch holds Cc's bottom plate
   * - AC on inn, out held
     - Gm(s) from the short-circuit current, the inn pin's admittance, the sampler's admittance
   * - AC on out, inn and inp held
     - out's conductance and capacitance, Cc and Rz, and rb and cb with the switch open
   * - AC on the cascode gate line vcpo
     - the poles of x1 and x2
   * - out ramped at 25 mV/us from 0.55 V to 1.25 V and back, inn on out
     - the static current u(out), and x1, x2, y1, g3 and g4 along it (laws, floors, the gates'
       levels)
   * - from rest, inp stepped, out held at the start level
     - the onset current, y1's droop and the slope of the gates' diode law
   * - from rest on each falling edge, inp stepped and out ramped at the model's slew rate, then
       held for two ramps and at least 300 ns (recovery deck)
     - the current with which the starved node falls and charges back; cj is fitted to it by
       least squares over the whole run
   * - .noise of the follower, 10 Hz to 1 GHz (in benches/model/steps.sp)
     - the input-referred noise density

The static curve comes from two slow ramps, not a dc sweep. Under signoff's ngspice settings
(ngbehavior=hsa) a dc sweep solved every point afresh: at tt one copy's sweep took 14 s against
2.4 s for the ramps (schematic). The mean of the ramp up and the ramp down cancels the current that
out's capacitance draws, and points where the two disagree by more than 10 mV, near a node's fall
onto its floor, are left out of the laws.

A failed simulation, an unread result or a fit that misses its block run by more than its limit
stops the bench with an error, so the row has no figure. The limits are 5% in log size or phase
for the AC fits, 10 mV for the cascode law, 15% in current for y1's law, 20 mV rms for y1's droop
and a fifth of the gates' swing rms for their diode law (the runs below missed by 4 to 16% of a
48 to 590 mV swing). The loss is bounded to -2 to 4. The fit of cj takes the least-squares best
from 2% to the whole of the node's capacitance at rest and stops the bench only if it does not
converge. A recovery run that does not step inp from rest or does not hold out on the model's
ramp stops the bench, as does an lpb that is neither low nor high.

Agreement
---------

From the `make plots` run of 2026-12-26 on d041db9, before the bias block was drawn (build/datasheet/spec/model and
build/datasheet-lp/spec/model of that run), which runs the model bench of signoff/hawfold.toml and
signoff/hawfold_lp.toml at the five corners on the extracted core, as CI does. Each cell gives
transistors and model in us, then the model's error.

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
     - 0.2087, 0.2081, -0.3%
     - 0.2208, 0.2151, -2.6%
     - 0.1712, 0.1769, +3.3%
     - 0.1719, 0.1715, -0.3%
     - 0.1895, 0.1908, +0.6%
     - 0.1969, 0.1686, -14.4%
   * - ss_cold
     - 0.1992, 0.2120, +6.4%
     - 0.2213, 0.2325, +5.0%
     - 0.1460, 0.1411, -3.4%
     - 0.1436, 0.1498, +4.3%
     - 0.1836, 0.1926, +4.9%
     - 0.1778, 0.1840, +3.5%
   * - ss_hot
     - 0.2044, 0.2146, +5.0%
     - 0.2242, 0.2379, +6.1%
     - 0.1457, 0.1486, +2.0%
     - 0.1668, 0.1692, +1.5%
     - 0.1745, 0.1745, -0.0%
     - 0.1774, 0.1919, +8.2%
   * - ff_cold
     - 0.1932, 0.1970, +1.9%
     - 0.2089, 0.2160, +3.4%
     - 0.1536, 0.1596, +3.9%
     - 0.1381, 0.1447, +4.8%
     - 0.1563, 0.1545, -1.2%
     - 0.1666, 0.1694, +1.7%
   * - ff_hot
     - 0.2473, 0.2552, +3.2%
     - 0.2592, 0.2633, +1.5%
     - 0.1982, 0.2014, +1.6%
     - 0.1969, 0.1929, -2.0%
     - 0.2181, 0.2268, +4.0%
     - 0.2229, 0.2265, +1.6%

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
     - 0.6119, 0.6188, +1.1%
     - 0.6658, 0.6602, -0.8%
     - 0.4835, 0.5049, +4.4%
     - 0.4174, 0.5073, +21.5%
     - 0.5493, 0.5608, +2.1%
     - 0.5169, 0.5884, +13.8%
   * - ss_cold
     - 0.6129, 0.6485, +5.8%
     - 0.6726, 0.6736, +0.2%
     - 0.4214, 0.4487, +6.5%
     - 0.4600, 0.4529, -1.5%
     - 0.4822, 0.5111, +6.0%
     - 0.5137, 0.5920, +15.2%
   * - ss_hot
     - 0.7244, 0.7389, +2.0%
     - 0.7772, 0.7472, -3.9%
     - 0.5349, 0.5204, -2.7%
     - 0.5922, 0.5591, -5.6%
     - 0.5678, 0.5807, +2.3%
     - 0.6310, 0.5899, -6.5%
   * - ff_cold
     - 0.5794, 0.5882, +1.5%
     - 0.6276, 0.6202, -1.2%
     - 0.4542, 0.4670, +2.8%
     - 0.4676, 0.4737, +1.3%
     - 0.5149, 0.5262, +2.2%
     - 0.4927, 0.5456, +10.7%
   * - ff_hot
     - no figure: the cascode-law fit missed x1 and x2 by 13.7 mV
     -
     -
     -
     -
     -

With lp low all 30 edges are within 15%, the thinnest -14.4% at tt on the 0.9 V to 0.6 V edge. With
lp high 22 of the 24 edges that gave a figure are within 15%. The row misses at tt on the 1.0 V to
0.8 V edge (+21.5%) and at ss_cold on the 0.9 V to 0.6 V edge (+15.2%), and at ff_hot the fit of
the cascode law misses x1 and x2 by 13.7 mV, so the bench gives no figure there. The runs of the
same commands on the tree before the vcpo stack change (xmob at eight times M6's density, a 135 um
resistor) gave a figure at ff_hot, within 10.7%, and missed instead at main ff_cold (+18.7%) and lp
tt (+23.0%). The change moved the folding nodes' operating point, and at lp ff_hot the law's fit no
longer holds. Its cause there was not traced. On the edges that miss,
the model lands within the band and then leaves it again by a fraction of a millivolt, where the
transistors stay inside. doc/failures/model-small-steps.rst records the attempts, and the
low-power row stands in signoff/pending.

With the bias and power-down blocks drawn and the vcpo stack at xmob 5/2 with nine 39 um resistor
segments (`make plots` run of 2026-12-26 on the drawn blocks, whose errors doc/datasheet.rst lists
edge by edge), every edge with lp low is within 15%, the thinnest -14.8% at tt on the 0.9 V to
0.6 V edge, where the transistors' tail from the vcpo line sits on the edge of the band
(doc/failures/model-row-vcpo-tail.rst). With lp high every corner gives a figure again, and only
the 1.0 V to 0.8 V edge at tt misses (+21.6%).

Run time
--------

The whole bench at one corner (block deck, recovery deck, both step decks, the fits and the six
predictions) took 77 to 88 s in the main mode and 82 to 96 s in the low-power mode, three corners
at a time on a shared 8-core machine (runs of the same commands on the tree before the vcpo stack
change, whose figures the Agreement section no longer quotes). The block deck takes about 40 to 45 s, the
recovery deck 4 s, the fits 18 to 23 s, most of them the fit of cj, and the two step decks 13 s.
The old bench took 5 min 55 s at tt on the schematic, with two edges. Every gmin stepping in the
decks above completed.

Limits
------

- The model describes the follower with the switch closed, at the final levels of its three
  steps. It is not used for the switch-open state, other levels or the power-down path.
- The noise on the sampled value adds the input density through the model's closed loop, up to
  1 GHz, to kT/C of the 2 pF. The switch's own noise is taken as kT/C, an estimate.
- The fault tests/faults/tail_reference_ratio.patch halves the bias currents. In a `signoff sim`
  run of the settle and model benches at tt and ss_cold with the patch applied, on the two-edge
  model of commit 6a9369e and not rerun on the present model or bias, the model's slew
  rate at tt fell from 3.84 to 1.72 V/us and its crossover from 7.6 to 3.5 MHz, and its settling
  stayed within 7% of the transistors (+6.9% rising, -5.0% falling, near 0.5 us). At ss_cold the
  transconductance fit missed its 5% limit under the fault (0.066), so the model gave no figure
  there.
