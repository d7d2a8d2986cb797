hawfold_pin input offset, follower at mid-supply into the pin load
.include cells/hawfold_pin.spice
.param rl=5k cl=50p
.include benches/pin_load.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}

* FOLLOWER AT VDD/2
* The pad sits at the level of vmid, so RL carries only the offset over 5 kOhm.
vin src 0 {vdd/2}
rsrc src inp 1k ; source impedance of the driver
xdut vdd 0 en ibias inp pad pad hawfold_pin

.control
save pad inp

* SETTLED DC FROM A SHORT TRANSIENT
* A failed operating point would start the transient away from DC, so the two windows
* must agree before the offset is printed.
tran 10n 3u
let stop_time = time[length(time) - 1]
if stop_time < 2.999u
  echo "pin offset bench: transient stopped early"
  quit 1
end
let error = v(pad) - v(inp)
let early_avg = 1
let late_avg = 1
let late_min = 1
let late_max = -1
meas tran early_avg avg error from=1.5u to=2u
meas tran late_avg avg error from=2.5u to=3u
meas tran late_min min error from=2.5u to=3u
meas tran late_max max error from=2.5u to=3u

* GUARDS
if abs(early_avg) >= 1 | abs(late_avg) >= 1 | late_max < late_min
  echo "pin offset bench: a measure failed"
  quit 1
end
if abs(late_avg - early_avg) > 10u
  echo "pin offset bench: pad still moving"
  quit 1
end
if late_max - late_min > 10u
  echo "pin offset bench: pad not at rest"
  quit 1
end
if abs(late_avg) > 50m
  echo "pin offset bench: pad far from the input"
  quit 1
end

let offset_mv = late_avg*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
