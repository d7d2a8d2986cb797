Model row missed on the smaller steps
=====================================

With three steps the model row judges six edges at each corner. On the extracted core (runs of
`signoff sim signoff/hawfold.toml model` and the same with signoff/hawfold_lp.toml at the five
corners, after commit b0bda0b) the settle bench's step stays within 7% in the main mode, but the
0.2 V and 0.3 V steps miss the row's 15%: +35.1% (0.8 V to 1.0 V, rising) and +26.7% (falling) at
ss_cold, +26.8% (0.8 V to 1.0 V, rising) and +16.1% (0.6 V to 0.9 V, rising) at ss_hot, +17.8%
(1.0 V to 0.8 V) at ff_cold. The low-power mode misses at tt (+29.0%) and ff_hot (-33.1%), and
gives no figure at ss_cold (the cascode law missed x1 and x2 by 13.1 mV) or ss_hot (the output
admittance fit missed by 0.055).

Cause
-----

In the main mode the model is slow, and it overshoots by more than the transistors: at ss_cold
over 8 mV against 3 to 7 mV on every edge. The overshoot is set by how fast the starved folding
node charges back, which cj sets, and cj comes from the held 2 V/us ramp. The held ramp starts
from the buffer's static slewing state, with the starved node, y1 and the mirror gate all at their
floors, which a follower's step of 0.2 V never reaches. Refitted offline on the block deck's raw
file at ss_cold, the fitted cj rose from 106 to 109 fF to 120 to 123 fF when the ramp was made
4 V/us, and the errors grew, so cj as fitted is not the node's own junction. Scaling the fitted cj by 0.7 at
ss_cold (offline, as a probe only) brought all six edges within 2.4%. That points at the recovery
run, not at the follower's equations.

Transistor steps of the follower, run by hand on the same extracted netlists with x1, x2, y1, g3
and g4 saved, showed what the ramp hid. The gate of the starved side's mirror rises 0.3 to 0.6 V
while its pull is gone, charged by the other mirror's recycled current through node n, and comes
back only as the pair returns. The linear mirror path brought it back within a few ns, so cj
took up the gate's return. The same runs at ff_hot with lp high showed the starved node never
reaching its floor in the 0.2 V step, which doc/model.rst describes.

Attempts
--------

The attempts below were refitted offline on the raw files of the runs above, with the extra runs
that each needed made by hand on the same netlists, except where a bench run is named. The figure
given is the worst error over the eight configurations that gave a figure (the two low-power
corners whose fits stopped the bench are left out until attempt 3).

1. **Recovery fitted from rest.** A run in which inp steps from rest and out is ramped from the
   same instant onto the final level at the model's slew rate replaced the held ramp, with the
   linear mirror path kept. Fitted over the 150 ns after the ramp, the worst was +29.8%
   (ss_cold, 0.8 V to 1.0 V); fitted over the whole run, +26.3% on the same edge, with +24.9%
   (lp tt, 1.0 V to 0.8 V) and +18.4% (ff_cold, 1.0 V to 0.8 V). The low-power ff_hot corner came
   within 11.2%. Not kept alone: the fit over the whole run is kept with attempt 3.
2. **Recycling gain and a floor that follows the tail.** The starved side was pulled only by
   (abs(u) - 2 i0)/(K + 1), and what its floor refused went to the other node K times, as the
   quad's gate-side device hands it to the other mirror. The floor of x2 on a falling edge
   followed out, as node t does. With the fold forced by the transistors' own out, x2 then fell
   as the transistors' does, but the closed loop did not gain: with K = 2 and the held ramp the
   worst was +35.9% (ss_cold, 0.8 V to 1.0 V), with the floor as well +34.2%. On top of attempt 3
   the floor broke the 0.3 V step, +66.9% (ss_hot, 0.9 V to 0.6 V) and +41.9% (lp tt, the same
   edge), which was not looked into further. Not kept.
3. **Mirror gates as nodes.** g3 and g4 became states with the diode law of their mirror, each
   side reading its fold from its own gate, with the law's slope fitted to the onset run. With the
   held ramp's cj the worst stayed +35.1% (ss_cold, 0.8 V to 1.0 V), and with cj fitted from rest
   over the whole run (attempt 1) it fell to +22.4% (lp tt, 1.0 V to 0.8 V). With the common loss
   and the bottom plate added, both low-power fits hold, and the bench runs of doc/model.rst give
   a figure at all ten corners: worst +23.0% (lp tt, 1.0 V to 0.8 V), then +18.7% (main ff_cold,
   1.0 V to 0.8 V), and 58 of 60 edges within 15%. Kept.
4. **A restoring conductance on the starved node.** The x-side quad device passes less as its
   drain falls, which holds a starved node above its floor once the deficit is small. On top of
   attempt 3 (before the common loss and the bottom plate), a conductance of 0.3 i0 per volt gave
   a worst of +18.6% (main tt, 1.0 V to 0.8 V), with +16.6% at ff_cold and +14.8% at lp tt; at
   0.6 i0 per volt the fit of cj fell to its lower bound at ss_hot and the worst was +25.0%. Not
   kept: the conductance could not be fitted. On the static sweep the node's levels in that
   region lag by 0.15 to 0.5 V between the ramps up and down, and a set share of i0 is a tuning,
   not a term.

Low-power fits
--------------

The cascode law at ss_cold with lp high missed x1 and x2 near the knee, where both nodes sit
lower than the symmetric split gives. A common loss on both sides at part imbalance, zero at rest
and where a side starves, brings the miss from 10.8 to 13.1 mV down to 3.0 to 3.5 mV. The output
admittance at ss_hot with lp high missed at the top of its band, because Cc's bottom plate sits on
the two lp units of Rz while the switch is open. The plate's resistance and capacitance take the
miss from 0.055 to 0.0018. The limits are unchanged. doc/model.rst gives both terms.

Where it stands
---------------

The row misses on two edges, both 1.0 V to 0.8 V: +18.7% at ff_cold in the main mode and +23.0% at
tt with lp high (bench runs of doc/model.rst, extracted core). On both the model lands inside the
band and then leaves it by a fraction of a millivolt after x2 recovers, where the transistors
stay inside. The 0.9 V to 0.6 V edge with lp high is the next thinnest, +14.7% at tt and +12.3% at
ff_cold.

Open
----

- x2 on a falling edge follows node t down in the transistors and sits on its floor in the model.
  A floor taken from the static sweep as a line in out broke the 0.3 V step (attempt 2). A floor
  read point by point from the sweep has not been tried.
- The restoring conductance of attempt 4 needs a sweep slow enough in the region where the
  starved node hangs between its floor and rest, or a run of its own.

After the vcpo stack change
---------------------------

The vcpo stack then changed (doc/failures/slew-ff-hot-draw.rst). In the `make plots` run of
2026-12-26 on the tree with attempt 3 and that change, the main mode holds on every edge, the
thinnest -14.4% (tt, 0.9 V to 0.6 V). With lp high the row misses at tt (+21.5%, 1.0 V to 0.8 V)
and ss_cold (+15.2%, 0.9 V to 0.6 V), and at ff_hot the fit of the cascode law misses x1 and x2 by
13.7 mV, so the bench gives no figure. The low-power model row stands in signoff/pending.
