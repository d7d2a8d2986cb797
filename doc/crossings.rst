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

Running
-------

Both targets sit in the Makefile and are not part of `make test`. Each builds the core's GDS
first, so the benches run the core extracted from the layout, with the bias and enable blocks as
schematics.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Target
     - Command
   * - crossings
     - ``signoff sim crossings/hawfold.toml settle gain loop function --corner
       ss_cold_1v98,ff_hot_1v62,ss_cold_passives_low,ff_hot_passives_high,sf_cold,sf_hot,fs_cold,fs_hot
       --samples 0 -j 3 --out build/crossings``
   * - offset-seed
     - ``signoff sim signoff/hawfold.toml offset --corner ss_hot --samples 100 --seed 1 -j 3
       --out build/offset-seed``

Each ngspice run uses one thread, as [spice] init sets. On 2026-12-25 `make crossings` took 51 s
and `make offset-seed` took 19 s of wall time on this machine, GDS included.

Results on the extracted core
-----------------------------

Every figure below is from the extracted core inside the buffer, from the run `make crossings` of
2026-12-25 in build/crossings, read from its spec/values.csv and the loop bench's logs. Each is the
worst at that crossing. The gain is the worst of the four output levels, and the phase margin names
its worst loop point. Every row was met at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 18 12 12

   * - Corner
     - settle (us)
     - slew (V/us)
     - gain (dB)
     - ugb (MHz)
     - pm (deg)
     - function (us)
     - wake (us)
   * - Limit
     - at most 1.5
     - at least 3
     - at least 66
     - at least 3
     - at least 60
     - at most 1.5
     - at most 5
   * - ss_cold_1v98
     - 0.265
     - 3.32
     - 86.4
     - 8.25
     - 70.9, switch open
     - 0.173
     - 0.693
   * - ff_hot_1v62
     - 0.245
     - 3.81
     - 70.3
     - 6.42
     - 71.4, switch open
     - 0.172
     - 0.630
   * - ss_cold_passives_low
     - 0.227
     - 3.99
     - 80.2
     - 9.03
     - 62.2, switch open
     - 0.150
     - 0.664
   * - ff_hot_passives_high
     - 0.251
     - 3.17
     - 70.3
     - 5.46
     - 81.0, switch closed at 0.65 V
     - 0.161
     - 0.679
   * - sf_cold
     - 0.244
     - 3.67
     - 80.1
     - 8.14
     - 68.0, switch open
     - 0.161
     - 0.691
   * - sf_hot
     - 0.237
     - 3.92
     - 69.6
     - 6.53
     - 73.3, switch open
     - 0.162
     - 0.645
   * - fs_cold
     - 0.247
     - 3.47
     - 78.4
     - 8.35
     - 70.2, switch open
     - 0.160
     - 0.681
   * - fs_hot
     - 0.257
     - 3.09
     - 68.3
     - 5.29
     - 79.9, switch closed at 0.65 V
     - 0.171
     - 0.673

The thinnest margins are the switch-open phase margin at ss_cold_passives_low (62.2 deg) and the
slew rate at fs_hot (3.09 V/us). Both sit below the worst of the five locked corners in the CI run
(see the README), so these two crossings are the ones to rerun after any change to the core or
its layout.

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
