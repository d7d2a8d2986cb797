hawfold model blocks: transconductance, loads, internal nodes and large-signal current of each edge
.include benches/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ven en 0 {vdd}
vlp lp 0 {lp*vdd}
ibias vref ibias 1u

* BUFFER, out held by vforce
* The blocks are wired as in cells/hawfold.spice, with a 0 V source in vcpo so that the cascode
* gate can be driven alone. inn hangs on out through vinn, so a sweep of out walks the path of a
* step with inp at its final level, and vinn alone moves inn with out held.
vin src 0 dc 1.15 ac 0 pwl(0 1.15 1u 1.15)
rsrc src inp 1k
xcore inp inn out_pin ibias vbnc vcp vcpo_core vcn lpb vdd 0 hawfold_core
xbias ibias lp vbnc vcp vcpo vcn vdd 0 hawfold_bias
xen en lp lpb ibias vbnc vcp vcpo vcn vdd 0 hawfold_enable
vgate vcpo_core vcpo dc 0 ac 0
vmeter out_pin out dc 0
vinn inn out dc 0 ac 0
vforce out 0 dc 1.15 ac 0 pwl(0 1.15 1u 1.15)

* SAMPLER, driven alone
vsample sample 0 dc 1.15 ac 1
xload sample hold vdd 0 vdd 0 sampler

.control
* The bench names y1 as the netlist spells it: xout.y1 in the schematic, xout_y1 once the core
* is extracted flat.
set y1 = xout.y1
set appendwrite

* EDGES, as model/blocks.py lists them
compose starts values 0.65 1.15 0.8 1.0 0.6 0.9
compose finals values 1.15 0.65 1.0 0.8 0.9 0.6
let edge = 0

while edge < length(finals)
  let start = starts[edge]
  let final = finals[edge]
  alter vin dc = final
  alter vforce dc = final
  alter vsample dc = final
  alter @vin[pwl] = [ 0 $&final 1u $&final ]
  alter @vforce[pwl] = [ 0 $&final 1u $&final ]

  * OPERATING POINT AT THE FINAL LEVEL
  * lpb tells whether the Rz switch holds Cc's bottom plate.
  op
  write blocks.raw v(out) v(inp) i(vmeter) v(lpb) v(vdd)

  * TRANSCONDUCTANCE FROM INN, AND THE LOADS ON OUT
  * In the follower inn hangs on out, so the inn pin's admittance is part of out's load.
  alter @vinn[acmag] = 1
  ac dec 20 1 1g
  write blocks.raw v(inn) i(vmeter) i(vinn) i(vsample)

  * OUTPUT ADMITTANCE, inputs held
  * vinn takes back out's swing, so inn stays at AC ground.
  alter @vforce[acmag] = 1
  alter @vinn[acphase] = 180
  ac dec 20 1 1g
  write blocks.raw v(out) v(inn) i(vmeter)
  alter @vforce[acmag] = 0
  alter @vinn[acmag] = 0
  alter @vinn[acphase] = 0

  * INTERNAL NODES AGAINST THE CASCODE GATE
  alter @vgate[acmag] = 1
  ac dec 20 1 1g
  write blocks.raw v(vcpo_core) v(xcore.x1) v(xcore.x2) v(xcore.$y1)
  alter @vgate[acmag] = 0

  * LARGE-SIGNAL CURRENT ALONG THE STEP
  * out is ramped at 25 mV/us across the output range and back. Under signoff's ngspice settings
  * a dc sweep solves every point afresh and took five times as long. The mean of the two ramps
  * cancels the current that out's capacitance and the slower nodes draw.
  alter @vforce[pwl] = [ 0 0.55 2u 0.55 30u 1.25 32u 1.25 60u 0.55 ]
  tran 20n 60u 0 20n
  write blocks.raw v(out) i(vmeter) v(xcore.x1) v(xcore.x2) v(xcore.$y1) v(xcore.g3) v(xcore.g4)

  * ONSET OF THE SLEWING CURRENT
  * From rest at the start level, out is held there and inp steps as the settle bench steps it.
  * What the buffer gives in the first tens of ns, from node t, is beyond the static curve, and
  * g3 and g4 run to their slewing levels, which fits the mirrors' diode law.
  alter vin dc = start
  alter vforce dc = start
  alter @vin[pwl] = [ 0 $&start 100n $&start 101n $&final 500n $&final ]
  alter @vforce[pwl] = [ 0 $&start 500n $&start ]
  tran 0.1n 500n 0 0.2n
  write blocks.raw v(src) i(vmeter) v(xcore.x1) v(xcore.$y1) v(xcore.g3) v(xcore.g4)

  let edge = edge + 1
end
.endc
.end
