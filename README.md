# hawfold

hawfold is a micropower unity-gain buffer for the sampling input of a SAR ADC on SKY130. It drives the
2 pF sampling capacitor through the SAR's transmission gate and settles a 0.5 V step to 0.1% in
under 0.3 us on about 20 uA (extracted core, CI run, as the results below give them). The
datasheet is doc/datasheet.rst. Its core is a
high modified recycling folded cascode (HMRFC) OTA with an nfet_01v8_lvt input quad, in which the
recycling mirrors M3b and M4b share node n. A bias generator derives every bias from a 1 uA bench
current, and a power-down block turns every branch off and leaves the output floating.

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

The core (input quad, recycling mirrors and output branch) is drawn, and every bench runs it as
Magic extracts it from the layout, with wiring capacitance, inside the buffer. The bias generator
and the power-down block are still schematics. The extracted column comes from the run
`signoff run signoff/hawfold.toml` of the CI job on this commit (build/signoff/hawfold/spec/table.md).
The schematic column comes from `signoff sim signoff/hawfold.toml settle gain loop function iq noise
psrr offset --schematic --out build/schematic`, run on 2026-12-25 on the same netlists, which carry
no wire loads. The model row compares the settling model (doc/model.rst), built from block runs of
the extracted core, with the transistors on that core in the same CI run. Each figure is the worst
over the five corners unless a corner is named.

| Row | Limit | Extracted, worst | Where | Schematic, worst | Where |
|---|---|---|---|---|---|
| Settling to 0.1%, 0.65 V to 1.15 V and back | at most 1.5 us | 0.264 us | ss_cold | 0.235 us | ss_hot |
| Open-loop DC gain, out 0.6 V to 1.2 V | at least 66 dB | 68.0 dB | ss_hot | 68.5 dB | ss_hot |
| Unity-gain bandwidth with the load | at least 3 MHz | 6.19 MHz | ss_hot | 6.50 MHz | ss_hot |
| Phase margin, switch closed and open | at least 60 deg | 65.3 deg | ff_cold, switch open | 69.2 deg | ff_cold, switch open |
| Slew rate, both edges | at least 3 V/us | 3.25 V/us | ss_cold | 3.40 V/us | ss_cold |
| Input offset sigma, 40 samples a corner | at most 3 mV | 2.06 mV | ss_hot | 2.18 mV | ss_hot |
| Quiescent supply current | at most 36 uA | 19.8 uA | tt, 1.8 V, 27 C | 19.8 uA | tt |
| Input noise, 10 Hz to 1 MHz (stretch) | at most 60 uVrms | 36.0 uVrms | ff_hot | 35.8 uVrms | ff_hot |
| PSRR at 10 kHz (stretch) | at least 50 dB | 90.5 dB | ff_hot | 91.4 dB | ss_hot |
| Whole buffer from enable, worst sample settling, tt | at most 1.5 us | 0.162 us | tt | 0.137 us | tt |
| Whole buffer from enable, worst sample settling | at most 1.5 us | 0.183 us | ff_hot | 0.161 us | ss_hot |
| Enable to output within 0.1% | at most 5 us | 0.714 us | ss_cold | 0.672 us | ss_cold |
| Model settling against the transistors, both edges (model against extracted) | within 15% | +13.2% | ss_hot, rising | | |

The drawn core takes 5,174 um² (Cc included) against a budget of 8,000 um², and is clean in Magic's
full rules and the kit's KLayout deck and matches its schematic in netgen (CI run of
`signoff run signoff/hawfold_core.toml`). Its layout is shown in doc/hawfold_core_layout.png and
described in doc/layout.rst.

The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, passives high), and
ff_cold and ff_hot (1.98 V, -40 and 85 C, passives low).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and return |
| en | input | enable, active high; low turns every branch off and floats out |
| ibias | input | 1 uA reference sunk into the pin; it is the tail gate line vbn |
| inp | input | signal, from 1 kOhm with 1 ns edges |
| inn | input | feedback input, tied to out |
| out | output | to the sampling switch and 2 pF |

## Running it

The main job draws the core, runs the whole buffer at tt through every bench and prints one table
of results:

    make typical

The tests draw the core, run the pytest cases of the measurement scripts and the model, then
`signoff run` on every configuration in signoff/, and print signoff/pending:

    make test

CI runs `bash .ci/run`, which installs what it uses and calls `make -k test`. Longer runs stay
outside CI, and their results are recorded with the commands that made them.

