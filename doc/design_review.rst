Design review
=============

The plan was reviewed before any circuit existed, and the findings R1 to R9 were carried into the
first cut. A second reading of the plan and the specification added S1, and a review of the layout
plan added L1 to L4. P1 records the published load drive, which the porting note compared with the
drive from y1 and which was not adopted. M1 to M3, in their own section below, come from mismatch
runs of the landed design. The last column names the bench or run that covers each case in this tree.
Since the core is drawn, every bench of signoff/hawfold.toml runs the core extracted from its
layout inside the buffer, with the bias and enable blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The crossover was estimated from the slew rate of a plain pair. With Gm near 3.7 gm1 it lands
       two to three times higher, so every pole target was set too low.
     - blocks pm
     - Crossover taken as Gm / (2 pi Cout). The loop bench measured Gm at 3.2 gm1 at tt, 0.65 V
       (CI run of the first cut, schematic), since drain conductance on x1 and x2 takes the rest of
       the folded current.
     - loop bench at every corner prints cout_pf and gm_ota_us beside ugb_mhz and pm_deg. It no
       longer reads gm1 from a device (L1).
   * - R2
     - With the published ratios and mirror units large enough for offset, the g3 pole falls below
       the crossover.
     - blocks pm or offset
     - Started from p = 1, q = 0.25, r = 0.75. The schematic still put g3 at the switch-open
       crossover with 2 um long units, so the units are 2/1 and a zero resistor sits in series
       with Cc (doc/failures/phase-margin-switch-open.rst).
     - loop bench, switch open, every corner. `make ksweep` (doc/porting.rst, schematic) shows
       that r = 0.5 never reaches 60 deg with the switch open at ff_cold for K from 1.5 to 3, and
       that K = 2 with r = 0.75 keeps the most switch-open margin of the ratios that meet gain.
   * - R3
     - With the sampling switch open, out carries only its own capacitance and the loop had no
       margin.
     - blocks the buffer's job
     - Cc of about 2.35 pF (four MIM plates) on out, and the pm row judged in both switch states.
     - loop bench point with the switch open at 0.9 V; function bench runs five sample and hold
       cycles from power-down.
   * - R4
     - A bench switch of regular devices is open mid-range at ss_cold, which hides the load.
     - blocks pm at ss_cold
     - Sampler of nfet_01v8_lvt and pfet_01v8_lvt.
     - loop bench prints switch_ohm at each closed point (2.3 kOhm at 0.9 V and ss_cold in the
       CI run, schematic).
   * - R5
     - The slew current is 4 (1 + p) Iu / (q + r), twice the first estimate, and every device in
       its path must pass it.
     - degrades margin
     - Cascodes M5 to M8 sized to pass 20 uA (doc/failures/slew-through-cascodes.rst).
     - settle bench, slew on both edges at every corner.
   * - R6
     - M11a and M12a split the current of n between g3 and g4, so their mismatch is an offset term.
     - blocks offset
     - M11a and M12a are a matched pair of 16 um2 each.
     - offset bench, 40 samples at each of the five corners.
   * - R7
     - The noise budget missed its own stretch row.
     - cosmetic (stretch)
     - Budget restated; mirror area not raised for flicker.
     - noise bench, every corner.
   * - R8
     - The worst gain point is ss_hot with out at 1.2 V, where M4a and M6 share 0.42 V.
     - degrades margin
     - M5 and M6 are regular pfet_01v8 on their own line vcpo (doc/failures/gain-at-top-of-range.rst).
     - gain bench at 0.6, 0.8, 1.0 and 1.2 V, every corner.
   * - R9
     - A deep n-well body tie on the quad loads t and slows the falling edge.
     - degrades margin
     - The quad's body stays on vss.
     - settle bench, slew on both edges.
   * - S1
     - Settling, gain, bandwidth, phase margin and slew are specified on the extracted core, but the
       only configuration is of kind models, which judges schematics. Layout capacitance on g3 or
       y1 could take the switch-open margin below 60 deg with every row passing.
     - blocks sign-off of five rows
     - The core is drawn by layout/hawfold_core.py, and signoff/hawfold.toml gives it a layout key
       with parasitics "c", so that every bench runs the extracted core at the five corners.
     - CI run of `signoff run signoff/hawfold.toml`: settle, gain, loop and function on the
       extracted core at every corner. signoff/hawfold_core.toml judges DRC, LVS and extraction.
   * - L1
     - The loop bench read gm1 from a device by name, which fails on an extracted netlist, where
       devices are renumbered.
     - blocks ugb and pm
     - The probe is gone. The loop bench takes Gm and Cout from the two injections at nets.
     - loop bench on the extracted core at every corner, in both configurations.
   * - L2
     - A circuit fault in a drawn block patched only the schematic, so the extracted netlist never
       saw it.
     - blocks the faults check
     - tests/faults/cc_without_zero.patch moves Cc in cells/hawfold_output.spice and in the layout
       script alike, and its build key remakes the GDS.
     - faults check of signoff/hawfold.toml: caught by spec:pm (42.2 deg at ff_cold with the switch
       open, run of `signoff run signoff/hawfold.toml --only faults`, extracted).
   * - L3
     - A res_high_po drawn without npc is no resistor to Magic, so Rz would extract as two heads
       and Cc would float.
     - blocks LVS
     - Rz is the kit's own Magic generator output (res_high_po_0p35, guard ring on), not drawn from
       layers.
     - lvs check of signoff/hawfold_core.toml, which matches Rz against res_high_po with w = 0.35.
   * - L4
     - The README's two commands need a GDS that is never committed.
     - cosmetic for CI, blocks a new user
     - `make typical` and `make test` both call `make gds` first.
     - .ci/run on a clean clone, which calls `make -k test`.
   * - P1
     - The HMRFC paper's load drive, M10 fed from a current copy of g3 through a level shift,
       gives M10 only the p/r share of the mirror signal and about 10 uA on a falling step. Slew
       falls to 1.945 V/us at ss_cold (falling edge) and gain to 65.50 dB at ss_hot and
       out = 1.2 V.
     - blocks slew and gain in the variant
     - None in the product. M9 and M10 stay on y1, which carries the whole left-half current and
       meets both rows with margin (3.40 V/us and 68.54 dB in the same run). The architecture is
       unchanged, so headroom, switch-open margin and start-up keep their earlier cases.
     - `make compare` (doc/porting.rst), build/compare/published against build/compare/as_built,
       five corners, schematic.

