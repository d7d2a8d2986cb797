hawfold datasheet
=================

hawfold is a micropower unity-gain buffer for the sampling input of a SAR ADC on SKY130. It drives
the ADC's 2 pF sampling capacitor through the SAR's transmission gate and settles a 0.5 V step to
0.1% in 0.26 us at worst, on 20.7 uA at typical. A static pin, lp, puts the whole buffer on a
third of its current, 6.7 uA at typical, for a SAR that converts slowly, and it then settles the
same step in 1.1 us at worst. Its core is a high modified recycling folded
cascode (HMRFC) OTA with an nfet_01v8_lvt input quad, in which the recycling mirrors M3b and M4b
share node n. Cc of 2.64 pF with a 4.2 kOhm zero resistor on out keeps the loop stable with the
switch open. A bias generator derives every bias from a 1 uA reference current, and a power-down
block turns every branch off and leaves out floating. A pin variant, hawfold_pin, drives a pad
into 5 kOhm and 50 pF through a class-AB stage (see Pin variant).

Block diagram
-------------

::

                 vdd
       +----------+------------------------------+
       |  M3a/b/c       M4a/b/c   lvt mirrors, 8:1:3 units
       |    |   \   n   /   |     M11a, M12a split n
  inp -+- M1a, M1b     M2a, M2b -+- inn
       |    x1  tail M0, M0c  x2 |
       |    M5 (vcpo)     M6     |
       |    y1 --------> out ----+--- Rz --- Cc ---- vss
       |    M7, M9    M8, M10    |
       +-------------------------+
                                    out --[ SAR switch ]-- hold --[ 2 pF ]-- vss
  hawfold_bias: vbn, vbnc, vcp, vcpo, vcn from ibias, lp units switched in by lp
  hawfold_enable: en and lp inverters, clamps          Rz x 3 in lp: two units under Cc, lpb switch

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Contents
   * - hawfold_input
     - input quad M1a, M1b, M2a, M2b (4 x 20/0.75 each), tail M0 (46 x 4/1) and M0c
   * - hawfold_mirror
     - recycling mirrors M3a/b/c and M4a/b/c (2/1 units), M11a/b and M12a/b around node n
   * - hawfold_output
     - cascodes M5 to M8, loads M9 and M10 on y1, Rz (res_high_po) and Cc (four cap_mim_m3_1),
       and the two Rz units and their switch that make Rz three times larger with lp high
   * - hawfold_bias
     - vbn, vbnc, vcp, vcpo and vcn from the 1 uA reference, with the eight reference units and
       the resistor and triode sections that lp switches
   * - hawfold_enable
     - en and lp inverters and the clamps that turn every branch off

The first three blocks form hawfold_core, which is drawn as one cell and takes 6,870 um², Cc,
the low-power zero and the band left for the bias block's reference row included. hawfold_bias
and hawfold_enable are drawn as cells of their own, and the macro hawfold places the three and
routes them inside its supply ring in 60.82 by 138.07 um, 8,397 um² (doc/layout.rst, run of
`signoff run signoff/hawfold_macro.toml` of 2026-12-26).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - substrate and return
   * - en
     - input
     - enable, active high. Low turns every branch off and floats out.
   * - lp
     - input
     - low-power mode, active high. A static level: with lp high every current is a third.
   * - ibias
     - input
     - 1 uA reference current sunk into the pin
   * - inp
     - input
     - signal
   * - inn
     - input
     - feedback input, tied to out at the pin
   * - out
     - output
     - to the sampling switch and 2 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 1 uA
   * - Input
     - 0.6 to 1.2 V, from 1 kOhm with 1 ns edges
   * - Load
     - kit transmission gate of nfet_01v8_lvt and pfet_01v8_lvt (about 500 Ohm) and 2 pF
       cap_mim_m3_1
   * - Corners verified
     - tt (1.8 V, 27 C); ss_cold and ss_hot (1.62 V, -40 and 85 C, passives high); ff_cold and
       ff_hot (1.98 V, -40 and 85 C, passives low)

Performance
-----------