| Target | Runs | Record |
|---|---|---|
| `make plots` | every bench and the model at the five corners, then the datasheet's plots into doc/plots/ | doc/datasheet.rst |
| `make crossings` | settle, gain, loop and function at eight corners that cross the locked ones | doc/crossings.rst |
| `make offset-seed` | the offset row with another seed and 100 samples | doc/crossings.rst |
| `make inversion` | gm/Id of every device group at tt, ss_cold and ff_hot (schematic) | doc/porting.rst |
| `make ksweep` | gain and phase margin against the recycling ratio K and r (schematic) | doc/porting.rst |
| `make compare` | node n against separate drains, and the load drive from y1 against the published one (schematic) | doc/porting.rst |
| `make layout-png` | the layout picture in doc/ | doc/layout.rst |

## Tools

The project needs ngspice (45 here), Magic and netgen, the sky130A kit under `$PDK_ROOT`, Python 3
with numpy, scipy, control, matplotlib, klayout and pytest, GNU make and patch, and the sign-off
command `signoff`. signoff is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, which
CI prints.

## Layout

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: hawfold_input, hawfold_mirror, hawfold_output, hawfold_bias, hawfold_enable; hawfold_core and hawfold are instances only |
| layout/ | hawfold_core.py, which draws the core on klayout.db from the kit's Magic device generators into build/gds/, and picture.py for its PNG |
| benches/ | plain ngspice decks, one a bench, and the sampler load |
| measure/ | settling, slew and wake measurement from ngspice raw files |
| model/ | the settling model: its equations, the fits to block runs, and the model bench's command |
| porting/ | the K sweep, the operating-point bench and the two comparisons of the porting note, with their variant cells |
| signoff/ | hawfold.toml (the whole buffer), hawfold_core.toml (the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| tests/ | pytest cases, their input files in tests/cases/, and planted faults in tests/faults/ |
| doc/ | datasheet and its plots (doc/plots.py makes them), model, porting note, design review, layout, crossing runs, the layout picture and notes on design failures |

## Verification

| Bench | Rows | Run |
|---|---|---|
| settle | settle, slew | follower, switch closed, 0.65 V to 1.15 V and back |
| gain | gain | open loop with a DC servo, out at 0.6, 0.8, 1.0 and 1.2 V |
| loop | ugb, pm | loop gain by voltage and current injection at inn; switch closed at out = 0.65, 0.9 and 1.15 V and open at 0.9 V; Gm, Cout and the switch resistance printed at each point, from nets only |
| offset | offset | follower at 0.9 V, 40 mismatch samples at each corner |
| iq | iq | supply current of the vdd pin from a transient, enabled and idle |
| noise | noise | input-referred .noise of the follower, 10 Hz to 1 MHz, source resistor included |
| psrr | psrr | vdd to out at 10 kHz |
| function | function_tt, function, wake | whole buffer from power-down, then five sample and hold cycles through 0.65, 1.15, 0.65, 1.15, 0.9 and 0.65 V |
| model | model | block runs of the buffer (benches/model/blocks.sp) give the model's parameters at the corner; the model predicts both edges of the settle step, and benches/settle.sp is rerun on the same netlists to compare |

Every bench drives inp through 1 kOhm with 1 ns edges and loads out with an lvt transmission gate and
a 2 pF MIM capacitor. Settling and slew are judged on the capacitor. The band is 0.1% of the step, or
of the final value for wake. Slew is the mean slope from 20% to 80% of the step.

The specification holds settling, gain, bandwidth, phase margin and slew on the extracted core.
signoff/hawfold.toml gives hawfold_core its layout with parasitics "c", so every bench of the
buffer runs the extracted core at the five corners against the locked limits. Benches take figures
from nets and sources only, since extraction renumbers devices. signoff/hawfold_core.toml judges the
drawn core itself at tt, ss_hot and ff_cold: DRC in Magic's full rules and the kit's KLayout deck,
LVS in netgen, extraction, the loop bench's ugb and pm rows, and the core's area against 8,000 um².

Three planted faults guard the design. tests/faults/cc_without_zero.patch puts the Cc plates on out
in the schematic and in the layout script, and the phase margin row must catch it.
tests/faults/tail_reference_ratio.patch draws the tail reference diode at twice its unit, which
halves every bias current and the model's slew rate, and the slew row must catch it.
tests/faults/mirror_unit_on_x2.patch lands one M3a unit's drain on x2 in the layout script, and LVS
must catch it.