Margins under mismatch
----------------------

Every row above holds at the nominal draw. M1 to M3 come from fixed-seed mismatch runs of the design
on 6a9369e on the extracted core, not from the plan, and they bind at mean minus three sigma
of 40 samples at two or three corners each. doc/failures/margins-under-mismatch.rst records where
the spread came from, the four attempts that missed and the design that landed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - Slew met only at the nominal draw. At ss_cold, 40 samples gave a mean of 3.22 V/us, sigma
       0.21, 7 samples under 3 V/us and 2.59 V/us at mean minus three sigma. The tail copied one
       reference unit 10:1, and the slewing mirror units ran in triode under a vcpo line that
       moved with temperature.
     - blocks slew in one part in six
     - Four reference units and four-unit copies, a poly resistor in the vcpo stack, 1 uA moved from
       the vcn and vbnc stacks to the tail and two more tail units (46 units, 11.5 uA), supply
       current 20.71 uA at tt. Extracted, 40 samples: 3.72 V/us at ss_cold, 3.34 V/us at ss_hot and
       3.07 V/us at ff_hot.
     - slew_3sigma at ss_cold, ss_hot and ff_hot
   * - M2
     - Switch-open phase margin met only at the nominal draw. At ff_cold, mean 65.25 deg, sigma
       1.70, 60.15 deg at mean minus three sigma, 1 sample under 60 deg. The spread of Gm (M9 and
       M10, which scale half the output current, and the single units M3b and M4b) moves the
       crossover against the g3 and y1 poles.
     - blocks pm in one part in thirty
     - Cc from 2.35 to 2.64 pF (18 um plates), paid for by the slew that the tail current bought,
       Rz from 4.45 to 4.2 kOhm for the margin at ss_cold, and the mirror gate tracks cut to the
       units of their own side. Extracted, 40 samples: 65.10 deg at ff_cold, 76.42 deg at ff_hot and
       63.97 deg at ss_cold.
     - pm_3sigma at ff_cold, ff_hot and ss_cold, both switch states
   * - M3
     - Gain at the top of the range met only at the nominal draw. At ss_hot with out at 1.2 V, mean
       67.9 dB, sigma 1.41, 63.68 dB at mean minus three sigma, 3 samples under 66 dB. M6 sat near
       its saturation edge, and the vcpo copy and the reference unit moved its headroom.
     - blocks gain in one part in thirteen
     - The resistor of the vcpo stack is cut to 205 um, nearer the point where M4a and M6 share the
       0.42 V, and it is fed from four units. Extracted, 40 samples: 67.29 dB at ss_hot and 77.99 dB
       at ss_cold.
     - gain_3sigma at ss_hot and ss_cold

