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

Note that the kit's continuous models, which signoff includes, make fs a slow NMOS and fast PMOS
corner and sf the reverse. At 85 C and 1 uA a diode-connected 2/1 pfet_01v8_lvt needs 0.318 V of
Vsg at fs against 0.458 V at tt and 0.544 V at ss, and a 4/1 nfet_01v8 needs 0.576 V of Vgs at fs
against 0.546 V at tt and 0.563 V at ss (single-device operating points on the model, run by
hand). fs_hot is therefore the fast PMOS crossing, not the slow one.

Results
-------

`make crossings` of 2026-12-26 on this tree, after the vcpo stack repair (xmob 5/2, the resistor
as nine segments of 39 um, doc/failures/slew-fs-hot-crossing.rst), ran the settle, gain, loop and
function benches in both modes and the toggle bench with lp high, at the eight crossings with no
mismatch (extracted, core, bias and power-down as drawn blocks; build/crossings and
build/crossings-lp). Each figure is the worst of its run.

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
     - 0.677
     - 1.23
     - 86.0
     - 3.51
     - 69.4, switch open
     - 0.422
     - 1.998
     - 0.047
   * - ff_hot_1v62
     - 1.047
     - 0.78
     - 69.1
     - 1.55
     - 86.2, switch closed, 0.65 V
     - 0.673
     - 2.174
     - 0.153
   * - ss_cold_passives_low
     - 0.628
     - 1.35
     - 80.5
     - 3.52
     - 71.0, switch open
     - 0.394
     - 1.985
     - 0.066
   * - ff_hot_passives_high
     - 1.320
     - 0.67
     - 67.9
     - 1.34
     - 91.3, switch closed, 0.65 V
     - 0.885
     - 2.517
     - 0.154
   * - sf_cold
     - 0.655
     - 1.27
     - 80.0
     - 3.25
     - 74.0, switch open
     - 0.407
     - 2.014
     - 0.056
   * - sf_hot
     - 0.656
     - 1.18
     - 73.9
     - 2.35
     - 81.9, switch closed, 0.65 V
     - 0.407
     - 1.904
     - 0.063
   * - fs_cold
     - 0.644
     - 1.21
     - 79.7
     - 3.51
     - 74.3, switch open
     - 0.392
     - 1.928
     - 0.058
   * - fs_hot
     - 1.387
     - 0.59
     - 67.4
     - 1.26
     - 90.0, switch closed, 0.65 V
     - 0.889
     - 2.643
     - 0.175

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
     - 0.671
     - 1.24
     - 86.1
     - 3.54
     - 68.9, switch open
     - 0.418
     - 2.000
     - 0.053
   * - ff_hot_1v62
     - 1.044
     - 0.78
     - 69.0
     - 1.56
     - 86.4, switch closed at 0.65 V
     - 0.672
     - 2.190
     - 0.143
   * - ss_cold_passives_low
     - 0.620
     - 1.37
     - 80.6
     - 3.56
     - 70.9, switch open
     - 0.389
     - 1.985
     - 0.055
   * - ff_hot_passives_high
     - 1.319
     - 0.67
     - 67.5
     - 1.35
     - 91.4, switch closed at 0.65 V
     - 0.883
     - 2.532
     - 0.143
   * - sf_cold
     - 0.648
     - 1.29
     - 80.0
     - 3.29
     - 73.7, switch open
     - 0.403
     - 2.007
     - 0.052
   * - sf_hot
     - 0.647
     - 1.20
     - 73.7
     - 2.38
     - 81.9, switch closed at 0.65 V
     - 0.402
     - 1.894
     - 0.070
   * - fs_cold
     - 0.638
     - 1.22
     - 79.7
     - 3.55
     - 74.0, switch open
     - 0.389
     - 1.937
     - 0.056
   * - fs_hot
     - 1.379
     - 0.60
     - 67.2
     - 1.27
     - 90.1, switch closed at 0.65 V
     - 0.885
     - 2.657
     - 0.161

Every row is met at every crossing, in both modes. The slew rate at fs_hot is 3.06 V/us on the
falling edge. Before the repair it was 2.94 V/us, and it stood in signoff/pending. With xmob at
4.5/2 and the bias as a schematic, the same target had given 3.03 V/us
(doc/failures/slew-fs-hot-crossing.rst).

While slewing, each M3a (or M4a) unit carries about four times its rest current and x1 (or x2)
rises toward vdd, so the mirror output runs in triode and the mirror gain falls from 2 to about
1.4. The rest drop that vdd leaves M3a and M4a is set by the vcpo stack. With xmob at 4.5/2 it was 0.255 V
at fs_hot against 0.272 V at ss_hot, and 0.244 and 0.267 V before the repair (extracted core with
the bias as a schematic, settle bench rerun by hand with the folding nodes saved; not rerun at 5/2). The poly resistor is typical at fs_hot and high
at ss_hot and ff_hot_passives_high, where it limits the gain with out at 1.2 V, so the slew rate at
fs_hot, the gain at ff_hot_passives_high (67.7 dB) and gain_3sigma at ss_hot are now thin together.

With lp high the thinnest figures are the settling at fs_hot, 1.39 us against at most 1.5 us, and
the gain there, 67.4 dB. The slew rate at fs_hot is 0.60 V/us, a fifth of the main mode's rather
than a third. A schematic probe of that transient showed M1a still carrying 40% of the tail while
x1 is collapsed, because the recycling path through node n keeps the starved mirror partly on, so
M1b and the mirror deliver about one tail current to out instead of two. The settling row is met,
and this crossing is the corner to watch if the low-power current is ever cut further.

The thinnest main-mode margin apart from those three is the switch-open phase margin at
ss_cold_passives_low (66.7 deg).

Run before the vcpo repair
--------------------------

The same target on the tree before the repair (xmob 2/1, one 135 um device a section; build/crossings
of that run, since overwritten) gave 2.94 V/us at fs_hot and met every other row. Its thinnest
figures were 66.9 deg of switch-open phase margin at ss_cold_passives_low, 67.8 dB of gain at fs_hot
and 67.9 dB at ff_hot_passives_high, and 1.40 us of low-power settling at fs_hot.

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
