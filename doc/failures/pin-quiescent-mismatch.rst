Pin variant: quiescent current under mismatch
=============================================

With the replicas of MP and MN at MP's and MN's length, the quiescent current met its row at the
nominal draw and spread widely under mismatch: at tt the supply current was 29.95 uA on average
over 40 fixed-seed samples, with a sigma of 3.91 uA and one sample at 42.07 uA (`signoff sim
signoff/hawfold_pin.toml iq --corner tt --samples 40`, schematic, 2026-12-26, MP replica 0.52/0.5,
MN replica 2.5/0.5, stack mirror 2/2).

Cause
-----

Each translinear loop sets the current of its output device through the sum of four gate
voltages. A threshold error anywhere in the loop moves MP's or MN's current by gm/Id times the
error, about 1.4% a millivolt at MP's gm/Id of 14, and the MP replica of 0.26 um² alone carries
several millivolts of threshold sigma. The two loops meet at one current, so their errors add. The stack currents come
from 4/1 copies of the reference and a small PMOS mirror, whose errors also enter squared.

The phase margin with RL open and 50 pF and the gain margin at 0.3 V both follow the quiescent
current, so they inherit its spread.

Attempts
--------

1. Long replicas. The MP replica is 4.8/2 and the MN replica 5/2, at the widths that keep the
   quiescent current, and the stack mirror is 4/4. The sigma fell to 2.26 uA at 29.8 uA (same
   bench, 40 samples). The longer replicas no longer track MP's and MN's short-channel threshold,
   so the current rises to 34 to 36 uA at ff_hot and ff_cold, inside the 55 uA row.
2. Larger floating pairs. Four times the area in MFP, its replica and its diode gave a sigma of
   1.91 uA, and in MFN's group 2.17 uA, but the larger devices load gp, gn, y1p and y1, and the
   phase margin at ff_cold fell from 62.0 to 60.0 deg with both. They stay at 4/1 and 2/1.
3. Twice the stack current, ten and eight copies of the reference unit, with the replicas twice as
   wide: 2.76 uA at 36 uA, 7.6% against 10%, over the iq row at tt.

In the `make plots` run of 2026-12-26 (build/datasheet-pin, schematic) the landed sizes give at tt
29.42 uA nominal and 36.22 uA at mean plus three sigma of 40 samples; the phase margin at mean
minus three sigma is 50.66 deg at ss_cold and 51.96 deg at ff_cold, and the gain margin 9.60 dB at
ss_cold. The rows iq_3sigma, pm_3sigma and gm_3sigma stand in signoff/pending. A quiescent
control that does not rest on microamp stacks of small devices, or a current budget with room
for a larger stack, is what is left.
