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

The low-power ff_hot corner is fast on every edge, and its transistors settle in 0.74 to 1.08 us,
against 0.5 to 0.9 us for the model. It has not been looked into.

Open
----

- Fit cj on a recovery run that starts from rest, with the input stepped and out ramped at the
  slew rate, as the follower's starved node sees it.
- Model the mirror gates g3 and g4 as nodes. The transistor runs show g3 rising to within 0.25 V
  of vdd on a rising edge and coming back before x1 recovers, which the linear mirror path does not
  hold.
- Look into the low-power ff_hot corner, and the two low-power fits that stop the bench.
