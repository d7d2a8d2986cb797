hawfold settling and slew, 0.65 V to 1.15 V and back
.include cells/hawfold.spice
.include benches/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}
vlp lp 0 {lp*vdd}

* STIMULUS
* Edges at 2 us and 5 us give each step a 3 us window, twice the settling limit,
* so a slow corner still settles in its window or fails it.
vin src 0 pwl(0 0.65 2u 0.65 2.001u 1.15 5u 1.15 5.001u 0.65)
rsrc src inp 1k

* FOLLOWER, SWITCH CLOSED
xdut vdd 0 en lp ibias inp out out hawfold
xload out hold vdd 0 vdd 0 sampler

.control
* The 0.1% band is 0.5 mV at 1.15 V, below the 1.15 mV that the default reltol
* allows, so reltol is tightened. A 2 ns step cap resolves the settling instant
* to about 0.1 ns.
option reltol=1e-4
save v(hold) v(src)
tran 1n 8u 0 2n

* RUN GUARD
let stop_time = time[length(time) - 1]
if stop_time < 7.999u
  echo "settle bench: transient stopped early"
  quit 1
end

write settle.raw v(hold) v(src)
.endc
.end