Each figure is the worst over the five corners unless a corner is named. The label says what made
it. Extracted figures run the whole buffer with the core as Magic extracts it from the layout, with
wiring capacitance, and the bias and enable blocks as Magic extracts them from their own layouts
(labelled "extracted, core, bias and power-down as drawn blocks"). They come from `make plots`,
which runs every bench of signoff/hawfold.toml at the five corners (run of 2026-12-26,
build/datasheet/spec/table.md and spec/values.csv). CI's `signoff run signoff/hawfold.toml` runs the same benches on the same
netlists. Schematic figures come from `signoff sim signoff/hawfold.toml ... --schematic --out
build/schematic` on the same cells, without wire loads. Model figures come from the model bench in
the same `make plots` run (doc/model.rst). The areas come from `signoff run` of
signoff/hawfold_core.toml and signoff/hawfold_macro.toml on the same tree.

.. list-table::
   :header-rows: 1
   :widths: 30 14 13 15 12 16

   * - Row
     - Limit
     - Worst
     - Where
     - Label
     - Schematic, worst
   * - Settling to 0.1%, 0.65 V to 1.15 V and back, both edges
     - at most 1.5 us
     - 0.253 us
     - ff_hot, falling
     - extracted
     - 0.240 us, ss_hot
   * - Open-loop DC gain, out 0.6 V to 1.2 V
     - at least 66 dB
     - 69.9 dB
     - ss_hot, 1.2 V
     - extracted
     - 70.3 dB, ss_hot
   * - Unity-gain bandwidth with the load
     - at least 3 MHz
     - 6.50 MHz
     - ff_hot, 0.65 V
     - extracted
     - 6.87 MHz, ff_hot
   * - Phase margin, switch closed and open
     - at least 60 deg
     - 69.0 deg
     - ff_cold, switch open
     - extracted
     - 70.6 deg, ss_cold
   * - Slew rate, both edges
     - at least 3 V/us
     - 3.57 V/us
     - ff_hot, falling
     - extracted
     - 3.86 V/us, ff_hot
   * - Input offset sigma, 40 fixed-seed samples a corner
     - at most 3 mV
     - 2.08 mV
     - ss_hot
     - extracted
     - 2.05 mV, ff_hot
   * - Quiescent supply current
     - at most 36 uA
     - 20.7 uA
     - tt, 1.8 V, 27 C
     - extracted
     - 20.8 uA, tt
   * - Input noise, 10 Hz to 1 MHz (stretch)
     - at most 60 uVrms
     - 34.8 uVrms
     - ff_hot
     - extracted
     - 34.7 uVrms, ff_hot
   * - PSRR at 10 kHz (stretch)
     - at least 50 dB
     - 90.6 dB
     - ff_hot
     - extracted
     - 91.4 dB, ss_hot
   * - Whole buffer from enable, worst sample settling, typical
     - at most 1.5 us
     - 0.141 us
     - tt
     - extracted
     - 0.126 us, tt
   * - Whole buffer from enable, worst sample settling
     - at most 1.5 us
     - 0.174 us
     - ff_hot
     - extracted
     - 0.164 us, ss_hot
   * - Enable to out within 0.1%, from out at 0 V with the input at 0.65 V
     - at most 5 us
     - 1.084 us
     - ss_cold
     - extracted
     - 0.998 us, ss_cold
   * - Model settling against the transistors, every edge of three steps
     - within 15%
     - -14.8%
     - tt, 0.9 V to 0.6 V
     - model against extracted
     -
   * - Slew rate, mean minus three sigma of 40 samples (own row)
     - at least 3 V/us
     - 3.16 V/us
     - ff_hot
     - extracted
     - 3.49 V/us, ff_hot
   * - Phase margin, mean minus three sigma of 40 samples (own row)
     - at least 60 deg
     - 62.81 deg
     - ss_cold
     - extracted
     - 61.52 deg, ss_cold
   * - Gain, mean minus three sigma of 40 samples (own row)
     - at least 66 dB
     - 68.20 dB
     - ss_hot
     - extracted
     - 68.27 dB, ss_hot
   * - Core area, Cc, the low-power zero and the bias block's band included
     - at most 8,000 um²
     - 6,870 um²
     -
     - extracted layout
     -
   * - Macro area, bias, power-down block, supply ring and pins included (own row)
     - at most 9,000 um²
     - 8,397 um²
     -
     - extracted layout
     -
   * - Off-state supply current, en low (own row)
     - at most 10 nA
     - 1.08 nA
     - ff_hot
     - extracted
     -
   * - Leakage into out, en low, out at 0.3 V and 1.5 V (own row)
     - at most 1 nA
     - 0.010 nA
     - ff_hot
     - extracted
     -

