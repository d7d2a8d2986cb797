hawfold_pin from power-down through a step sequence into the pin load
.include cells/hawfold_pin.spice
.param rl=5k cl=50p
.include benches/pin_load.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u

* ENABLE AT 1 US
ven en 0 pwl(0 0 1u 0 1.001u {vdd})

* INPUT SEQUENCE, 0.65 1.15 0.65 1.15 0.9 0.65 V
* The input holds 0.65 V through a 12 us wake window, then steps every 6 us.
vin src 0 pwl(0 0.65 13u 0.65 13.001u 1.15 19u 1.15 19.001u 0.65 25u 0.65 25.001u 1.15
+ 31u 1.15 31.001u 0.9 37u 0.9 37.001u 0.65)
rsrc src inp 1k ; source impedance of the driver

* FOLLOWER
xdut vdd 0 en ibias inp pad pad hawfold_pin

* The pad starts discharged, but RL pulls it toward vdd/2 (250 ns) while en is low, so wake
* starts from near mid-supply and the 0 V start only shows in the first microsecond.
.ic v(pad)=0

.control
option reltol=1e-4
save v(pad) v(src) v(en)
tran 1n 43u 0 2n

* RUN GUARD
let stop_time = time[length(time) - 1]
if stop_time < 42.999u
  echo "pin function bench: transient stopped early"
  quit 1
end

write pin_function.raw v(pad) v(src) v(en)
.endc
.end
