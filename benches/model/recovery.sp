hawfold model recovery: x2 from rest on each falling edge, inp stepped and out ramped at the slew rate
.include benches/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ven en 0 {vdd}
vlp lp 0 {lp*vdd}
ibias vref ibias 1u

* BUFFER, out held by vforce, wired as in benches/model/blocks.sp
vin src 0 dc 0.65 pwl(0 0.65 1u 0.65)
rsrc src inp 1k ; the settle bench's source
xcore inp inn out_pin ibias vbnc vcp vcpo_core vcn lpb vdd 0 hawfold_core
xbias ibias lp vbnc vcp vcpo vcn vdd 0 hawfold_bias
xen en lp lpb ibias vbnc vcp vcpo vcn vdd 0 hawfold_enable
vgate vcpo_core vcpo dc 0
vmeter out_pin out dc 0
vinn inn out dc 0
vforce out 0 dc 0.65 pwl(0 0.65 1u 0.65)

.control
* The bench names y1 as the netlist spells it, and sets each ramp's arrival and each run's end
* from the model's slew rate.
set y1 = xout.y1
set appendwrite

* FALLING EDGES, as model/blocks.py lists them
compose starts values 1.15 1.0 0.9
compose finals values 0.65 0.8 0.6
compose arrivals values 300n 300n 300n
compose stops values 1u 1u 1u
let edge = 0

while edge < length(finals)
  let start = starts[edge]
  let final = finals[edge]
  let arrive = arrivals[edge]
  let stop = stops[edge]

  * FROM REST AT THE START LEVEL
  * inp steps at 100 ns as the settle bench steps it, and out leaves the start level at the edge's
  * midpoint, as a follower slewing at once would.
  alter vin dc = start
  alter vforce dc = start
  alter @vin[pwl] = [ 0 $&start 100n $&start 101n $&final $&stop $&final ]
  alter @vforce[pwl] = [ 0 $&start 100.5n $&start $&arrive $&final $&stop $&final ]
  tran 0.5n $&stop 0 1n
  write recovery.raw v(out) v(src) i(vmeter) v(xcore.x1) v(xcore.x2) v(xcore.$y1) v(xcore.g3) v(xcore.g4)

  let edge = edge + 1
end
.endc
.end