The offset row is specified on the schematic. Both columns run the same 40 fixed-seed mismatch
samples (seed 0) at each corner, one on the extracted core and one on the schematic.

Margins under mismatch
~~~~~~~~~~~~~~~~~~~~~~

The three thinnest rows are held at mean minus three sigma of 40 fixed-seed mismatch samples at
their binding corners, by rows of the project's own (doc/design_review.rst, M1 to M3). Each sample's
figure is the worst that its run printed: both edges, every loop point with the switch closed and
open, every gain level. Extracted, from the same `make plots` run:

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 16 12 20

   * - Row
     - Corner
     - Nominal worst
     - Mean
     - Sigma
     - Mean - 3 sigma
   * - Slew rate
     - ss_cold
     - 4.00 V/us
     - 3.95 V/us
     - 0.205
     - 3.33 V/us
   * - Slew rate
     - ss_hot
     - 3.71 V/us
     - 3.68 V/us
     - 0.131
     - 3.28 V/us
   * - Slew rate
     - ff_hot
     - 3.57 V/us
     - 3.53 V/us
     - 0.123
     - 3.16 V/us
   * - Phase margin
     - ff_cold
     - 69.0 deg
     - 68.70 deg
     - 1.61
     - 63.87 deg
   * - Phase margin
     - ff_hot
     - 77.2 deg
     - 77.12 deg
     - 0.53
     - 75.53 deg
   * - Phase margin
     - ss_cold
     - 70.8 deg
     - 70.31 deg
     - 2.50
     - 62.81 deg
   * - Gain, out 0.6 V to 1.2 V
     - ss_hot
     - 69.9 dB
     - 69.94 dB
     - 0.583
     - 68.20 dB
   * - Gain, out 0.6 V to 1.2 V
     - ss_cold
     - 79.9 dB
     - 79.86 dB
     - 0.452
     - 78.51 dB

Limits: slew at least 3 V/us, phase margin at least 60 deg, gain at least 66 dB. On samples 41 to
120, which CI never draws, 120-sample runs of the binding points gave 3.21 V/us at ff_hot, 65.16 deg
at ss_cold and 67.71 dB at ss_hot at mean minus three sigma (extracted, `signoff sim ...
--samples 120`, 2026-12-26).

Figures of merit with CL = 2 pF at the worst corner, ff_hot, on its own supply current of 21.30 uA
(extracted, same run): FoM1 = UGB CL / I = 6.50 MHz x 2 pF / 21.30 uA = 0.610 MHz pF/uA, and
FoM2 = SR CL / I = 3.57 V/us x 2 pF / 21.30 uA = 0.335 V/us pF/uA. The supply current at tt is
20.7 uA, under the 21 uA that keeps the low-power mode at 7 uA.

The model gives these small-signal and noise figures at the final level of each edge of the
specified step, worst over both edges and the five corners (model, `make plots` run of d041db9,
before the bias was drawn; not rerun for this table).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Model, worst
     - Where
     - Transistors
   * - Crossover, switch closed
     - 6.33 MHz
     - ff_hot, 0.65 V
     - 6.32 MHz at 0.65 V (loop bench, ff_hot)
   * - Phase margin, switch closed
     - 71.7 deg
     - ff_cold, 0.65 V
     - 71.7 deg at 0.65 V (loop bench, ff_cold)
   * - Slew rate from the static current
     - 3.67 V/us
     - ff_hot, rising
     - 3.52 V/us rising, 3.46 V/us falling (settle bench, ff_hot)
   * - DC gain at 0.65 V and 1.15 V
     - 75.5 dB
     - ss_hot, 1.15 V
     - 69.9 dB at 1.2 V (gain bench)
   * - Static error of the follower
     - -0.051 mV
     - ff_hot, 1.15 V
     -
   * - Input noise, 10 Hz to 1 MHz
     - 35.0 uVrms
     - ff_hot
     - 35.0 uVrms (noise bench)
   * - Noise held on the 2 pF capacitor
     - 130 uVrms
     - ff_hot
     - not simulated

