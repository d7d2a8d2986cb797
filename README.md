# hawfold

hawfold is a micropower unity-gain buffer for the sampling input of a SAR ADC on SKY130. It drives the
2 pF sampling capacitor through the SAR's transmission gate and settles a 0.5 V step to 0.1% in
under 0.3 us on about 21 uA, or in 1.1 us on 6.7 uA with lp high (extracted, with the core, the
bias and the power-down block as drawn blocks, as the results below give them). It is delivered as
a hard macro of 8,397 um² with its LEF, a Verilog module and an xschem symbol (see Integration).
The datasheet is doc/datasheet.rst. Its core is a
high modified recycling folded cascode (HMRFC) OTA with an nfet_01v8_lvt input quad, in which the
recycling mirrors M3b and M4b share node n. A bias generator derives every bias from a 1 uA bench
current, and a power-down block turns every branch off and leaves the output floating. A static
pin, lp, puts the whole buffer on a third of its current for a SAR that converts slowly. A pin
variant, hawfold_pin, drives a pad into 5 kOhm and 50 pF through a class-AB output stage from the
same blocks (see Pin variant).

```
                       vdd
        +---------------+-----------------------------+
        |   M3a/b/c  M4a/b/c (lvt mirrors)            |
        |     |  \    /  |     M11a/M12a share n      |
  inp --+- M1a,M1b    M2a,M2b -- inn                  |
        |     \  tail M0, M0c /                       |
        |      x1          x2                         |
        |      M5          M6  (cascodes on vcpo)     |
        |      y1 -------> out ---+--- Rz --- Cc      |   out --[ sampling switch ]-- 2 pF
        |      M7, M9      M8, M10                    |
        +---------------------------------------------+
   hawfold_bias: vbn, vbnc, vcp, vcpo, vcn from ibias      hawfold_enable: en, clamps
```

## Results

