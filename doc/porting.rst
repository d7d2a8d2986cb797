Porting to SKY130
=================

hawfold's core is the HMRFC OTA of the HMRFC paper (Design and analysis of modified recycling
folded cascode amplifier with improved transconductance and slew rate), section 3. The paper built
it in a 180 nm process with every device at L = 200 nm, 1.2 mA of bias current and a 5 pF load
(Table 1 and section 4). hawfold runs the same topology on SKY130 at a budget of about 18 uA, as a
follower that drives a sampling switch and 2 pF.

We kept the input quad with the cross-coupled M1b and M2b, the three-leg recycling mirrors
M3a : M3b : M3c = (1 + p) : q : r with q + r = 1, node n between M3b and M4b with M11a and M12a
returning it to the mirror gates, and the cascode output branch M5 to M10. The rest changed as
the table gives.

The note describes the core as the porting runs found it, with a 10 uA tail and Cc of 2.35 pF, and
its figures come from those runs. The later margins work moved the tail to 11.5 uA, Cc to 2.64 pF
and Rz to 4.2 kOhm, and rebuilt the bias stacks (doc/design_review.rst, M1 to M3). K, r and the
channel lengths did not change. `make inversion` was not rerun on the 15% more tail current.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Item
     - The HMRFC paper
     - hawfold
   * - Process and lengths
     - 180 nm, L = 200 nm
     - SKY130, L = 0.5 to 2 um
   * - Current
     - 1.2 mA
     - tail 4 Iu = 10 uA (Iu = 2.5 uA), output branches 2 p Iu = 5 uA, about 18 uA in all
   * - p, q, r
     - 2, 0.5, 0.5
     - 1, 0.25, 0.75 (K = 1 + p = 2)
   * - Input devices
     - 22.4/0.2 each
     - nfet_01v8_lvt, 4 x 20/0.75 each, body on vss
   * - Mirrors
     - sized per device
     - pfet_01v8_lvt units of 2/1, four units for one Iu
   * - M9 and M10 gates
     - mirror gates (the MRFC drive)
     - y1
   * - Load and compensation
     - 5 pF
     - sampling switch and 2 pF, Cc of 2.35 pF behind Rz of 4.4 kOhm

Inversion levels
----------------

