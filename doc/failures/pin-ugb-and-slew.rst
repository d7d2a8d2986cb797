Pin variant: bandwidth and slew at the hot corners
==================================================

Two rows of the pin variant are missed at the hot corners and met at the cold ones. In the `make
plots` run of 2026-12-26 (build/datasheet-pin, schematic with the estimated wire loads) the UGB with
RL 5 kOhm and 50 pF is 0.66 MHz at ff_hot and 0.89 MHz at ss_hot against at least 1 MHz, and the
slew on the pad is 0.31 V/us at ff_hot, 0.33 V/us at ss_hot and 0.41 V/us at tt and ss_cold
against at least 0.5 V/us. Settling of the 0.5 V step still holds, 2.45 us at ff_hot against 3 us.

Cause
-----

Both rows scale with the first stage, which the variant takes from the buffer with lp high and
may not change. Its Gm and its slew current spread widely over the corners: the low-power
buffer's own loop crosses at 3.70 MHz at ff_cold and 1.55 MHz at ff_hot, and slews 2 pF plus Cc at
1.33 V/us at ff_cold and 0.73 V/us at ff_hot (build/datasheet-lp, extracted). Miller compensation
divides the same Gm and current by the same capacitance, so the variant's UGB and slew inherit a
factor of about 2.4 between the cold and the hot fast corner.

The Miller capacitance is bounded from below by the phase margin with RL open and 50 pF at
ff_cold, where the crossover is highest against an output pole that the quiescent current sets,
and the quiescent current is bounded by the 30 uA row at tt. Scaled from the runs below, a UGB of
1 MHz at ff_hot would put the crossover at ff_cold near 3 MHz (an estimate, not run).

Attempts
--------

1. Miller capacitance. With 50 by 50 um plates on each side the UGB was 0.72 to 0.76 MHz at ss_hot;
   41 by 41 um gives 0.89 MHz at ss_hot and 0.66 MHz at ff_hot, and the phase margin at ff_cold
   falls to 61.8 deg (loop bench, the five corners, schematic).
2. Phase back from the nulling resistors, to allow a smaller Cm. Different resistors on the two
   sides (doc/failures/pin-nulling-resistors.rst) bought about 3 deg at ff_cold, which the wire
   loads and the long replicas of the quiescent loops then took again
   (doc/failures/pin-quiescent-mismatch.rst). Not enough for a Cm a third smaller.
3. Wider cascodes M5 and M6, for the slew current. At ff_hot the slew is 0.30, 0.34, 0.38 and
   0.40 V/us with M5 and M6 at 5, 10, 20 and 40 um (settle bench, schematic, 2026-12-26), still
   under 0.5 V/us, and at 20 um the gain at ff_hot falls to 63.4 dB and the phase margin at ff_cold
   to 55.2 deg (doc/failures/pin-mp-headroom.rst).

Both rows stay in signoff/pending. Meeting them needs a first stage whose current does not fall
by half at ff_hot, or a current budget above 30 uA, which the variant's rows do not allow.
