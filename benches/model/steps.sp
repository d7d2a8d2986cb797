hawfold model steps: the follower on the steps beyond the settle bench's, and its input noise
.include cells/hawfold.spice
.include benches/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}
vlp lp 0 {lp*vdd}

* FOLLOWER, SWITCH CLOSED, as the settle bench drives it
* The noise runs at 0.9 V, as the noise bench does. Each step has edges at 2 us and 5 us.
vin src 0 dc 0.9 ac 1 pwl(0 0.8 2u 0.8 2.001u 1.0 5u 1.0 5.001u 0.8)
rsrc src inp 1k
xdut vdd 0 en lp ibias inp out out hawfold
xload out hold vdd 0 vdd 0 sampler

.control
set appendwrite
* Tolerance and step cap as the settle bench's. A tenth of its reltol moved no settling time of
* these steps at tt.
option reltol=1e-4

* STEPS, as model/blocks.py lists them after the settle bench's
compose lows values 0.8 0.6
compose highs values 1.0 0.9
let index = 0
while index < length(lows)
  let low = lows[index]
  let high = highs[index]
  alter @vin[pwl] = [ 0 $&low 2u $&low 2.001u $&high 5u $&high 5.001u $&low ]
  save v(hold) v(src)
  tran 1n 8u 0 2n
  let stop_time = time[length(time) - 1]
  if stop_time < 7.999u
    echo "model steps: transient stopped early"
    quit 1
  end
  write steps.raw v(hold) v(src)
  let index = index + 1
end

* INPUT NOISE DENSITY
* No save list for the noise analysis: with one, ngspice keeps no data for it.
save all
noise v(out) vin dec 20 10 1g
* The spectra land in the plot before the integrated one.
setplot previous
write steps.raw inoise_spectrum
.endc
.end
