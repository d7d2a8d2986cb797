hawfold_pin settling and slew into the pin load, 0.65 V to 1.15 V and back
.include cells/hawfold_pin.spice
.param rl=5k cl=50p
.include benches/pin_load.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}

* STIMULUS
* Edges at 2 us and 8 us give each step a 6 us window, twice the settling limit,
* so a slow corner still settles in its window or fails it.
vin src 0 pwl(0 0.65 2u 0.65 2.001u 1.15 8u 1.15 8.001u 0.65)
rsrc src inp 1k ; source impedance of the driver

* FOLLOWER
xdut vdd 0 en ibias inp pad pad hawfold_pin

.control
* The 0.1% band is 0.5 mV at 1.15 V, below the 1.15 mV that the default reltol
* allows, so reltol is tightened. A 2 ns step cap resolves the settling instant
* to about 0.1 ns.
option reltol=1e-4
save v(pad) v(src)
tran 1n 14u 0 2n

* RUN GUARD
let stop_time = time[length(time) - 1]
if stop_time < 13.999u
  echo "pin settle bench: transient stopped early"
  quit 1
end

write pin_settle.raw v(pad) v(src)
.endc
.end
