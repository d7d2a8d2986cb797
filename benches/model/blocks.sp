hawfold model blocks: transconductance, output admittance, load and large-signal current
.include cells/hawfold.spice
.include benches/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ven en 0 {vdd}
vlp lp 0 {lp*vdd}

* SMALL-SIGNAL BUFFER, out and inn held
* Each edge is linearised at its final level, where the 0.1% band is decided.
ibias_small vref ibias_small 1u
vin src 0 dc 1.15
rsrc src inp 1k
vinn inn 0 dc 1.15 ac 1
vout out 0 dc 1.15 ac 0
xsmall vdd 0 en lp ibias_small inp inn out hawfold

* LARGE-SIGNAL BUFFER, follower with out forced
* inn is wired to out, so a sweep of out walks the path of a step with inp at its final level.
ibias_large vref ibias_large 1u
vstep step 0 dc 1.15 pwl(0 1.15 1u 1.15)
rstep step inp_large 1k
vforce out_large 0 dc 1.15 pwl(0 0.65 200n 0.65 450n 1.15 1u 1.15)
xlarge vdd 0 en lp ibias_large inp_large out_large out_large hawfold

* CASCODE GATE PROBE
* The blocks of the buffer wired as in cells/hawfold.spice, with a 0 V source in vcpo, so
* x1 and x2 can be read against the gate of M5 and M6 that they follow.
ibias_probe vref ibias_probe 1u
vin_probe inp_probe 0 dc 1.15
vgate vcpo_core vcpo_probe dc 0 ac 0
xcore_probe inp_probe out_probe out_probe ibias_probe vbnc_probe vcp_probe vcpo_core vcn_probe lpb_probe vdd 0 hawfold_core
xbias_probe ibias_probe lp vbnc_probe vcp_probe vcpo_probe vcn_probe vdd 0 hawfold_bias
xenable_probe en lp lpb_probe ibias_probe vbnc_probe vcp_probe vcpo_probe vcn_probe vdd 0 hawfold_enable
vout_probe out_probe 0 dc 1.15

* FOLLOWER FOR NOISE, as the noise bench runs it
ibias_noise vref ibias_noise 1u
vnoise noise_source 0 dc 0.9 ac 1
rnoise noise_source inp_noise 1k
xnoise vdd 0 en lp ibias_noise inp_noise out_noise out_noise hawfold
xnoise_load out_noise hold_noise vdd 0 vdd 0 sampler

* SAMPLER, driven alone
vsample sample 0 dc 1.15 ac 1
xload sample hold vdd 0 vdd 0 sampler

.control
set appendwrite
compose finals values 1.15 0.65
let edge = 0

while edge < 2
  let final = finals[edge]
  alter vin dc = final
  alter vinn dc = final
  alter vout dc = final
  alter vsample dc = final
  alter vstep dc = final
  alter vin_probe dc = final
  alter vout_probe dc = final

  * OPERATING POINT
  op
  write blocks.raw v(out) v(inp) i(vout)

  * TRANSCONDUCTANCE FROM INN, AND THE LOADS ON OUT
  * In the follower inn hangs on out, so the inn pin's admittance is part of out's load.
  alter @vinn[acmag] = 1
  alter @vout[acmag] = 0
  ac dec 20 1 1g
  write blocks.raw v(inn) i(vout) i(vinn) i(vsample)

  * OUTPUT ADMITTANCE, inputs held
  alter @vinn[acmag] = 0
  alter @vout[acmag] = 1
  ac dec 20 1 1g
  write blocks.raw i(vout)

  * FOLDING NODES AGAINST THE CASCODE GATE
  alter @vout[acmag] = 0
  alter @vgate[acmag] = 1
  ac dec 20 1 1g
  write blocks.raw v(vcpo_core) v(xcore_probe.x1) v(xcore_probe.x2)
  alter @vgate[acmag] = 0

  * LARGE-SIGNAL CURRENT ALONG THE STEP
  if edge = 0
    dc vforce 0.6 1.2 5m
  else
    dc vforce 1.2 0.6 -5m
  end
  write blocks.raw i(vforce) v(xlarge.xcore.x1) v(xlarge.xcore.x2)

  * RECOVERY OF THE FOLDING NODES
  * out is ramped onto its final level at 2 V/us and held, and the charge that the buffer still
  * gives after the ramp is what the starved node takes back.
  if edge = 0
    alter @vstep[pwl] = [ 0 1.15 1u 1.15 ]
    alter @vforce[pwl] = [ 0 0.65 200n 0.65 450n 1.15 1u 1.15 ]
  else
    alter @vstep[pwl] = [ 0 0.65 1u 0.65 ]
    alter @vforce[pwl] = [ 0 1.15 200n 1.15 450n 0.65 1u 0.65 ]
  end
  tran 0.5n 1u 0 1n
  write blocks.raw v(out_large) i(vforce)

  * ONSET OF THE SLEWING CURRENT
  * out is held at the start level and inp steps as the settle bench steps it. What the buffer
  * gives in the first tens of ns, from node t and the mirror gates, is beyond the static curve.
  if edge = 0
    alter @vstep[pwl] = [ 0 0.65 100n 0.65 101n 1.15 500n 1.15 ]
    alter @vforce[pwl] = [ 0 0.65 500n 0.65 ]
  else
    alter @vstep[pwl] = [ 0 1.15 100n 1.15 101n 0.65 500n 0.65 ]
    alter @vforce[pwl] = [ 0 1.15 500n 1.15 ]
  end
  tran 0.1n 500n 0 0.2n
  write blocks.raw v(step) i(vforce)

  let edge = edge + 1
end

* INPUT NOISE DENSITY
* No save list in this deck: with one, ngspice keeps no data for the noise analysis.
noise v(out_noise) vnoise dec 20 10 1g
* The spectra land in the plot before the integrated one, whose number depends on the runs above.
setplot previous
write blocks.raw inoise_spectrum
.endc
.end
