Slew at ff_hot missed on a new mismatch draw
============================================

With the lp parts added and the main mode otherwise unchanged, slew_3sigma missed at ff_hot:
2.974 V/us at mean minus three sigma of 40 samples, against at least 3 V/us (extracted,
`signoff sim signoff/hawfold.toml settle loop gain --corner ss_cold,ss_hot,ff_hot,ff_cold
--samples 40`). The nominal figures had not moved: slew 3.36 V/us at ff_hot against 3.37 before.

Cause
-----

The seed is fixed, but every new device in the netlist shifts the draws of the devices after it,
so the 40 samples that CI draws are no longer the ones the margins work was sized on. The margins
work had already found that ff_hot holds only on its own samples (3.005 V/us on samples 41 to 120,
one sample at 2.96 V/us). The new draw gave a mean of 3.338 V/us with a sigma of 0.121. The lp devices are switched out in
the main mode, so they should add no spread there, though that was not simulated on its own. The
row was thin before the change.

In slewing, M4a carries about three times its resting current while Vsg of M6 rises with it, so
x2 climbs towards vdd and M4a runs out of Vsd. The vcpo resistor that sets that Vsd follows the
passive corner, which is low exactly at ff_hot.

Fix
---

xmob runs at eight times M6's density (2/1 in place of 16/1) and the vcpo resistor is 135 um in
place of 205 um. The larger Vsg of xmob carries part of the drop, and the resistor, which falls
at the fast corner, carries less of it. The same extracted runs then gave, at mean minus three
sigma of 40 samples: slew 3.09 V/us at ff_hot, 3.29 V/us at ss_hot and 3.34 V/us at ss_cold, phase
margin 62.96 deg at ss_cold, gain 67.90 dB at ss_hot. On samples 41 to 120, which the sizing never
saw, a 120-sample run of each binding point gave 3.12 V/us at ff_hot (lowest sample 3.21 V/us),
63.95 deg at ss_cold and 67.44 dB at ss_hot.

The schematic sweep behind the choice (settle bench at ff_hot and gain bench at ss_hot, rerun by
hand on edited cells) held the gain at ss_hot near 70.3 dB and compared the slew at ff_hot: 3.63
V/us with 16/1 and 205 um, 3.71 V/us with 4/1 and 155 um, 3.78 V/us with 2/1 and 135 um, and about
3.74 V/us with 1/1 and 115 um.

Later change
------------

The repair of the fs_hot crossing (doc/failures/slew-fs-hot-crossing.rst) replaced this stack with
xmob 4.5/2 and a resistor of nine 39 um segments. On samples 1 to 40 slew_3sigma at ff_hot went
from 3.044 to 3.145 V/us (mean 3.428 to 3.526, sigma 0.128 to 0.127), and on samples 41 to 120 from
3.102 to 3.217 V/us (mean 3.444 to 3.551, sigma 0.114 to 0.111). The lowest of the 120 samples went
from 3.18 to 3.28 V/us. Both runs were `signoff sim signoff/hawfold.toml settle --corner ff_hot
--samples 120 -j 3` on the extracted core, the first on the tree just before the repair. The
figures above came from an earlier tree, and why the first run differs from them was not traced.