The operating bench (porting/operating_point.sp) puts the whole buffer in the follower at 0.9 V
with the sampling switch closed and prints Id, gm/Id, Vgs - Vth and Vds - Vdsat of one instance
of each group. Multi-unit groups are probed at their first unit, so Id is that instance's share.
The probes name devices inside the cells, which extraction renumbers, so the run is on the
schematic. The figures below come from `make inversion`, which runs
``signoff sim porting/hawfold.toml operating --corner tt,ss_cold,ff_hot --schematic --samples 0
-j 2 --out build/inversion`` (schematic, 2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 14 22 9 9 9 10 11 16

   * - Device
     - Type, instance W/L
     - gm/Id tt (1/V)
     - gm/Id ss_cold
     - gm/Id ff_hot
     - Id tt (uA)
     - Vgs - Vth tt (mV)
     - Least Vds - Vdsat (mV)
   * - M1a
     - nfet_01v8_lvt, 20/0.75 of 4
     - 26.8
     - 31.9
     - 23.1
     - 0.679
     - -119
     - 1009, ss_cold
   * - M1b
     - nfet_01v8_lvt, 20/0.75 of 4
     - 26.8
     - 32.1
     - 23.1
     - 0.623
     - -119
     - 486, ss_cold
   * - M0
     - nfet_01v8, 4/1 of 10
     - 20.9
     - 24.2
     - 18.5
     - 1.042
     - -4
     - 75, ff_hot
   * - M0c
     - nfet_01v8, 20/0.5
     - 21.1
     - 24.4
     - 18.5
     - 10.42
     - -10
     - 194, ss_cold
   * - M3a
     - pfet_01v8_lvt, 2/1 of 8
     - 12.3
     - 14.9
     - 10.9
     - 0.626
     - 97
     - 102, ff_hot
   * - M3b
     - pfet_01v8_lvt, 2/1
     - 12.3
     - 14.9
     - 10.8
     - 0.619
     - 97
     - 81, ff_hot
   * - M3c
     - pfet_01v8_lvt, 2/1 of 3
     - 12.3
     - 14.9
     - 10.8
     - 0.624
     - 97
     - 86, ff_hot
   * - M11a
     - pfet_01v8_lvt, 8/2
     - 15.6
     - 19.1
     - 12.4
     - 0.619
     - 34
     - -8, ff_hot
   * - M11b
     - pfet_01v8_lvt, 12/1
     - 15.5
     - 18.9
     - 12.1
     - 1.873
     - 23
     - -11, ff_hot
   * - M5
     - pfet_01v8, 40/1
     - 17.5
     - 22.0
     - 15.4
     - 2.296
     - -56
     - 653, ss_cold
   * - M7
     - nfet_01v8, 4/0.5
     - 20.7
     - 24.4
     - 18.2
     - 2.296
     - -9
     - 288, ff_hot
   * - M9
     - nfet_01v8, 2/1
     - 15.7
     - 19.3
     - 13.8
     - 2.296
     - 65
     - 140, ff_hot
   * - Md, tail diode
     - nfet_01v8, 4/1
     - 20.7
     - 24.0
     - 18.2
     - 1.000
     - -4
     - 32, ff_hot
   * - Mpb, vcp diode
     - pfet_01v8_lvt, 6.4/1
     - 14.9
     - 18.1
     - 13.2
     - 1.214
     - 33
     - 269, ff_hot
   * - Mob, vcpo diode
     - pfet_01v8, 16/1
     - 17.4
     - 21.8
     - 15.3
     - 1.137
     - -44
     - 860, ff_hot
   * - Mnb, vcn diode
     - nfet_01v8, 0.8/1
     - 14.2
     - 16.4
     - 13.0
     - 1.217
     - 79
     - 548, ff_hot
   * - Mcb, vbnc diode
     - nfet_01v8, 2/0.5
     - 20.3
     - 23.3
     - 18.0
     - 1.222
     - -3
     - 530, ff_hot

The quad sits in weak inversion (gm/Id 23 to 32), so its gm is close to the most that 2.5 uA can
give. The tail, the cascodes M5 and M7 and the regular-device bias diodes sit at the weak edge of
moderate inversion (gm/Id 15 to 24). The mirrors run deepest, at gm/Id 11 to 15, because their
small 2/1 units keep g3's capacitance down.

M11a and M11b are the only devices at or below the model's Vdsat, by 8 and 11 mV at ff_hot. The README
reports every row met at all five corners, ff_hot included, but these two are the first to watch
if vcp moves.

Channel lengths
---------------

The paper used 200 nm throughout. In hawfold each length was set by headroom, matching or the pole
that the device loads, as the cells record.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Devices
     - Type, W/L
     - Why this length
   * - M1a to M2b
     - nfet_01v8_lvt, 4 x 20/0.75
     - W/L of 107 holds Vgs near 0.47 V at ss_cold, which keeps the tail alive at out = 0.6 V, and
       60 um² a device gives about 1 mV of pair offset sigma.
   * - M0
     - nfet_01v8, 10 x 4/1
     - Units of the bias diode's size, copied 10 : 1 at one density. Deep in weak inversion, M0 and
       M0c keep their current with t at 0.12 V.
   * - M0c
     - nfet_01v8, 20/0.5
     - Wide and short for a small Vds at 10 uA.
   * - M3a/b/c, M4a/b/c
     - pfet_01v8_lvt, units of 2/1
     - A 2 um long unit put the g3 pole on the switch-open crossover. At 1 um the buffer's offset
       sigma stays near 2.2 mV. The regular pfet_01v8 needs 1.1 to 1.2 V of Vsg, which would put
       g3 below t at out = 1.2 V.
   * - M11a, M12a
     - pfet_01v8_lvt, 8/2
     - A pair of 16 um² each, since they split n's current between g3 and g4 and carry about 0.4 mV
       of the offset budget.
   * - M11b, M12b
     - pfet_01v8_lvt, 12/1
     - r Iu at the current density of the vcp diode.
   * - M5, M6
     - pfet_01v8, 40/1
     - Regular devices, since at 0.15 V of Vsd their gm/gds is four times the lvt device's. W/L 40
       passes the 20 uA of slew current with x2 clear of vdd at ss_cold.
   * - M7, M8
     - nfet_01v8, 4/0.5
     - Passes 20 uA of slew with little capacitance on y1.
   * - M9, M10
     - nfet_01v8, 2/1
     - 2 um² keeps y1 light.

Recycling ratio
---------------

We chose K = 2 (p = 1) with r = 0.75 and q = 0.25, so the mirrors are 8 : 1 : 3 units a side and
Gm is about gm1 (1 + (1 + p)/r) = 3.67 gm1. The published p = 2 with q = r = 0.5 gives 7 gm1 on
paper, but at microamps its mirror, sized for the offset row, puts the g3 pole below the
crossover. The sweep below settles both choices on transistors.

- With r = 0.5, no K from 1.5 to 3 reaches 60 deg of switch-open phase margin at ff_cold. The best
  is 54.5 deg at K = 2.5.
- With r = 0.75, K = 1.5 misses the gain row at ss_hot (64.2 dB, at out = 1.2 V), and K = 2 is the
  least ratio that meets gain, bandwidth and phase margin at all three corners.
- K = 2.5 and K = 3 also meet them, with more bandwidth, but with less switch-open margin (68.5
  and 66.4 deg against 69.2 deg at ff_cold). They also cost 2.2 and 4.5 uA more in the two output
  branches at tt (twice the rise of the M5 current in build/ksweep/table.md).

At tt the gain falls as K rises, from 86.1 to 80.7 dB at r = 0.5 and from 83.8 to 78.1 dB at
r = 0.75 between K = 1.5 and 3. The DC-gain paper (Simulation of a CMOS RFC operation amplifier
circuit with new results of DC gain), sections 4 and 5, reports the same trend for the plain RFC:
the output branches carry (K - 1) times the input current, and their output resistance falls
faster than Gm rises. The worst-corner gain, at ss_hot and out = 1.2 V for every variant, rises
with K instead up to K = 2.5 and then levels off.

K sweep
-------

porting/ksweep.py writes one mirror cell and one configuration for each K of 1, 1.5, 2, 2.5 and 3
and r of 0.5 and 0.75 under build/ksweep/, and runs the gain, loop and operating benches at tt,
ss_hot (the worst corner of gain) and ff_cold (the worst of switch-open phase margin). Each
variant has M3a = 4K, M3b = 4q and M3c = 4r units of 2/1, M11b at 4 um of width a r unit (l = 1)
and M11a at 8 um a q unit (l = 2). Every other block is as built. The configurations carry no
layout, so the schematic is simulated, without wire loads. The K = 2, r = 0.75 variant has exactly
the devices of cells/hawfold_mirror.spice, and its worst gain and phase margin match the
README's schematic column.

`make ksweep` runs ``python3 porting/ksweep.py sweep -j 2``, which calls ``signoff sim
build/ksweep/VARIANT/hawfold.toml gain loop operating --corner tt,ss_hot,ff_cold --samples 0 -j 2
--out build/ksweep/VARIANT/run`` for each variant, and then plots build/ksweep/results.csv. It
took 88 s of wall time on 2 cores on 2026-12-25. Every figure below is from that run, on the
schematic. Gain is the worst of the four output levels. Closed is the worst of the three points
with the switch closed, open is the point with the switch open at 0.9 V, and M5 is the current of
one output branch in the follower at 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 6 7 12 12 13 12 13 12 13

   * - K
     - r
     - M3a : M3b : M3c
     - Gain tt (dB)
     - Gain worst (dB)
     - PM closed tt (deg)
     - PM closed worst (deg)
     - PM open tt (deg)
     - PM open worst (deg)
   * - 1
     - 0.5
     - 4 : 2 : 2
     - 88.0
     - 43.6
     - 42.2
     - 34.3
     - 29.4
     - 20.3
   * - 1.5
     - 0.5
     - 6 : 2 : 2
     - 86.1
     - 66.5
     - 64.7
     - 58.1
     - 57.7
     - 49.2
   * - 2
     - 0.5
     - 8 : 2 : 2
     - 84.1
     - 71.0
     - 65.2
     - 60.1
     - 60.1
     - 54.3
   * - 2.5
     - 0.5
     - 10 : 2 : 2
     - 82.4
     - 71.9
     - 62.6
     - 58.0
     - 58.9
     - 54.5
   * - 3
     - 0.5
     - 12 : 2 : 2
     - 80.7
     - 71.8
     - 59.3
     - 55.2
     - 57.4
     - 53.6
   * - 1
     - 0.75
     - 4 : 1 : 3
     - 86.0
     - 41.5
     - 50.8
     - 43.4
     - 38.4
     - 29.5
   * - 1.5
     - 0.75
     - 6 : 1 : 3
     - 83.8
     - 64.2
     - 74.8
     - 69.2
     - 72.1
     - 63.6
   * - 2
     - 0.75
     - 8 : 1 : 3
     - 81.7
     - 68.5
     - 77.3
     - 72.9
     - 75.6
     - 69.2
   * - 2.5
     - 0.75
     - 10 : 1 : 3
     - 79.8
     - 69.4
     - 76.3
     - 72.1
     - 73.5
     - 68.5
   * - 3
     - 0.75
     - 12 : 1 : 3
     - 78.1
     - 69.2
     - 74.1
     - 70.0
     - 70.5
     - 66.4

The worst gain was at ss_hot and the worst phase margin at ff_cold for every variant. The limits
are 66 dB and 60 deg. build/ksweep/table.md holds every corner, with the bandwidths and the M5
current.

.. image:: porting_k_sweep.png
   :width: 640

No run failed. Every bench point of every variant printed its figure, including K = 1, where p = 0
leaves the output branch with no designed current. There M5 carried 0.05 to 0.12 uA, the excess
of the four M3a units over M1a, so the buffer still worked. It gave only 41.5 to 43.6 dB of gain
at ss_hot and out = 1.2 V, 20.3 to 29.5 deg of switch-open margin at ff_cold, and 2.2 to 3.3 MHz
of closed-switch bandwidth, under the 3 MHz row at every corner for r = 0.75 and at ff_cold for
r = 0.5.

Node n against separate drains
------------------------------

hawfold shorts the drains of M3b and M4b into node n, as the HMRFC paper does in section 3. The modified recycling folded cascode that the paper starts from keeps the two drains
apart. We built that variant in porting/variants/mrfc_mirror.spice, where M3b drains into its own
node n3, returned to g3 by M11a, and M4b into n4, returned to g4 by M12a. Every device keeps its
product size, and only hawfold_mirror changes.

With the drains apart, M3b and M11a are a second diode leg on g3, so the differential mirror gain
falls from (1 + p)/r to (1 + p)/(q + r), and Gm from 3.67 gm1 to 3 gm1. The loop bench read
gm_ota_us of 229.7 uS as built and 191.0 uS for the variant at tt, out = 0.9 V and the switch
closed, a ratio of 0.83 against 0.82 from the expressions.

- Bandwidth, gain and settling lose margin with Gm. The worst gain, at ss_hot and out = 1.2 V,
  leaves 0.96 dB over the row against 2.54 dB as built.
- Phase margin gains about 10 deg with the switch open, since the g3 node is lower in impedance and
  the crossover is lower. The worst is 79.4 deg at ff_cold against 69.2 deg.
- Offset sigma rises from 2.18 to 2.37 mV at ss_hot. The M11a and M12a share of the budget goes, but
  the mirror terms are referred through the smaller Gm.
- Slew falls by about 5% on the worst edge (3.23 against 3.40 V/us at ss_cold). We did not trace
  this further.

Both cores meet every row at every corner. We keep node n, which buys gain, bandwidth and slew
margin with the phase margin that Cc and Rz already hold.

Every figure in this section comes from `make compare`, which runs ``python3 porting/compare.py
--out build/compare -j 3``. That script calls ``signoff sim build/compare/configs/VARIANT.toml
settle gain loop offset iq --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out
build/compare/VARIANT`` for the as-built core and for each variant. The configurations carry no
layout key, so every core runs on the schematic, without wire loads. The three runs took 128 s of
wall time on 3 cores on 2026-12-25.

.. list-table:: As built against separate drains, worst corner of each row (schematic)
   :header-rows: 1
   :widths: 28 14 29 29

   * - Row
     - Limit
     - As built (node n)
     - Separate drains
   * - Settling (us)
     - at most 1.5
     - 0.235, ss_hot
     - 0.283, ss_hot
   * - Slew (V/us)
     - at least 3
     - 3.40, ss_cold, falling
     - 3.23, ss_cold, falling
   * - Gain (dB)
     - at least 66
     - 68.54, ss_hot, 1.2 V
     - 66.96, ss_hot, 1.2 V
   * - UGB, switch closed (MHz)
     - at least 3
     - 6.50, ss_hot
     - 5.36, ss_hot
   * - Phase margin, switch closed (deg)
     - at least 60
     - 72.9, ff_cold
     - 79.3, ff_cold
   * - Phase margin, switch open (deg)
     - at least 60
     - 69.2, ff_cold
     - 79.4, ff_cold
   * - Offset sigma, 40 samples (mV)
     - at most 3
     - 2.18, ss_hot
     - 2.37, ss_hot
   * - Iq at tt (uA)
     - at most 36
     - 19.8
     - 19.8

Load drive from y1 against the published drive
----------------------------------------------

hawfold drives the gates of M9 and M10 from y1, so M10 copies the whole current of the left
branch. The HMRFC paper, section 3.1.1, drives each load from a mirror gate instead, which gives
the 2p term of its transconductance. In our polarity g3 and g4 sit one PMOS Vsg below vdd while M9
and M10 are NMOS on vss. A voltage shift between them would have to follow vdd over 1.62 to
1.98 V, and M10's current would move with it, so we shifted in current.

The variant (porting/variants/published_output.spice and published_core.spice) copies g3 with four
2/1 pfet_01v8_lvt mirror units, which carry M10's own 2.5 uA. A 16/1 cascode on vcp holds their
drains close to M3c's. The copy feeds a replica of the M7 and M9 branch, whose gate node drives
M10, so M10 keeps the Vds it has in the product.

- The copy sits on g3, not g4. The PMOS to NMOS turn inverts once, so the g3 copy falls when out
  should rise and M10 then sinks less, in phase with M6. A copy of g4 would subtract at out.
- M9 keeps its gate on y1. Once M10 leaves y1 nothing reads it, so a drive on M9 could not reach
  out. Without its diode, y1 would sit between two cascoded current sources with no DC level.

The published drive lowers Gm. The y1 drive hands M10 the left half's direct and mirrored current,
while the copy carries only the p/r share, so Gm falls from gm1 (1 + (1 + p)/r) = 3.67 gm1 to
gm1 (1 + (1 + 2p)/r)/2 = 2.5 gm1. The loop bench read 158.1 uS against 229.7 uS at tt, out = 0.9 V
and the switch closed, a ratio of 0.69 against 0.68.

The published drive does not meet every row.

- Slew fails on the falling edge at every corner, worst 1.945 V/us at ss_cold against 3 V/us. On
  a falling step M6 is off and only M10 discharges out. Its current is four g3 units' worth, about
  10 uA once the whole tail runs through M2b, where the y1 drive gave M10 the 20 uA of M5.
- Gain fails at ss_hot and out = 1.2 V, 65.50 dB against 66 dB.
- Phase margin rises, to 82.5 deg at worst with the switch open (ff_hot), because the crossover
  falls by a third.
- Offset sigma rises from 2.18 to 2.73 mV at ss_hot, and the mean of the 40 samples reaches
  -3.62 mV at ss_cold against -0.14 mV. The sigma row does not judge the mean. We read it as a
  unit-current error between the copy and M4a that no longer cancels through y1, since M10's
  current is a plain copy while M6's is the difference of M4a and M2a.
- Iq rises by the copy's 2.5 uA, to 22.25 uA at tt.

We keep the y1 drive. Every figure in this section comes from the same `make compare` run as the
previous section, on the schematic.

.. list-table:: Load drive from y1 against the published drive, worst corner of each row (schematic)
   :header-rows: 1
   :widths: 28 14 29 29

   * - Row
     - Limit
     - As built (y1)
     - Published (g3 copy)
   * - Settling (us)
     - at most 1.5
     - 0.235, ss_hot
     - 0.373, ss_hot
   * - Slew (V/us)
     - at least 3
     - 3.40, ss_cold, falling
     - 1.945, ss_cold, falling, fails
   * - Gain (dB)
     - at least 66
     - 68.54, ss_hot, 1.2 V
     - 65.50, ss_hot, 1.2 V, fails
   * - UGB, switch closed (MHz)
     - at least 3
     - 6.50, ss_hot
     - 4.31, ss_hot
   * - Phase margin, switch closed (deg)
     - at least 60
     - 72.9, ff_cold
     - 80.8, ff_cold
   * - Phase margin, switch open (deg)
     - at least 60
     - 69.2, ff_cold
     - 82.5, ff_hot
   * - Offset sigma, 40 samples (mV)
     - at most 3
     - 2.18, ss_hot
     - 2.73, ss_hot
   * - Iq at tt (uA)
     - at most 36
     - 19.8
     - 22.25

Not covered
-----------

- The sweep ran at three corners, on the schematic without wire loads, with no mismatch. Offset,
  slew and settling were not run for the variants, although the mirror ratio moves all three.
- The operating points are those of the follower at 0.9 V. Headroom at out = 0.6 V and 1.2 V is
  covered by the gain bench, not by this table.
- The two comparisons ran settle, gain, loop, offset and iq at the five locked corners, on the
  schematic. Noise, PSRR and the function bench were not run for the variants, nor the crossing
  corners or any extracted layout.
- The published variant sizes its g3 copy for M10's own current. Raising M10's share to recover
  the falling slew was not tried, since it would leave the published ratio.