The three rows are the project's own, in signoff/hawfold.toml. The specification's rows stay
nominal at the five corners. Each takes samples = 40 and statistic = "3sigma" at its binding
corners: two from the mismatch runs above, and for slew and pm a third where the `make plots` run
found the thinnest figure (ff_hot and ss_cold). The sign-off command does not reduce a bench that prints
its figure more than once in a run: a row with a statistic on settle.slew_vus, which the settle bench prints once for each edge,
came back as not measured, with "a statistic needs one value a sample". So the settle, loop and gain
benches each print one more figure, the worst of their run (slew_worst_vus over both edges,
pm_worst_deg over the three closed points and the open one, gain_worst_db over the four levels), and
the rows take their statistic over those 40 values. signoff prints mean minus and mean plus three
sigma and judges the side that the limit bounds.

The figures of 6a9369e come from `signoff sim signoff/hawfold.toml BENCH --corner C --samples 40`
(seed 0), and those of the landed design from the `make plots` run of 2026-12-25 (build/datasheet),
both extracted and on the same samples that CI's `signoff run` draws.

Low-power mode
--------------

F1 and F4 come from the review of the plan's low-power section, M4 from a model run on a step it
was not fitted on, and H3 and V1 from the review of the margins work. N1 to N4 were found while the
mode was built. Unless a case says otherwise, the figures are from `signoff sim` runs of
signoff/hawfold_lp.toml and signoff/hawfold.toml on the extracted core at the five corners, on the
design as it landed (`make plots` gives the same benches on the same netlists; doc/datasheet.rst
lists its figures).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - With the bench current at a third and Rz unchanged, the switch-open margin at ff_cold fell to
       59.8 deg, because Gm and the crossover fall by three and the zero does not.
     - blocks the lp pm row
     - Two more Rz units between the Cc bottom plates and vss, shorted by an 80/0.15 switch while
       lp is low (N2). With lp high the worst phase margin is 71.1 deg (ss_cold, switch open) and
       73.4 deg at ff_cold.
     - lp pm row, both switch states, every corner
   * - F4
     - lp divides the whole current by three, so a main mode over 21 uA breaks the 7 uA row.
     - blocks lp iq
     - The main mode stays at 20.7 uA at tt. With lp high the buffer draws 6.72 uA at tt (N1).
     - iq rows of both configurations; the toggle bench prints both modes' current
   * - M4
     - The settling model held only on the step it was fitted on.
     - degrades the model's use
     - The model bench predicts three steps in both modes (doc/model.rst). Its misses stand in
       doc/failures/model-small-steps.rst and, where the row fails, in signoff/pending.
     - model rows of both configurations
   * - H3
     - Two lp reference units would leave lp at two thirds of the current.
     - blocks lp iq
     - Eight units, twice the four of the diode, each with its own self-cascode on a node of their
       own, switched in at their sources.
     - lp iq row at tt; tests/faults/lp_switch_polarity.patch inverts the switch and the iq row
       catches it
   * - V1
     - The vcpo resistor's drop falls with its current, so at a third it would leave M3a and M4a
       about 80 mV.
     - blocks the lp gain row
     - Two more equal resistor sections, shorted by a PMOS to vdd while lp is low. With lp high the
       gain is at least 73.2 dB (ss_hot, 1.2 V).
     - lp gain row, every corner
   * - N1
     - With eight units the buffer drew 7.22 uA with lp high (schematic, tt): the bias triodes lost
       their drop, M3c and M4c left saturation and the output branches carried 0.39 of their main
       current instead of 0.33.
     - blocks lp iq
     - Each triode of the vcp stack and its two copies gets a switched section of twice its
       resistance (doc/failures/lp-current-triodes.rst).
     - lp iq row at tt
   * - N2
     - The first Rz switch (10/0.15) cost the main mode 0.96 deg of switch-open margin at ss_cold
       (schematic).
     - degrades pm
     - 80/0.15 switch and the three Rz units at 3.24 um (doc/failures/rz-bypass-resistance.rst).
       Extracted, before the vcpo change of N4, the main mode's worst margin was 68.99, 69.97 and 77.81 deg at
       ff_cold, ss_cold and ff_hot, against 69.00, 69.96 and 77.79 deg before the lp parts.
     - main pm and pm_3sigma rows
   * - N3
     - With lp high the offset sigma at ff_hot is 2.45 mV on CI's 40 samples but 3.10 mV on
       samples 41 to 120: the mirror units run deep in weak inversion at a third of the current.
     - degrades lp offset, open
     - None that leaves the main mode as it is (doc/failures/lp-offset-ff-hot.rst, three
       attempts). With the blocks drawn, the new draws give 2.74 and 2.46 mV on samples 1 to 40
       and 41 to 120 (120-sample run of 2026-12-26), and the row left signoff/pending.
     - lp offset row; 120-sample run recorded in the note
   * - N4
     - The lp devices moved CI's mismatch draw, and slew_3sigma at ff_hot missed at 2.974 V/us
       on the new samples, as the margins work had found on its unseen ones.
     - blocks slew_3sigma
     - xmob at eight times M6's density with a 135 um vcpo resistor
       (doc/failures/slew-ff-hot-draw.rst): 3.09 V/us on CI's samples and 3.12 V/us on samples 41
       to 120 at ff_hot.
     - slew_3sigma at ff_hot, ss_hot and ss_cold