The model bench predicts three steps at every corner in both modes and compares each edge with the
transistors on the same extracted netlists. Its error on the 0.1% settling time of each edge, in the
same `make plots` run:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Mode, corner
     - 0.65 to 1.15 V
     - 1.15 to 0.65 V
     - 0.8 to 1.0 V
     - 1.0 to 0.8 V
     - 0.6 to 0.9 V
     - 0.9 to 0.6 V
   * - lp low, tt
     - -0.2%
     - -2.9%
     - +3.5%
     - +0.0%
     - +0.4%
     - -14.8%
   * - lp low, ss_cold
     - +6.0%
     - +4.7%
     - -0.2%
     - +4.4%
     - +2.7%
     - +3.0%
   * - lp low, ss_hot
     - +4.4%
     - +6.1%
     - +3.6%
     - +1.7%
     - -0.7%
     - +8.4%
   * - lp low, ff_cold
     - +2.0%
     - +3.5%
     - +5.1%
     - +1.9%
     - -0.1%
     - +2.3%
   * - lp low, ff_hot
     - +2.9%
     - +0.5%
     - +1.3%
     - -3.0%
     - +3.8%
     - +1.1%
   * - lp high, tt
     - +1.0%
     - -1.0%
     - +3.9%
     - +21.6%
     - +1.7%
     - +13.7%
   * - lp high, ss_cold
     - +5.6%
     - +0.1%
     - +6.4%
     - -1.4%
     - +5.7%
     - +0.2%
   * - lp high, ss_hot
     - +2.2%
     - -3.8%
     - -1.8%
     - -5.8%
     - +2.4%
     - -6.4%
   * - lp high, ff_cold
     - +1.5%
     - -1.5%
     - +2.9%
     - +1.0%
     - +2.1%
     - +11.0%
   * - lp high, ff_hot
     - -1.6%
     - -12.3%
     - -1.2%
     - -3.6%
     - -2.5%
     - -9.4%

With lp low every edge is within the row's 15%, the thinnest -14.8% at tt on the 0.9 V to 0.6 V
edge, where the transistors' tail from the vcpo line sits on the edge of the band
(doc/failures/model-row-vcpo-tail.rst). With lp high the model misses at tt on the 1.0 V to 0.8 V
edge (+21.6%), and that row stands in signoff/pending (doc/failures/model-small-steps.rst).

Low-power mode
--------------

With lp high, eight more reference units join the four of the tail reference diode, so the
1 uA reference divides over twelve units and every copy of vbn carries a third of its main
current: 3.9 uA in the tail and a third in each bias stack. The stacks keep their drops at a third
of the current, because the vcpo resistor and the triodes of the vcp stack and its copies each get
switched sections of twice their value, shorted by PMOS switches to vdd while lp is low. The
crossover falls by three, so Rz must rise by three to keep the switch-open margin: two more Rz
units sit between the Cc bottom plates and vss, shorted by an 80/0.15 NMOS while lp is low. With
lp low the buffer is the main design, and its rows above hold.

Extracted figures from the `make plots` run of 2026-12-26 (build/datasheet-lp), worst over the
five corners unless a corner is named. The rows are the project's own, in
signoff/hawfold_lp.toml.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 18 12

   * - Row
     - Limit
     - Worst
     - Where
     - Label
   * - Settling to 0.1%, 0.65 V to 1.15 V and back, both edges
     - at most 1.5 us
     - 1.063 us
     - ff_hot, falling
     - extracted
   * - Phase margin, switch closed and open
     - at least 60 deg
     - 71.1 deg
     - ss_cold, switch open
     - extracted
   * - Open-loop DC gain, out 0.6 V to 1.2 V
     - at least 66 dB
     - 73.2 dB
     - ss_hot, 1.2 V
     - extracted
   * - Whole buffer from enable with lp high, worst sample settling
     - at most 1.5 us
     - 0.677 us
     - ff_hot
     - extracted
   * - Enable with lp high to out within 0.1%, from out at 0 V with the input at 0.65 V
     - at most 5 us
     - 2.15 us
     - ff_hot
     - extracted
   * - lp raised and lowered with out held at 0.9 V, out back within 0.1%
     - at most 5 us
     - 0.154 us
     - ff_hot
     - extracted
   * - Quiescent supply current
     - at most 7 uA
     - 6.69 uA
     - tt, 1.8 V, 27 C
     - extracted
   * - Input offset sigma, 40 fixed-seed samples a corner
     - at most 3 mV
     - 2.74 mV
     - ff_hot
     - extracted
   * - Model settling against the transistors, every edge of three steps
     - within 15%
     - +21.6% (missed)
     - tt, 1.0 V to 0.8 V
     - model against extracted