The core (input quad, recycling mirrors and output branch), the bias generator and the power-down
block are drawn, and every bench runs the three blocks as Magic extracts them from their layouts,
with wiring capacitance, inside the buffer's instance file (labelled "extracted, core, bias and
power-down as drawn blocks"). The macro that routes the three is judged whole in
signoff/hawfold_macro.toml, whose function bench runs the extracted macro, routes included. The
extracted columns come from the run `make plots` of 2026-12-26 on this tree
(build/datasheet/spec/table.md and build/datasheet-lp/spec/table.md), which runs every bench of
signoff/hawfold.toml and signoff/hawfold_lp.toml at the five corners on the netlists and fixed
seeds that CI's `signoff run` uses. The schematic column comes from `signoff sim
signoff/hawfold.toml settle gain loop function iq noise psrr offset --schematic --out
build/schematic`, run on the same day on the same cells, which carry no wire loads. Each figure is
the worst over the five corners unless a corner is named, and the three rows of mean minus three
sigma are the worst over their binding corners.

### Main mode, lp low

| Row | Limit | Extracted, worst | Where | Schematic, worst | Where |
|---|---|---|---|---|---|
| Settling to 0.1%, 0.65 V to 1.15 V and back | at most 1.5 us | 0.253 us | ff_hot, falling | 0.240 us | ss_hot |
| Open-loop DC gain, out 0.6 V to 1.2 V | at least 66 dB | 69.9 dB | ss_hot, 1.2 V | 70.3 dB | ss_hot |
| Unity-gain bandwidth with the load | at least 3 MHz | 6.50 MHz | ff_hot, 0.65 V | 6.87 MHz | ff_hot |
| Phase margin, switch closed and open | at least 60 deg | 69.0 deg | ff_cold, switch open | 70.6 deg | ss_cold |
| Slew rate, both edges | at least 3 V/us | 3.57 V/us | ff_hot, falling | 3.86 V/us | ff_hot |
| Input offset sigma, 40 samples a corner | at most 3 mV | 2.08 mV | ss_hot | 2.05 mV | ff_hot |
| Quiescent supply current | at most 36 uA | 20.7 uA | tt, 1.8 V, 27 C | 20.8 uA | tt |
| Input noise, 10 Hz to 1 MHz (stretch) | at most 60 uVrms | 34.8 uVrms | ff_hot | 34.7 uVrms | ff_hot |
| PSRR at 10 kHz (stretch) | at least 50 dB | 90.6 dB | ff_hot | 91.4 dB | ss_hot |
| Whole buffer from enable, worst sample settling, tt | at most 1.5 us | 0.141 us | tt | 0.126 us | tt |
| Whole buffer from enable, worst sample settling | at most 1.5 us | 0.174 us | ff_hot | 0.164 us | ss_hot |
| Enable to output within 0.1%, from out at 0 V with the input at 0.65 V | at most 5 us | 1.084 us | ss_cold | 0.998 us | ss_cold |
| Model settling against the transistors, every edge of three steps | within 15% | -14.8% | tt, 0.9 V to 0.6 V | | |
| Supply current with en low, out at 0.3 V and 1.5 V, lp low and high (own row) | at most 10 nA | 1.08 nA | ff_hot | | |
| Leakage into out with en low, out forced to 0.3 V and 1.5 V, lp low and high (own row) | at most 1 nA | 0.010 nA | ff_hot | | |
| Slew rate, mean minus three sigma of 40 samples (own row) | at least 3 V/us | 3.16 V/us | ff_hot | 3.49 V/us | ff_hot |
| Phase margin, mean minus three sigma of 40 samples (own row) | at least 60 deg | 62.81 deg | ss_cold | 61.52 deg | ss_cold |
| Gain, mean minus three sigma of 40 samples (own row) | at least 66 dB | 68.20 dB | ss_hot | 68.27 dB | ss_hot |

The three own rows at their binding corners, extracted, from the same `make plots` run (mean and
sigma of each sample's worst figure over 40 fixed-seed samples):

| Row | Corner | Nominal worst | Mean | Sigma | Mean - 3 sigma |
|---|---|---|---|---|---|
| Slew rate | ss_cold | 4.00 V/us | 3.95 V/us | 0.205 | 3.33 V/us |
| Slew rate | ss_hot | 3.71 V/us | 3.68 V/us | 0.131 | 3.28 V/us |
| Slew rate | ff_hot | 3.57 V/us | 3.53 V/us | 0.123 | 3.16 V/us |
| Phase margin | ff_cold | 69.0 deg | 68.70 deg | 1.61 | 63.87 deg |
| Phase margin | ff_hot | 77.2 deg | 77.12 deg | 0.53 | 75.53 deg |
| Phase margin | ss_cold | 70.8 deg | 70.31 deg | 2.50 | 62.81 deg |
| Gain | ss_hot | 69.9 dB | 69.94 dB | 0.583 | 68.20 dB |
| Gain | ss_cold | 79.9 dB | 79.86 dB | 0.452 | 78.51 dB |

On samples 41 to 120, which CI never draws, 120-sample runs of the binding points gave 3.21 V/us
(ff_hot), 65.16 deg (ss_cold) and 67.71 dB (ss_hot) at mean minus three sigma (extracted,
`signoff sim ... --samples 120`, 2026-12-26).

With CL = 2 pF, at the worst corner ff_hot (extracted, same run, its own supply current of
21.30 uA): FoM1 = UGB CL / I = 6.50 MHz x 2 pF / 21.30 uA = 0.610 MHz pF/uA, and FoM2 =
SR CL / I = 3.57 V/us x 2 pF / 21.30 uA = 0.335 V/us pF/uA.

### Low-power mode, lp high

With lp high the whole buffer runs on a third of its current. The rows are the project's own, in
signoff/hawfold_lp.toml, and are judged at the same five corners.

| Row | Limit | Extracted, worst | Where |
|---|---|---|---|
| Settling to 0.1%, 0.65 V to 1.15 V and back | at most 1.5 us | 1.063 us | ff_hot, falling |
| Phase margin, switch closed and open | at least 60 deg | 71.1 deg | ss_cold, switch open |
| Open-loop DC gain, out 0.6 V to 1.2 V | at least 66 dB | 73.2 dB | ss_hot, 1.2 V |
| Whole buffer from enable, worst sample settling | at most 1.5 us | 0.677 us | ff_hot |
| Enable to output within 0.1%, from out at 0 V with the input at 0.65 V | at most 5 us | 2.15 us | ff_hot |
| lp raised and lowered with the output held, back within 0.1% | at most 5 us | 0.154 us | ff_hot |
| Quiescent supply current | at most 7 uA | 6.69 uA | tt, 1.8 V, 27 C |
| Input offset sigma, 40 samples a corner | at most 3 mV | 2.74 mV | ff_hot |
| Model settling against the transistors, every edge of three steps | within 15% | +21.6% (missed) | tt, 1.0 V to 0.8 V |

The offset row holds on the 40 samples that CI draws (2.74 mV at ff_hot) and on samples 41 to 120
(2.46 mV at ff_hot, 120-sample run of 2026-12-26), and it has left signoff/pending
(doc/failures/lp-offset-ff-hot.rst).

| Supply current, extracted, `make plots` run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| lp low | 20.73 uA | 19.84 uA | 21.23 uA | 20.18 uA | 21.30 uA |
| lp high | 6.69 uA | 6.36 uA | 6.85 uA | 6.51 uA | 7.04 uA |

The supply current is specified at tt only. With en low the buffer draws at most 1.08 nA (ff_hot)
and out leaks at most 0.010 nA, in either mode at every corner (the off rows above, extracted).

The wake rows in both modes start from the state that the function bench starts from, out at 0 V
with the input at 0.65 V. out floats while the buffer is disabled, so at enable it can sit
anywhere. With out further from the input at enable (out at vdd, or out at 0 V with the input near
1.2 V), wake takes longer, because out slews further.

### Model on three steps

The model bench (doc/model.rst) predicts three steps at every corner and compares each edge with
the transistors on the same extracted netlists, in the same `make plots` run. The table gives the
model's error, 100 (model - transistors) / transistors, on the 0.1% settling time of each edge.

| Mode, corner | 0.65 to 1.15 V | 1.15 to 0.65 V | 0.8 to 1.0 V | 1.0 to 0.8 V | 0.6 to 0.9 V | 0.9 to 0.6 V |
|---|---|---|---|---|---|---|
| lp low, tt | -0.2% | -2.9% | +3.5% | +0.0% | +0.4% | -14.8% |
| lp low, ss_cold | +6.0% | +4.7% | -0.2% | +4.4% | +2.7% | +3.0% |
| lp low, ss_hot | +4.4% | +6.1% | +3.6% | +1.7% | -0.7% | +8.4% |
| lp low, ff_cold | +2.0% | +3.5% | +5.1% | +1.9% | -0.1% | +2.3% |
| lp low, ff_hot | +2.9% | +0.5% | +1.3% | -3.0% | +3.8% | +1.1% |
| lp high, tt | +1.0% | -1.0% | +3.9% | +21.6% | +1.7% | +13.7% |
| lp high, ss_cold | +5.6% | +0.1% | +6.4% | -1.4% | +5.7% | +0.2% |
| lp high, ss_hot | +2.2% | -3.8% | -1.8% | -5.8% | +2.4% | -6.4% |
| lp high, ff_cold | +1.5% | -1.5% | +2.9% | +1.0% | +2.1% | +11.0% |
| lp high, ff_hot | -1.6% | -12.3% | -1.2% | -3.6% | -2.5% | -9.4% |

With lp low every edge is within 15%, the thinnest -14.8% at tt on the 0.9 V to 0.6 V edge, where
the transistors' tail from the vcpo line sits on the edge of the band
(doc/failures/model-row-vcpo-tail.rst). With lp high one point misses, +21.6% at tt on the 1.0 V to
0.8 V edge, and the low-power model row stands in signoff/pending (doc/failures/model-small-steps.rst).

### Pin variant

hawfold_pin runs its core with lp tied high and replaces the output branch by hawfold_classab.
It is not drawn yet: its rows, the project's own in signoff/hawfold_pin.toml, are judged on the
schematics with estimated wire loads, at RL 5 kOhm to vdd/2 and CL 50 pF unless a row names another
load. The figures are from the `make plots` run of 2026-12-26 (build/datasheet-pin/spec/table.md).

| Row | Limit | Schematic, worst | Where |
|---|---|---|---|
| Settling to 0.1% on the pad, 0.65 V to 1.15 V and back | at most 3 us | 2.45 us | ff_hot, falling |
| Slew rate on the pad | at least 0.5 V/us | 0.31 V/us (missed) | ff_hot, rising |
| Open-loop DC gain, pad 0.3 V to vdd - 0.3 V | at least 66 dB | 68.4 dB | ff_hot, 1.68 V |
| UGB with the load | at least 1 MHz | 0.66 MHz (missed) | ff_hot, 1.68 V |
| Phase margin, CL 10 and 50 pF, RL 5 kOhm and open, pad 0.3 V, 0.9 V, vdd - 0.3 V | at least 60 deg | 61.8 deg | ff_cold, RL open, 50 pF |
| Gain margin at the same points | at least 10 dB | 11.2 dB | ss_cold, RL 5 kOhm, 10 pF |
| Quiescent supply current | at most 30 uA | 29.42 uA | tt |
| Quiescent supply current, every corner | at most 55 uA | 36.24 uA | ff_cold |
| Input offset sigma, 40 samples a corner | at most 3 mV | 2.84 mV | ff_hot |
| Whole variant from enable through a step sequence | at most 3 us | 2.45 us | ff_hot |
| Enable to pad within 0.1% | at most 10 us | 2.92 us | ff_hot |
| Disabled supply current, pad at 0.3 V and 1.5 V | 10 nA at tt, 100 nA | 0.17 nA, 23.3 nA | tt, ff_hot |
| Current into the pad when disabled | 10 nA at tt, 100 nA | 0.011 nA, 13.2 nA | tt, ff_hot |
| THD at 10 kHz, 1 Vpp about 0.9 V (stretch) | at most -60 dB | -52.0 dB (missed) | ff_hot |
| Phase margin, mean minus three sigma of 40 samples (own row) | at least 60 deg | 50.66 deg (missed) | ss_cold |
| Gain margin, mean minus three sigma of 40 samples (own row) | at least 10 dB | 9.60 dB (missed) | ss_cold |
| Supply current, mean plus three sigma of 40 samples (own row) | at most 30 uA | 36.22 uA (missed) | tt |

UGB and slew follow the low-power first stage, whose Gm and slew current fall by about 2.4 from
ff_cold to ff_hot, and the class-AB quiescent current has a sigma of about 2.3 uA under mismatch,
which the margins follow. The missed rows stand in signoff/pending, with their notes in
doc/failures/. MP and MN carry 21.7 uA each at tt (14.6 uA at ss_cold, 28.6 uA at ff_cold), and the
device that does not drive keeps at least 6.2 uA at the pad extremes (doc/datasheet.rst, Pin
variant).

The two thin rows that CI judges at the nominal draw were run on 120 fixed-seed samples at ff_hot
(`signoff sim signoff/hawfold_pin.toml gain --corner ff_hot --samples 120`, and the same for
offset, 2026-12-26, schematic). The gain holds on every sample, lowest 67.02 dB on samples 1 to 40
and 66.50 dB on 41 to 120, and the offset sigma is 2.84 mV on samples 1 to 40 and 2.81 mV on 41 to
120.

The drawn core takes 6,870 um² (Cc, the low-power zero and the band left for the bias block
included) against a budget of 8,000 um². The macro, with the bias and power-down blocks, its
supply ring and pins, takes 60.82 by 138.07 um, 8,397 um² against 9,000 um². Both are clean in
Magic's full rules and the kit's KLayout deck and match their schematics in netgen (runs of
`signoff run` of signoff/hawfold_core.toml and signoff/hawfold_macro.toml on this tree). The
macro's function bench, on the whole macro as Magic extracts it with its routes, gives 0.174 us of
worst sample settling (ff_hot) and 1.105 us of wake from out at 0 V with the input at 0.65 V
(ss_cold) at the five corners (`signoff sim signoff/hawfold_macro.toml function`, 2026-12-26).
inp, inn and out leave on the right edge, en, lp and ibias on the left (see Integration).

![The macro](doc/hawfold_layout.png)

The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, passives high), and
ff_cold and ff_hot (1.98 V, -40 and 85 C, passives low).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and return |
| en | input | enable, active high; low turns every branch off and floats out |
| lp | input | low-power mode, active high: a third of the supply current, static while enabled |
| ibias | input | 1 uA reference sunk into the pin; it is the tail gate line vbn |
| inp | input | signal, from 1 kOhm with 1 ns edges |
| inn | input | feedback input, tied to out |
| out | output | to the sampling switch and 2 pF |

hawfold_pin has the pins vdd, vss, en, ibias, inp, inn and pad, in that order: lp is tied high
inside, and pad takes the place of out.

## Integration

The buffer is delivered as one hard macro, hawfold, with the same eight pins in the same order in
every view.

| View | File | Made by |
|---|---|---|
| Layout | build/gds/hawfold.gds, top cell hawfold | `make gds` |
| Abstract | build/lef/hawfold.lef, CLASS BLOCK | `make lef` (Magic's `lef write` from the GDS) |
| Black-box module | verilog/hawfold.v | `make views` |
| Symbol | xschem/hawfold.sym | `make views` |
| SPICE | cells/hawfold.spice with the block files in cells/ | written by hand |

The Verilog module and the symbol are written by views/write.py from the ports of
cells/hawfold.spice and are committed. The symbol netlists as `x1 vdd vss en lp ibias inp inn out
hawfold` and writes no subcircuit of its own, so the integrator includes cells/hawfold.spice and the
block files, or the extracted netlist of signoff/hawfold_macro.toml. tests/test_views.py compares
the module's ports and the symbol's pins with the subcircuit's ports, and signoff's lef check judges
the LEF against the GDS.

| Pin | Edge | Metal | Use |
|---|---|---|---|
| inp | right | met2, 0.3 um | input, high impedance |
| inn | right | met2, 0.3 um | feedback input; tie to out at the pin |
| out | right | met2, 0.8 um, beside inn | output |
| en | left | met2, 0.3 um | digital input, static |
| lp | left | met2, 0.3 um | digital input, static while enabled |
| ibias | left | met2, 0.3 um | 1 uA sunk into the pin from a current source to vdd |
| vdd | left | met3, 1.2 um, left strip of the outer ring | power, 1.62 to 1.98 V |
| vss | left | met3, 1.2 um, left strip of the inner ring | ground and substrate |

The macro is 60.82 by 138.07 um. In the LEF, vdd and vss are pins on the left strip of their met3
rings only (vdd 0 to 1.2 um and vss 1.8 to 3.0 um from the macro's left edge), and the rest of each
ring and all of met4 are blockage, so a power grid connects on met3 at the left edge. Inside the
macro the ring's straps reach every tap. The LEF blocks met1 to met4 over the whole macro, so routes
may cross it on met5 only. inp, inn and ibias are high-impedance analog nets: route them away from
clock and switching lines, and keep ibias between ground lines up to its source, as it runs inside
the macro. en low turns every branch off and floats out, so the SAR's switch or another driver may
hold the sampling capacitor while the buffer sleeps. Open the sampling switch before en falls,
because out jumps by millivolts within nanoseconds as the branches turn off, and a sample still
connected takes that step.

## Running it

The main job draws the core, runs the whole buffer at tt through every bench in both modes, and
the pin variant through its benches, and prints a table of results for each:

    make typical

The tests draw the core, run the pytest cases of the measurement scripts and the model, then
`signoff run` on every configuration in signoff/, and print signoff/pending:

    make test

CI runs `bash .ci/run`, which installs what it uses and calls `make -k test`. Longer runs stay
outside CI, and their results are recorded with the commands that made them.

| Target | Runs | Record |
|---|---|---|
| `make plots` | every bench and the model at the five corners in both modes, and every bench of the pin variant, then the datasheet's plots into doc/plots/ | doc/datasheet.rst |
| `make crossings` | settle, gain, loop and function at eight corners that cross the locked ones, in both modes (toggle too with lp high) | doc/crossings.rst |
| `make offset-seed` | the offset row with another seed and 100 samples | doc/crossings.rst |
| `make inversion` | gm/Id of every device group at tt, ss_cold and ff_hot (schematic) | doc/porting.rst |
| `make ksweep` | gain and phase margin against the recycling ratio K and r (schematic) | doc/porting.rst |
| `make compare` | node n against separate drains, and the load drive from y1 against the published one (schematic) | doc/porting.rst |
| `make spread` | each device group's share of the mismatch spread of slew, phase margin and gain at their binding corners (schematic) | doc/failures/margins-under-mismatch.rst |
| `make layout-png` | the layout pictures of the core and the macro in doc/ | doc/layout.rst |
| `make lef`, `make views` | the macro's LEF from its GDS, and the Verilog module and the symbol from cells/hawfold.spice | Integration, above |

## Tools

The project needs ngspice (45 here), Magic and netgen, xschem and Icarus Verilog (for the views' test), the sky130A kit under `$PDK_ROOT`, Python 3
with numpy, scipy, control, matplotlib, klayout and pytest, GNU make and patch, and the sign-off
command `signoff`. signoff is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, which
CI prints.

## Layout

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: hawfold_input, hawfold_mirror, hawfold_output, hawfold_bias, hawfold_enable, hawfold_classab; hawfold_core, hawfold and hawfold_pin are instances and estimated wire loads only |
| layout/ | hawfold_core.py, hawfold_bias.py and hawfold_enable.py, which draw the three blocks on klayout.db from the kit's Magic device generators into build/gds/, with drawing.py, their shared helpers; hawfold.py, which places and routes the three as the macro; and picture.py for the PNGs |
| benches/ | plain ngspice decks, one a bench, the sampler load and the function bench's sequence, which the buffer's deck and the macro's deck share |
| views/ | write.py, which writes verilog/hawfold.v and xschem/hawfold.sym from cells/hawfold.spice and the LEF from the macro's GDS |
| verilog/, xschem/ | the black-box module and the symbol, written by views/write.py |
| measure/ | settling, slew, wake, step-sequence and mode-change measurement from ngspice raw files |
| model/ | the settling model: its equations, the fits to block runs, and the model bench's command |
| porting/ | the K sweep, the operating-point bench and the two comparisons of the porting note, with their variant cells |
| mismatch/ | the mismatch shares: one unit of each device group shifted by one sigma of threshold, and the table of the shares |
| signoff/ | hawfold.toml (the whole buffer, lp low), hawfold_lp.toml (lp high), hawfold_core.toml (the drawn core), hawfold_macro.toml (the drawn macro), hawfold_pin.toml (the pin variant), the locked limits and the pending list |
| crossings/ | the configurations of the crossing corners, one a mode, run outside CI |
| tests/ | pytest cases, their input files in tests/cases/, and planted faults in tests/faults/ |
| doc/ | datasheet and its plots (doc/plots.py makes them), model, porting note, design review, layout, crossing runs, the layout picture and notes on design failures |

## Verification

| Bench | Rows | Run |
|---|---|---|
| settle | settle, slew, slew_3sigma | follower, switch closed, 0.65 V to 1.15 V and back |
| gain | gain, gain_3sigma | open loop with a DC servo, out at 0.6, 0.8, 1.0 and 1.2 V |
| loop | ugb, pm, pm_3sigma | loop gain by voltage and current injection at inn; switch closed at out = 0.65, 0.9 and 1.15 V and open at 0.9 V; Gm, Cout and the switch resistance printed at each point, from nets only |
| offset | offset | follower at 0.9 V, 40 mismatch samples at each corner |
| iq | iq | supply current of the vdd pin from a transient, enabled and idle |
| noise | noise | input-referred .noise of the follower, 10 Hz to 1 MHz, source resistor included |
| psrr | psrr | vdd to out at 10 kHz |
| function | function_tt, function, wake | whole buffer from power-down, then five sample and hold cycles through 0.65, 1.15, 0.65, 1.15, 0.9 and 0.65 V |
| off | off_supply, off_leak | en low with lp low and high, out forced to 0.3 V and 1.5 V through a source, inn tied to out; the supply current of the vdd pin and the current of the forcing source, averaged from 10 to 20 us of a transient |
| toggle | toggle (lp high only) | follower holding 0.9 V with the switch closed, lp raised at 5 us and lowered at 15 us; the output's time back within 0.1% after each edge, and the supply current of each mode |
| model | model | block runs of the buffer (benches/model/blocks.sp, then benches/model/recovery.sp at the model's slew rate) give the model's parameters at the corner; the model predicts both edges of three steps, and benches/settle.sp and benches/model/steps.sp are run on the same netlists to compare |
| macro function (hawfold_macro) | function, wake | the function bench's sequence on the whole macro as Magic extracts it, routes included, from benches/macro_function.sp, which reads no cell file |

The pin variant's benches, benches/pin_*.sp, load the pad with RL 5 kOhm to vdd/2 and CL 50 pF
from benches/pin_load.spice, a plain resistor and capacitor because the load is on the board.

| Bench | Rows | Run |
|---|---|---|
| pin settle | settle, slew | follower, 0.65 V to 1.15 V and back, 6 us a step |
| pin gain | gain | open loop with a DC servo, inp at vdd/2 and the pad at 0.3, 0.6, 0.9, 1.2 V and vdd - 0.3 V by a level shift in the servo path |
| pin loop | ugb, pm, gm, pm_3sigma, gm_3sigma | loop gain by voltage and current injection at inn, inp at vdd/2, twelve points: pad at 0.3 V, 0.9 V and vdd - 0.3 V, CL 10 and 50 pF, RL 5 kOhm and open |
| pin iq | iq, iq_corners, iq_3sigma | supply current with the pad at vdd/2, then MP's and MN's currents at vdd/2, 0.3 V and vdd - 0.3 V, read by device name from the schematic |
| pin offset | offset | follower at vdd/2, 40 mismatch samples at each corner |
| pin function | function, wake | from power-down through five steps on the pad, 6 us each, measured by measure/sequence.py |
| pin off | off_supply, off_pad and their every-corner rows | en low, pad forced to 0.3 V and 1.5 V |
| pin thd | thd (stretch) | inverting gain of -1 with 100 kOhm resistors, 10 kHz, 1 Vpp on the pad about 0.9 V, fourier on the last of three periods |

Every bench drives inp through 1 kOhm with 1 ns edges and loads out with an lvt transmission gate and
a 2 pF MIM capacitor. Settling and slew are judged on the capacitor. The band is 0.1% of the step, or
of the final value for wake. Slew is the mean slope from 20% to 80% of the step.

The rows slew_3sigma, pm_3sigma and gain_3sigma are the project's own. They hold the three thinnest
rows at mean minus three sigma of 40 fixed-seed mismatch samples at their binding corners (slew at
ss_cold, ss_hot and ff_hot, phase margin at ff_cold, ff_hot and ss_cold, gain at ss_hot and ss_cold).
signoff takes a statistic over one value a sample, so the settle, loop and gain benches also print
the worst figure of their run (slew_worst_vus, pm_worst_deg, gain_worst_db), and these rows judge that.

The specification holds settling, gain, bandwidth, phase margin and slew on the extracted core.
signoff/hawfold.toml gives hawfold_core its layout with parasitics "c", so every bench of the
buffer runs the extracted core at the five corners against the locked limits. Benches take figures
from nets and sources only, since extraction renumbers devices. signoff/hawfold_core.toml judges the
drawn core itself at tt, ss_hot and ff_cold: DRC in Magic's full rules and the kit's KLayout deck,
LVS in netgen, extraction, the loop bench's ugb and pm rows, and the core's area against 8,000 um².
signoff/hawfold_macro.toml judges the whole macro the same way: DRC, LVS of the top cell hawfold
against cells/hawfold.spice and every block file, extraction, its area against 9,000 um², its LEF
(signoff's lef check), and the function bench on the whole macro as Magic extracts it at the five
corners, from a deck that reads no cell file.

Every bench drives lp from the deck parameter lp. signoff/hawfold.toml holds it low through
benches/lp_low.spice, and signoff/hawfold_lp.toml sets it high from its corners, which are the five
corners of the main mode. The low-power rows are the project's own, and the
results below list them with their limits.

Six planted faults guard the design. tests/faults/cc_without_zero.patch puts the Cc top plates on out
in the schematic and in the layout script, and the phase margin row must catch it.
tests/faults/tail_reference_ratio.patch draws the tail reference row at twice its units' width in
the bias block's layout script and its schematic, which halves every bias current and the slew
rate, and the slew row must catch it.
tests/faults/vbn_shield_short.patch lands a vss shield beside the vbn trunk on the vbn line as well,
which the bias block alone hides, and the macro's LVS must catch it.
tests/faults/mirror_unit_on_x2.patch lands one M3a unit's drain on x2 in the layout script, and LVS
must catch it.
tests/faults/lp_switch_polarity.patch wires the bias block's mode pin to the inverted mode, so lp high
runs the full current, and the low-power configuration's iq row must catch it.
tests/faults/classab_stack_ratio.patch draws the MP replica of the pin variant's PMOS loop at half
its width, which raises the quiescent current of MP and MN, and the pin configuration's iq row must
catch it.