With lp low the buffer keeps its rows. The power-down block leaves lp harmless while en is low:
the lp inverter is static, and every branch that the lp switches reroute is off.

Hard macro
----------

The fourth round reviewed the plan for the macro and the margins as they had landed. R1 to R3
came from 120-sample mismatch runs and `make crossings` on the landed design, H1 to H5 from a
reading of the plan, the cells, the layout script and the configurations. The names are that
round's own and reuse letters of the rounds above. Unless a case says otherwise, the figures are
extracted, with the core, the bias block and the power-down block as drawn blocks, from the runs
of 2026-12-26 on the design as it landed: `make plots` (build/datasheet), `make crossings`
(build/crossings and build/crossings-lp) and `signoff sim signoff/hawfold.toml settle --corner
ff_hot --samples 120`.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Slew at ff_hot held at mean minus three sigma only on the samples it was sized on: 3.005
       V/us on samples 41 to 120, one sample at 2.96 V/us.
     - degrades slew
     - The vcpo stack of R2. On 120 samples at ff_hot: 3.163 V/us on samples 1 to 40 and
       3.211 V/us on 41 to 120 at mean minus three sigma, lowest sample 3.33 V/us.
     - slew_3sigma at ff_hot; the 120-sample run
   * - R2
     - Slew at the fs_hot crossing 2.94 V/us on the falling edge.
     - degrades slew at a crossing
     - In this kit fs is slow NMOS and fast PMOS, so fs_hot is the fast-PMOS crossing. A dense,
       short xmob puts its extra Vsg at slow PMOS, where the gain binds, so xmob became longer
       (5/2, about seven times M6's density) with three 39 um segments a section
       (doc/failures/slew-fs-hot-crossing.rst, three attempts). 3.06 V/us at fs_hot and 67.5 dB
       of gain at fs_hot; every row is met at all eight crossings in both modes, and the pending
       row is gone.
     - `make crossings`
   * - R3
     - Wake rose from 0.714 to 1.008 us at ss_cold with the four-unit reference, with no traced
       cause.
     - cosmetic
     - Traced, not changed (doc/datasheet.rst, Power-down and wake). vbn sets the wake in the
       main mode: only the 1 uA bench current charges its 0.78 pF (the 46 tail units, the
       reference, the copies and the lp units' gates), and nothing below it conducts until it is
       up. With lp high the vcp, vcpo and vbnc stacks follow at a third of the current.
     - wake rows, both modes; hand runs with 0.2 pF added to one bias node at a time
   * - H1
     - The top as the one drawn leaf would hide the block subcircuits that the model's block runs
       place and probe.
     - blocks the model row
     - signoff/hawfold.toml and signoff/hawfold_lp.toml list hawfold_core, hawfold_bias and
       hawfold_enable with their layouts; the macro has its own configuration of kind analog,
       signoff/hawfold_macro.toml, with the function bench on the whole extracted macro.
     - model rows of both main configurations; hawfold_macro
   * - H2
     - The tail-reference fault patched only the bias schematic, so with the bias drawn it would
       be missed.
     - blocks the faults check
     - It patches layout/hawfold_bias.py too (the reference row at w 8) and builds with
       `make gds`.
     - faults check of signoff/hawfold.toml, caught by the slew row
   * - H3
     - Two lp reference units would give lp two thirds of the current.
     - blocks lp iq
     - Eight lp units (the low-power mode), drawn with the four main units as one row of fourteen
       4/1 fingers under the tail, a dummy at each end, every source on vss (the lp switch moved
       to the units' drain side).
     - lp iq row at tt
   * - H4
     - A second diode in the vcpo stack would take the gain at ss_hot.
     - blocks gain
     - None added. xmob stays one device, and the tracking comes from its length (R2).
     - gain_3sigma at ss_hot, slew at the fs_hot crossing, slew_3sigma at ff_hot
   * - H5
     - A resistor drawn as segments simulates higher than a one-device schematic, and LVS passes
       it.
     - degrades gain
     - The schematic carries the same nine 39 um segments that the layout draws, sized with their
       contact heads counted (0.963 kOhm a device at tt in the kit model).
     - gain_3sigma at ss_hot on the extracted blocks; `signoff extract` of the bias block lists
       the nine devices
   * - H6
     - The README offered power on met4 and any side. Wake figures omitted their starting state,
       and nothing ordered en against the switch.
     - misleads integration
     - Left met3 pins stated, wake's start stated, switch opened before en falls.
     - README and datasheet

One more case came up while the bias was drawn. The transistors' small steps settle with a 0.3 mV
tail from the vcpo line, which sits on the edge of the 0.1% band of the 0.3 V step at tt, and the
model does not carry it. A bypass capacitor on vcpo removed the tail but exposed the model's larger
overshoot on the 0.2 V falling step, so it was taken out again, and the model row stays thin
(doc/failures/model-row-vcpo-tail.rst).

Pin variant
-----------

F2 and F3 come from the third round's review of the plan's pin-variant section. P1 to P5 were found
while the variant was built. Unless a case says otherwise, the figures are from the `make plots` run
of 2026-12-26 (build/datasheet-pin), which runs every bench of signoff/hawfold_pin.toml on the
schematics, with their estimated wire loads, at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F2
     - Cascode compensation into x2 and z2 is unstable at 50 pF: with lp high M6 and M8 carry
       0.83 uA, and their gm is 0.4 Gm1, so the cascode corner sits under the crossover.
     - blocks the pin pm and settle rows
     - Miller compensation from the pad to gp and to gn with nulling resistors (P3), and a gain
       margin row. The worst phase margin is 61.8 deg (ff_cold, pad at vdd - 0.3 V, RL open,
       50 pF) and the worst gain margin 11.2 dB (ss_cold, pad at 1.32 V, RL 5 kOhm, 10 pF).
     - pin loop bench: CL 10 and 50 pF, RL 5 kOhm and open, pad at 0.3 V, 0.9 V and vdd - 0.3 V,
       every corner (pm and gm rows)
   * - F3
     - With en low, gp and gn float and MP and MN keep about 12 uA; a clamped lvt MP still leaks
       microamps at ff_hot.
     - blocks the pin disabled-current row
     - Clamps on gp and gn, a pfet_01v8 header of 40/0.15 on MP's source, and clamps on cp and cn
       (P2). MN needs no footer: the pad leaks 13.2 nA at ff_hot. The supply current is 0.17 nA at
       tt and 23.3 nA at ff_hot.
     - pin off bench, pad forced to 0.3 V and 1.5 V, every corner (off_supply and off_pad rows)
   * - P1
     - A 400 um lvt MP in weak inversion left M6 in triode: 54.0 dB of gain at ss_hot and 43.6 dB
       at ff_hot.
     - blocks the pin gain row
     - MP 22/0.5 and M5, M6 at 5/1 (doc/failures/pin-mp-headroom.rst). Worst gain 68.4 dB
       (ff_hot, 1.68 V). MP's gm/Id is then about 12, so the quiescent current is 22 uA at tt.
     - pin gain row, five pad levels, every corner
   * - P2
     - The floating pair's gates were left floating with en low: about 1 uA at the cold corners.
     - blocks the pin disabled-current row
     - Clamps on cp and cn (doc/failures/pin-off-floating-gates.rst).
     - pin off rows
   * - P3
     - One nulling resistor could not hold the phase margin at ff_cold and the gain margin at
       ss_cold together.
     - blocks pm or gm
     - 29 kOhm to gp and 12 kOhm to gn (doc/failures/pin-nulling-resistors.rst).
     - pin pm and gm rows
   * - P4
     - With replicas at MP's and MN's length, the supply current at tt has a sigma of 3.91 uA over
       40 samples, nearly all of it in MP and MN, and the margins with RL open follow it.
     - degrades iq, pm and gm, open
     - Long replicas and a long stack mirror: 2.26 uA. At mean minus three sigma the phase margin is
       50.66 deg (ss_cold), the gain margin 9.60 dB (ss_cold), and the supply current at mean
       plus three sigma 36.22 uA at tt (doc/failures/pin-quiescent-mismatch.rst, three attempts).
     - pm_3sigma, gm_3sigma and iq_3sigma, in signoff/pending
   * - P5
     - UGB 0.66 MHz and slew 0.31 V/us at ff_hot: the lp first stage's Gm and slew current fall
       by 2.4 from ff_cold to ff_hot.
     - blocks the pin ugb and slew rows, open
     - None within the 30 uA row and the phase margin at ff_cold
       (doc/failures/pin-ugb-and-slew.rst, three attempts). Settling holds, 2.45 us at ff_hot.
     - ugb and slew rows, in signoff/pending

The planted fault tests/faults/classab_stack_ratio.patch draws the MP replica of the PMOS loop at
half its width, which raises the quiescent current from 29.4 to 37.6 uA at tt, and the iq row
catches it.