The offset row holds on CI's 40 samples and on samples 41 to 120 at ff_hot (2.46 mV, 120-sample
run of 2026-12-26). At a third of the current the mirror units run deep in weak inversion, where
their current spread is largest, so the row keeps less than 10% of margin there
(doc/failures/lp-offset-ff-hot.rst).

Supply current of each mode (extracted, same runs; specified at tt only):

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Mode
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - lp low
     - 20.73 uA
     - 19.84 uA
     - 21.23 uA
     - 20.18 uA
     - 21.30 uA
   * - lp high
     - 6.69 uA
     - 6.36 uA
     - 6.85 uA
     - 6.51 uA
     - 7.04 uA

lp is a static level, but it may change while the buffer is enabled. The toggle bench holds out at
0.9 V with the switch closed and raises and lowers lp: out moves by at most 3.9 mV and is back within
0.1% in at most 0.14 us on either edge. At the crossing corners (doc/crossings.rst) the
thinnest low-power figure is the settling at fs_hot, 1.40 us.

Curves
------

Every plot comes from the `make plots` run, by doc/plots.py, and names its run folder.

.. figure:: plots/settling.png
   :width: 720

   Settling on the hold capacitor, both edges, five corners (extracted).

.. figure:: plots/loop.png
   :width: 640

   Loop gain and phase with the switch closed and open at 0.9 V, five corners (extracted).

.. figure:: plots/gain_vs_level.png
   :width: 560

   Open-loop DC gain against output level, five corners (extracted).

.. figure:: plots/offset.png
   :width: 640

   Input offset of the 40 mismatch samples at each corner (extracted).

.. figure:: plots/noise.png
   :width: 560

   Input-referred noise density, five corners (extracted).

.. figure:: plots/model.png
   :width: 720

   The model's settling (dashed) beside the transistors' (solid), five corners (model and
   extracted).

.. figure:: plots/lp_settling.png
   :width: 720

   Settling with lp high, both edges, five corners (extracted).

.. figure:: plots/lp_loop.png
   :width: 640

   Loop gain and phase with lp high, switch closed and open at 0.9 V, five corners (extracted).

.. figure:: hawfold_layout.png
   :width: 480

   The macro, 60.82 by 138.07 um, from `make layout-png`: the core's PMOS region at the top, its
   NMOS region and the power-down block beside it, the bias block's band under the tail, Cc, and
   the vcpo resistor in the left column. inp, inn and out leave on the right edge, en, lp and
   ibias on the left.

Power-down and wake
-------------------

With en low the enable block clamps vbn, vbnc and vcn to vss, and vcp and vcpo to vdd. The clamp on
vbn shunts the reference current, every branch of the buffer is off, and out floats, so a disabled
buffer does not load a shared SAR input. There is no feedback loop in the bias and no zero-current
state, so the buffer needs no start-up circuit. lp is not gated by en: with en low every branch
that it reroutes is off.

Open the sampling switch before en falls. out jumps by millivolts within nanoseconds as the
branches turn off, and a sample still connected to out takes that step.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 14 16

   * - Off state, en low, lp low and high
     - Limit
     - Worst
     - Where
     - Label
   * - Supply current of the vdd pin, out at 0.3 V and 1.5 V
     - at most 10 nA
     - 1.08 nA
     - ff_hot, lp low, out at 1.5 V
     - extracted
   * - Leakage into out, forced to 0.3 V and 1.5 V
     - at most 1 nA
     - 0.010 nA
     - ff_hot, out at 1.5 V
     - extracted

The off bench (benches/off.sp) holds out on a source with inn tied to it, and averages the current
of the vdd source and of the forcing source from 10 to 20 us of a transient. The 1 uA bench current
enters ibias from a source of its own and leaves through the vbn clamp to vss, so it is not in the
vdd pin's current. The rows are the project's own (`make plots` run of 2026-12-26). The current at
each corner, worst of the four cases:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Off state, extracted
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Supply current, nA
     - 0.14
     - 0.11
     - 0.40
     - 0.12
     - 1.08
   * - Leakage into out, nA
     - 0.005
     - 0.005
     - 0.008
     - 0.007
     - 0.010

