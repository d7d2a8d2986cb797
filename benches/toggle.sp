hawfold mode change, lp raised and lowered with the output held
.include cells/hawfold.spice
.include benches/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}

* LP TOGGLE
* lp rises at 5 us and falls at 15 us with 1 ns edges. Each mode holds for 10 us, twice the
* 5 us limit, so a slow corner still recovers inside its window or fails it.
vlp lp 0 pwl(0 0 5u 0 5.001u {vdd} 15u {vdd} 15.001u 0)

* FOLLOWER AT 0.9 V, SWITCH CLOSED
vin src 0 0.9
rsrc src inp 1k
xdut vdd 0 en lp ibias inp out out hawfold
xload out hold vdd 0 vdd 0 sampler

.control
* The band is 0.9 mV, so reltol is tightened as in the settle bench.
option reltol=1e-4
save v(hold) v(lp) i(vdd)
tran 2n 25u 0 5n

* RUN GUARD
let stop_time = time[length(time) - 1]
if stop_time < 24.999u
  echo "toggle bench: transient stopped early"
  quit 1
end

write toggle.raw v(hold) v(lp) i(vdd)
.endc
.end
