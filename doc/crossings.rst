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

The crossings are [[corner]] entries in crossings/hawfold.toml. That configuration includes
signoff/hawfold.toml whole and adds nothing else. CI runs only the configurations in signoff/, so it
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
     - 0.211
     - 4.33
     - 87.7
     - 10.1
     - 68.5, switch open
     - 0.136
     - 0.982
   * - ff_hot_1v62
     - 0.251
     - 3.33
     - 70.1
     - 5.99
     - 77.9, switch closed at 0.65 V
     - 0.170
     - 0.962
   * - ss_cold_passives_low
     - 0.211
     - 4.22
     - 79.7
     - 9.68
     - 66.8, switch open
     - 0.134
     - 1.002
   * - ff_hot_passives_high
     - 0.278
     - 3.33
     - 67.5
     - 5.78
     - 84.3, switch closed at 0.65 V
     - 0.185
     - 0.932
   * - sf_cold
     - 0.205
     - 4.43
     - 79.8
     - 9.37
     - 70.4, switch open
     - 0.132
     - 0.981
   * - sf_hot
     - 0.223
     - 3.78
     - 72.0
     - 6.76
     - 77.8, switch closed at 0.65 V
     - 0.146
     - 0.947
   * - fs_cold
     - 0.210
     - 4.02
     - 78.8
     - 9.68
     - 72.0, switch open
     - 0.131
     - 1.001
   * - fs_hot
     - 0.273
     - 2.93 (missed)
     - 68.0
     - 5.15
     - 83.0, switch closed at 0.65 V
     - 0.175
     - 0.990

The slew rate at fs_hot misses, at 2.93 V/us on the falling edge and 3.10 V/us on the rising one,
and it stands in signoff/pending. Every other row is met at every crossing. While slewing, each M4a
(or M3a) unit carries about four times its rest current and x2 (or x1) rises toward vdd, so the
mirror output runs in triode and the mirror gain falls from 2 to about 1.4 (schematic transient at
fs_hot). The rest drop that vdd leaves M3a and M4a comes from the resistor of the vcpo stack, which
follows the passive corner. At ss_hot, with res high, it is 0.26 V, and at fs_hot, with res
typical, 0.24 V, where the triode device of the design before it tracked the slow PMOS at both.
A longer resistor buys slew at fs_hot (on the schematic, with the 11 uA tail, 205, 225 and 245 um
gave 3.02, 3.22 and 3.38 V/us on the falling edge) but takes gain from ss_hot with out at 1.2 V,
which binds the gain_3sigma row, and a smaller Cc takes phase margin from pm_3sigma. The two tail units
added last raised the figure from 2.77 V/us (the run of the 11 uA tail with Rz of 3.5 um, since
overwritten). The run of the design before the margins work gave 3.09 V/us here.

The thinnest of the other margins are the switch-open phase margin at ss_cold_passives_low
(66.8 deg), the gain at ff_hot_passives_high (67.5 dB) and the slew at ff_hot_1v62 and
ff_hot_passives_high (3.33 V/us).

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