The function bench enables the buffer with out at 0 V and the input at 0.65 V. From there, out is
within 0.1% of its final level in 0.98 to 1.08 us after en rises (wake row, function bench,
extracted, `make plots` run), and in 1.82 to 2.15 us with lp high, and the first sample that follows
settles within the function rows above. out floats while the buffer is disabled, so at enable it
can sit anywhere. With out further from the input (out at vdd, or out at 0 V with the input near
1.2 V), wake takes longer, because out slews further.

vbn sets the wake in the main mode. Only the 1 uA bench current charges it, about 0.78 pF of gates
(the 46 tail units, the reference units with their self-cascodes, the eight copies and the lp
units), and no branch below it conducts until it is up, so it takes about 0.5 us at ss_cold. vcp and
vcpo follow from their 1 uA copies, then vbnc, and out slews from 0 V. With lp high, vbn takes as
long, and the vcp, vcpo and vbnc stacks and the slew run at a third of the current. This was traced
on the function bench at ss_cold with the bias nodes saved and 0.2 pF added to one node at a time,
on the extracted core with the bias as a schematic before it was drawn. In the main mode vbn added
0.12 us, vcp 0.11, vcpo 0.20, vbnc 0.22 and vcn 0.006; with lp high vbn 0.11, vcp 0.36, vcpo 0.51,
vbnc 0.65 and vcn 0.012. Taking the lp units' gates off vbn in a probe copy cut the main-mode wake
from 1.081 to 1.007 us, the rise that the lp units brought.

The macro's own function bench (signoff/hawfold_macro.toml, the whole macro as Magic extracts it,
routes included) gives 0.174 us of worst sample settling (ff_hot) and 1.105 us of wake from the
same start (ss_cold), against 0.174 and 1.084 us with the blocks extracted one by one (`signoff
sim signoff/hawfold_macro.toml function` at the five corners, 2026-12-26).

Application
-----------

::

              1 kOhm              inn
   source ---/\/\---+-- inp  ----+----+
                    |    hawfold |    |
                           out --+----+-- SAR switch --+-- 2 pF -- vss
                                          (clocked by    |
                                           the SAR)     hold

- inn is tied to out at the pin, ahead of the switch, so the loop closes at out and the switch's
  resistance is outside it.
- With the switch closed, the loop crosses 6.2 to 10.5 MHz with 71.4 to 84.5 deg of margin. With it
  open, out carries only Cc and its own wiring, and the margin is at least 69.0 deg (ff_cold), and
  at least 63.97 deg at mean minus three sigma of 40 samples (ss_cold).
- A 0.5 V step settles to 0.1% on the capacitor in 0.26 us at worst, so a sampling phase of 1.5 us
  leaves a factor of five. The sampling switch measures 143 to 928 Ohm across the corners and
  levels in the model's fits (2.3 kOhm at ss_cold and 0.9 V in the loop bench).
- The ibias pin expects 1 uA sunk into it. The tail and every branch scale with it.

Pin variant
-----------

hawfold_pin drives a pad into a board load of 5 kOhm to vdd/2 and up to 50 pF, as a buffered
reference or DAC output. A single stage cannot: into 5 kOhm its gain would be Gm RL, about 1. The
variant is a second top cell with pad in place of out and no lp pin. It takes the input quad, the
recycling mirrors, the bias block with lp tied high and the power-down block from hawfold
unchanged, and replaces hawfold_output by hawfold_classab. The class-AB stage inverts, so inp drives
the side of the quad whose drain x2 feeds the output devices.

- The output branch keeps M5 to M10, with M5 and M6 at 5/1 (doc/failures/pin-mp-headroom.rst).
  The drain of M6 is gp, the gate of the output PMOS MP (lvt, 22/0.5), and the drain of M8 is gn,
  the gate of the output NMOS MN (100/0.5).
- A floating pair sits between gp and gn, an lvt PMOS MFP (4/1) and an NMOS MFN (2/1), which share
  the 0.8 uA branch. Its gates cp and cn come from two diode stacks, each a replica of
  the output device over a replica of the floating device, so that Vsg(MP) + Vsg(MFP) and Vgs(MN) +
  Vgs(MFN) are held and MP and MN carry about 22 uA at tt. A copy of the pair between y1p and y1 keeps
  the left branch at the same voltages.
