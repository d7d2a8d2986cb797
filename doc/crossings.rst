Crossing corners
================

The five locked corners tie supply and passives to process. ss runs at 1.62 V with res and cap high,
and ff at 1.98 V with res and cap low. The hawfold specification allows any process of ss, tt, ff, sf
and fs with any supply from 1.62 to 1.98 V, any temperature from -40 to 85 C and either passive
skew, so we ran each block's shortest benches once at eight crossings that the locked corners leave
out. The runs are outside CI. The first was on the schematic, before the core was drawn, and the
second on the extracted core inside the buffer.

Corners
-------

The crossings are [[corner]] entries in crossings/hawfold.toml, which includes signoff/hawfold.toml
whole and adds nothing else, and the same corners with lp high in crossings/hawfold_lp.toml, which
includes signoff/hawfold_lp.toml. CI runs only the configurations in signoff/, so it
never runs these corners. With the file in place, `signoff run signoff/hawfold.toml --only lock`
still passes.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 8 12 42

   * - Corner
     - Process
     - vdd (V)
     - temp (C)
     - res, cap
     - Why this end
   * - ss_cold_1v98
     - ss
     - 1.98
     - -40
     - high
     - ss_cold at the high supply, with the passives of the locked ss corners.
   * - ff_hot_1v62
     - ff
     - 1.62
     - 85
     - low
     - ff_hot at the low supply, with the passives of the locked ff corners.
   * - ss_cold_passives_low
     - ss
     - 1.62
     - -40
     - low
     - The smallest Cc and Rz against the higher gm of cold devices leave the least phase margin,
       and 1.62 V leaves slow devices the least headroom.
   * - ff_hot_passives_high
     - ff
     - 1.62
     - 85
     - high
     - The largest Cc and load against the lower gm of hot devices leave the least bandwidth and
       slew, and 1.62 V leaves the cascodes the least headroom.
   * - sf_cold, sf_hot
     - sf
     - 1.62
     - -40, 85
     - typical
     - The skews run at 1.62 V because it leaves the cascodes the least headroom.
   * - fs_cold, fs_hot
     - fs
     - 1.62
     - -40, 85
     - typical
     - As for sf.

The supply and temperature of the two passive crossings were chosen by the reasoning in the table
before the run. The other ends of those two crossings were not run.

Results
-------

`make crossings` of 2026-12-26 on this tree ran the settle, gain, loop and function benches in both
modes (its low-power command was run by hand with the same arguments, since the first exited on the
missed row before the Makefile let the target go on), and the toggle bench with lp high, at the eight crossings with no mismatch (extracted core,
bias and enable blocks as schematics; build/crossings and build/crossings-lp). Each figure is the
worst of its run.

Main mode, lp low:

.. list-table::
   :header-rows: 1
   :widths: 20 9 9 9 9 20 9 9

   * - Corner
     - Settle (us)
     - Slew (V/us)
     - Gain (dB)
     - UGB (MHz)
     - Phase margin (deg)
     - Function (us)
     - Wake (us)
   * - ss_cold_1v98
     - 0.221
     - 4.06
     - 87.2
     - 9.80
     - 69.8, switch open
     - 0.141
     - 1.058
   * - ff_hot_1v62
     - 0.244
     - 3.49
     - 70.0
     - 6.22
     - 77.6, switch closed at 0.65 V
     - 0.164
     - 0.986
   * - ss_cold_passives_low
     - 0.214
     - 4.16
     - 79.6
     - 9.65
     - 66.9, switch open
     - 0.136
     - 1.065
   * - ff_hot_passives_high
     - 0.280
     - 3.27
     - 67.9
     - 5.73
     - 84.3, switch closed at 0.65 V
     - 0.186
     - 0.969
   * - sf_cold
     - 0.212
     - 4.23
     - 79.8
     - 9.19
     - 70.8, switch open
     - 0.136
     - 1.030
   * - sf_hot
     - 0.218
     - 3.93
     - 71.4
     - 6.91
     - 77.6, switch closed at 0.65 V
     - 0.142
     - 0.975
   * - fs_cold
     - 0.221
     - 3.75
     - 78.7
     - 9.34
     - 72.9, switch open
     - 0.138
     - 1.067
   * - fs_hot
     - 0.271
     - 2.94
     - 67.8
     - 5.20
     - 82.9, switch closed at 0.65 V
     - 0.173
     - 1.042