- Miller compensation runs from the pad to each gate: 3.4 pF (cap_mim_m3_1, 41 by 41 um) with 29
  kOhm to gp and 12 kOhm to gn (res_high_po), different for the reasons in
  doc/failures/pin-nulling-resistors.rst.
- With en low, clamps pull gp and cp to vdd and gn and cn to vss, a pfet_01v8 header of 40/0.15
  opens MP's source, and the pad floats (doc/failures/pin-off-floating-gates.rst).

::

                 vdd ----------------------+------------- header (en) ---+
       hawfold_input, hawfold_mirror       |                             |
       (lp tied high)                      M5          M6                MP (gate gp)
  inn -- quad side x1 (M1a)               y1p          gp ----+-- 29k -- 3.4p --+
  inp -- quad side x2 (M2a)              MRP|MRN     MFP|MFN  |                 +--- pad
                                          y1           gn ----+-- 12k -- 3.4p --+
                                          M7, M9      M8, M10                MN (gate gn)
                 vss ----------------------+-------------------------------+
  cp, cn: PMOS and NMOS translinear stacks, fed from vbn copies

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - substrate and return
   * - en
     - input
     - enable, active high; low turns every branch off and floats the pad
   * - ibias
     - input
     - 1 uA reference sunk into the pin
   * - inp
     - input
     - signal, from 1 kOhm with 1 ns edges; common-mode range from about 0.6 V, as hawfold's
   * - inn
     - input
     - feedback input, tied to pad for a follower
   * - pad
     - output
     - to the pad, into RL to vdd/2 and CL

The benches load the pad with a plain resistor to a mid-supply source and a plain capacitor,
because the load sits on the board and not on the die. The rows at a pad of 0.3 V or vdd - 0.3 V
keep inp at vdd/2 and move the pad with a level shift in the feedback, because the input quad
does not reach 0.3 V. THD is taken with an inverting gain of -1 for the same reason.

The variant is judged on its schematics with estimated wire loads and is not drawn yet. Its rows
are the project's own, in signoff/hawfold_pin.toml. Figures below are from the `make plots` run of
2026-12-26 (build/datasheet-pin), schematic, worst over the five corners unless named.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 18 12

   * - Row
     - Limit
     - Worst
     - Where
     - Label
   * - Settling to 0.1% on the pad, 0.65 V to 1.15 V and back
     - at most 3 us
     - 2.45 us
     - ff_hot, falling
     - schematic
   * - Slew rate on the pad, both edges
     - at least 0.5 V/us
     - 0.31 V/us (missed)
     - ff_hot, rising
     - schematic
   * - Open-loop DC gain, pad 0.3 V to vdd - 0.3 V
     - at least 66 dB
     - 68.4 dB
     - ff_hot, 1.68 V
     - schematic
   * - UGB with RL 5 kOhm and 50 pF
     - at least 1 MHz
     - 0.66 MHz (missed)
     - ff_hot, 1.68 V
     - schematic
   * - Phase margin, CL 10 and 50 pF, RL 5 kOhm and open, pad 0.3 V, 0.9 V, vdd - 0.3 V
     - at least 60 deg
     - 61.8 deg
     - ff_cold, 1.68 V, RL open, 50 pF
     - schematic
   * - Gain margin at the same points
     - at least 10 dB
     - 11.2 dB
     - ss_cold, 1.32 V, RL 5 kOhm, 10 pF
     - schematic
   * - Quiescent supply current, tt
     - at most 30 uA
     - 29.42 uA
     - tt
     - schematic
   * - Quiescent supply current, every corner
     - at most 55 uA
     - 36.24 uA
     - ff_cold
     - schematic
   * - Input offset sigma, 40 samples a corner
     - at most 3 mV
     - 2.84 mV
     - ff_hot
     - schematic
   * - Whole variant from enable through a step sequence
     - at most 3 us
     - 2.45 us
     - ff_hot
     - schematic
   * - Enable to pad within 0.1%
     - at most 10 us
     - 2.92 us
     - ff_hot
     - schematic
   * - Disabled supply current, pad at 0.3 V and 1.5 V, tt
     - at most 10 nA
     - 0.17 nA
     - tt
     - schematic
   * - Disabled supply current, every corner
     - at most 100 nA
     - 23.3 nA
     - ff_hot
     - schematic
   * - Current into the pad when disabled, tt and every corner
     - 10 nA, 100 nA
     - 0.011 nA, 13.2 nA
     - tt, ff_hot
     - schematic
   * - THD at 10 kHz, 1 Vpp about 0.9 V (stretch)
     - at most -60 dB
     - -52.0 dB (missed)
     - ff_hot
     - schematic
   * - Phase margin, mean minus three sigma of 40 samples (own row)
     - at least 60 deg
     - 50.66 deg (missed)
     - ss_cold
     - schematic
   * - Gain margin, mean minus three sigma of 40 samples (own row)
     - at least 10 dB
     - 9.60 dB (missed)
     - ss_cold
     - schematic
   * - Quiescent supply current, mean plus three sigma of 40 samples (own row)
     - at most 30 uA
     - 36.22 uA (missed)
     - tt
     - schematic

The missed rows stand in signoff/pending. UGB and slew follow the first stage, whose Gm and slew
current fall by about 2.4 from ff_cold to ff_hot with lp high, while the phase margin with RL open at
ff_cold bounds the Miller capacitance (doc/failures/pin-ugb-and-slew.rst). The quiescent current
has a sigma of about 2.3 uA under mismatch at tt, and the margins follow it (doc/failures/pin-quiescent-mismatch.rst).
Settling still holds at every corner, 2.45 us at worst (ff_hot), of which the slew takes about
1.6 us.

The two thin rows that CI judges at the nominal draw were run on 120 fixed-seed samples at ff_hot
(`signoff sim signoff/hawfold_pin.toml gain --corner ff_hot --samples 120`, and the same for
offset, 2026-12-26, schematic). The gain holds on every sample, lowest 67.02 dB on samples 1 to 40
and 66.50 dB on 41 to 120, and the offset sigma is 2.84 mV on samples 1 to 40 and 2.81 mV on 41 to
120.

The quiescent currents of MP and MN from the iq bench, and the current of the device that does not
drive at the pad extremes (the same run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - MP and MN at vdd/2
     - MP, pad at 0.3 V
     - MN, pad at vdd - 0.3 V
   * - tt
     - 29.42 uA
     - 21.68 uA
     - 22.44 uA
     - 8.04 uA
   * - ss_cold
     - 22.05 uA
     - 14.64 uA
     - 13.81 uA
     - 6.19 uA
   * - ss_hot
     - 24.98 uA
     - 17.14 uA
     - 16.55 uA
     - 6.82 uA
   * - ff_cold
     - 36.24 uA
     - 28.56 uA
     - 31.56 uA
     - 10.01 uA
   * - ff_hot
     - 34.35 uA
     - 26.28 uA
     - 28.17 uA
     - 8.96 uA

At 0.3 V MN sinks the load's 120 uA or so, and MP keeps about its quiescent current, since its
Vsd grows and its replica sits at a fixed one. At vdd - 0.3 V MP sources the load, and MN keeps 6 to
10 uA. Neither device turns off at any corner.

.. figure:: plots/pin_settling.png
   :width: 720

   Settling on the pad into 5 kOhm to vdd/2 and 50 pF, both edges, five corners (schematic).

.. figure:: plots/pin_loop.png
   :width: 640

   Loop gain and phase of the follower at 0.9 V with 50 pF, RL 5 kOhm and open, five corners
   (schematic).

Not run
-------

- Resistance was not extracted (capacitance only). Antenna and density rules were not run.
- The main configurations extract each block on its own and place them by the instance file, so
  the routes between the blocks are only in the macro's function bench.
- The crossing corners (doc/crossings.rst) ran settle, gain, loop and function (toggle too with lp
  high) only. Offset, noise and PSRR were not run there.
- Noise is from .noise, which ngspice has only for the continuous circuit. The noise held on the
  capacitor is the model's estimate, with the switch's noise taken as kT/C.
- The model describes the follower with the switch closed at the settle step's two final levels.
- The pin variant ran on its schematics only, with estimated wire loads. Its noise and PSRR
  were not run, and its crossing corners were not run.