Low-power mode, lp high:

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 8 8 20 8 8 8

   * - Corner
     - Settle (us)
     - Slew (V/us)
     - Gain (dB)
     - UGB (MHz)
     - Phase margin (deg)
     - Function (us)
     - Wake (us)
     - Toggle (us)
   * - ss_cold_1v98
     - 0.676
     - 1.23
     - 86.0
     - 3.52
     - 69.2, switch open
     - 0.421
     - 2.002
     - 0.053
   * - ff_hot_1v62
     - 1.067
     - 0.76
     - 69.2
     - 1.53
     - 86.4, switch closed at 0.65 V
     - 0.685
     - 2.217
     - 0.148
   * - ss_cold_passives_low
     - 0.637
     - 1.32
     - 80.4
     - 3.48
     - 71.2, switch open
     - 0.399
     - 2.005
     - 0.052
   * - ff_hot_passives_high
     - 1.329
     - 0.66
     - 68.1
     - 1.34
     - 91.3, switch closed at 0.65 V
     - 0.890
     - 2.542
     - 0.152
   * - sf_cold
     - 0.655
     - 1.26
     - 80.0
     - 3.26
     - 73.9, switch open
     - 0.407
     - 2.010
     - 0.053
   * - sf_hot
     - 0.652
     - 1.18
     - 74.0
     - 2.37
     - 81.9, switch closed at 0.65 V
     - 0.404
     - 1.898
     - 0.070
   * - fs_cold
     - 0.656
     - 1.18
     - 79.7
     - 3.46
     - 74.8, switch open
     - 0.398
     - 1.954
     - 0.054
   * - fs_hot
     - 1.402
     - 0.59
     - 67.5
     - 1.25
     - 90.1, switch closed at 0.65 V
     - 0.898
     - 2.683
     - 0.172

In the main mode the slew rate at fs_hot still misses, at 2.94 V/us on the falling edge and 3.10 V/us
on the rising one, and it stands in signoff/pending. Every other row is met at every crossing, in
both modes. While slewing, each M4a (or M3a) unit carries about four times its rest current and x2
(or x1) rises toward vdd, so the mirror output runs in triode and the mirror gain falls from 2 to
about 1.4 (schematic transient at fs_hot). The rest drop that vdd leaves M3a and M4a is set by the
vcpo stack. Running xmob at eight times M6's density with a shorter resistor
(doc/failures/slew-ff-hot-draw.rst) gave 3.21 V/us here on the schematic, but on the extracted core
the figure is where it was before (2.93 V/us), so the change that helped ff_hot did not reach this
corner. A longer resistor buys slew at fs_hot but takes gain from ss_hot with out at 1.2 V, which
binds the gain_3sigma row, and a smaller Cc takes phase margin from pm_3sigma.

With lp high the thinnest figures are the settling at fs_hot, 1.40 us against at most 1.5 us, and
the gain there, 67.5 dB. The slew rate at fs_hot is 0.59 V/us, a fifth of the main mode's rather
than a third. A schematic probe of that transient showed M1a still carrying 40% of the tail while
x1 is collapsed, because the recycling path through node n keeps the starved mirror partly on, so
M1b and the mirror deliver about one tail current to out instead of two. The settling row is met,
and this crossing is the corner to watch if the low-power current is ever cut further.

The thinnest main-mode margins besides fs_hot are the switch-open phase margin at
ss_cold_passives_low (66.9 deg) and the gain at ff_hot_passives_high.

Run before the margins work
---------------------------

On 5291670, with the 10 uA tail, the triode vcpo device and Cc of 2.35 pF, the same target met
every row at every crossing. Its thinnest figures were 62.2 deg of switch-open phase margin at
ss_cold_passives_low and 3.09 V/us of slew at fs_hot (extracted, build/crossings of that run,
since overwritten).

First run, on the schematic
---------------------------

Before the core was drawn, `make crossings` ran with ``--schematic`` on the netlists of that time,
which still carried estimated wire loads (run of 2026-12-25 in build/crossings, since overwritten).
Every row was met. The worst figures were 64.1 deg of phase margin at ss_cold_passives_low with the
switch open, 3.37 V/us of slew and 0.273 us of settling at ff_hot_passives_high, 5.59 MHz of
bandwidth and 68.8 dB of gain at fs_hot, and 0.661 us of wake at sf_cold. Against that run, the
extracted core costs about 2 deg of phase margin and 0.3 V/us of slew at the worst crossings.

Offset with a second seed
-------------------------

The offset row was run again at ss_hot, its worst locked corner, with seed 1 and 100 samples. Seed 1
draws samples 10001 to 10100, none of which are among the 40 that CI draws with the default seed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 25 25

   * - Run
     - Seed
     - Samples
     - Offset sigma (mV)
     - Limit (mV)
   * - extracted core, `make offset-seed` of 2026-12-25 after the layout
     - 1
     - 100
     - 1.86
     - at most 3
   * - schematic, `make offset-seed` of 2026-12-25 before the layout
     - 1
     - 100
     - 2.14
     - at most 3

The extracted core has more devices than the schematic (each quad segment is two fingers, and
M11a and M12a are two segments each), each with its own mismatch draw, so the two runs draw
different samples.

Not covered
-----------

- Offset, noise and PSRR were not run at the crossings, and iq is specified at tt only.
- Each crossing was run once, with no mismatch.
